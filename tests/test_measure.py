"""Tests of the bench measurements"""

import io
import json
import os
import sys
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402

NS = 1e-9
CASES = os.path.join(os.path.dirname(__file__), "cases")


def pwl(points):
    """Piecewise-linear signal from (time in ns, value) pairs."""
    def value(when):
        when_ns = when / NS
        if when_ns <= points[0][0]:
            return points[0][1]
        for (t0, v0), (t1, v1) in zip(points, points[1:]):
            if when_ns <= t1:
                return v0 + (v1 - v0) * (when_ns - t0) / (t1 - t0)
        return points[-1][1]
    return value


def write_waves(path, stop_ns, signals, step_ns=0.005):
    names = list(signals)
    with open(path, "w") as handle:
        handle.write(" ".join(["time"] + names) + "\n")
        steps = int(round(stop_ns / step_ns))
        for index in range(steps + 1):
            when = index * step_ns * NS
            handle.write(" ".join(f"{value:.9e}" for value in [when] + [signals[n](when) for n in names]) + "\n")


def constant(value):
    return lambda when: value


class Folder(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()

    def tearDown(self):
        self.folder.cleanup()

    def waves(self, stop_ns, signals, step_ns=0.005):
        path = os.path.join(self.folder.name, "waves.txt")
        write_waves(path, stop_ns, signals, step_ns)
        return measure.read_waves(path)


def event_signals(overlap=False):
    """One event: avalanche at 10 ns, DET 0.3 ns later, TEND at 20 ns, anode restored at 21.5 ns."""
    reset_on = 20.1 if overlap else 20.4
    return {
        "v(vdd_src)": constant(1.2),
        "v(vddh_src)": constant(3.3),
        "v(photon)": pwl([(0, 0), (9.99, 0), (10.04, 1), (10.14, 1), (10.19, 0)]),
        "v(xspad.held)": pwl([(0, 0), (9.98, 0), (10.02, 1), (10.5, 1), (10.54, 0)]),
        "v(xdut.det)": pwl([(0, 1.2), (5, 1.2), (5.1, 0), (10.25, 0), (10.35, 1.2), (21.3, 1.2), (21.4, 0)]),
        "v(anode)": pwl([(0, 0), (10, 0), (10.5, 2.45), (11.5, 3.3), (20.5, 3.3), (21.5 + 0.125 / 3.3, 0)]),
        "v(xdut.tend)": pwl([(0, 0), (19.95, 0), (20.05, 1.2), (20.6, 1.2), (20.7, 0)]),
        "v(xdut.qn_h)": pwl([(0, 3.3), (10.5, 3.3), (10.6, 0), (20.1, 0), (20.2, 3.3)]),
        "v(xdut.r_h)": pwl([(0, 0), (reset_on, 0), (reset_on + 0.1, 3.3), (21.6, 3.3), (21.7, 0)]),
        "i(vvddh)": constant(-2e-3),
    }


class ReadWaves(Folder):
    def write(self, text):
        path = os.path.join(self.folder.name, "waves.txt")
        with open(path, "w") as handle:
            handle.write(text)
        return path

    def test_missing_file_fails(self):
        with self.assertRaises(measure.WaveError):
            measure.read_waves(os.path.join(self.folder.name, "absent.txt"))

    def test_garbled_number_fails(self):
        with self.assertRaises(measure.WaveError):
            measure.read_waves(os.path.join(CASES, "waves_garbled.txt"))

    def test_short_row_fails(self):
        path = self.write("time v(a)\n0 0\n1e-9 1\n2e-9\n")
        with self.assertRaises(measure.WaveError):
            measure.read_waves(path)

    def test_empty_file_fails(self):
        with self.assertRaises(measure.WaveError):
            measure.read_waves(self.write(""))

    def test_time_backwards_fails(self):
        with self.assertRaises(measure.WaveError):
            measure.read_waves(self.write("time v(a)\n0 0\n2e-9 1\n1e-9 0\n"))

    def test_missing_header_fails(self):
        with self.assertRaises(measure.WaveError):
            measure.read_waves(self.write("0 0\n1e-9 1\n2e-9 0\n"))

    def test_missing_column_fails(self):
        waves = measure.read_waves(self.write("time v(a)\n0 0\n1e-9 1\n2e-9 0\n"))
        with self.assertRaises(measure.WaveError):
            waves["v(b)"]

    def test_inner_probe_of_flat_extraction(self):
        waves = measure.read_waves(self.write("time v(xdut.xseq_f) v(xdut.r)\n0 0 1\n1e-9 1 0\n2e-9 0 1\n"))
        self.assertEqual(waves["v(xdut.xseq.f)"], [0, 1, 0])
        self.assertEqual(waves["v(xdut.r)"], [1, 0, 1])
        with self.assertRaises(measure.WaveError):
            waves["v(xdut.xlsq.x)"]


class Crossings(unittest.TestCase):
    def test_interpolates_both_directions(self):
        time = [0.0, 1.0, 2.0, 3.0]
        values = [0.0, 1.0, 1.0, 0.0]
        self.assertAlmostEqual(measure.crossings(time, values, 0.25, True)[0], 0.25)
        self.assertAlmostEqual(measure.crossings(time, values, 0.25, False)[0], 2.75)

    def test_start_skips_earlier_edges(self):
        time = [0.0, 1.0, 2.0, 3.0, 4.0]
        values = [0.0, 1.0, 0.0, 1.0, 0.0]
        self.assertAlmostEqual(measure.crossings(time, values, 0.5, True, start=1.5)[0], 2.5)


class Event(Folder):
    def test_known_event(self):
        figures = measure.event(self.waves(30, event_signals()))
        self.assertAlmostEqual(figures["delay_ns"], 10.30 - 10.00, delta=0.002)
        quenched = 10.5 + (0.9 * 3.3 - 2.45) / (3.3 - 2.45)
        self.assertAlmostEqual(figures["quench_ns"], quenched - 10.30, delta=0.002)
        self.assertAlmostEqual(figures["reset_ns"], 21.5 - 20.0, delta=0.002)
        self.assertAlmostEqual(figures["dead_ns"], 21.5 - 10.30, delta=0.002)
        self.assertEqual(figures["shoot_pc"], 0.0)
        # R_H falls through 0.5 V at 21.6 + 0.1 * 2.8 / 3.3 ns, after the anode is restored at 21.5 ns
        self.assertAlmostEqual(figures["rearm_lag_ns"], 21.6 + 0.1 * 2.8 / 3.3 - 21.5, delta=0.002)

    def test_known_detection(self):
        figures = measure.detection(self.waves(30, event_signals()))
        self.assertAlmostEqual(figures["delay_ns"], 10.30 - 10.00, delta=0.002)

    def test_detection_without_det_fails(self):
        signals = event_signals()
        signals["v(xdut.det)"] = constant(0.0)
        with self.assertRaises(measure.WaveError):
            measure.detection(self.waves(30, signals))

    def test_rearm_lag_before_restoration_is_negative(self):
        signals = event_signals()
        signals["v(xdut.r_h)"] = pwl([(0, 0), (20.4, 0), (20.5, 3.3), (21.3, 3.3), (21.4, 0)])
        figures = measure.event(self.waves(30, signals))
        self.assertAlmostEqual(figures["rearm_lag_ns"], 21.3 + 0.1 * 2.8 / 3.3 - 21.5, delta=0.002)

    def test_shoot_through_charge(self):
        figures = measure.event(self.waves(30, event_signals(overlap=True)))
        # both gates past threshold from 20.115 ns to 20.185 ns at 2 mA
        overlap = (20.1 + 0.1 * 2.8 / 3.3) - (20.1 + 0.1 * 0.5 / 3.3)
        self.assertAlmostEqual(figures["shoot_pc"], 2e-3 * overlap * NS * 1e12, delta=1e-4)

    def test_no_restoration_fails(self):
        signals = event_signals()
        signals["v(anode)"] = pwl([(0, 0), (10, 0), (10.5, 2.45), (11.5, 3.3)])
        with self.assertRaises(measure.WaveError):
            measure.event(self.waves(30, signals))


class Power(Folder):
    def test_known_average(self):
        photon = pwl([(0, 0)] + [point for start in range(10, 130, 10)
                                 for point in ((start, 0), (start + 0.05, 1), (start + 0.15, 1), (start + 0.2, 0))])
        # 40 uA from VDD, and VDDH draws 400 uA for 1 ns of each 10 ns
        vddh = pwl([(0, -0.0)] + [point for start in range(10, 130, 10)
                                  for point in ((start + 1, 0), (start + 1.001, -400e-6),
                                                (start + 2, -400e-6), (start + 2.001, 0))])
        waves = self.waves(130, {"v(photon)": photon, "i(vvdd)": constant(-40e-6), "i(vvddh)": vddh}, 0.01)
        self.assertAlmostEqual(measure.power(waves)["supply_ua"], 40 + 40, delta=0.5)

    def test_too_few_photons_fail(self):
        photon = pwl([(0, 0), (10, 0), (10.05, 1), (10.15, 1), (10.2, 0)])
        waves = self.waves(30, {"v(photon)": photon, "i(vvdd)": constant(-1e-6), "i(vvddh)": constant(0)})
        with self.assertRaises(measure.WaveError):
            measure.power(waves)


def count_signals(photons, counts, anode, flag, reset, avalanches=None):
    def pulses(times, high=1.0, width=0.1):
        points = [(0, 0)]
        for when in times:
            points += [(when, 0), (when + 0.02, high), (when + width, high), (when + width + 0.02, 0)]
        return pwl(points)
    return {
        "v(vdd_src)": constant(1.2),
        "v(photon)": pulses(photons),
        "v(xspad.held)": pulses(photons if avalanches is None else avalanches),
        "v(out)": pulses(counts, 1.2, 3.0),
        "v(anode)": pwl(anode),
        "v(xdut.xseq.f)": pwl(flag),
        "v(xdut.r)": pwl(reset),
    }


class CountErrors(Folder):
    armed = dict(anode=[(0, 0)], flag=[(0, 1.2)], reset=[(0, 0)])

    def test_counted_photon(self):
        waves = self.waves(20, count_signals([5], [5.6], **self.armed))
        self.assertEqual(measure.count_errors(waves)["errors"], 0)

    def test_late_count_is_two_errors(self):
        figures = measure.count_errors(self.waves(20, count_signals([5], [7.0], **self.armed)))
        self.assertEqual((figures["missed"], figures["unexplained"]), (1, 1))

    def test_count_without_photon(self):
        figures = measure.count_errors(self.waves(20, count_signals([], [8], **self.armed)))
        self.assertEqual((figures["missed"], figures["unexplained"]), (0, 1))

    def test_photon_in_hold_needs_no_count(self):
        waves = self.waves(20, count_signals([5], [], anode=[(0, 3.3)], flag=[(0, 0)], reset=[(0, 0)],
                                             avalanches=[]))
        self.assertEqual(measure.count_errors(waves)["errors"], 0)

    def test_photon_in_reset_counts_until_reset_end(self):
        reset = [(0, 0), (4, 0), (4.05, 1.2), (10, 1.2), (10.05, 0)]
        in_reset = dict(anode=[(0, 1.5)], flag=[(0, 0)], reset=reset)
        for count in (5.5, 10.6):
            figures = measure.count_errors(self.waves(20, count_signals([5], [count], **in_reset)))
            self.assertEqual(figures["errors"], 0)
        late = measure.count_errors(self.waves(20, count_signals([5], [11.7], **in_reset)))
        self.assertEqual((late["missed"], late["unexplained"]), (1, 1))
        before = measure.count_errors(self.waves(20, count_signals([5], [4.5], **in_reset)))
        self.assertEqual((before["missed"], before["unexplained"]), (1, 1))

    def test_photon_before_avalanche_crossing_joins_it(self):
        # both photons come before the avalanche crosses half way, which the first one started
        waves = self.waves(20, count_signals([5.0, 5.02], [5.6], avalanches=[5.03], **self.armed))
        self.assertEqual(measure.count_errors(waves)["errors"], 0)

    def test_photons_far_apart_need_two_counts(self):
        waves = self.waves(20, count_signals([5.0, 5.5], [5.6], **self.armed))
        self.assertEqual(measure.count_errors(waves)["missed"], 1)

    def test_flag_arms_before_restoration(self):
        waves = self.waves(20, count_signals([5], [], anode=[(0, 0.3)], flag=[(0, 1.2)], reset=[(0, 1.2)]))
        self.assertEqual(measure.count_errors(waves)["missed"], 1)


class CountCases(Folder):
    """Cases that a Poisson photon train meets, each in tests/cases"""

    def check_case(self, name):
        with open(os.path.join(CASES, name)) as handle:
            case = json.load(handle)
        signals = {column: pwl(points) for column, points in case["signals"].items()}
        figures = measure.count_errors(self.waves(case["stop_ns"], signals))
        self.assertEqual(figures["errors"], case["errors"], case["about"])

    def test_prompt_count_at_end_of_reset(self):
        self.check_case("count_prompt_end_of_reset.json")

    def test_photon_in_avalanche_under_way(self):
        self.check_case("count_photon_in_avalanche.json")


def reset_signals(photons, counts, charges, rearm_photon=40.5, rearm_count=40.9):
    """Avalanches in resets, each 1 ns of current carrying its charge in pC, then a re-armed photon"""
    signals = count_signals(photons + [rearm_photon], counts + [rearm_count],
                            anode=[(0, 1.5), (40, 1.5), (40.2, 0.05)], flag=[(0, 0)],
                            reset=[(0, 0)] + [point for start in photons
                                              for point in ((start - 1, 0), (start - 0.98, 1.2),
                                                            (start + 3, 1.2), (start + 3.02, 0))])
    points = [(0, 0)]
    for start, charge in zip(photons, charges):
        points += [(start + 0.02, 0), (start + 0.021, charge * 1e-3), (start + 1.02, charge * 1e-3),
                   (start + 1.021, 0)]
    signals[measure.AVALANCHE_CURRENT] = pwl(points)
    held = [(0, 0)]
    for start in photons + [rearm_photon]:
        held += [(start, 0), (start + 0.02, 1), (start + 1.05, 1), (start + 1.07, 0)]
    signals["v(xspad.held)"] = pwl(held)
    return signals


class Latencies(Folder):
    def test_known_latency_and_charge(self):
        figures = measure.latencies(self.waves(50, reset_signals([10], [12.0], [4.0])))
        self.assertAlmostEqual(figures["reset_latency_ns"], 12.01 - 10.01, delta=0.005)
        self.assertAlmostEqual(figures["reset_charge_pc"], 4.0, delta=0.02)
        self.assertAlmostEqual(figures["rearm_latency_ns"], 40.91 - 40.51, delta=0.005)

    def test_worst_in_both_orders(self):
        for counts, charges in (([11.0, 23.0], [2.0, 5.0]), ([13.0, 21.0], [5.0, 2.0])):
            figures = measure.latencies(self.waves(50, reset_signals([10, 20], counts, charges)))
            self.assertAlmostEqual(figures["reset_latency_ns"], 3.0, delta=0.005)
            self.assertAlmostEqual(figures["reset_charge_pc"], 5.0, delta=0.02)

    def test_no_avalanche_in_reset_fails(self):
        signals = reset_signals([10], [12.0], [4.0])
        signals["v(xdut.r)"] = constant(0)
        with self.assertRaises(measure.WaveError):
            measure.latencies(self.waves(50, signals))

    def test_uncounted_avalanche_fails(self):
        signals = reset_signals([10], [], [4.0])
        signals["v(out)"] = constant(0)
        with self.assertRaises(measure.WaveError):
            measure.latencies(self.waves(50, signals))

    def test_missing_current_fails(self):
        signals = reset_signals([10], [12.0], [4.0])
        del signals[measure.AVALANCHE_CURRENT]
        with self.assertRaises(measure.WaveError):
            measure.latencies(self.waves(50, signals))


class Startup(Folder):
    def signals(self, wrong_armed, late_armed, wrong_current, right_current, right_armed=500):
        vddh_ramp = pwl([(0, 0), (300, 0), (400, 3.3)])
        signals = {"v(wrong_vdd_src)": pwl([(0, 0), (300, 0), (400, 1.2)]),
                   "v(right_vdd_src)": pwl([(0, 0), (320, 0), (420, 1.2)]),
                   "v(late_vdd_src)": constant(1.2), "v(wrong_vddh_src)": constant(3.3),
                   "v(right_vddh_src)": constant(3.3), "v(late_vddh_src)": vddh_ramp}
        for name, armed in (("wrong", wrong_armed), ("right", right_armed), ("late", late_armed)):
            signals[f"v({name}_anode)"] = pwl([(0, 3.3), (armed - 1, 3.3), (armed, 0)])
            signals[f"v(x{name}.xseq.f)"] = constant(1.2)
            signals[f"v(x{name}.r)"] = constant(0)
            signals[f"v(x{name}.qn_h)"] = pwl([(0, 0), (armed, 0), (armed + 0.1, 3.3)])
        signals["i(vwrong_vddh)"] = constant(-wrong_current)
        signals["i(vright_vddh)"] = constant(-right_current)
        return signals

    def test_slowest_pixel_in_both_orders(self):
        vdd_on = 300 + 0.9 * 100
        first = measure.startup(self.waves(1000, self.signals(900, 600, 2e-6, 5e-6), 0.5))
        self.assertAlmostEqual(first["armed_ns"], 900 + 0.1 - vdd_on, delta=0.6)
        self.assertAlmostEqual(first["vddh_absent_ua"], 5.0, delta=0.01)
        second = measure.startup(self.waves(1000, self.signals(600, 900, 5e-6, 2e-6), 0.5))
        self.assertAlmostEqual(second["armed_ns"], 900 + 0.1 - vdd_on, delta=0.6)
        self.assertAlmostEqual(second["vddh_absent_ua"], 5.0, delta=0.01)

    def test_each_pixel_timed_from_its_own_supply(self):
        figures = measure.startup(self.waves(1000, self.signals(900, 600, 1e-6, 1e-6, right_armed=950), 0.5))
        self.assertAlmostEqual(figures["armed_ns"], 950 + 0.1 - (320 + 0.9 * 100), delta=0.6)

    def test_absent_current_window_follows_each_supply(self):
        signals = self.signals(900, 600, 1e-6, 1e-6)
        signals["i(vright_vddh)"] = pwl([(0, -1e-6), (305, -1e-6), (305.5, -8e-6)])
        figures = measure.startup(self.waves(1000, signals, 0.5))
        # the right pixel's VDD starts at 322 ns, so its window is 272 ns to 322 ns
        self.assertAlmostEqual(figures["vddh_absent_ua"], (8.0 * 16.75 + 1.0 * 33.25) / 50, delta=0.1)

    def test_current_into_vddh_counts_by_size(self):
        figures = measure.startup(self.waves(1000, self.signals(900, 600, -3e-6, 1e-6), 0.5))
        self.assertAlmostEqual(figures["vddh_absent_ua"], 3.0, delta=0.01)

    def test_never_armed_fails(self):
        signals = self.signals(900, 600, 1e-6, 1e-6)
        signals["v(late_anode)"] = constant(3.3)
        with self.assertRaises(measure.WaveError):
            measure.startup(self.waves(1000, signals, 0.5))

    def pixel_run(self, signals, name):
        """The columns of one pixel alone, as a run of its own writes them."""
        own = {key: value for key, value in signals.items() if f"{name}_" in key or f"x{name}." in key}
        return self.waves(1000, own, 0.5)

    def test_pixels_in_runs_of_their_own(self):
        signals = self.signals(600, 900, 5e-6, 2e-6)
        runs = {name: self.pixel_run(signals, name) for name in ("wrong", "right", "late")}
        figures = measure.startup_runs(runs)
        self.assertAlmostEqual(figures["armed_ns"], 900 + 0.1 - (300 + 0.9 * 100), delta=0.6)
        self.assertAlmostEqual(figures["vddh_absent_ua"], 5.0, delta=0.01)

    def test_missing_pixel_run_fails(self):
        signals = self.signals(600, 900, 5e-6, 2e-6)
        with self.assertRaises(measure.WaveError):
            measure.startup_runs({name: self.pixel_run(signals, name) for name in ("wrong", "late")})


class StartupGated(Folder):
    def signals(self, high_out, low_out, high_armed=1230, low_armed=1210):
        signals = {"v(high_vdd)": pwl([(0, 0), (100, 0), (1100, 1.2)]),
                   "v(high_vddh_src)": pwl([(0, 0), (100, 3.3)]),
                   "v(high_gate)": pwl([(0, 0), (100, 0), (1100, 1.2), (1200, 1.2), (1200.1, 0)]),
                   "v(low_vdd)": pwl([(0, 0), (1000, 1.2)]),
                   "v(low_vddh_src)": pwl([(0, 0), (1000, 0), (1100, 3.3)]),
                   "v(low_gate)": pwl([(0, 0), (1000, 1.2), (1200, 1.2), (1200.1, 0)]),
                   "v(high_out)": pwl(high_out), "v(low_out)": pwl(low_out)}
        for name, armed in (("high", high_armed), ("low", low_armed)):
            signals[f"v({name}_anode)"] = pwl([(0, 3.3), (armed - 1, 3.3), (armed, 0)])
            signals[f"v(x{name}.xseq.f)"] = pwl([(0, 0), (armed - 1, 0), (armed, 1.2)])
            signals[f"v(x{name}.r)"] = constant(0)
            signals[f"v(x{name}.qn_h)"] = pwl([(0, 0), (armed, 0), (armed + 0.1, 3.3)])
        return signals

    def test_held_gate_with_runts_has_no_edge(self):
        runt = [(0, 0), (300, 0.2), (420, 0.23), (430, 0)]
        figures = measure.startup_gated(self.waves(1300, self.signals(runt, runt), 0.5))
        self.assertEqual(figures["out_edges"], 0)
        self.assertAlmostEqual(figures["armed_ns"], 1230 + 0.1 - 1200.05, delta=0.6)

    def test_edges_counted_in_both_pixels(self):
        pulse = [(0, 0), (500, 0), (501, 1.2), (510, 1.2), (511, 0), (700, 0), (701, 1.2), (702, 0)]
        stuck = [(0, 0), (680, 0.6), (700, 0.9), (1070, 1.2), (1071, 0)]
        figures = measure.startup_gated(self.waves(1300, self.signals(pulse, stuck), 0.5))
        self.assertEqual(figures["out_edges"], 3)

    def test_falling_edge_is_not_counted(self):
        falling = [(0, 1.2), (500, 1.2), (501, 0)]
        figures = measure.startup_gated(self.waves(1300, self.signals(falling, [(0, 0)]), 0.5))
        self.assertEqual(figures["out_edges"], 0)

    def test_slowest_pixel_in_both_orders(self):
        for high, low in ((1260, 1210), (1210, 1260)):
            figures = measure.startup_gated(self.waves(1300, self.signals([(0, 0)], [(0, 0)], high, low), 0.5))
            self.assertAlmostEqual(figures["armed_ns"], 1260 + 0.1 - 1200.05, delta=0.6)

    def test_missing_out_fails(self):
        signals = self.signals([(0, 0)], [(0, 0)])
        del signals["v(low_out)"]
        with self.assertRaises(measure.WaveError):
            measure.startup_gated(self.waves(1300, signals, 0.5))

    def test_never_armed_fails(self):
        signals = self.signals([(0, 0)], [(0, 0)])
        signals["v(high_anode)"] = constant(3.3)
        with self.assertRaises(measure.WaveError):
            measure.startup_gated(self.waves(1300, signals, 0.5))


class GateHold(Folder):
    def test_sense_peak_in_both_orders(self):
        base = count_signals([], [], anode=[(0, 0)], flag=[(0, 1.2)], reset=[(0, 0)])
        for sense, peak in (([(0, 0.2), (5, 1.1), (10, 0.3)], 1.1), ([(0, 0.9), (5, 0.1), (10, 0.4)], 0.9)):
            base["v(xdut.xdet.sense)"] = pwl(sense)
            self.assertAlmostEqual(measure.gate_hold(self.waves(20, base))["sense_max_v"], peak, delta=1e-6)


class GatePulse(Folder):
    def signals(self, counts, rise=50.0, fall=50.3, anode=0.0, flag=1.2):
        signals = count_signals([75], counts, anode=[(0, anode)], flag=[(0, flag)], reset=[(0, 0)])
        signals["v(gate)"] = pwl([(0, 1.2), (30, 1.2), (30.05, 0), (rise - 0.05, 0), (rise + 0.05, 1.2),
                                  (fall - 0.05, 1.2), (fall + 0.05, 0)])
        return signals

    def test_known_pulse_without_count(self):
        figures = measure.gate_pulse(self.waves(85, self.signals([75.6])))
        self.assertAlmostEqual(figures["pulse_ns"], 0.3, delta=0.005)
        self.assertEqual((figures["armed"], figures["errors"]), (1.0, 0))

    def test_count_after_pulse_is_unexplained(self):
        figures = measure.gate_pulse(self.waves(85, self.signals([51.5, 75.6])))
        self.assertEqual((figures["missed"], figures["unexplained"]), (0, 1))

    def test_uncounted_photon_is_missed(self):
        figures = measure.gate_pulse(self.waves(85, self.signals([])))
        self.assertEqual((figures["missed"], figures["unexplained"]), (1, 0))

    def test_unarmed_pixel_is_flagged(self):
        self.assertEqual(measure.gate_pulse(self.waves(85, self.signals([75.6], flag=0.0)))["armed"], 0.0)
        self.assertEqual(measure.gate_pulse(self.waves(85, self.signals([75.6], anode=0.5)))["armed"], 0.0)

    def test_release_of_gate_is_not_the_pulse(self):
        figures = measure.gate_pulse(self.waves(85, self.signals([75.6], rise=60.0, fall=60.7)))
        self.assertAlmostEqual(figures["pulse_ns"], 0.7, delta=0.005)

    def test_missing_pulse_fails(self):
        signals = self.signals([75.6])
        signals["v(gate)"] = pwl([(0, 1.2), (30, 1.2), (30.05, 0)])
        with self.assertRaises(measure.WaveError):
            measure.gate_pulse(self.waves(85, signals))


class Main(Folder):
    def run_main(self, *args):
        out, err = io.StringIO(), io.StringIO()
        with redirect_stdout(out), redirect_stderr(err):
            status = measure.main(["measure.py", *args])
        return status, out.getvalue()

    def test_prints_figures(self):
        path = os.path.join(self.folder.name, "waves.txt")
        write_waves(path, 30, event_signals())
        status, out = self.run_main("event", path)
        self.assertEqual(status, 0)
        self.assertIn("delay_ns = 0.3", out)

    def test_missing_input_fails(self):
        status, out = self.run_main("event", os.path.join(self.folder.name, "absent.txt"))
        self.assertEqual((status, out), (1, ""))

    def test_unknown_bench_fails(self):
        self.assertEqual(self.run_main("nobench")[0], 2)


def mask_signals(photons=(25, 45, 90), counts=(25.5, 90.5), clock=((20, 1, 0), (30, 0, 1), (60, 0, 0), (70, 0, 1)),
                 inverted_clock=False, gate_edges=(30.3, 70.4)):
    """Chain script of (SCLK edge, SDI, UPDATE) in ns: a 1 shifted in and loaded at 30 ns, cleared at 70 ns."""
    def levels(points):
        return pwl([(0, 0)] + points)

    sclk, sdi, update = [], [], []
    for edge, data, load in clock:
        sclk += [(edge, 0), (edge + 0.1, 1.2), (edge + 2, 1.2), (edge + 2.1, 0)]
        if data:
            sdi += [(edge - 2, 0), (edge - 1.9, 1.2), (edge + 1, 1.2), (edge + 1.1, 0)]
        if load:
            update += [(edge - 2, 0), (edge - 1.9, 1.2), (edge + 1, 1.2), (edge + 1.1, 0)]
    clock_signal = levels(sclk)
    return {
        "v(vdd_src)": constant(1.2),
        "v(vddh_src)": constant(3.3),
        "v(rst_n)": pwl([(0, 0), (5, 0), (5.1, 1.2)]),
        "v(sclk)": (lambda when: 1.2 - clock_signal(when)) if inverted_clock else clock_signal,
        "v(sdi)": levels(sdi),
        "v(update)": levels(update),
        "v(photon)": levels([point for when in photons
                             for point in ((when, 0), (when + 0.05, 1), (when + 0.15, 1), (when + 0.2, 0))]),
        "v(out)": levels([point for when in counts
                          for point in ((when, 0), (when + 0.05, 1.2), (when + 5, 1.2), (when + 5.05, 0))]),
        "v(anode)": pwl([(0, 0), (25, 0), (25.5, 3.3), (72, 3.3), (72.5, 0), (90, 0), (90.5, 3.3)]),
        "v(xdut.xseq.f)": pwl([(0, 1.2), (25, 1.2), (25.1, 0), (72.5, 0), (72.6, 1.2), (90, 1.2), (90.1, 0)]),
        "v(mask)": pwl([(0, 0), (30.2, 0), (30.3, 1.2), (70.2, 1.2), (70.3, 0)]),
        "v(gate)": pwl([(0, 0), (gate_edges[0] - 0.05, 0), (gate_edges[0] + 0.05, 1.2),
                        (gate_edges[1] - 0.05, 1.2), (gate_edges[1] + 0.05, 0)]),
    }


class Mask(Folder):
    def measure(self, signals):
        return measure.mask(self.waves(100, signals, 0.01))

    def test_known_script(self):
        figures = self.measure(mask_signals())
        self.assertEqual(figures["errors"], 0)
        self.assertEqual((figures["photons"], figures["masked_photons"], figures["hold_updates"]), (3, 1, 1))
        # SCLK crosses half VDD 0.05 ns after each edge, the GATE pin at the edge times given
        self.assertAlmostEqual(figures["gate_delay_ns"], 70.4 - 70.05, delta=0.005)
        self.assertAlmostEqual(figures["rearm_ns"], 72 + 0.5 * (3.3 - 0.125) / 3.3 - 70.05, delta=0.005)

    def test_worst_gate_delay_in_both_orders(self):
        for edges in ((30.3, 70.6), (30.6, 70.3)):
            figures = self.measure(mask_signals(gate_edges=edges))
            self.assertAlmostEqual(figures["gate_delay_ns"], 0.55, delta=0.005)

    def test_count_while_masked(self):
        figures = self.measure(mask_signals(counts=(25.5, 45.5, 90.5)))
        self.assertEqual((figures["errors"], figures["unexplained"]), (1, 1))

    def test_second_count_in_the_hold(self):
        figures = self.measure(mask_signals(counts=(25.5, 33, 90.5)))
        self.assertEqual((figures["errors"], figures["unexplained"]), (1, 1))

    def test_unmasked_photon_missed(self):
        figures = self.measure(mask_signals(counts=(25.5,)))
        self.assertEqual((figures["errors"], figures["missed"]), (1, 1))

    def test_masked_pixel_not_held(self):
        signals = mask_signals()
        signals["v(anode)"] = pwl([(0, 0), (25, 0), (25.5, 3.3), (40, 3.3), (40.5, 0), (50, 0), (50.5, 3.3),
                                   (72, 3.3), (72.5, 0), (90, 0), (90.5, 3.3)])
        figures = self.measure(signals)
        self.assertEqual((figures["errors"], figures["unheld"]), (1, 1))

    def test_mask_output_stuck_low(self):
        signals = mask_signals()
        signals["v(mask)"] = constant(0)
        figures = self.measure(signals)
        self.assertEqual((figures["errors"], figures["mask_mismatches"]), (1, 1))

    def test_update_before_shift_fails(self):
        # loading before the 1 is shifted in leaves the script with no masked photon
        with self.assertRaises(measure.WaveError):
            self.measure(mask_signals(clock=((20, 0, 1), (30, 1, 0), (60, 0, 0), (70, 0, 1))))

    def test_falling_clock_edges_fail(self):
        with self.assertRaises(measure.WaveError):
            self.measure(mask_signals(inverted_clock=True))

    def test_no_reset_fails(self):
        signals = mask_signals()
        signals["v(rst_n)"] = constant(1.2)
        with self.assertRaises(measure.WaveError):
            self.measure(signals)

    def test_script_without_masked_photon_fails(self):
        with self.assertRaises(measure.WaveError):
            self.measure(mask_signals(photons=(25, 90)))

    def test_missing_column_fails(self):
        signals = mask_signals()
        del signals["v(update)"]
        with self.assertRaises(measure.WaveError):
            self.measure(signals)

    def test_main_prints_errors(self):
        path = os.path.join(self.folder.name, "waves.txt")
        write_waves(path, 100, mask_signals(), 0.01)
        out, err = io.StringIO(), io.StringIO()
        with redirect_stdout(out), redirect_stderr(err):
            status = measure.main(["measure.py", "mask", path])
        self.assertEqual(status, 0)
        self.assertIn("errors = 0\n", out.getvalue())

    def test_garbled_input_fails(self):
        out, err = io.StringIO(), io.StringIO()
        with redirect_stdout(out), redirect_stderr(err):
            status = measure.main(["measure.py", "mask", os.path.join(CASES, "waves_garbled.txt")])
        self.assertEqual((status, out.getvalue()), (1, ""))


if __name__ == "__main__":
    unittest.main()

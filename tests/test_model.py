"""Tests of the pixel model and its testbench"""

import dataclasses
import json
import math
import os
import sys
import tempfile
import unittest
from pathlib import Path
from unittest import mock

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / "model"), str(ROOT / "benches")]
import aqc  # noqa: E402
import bench  # noqa: E402
import measure  # noqa: E402
import record  # noqa: E402

CASES = ROOT / "tests" / "cases"
NS, PS = 1e-9, 1e-12


def detector(trip=0.5, delay=0.2 * NS, transfer=0.5, load=50e-15):
    return aqc.Detector(trip, delay, transfer, load)


# trigger delay 1 ns + 1e-6 * slope^(-1/3), given at 1 V/ns and 1 mV/ns
TRIGGER = aqc.Schmitt((1e9, 1e6), (2 * NS, 11 * NS))


def timer(start=0.1 * NS):
    """Current 0.1 uA at V_DT 0 V to 10 uA at 1 V, so 1 uA at 0.5 V; 200 fF over a 0.6 V swing."""
    return aqc.Timer(vdd_v=1.2, trip_v=0.6, ramp_f=200e-15, start_s=start, schmitt=TRIGGER,
                     vdt_v=(0.0, 1.0), current_a=(1e-7, 1e-5), trip_current_a=(1e-7, 1e-5),
                     sink_charge_c=(0.0, 20e-15))


def pixel(**changes):
    parts = dict(detector=detector(), timer=timer(), sequencer_s=0.3 * NS, reset_s=2.0 * NS, tail_s=1.0 * NS)
    parts.update(changes)
    return aqc.Pixel(**parts)


class DetectionDelay(unittest.TestCase):
    def test_known_answer(self):
        # tau = 500 ohm * 0.4 pF = 0.2 ns; 0.2 ns * ln(2.5 / 2.0) = 44.63 ps; edge lag 20 ps * (1 - ln 2) = 6.14 ps
        self.assertAlmostEqual(pixel().detection_delay() / PS, 200 + 44.629 + 6.137, delta=0.01)

    def test_rise_against_a_direct_integration(self):
        spad, trip = aqc.Spad(), 0.5
        tau = spad.series_ohm * (spad.junction_f + spad.wiring_f + 50e-15)
        anode, when, step = 0.0, 0.0, 0.01 * PS
        while anode < trip:
            held = 1 - math.exp(-when / spad.edge_s)
            anode += step * held * (spad.excess_v - anode) / tau
            when += step
        integrated = when - spad.edge_s * math.log(2)
        self.assertAlmostEqual(pixel().anode_rise() / PS, integrated / PS, delta=1.5)

    def test_heavier_load_and_higher_trip_are_slower(self):
        base = pixel().detection_delay()
        self.assertGreater(pixel(detector=detector(load=100e-15)).detection_delay(), base)
        self.assertGreater(pixel(detector=detector(trip=0.8)).detection_delay(), base)
        self.assertLess(pixel(detector=detector(trip=0.3)).detection_delay(), base)

    def test_trip_beyond_the_excess_bias_fails(self):
        with self.assertRaises(aqc.ModelError):
            pixel(detector=detector(trip=2.6)).detection_delay()


class DeadTime(unittest.TestCase):
    def test_hold_known_answer(self):
        # (200 fF * 0.6 V - 10 fC) / 1 uA = 110 ns; trigger 1 ns + 1e-6 * (1 uA / 200 fF)^(-1/3) = 6.848 ns
        self.assertAlmostEqual(timer().hold(0.5) / NS, 0.1 + 110 + 6.848, delta=0.002)

    def test_dead_time_known_answer(self):
        self.assertAlmostEqual(pixel().dead_time(0.5) / NS, 0.3 + 116.948 + 2.0, delta=0.002)

    def test_current_interpolates_on_its_logarithm(self):
        self.assertAlmostEqual(timer().current(0.5), 1e-6, delta=1e-12)
        self.assertAlmostEqual(timer().current(0.25), math.sqrt(1e-7 * 1e-6), delta=1e-12)

    def test_vdt_for_a_wanted_dead_time(self):
        model = pixel()
        self.assertAlmostEqual(model.vdt_for_dead_time(119.248 * NS), 0.5, delta=1e-4)
        for vdt in (0.05, 0.37, 0.93):
            self.assertAlmostEqual(model.vdt_for_dead_time(model.dead_time(vdt)), vdt, delta=1e-6)

    def test_longer_dead_time_needs_lower_vdt(self):
        model = pixel()
        self.assertLess(model.vdt_for_dead_time(200 * NS), model.vdt_for_dead_time(100 * NS))
        self.assertGreater(model.vdt_for_dead_time(50 * NS), model.vdt_for_dead_time(100 * NS))

    def test_dead_time_outside_the_range_fails(self):
        model = pixel()
        for dead in (model.dead_time(1.0) * 0.9, model.dead_time(0.0) * 1.1, -5 * NS):
            with self.assertRaises(aqc.ModelError):
                model.vdt_for_dead_time(dead)

    def test_sink_taking_the_whole_swing_fails(self):
        greedy = aqc.Timer(1.2, 0.6, 200e-15, 0.1 * NS, TRIGGER, (0.0, 1.0), (1e-7, 1e-5),
                           (1e-7, 1e-5), (0.0, 150e-15))
        with self.assertRaises(aqc.ModelError):
            greedy.ramp_time(1.0)

    def test_hold_without_trigger_delays_fails(self):
        with self.assertRaises(aqc.ModelError):
            dataclasses.replace(timer(), schmitt=None).hold(0.5)

    def test_current_falling_with_vdt_fails(self):
        with self.assertRaises(aqc.ModelError):
            aqc.Timer(1.2, 0.6, 200e-15, 0.1 * NS, TRIGGER, (0.0, 1.0), (1e-5, 1e-7),
                      (1e-5, 1e-7), (0.0, 0.0))


class TimerParts(unittest.TestCase):
    def test_swing_current_of_a_constant_current(self):
        levels = [0.5 + 0.01 * index for index in range(71)]
        self.assertAlmostEqual(aqc.swing_current(levels, [3e-6] * 71, 0.6, 1.2), 3e-6, delta=1e-12)

    def test_swing_current_is_the_harmonic_mean(self):
        # I = 10 uA/V * V from 0.6 V to 1.2 V: 0.6 V / (ln 2 / 10 uA/V) = 8.656 uA
        levels = [0.5 + 0.01 * index for index in range(71)]
        currents = [10e-6 * level for level in levels]
        self.assertAlmostEqual(aqc.swing_current(levels, currents, 0.6, 1.2) / 1e-6, 8.656, delta=0.005)

    def test_swing_outside_the_sweep_fails(self):
        with self.assertRaises(aqc.ModelError):
            aqc.swing_current([0.7, 0.8, 1.2], [1e-6] * 3, 0.6, 1.2)
        with self.assertRaises(aqc.ModelError):
            aqc.swing_current([0.5, 0.8, 1.2], [1e-6, 0.0, 1e-6], 0.6, 1.2)

    def test_charge_of_a_linear_capacitance(self):
        # C = 100 fF + 20 fF/V * V from 0 V to 0.5 V: 50 fC + 2.5 fC
        levels = [0.05 * index for index in range(17)]
        farads = [100e-15 + 20e-15 * level for level in levels]
        self.assertAlmostEqual(aqc.charge(levels, farads, 0.0, 0.5) / 1e-15, 52.5, delta=1e-6)

    def test_trigger_delay_between_two_ramps(self):
        # slope^(-1/3) is 0.001 at 1e9 V/s, 0.005 at 8e6 V/s and 0.01 at 1e6 V/s
        schmitt = aqc.Schmitt((1e9, 1e6), (1 * NS, 10 * NS))
        self.assertAlmostEqual(schmitt.delay(8e6) / NS, 5.0, delta=1e-9)
        self.assertGreater(schmitt.delay(1e6), schmitt.delay(1e9))

    def test_trigger_delay_between_three_ramps(self):
        # slope^(-1/3) of 0.001, 0.002 and 0.01 with 1, 3 and 7 ns; beyond the fast ramp the first segment goes on
        schmitt = aqc.Schmitt((1e9, 1.25e8, 1e6), (1 * NS, 3 * NS, 7 * NS))
        self.assertAlmostEqual(schmitt.delay(0.0015 ** -3) / NS, 2.0, delta=1e-9)
        self.assertAlmostEqual(schmitt.delay(0.006 ** -3) / NS, 5.0, delta=1e-9)
        self.assertAlmostEqual(schmitt.delay(0.0005 ** -3) / NS, 0.0, delta=1e-9)

    def test_trigger_ramps_given_in_the_wrong_order_fail(self):
        with self.assertRaises(aqc.ModelError):
            aqc.Schmitt((1e6, 1e9), (10 * NS, 1 * NS))
        with self.assertRaises(aqc.ModelError):
            aqc.Schmitt((1e9,), (1 * NS,))

    def test_timer_from_sweeps(self):
        levels = [0.5 + 0.05 * index for index in range(15)]
        sweep = {0.0: (levels, [1e-7] * 15, [0.4] * 15), 1.0: (levels, [1e-5] * 15, [0.2] * 15)}
        sinks = {0.0: ([0.0, 0.8], [10e-15, 10e-15]), 1.0: ([0.0, 0.8], [50e-15, 50e-15])}
        built = aqc.Timer.from_sweeps(1.2, 0.6, 0.1 * NS, TRIGGER, sweep, [0.2, 1.3],
                                      [200e-15, 200e-15], sinks)
        self.assertAlmostEqual(built.ramp_f, 200e-15, delta=1e-20)
        self.assertAlmostEqual(built.current_a[0], 1e-7, delta=1e-15)
        self.assertAlmostEqual(built.current_a[1], 1e-5, delta=1e-15)
        # 10 fF * 0.4 V and 50 fF * 0.2 V
        self.assertAlmostEqual(built.sink_charge_c[0], 4e-15, delta=1e-20)
        self.assertAlmostEqual(built.sink_charge_c[1], 10e-15, delta=1e-20)


class CountRate(unittest.TestCase):
    def test_counting_dead_time_known_answer(self):
        # 250.766 ps + 0.3 ns + 116.948 ns + 1.0 ns
        self.assertAlmostEqual(pixel().counting_dead_time(0.5) / NS, 118.4988, delta=0.001)

    def test_count_rate_known_answer(self):
        # 10 Mphoton/s / (1 + 10 Mphoton/s * 118.4988 ns)
        self.assertAlmostEqual(pixel().count_rate(1e7, 0.5) / 1e6, 4.5767, delta=0.0005)
        self.assertEqual(pixel().count_rate(0.0, 0.5), 0.0)

    def test_count_rate_saturates_at_one_over_the_dead_time(self):
        model = pixel()
        self.assertAlmostEqual(model.count_rate(1e15, 0.5) * model.counting_dead_time(0.5), 1.0, delta=1e-4)

    def test_negative_photon_rate_fails(self):
        with self.assertRaises(aqc.ModelError):
            pixel().count_rate(-1e6, 0.5)

    def test_counts_of_a_train_in_either_order(self):
        model = pixel()
        dead = model.counting_dead_time(0.5)
        train = [0.0, 0.5 * dead, 1.01 * dead, 1.5 * dead, 2.2 * dead]
        self.assertEqual(model.counts(train, 0.5), 3)
        self.assertEqual(model.counts(list(reversed(train)), 0.5), 3)

    def test_photon_exactly_one_dead_time_later_counts(self):
        model = pixel()
        dead = model.counting_dead_time(0.5)
        self.assertEqual(model.counts([0.0, dead], 0.5), 2)

    def test_tail_longer_than_reset_fails(self):
        with self.assertRaises(aqc.ModelError):
            pixel(tail_s=3 * NS)


class Jitter(unittest.TestCase):
    def test_known_answer(self):
        # SENSE slope 0.5 * (2.5 V - 0.5 V) / 0.2 ns = 5 V/ns; 1 mV / (5 V/ns) = 0.2 ps
        self.assertAlmostEqual(pixel().sense_slope() / 1e9, 5.0, delta=1e-9)
        self.assertAlmostEqual(pixel().jitter(1e-3) / PS, 0.2, delta=1e-9)

    def test_missing_noise_fails(self):
        for noise in (0.0, float("nan"), None):
            with self.assertRaises(aqc.ModelError):
                pixel().jitter(noise)


class ErrorFigure(unittest.TestCase):
    def test_either_side_of_the_transistors(self):
        self.assertAlmostEqual(aqc.error_pct(1.1, 1.0), 10.0, delta=1e-9)
        self.assertAlmostEqual(aqc.error_pct(0.9, 1.0), 10.0, delta=1e-9)
        self.assertAlmostEqual(aqc.error_pct(1.0, 0.8), 25.0, delta=1e-9)

    def test_no_transistor_figure_fails(self):
        for transistors in (0.0, -1.0, float("nan")):
            with self.assertRaises(aqc.ModelError):
                aqc.error_pct(1.0, transistors)


class Inputs(unittest.TestCase):
    def test_figures_from_a_log(self):
        text = (CASES / "model_det.log").read_text()
        figures = aqc.read_figures(text, ["anode_trip_v", "sense_transfer", "detector_ns"])
        self.assertAlmostEqual(figures["anode_trip_v"], 0.42355, delta=1e-9)
        self.assertAlmostEqual(figures["detector_ns"], 0.2005975, delta=1e-9)

    def test_missing_or_garbled_figure_fails(self):
        text = (CASES / "model_det_garbled.log").read_text()
        for name in ("sense_transfer", "detector_ns", "anode_load_ff"):
            with self.assertRaises(aqc.ModelError, msg=name):
                aqc.read_figures(text, [name])

    def test_echoed_rows(self):
        text = "ramp_capacitance 1.2 1.8E-13\nnoise\nramp_capacitance 0.6 1.9E-13\n"
        rows = aqc.read_pairs(text, "ramp_capacitance", 2)
        self.assertEqual(rows, [(1.2, 1.8e-13), (0.6, 1.9e-13)])
        for text in ("ramp_capacitance 1.2\n", "ramp_capacitance 1.2 nan\n", "ramp_capacitance 1.2 1.8E-13Note:\n", ""):
            with self.assertRaises(aqc.ModelError, msg=repr(text)):
                aqc.read_pairs(text, "ramp_capacitance", 2)

    def test_current_table(self):
        text = (CASES / "model_timer_current.txt").read_text()
        with tempfile.TemporaryDirectory() as folder:
            Path(folder, "timer_current.txt").write_text(text)
            sweep = bench.timer_sweep(Path(folder))
        self.assertEqual(sorted(sweep), [0.0, 1.08])
        levels, currents, sinks = sweep[1.08]
        self.assertEqual(levels, sorted(levels))
        self.assertAlmostEqual(currents[-1], 1.0842e-4, delta=1e-9)

    def test_garbled_current_table_fails(self):
        text = (CASES / "model_timer_current.txt").read_text()
        lines = text.splitlines()
        for broken in (lines[:1], [lines[0], lines[1].rsplit(maxsplit=1)[0]] + lines[2:],
                       [lines[0].replace("v(xdut.sink)", "v(sink)")] + lines[1:],
                       [lines[0], lines[1].replace("e-07", "e-O7", 1)] + lines[2:]):
            with self.assertRaises(aqc.ModelError):
                aqc.read_table("\n".join(broken), ["-i(vramp)", "v(vdt)", "v(xdut.ramp)", "v(xdut.sink)"])

    def test_parameters_of_a_run(self):
        data = json.loads((CASES / "model_pixel_tt.json").read_text())
        model = aqc.pixel_from_dict(data["pixel"])
        self.assertAlmostEqual(model.detection_delay() / NS, data["figures"]["model_delay_ns"], delta=1e-6)
        self.assertAlmostEqual(model.dead_time(1.08) / NS, data["figures"]["model_dead_ns"], delta=1e-6)

    def test_incomplete_parameters_fail(self):
        data = json.loads((CASES / "model_pixel_tt.json").read_text())["pixel"]
        del data["timer"]["ramp_f"]
        with self.assertRaises(aqc.ModelError):
            aqc.pixel_from_dict(data)
        data = json.loads((CASES / "model_pixel_tt.json").read_text())["pixel"]
        data["detector"]["anode_load_f"] = "34 fF"
        with self.assertRaises(aqc.ModelError):
            aqc.pixel_from_dict(data)


class Testbench(unittest.TestCase):
    def test_failed_measure_and_error_are_caught(self):
        for line in (" meas tran detector trig v(anode) val=0.42 rise=1 targ v(det) val=0.6 rise=1 failed!",
                     "Error: measure  sense_gain failed:", "doAnalyses: TRAN:  Timestep too small; time = 1e-08",
                     "Warning from checkvalid: vector anode_trip is not available or has zero length."):
            self.assertTrue(bench.LOG_ERROR.search(f"Note: fine\n{line}\nmore\n"), line)

    def test_recovered_operating_point_is_not_an_error(self):
        text = "Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n" \
               "Note: Starting true gmin stepping\nNote: True gmin stepping completed\n"
        self.assertIsNone(bench.LOG_ERROR.search(text))

    def test_deck_gets_paths_and_parameters(self):
        places = {"SIGNOFF_HEADER": "/run/header.spice", "SIGNOFF_NETLIST": "/run/cells.spice", "PDK_ROOT": "/kit"}
        wires = {"wire_start": 4.7e-15, "wire_tend": 6.1e-15}
        with mock.patch.dict(os.environ, places), mock.patch.dict(bench.WIRES, wires):
            text = bench.deck_text("timer_edges", {"trip": 0.61, "stop": 4.2e-7, "fast": 1.08, "middle": 0.5, "slow": 0.0})
        self.assertIn(".include /run/header.spice\n", text)
        self.assertIn(".include /run/cells.spice\n", text)
        self.assertIn(".param trip=0.61 stop=4.2e-07 fast=1.08 middle=0.5 slow=0\n", text)
        self.assertIn(".param wire_start=4.7e-15 wire_tend=6.1e-15\n", text)
        self.assertNotIn("$", text.replace("$&", ""))

    def test_deck_without_its_wire_loads_fails(self):
        places = {"SIGNOFF_HEADER": "/run/header.spice", "SIGNOFF_NETLIST": "/run/cells.spice", "PDK_ROOT": "/kit"}
        with mock.patch.dict(os.environ, places), mock.patch.dict(bench.WIRES, {"wire_start": 4.7e-15}, clear=True):
            with self.assertRaises(bench.RunError):
                bench.deck_text("timer_edges", {"trip": 0.61, "stop": 4.2e-7, "fast": 1.08, "middle": 0.5, "slow": 0.0})

    def test_wire_loads_need_the_extracted_top(self):
        with tempfile.TemporaryDirectory() as folder:
            netlist = os.path.join(folder, "cells.spice")
            with open(netlist, "w") as handle:
                handle.write("* blocks only\n.subckt det ANODE VCLAMP DET VDD VSS\nC0 DET VSS 1f\n.ends det\n")
            with mock.patch.dict(os.environ, {"SIGNOFF_NETLIST": netlist}):
                with self.assertRaises(bench.RunError):
                    bench.block_wires()

    def test_deck_without_the_parameter_or_outside_signoff_fails(self):
        places = {"SIGNOFF_HEADER": "/run/header.spice", "SIGNOFF_NETLIST": "/run/cells.spice", "PDK_ROOT": "/kit"}
        with mock.patch.dict(os.environ, places):
            with self.assertRaises(bench.RunError):
                bench.deck_text("det", {"trip": 0.6})
        with mock.patch.dict(os.environ, {"SIGNOFF_HEADER": ""}):
            with self.assertRaises(bench.RunError):
                bench.deck_text("det", {})

    def test_sense_slope_of_a_known_ramp(self):
        # SENSE rises at 4 V/ns from 1 ns; a pulse before the start is ignored
        time_axis = [index * 10 * PS for index in range(300)]
        sense = [min(max(4e9 * (when - 1 * NS), 0.0), 1.0) for when in time_axis]
        sense[5:10] = [0.0, 0.2, 0.4, 0.6, 0.0]
        waves = measure.Waves({"time": time_axis, "v(xdut.xdet.sense)": sense})
        self.assertAlmostEqual(bench.sense_slope(waves, 0.42, 0.5 * NS) / 1e9, 4.0, delta=1e-6)
        with self.assertRaises(bench.RunError):
            bench.sense_slope(waves, 1.5, 0.5 * NS)


class Record(unittest.TestCase):
    def test_run_folders_by_corner_temperature_and_vdt(self):
        with tempfile.TemporaryDirectory() as folder:
            for corner in record.CORNERS:
                for temp in record.TEMPS:
                    Path(folder, f"{corner}_temp_{float(temp)}_vdt_0.3").mkdir()
            Path(folder, "notes").mkdir()
            found = record.points(Path(folder))
        self.assertEqual(len(found), 9)
        self.assertIn(("ss_cold", -20.0, 0.3), found)

    def test_missing_corner_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            Path(folder, "tt_temp_27.0").mkdir()
            with self.assertRaises(SystemExit):
                record.points(Path(folder))

    def test_dead_time_of_a_run(self):
        with tempfile.TemporaryDirectory() as folder:
            Path(folder, "post.log").write_text("measuring hold_long from waves.txt\ndead_ns = 137.49\n")
            self.assertEqual(record.dead_ns(Path(folder)), 137.49)
            Path(folder, "post.log").write_text("measure.py: DET: no rising crossing of 0.6 after 40.000 ns\n")
            with self.assertRaises(SystemExit):
                record.dead_ns(Path(folder))

    def test_simulator_stop_gives_no_value(self):
        with tempfile.TemporaryDirectory() as folder:
            Path(folder, "run.log").write_text("doAnalyses: TRAN:  Timestep too small; time = 2.9e-08\n")
            self.assertIsNone(record.dead_ns(Path(folder)))
            Path(folder, "run.log").write_text("Error: unknown subckt: aqc_pixel\n")
            with self.assertRaises(SystemExit):
                record.dead_ns(Path(folder))
            Path(folder, "run.log").unlink()
            with self.assertRaises(SystemExit):
                record.dead_ns(Path(folder))


if __name__ == "__main__":
    unittest.main()

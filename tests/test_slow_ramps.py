"""Tests of the slow-ramp record"""

import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import slow_ramps  # noqa: E402

STOPPED = """Note: Starting dynamic gmin stepping
doAnalyses: TRAN:  Timestep too small; time = 1.01001e-05, timestep = 1.25e-20: trouble with node "high_vdd"

tran simulation(s) aborted
"""


def every_point(rows):
    return {(corner, float(temp)): rows for corner in slow_ramps.CORNERS for temp in slow_ramps.TEMPS}


def ramp(points, when):
    """Piecewise-linear value at when, from (time in ns, value) pairs."""
    if when <= points[0][0]:
        return points[0][1]
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if when <= t1:
            return v0 + (v1 - v0) * (when - t0) / (t1 - t0)
    return points[-1][1]


def gated_waves(high_out):
    """Both pixels armed at 230 ns, GATE falling at 200 ns; the VDDH-first pixel's OUT as given."""
    signals = {"v(high_out)": high_out, "v(low_out)": [(0, 0)]}
    for name in ("high", "low"):
        signals[f"v({name}_vdd)"] = [(0, 0), (100, 1.2)]
        signals[f"v({name}_vddh_src)"] = [(0, 0), (100, 3.3)]
        signals[f"v({name}_gate)"] = [(0, 0), (100, 1.2), (200, 1.2), (200.1, 0)]
        signals[f"v({name}_anode)"] = [(0, 3.3), (229, 3.3), (230, 0)]
        signals[f"v(x{name}.xseq.f)"] = [(0, 0), (229, 0), (230, 1.2)]
        signals[f"v(x{name}.r)"] = [(0, 0)]
        signals[f"v(x{name}.qn_h)"] = [(0, 0), (230, 0), (230.1, 3.3)]
    names = list(signals)
    lines = ["time " + " ".join(names)]
    for step in range(0, 3001):
        when = step * 0.1
        lines.append(f"{when * 1e-9:.6e} " + " ".join(f"{ramp(signals[name], when):.6f}" for name in names))
    return "\n".join(lines) + "\n"


class Record(unittest.TestCase):
    def test_run_folder(self):
        self.assertEqual(slow_ramps.run_point("ss_cold_temp_-20.0"), ("ss_cold", -20.0))
        self.assertEqual(slow_ramps.run_point("ff_hot_temp_85"), ("ff_hot", 85.0))

    def test_other_folder_fails(self):
        with self.assertRaises(slow_ramps.RecordError):
            slow_ramps.run_point("ss_cold")

    def test_stop_at_a_node(self):
        self.assertEqual(slow_ramps.simulator_stop(STOPPED), (1.01001e-05, "high_vdd"))

    def test_stop_at_an_instance(self):
        log = "TRAN:  Timestep too small; time = 2.5e-06, timestep = 1e-19: trouble with psp103va-instance m.xlow.xsw.mq\n"
        self.assertEqual(slow_ramps.simulator_stop(log), (2.5e-06, "psp103va m.xlow.xsw.mq"))

    def test_finished_run_has_no_stop(self):
        self.assertIsNone(slow_ramps.simulator_stop("Reference value :  2.04e-05\nNo. of Data Rows : 24001\n"))

    def test_other_simulator_error_fails(self):
        with self.assertRaises(slow_ramps.RecordError):
            slow_ramps.simulator_stop("Error: no such vector v(high_out)\n")

    def test_garbled_stop_fails(self):
        with self.assertRaises(slow_ramps.RecordError):
            slow_ramps.simulator_stop("doAnalyses: TRAN:  Timestep too small\n")
        with self.assertRaises(slow_ramps.RecordError):
            slow_ramps.simulator_stop(STOPPED.replace("1.01001e-05", "1.0e-0x5"))

    def test_table_rows(self):
        rows = [("VDDH first", 0, 2.18, None), ("VDD first", None, None, (1.01001e-05, "high_vdd"))]
        text = slow_ramps.table(every_point(rows))
        self.assertIn("| tt | -20 | VDDH first | 0 | 2.18 | |", text)
        self.assertIn("| ff_hot | 85 | VDD first | | | timestep too small at 10.1001 us, high_vdd |", text)
        self.assertEqual(len(text.splitlines()), 2 + 2 * len(slow_ramps.CORNERS) * len(slow_ramps.TEMPS))

    def test_missing_run_fails(self):
        points = every_point([("VDDH first", 0, 2.18, None)])
        del points[("ss_cold", 85.0)]
        with self.assertRaises(slow_ramps.RecordError):
            slow_ramps.table(points)


class Runs(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()

    def tearDown(self):
        self.folder.cleanup()

    def write(self, name, text):
        with open(os.path.join(self.folder.name, name), "w") as handle:
            handle.write(text)

    def test_finished_run(self):
        self.write("run.log", "No. of Data Rows : 3001\n")
        self.write("waves.txt", gated_waves([(0, 0), (150, 0), (151, 1.2), (160, 1.2), (161, 0)]))
        (high, high_edges, high_armed, high_stop), (low, low_edges, low_armed, _) = slow_ramps.read_run(
            self.folder.name)
        self.assertEqual((high, high_edges, high_stop), ("VDDH first", 1, None))
        self.assertEqual((low, low_edges), ("VDD first", 0))
        self.assertAlmostEqual(high_armed, 230.1 - 200.05, delta=0.2)
        self.assertAlmostEqual(low_armed, 230.1 - 200.05, delta=0.2)

    def test_stopped_run(self):
        self.write("run.log", STOPPED)
        rows = slow_ramps.read_run(self.folder.name)
        self.assertEqual(rows, [("VDDH first", None, None, (1.01001e-05, "high_vdd")),
                                ("VDD first", None, None, (1.01001e-05, "high_vdd"))])

    def test_finished_run_without_waves_fails(self):
        self.write("run.log", "No. of Data Rows : 3001\n")
        with self.assertRaises(slow_ramps.measure.WaveError):
            slow_ramps.read_run(self.folder.name)

    def test_garbled_waves_fail(self):
        self.write("run.log", "No. of Data Rows : 3001\n")
        self.write("waves.txt", gated_waves([(0, 0)]).replace("0.000000", "nan", 1))
        with self.assertRaises(slow_ramps.measure.WaveError):
            slow_ramps.read_run(self.folder.name)

    def test_run_without_log_fails(self):
        with self.assertRaises(slow_ramps.RecordError):
            slow_ramps.read_run(self.folder.name)


if __name__ == "__main__":
    unittest.main()

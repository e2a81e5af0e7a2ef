"""Tests of the crossings record's log reading"""

import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import crossings_record  # noqa: E402


class SplitFigures(unittest.TestCase):
    def test_known_line(self):
        figures = crossings_record.split_figures("delay_ns=0.33, trip_v=-4.1e-01")
        self.assertEqual(figures, {"delay_ns": 0.33, "trip_v": -0.41})

    def test_message_is_no_figures(self):
        self.assertIsNone(crossings_record.split_figures("the measure trip found nothing, see run.log"))


class ReadLog(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()

    def tearDown(self):
        self.folder.cleanup()

    def write(self, text):
        path = os.path.join(self.folder.name, "crossings.log")
        with open(path, "w") as handle:
            handle.write(text)
        return path

    def test_runs_and_rows(self):
        path = self.write("det ss_cold_high: delay_ns=0.3\n"
                          "timer ff_hot_low: delay_1v08_ns=2.5\n"
                          "other ss_cold_high: x=1\n"
                          "row timer_short, met: 2.5 ns (at most 5)\n")
        runs, rows = crossings_record.read_log(path, ["det", "timer"], ["ss_cold_high", "ff_hot_low"])
        self.assertEqual(runs, {("det", "ss_cold_high"): "delay_ns=0.3", ("timer", "ff_hot_low"): "delay_1v08_ns=2.5"})
        self.assertEqual(rows, {"timer_short": "met: 2.5 ns (at most 5)"})

    def test_log_without_runs_fails(self):
        with self.assertRaises(crossings_record.RecordError):
            crossings_record.read_log(self.write("Not a sign-off.\n"), ["det"], ["ss_cold_high"])

    def test_missing_log_fails(self):
        with self.assertRaises(crossings_record.RecordError):
            crossings_record.read_log(os.path.join(self.folder.name, "absent.log"), ["det"], ["ss_cold_high"])


if __name__ == "__main__":
    unittest.main()

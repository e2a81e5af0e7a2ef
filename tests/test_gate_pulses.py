"""Tests of the short GATE pulse record"""

import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import gate_pulses  # noqa: E402


def figures(unexplained=0, missed=0, armed=1.0, pulse_ns=0.3):
    return {"pulse_ns": pulse_ns, "armed": armed, "unexplained": unexplained, "missed": missed,
            "errors": unexplained + missed}


def every_point(**changes):
    points = {(corner, width): figures() for corner, _ in gate_pulses.CORNERS for width in gate_pulses.WIDTHS_PS}
    points.update(changes)
    return points


class Record(unittest.TestCase):
    def test_widths(self):
        self.assertEqual(gate_pulses.WIDTHS_PS[0], 150)
        self.assertEqual(gate_pulses.WIDTHS_PS[-1], 700)
        inner = [width for width in gate_pulses.WIDTHS_PS if 200 <= width <= 500]
        self.assertEqual(inner, list(range(200, 501, 10)))

    def test_run_folder(self):
        self.assertEqual(gate_pulses.run_point("ss_cold_width_2.9e-10"), ("ss_cold", 290))
        self.assertEqual(gate_pulses.run_point("ff_hot_width_7e-10"), ("ff_hot", 700))
        self.assertEqual(gate_pulses.run_point("tt_width_150e-12"), ("tt", 150))

    def test_other_folder_fails(self):
        for name in ("ss_cold_temp_85.0", "tt_width_", "tt_width_1.2.3e-10"):
            with self.assertRaises(gate_pulses.RecordError):
                gate_pulses.run_point(name)

    def test_false_counts_summed_per_corner(self):
        points = every_point(**{})
        points[("ss_cold", 440)] = figures(unexplained=1)
        points[("ss_cold", 450)] = figures(unexplained=1)
        points[("tt", 290)] = figures(unexplained=1)
        text, counts = gate_pulses.table(points)
        self.assertEqual(counts, {"tt": 1, "ss_cold": 2, "ff_hot": 0})
        row = next(line for line in text.splitlines() if line.startswith("| 440 |"))
        self.assertEqual(row, "| 440 | 0.300, 0, yes | 0.300, 1, yes | 0.300, 0, yes |")

    def test_missed_photon_is_shown(self):
        points = every_point()
        points[("ff_hot", 150)] = figures(missed=1, pulse_ns=0.149)
        text, _ = gate_pulses.table(points)
        self.assertIn("| 150 | 0.300, 0, yes | 0.300, 0, yes | 0.149, 0, no |", text)

    def test_missing_point_fails(self):
        points = every_point()
        del points[("tt", 330)]
        with self.assertRaises(gate_pulses.RecordError):
            gate_pulses.table(points)

    def test_unarmed_pixel_fails(self):
        points = every_point()
        points[("tt", 330)] = figures(armed=0.0)
        with self.assertRaises(gate_pulses.RecordError):
            gate_pulses.table(points)

    def test_run_without_waves_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(gate_pulses.RecordError):
                gate_pulses.read_run(folder)


if __name__ == "__main__":
    unittest.main()

"""Tests of the count-rate record"""

import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import rate_curve  # noqa: E402


class ReadFigures(unittest.TestCase):
    def test_known_output(self):
        text = "rate tt: errors=0, missed=0, unexplained=0, photons=96, counts=41\nNot a sign-off.\n"
        figures = rate_curve.read_figures(text)
        self.assertEqual(figures, {"photons": 96.0, "counts": 41.0, "errors": 0.0})

    def test_counts_and_photons_not_swapped(self):
        figures = rate_curve.read_figures("rate tt: counts=12, photons=30, errors=1\n")
        self.assertEqual((figures["photons"], figures["counts"]), (30.0, 12.0))

    def test_missing_figure_fails(self):
        with self.assertRaises(rate_curve.RecordError):
            rate_curve.read_figures("rate tt: photons=96, errors=0\n")

    def test_garbled_value_fails(self):
        with self.assertRaises(rate_curve.RecordError):
            rate_curve.read_figures("rate tt: photons=96, counts=forty, errors=0\n")

    def test_missing_summary_fails(self):
        with self.assertRaises(rate_curve.RecordError):
            rate_curve.read_figures("rate tt: ngspice failed\n")

    def test_repeated_figure_fails(self):
        with self.assertRaises(rate_curve.RecordError):
            rate_curve.read_figures("rate tt: photons=96, counts=41, counts=40, errors=0\n")


if __name__ == "__main__":
    unittest.main()

"""Tests of the count-rate record"""

import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import rate_curve  # noqa: E402
import aqc  # noqa: E402

CURVE = """# model curve
corner,temp_c,vdt_v,dead_ns,counting_dead_ns
tt,27,0.4,20.511,20.337
tt,27,0.401,20.378,20.204
tt,85,0.401,19.107,18.875
ss_cold,27,0.401,32.721,32.541
"""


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


class ModelCounts(unittest.TestCase):
    def test_deck_vdt(self):
        self.assertEqual(rate_curve.deck_vdt("* rate\n.param vdt=0.401\n.tran 20p 1150n\n"), 0.401)

    def test_deck_without_vdt_fails(self):
        with self.assertRaises(rate_curve.RecordError):
            rate_curve.deck_vdt("* rate\n.param vdd=1.2\n")

    def test_deck_with_garbled_vdt_fails(self):
        with self.assertRaises(rate_curve.RecordError):
            rate_curve.deck_vdt("* rate\n.param vdt={vdd/3}\n")

    def test_picks_the_named_point(self):
        self.assertEqual(rate_curve.counting_dead_ns(CURVE, "tt", 27.0, 0.401), 20.204)
        self.assertEqual(rate_curve.counting_dead_ns(CURVE, "tt", 85.0, 0.401), 18.875)

    def test_absent_point_fails(self):
        with self.assertRaises(rate_curve.RecordError):
            rate_curve.counting_dead_ns(CURVE, "ff_hot", 27.0, 0.401)

    def test_garbled_curve_fails(self):
        with self.assertRaises(rate_curve.RecordError):
            rate_curve.counting_dead_ns(CURVE.replace("20.204", "twenty"), "tt", 27.0, 0.401)
        with self.assertRaises(rate_curve.RecordError):
            rate_curve.counting_dead_ns(CURVE.replace("counting_dead_ns", "dead"), "tt", 27.0, 0.401)

    def test_known_train(self):
        # photons at 0, 15, 25, 41 and 46 ns against 20 ns: 0, 25 and 46 are counted
        times = [0.0, 15e-9, 25e-9, 41e-9, 46e-9]
        self.assertEqual(aqc.train_counts(times, 20e-9), 3)
        self.assertEqual(aqc.train_counts(times, 10e-9), 4)

    def test_record_row(self):
        times = [100e-9, 115e-9, 125e-9, 141e-9, 146e-9]
        figures = {"photons": 5.0, "counts": 4.0, "errors": 0.0}
        self.assertEqual(rate_curve.record_row(times, figures, 20.0), "5.00,4.00,0,5,4,3,3.00")

    def test_garbled_train_fails(self):
        with self.assertRaises(aqc.ModelError):
            aqc.train_counts([0.0, float("nan")], 20e-9)
        with self.assertRaises(aqc.ModelError):
            aqc.train_counts([0.0, 30e-9], 0.0)


if __name__ == "__main__":
    unittest.main()

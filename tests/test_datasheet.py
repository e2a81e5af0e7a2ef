"""Tests of the datasheet's record readers"""

import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import datasheet  # noqa: E402

CURVE = """# model curve
corner,temp_c,vdt_v,dead_ns,counting_dead_ns
tt,27,0.4,20.5,19.0
tt,27,0.401,20.3,18.8
tt,85,0.401,22.0,20.6
ss_cold,27,0.401,30.1,28.4
"""

RATES = """# count rate
photon_rate_mhz,count_rate_mhz,errors,photons,counts,model_counts,model_count_rate_mhz
19.00,15.00,0,19,15,15,15.00
78.00,34.00,0,78,34,32,32.00
171.00,40.00,0,171,40,41,41.00
"""


class Records(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()

    def tearDown(self):
        self.folder.cleanup()

    def write(self, text):
        path = os.path.join(self.folder.name, "record.csv")
        with open(path, "w") as handle:
            handle.write(text)
        return path

    def test_simulator_stop_is_left_out(self):
        path = self.write("corner,temp_c,vdt_v,transistor_dead_ns,note\n"
                          "tt,27,0.4,20.1,\nff_hot,85,0.7,,simulator stop\n")
        rows = datasheet.read_csv(path, ("corner", "note"))
        self.assertFalse(datasheet.stopped(rows[0], "transistor_dead_ns", path))
        self.assertTrue(datasheet.stopped(rows[1], "transistor_dead_ns", path))

    def test_value_missing_without_a_stop_fails(self):
        path = self.write("corner,temp_c,vdt_v,transistor_dead_ns,note\n"
                          "tt,27,0.4,,\ntt,27,0.5,fast,\ntt,27,0.7,5.0,simulator stop\n")
        rows = datasheet.read_csv(path, ("corner", "note"))
        for row in rows:
            with self.assertRaises(datasheet.DataError):
                datasheet.stopped(row, "transistor_dead_ns", path)
        with self.assertRaises(datasheet.DataError):
            datasheet.stopped(rows[0], "model_dead_ns", path)

    def test_picks_the_named_point(self):
        rows = datasheet.read_csv(self.write(CURVE), ("corner", "temp_c", "vdt_v", "counting_dead_ns"))
        self.assertEqual(datasheet.counting_dead_ns(rows, "tt", 27.0, 0.401), 18.8)
        self.assertEqual(datasheet.counting_dead_ns(rows, "tt", 85.0, 0.401), 20.6)
        self.assertEqual(datasheet.counting_dead_ns(rows, "ss_cold", 27.0, 0.401), 28.4)

    def test_absent_point_fails(self):
        rows = datasheet.read_csv(self.write(CURVE), ("corner", "temp_c", "vdt_v", "counting_dead_ns"))
        with self.assertRaises(datasheet.DataError):
            datasheet.counting_dead_ns(rows, "ff_hot", 27.0, 0.401)

    def test_missing_file_fails(self):
        with self.assertRaises(datasheet.DataError):
            datasheet.read_csv(os.path.join(self.folder.name, "absent.csv"), ("vdt_v",))

    def test_missing_column_fails(self):
        with self.assertRaises(datasheet.DataError):
            datasheet.read_csv(self.write(CURVE), ("corner", "photon_rate_mhz"))

    def test_garbled_number_fails(self):
        with self.assertRaises(datasheet.DataError):
            datasheet.read_csv(self.write(CURVE.replace("20.3", "twenty")), ("corner", "dead_ns"))

    def test_empty_record_fails(self):
        with self.assertRaises(datasheet.DataError):
            datasheet.read_csv(self.write("corner,vdt_v\n"), ("corner", "vdt_v"))

    def test_largest_count_difference(self):
        rows = datasheet.read_csv(self.write(RATES), ("counts", "model_counts"))
        self.assertEqual(datasheet.largest_difference(rows), 2)

    def test_garbled_model_count_fails(self):
        with self.assertRaises(datasheet.DataError):
            datasheet.read_csv(self.write(RATES.replace(",32,", ",thirty,")), ("counts", "model_counts"))

    def test_missing_model_count_fails(self):
        with self.assertRaises(datasheet.DataError):
            datasheet.read_csv(self.write(RATES.replace(",model_counts", ",model")), ("counts", "model_counts"))


if __name__ == "__main__":
    unittest.main()

"""Tests of the wire-load comparison"""

import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import wire_loads  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases", "wire_loads")


def read(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


class WireLoads(unittest.TestCase):
    def setUp(self):
        self.top = read("aqc_pixel.spice")
        self.leaves = {"a": read("a.spice"), "b": read("b.spice")}
        self.schematic = read("aqc_pixel.sp")

    def test_known_nets(self):
        rows = wire_loads.wire_loads(self.top, self.leaves, self.schematic, ["ANODE", "QN_H"])
        (anode, anode_estimate, anode_total, anode_between), (qn_h, _, qn_total, qn_between) = rows
        self.assertEqual((anode, qn_h), ("ANODE", "QN_H"))
        self.assertAlmostEqual(anode_estimate, 8e-15)
        self.assertAlmostEqual(anode_total, 12e-15)
        self.assertAlmostEqual(anode_between, 5e-15)
        self.assertAlmostEqual(qn_total, 7e-15)
        self.assertAlmostEqual(qn_between, 6e-15)

    def test_capacitor_counts_from_either_end(self):
        swapped = self.top.replace("C1 QN_H ANODE 2e-15", "C1 ANODE QN_H 2e-15")
        rows = wire_loads.wire_loads(swapped, self.leaves, self.schematic, ["ANODE", "QN_H"])
        self.assertAlmostEqual(rows[0][2], 12e-15)
        self.assertAlmostEqual(rows[1][2], 7e-15)

    def test_names_ignore_case(self):
        lower = self.top.replace("C2 VSS QN_H 5.0f", "C2 VSS qn_h 5.0f").replace("C1 QN_H ANODE", "C1 qn_h ANODE")
        rows = wire_loads.wire_loads(lower, self.leaves, self.schematic, ["QN_H"])
        self.assertAlmostEqual(rows[0][2], 7e-15)

    def test_suffixes(self):
        self.assertAlmostEqual(wire_loads.value("1.5f"), 1.5e-15)
        self.assertAlmostEqual(wire_loads.value("2p"), 2e-12)
        self.assertAlmostEqual(wire_loads.value("3.2e-16"), 3.2e-16)

    def test_garbled_value_fails(self):
        garbled = self.top.replace("C0 ANODE VSS 10f", "C0 ANODE VSS ten")
        with self.assertRaises(wire_loads.LoadError):
            wire_loads.wire_loads(garbled, self.leaves, self.schematic, ["ANODE"])

    def test_missing_leaf_fails(self):
        with self.assertRaises(wire_loads.LoadError):
            wire_loads.wire_loads(self.top, {"a": self.leaves["a"]}, self.schematic, ["ANODE"])

    def test_net_without_capacitance_fails(self):
        with self.assertRaises(wire_loads.LoadError):
            wire_loads.wire_loads(self.top, self.leaves, self.schematic, ["RLATE"])

    def test_missing_top_fails(self):
        with self.assertRaises(wire_loads.LoadError):
            wire_loads.wire_loads("* empty\n", self.leaves, self.schematic, ["ANODE"])


if __name__ == "__main__":
    unittest.main()

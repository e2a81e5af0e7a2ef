"""Tests of the kit-cell SPICE writer"""

import copy
import io
import os
import sys
import tempfile
import unittest
from contextlib import redirect_stderr

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import kit_netlist  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
NETLIST = os.path.join(CASES, "logic_netlist.json")
PORTS = "sclk rst_n sdi update gate sdo mask gate_seq".split()

# the kit's .subckt lines of the cells in the case, in the kit's own order
KIT = """* cells
.subckt sg13g2_or2_1 X A B VDD VSS
.ends
.subckt sg13g2_mux2_1 X A0 A1 S VDD VSS
.ends
.subckt sg13g2_dfrbpq_1 Q CLK D
+ RESET_B VDD VSS
.ends
"""

EXPECTED = """* pixel_ctrl, kit standard cells
.subckt pixel_ctrl sclk rst_n sdi update gate sdo mask gate_seq VDD VSS
X1 gate_seq gate mask VDD VSS sg13g2_or2_1
X2 n10 mask sdo update VDD VSS sg13g2_mux2_1
X3 n11 sdi sdo update VDD VSS sg13g2_mux2_1
X4 sdo sclk n11 rst_n VDD VSS sg13g2_dfrbpq_1
X5 mask sclk n10 rst_n VDD VSS sg13g2_dfrbpq_1
.ends pixel_ctrl
"""


class Convert(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.kit = self.write("kit.spice", KIT)
        self.module = kit_netlist.read_module(NETLIST, "pixel_ctrl")

    def tearDown(self):
        self.folder.cleanup()

    def write(self, name, text):
        path = os.path.join(self.folder.name, name)
        with open(path, "w") as handle:
            handle.write(text)
        return path

    def convert(self, module=None, ports=PORTS):
        return kit_netlist.convert(module or self.module, kit_netlist.read_kit_ports(self.kit), "pixel_ctrl", ports)

    def test_known_netlist_in_kit_pin_order(self):
        self.assertEqual(self.convert(), EXPECTED)

    def test_swapped_kit_pins_follow_the_kit(self):
        self.kit = self.write("kit.spice", KIT.replace("X A0 A1 S", "X A1 A0 S"))
        self.assertIn("X2 n10 sdo mask update VDD VSS sg13g2_mux2_1", self.convert())

    def test_continued_subckt_line(self):
        ports = kit_netlist.read_kit_ports(self.kit)
        self.assertEqual(ports["sg13g2_dfrbpq_1"], ["Q", "CLK", "D", "RESET_B", "VDD", "VSS"])

    def test_constant_input_ties_to_supply(self):
        module = copy.deepcopy(self.module)
        next(iter(module["cells"].values()))["connections"]["A"] = ["1"]
        self.assertIn("X1 gate_seq VDD mask VDD VSS sg13g2_or2_1", self.convert(module))

    def test_cell_missing_from_kit_fails(self):
        self.kit = self.write("kit.spice", KIT.replace("sg13g2_or2_1", "sg13g2_or2_2"))
        with self.assertRaises(kit_netlist.NetlistError):
            self.convert()

    def test_pin_missing_from_kit_fails(self):
        self.kit = self.write("kit.spice", KIT.replace("RESET_B", "RB"))
        with self.assertRaises(kit_netlist.NetlistError):
            self.convert()

    def test_unconnected_signal_pin_fails(self):
        module = copy.deepcopy(self.module)
        del next(iter(module["cells"].values()))["connections"]["B"]
        with self.assertRaises(kit_netlist.NetlistError):
            self.convert(module)

    def test_port_order_must_name_every_port(self):
        with self.assertRaises(kit_netlist.NetlistError):
            self.convert(ports=PORTS[:-1])
        with self.assertRaises(kit_netlist.NetlistError):
            self.convert(ports=PORTS + ["spare"])

    def test_unknown_bit_fails(self):
        module = copy.deepcopy(self.module)
        next(iter(module["cells"].values()))["connections"]["A"] = ["x"]
        with self.assertRaises(kit_netlist.NetlistError):
            self.convert(module)

    def test_garbled_json_fails(self):
        with open(NETLIST) as handle:
            path = self.write("garbled.json", handle.read()[:-200])
        with self.assertRaises(kit_netlist.NetlistError):
            kit_netlist.read_module(path, "pixel_ctrl")

    def test_missing_module_fails(self):
        with self.assertRaises(kit_netlist.NetlistError):
            kit_netlist.read_module(NETLIST, "pixel_array")

    def test_kit_without_subckt_fails(self):
        with self.assertRaises(kit_netlist.NetlistError):
            kit_netlist.read_kit_ports(self.write("empty.spice", "* nothing\n"))

    def test_missing_input_writes_nothing(self):
        output = os.path.join(self.folder.name, "pixel_ctrl.sp")
        with redirect_stderr(io.StringIO()):
            status = kit_netlist.main(["kit_netlist.py", os.path.join(self.folder.name, "absent.json"), output,
                                       "--top", "pixel_ctrl", "--ports", " ".join(PORTS), "--kit", self.kit])
        self.assertEqual(status, 1)
        self.assertFalse(os.path.exists(output))

    def test_main_writes_the_subcircuit(self):
        output = os.path.join(self.folder.name, "pixel_ctrl.sp")
        with redirect_stderr(io.StringIO()):
            status = kit_netlist.main(["kit_netlist.py", NETLIST, output, "--top", "pixel_ctrl",
                                       "--ports", " ".join(PORTS), "--kit", self.kit])
        self.assertEqual(status, 0)
        with open(output) as handle:
            self.assertEqual(handle.read(), EXPECTED)


class KitOrder(unittest.TestCase):
    """The installed kit's pin order, which yosys's write_spice does not follow"""

    def test_kit_subckt_lines(self):
        path = os.path.join(os.environ.get("PDK_ROOT", "/nonexistent"), "ihp-sg13g2", "libs.ref", "sg13g2_stdcell",
                            "spice", "sg13g2_stdcell.spice")
        ports = kit_netlist.read_kit_ports(path)
        self.assertEqual(ports["sg13g2_mux2_1"], ["X", "A0", "A1", "S", "VDD", "VSS"])
        self.assertEqual(ports["sg13g2_dfrbpq_1"], ["Q", "CLK", "D", "RESET_B", "VDD", "VSS"])
        self.assertEqual(ports["sg13g2_or2_1"], ["X", "A", "B", "VDD", "VSS"])


if __name__ == "__main__":
    unittest.main()

import contextlib
import copy
import io
import json
import os
import tempfile
import unittest

from dunpac import logic_netlist
from dunpac.logic_netlist import NetlistError

CASES = os.path.join(os.path.dirname(__file__), "cases", "logic_netlist")


def load():
    with open(os.path.join(CASES, "kit.spice")) as handle:
        cells = logic_netlist.kit_ports(handle.read())
    with open(os.path.join(CASES, "three_cells.json")) as handle:
        return cells, json.load(handle)


class SubcircuitTest(unittest.TestCase):
    def setUp(self):
        self.cells, self.design = load()
        self.module = self.design["modules"]["correction"]

    def test_kit_port_order(self):
        self.assertEqual(self.cells["sg13g2_dfrbp_1"], ["Q", "Q_N", "CLK", "D", "RESET_B", "VDD", "VSS"])

    def test_known_netlist(self):
        lines = logic_netlist.subcircuit(self.design, self.cells).splitlines()
        self.assertEqual(lines[0], ".subckt correction clk rst b1p b1n b2p b2n b3p b3n b4p b4n b5p b5n "
                                   "b6p b6n f1 f2 f3 d7 d6 d5 d4 d3 d2 d1 d0 vdd vss")
        self.assertEqual(lines[1], "x1 n30 clk vdd vss sg13g2_inv_1")
        self.assertEqual(lines[2], "x2 d7 open2_q_n n30 f1 n31 vdd vss sg13g2_dfrbp_1")
        self.assertEqual(lines[3], "x3 n31 vdd vss sg13g2_tielo")
        self.assertEqual(lines[4], ".ends correction")

    def test_bus_order(self):
        self.module["ports"]["d"]["bits"] = list(reversed(self.module["ports"]["d"]["bits"]))
        text = logic_netlist.subcircuit(self.design, self.cells)
        self.assertIn("x2 d0 ", text)

    def test_unknown_cell(self):
        self.module["cells"]["$abc$1$inv"]["type"] = "sg13g2_inv_3"
        with self.assertRaises(NetlistError):
            logic_netlist.subcircuit(self.design, self.cells)

    def test_open_input(self):
        del self.module["cells"]["d[7]$_DFF_PN0_"]["connections"]["RESET_B"]
        with self.assertRaises(NetlistError):
            logic_netlist.subcircuit(self.design, self.cells)

    def test_constant_without_tie_cell(self):
        self.module["cells"]["d[7]$_DFF_PN0_"]["connections"]["RESET_B"] = ["1"]
        with self.assertRaises(NetlistError):
            logic_netlist.subcircuit(self.design, self.cells)

    def test_pin_the_kit_lacks(self):
        self.module["cells"]["$abc$1$inv"]["connections"]["B"] = [3]
        with self.assertRaises(NetlistError):
            logic_netlist.subcircuit(self.design, self.cells)

    def test_other_ports(self):
        other = copy.deepcopy(self.design)
        del other["modules"]["correction"]["ports"]["f3"]
        with self.assertRaises(NetlistError):
            logic_netlist.subcircuit(other, self.cells)
        with self.assertRaises(NetlistError):
            logic_netlist.subcircuit({"modules": {}}, self.cells)

    def test_kit_without_cells(self):
        with self.assertRaises(NetlistError):
            logic_netlist.kit_ports("* nothing here\n")


class CommandTest(unittest.TestCase):
    def run_main(self, netlist):
        with tempfile.TemporaryDirectory() as folder:
            out = os.path.join(folder, "correction.spice")
            with contextlib.redirect_stderr(io.StringIO()):
                code = logic_netlist.main([netlist, out, "--kit", os.path.join(CASES, "kit.spice")])
            return code, os.path.exists(out)

    def test_writes_the_file(self):
        self.assertEqual(self.run_main(os.path.join(CASES, "three_cells.json")), (0, True))

    def test_missing_or_garbled_netlist(self):
        self.assertEqual(self.run_main(os.path.join(CASES, "absent.json")), (1, False))
        self.assertEqual(self.run_main(os.path.join(CASES, "kit.spice")), (1, False))


if __name__ == "__main__":
    unittest.main()

import contextlib
import io
import os
import subprocess
import tempfile
import unittest
from pathlib import Path
from unittest import mock

from dunpac import flow, logic_netlist
from dunpac.logic_netlist import NetlistError

CASES = os.path.join(os.path.dirname(__file__), "cases", "logic_netlist")
ROUTED = os.path.join(CASES, "routed")


def case(*parts):
    with open(os.path.join(CASES, *parts)) as handle:
        return handle.read()


class KitTest(unittest.TestCase):
    def test_port_order_and_devices(self):
        cells = logic_netlist.kit_cells(case("kit.spice"))
        self.assertEqual(cells["sg13g2_dfrbpq_1"].ports, ["Q", "CLK", "D", "RESET_B", "VDD", "VSS"])
        self.assertEqual(cells["sg13g2_buf_1"].devices, 4)
        self.assertEqual(cells["sg13g2_buf_4"].devices, 4)
        self.assertEqual(cells["sg13g2_decap_4"].devices, 2)
        self.assertEqual(cells["sg13g2_fill_1"].devices, 0)

    def test_pin_directions(self):
        directions = logic_netlist.pin_directions(case("kit.lef"))
        self.assertEqual(directions["sg13g2_dfrbpq_1"]["Q"], "output")
        self.assertEqual(directions["sg13g2_dfrbpq_1"]["RESET_B"], "input")
        self.assertEqual(directions["sg13g2_fill_2"], {"VDD": "inout", "VSS": "inout"})

    def test_placed_cells(self):
        placed = logic_netlist.placed_cells(case("routed", "6_final.def"))
        self.assertEqual(placed["sg13g2_buf_1"], 3)
        self.assertEqual(placed["sg13g2_fill_1"], 2)
        self.assertEqual(sum(placed.values()), 16)

    def test_empty_or_garbled_views(self):
        with self.assertRaises(NetlistError):
            logic_netlist.kit_cells("* nothing here\n")
        with self.assertRaises(NetlistError):
            logic_netlist.pin_directions("VERSION 5.8 ;\n")
        text = case("routed", "6_final.def")
        for garbled in (text.replace("COMPONENTS 16 ;", "COMPONENTS 17 ;"), text.replace("END COMPONENTS", ""),
                        text.replace("- tie9 sg13g2_tielo", "tie9 sg13g2_tielo")):
            with self.subTest(garbled[-200:]), self.assertRaises(NetlistError):
                logic_netlist.placed_cells(garbled)


class SubcircuitTest(unittest.TestCase):
    def setUp(self):
        self.cells = logic_netlist.kit_cells(case("kit.spice"))
        self.directions = logic_netlist.pin_directions(case("kit.lef"))
        self.verilog = case("routed", "6_final.v")
        self.placed = logic_netlist.placed_cells(case("routed", "6_final.def"))

    def convert(self, verilog=None, placed=None):
        module = logic_netlist.read_verilog(self.verilog if verilog is None else verilog)
        return logic_netlist.subcircuit(module, self.cells, self.directions, self.placed if placed is None else placed)

    def edited(self, old, new):
        self.assertIn(old, self.verilog)
        return self.convert(self.verilog.replace(old, new, 1))

    def test_known_netlist(self):
        lines = self.convert().splitlines()
        self.assertEqual(lines[0], "* left out, without devices in the kit's SPICE: 2 sg13g2_fill_1, 1 sg13g2_fill_2")
        self.assertEqual(lines[1], ".subckt correction clk rst b1p b1n b2p b2n b3p b3n b4p b4n b5p b5n "
                                   "b6p b6n f1 f2 f3 d7 d6 d5 d4 d3 d2 d1 d0 vdd vss")
        self.assertEqual(lines[2], "x1 net1 f1 vdd vss sg13g2_buf_1")
        self.assertEqual(lines[3], "x2 clknet_0_clk clk vdd vss sg13g2_buf_4")
        self.assertEqual(lines[4], "x3 open3_x clknet_0_clk vdd vss sg13g2_buf_1")
        self.assertEqual(lines[5], "x4 n_01_ rst vdd vss sg13g2_inv_1")
        self.assertEqual(lines[6], "x5 stage1_0_ clknet_0_clk net1 n_01_ vdd vss sg13g2_dfrbpq_1")
        self.assertEqual(lines[7], "x6 d7 stage1_0_ vdd vss sg13g2_buf_1")
        self.assertEqual(lines[8], "x7 d6 vdd vss sg13g2_tielo")
        self.assertEqual(lines[13], "x12 d1 vdd vss sg13g2_tielo")
        self.assertEqual(lines[14], "x13 d0 vdd vss sg13g2_tielo")
        self.assertEqual(lines[15], ".ends correction")
        self.assertEqual(len(lines), 16)

    def test_bus_bits_by_index(self):
        swapped = self.verilog.replace(".X(d[7]));", ".X(d[0]));").replace("tie9 (.L_LO(d[0]));", "tie9 (.L_LO(d[7]));")
        text = self.convert(swapped)
        self.assertIn("x6 d0 stage1_0_ vdd vss sg13g2_buf_1\n", text)
        self.assertIn("x13 d7 vdd vss sg13g2_tielo\n", text)

    def test_placed_cell_with_devices_missing(self):
        for master in ("sg13g2_decap_4", "sg13g2_tielo"):
            placed = self.placed.copy()
            placed[master] += 1
            with self.subTest(master), self.assertRaises(NetlistError):
                self.convert(placed=placed)

    def test_more_in_netlist_than_placed(self):
        for master, count in (("sg13g2_fill_1", 0), ("sg13g2_buf_1", 2)):
            placed = self.placed.copy()
            placed[master] = count
            with self.subTest(master), self.assertRaises(NetlistError):
                self.convert(placed=placed)

    def test_open_input(self):
        with self.assertRaisesRegex(NetlistError, "input A of clkload0"):
            self.edited("clkload0 (.A(clknet_0_clk));", "clkload0 (.A());")
        with self.assertRaisesRegex(NetlistError, "input D of"):
            self.edited("    .D(net1),\n", "")

    def test_drivers(self):
        with self.assertRaisesRegex(NetlistError, "2 drivers"):
            self.edited("tie3 (.L_LO(d[6]));", "tie3 (.L_LO(d[5]));")
        with self.assertRaisesRegex(NetlistError, "net1 has 0 drivers"):
            self.edited(".X(net1));", ".X());")
        with self.assertRaisesRegex(NetlistError, "f1 has 2 drivers"):
            self.edited(".X(net1));", ".X(f1));")

    def test_undeclared_net(self):
        with self.assertRaisesRegex(NetlistError, "not declared"):
            self.edited(".A(rst));", ".A(reset));")

    def test_unknown_cell_or_pin(self):
        with self.assertRaises(NetlistError):
            self.edited("sg13g2_inv_1 _1_", "sg13g2_inv_3 _1_")
        with self.assertRaises(NetlistError):
            self.edited(".A(rst));", ".A(rst), .B(rst));")

    def test_constant_and_assign(self):
        with self.assertRaisesRegex(NetlistError, "tie cell"):
            self.edited(".RESET_B(_01_),", ".RESET_B(1'b1),")
        with self.assertRaisesRegex(NetlistError, "assign"):
            self.edited("endmodule", " assign d[0] = net1;\nendmodule")

    def test_nodes_that_would_merge(self):
        with self.assertRaisesRegex(NetlistError, "SPICE node"):
            self.edited(" wire net1;\n", " wire net1;\n wire NET1;\n")
        with self.assertRaisesRegex(NetlistError, "SPICE node"):
            self.edited(" wire net1;\n", " wire net1;\n wire \\stage1_0_ ;\n")
        with self.assertRaisesRegex(NetlistError, "open outputs"):
            self.edited(" wire net1;\n", " wire net1;\n wire open3_x;\n")

    def test_other_ports_or_module(self):
        with self.assertRaises(NetlistError):
            self.edited(" input f3;\n", " input f4;\n")
        with self.assertRaises(NetlistError):
            self.convert(self.verilog.replace("    f3,\n", "    f4,\n").replace(" input f3;", " input f4;"))
        with self.assertRaises(NetlistError):
            self.edited("module correction", "module logic")

    def test_garbled_netlist(self):
        for garbled in (self.verilog[:self.verilog.index("    .D(net1)")], self.verilog.replace(";", "", 3),
                        self.verilog.replace(".A(f1)", "f1"), self.verilog.replace("input1 (", "input1 ((", 1),
                        self.verilog + "module other ();\n", self.verilog.replace("[7:0]", "[7]"),
                        self.verilog.replace("clkload0", "clkload0 ?"), ""):
            with self.subTest(garbled[-60:]), self.assertRaises(NetlistError):
                self.convert(garbled)


class CommandTest(unittest.TestCase):
    def run_main(self, *arguments):
        with tempfile.TemporaryDirectory() as folder:
            out = os.path.join(folder, "correction.spice")
            with contextlib.redirect_stderr(io.StringIO()):
                code = logic_netlist.main([*arguments, out, "--kit", os.path.join(CASES, "kit.spice"),
                                           "--lef", os.path.join(CASES, "kit.lef")])
            return code, os.path.exists(out) and Path(out).read_text()

    def test_writes_the_file(self):
        code, text = self.run_main("--results", ROUTED)
        self.assertEqual(code, 0)
        self.assertTrue(text.startswith("* correction logic"))
        self.assertIn("x13 d0 vdd vss sg13g2_tielo\n.ends correction\n", text)

    def test_missing_or_garbled_netlist(self):
        self.assertEqual(self.run_main("--results", os.path.join(CASES, "absent")), (1, False))
        with tempfile.TemporaryDirectory() as results:
            text = case("routed", "6_final.v")
            Path(results, "6_final.v").write_text(text[:text.index("    .D(net1)")])
            Path(results, "6_final.def").write_text(case("routed", "6_final.def"))
            self.assertEqual(self.run_main("--results", results), (1, False))

    def test_failed_flow(self):
        done = subprocess.CompletedProcess([], 2)
        with tempfile.TemporaryDirectory() as work, \
                mock.patch.dict(os.environ, {"FLOW_HOME": work}), \
                mock.patch.object(flow.subprocess, "run", return_value=done) as make:
            self.assertEqual(self.run_main("--flow", work), (1, False))
        self.assertIn("NUM_CORES=2", make.call_args[0][0])

    def test_flow_without_netlist(self):
        done = subprocess.CompletedProcess([], 0)
        with tempfile.TemporaryDirectory() as work, \
                mock.patch.dict(os.environ, {"FLOW_HOME": work}), \
                mock.patch.object(flow.subprocess, "run", return_value=done):
            self.assertEqual(self.run_main("--flow", work), (1, False))


if __name__ == "__main__":
    unittest.main()

import os
import stat
import tempfile
import unittest
from pathlib import Path
from unittest import mock

from dunpac import ngspice

CASES = Path(__file__).parent / "cases"


class Values(unittest.TestCase):
    def test_figures_of_a_log(self):
        found = ngspice.values((CASES / "ngspice_figures.txt").read_text())
        self.assertAlmostEqual(found["deadline1"], -0.4990241)
        self.assertAlmostEqual(found["final1"], -0.499071)
        self.assertAlmostEqual(found["dc_gain_db"], 68.622546261)
        self.assertAlmostEqual(found["feedback_hz"], 1e6)
        self.assertNotIn("no", found)

    def test_log_of_a_good_run_shows_no_failure(self):
        self.assertEqual(ngspice.failures((CASES / "ngspice_figures.txt").read_text()), [])

    def test_failed_run_is_found(self):
        found = ngspice.failures((CASES / "ngspice_failed.txt").read_text())
        self.assertTrue(any("Timestep too small" in line for line in found))
        self.assertTrue(any(line.startswith("Error") for line in found))

    def test_garbled_number_is_not_read_and_nan_fails(self):
        text = (CASES / "ngspice_garbled.txt").read_text()
        with self.assertRaises(ngspice.SimulationError):
            ngspice.values(text)
        found = ngspice.values(text.replace("dc_gain_db = nan", ""))
        self.assertNotIn("feedback", found)

    def test_complex_print_is_not_a_figure(self):
        self.assertEqual(ngspice.values("feedback_hz = 1.0000000000e+06,0.0000000000e+00\n"), {})

    def test_missing_figure_fails(self):
        found = ngspice.values((CASES / "ngspice_figures.txt").read_text())
        self.assertEqual(ngspice.require(found, ["final1", "DC_GAIN_DB"], "mdac"), [found["final1"], found["dc_gain_db"]])
        with self.assertRaises(ngspice.SimulationError):
            ngspice.require(found, ["final2"], "mdac")


class Deck(unittest.TestCase):
    def test_title_includes_parameters_and_control(self):
        with tempfile.TemporaryDirectory() as folder:
            template = Path(folder) / "t.sp"
            template.write_text("* a title\nr1 a 0 1k\n")
            text = ngspice.deck(template, "/h.spice", "/c.spice", {"x": 2}, ".control\n.endc")
            lines = text.splitlines()
            self.assertEqual(lines[:4], ["* a title", '.include "/h.spice"', '.include "/c.spice"', ".param x=2"])
            self.assertEqual(lines[-3:], [".control", ".endc", ".end"])

    def test_template_without_title_or_with_its_own_end_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            template = Path(folder) / "t.sp"
            template.write_text("r1 a 0 1k\n")
            with self.assertRaises(ngspice.SimulationError):
                ngspice.deck(template, "h", "c")
            template.write_text("* title\nr1 a 0 1k\n.end\n")
            with self.assertRaises(ngspice.SimulationError):
                ngspice.deck(template, "h", "c", control=".control\n.endc")


class Run(unittest.TestCase):
    def fake(self, folder, script):
        binary = Path(folder) / "bin"
        binary.mkdir()
        tool = binary / "ngspice"
        tool.write_text("#!/bin/sh\n" + script)
        tool.chmod(tool.stat().st_mode | stat.S_IEXEC)
        return mock.patch.dict(os.environ, {"PATH": f"{binary}:{os.environ['PATH']}"})

    def test_status_and_errors_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.fake(folder, "echo 'x = 1'\nexit 1\n"):
                with self.assertRaises(ngspice.SimulationError):
                    ngspice.run("* t\n.end\n", folder, "deck")
        with tempfile.TemporaryDirectory() as folder:
            with self.fake(folder, "echo 'Error: no such vector v(a)'\n"):
                with self.assertRaises(ngspice.SimulationError):
                    ngspice.run("* t\n.end\n", folder, "deck")

    def test_good_run_returns_its_log(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.fake(folder, "echo \"x = 1.5\"\n"):
                self.assertEqual(ngspice.values(ngspice.run("* t\n.end\n", folder, "deck"))["x"], 1.5)
            self.assertTrue((Path(folder) / "deck.sp").exists())


if __name__ == "__main__":
    unittest.main()

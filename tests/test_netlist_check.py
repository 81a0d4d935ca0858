import contextlib
import io
import os
import unittest

from dunpac.netlist_check import CheckError, compare, figures, main

CASES = os.path.join(os.path.dirname(__file__), "cases", "netlist_check")
FIGURES = ["--figures", "decision_ns", "decision_1mv_ns", "clk_input_ff", "supply_ua"]


def case(name):
    return os.path.join(CASES, name)


def run(reference, candidate):
    with contextlib.redirect_stdout(io.StringIO()), contextlib.redirect_stderr(io.StringIO()):
        return main(["comparator_speed", case(reference), case(candidate)] + FIGURES)


class Reading(unittest.TestCase):
    def test_figures_and_ranges(self):
        with open(case("reference.txt")) as handle:
            found = figures(handle.read(), "comparator_speed")
        run = found["slow temp=85.0"]
        self.assertEqual(run["decision_ns"], (0.79422, 0.79422))
        self.assertEqual(run["decided"], (5.0891e-08, 5.1064e-08))

    def test_relative_difference(self):
        reference = {"tt": {"delay": (1.0, 1.0)}}
        rows = compare(reference, {"tt": {"delay": (1.02, 1.02)}}, ["delay"], 0.01)
        self.assertAlmostEqual(rows[0][4], 0.02 / 1.02)
        self.assertFalse(rows[0][5])
        rows = compare(reference, {"tt": {"delay": (0.995, 0.995)}}, ["delay"], 0.01)
        self.assertTrue(rows[0][5])

    def test_garbled_line_refused(self):
        with self.assertRaises(CheckError):
            figures("comparator_speed tt: decision_ns=0.7x", "comparator_speed")
        with self.assertRaises(CheckError):
            figures("comparator_speed tt: decision_ns=nan", "comparator_speed")


class Command(unittest.TestCase):
    def test_agreeing_netlists_pass(self):
        self.assertEqual(run("reference.txt", "close.txt"), 0)

    def test_fast_merge_fails(self):
        # the ng-finger merge: 0.766 ns against 0.794 ns
        self.assertEqual(run("reference.txt", "fast.txt"), 1)

    def test_missing_netlist_fails(self):
        self.assertEqual(run("reference.txt", "no_netlist.txt"), 1)

    def test_missing_figure_fails(self):
        self.assertEqual(run("reference.txt", "no_figure.txt"), 1)

    def test_other_run_fails(self):
        self.assertEqual(run("reference.txt", "other_corner.txt"), 1)

    def test_missing_output_fails(self):
        self.assertEqual(run("reference.txt", "no_such.txt"), 1)


if __name__ == "__main__":
    unittest.main()

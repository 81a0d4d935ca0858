import os
import tempfile
import unittest

from layout.merge_fingers import NetlistError, main, merge, value

CASES = os.path.join(os.path.dirname(__file__), "cases")


def instances(text):
    return {line.split()[0]: line for line in text.splitlines() if line[:1] in "XC"}


def parameters(line):
    return dict(field.split("=") for field in line.split()[6:])


class Values(unittest.TestCase):
    def test_suffixes(self):
        self.assertAlmostEqual(value("2u"), 2e-6)
        self.assertAlmostEqual(value("8.165u"), 8.165e-6)
        self.assertAlmostEqual(value("3e-16"), 3e-16)
        self.assertAlmostEqual(value("1meg"), 1e6)
        with self.assertRaises(NetlistError):
            value("2x")


class Merge(unittest.TestCase):
    def setUp(self):
        with open(os.path.join(CASES, "extracted_fingers.spice")) as handle:
            self.reduced, self.removed = merge(handle.read())
        self.items = instances(self.reduced)

    def test_parallel_fingers_sum(self):
        # X0 and X1 are one device with drain and source swapped: X1's source area (3p)
        # lies on net a, which is X0's drain
        merged = parameters(self.items["X0"])
        self.assertEqual(merged["ng"], "2")
        self.assertAlmostEqual(value(merged["w"]), 4e-6)
        self.assertAlmostEqual(value(merged["ad"]), 4e-12)
        self.assertAlmostEqual(value(merged["as"]), 3e-12)
        self.assertAlmostEqual(value(merged["pd"]), 13e-6)
        self.assertAlmostEqual(value(merged["ps"]), 12e-6)
        self.assertNotIn("X1", self.items)

    def test_other_length_or_gate_stays(self):
        self.assertEqual(parameters(self.items["X2"])["ng"], "1")
        self.assertEqual(parameters(self.items["X3"])["ng"], "1")
        self.assertAlmostEqual(value(parameters(self.items["X3"])["w"]), 2e-6)

    def test_shorted_capacitors_dropped(self):
        self.assertNotIn("X4", self.items)
        self.assertNotIn("X6", self.items)
        self.assertNotIn("Cw1", self.items)
        self.assertIn("X5", self.items)
        self.assertIn("Cw0", self.items)
        self.assertEqual(self.removed, 4)

    def test_subcircuit_kept(self):
        self.assertIn(".subckt pair a b g vss", self.reduced)
        self.assertIn(".ends pair", self.reduced)


class Command(unittest.TestCase):
    def test_garbled_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            target = os.path.join(folder, "out.spice")
            self.assertEqual(main([os.path.join(CASES, "extracted_garbled.spice"), target]), 1)
            self.assertFalse(os.path.exists(target))

    def test_missing_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            self.assertEqual(main([os.path.join(CASES, "no_such.spice"), os.path.join(folder, "o")]), 1)


if __name__ == "__main__":
    unittest.main()

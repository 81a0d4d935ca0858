import os
import tempfile
import unittest

from layout.merge_fingers import NetlistError, main, merge, value

CASES = os.path.join(os.path.dirname(__file__), "cases")


def instances(text):
    return {line.split()[0]: line for line in text.splitlines() if line[:1] in "XCR"}


def parameters(line):
    return dict(field.split("=") for field in line.split() if "=" in field)


def reduced(case, **options):
    with open(os.path.join(CASES, case)) as handle:
        return merge(handle.read(), **options)


class Values(unittest.TestCase):
    def test_suffixes(self):
        self.assertAlmostEqual(value("2u"), 2e-6)
        self.assertAlmostEqual(value("8.165u"), 8.165e-6)
        self.assertAlmostEqual(value("3e-16"), 3e-16)
        self.assertAlmostEqual(value("1meg"), 1e6)
        with self.assertRaises(NetlistError):
            value("2x")


class Fingers(unittest.TestCase):
    def setUp(self):
        self.reduced, self.removed = reduced("extracted_fingers.spice")
        self.items = instances(self.reduced)

    def test_parallel_fingers_become_copies(self):
        # X0 and X1 are one device with drain and source swapped: X1's source area (3p)
        # lies on net a, which is X0's drain
        merged = parameters(self.items["X0"])
        self.assertEqual(merged["m"], "2")
        self.assertNotIn("ng", merged)
        self.assertAlmostEqual(value(merged["w"]), 2e-6)
        self.assertAlmostEqual(2 * value(merged["ad"]), 4e-12)
        self.assertAlmostEqual(2 * value(merged["as"]), 3e-12)
        self.assertAlmostEqual(2 * value(merged["pd"]), 13e-6)
        self.assertAlmostEqual(2 * value(merged["ps"]), 12e-6)
        self.assertNotIn("X1", self.items)

    def test_other_length_or_gate_stays(self):
        self.assertNotIn("m", parameters(self.items["X2"]))
        self.assertNotIn("m", parameters(self.items["X3"]))
        self.assertAlmostEqual(value(parameters(self.items["X3"])["w"]), 2e-6)
        self.assertAlmostEqual(value(parameters(self.items["X2"])["l"]), 0.5e-6)

    def test_shorted_devices_dropped(self):
        self.assertNotIn("X4", self.items)
        self.assertNotIn("X6", self.items)
        self.assertNotIn("Cw1", self.items)
        self.assertIn("X5", self.items)
        self.assertIn("Cw0", self.items)
        self.assertEqual(self.removed, 4)

    def test_subcircuit_kept(self):
        self.assertIn(".subckt pair a b g vss", self.reduced)
        self.assertIn(".ends pair", self.reduced)

    def test_fingers_kept_on_request(self):
        text, removed = reduced("extracted_fingers.spice", fingers=False)
        items = instances(text)
        self.assertIn("X1", items)
        self.assertIn("X6", items)
        self.assertNotIn("X4", items)
        self.assertEqual(removed, 2)


class Bodies(unittest.TestCase):
    def setUp(self):
        self.reduced, _ = reduced("extracted_bodies.spice")
        self.items = instances(self.reduced)
        self.capacitors = {}
        for line in self.reduced.splitlines():
            fields = line.split()
            if fields and fields[0].startswith("C"):
                pair = frozenset(fields[1:3])
                self.capacitors[pair] = self.capacitors.get(pair, 0.0) + value(fields[3])

    def test_body_nets_gone(self):
        for line in self.reduced.splitlines():
            self.assertNotIn("body", line)
        self.assertNotIn("Rfloat0", self.items)

    def test_coupling_split_onto_heads(self):
        # body0 belongs to X0 (a, mid): its 2 fF to out goes half to each head
        self.assertAlmostEqual(self.capacitors[frozenset(("a", "out"))], 0.3e-15 + 1e-15)
        self.assertAlmostEqual(self.capacitors[frozenset(("mid", "out"))], 1e-15)

    def test_neighbour_body_assigned_by_its_own_heads(self):
        # body1 reaches a (X0's head) too, but X0 is body0's, so body1 is X1's (mid, b)
        # and the 4 fF between the bodies falls into quarters, one of them shorted
        self.assertAlmostEqual(self.capacitors[frozenset(("mid", "b"))], 1e-15 + 2e-17, places=20)
        self.assertAlmostEqual(self.capacitors[frozenset(("a", "b"))], 1e-15 + 2.5e-18, places=20)

    def test_body_to_bulk_dropped(self):
        self.assertNotIn(frozenset(("a", "vss")), self.capacitors)
        self.assertNotIn(frozenset(("mid", "vss")), self.capacitors)

    def test_resistors_kept_whole(self):
        self.assertEqual(self.items["X0"].split()[1:4], ["a", "mid", "vss"])
        self.assertEqual(parameters(self.items["X1"])["l"], "14.5u")

    def test_alike_bodies_refused(self):
        with self.assertRaises(NetlistError):
            reduced("extracted_bodies_alike.spice")


class Command(unittest.TestCase):
    def test_writes_reduced_netlist(self):
        with tempfile.TemporaryDirectory() as folder:
            target = os.path.join(folder, "out.spice")
            self.assertEqual(main([os.path.join(CASES, "extracted_bodies.spice"), target]), 0)
            with open(target) as handle:
                self.assertIn(".ends chain", handle.read())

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

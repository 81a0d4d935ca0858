import math
import unittest

from dunpac.records import RecordError
from dunpac.settle import error_percent, final_value, memory_mv, worst


def exponential(final, start, tau_ns, at_ns):
    return final + (start - final) * math.exp(-at_ns / tau_ns)


class Settling(unittest.TestCase):
    def test_exponential_known_answer(self):
        readings = [exponential(0.48, 0.0, 2.5, t) for t in (14, 15, 16)]
        self.assertAlmostEqual(final_value(*readings), 0.48, places=9)
        expected = 100 * 0.48 * math.exp(-16 / 2.5) / 0.48
        self.assertAlmostEqual(error_percent(*readings), expected, places=6)

    def test_negative_residue(self):
        readings = [exponential(-0.48, 0.0, 2.0, t) for t in (14, 15, 16)]
        self.assertAlmostEqual(final_value(*readings), -0.48, places=9)
        self.assertAlmostEqual(error_percent(*readings), 100 * math.exp(-8), places=6)

    def test_ringing_known_answer(self):
        # a geometric sequence with a negative ratio converges to its limit too
        readings = [0.5 + 0.004 * (-0.5) ** n for n in range(3)]
        self.assertAlmostEqual(final_value(*readings), 0.5, places=9)
        # the last reading, 0.501, is the one judged
        self.assertAlmostEqual(error_percent(*readings), 0.2, places=6)

    def test_settled(self):
        self.assertEqual(final_value(0.25, 0.25, 0.25), 0.25)
        self.assertEqual(error_percent(0.25, 0.25, 0.25), 0.0)

    def test_not_settling_fails(self):
        with self.assertRaises(RecordError):
            final_value(0.1, 0.2, 0.35)

    def test_zero_residue_fails(self):
        with self.assertRaises(RecordError):
            error_percent(0.0, 0.0, 0.0)

    def test_memory_both_orders(self):
        self.assertAlmostEqual(memory_mv(0.2426, 0.2378), 4.8, places=6)
        self.assertAlmostEqual(memory_mv(0.2378, 0.2426), 4.8, places=6)
        self.assertEqual(memory_mv(-0.24, -0.24), 0.0)

    def test_worst_both_orders(self):
        self.assertEqual(worst([0.05, 0.3, 0.1]), 0.3)
        self.assertEqual(worst([0.1, 0.3, 0.05]), 0.3)
        with self.assertRaises(ValueError):
            worst([])


if __name__ == "__main__":
    unittest.main()

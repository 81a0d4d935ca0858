import unittest

from dunpac.records import RecordError
from dunpac.wake import good_from, settled_code


class SettledCode(unittest.TestCase):
    def test_median_of_the_tail(self):
        self.assertEqual(settled_code([0, 50, 180, 191, 192, 192, 193, 192, 191, 192, 192, 192]), 192)

    def test_tail_not_settled_fails(self):
        with self.assertRaises(RecordError):
            settled_code([192, 192, 192, 192, 192, 192, 192, 188])

    def test_too_few_codes_fail(self):
        with self.assertRaises(RecordError):
            settled_code([192, 192, 192])


class GoodFrom(unittest.TestCase):
    times = [500e-9, 540e-9, 580e-9, 620e-9, 660e-9, 700e-9]

    def test_last_bad_code_sets_the_time(self):
        codes = [150, 192, 189, 192, 193, 191]
        self.assertAlmostEqual(good_from(self.times, codes, 192, 100e-9), 520e-9)

    def test_both_orders(self):
        # a bad code late must win over a bad code early, whatever their order
        early_bad = [150, 192, 192, 192, 192, 192]
        late_bad = [192, 192, 192, 192, 150, 192]
        self.assertAlmostEqual(good_from(self.times, early_bad, 192, 0), 540e-9)
        self.assertAlmostEqual(good_from(self.times, late_bad, 192, 0), 700e-9)

    def test_all_good(self):
        self.assertAlmostEqual(good_from(self.times, [192] * 6, 192, 100e-9), 400e-9)

    def test_last_code_bad_fails(self):
        with self.assertRaises(RecordError):
            good_from(self.times, [192, 192, 192, 192, 192, 100], 192, 0)


if __name__ == "__main__":
    unittest.main()

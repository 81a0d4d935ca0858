import os
import unittest

from dunpac.records import RecordError
from tools import datasheet_plots

CASES = os.path.join(os.path.dirname(__file__), "cases", "plots")


class Inputs(unittest.TestCase):
    def test_codes(self):
        out_ns, codes, valid = datasheet_plots.read_codes(os.path.join(CASES, "codes.txt"))
        self.assertEqual(list(out_ns), [630.5, 670.5])
        self.assertEqual(list(codes), [192, 192])
        self.assertEqual(list(valid), [0, 1])

    def test_garbled_codes_fail(self):
        with self.assertRaises(RecordError):
            datasheet_plots.read_codes(os.path.join(CASES, "codes_garbled.txt"))

    def test_missing_codes_fail(self):
        with self.assertRaises(RecordError):
            datasheet_plots.read_codes(os.path.join(CASES, "absent.txt"))

    def test_garbled_curve_fails(self):
        with self.assertRaises(RecordError):
            datasheet_plots.read_columns(os.path.join(CASES, "sndr_garbled.csv"))

    def test_missing_model_run_fails(self):
        with self.assertRaises(RecordError):
            datasheet_plots.model_folders(CASES, ["tt"])


if __name__ == "__main__":
    unittest.main()

import os
import shutil
import tempfile
import unittest

from dunpac.records import RecordError
from tests import synthetic
from tools import datasheet_plots

CASES = os.path.join(os.path.dirname(__file__), "cases", "plots")


class Inputs(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()
        self.path = os.path.join(self.folder, "wake.txt")

    def tearDown(self):
        shutil.rmtree(self.folder)

    def test_wake_reads(self):
        samples = [([0] * 6, 0)] * 3
        record = synthetic.record_for(samples, outputs=[10, 200, 37], valid_from=325e-9)
        synthetic.write_record(record, self.path)
        instants, codes, valid = datasheet_plots.wake_reads(self.path, synthetic.SUPPLY)
        self.assertEqual([round(value) for value in instants], [30, 70, 110, 150, 190, 230, 270, 310, 350])
        self.assertEqual(list(codes), [0, 0, 0, 0, 10, 200, 37, 37, 37])
        self.assertEqual(list(valid), [0, 0, 0, 0, 0, 1, 1, 1, 1])

    def test_wake_record_without_clock_fails(self):
        record = synthetic.record_for([([0] * 6, 0)] * 3)
        columns = [name for name in synthetic.COLUMNS if name != "clk"]
        synthetic.write_record(record, self.path, columns)
        with self.assertRaises(RecordError):
            datasheet_plots.wake_reads(self.path, synthetic.SUPPLY)

    def test_missing_wake_record_fails(self):
        with self.assertRaises(RecordError):
            datasheet_plots.wake_reads(os.path.join(CASES, "absent.txt"), synthetic.SUPPLY)

    def test_timing_without_valid_fails(self):
        folder = os.path.join(self.folder, "spec", "wake", "tt")
        os.makedirs(folder)
        synthetic.write_record(synthetic.record_for([([0] * 6, 0)] * 3), os.path.join(folder, "wake.txt"))
        with self.assertRaises(RecordError):
            datasheet_plots.timing(self.folder, os.path.join(self.folder, "timing.png"))

    def test_garbled_curve_fails(self):
        with self.assertRaises(RecordError):
            datasheet_plots.read_columns(os.path.join(CASES, "sndr_garbled.csv"))

    def test_missing_model_run_fails(self):
        with self.assertRaises(RecordError):
            datasheet_plots.model_folders(CASES, ["tt"])


if __name__ == "__main__":
    unittest.main()

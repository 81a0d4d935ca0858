import contextlib
import io
import os
import tempfile
import unittest
from unittest import mock

from dunpac import convert, wake
from dunpac.correction import overlap_add
from dunpac.records import RecordError
from tests.synthetic import COLUMNS, PERIOD, SUPPLY, record_for, write_record

# codes 126, 127, 128, 130, 192
RAMP = [((0, 0, 0, 0, 0, 0), 0), ((0, 0, 0, 0, 0, 0), 1), ((0, 0, 0, 0, 0, 1), 0),
        ((0, 0, 0, 0, 1, -1), 2), ((1, 0, 0, 0, 0, 0), 2)]
GOOD = ((1, 0, 0, 0, 0, 0), 2)  # 192
BAD = ((0, 0, 0, 0, 0, 0), 0)  # 126


def figures(text):
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in text.splitlines() if "=" in line)}


class PostScript(unittest.TestCase):
    def run_main(self, module, record, argv, columns=COLUMNS):
        with tempfile.TemporaryDirectory() as folder:
            write_record(record, os.path.join(folder, "record.txt"), columns)
            output = io.StringIO()
            with mock.patch.dict(os.environ, {"SIGNOFF_DIR": folder, "SIGNOFF_VDD": str(SUPPLY)}), \
                    contextlib.redirect_stdout(output):
                module.main(["--record", "record.txt"] + argv)
            return figures(output.getvalue())


class Convert(PostScript):
    argv = ["--first", "90e-9", "--last", "300e-9", "--period", str(PERIOD), "--conversions", "5"]

    def test_known_ramp(self):
        self.assertEqual([overlap_add(*sample) for sample in RAMP], [126, 127, 128, 130, 192])
        result = self.run_main(convert, record_for(RAMP), self.argv)
        self.assertEqual(result["first_code"], 126)
        self.assertEqual(result["last_code"], 192)
        self.assertEqual(result["span_codes"], 66)
        self.assertEqual(result["reversals"], 0)
        self.assertEqual(result["code_mismatches"], 0)

    def test_logic_codes_are_judged(self):
        # the logic's code of the fourth sample is low: a reversal and a mismatch
        record = record_for(RAMP, outputs=[126, 127, 128, 120, 192])
        result = self.run_main(convert, record, self.argv)
        self.assertEqual(result["reversals"], 1)
        self.assertEqual(result["code_mismatches"], 1)

    def test_late_codes_are_mismatches(self):
        record = record_for(RAMP, output_delay=PERIOD + 0.5e-9)
        result = self.run_main(convert, record, self.argv)
        self.assertEqual(result["code_mismatches"], 5)

    def test_missing_output_column_fails(self):
        columns = [name for name in COLUMNS if name != "d3"]
        with self.assertRaises(RecordError):
            self.run_main(convert, record_for(RAMP), self.argv, columns)

    def test_wrong_sample_count_fails(self):
        argv = self.argv[:-1] + ["6"]
        with self.assertRaises(RecordError):
            self.run_main(convert, record_for(RAMP), argv)


class Wake(PostScript):
    release = 50e-9
    samples = [BAD] * 3 + [GOOD] * 11

    def record(self, **options):
        # sample n is taken at 100 + 40 n ns and read on D at 290 + 40 n ns
        return record_for(self.samples, valid_from=360e-9, **options)

    def test_known_wake(self):
        result = self.run_main(wake, self.record(), ["--release", str(self.release), "--period", str(PERIOD)])
        self.assertEqual(result["settled_code"], 192)
        # the first good code, sample 3, leaves the register at 220 + 180 ns
        self.assertAlmostEqual(result["valid_after_ns"], 349.75, places=1)
        self.assertAlmostEqual(result["first_code_ns"], 229.75, places=1)
        self.assertAlmostEqual(result["valid_rise_ns"], 309.75, places=1)
        self.assertEqual(result["bad_codes_valid"], 1)
        self.assertEqual(result["code_mismatches"], 0)

    def test_garbled_logic_code(self):
        outputs = [126] * 3 + [192] + [62] + [192] * 9
        result = self.run_main(wake, self.record(outputs=outputs),
                               ["--release", str(self.release), "--period", str(PERIOD)])
        self.assertEqual(result["code_mismatches"], 1)
        self.assertAlmostEqual(result["valid_after_ns"], 429.75, places=1)
        self.assertEqual(result["bad_codes_valid"], 2)

    def test_early_valid_over_window_codes(self):
        # VALID from 150 ns flags D = 0 at the edges of 160, 200 and 240 ns, before the first
        # sample's code, and the three bad samples after them
        record = record_for(self.samples, valid_from=150e-9)
        result = self.run_main(wake, record, ["--release", str(self.release), "--period", str(PERIOD)])
        self.assertAlmostEqual(result["valid_rise_ns"], 109.75, places=1)
        self.assertEqual(result["bad_codes_valid"], 6)

    def test_missing_clock_column_fails(self):
        columns = [name for name in COLUMNS if name != "clk"]
        with self.assertRaises(RecordError):
            self.run_main(wake, self.record(), ["--release", str(self.release), "--period", str(PERIOD)],
                          columns)

    def test_valid_never_high_fails(self):
        record = record_for(self.samples)
        with self.assertRaises(RecordError):
            self.run_main(wake, record, ["--release", str(self.release), "--period", str(PERIOD)])

    def test_missing_output_column_fails(self):
        columns = [name for name in COLUMNS if name != "d0"]
        with self.assertRaises(RecordError):
            self.run_main(wake, self.record(), ["--release", str(self.release), "--period", str(PERIOD)],
                          columns)


class Edges(unittest.TestCase):
    def test_rising_edges_only(self):
        import numpy as np
        from dunpac.records import falling_edges, rising_edges
        time = np.arange(7.0)
        values = np.array([0, 0, 1, 1, 0, 0, 1.0])
        self.assertEqual(list(rising_edges(time, values, 0.25)), [1.25, 5.25])
        self.assertEqual(list(falling_edges(time, values, 0.25)), [3.75])


if __name__ == "__main__":
    unittest.main()

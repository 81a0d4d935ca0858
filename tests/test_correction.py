import os
import tempfile
import unittest

import numpy as np

from dunpac.correction import (FLASH_COLUMNS, OUTPUT_COLUMNS, STAGE_COLUMNS, align, decision,
                               mismatches, overlap_add, read_outputs, reversals, span)
from dunpac.records import RecordError, read_record
from tests.synthetic import PERIOD, SUPPLY, record_for, write_record

CASES = os.path.join(os.path.dirname(__file__), "cases")


class OverlapAdd(unittest.TestCase):
    def test_known_codes(self):
        self.assertEqual(overlap_add([0] * 6, 0), 126)
        self.assertEqual(overlap_add([1] * 6, 3), 255)
        self.assertEqual(overlap_add([-1] * 6, 0), 0)
        # stage 1 carries 64, stage 6 carries 2
        self.assertEqual(overlap_add([1, 0, 0, 0, 0, 0], 0), 190)
        self.assertEqual(overlap_add([0, 0, 0, 0, 0, 1], 0), 128)
        self.assertEqual(overlap_add([1, -1, 0, 0, 0, 0], 2), 160)

    def test_rejects_bad_decisions(self):
        with self.assertRaises(ValueError):
            overlap_add([2, 0, 0, 0, 0, 0], 0)
        with self.assertRaises(ValueError):
            overlap_add([0] * 5, 0)
        with self.assertRaises(ValueError):
            overlap_add([0] * 6, 4)

    def test_decision_from_bits(self):
        self.assertEqual(decision(1, 0), 1)
        self.assertEqual(decision(0, 1), -1)
        self.assertEqual(decision(0, 0), 0)
        with self.assertRaises(RecordError):
            decision(1, 1)


class RampFigures(unittest.TestCase):
    def test_reversals_both_orders(self):
        self.assertEqual(reversals([80, 81, 81, 83, 176]), 0)
        self.assertEqual(reversals([176, 83, 81, 81, 80]), 3)
        self.assertEqual(reversals([80, 82, 81, 83]), 1)

    def test_span_both_orders(self):
        self.assertEqual(span([80, 100, 176]), 96)
        self.assertEqual(span([176, 100, 80]), -96)

    def test_too_short(self):
        with self.assertRaises(ValueError):
            reversals([80])
        with self.assertRaises(ValueError):
            span([80])


class Alignment(unittest.TestCase):
    samples = [
        ((1, -1, 0, 0, 0, 0), 2),   # 160
        ((0, 0, 0, 0, 0, 1), 0),    # 128
        ((-1, 1, 1, -1, 0, 1), 3),  # 0 + 64 + 32 + 0 + 4 + 4 + 3 = 107
        ((0, 0, 0, 0, 0, 0), 1),    # 127
    ]

    def test_known_codes(self):
        record = record_for(self.samples)
        conversions = align(record, SUPPLY, PERIOD, 0, 1)
        self.assertEqual([item.code for item in conversions], [160, 128, 107, 127])
        self.assertEqual(conversions[2].decisions, (-1, 1, 1, -1, 0, 1))
        self.assertAlmostEqual(conversions[1].sampled_at, 140e-9, delta=1e-9)

    def test_window(self):
        record = record_for(self.samples)
        conversions = align(record, SUPPLY, PERIOD, 130e-9, 190e-9)
        self.assertEqual([item.code for item in conversions], [128, 107])

    def test_swapped_stage_order_changes_codes(self):
        record = record_for(self.samples)
        record["b1p"], record["b6p"] = record["b6p"], record["b1p"]
        record["b1n"], record["b6n"] = record["b6n"], record["b1n"]
        conversions = align(record, SUPPLY, PERIOD, 0, 1)
        self.assertNotEqual([item.code for item in conversions], [160, 128, 107, 127])

    def test_mid_level_bit_fails(self):
        record = record_for(self.samples)
        record["b3p"] = np.full(record["time"].shape, SUPPLY / 2)
        with self.assertRaises(RecordError):
            align(record, SUPPLY, PERIOD, 0, 1)

    def test_no_sample_fails(self):
        record = record_for(self.samples)
        record["sum1"] = np.full(record["time"].shape, SUPPLY)
        with self.assertRaises(RecordError):
            align(record, SUPPLY, PERIOD, 0, 1)

    def test_record_too_short_fails(self):
        record = record_for(self.samples, extra_periods=1)
        with self.assertRaises(RecordError):
            align(record, SUPPLY, PERIOD, 0, 1)


class Outputs(unittest.TestCase):
    samples = Alignment.samples

    def instants(self, record):
        return [item.sampled_at for item in align(record, SUPPLY, PERIOD, 0, 1)]

    def test_known_codes(self):
        record = record_for(self.samples)
        codes = read_outputs(record, SUPPLY, PERIOD, self.instants(record))
        self.assertEqual(codes, [160, 128, 107, 127])

    def test_reversed_bit_order_changes_codes(self):
        record = record_for(self.samples)
        for high, low in zip(OUTPUT_COLUMNS[:4], OUTPUT_COLUMNS[::-1][:4]):
            record[high], record[low] = record[low], record[high]
        codes = read_outputs(record, SUPPLY, PERIOD, self.instants(record))
        # 160 is 10100000, so reversed it reads 00000101
        self.assertEqual(codes[0], 5)

    def test_code_a_clock_late_is_read_as_the_previous_one(self):
        record = record_for(self.samples, output_delay=PERIOD + 0.5e-9)
        codes = read_outputs(record, SUPPLY, PERIOD, self.instants(record))
        self.assertEqual(codes[1:], [160, 128, 107])

    def test_mid_level_bit_fails(self):
        record = record_for(self.samples)
        record["d4"] = np.full(record["time"].shape, SUPPLY / 2)
        with self.assertRaises(RecordError):
            read_outputs(record, SUPPLY, PERIOD, self.instants(record))

    def test_record_ending_before_the_last_code_fails(self):
        record = record_for(self.samples, extra_periods=3)
        instants = [100e-9 + index * PERIOD for index in range(len(self.samples))]
        with self.assertRaises(RecordError):
            read_outputs(record, SUPPLY, PERIOD, instants)


class Mismatches(unittest.TestCase):
    def test_counts_differences_both_orders(self):
        self.assertEqual(mismatches([160, 128, 107], [160, 128, 107]), 0)
        self.assertEqual(mismatches([160, 129, 107], [160, 128, 107]), 1)
        self.assertEqual(mismatches([160, 128, 107], [160, 129, 107]), 1)
        self.assertEqual(mismatches([0, 255, 1], [255, 0, 1]), 2)

    def test_unequal_lengths_fail(self):
        with self.assertRaises(ValueError):
            mismatches([160, 128], [160])


class Records(unittest.TestCase):
    columns = ["sum1"] + STAGE_COLUMNS + FLASH_COLUMNS + OUTPUT_COLUMNS

    def test_round_trip(self):
        record = record_for(Alignment.samples)
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "record.txt")
            write_record(record, path)
            read = read_record(path, self.columns)
        conversions = align(read, SUPPLY, PERIOD, 0, 1)
        self.assertEqual([item.code for item in conversions], [160, 128, 107, 127])

    def test_missing_file(self):
        with self.assertRaises(RecordError):
            read_record(os.path.join(CASES, "no_such_record.txt"), self.columns)

    def test_missing_column(self):
        with self.assertRaises(RecordError):
            read_record(os.path.join(CASES, "record_missing_column.txt"), self.columns)

    def test_garbled_field(self):
        with self.assertRaises(RecordError):
            read_record(os.path.join(CASES, "record_garbled.txt"), ["sum1", "b1p"])

    def test_truncated_row(self):
        with self.assertRaises(RecordError):
            read_record(os.path.join(CASES, "record_truncated.txt"), ["sum1", "b1p"])

    def test_time_must_rise(self):
        with self.assertRaises(RecordError):
            read_record(os.path.join(CASES, "record_time_back.txt"), ["sum1", "b1p"])


if __name__ == "__main__":
    unittest.main()

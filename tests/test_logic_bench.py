import json
import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

from dunpac import logic_bench, model
from dunpac.logic_bench import BenchError, missing_patterns, outcome, stimulus

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent
sys.path.insert(0, str(ROOT / "benches" / "logic"))
import correction_tb  # noqa: E402  (the cocotb testbench, outside a simulator)
from cocotb.types import LogicArray  # noqa: E402


def results(codes_checked=2897, mismatches=0, unknown_bits=0, before=8):
    return {"reset_leaves_no_unknown": {"unknown_bits": unknown_bits, "checks": 18, "unknowns_before_reset": before},
            "codes_match_model": {"codes_checked": codes_checked, "mismatches": mismatches, "examples": []}}


class Stimulus(unittest.TestCase):
    found = stimulus()

    def test_codes_are_the_models_overlap_add(self):
        self.assertTrue(np.array_equal(self.found.codes, model.codes_from(self.found.decisions, self.found.flash)))
        self.assertGreaterEqual(len(self.found.codes), 1000)

    def test_full_scale_and_beyond(self):
        self.assertEqual(self.found.codes.min(), 0)
        self.assertEqual(self.found.codes.max(), 255)
        self.assertEqual(len(np.unique(self.found.codes)), 256)

    def test_every_pattern_appears(self):
        self.assertEqual(missing_patterns(self.found.decisions, self.found.flash), [])

    def test_same_seed_same_stimulus(self):
        again = stimulus()
        self.assertTrue(np.array_equal(again.decisions, self.found.decisions))
        other = stimulus(logic_bench.SEED + 1)
        self.assertFalse(np.array_equal(other.codes, self.found.codes))

    def test_offsets_lie_within_the_redundancy(self):
        rng = np.random.default_rng(3)
        for _ in range(20):
            parameters = logic_bench.drawn(rng)
            offsets = np.concatenate([parameters.offset_high, parameters.offset_low, parameters.flash_offsets])
            self.assertTrue(np.all(np.abs(offsets) < model.VR / 4))


class Patterns(unittest.TestCase):
    def test_missing_pair_is_named(self):
        found = stimulus()
        keep = ~((found.decisions[:, 2] == 1) & (found.decisions[:, 3] == -1))
        missing = missing_patterns(found.decisions[keep], found.flash[keep])
        self.assertEqual(missing, ["stage 3 +1, stage 4 -1"])

    def test_missing_flash_count_is_named(self):
        found = stimulus()
        keep = ~((found.decisions[:, 5] == 0) & (found.flash == 3))
        self.assertEqual(missing_patterns(found.decisions[keep], found.flash[keep]), ["stage 6 +0, flash 3"])

    def test_one_sample_misses_nearly_all(self):
        self.assertEqual(len(missing_patterns(np.zeros((1, 6), dtype=int), np.zeros(1, dtype=int))), 5 * 9 + 12 - 6)


class Testbench(unittest.TestCase):
    pipeline = correction_tb.Pipeline({"decisions": [[1, -1, 0, 0, 0, 1], [0, 0, -1, 0, 0, 0]],
                                       "flash": [2, 3], "codes": [160, 107]})

    def test_stage_levels(self):
        self.assertEqual(self.pipeline.levels(1, 0), {"b1p": 1, "b1n": 0})
        self.assertEqual(self.pipeline.levels(2, 0), {"b2p": 0, "b2n": 1})
        self.assertEqual(self.pipeline.levels(6, 0), {"b6p": 1, "b6n": 0})
        self.assertEqual(self.pipeline.levels(3, 1), {"b3p": 0, "b3n": 1})

    def test_flash_thermometer(self):
        self.assertEqual(self.pipeline.levels(7, 0), {"f1": 1, "f2": 1, "f3": 0})
        self.assertEqual(self.pipeline.levels(7, 1), {"f1": 1, "f2": 1, "f3": 1})

    def test_outside_the_record_is_idle(self):
        self.assertEqual(self.pipeline.levels(4, -1), {"b4p": 0, "b4n": 0})
        self.assertEqual(self.pipeline.levels(7, 2), {"f1": 0, "f2": 0, "f3": 0})

    def test_unknown_bits(self):
        self.assertEqual(correction_tb.unknown_bits(LogicArray("01XZ0000")), 2)
        self.assertEqual(correction_tb.unknown_bits(LogicArray("10100000")), 0)


class Outcome(unittest.TestCase):
    def outcome(self, xml, found, expected=2897):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "results.json")
            if found is not None:
                with open(path, "w") as handle:
                    json.dump(found, handle)
            return outcome(CASES / xml, path, expected)

    def test_figures_of_a_clean_run(self):
        figures = self.outcome("logic_results_pass.xml", results())
        self.assertEqual(figures, {"codes_checked": 2897, "mismatches": 0, "reset_unknowns": 0})

    def test_figures_are_passed_on_unequal(self):
        figures = self.outcome("logic_results_pass.xml", results(mismatches=1815, unknown_bits=32))
        self.assertEqual(figures["mismatches"], 1815)
        self.assertEqual(figures["reset_unknowns"], 32)

    def test_failed_test_fails(self):
        with self.assertRaises(BenchError):
            self.outcome("logic_results_failed.xml", results())

    def test_missing_test_fails(self):
        with self.assertRaises(BenchError):
            self.outcome("logic_results_one_test.xml", results())

    def test_truncated_results_fail(self):
        with self.assertRaises(BenchError):
            self.outcome("logic_results_truncated.xml", results())

    def test_missing_results_file_fails(self):
        with self.assertRaises(BenchError):
            self.outcome("no_such_results.xml", results())

    def test_missing_json_fails(self):
        with self.assertRaises(BenchError):
            self.outcome("logic_results_pass.xml", None)

    def test_codes_not_all_checked_fail(self):
        with self.assertRaises(BenchError):
            self.outcome("logic_results_pass.xml", results(codes_checked=0))
        with self.assertRaises(BenchError):
            self.outcome("logic_results_pass.xml", results(codes_checked=2896))

    def test_reset_test_that_saw_no_unknown_fails(self):
        with self.assertRaises(BenchError):
            self.outcome("logic_results_pass.xml", results(before=0))


class Command(unittest.TestCase):
    def test_fails_without_icarus(self):
        with tempfile.TemporaryDirectory() as folder:
            environment = dict(os.environ, PATH=os.path.dirname(sys.executable))
            done = subprocess.run([sys.executable, "-m", "dunpac.logic_bench", "--folder", folder], cwd=ROOT,
                                  env=environment, capture_output=True, text=True)
        self.assertNotEqual(done.returncode, 0)
        self.assertNotIn("mismatches =", done.stdout)


if __name__ == "__main__":
    unittest.main()

import contextlib
import io
import math
import os
import tempfile
import unittest
from unittest import mock

import numpy as np

from dunpac import settle
from dunpac.records import RecordError
from dunpac.settle import amplify_phases, error_percent, memory_mv, worst

SUPPLY = 1.08
STEP = 0.1e-9


def settle_record(cases, tail_ns=2.0, tail_volts=None):
    """Record of ph1, residue and the stage bits for a list of (length_ns, final residue, decision).

    Each amplify phase starts 20 ns after the previous one ends. The residue approaches its
    final value from 0 with the time constant tail_ns, or, where tail_volts is given, from
    final - tail_volts.
    """
    pieces, start = [], 100e-9
    for length_ns, final, value in cases:
        pieces.append((start, start + length_ns * 1e-9, final, value))
        start += (length_ns + 20) * 1e-9
    time = np.arange(0, start + 20e-9, STEP)
    record = {name: np.zeros(time.shape) for name in ("ph1", "residue", "b1p", "b1n")}
    for begin, end, final, value in pieces:
        inside = (time >= begin) & (time < end)
        elapsed = time[inside] - begin
        offset = final if tail_volts is None else tail_volts
        record["residue"][inside] = final - offset * np.exp(-elapsed / (tail_ns * 1e-9))
        record["ph1"][inside] = SUPPLY
        record["b1p"][inside] = SUPPLY if value == 1 else 0.0
        record["b1n"][inside] = SUPPLY if value == -1 else 0.0
    record["time"] = time
    return record


def write(record, path):
    names = ["time", "ph1", "residue", "b1p", "b1n"]
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*(record[name] for name in names)):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def run(record, arguments):
    with tempfile.TemporaryDirectory() as folder:
        write(record, os.path.join(folder, "stage_settle.txt"))
        output = io.StringIO()
        environment = {"SIGNOFF_DIR": folder, "SIGNOFF_VDD": str(SUPPLY)}
        with mock.patch.dict(os.environ, environment), contextlib.redirect_stdout(output):
            settle.main(arguments)
    figures = {}
    for line in output.getvalue().splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return figures


class Figures(unittest.TestCase):
    def test_error_known_answer_both_signs(self):
        self.assertAlmostEqual(error_percent(0.2394, 0.24), 0.25, places=9)
        self.assertAlmostEqual(error_percent(-0.2394, -0.24), 0.25, places=9)
        self.assertAlmostEqual(error_percent(0.2412, 0.24), 0.5, places=9)

    def test_small_final_fails(self):
        with self.assertRaises(RecordError):
            error_percent(0.0004, 0.0002)

    def test_memory_both_orders(self):
        self.assertAlmostEqual(memory_mv(0.2426, 0.2378), 4.8, places=6)
        self.assertAlmostEqual(memory_mv(0.2378, 0.2426), 4.8, places=6)
        self.assertEqual(memory_mv(-0.24, -0.24), 0.0)

    def test_worst_both_orders(self):
        self.assertEqual(worst([0.05, 0.3, 0.1]), 0.3)
        self.assertEqual(worst([0.1, 0.3, 0.05]), 0.3)
        with self.assertRaises(ValueError):
            worst([])


class Phases(unittest.TestCase):
    def test_known_edges(self):
        record = settle_record([(20, 0.24, 0), (200, 0.24, 0)])
        phases = amplify_phases(record["time"], record["ph1"], SUPPLY / 2)
        self.assertEqual(len(phases), 2)
        self.assertAlmostEqual(phases[0][0], 100e-9, delta=0.2e-9)
        self.assertAlmostEqual(phases[0][1], 120e-9, delta=0.2e-9)
        self.assertAlmostEqual(phases[1][1] - phases[1][0], 200e-9, delta=0.2e-9)

    def test_inverted_line_swaps_the_phases(self):
        record = settle_record([(20, 0.24, 0), (200, 0.24, 0)])
        phases = amplify_phases(record["time"], SUPPLY - record["ph1"], SUPPLY / 2)
        self.assertAlmostEqual(phases[0][1] - phases[0][0], 20e-9, delta=0.2e-9)
        self.assertAlmostEqual(phases[0][0], 120e-9, delta=0.2e-9)


class Bench(unittest.TestCase):
    arguments = ["--first", "50e-9", "--inputs", "0.12", "--held", "0.37"]

    def test_slow_tail_is_not_taken_as_settled(self):
        # 0.24 V with a 0.8 mV tail of 60 ns: 0.255 % off at 16 ns, and the held phase's
        # own end still carries 0.03 mV of the tail
        record = settle_record([(20, 0.24, 0), (200, 0.24, 1)], tail_ns=60, tail_volts=0.8e-3)
        figures = run(record, self.arguments)
        tail = 0.8e-3 * (math.exp(-16 / 60) - math.exp(-195 / 60))
        final = 0.24 - 0.8e-3 * math.exp(-195 / 60)
        self.assertAlmostEqual(figures["error_pct"], 100 * tail / final, places=3)
        self.assertGreater(figures["error_pct"], 0.2)

    def test_fast_settling_and_agreement(self):
        # from zero with a 2 ns time constant: exp(-8) of the residue is left at 16 ns
        record = settle_record([(20, 0.24, 0), (200, 0.24, 1)], tail_ns=2.0)
        figures = run(record, self.arguments)
        self.assertAlmostEqual(figures["error_pct"], 100 * math.exp(-8), places=3)
        self.assertEqual(figures["dac_mismatches"], 0)
        self.assertEqual(figures["case_2_decision"], 1)

    def test_residue_off_the_decision_counts(self):
        record = settle_record([(20, 0.24, 0), (200, 0.24, -1)], tail_ns=2.0)
        self.assertEqual(run(record, self.arguments)["dac_mismatches"], 1)

    def test_worst_held_case_both_orders(self):
        arguments = ["--first", "50e-9", "--inputs", "0.12", "--held", "0.37", "-0.37"]
        slow = 100 * 0.8e-3 * (math.exp(-16 / 60) - math.exp(-195 / 60)) / 0.24
        for index in (1, 2):
            record = settle_record([(20, 0.24, 0), (200, 0.24, 1), (200, -0.24, -1)], tail_ns=2.0)
            begin = 140e-9 + (index - 1) * 220e-9
            inside = (record["time"] >= begin) & (record["time"] < begin + 200e-9)
            elapsed = record["time"][inside] - begin
            sign = 1 if index == 1 else -1
            record["residue"][inside] = sign * (0.24 - 0.8e-3 * np.exp(-elapsed / 60e-9))
            self.assertAlmostEqual(run(record, arguments)["error_pct"], slow, places=3)

    def test_short_held_phase_fails(self):
        record = settle_record([(20, 0.24, 0), (20, 0.24, 1)])
        with self.assertRaises(RecordError):
            run(record, self.arguments)

    def test_missing_phase_fails(self):
        record = settle_record([(20, 0.24, 0)])
        with self.assertRaises(RecordError):
            run(record, self.arguments)

    def test_missing_column_fails(self):
        record = settle_record([(20, 0.24, 0), (200, 0.24, 1)])
        with tempfile.TemporaryDirectory() as folder:
            names = ["time", "ph1", "residue", "b1p"]
            with open(os.path.join(folder, "stage_settle.txt"), "w") as handle:
                handle.write(" ".join(names) + "\n")
                for row in zip(*(record[name] for name in names)):
                    handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
            environment = {"SIGNOFF_DIR": folder, "SIGNOFF_VDD": str(SUPPLY)}
            with mock.patch.dict(os.environ, environment), self.assertRaises(RecordError):
                settle.main(self.arguments)


if __name__ == "__main__":
    unittest.main()

import contextlib
import io
import os
import tempfile
import unittest

import numpy as np

from dunpac import hold
from dunpac.hold import best_line, holds, line_error, rising_edges, settle_error_percent
from dunpac.records import RecordError

CASES = os.path.join(os.path.dirname(__file__), "cases")
SUPPLY = 1.2
LEVELS = np.linspace(-0.5, 0.5, 9)


class BestLine(unittest.TestCase):
    def test_straight_line_has_no_departure(self):
        outputs = 0.998 * LEVELS + 0.002
        slope, intercept, departures = best_line(LEVELS, outputs)
        self.assertAlmostEqual(slope, 0.998, places=12)
        self.assertAlmostEqual(intercept, 0.002, places=12)
        self.assertLess(np.max(np.abs(departures)), 1e-12)

    def test_inverting_line(self):
        slope, _, _ = best_line(LEVELS, -LEVELS)
        self.assertAlmostEqual(slope, -1.0, places=12)
        self.assertLess(line_error(LEVELS, -LEVELS), 1e-12)

    def test_one_point_off_known_answer(self):
        # 1 mV on the middle point of nine: the line moves up by 1/9 mV there
        outputs = LEVELS.copy()
        outputs[4] += 1e-3
        self.assertAlmostEqual(line_error(LEVELS, outputs), 8e-3 / 9, places=12)

    def test_cubic_known_answer(self):
        # the best line through x - a x^3 on symmetric points has slope 1 - a sum(x^4)/sum(x^2)
        a = 0.004
        outputs = LEVELS - a * LEVELS ** 3
        slope = 1 - a * np.sum(LEVELS ** 4) / np.sum(LEVELS ** 2)
        expected = np.max(np.abs(outputs - slope * LEVELS))
        self.assertAlmostEqual(line_error(LEVELS, outputs), expected, places=12)
        self.assertAlmostEqual(expected, 0.5 * a * abs(np.sum(LEVELS ** 4) / np.sum(LEVELS ** 2) - 0.25), places=12)

    def test_largest_departure_both_orders(self):
        # a -1 mV point must win over a +0.5 mV point, wherever each one lies
        first = LEVELS.copy()
        first[1] += 0.5e-3
        first[7] -= 1.0e-3
        second = LEVELS.copy()
        second[1] -= 1.0e-3
        second[7] += 0.5e-3
        departures_first = best_line(LEVELS, first)[2]
        departures_second = best_line(LEVELS, second)[2]
        self.assertEqual(line_error(LEVELS, first), abs(departures_first[7]))
        self.assertEqual(line_error(LEVELS, second), abs(departures_second[1]))
        self.assertAlmostEqual(line_error(LEVELS, first), line_error(LEVELS, second), places=12)

    def test_too_few_points_fail(self):
        with self.assertRaises(ValueError):
            best_line([0.0, 0.5], [0.0, 0.5])

    def test_lengths_differ_fail(self):
        with self.assertRaises(ValueError):
            best_line(LEVELS, LEVELS[:-1])

    def test_one_input_fails(self):
        with self.assertRaises(ValueError):
            best_line([0.1, 0.1, 0.1], [0.1, 0.2, 0.3])


class SettleError(unittest.TestCase):
    def test_known_answer(self):
        self.assertAlmostEqual(settle_error_percent(0.4995, 0.5), 0.1, places=9)

    def test_negative_final(self):
        self.assertAlmostEqual(settle_error_percent(-0.499, -0.5), 0.2, places=9)

    def test_reading_and_final_not_swapped(self):
        # relative to the final value: 1 mV on 0.25 V is 0.4 %, not 0.2 % as on 0.5 V
        self.assertAlmostEqual(settle_error_percent(0.251, 0.25), 0.4, places=9)
        self.assertAlmostEqual(settle_error_percent(0.25, 0.251), 100 * 0.001 / 0.251, places=9)

    def test_final_near_zero_fails(self):
        with self.assertRaises(RecordError):
            settle_error_percent(0.0002, 0.0001)


def synthetic(levels, departures, step_early, step_final, period=40e-9, first=100e-9, long_hold=200e-9):
    """ph2, held and input of a staircase of holds, then one long hold with a step."""
    step = 0.1e-9
    count = len(levels)
    end = first + (count + 1) * period + long_hold
    time = np.arange(0, end + step / 2, step)
    ph2 = np.zeros(time.shape)
    held = np.zeros(time.shape)
    stage_input = np.zeros(time.shape)
    for index in range(count + 1):
        sample = first + index * period
        start = sample + period / 2
        stop = start + period / 2 if index < count else end + 1
        window = (time >= start) & (time < stop)
        ph2[window] = SUPPLY
        before = (time >= sample) & (time < start)
        # the sampling edge kicks the input pin just before the hold starts
        kick = (time >= start - 2e-9) & (time < start)
        if index < count:
            stage_input[before | window] = levels[index]
            stage_input[kick] += 5e-3
            held[window] = levels[index] + departures[index]
        else:
            stage_input[before | window] = step_final
            held[window] = np.where(time[window] < start + 17e-9, step_early, step_final)
    return time, ph2, held, stage_input


def write_record(folder, time, ph2, held, stage_input):
    path = os.path.join(folder, "sah_hold.txt")
    with open(path, "w") as handle:
        handle.write("time ph2 held input\n")
        for row in zip(time, ph2, held, stage_input):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def run_main(folder, record="sah_hold.txt"):
    output = io.StringIO()
    environment = {"SIGNOFF_DIR": folder, "SIGNOFF_VDD": str(SUPPLY)}
    old = {name: os.environ.get(name) for name in environment}
    os.environ.update(environment)
    try:
        with contextlib.redirect_stdout(output):
            hold.main(["--record", record, "--first", "50e-9", "--levels", str(len(LEVELS))])
    finally:
        for name, value in old.items():
            if value is None:
                os.environ.pop(name, None)
            else:
                os.environ[name] = value
    figures = {}
    for line in output.getvalue().splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return figures


class Holds(unittest.TestCase):
    def test_edges_and_open_last_hold(self):
        time, ph2, _, _ = synthetic(LEVELS[:3], [0, 0, 0], 0.49, 0.5)
        spans = holds(time, ph2, SUPPLY, 50e-9)
        self.assertEqual(len(spans), 4)
        self.assertAlmostEqual(spans[0][0], 120e-9, delta=0.2e-9)
        self.assertAlmostEqual(spans[0][1], 140e-9, delta=0.2e-9)
        self.assertIsNone(spans[-1][1])

    def test_rising_not_falling(self):
        time = np.array([0.0, 1.0, 2.0, 3.0])
        self.assertEqual(list(rising_edges(time, np.array([0.0, 1.2, 1.2, 0.0]), 0.6)), [0.5])


class Main(unittest.TestCase):
    def test_synthetic_record(self):
        departures = np.zeros(len(LEVELS))
        departures[4] = 1e-3
        with tempfile.TemporaryDirectory() as folder:
            write_record(folder, *synthetic(LEVELS, departures, 0.499, 0.5))
            figures = run_main(folder)
        self.assertAlmostEqual(figures["line_error_mv"], 8 / 9, places=3)
        self.assertAlmostEqual(figures["gain"], 1.0, places=5)
        self.assertAlmostEqual(figures["step_error_pct"], 0.2, places=3)
        self.assertAlmostEqual(figures["step_final_mv"], 500.0, places=2)
        self.assertAlmostEqual(figures["level_1_input_mv"], -500.0, places=2)

    def test_garbled_record_fails(self):
        with self.assertRaises(RecordError):
            run_main(CASES, "record_garbled.txt")

    def test_missing_column_fails(self):
        with self.assertRaises(RecordError):
            run_main(CASES, "record_missing_column.txt")

    def test_missing_record_fails(self):
        with self.assertRaises(RecordError):
            run_main(CASES, "no_such_record.txt")

    def test_short_record_fails(self):
        # a record cut inside the staircase lacks the long hold
        time, ph2, held, stage_input = synthetic(LEVELS, np.zeros(len(LEVELS)), 0.499, 0.5)
        cut = time < 300e-9
        with tempfile.TemporaryDirectory() as folder:
            write_record(folder, time[cut], ph2[cut], held[cut], stage_input[cut])
            with self.assertRaises(RecordError):
                run_main(folder)


if __name__ == "__main__":
    unittest.main()

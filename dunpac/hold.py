"""Post script of the sah_hold bench: held output against its best straight line, and step settling."""

import argparse
import os
import sys

import numpy as np

from .records import RecordError, falling_edges, read_record, value_at

READ_BEFORE_END = 1e-9  # each staircase hold is read this long before its phase falls
INPUT_BEFORE_HOLD = 5e-9  # the input is read this long before the hold starts, clear of the sampling edge
SETTLE_TIME = 16e-9  # settling reading after the start of the long hold
LONG_HOLD = 150e-9  # the last hold must run at least this long to give a final value


def rising_edges(time, values, threshold):
    """Instants at which a waveform rises through the threshold, by interpolation."""
    return falling_edges(time, -np.asarray(values), -threshold)


def best_line(inputs, outputs):
    """Least-squares line through the points: slope, intercept and each point's departure."""
    inputs = np.asarray(inputs, dtype=float)
    outputs = np.asarray(outputs, dtype=float)
    if inputs.shape != outputs.shape or inputs.ndim != 1:
        raise ValueError("inputs and outputs must be two lists of the same length")
    if len(inputs) < 3:
        raise ValueError(f"{len(inputs)} points, at least 3 are needed for a line and its departures")
    if np.ptp(inputs) == 0:
        raise ValueError("every point has the same input")
    slope, intercept = np.polyfit(inputs, outputs, 1)
    return slope, intercept, outputs - (slope * inputs + intercept)


def line_error(inputs, outputs):
    """Largest departure of a point from the best straight line, in the outputs' unit."""
    departures = best_line(inputs, outputs)[2]
    return float(np.max(np.abs(departures)))


def settle_error_percent(reading, final):
    """Distance of a reading from the final value, as a percentage of the final value."""
    if abs(final) < 1e-3:
        raise RecordError("a final value under 1 mV gives no relative error")
    return 100 * abs(reading - final) / abs(final)


def holds(time, phase, supply, first):
    """Start and end of each hold phase after first; the last one may run to the record end."""
    starts = rising_edges(time, phase, supply / 2)
    ends = falling_edges(time, phase, supply / 2)
    starts = starts[starts > first]
    spans = []
    for start in starts:
        later = ends[ends > start]
        spans.append((start, later[0] if len(later) else None))
    return spans


def arguments(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--record", default="sah_hold.txt", help="wrdata file in the run folder")
    parser.add_argument("--first", type=float, required=True, help="the holds counted start after this, s")
    parser.add_argument("--levels", type=int, required=True,
                        help="holds of the staircase, counted from the first; the last hold is the step")
    return parser.parse_args(argv)


def main(argv=None):
    options = arguments(argv)
    folder = os.environ.get("SIGNOFF_DIR", ".")
    supply = float(os.environ["SIGNOFF_VDD"])
    record = read_record(os.path.join(folder, options.record), ["ph2", "held", "input"])
    time = record["time"]

    spans = holds(time, record["ph2"], supply, options.first)
    if len(spans) < options.levels + 1:
        raise RecordError(f"{len(spans)} holds in the record, {options.levels + 1} needed")

    # STAIRCASE
    inputs, outputs = [], []
    for start, end in spans[: options.levels]:
        if end is None:
            raise RecordError(f"the hold starting at {start:.4g} s does not end in the record")
        inputs.append(value_at(time, record["input"], start - INPUT_BEFORE_HOLD))
        outputs.append(value_at(time, record["held"], end - READ_BEFORE_END))
    slope, intercept, departures = best_line(inputs, outputs)
    for number, (stage_input, departure) in enumerate(zip(inputs, departures), start=1):
        print(f"level_{number}_input_mv = {stage_input * 1e3:.1f}")
        print(f"level_{number}_departure_mv = {departure * 1e3:.4f}")
    print(f"gain = {slope:.6f}")
    print(f"offset_mv = {intercept * 1e3:.3f}")
    print(f"line_error_mv = {line_error(inputs, outputs) * 1e3:.4f}")

    # FULL-SCALE STEP
    start, end = spans[-1]
    if end is not None or time[-1] - start < LONG_HOLD:
        raise RecordError("the last hold must run to the end of the record, at least 150 ns")
    reading = value_at(time, record["held"], start + SETTLE_TIME)
    final = value_at(time, record["held"], time[-1])
    print(f"step_final_mv = {final * 1e3:.2f}")
    print(f"step_error_pct = {settle_error_percent(reading, final):.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RecordError, KeyError, ValueError) as error:
        print(f"hold post: {error}", file=sys.stderr)
        sys.exit(1)

"""Post script of the stage_settle bench: residue error 16 ns into each amplify phase."""

import argparse
import os
import sys

import numpy as np

from .correction import decision
from .records import RecordError, logic_level, read_record, value_at

SETTLED_VOLTS = 20e-6  # successive readings closer than this count as settled


# readings 14, 15 and 16 ns into the amplify phase; the next stage samples from about 17 ns
# at the slow corner, so later readings would see its sampling edge
READINGS_NS = (14, 15, 16)


def final_value(v14, v15, v16):
    """Aitken's extrapolation of readings 1 ns apart to the settled residue."""
    first, second = v15 - v14, v16 - v15
    if abs(first) < SETTLED_VOLTS and abs(second) < SETTLED_VOLTS:
        return v16
    if first == 0:
        raise RecordError("the residue stops and moves again, it is not settling")
    ratio = second / first
    if abs(ratio) >= 1:
        raise RecordError(f"the residue is not settling (ratio {ratio:.3f})")
    return v16 + second * ratio / (1 - ratio)


def error_percent(v14, v15, v16):
    """Error 16 ns in, as a percentage of the settled residue."""
    final = final_value(v14, v15, v16)
    if abs(final) < 1e-3:
        raise RecordError("a settled residue under 1 mV gives no relative error")
    return 100 * abs(v16 - final) / abs(final)


def memory_mv(first, second):
    """Difference of two residues of the same input after different predecessors, mV."""
    return 1e3 * abs(first - second)


def worst(values):
    """Largest of the figures."""
    if len(values) == 0:
        raise ValueError("no figure to pick from")
    return max(values)


def arguments(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--record", default="stage_settle.txt", help="wrdata file in the run folder")
    parser.add_argument("--first", type=float, required=True, help="first amplify phase counted starts after this, s")
    parser.add_argument("--inputs", type=float, nargs="+", required=True,
                        help="differential stage input of each amplify phase counted, V")
    parser.add_argument("--vr", type=float, default=0.5, help="reference, V")
    parser.add_argument("--agree", type=float, default=0.02, help="residue tolerance against 2Vin - D Vr, V")
    parser.add_argument("--memory", type=int, nargs=2, metavar="CASE",
                        help="two cases (counted from 1) with the same input after different predecessors")
    return parser.parse_args(argv)


def main(argv=None):
    options = arguments(argv)
    folder = os.environ.get("SIGNOFF_DIR", ".")
    supply = float(os.environ["SIGNOFF_VDD"])
    record = read_record(os.path.join(folder, options.record), ["ph1", "residue", "b1p", "b1n"])
    time = record["time"]
    above = record["ph1"] > supply / 2
    starts = time[1:][~above[:-1] & above[1:]]
    starts = starts[starts > options.first][: len(options.inputs)]
    if len(starts) < len(options.inputs):
        raise RecordError(f"{len(starts)} amplify phases in the record, {len(options.inputs)} needed")

    errors, residues, mismatches = [], [], 0
    for start, stage_input in zip(starts, options.inputs):
        readings = [value_at(time, record["residue"], start + delay * 1e-9) for delay in READINGS_NS]
        error = error_percent(*readings)
        errors.append(error)
        residues.append(final_value(*readings))
        bits = [logic_level(value_at(time, record[name], start + 10e-9), supply) for name in ("b1p", "b1n")]
        expected = 2 * stage_input - decision(*bits) * options.vr
        if abs(residues[-1] - expected) > options.agree:
            mismatches += 1
        print(f"case_{len(errors)}_input_mv = {stage_input * 1e3:.1f}")
        print(f"case_{len(errors)}_decision = {decision(*bits)}")
        print(f"case_{len(errors)}_residue_mv = {residues[-1] * 1e3:.2f}")
        print(f"case_{len(errors)}_error_pct = {error:.4f}")

    print(f"error_pct = {worst(errors):.4f}")
    print(f"dac_mismatches = {mismatches}")
    if options.memory:
        first, second = (case - 1 for case in options.memory)
        if options.inputs[first] != options.inputs[second]:
            raise ValueError("the memory cases must have the same input")
        print(f"memory_mv = {memory_mv(residues[first], residues[second]):.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RecordError, KeyError, ValueError) as error:
        print(f"settle post: {error}", file=sys.stderr)
        sys.exit(1)

"""Post script of the stage_settle bench: first-stage residue 16 ns into its amplify phase."""

import argparse
import os
import sys

import numpy as np

from .correction import decision
from .records import RecordError, logic_level, read_record, value_at

READING_NS = 16  # the settling deadline, counted from the amplify phase start
DECISION_NS = 10  # the registered decision is read here
FINAL_BEFORE_END_NS = 5  # the final value of a held phase is read this long before it ends
HELD_NS = 150  # a held amplify phase lasts at least this long


def amplify_phases(time, phase, threshold):
    """(start, end) of every whole interval in which the phase line is above the threshold."""
    above = phase > threshold
    starts = time[1:][~above[:-1] & above[1:]]
    ends = time[1:][above[:-1] & ~above[1:]]
    phases = []
    for start in starts:
        later = ends[ends > start]
        if later.size:
            phases.append((float(start), float(later[0])))
    return phases


def error_percent(reading, final):
    """Distance of the reading from the final residue, as a percentage of the final residue."""
    if abs(final) < 1e-3:
        raise RecordError("a final residue under 1 mV gives no relative error")
    return 100 * abs(reading - final) / abs(final)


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
                        help="differential stage input of each clocked amplify phase counted, V")
    parser.add_argument("--held", type=float, nargs="+", required=True,
                        help="differential stage input of each held amplify phase after them, V")
    parser.add_argument("--vr", type=float, default=0.5, help="reference, V")
    parser.add_argument("--agree", type=float, default=0.02, help="residue tolerance against 2Vin - D Vr, V")
    parser.add_argument("--memory", type=int, nargs=2, metavar="CASE",
                        help="two clocked cases (counted from 1) with the same input after different predecessors")
    return parser.parse_args(argv)


def main(argv=None):
    options = arguments(argv)
    folder = os.environ.get("SIGNOFF_DIR", ".")
    supply = float(os.environ["SIGNOFF_VDD"])
    record = read_record(os.path.join(folder, options.record), ["ph1", "residue", "b1p", "b1n"])
    time = record["time"]
    phases = [phase for phase in amplify_phases(time, record["ph1"], supply / 2) if phase[0] > options.first]
    wanted = len(options.inputs) + len(options.held)
    if len(phases) < wanted:
        raise RecordError(f"{len(phases)} amplify phases in the record, {wanted} needed")
    phases = phases[:wanted]
    for number, (start, end) in enumerate(phases, start=1):
        held = number > len(options.inputs)
        if held != (end - start > HELD_NS * 1e-9):
            raise RecordError(f"amplify phase {number} lasts {(end - start) * 1e9:.1f} ns, "
                              f"which does not fit a {'held' if held else 'clocked'} case")

    residues, errors, mismatches = [], [], 0
    for number, ((start, end), stage_input) in enumerate(zip(phases, options.inputs + options.held), start=1):
        reading = value_at(time, record["residue"], start + READING_NS * 1e-9)
        residues.append(reading)
        bits = [logic_level(value_at(time, record[name], start + DECISION_NS * 1e-9), supply)
                for name in ("b1p", "b1n")]
        expected = 2 * stage_input - decision(*bits) * options.vr
        if abs(reading - expected) > options.agree:
            mismatches += 1
        print(f"case_{number}_input_mv = {stage_input * 1e3:.1f}")
        print(f"case_{number}_decision = {decision(*bits)}")
        print(f"case_{number}_residue_mv = {reading * 1e3:.2f}")
        if number > len(options.inputs):
            final = value_at(time, record["residue"], end - FINAL_BEFORE_END_NS * 1e-9)
            errors.append(error_percent(reading, final))
            print(f"case_{number}_final_mv = {final * 1e3:.2f}")
            print(f"case_{number}_error_pct = {errors[-1]:.4f}")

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

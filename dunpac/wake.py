"""Post script of the wake bench: how long after power-down release the codes are good."""

import argparse
import os
import sys

import numpy as np

from .correction import (FLASH_COLUMNS, OUTPUT_COLUMNS, OUTPUT_LATENCY, OUTPUT_READ, STAGE_COLUMNS,
                         align, code_at, mismatches, output_read_at, read_outputs)
from .records import RecordError, logic_level, read_record, rising_edges, value_at

SETTLED_SAMPLES = 8  # the last codes of the record, whose median is the settled code


def settled_code(codes):
    """Median of the last codes, which must themselves agree within 1 LSB."""
    if len(codes) < SETTLED_SAMPLES:
        raise RecordError(f"{len(codes)} codes, at least {SETTLED_SAMPLES} are needed")
    tail = np.asarray(codes[-SETTLED_SAMPLES:])
    reference = int(np.median(tail))
    if np.any(np.abs(tail - reference) > 1):
        raise RecordError(f"the last codes {tail.tolist()} have not settled")
    return reference


def good_from(out_times, codes, reference, release):
    """Time after release from which every code lies within 1 LSB of the reference (s)."""
    good = np.abs(np.asarray(codes) - reference) <= 1
    bad = np.nonzero(~good)[0]
    first_good = 0 if bad.size == 0 else bad[-1] + 1
    if first_good >= len(codes):
        raise RecordError("the last code is not good")
    return out_times[first_good] - release


def output_reads(record, supply, period, release):
    """(edge, code, VALID) a quarter clock after every rising CLK edge from release on.

    D and VALID are read at every output register edge, not only beside the samples taken
    after the wake window, so a VALID that rises over a code from the window is seen.
    """
    edges = rising_edges(record["time"], record["clk"], supply / 2)
    edges = edges[(edges >= release) & (edges + period / 4 <= record["time"][-1])]
    if len(edges) == 0:
        raise RecordError("no rising CLK edge after the release")
    reads = []
    for edge in edges:
        instant = edge + period / 4
        valid = logic_level(value_at(record["time"], record["valid"], instant), supply)
        reads.append((float(edge), code_at(record, supply, instant), valid))
    return reads


def arguments(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--record", default="wake.txt", help="wrdata file in the run folder")
    parser.add_argument("--release", type=float, required=True, help="power-down release, s")
    parser.add_argument("--period", type=float, required=True, help="clock period, s")
    parser.add_argument("--codes", default="codes.txt", help="file in the run folder for the codes")
    return parser.parse_args(argv)


def main(argv=None):
    options = arguments(argv)
    folder = os.environ.get("SIGNOFF_DIR", ".")
    supply = float(os.environ["SIGNOFF_VDD"])
    record = read_record(os.path.join(folder, options.record),
                         ["sum1", "clk", "valid"] + STAGE_COLUMNS + FLASH_COLUMNS + OUTPUT_COLUMNS)
    last_sample = record["time"][-1] - OUTPUT_READ * options.period
    conversions = align(record, supply, options.period, options.release, last_sample)

    # codes from D[7:0], held against the Python correction of the stage bits
    instants = [conversion.sampled_at for conversion in conversions]
    codes = read_outputs(record, supply, options.period, instants)
    out_times = [instant + OUTPUT_LATENCY * options.period for instant in instants]
    reference = settled_code(codes)

    # VALID is read with the code it flags, at every output edge
    reads = output_reads(record, supply, options.period, options.release)
    flagged = [(edge, code) for edge, code, flag in reads if flag]
    if not flagged:
        raise RecordError("VALID never rose")
    bad_with_valid = sum(1 for _, code in flagged if abs(code - reference) > 1)
    valid = [logic_level(value_at(record["time"], record["valid"], output_read_at(instant, options.period)),
                         supply) for instant in instants]

    with open(os.path.join(folder, options.codes), "w") as handle:
        handle.write("# out_ns code reference valid\n")
        for instant, code, conversion, flag in zip(out_times, codes, conversions, valid):
            handle.write(f"{(instant - options.release) * 1e9:.2f} {code} {conversion.code} {flag}\n")

    print(f"settled_code = {reference}")
    print(f"first_code_ns = {(out_times[0] - options.release) * 1e9:.2f}")
    print(f"valid_after_ns = {good_from(out_times, codes, reference, options.release) * 1e9:.2f}")
    print(f"valid_rise_ns = {(flagged[0][0] - options.release) * 1e9:.2f}")
    print(f"bad_codes_valid = {bad_with_valid}")
    print(f"code_mismatches = {mismatches(codes, [conversion.code for conversion in conversions])}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RecordError, KeyError, ValueError) as error:
        print(f"wake post: {error}", file=sys.stderr)
        sys.exit(1)

"""Post script of the convert bench: codes of the ramp on D[7:0], their reversals and span."""

import argparse
import os
import sys

from .correction import (FLASH_COLUMNS, OUTPUT_COLUMNS, STAGE_COLUMNS, align, mismatches,
                         read_outputs, reversals, span)
from .records import RecordError, read_record


def arguments(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--record", default="convert.txt", help="wrdata file in the run folder")
    parser.add_argument("--first", type=float, required=True, help="first sampling instant counted, s")
    parser.add_argument("--last", type=float, required=True, help="last sampling instant counted, s")
    parser.add_argument("--period", type=float, required=True, help="clock period, s")
    parser.add_argument("--conversions", type=int, required=True, help="samples the ramp must give")
    parser.add_argument("--codes", default="codes.txt", help="file in the run folder for the codes")
    return parser.parse_args(argv)


def main(argv=None):
    options = arguments(argv)
    folder = os.environ.get("SIGNOFF_DIR", ".")
    supply = float(os.environ["SIGNOFF_VDD"])
    record = read_record(os.path.join(folder, options.record),
                         ["sum1"] + STAGE_COLUMNS + FLASH_COLUMNS + OUTPUT_COLUMNS)
    conversions = align(record, supply, options.period, options.first, options.last)
    if len(conversions) != options.conversions:
        raise RecordError(f"{len(conversions)} samples in the window, expected {options.conversions}")

    # the logic's codes are judged; the Python correction of the stage bits is the reference
    reference = [conversion.code for conversion in conversions]
    codes = read_outputs(record, supply, options.period, [item.sampled_at for item in conversions])
    with open(os.path.join(folder, options.codes), "w") as handle:
        handle.write("# sampled_ns code reference decisions flash\n")
        for conversion, code in zip(conversions, codes):
            decisions = " ".join(f"{value:+d}" for value in conversion.decisions)
            handle.write(f"{conversion.sampled_at * 1e9:.2f} {code} {conversion.code} {decisions} "
                         f"{conversion.flash}\n")

    print(f"first_code = {codes[0]}")
    print(f"last_code = {codes[-1]}")
    print(f"reversals = {reversals(codes)}")
    print(f"span_codes = {span(codes)}")
    print(f"code_mismatches = {mismatches(codes, reference)}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RecordError, KeyError, ValueError) as error:
        print(f"convert post: {error}", file=sys.stderr)
        sys.exit(1)

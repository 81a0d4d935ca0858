"""Figures of one bench from two netlists, held to agree within a relative tolerance."""

import argparse
import math
import re
import sys

FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*)=(\S+?)(?:\.\.(\S+))?$")


class CheckError(ValueError):
    """A sim output that holds no readable figure."""


def number(text):
    try:
        result = float(text)
    except ValueError:
        raise CheckError(f"not a number: {text}") from None
    if not math.isfinite(result):
        raise CheckError(f"not a finite number: {text}")
    return result


def figures(text, bench):
    """{run: {name: (low, high)}} from the lines that `signoff sim` prints for each run of the bench."""
    found = {}
    for line in text.splitlines():
        if not line.startswith(bench + " ") or ": " not in line:
            continue
        where, items = line.split(": ", 1)
        run = found.setdefault(where[len(bench) + 1:], {})
        for item in items.split(", "):
            match = FIGURE.match(item.strip())
            if not match:
                raise CheckError(f"garbled figure '{item}' in: {line}")
            low = number(match.group(2))
            high = low if match.group(3) is None else number(match.group(3))
            run[match.group(1)] = (low, high)
    if not found:
        raise CheckError(f"no figure of {bench}")
    return found


def compare(reference, candidate, names, tolerance):
    """(run, name, reference, candidate, relative difference, passed) for both ends of each figure."""
    rows = []
    for where in sorted(reference):
        if where not in candidate:
            raise CheckError(f"no run at {where}")
        for name in names:
            if name not in reference[where] or name not in candidate[where]:
                raise CheckError(f"figure {name} is missing at {where}")
            ends = (0,) if reference[where][name][0] == reference[where][name][1] \
                and candidate[where][name][0] == candidate[where][name][1] else (0, 1)
            for end in ends:
                first, second = reference[where][name][end], candidate[where][name][end]
                scale = max(abs(first), abs(second))
                difference = 0.0 if scale == 0 else abs(second - first) / scale
                rows.append((where, name, first, second, difference, difference <= tolerance))
    return rows


def read(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise CheckError(str(error)) from None


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench")
    parser.add_argument("reference", help="output of signoff sim on the reference netlist")
    parser.add_argument("candidate", help="output of signoff sim on the netlist checked")
    parser.add_argument("--figures", nargs="+", required=True)
    parser.add_argument("--tolerance", type=float, default=0.01, help="relative, 0.01 is 1%%")
    options = parser.parse_args(argv)
    try:
        reference = figures(read(options.reference), options.bench)
        candidate = figures(read(options.candidate), options.bench)
        rows = compare(reference, candidate, options.figures, options.tolerance)
    except CheckError as error:
        print(f"netlist_check: {options.bench}: {error}", file=sys.stderr)
        return 1
    failed = 0
    for where, name, first, second, difference, passed in rows:
        verdict = "ok" if passed else "DIFFERS"
        failed += not passed
        print(f"{options.bench} {where} {name}: {first:.6g} against {second:.6g} "
              f"({100 * difference:.2f} %) {verdict}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())

"""README tables from a signoff run folder: every row's figures, and the time of each bench's runs."""

import argparse
import csv
import json
import os
import re
import sys
from collections import OrderedDict

LIMIT = re.compile(r"\(((?:at least|at most)[^)]*)\)")
STRETCH = re.compile(r"stretch row (\w+), (met|missed|not measured)")


def read_figures(folder):
    """Each row's (where, value, unit, netlist) in the order that signoff wrote them."""
    rows = OrderedDict()
    with open(os.path.join(folder, "spec", "values.csv"), newline="") as handle:
        for record in csv.DictReader(handle):
            rows.setdefault(record["row"], []).append(record)
    if not rows:
        raise ValueError(f"no figures in {folder}/spec/values.csv")
    return rows


def read_verdicts(folder):
    """Each spec item's status and the limit quoted in its text."""
    with open(os.path.join(folder, "report.json")) as handle:
        report = json.load(handle)
    spec = report["checks"]["spec"]
    verdicts = {}
    for item in spec["items"]:
        text = item.get("text", "")
        match = LIMIT.search(text)
        status = "open (signoff/pending)" if item.get("pending") else item["status"]
        verdicts[item["name"]] = (status, match.group(1) if match else "")
    for note in spec.get("notes", []):
        stretch = STRETCH.match(note)
        if note.startswith("stretch row") and not stretch:
            raise ValueError(f"stretch note not understood: {note}")
        if stretch:
            match = LIMIT.search(note)
            verdicts[stretch.group(1)] = (f"stretch, {stretch.group(2)}", match.group(1) if match else "")
    return verdicts


def number(text):
    return f"{float(text):.4g}"


def results(folder):
    figures = read_figures(folder)
    verdicts = read_verdicts(folder)
    lines = ["| Row | Limit | Figures (corner: value) | Unit | Netlist | Status |",
             "|---|---|---|---|---|---|"]
    for name, records in figures.items():
        status, limit = verdicts.get(name, ("not judged", ""))
        values = "; ".join(f"{record['where']}: {number(record['value'])}" for record in records)
        netlists = "/".join(sorted({record["netlist"] for record in records}))
        lines.append(f"| {name} | {limit} | {values} | {records[0]['unit']} | {netlists} | {status} |")
    for name, (status, limit) in verdicts.items():
        if name not in figures:
            lines.append(f"| {name} | {limit} | not measured |  |  | {status} |")
    return "\n".join(lines)


# (first file, last file) of a deck's run and of a command bench's run
RUN_FILES = (("run.sp", "run.log"), ("command.log.cmd", "command.log"))


def run_seconds(run, first="run.sp", last="run.log"):
    """Wall time of one run: from its deck or command line being written to its log's last write."""
    return os.path.getmtime(os.path.join(run, last)) - os.path.getmtime(os.path.join(run, first))


def times(folder):
    benches = OrderedDict()
    spec = os.path.join(folder, "spec")
    for bench in sorted(os.listdir(spec)):
        bench_folder = os.path.join(spec, bench)
        if not os.path.isdir(bench_folder):
            continue
        for root, _, files in os.walk(bench_folder):
            for first, last in RUN_FILES:
                if first in files and last in files:
                    benches.setdefault(bench, []).append(run_seconds(root, first, last))
    if not benches:
        raise ValueError(f"no runs under {spec}")
    lines = ["| Bench | Runs | Longest run, s | Sum of runs, s |", "|---|---|---|---|"]
    ordered = sorted(benches.items(), key=lambda entry: -max(entry[1]))
    for bench, seconds in ordered:
        lines.append(f"| {bench} | {len(seconds)} | {max(seconds):.0f} | {sum(seconds):.0f} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="a signoff run folder, such as build/signoff/dunpac")
    options = parser.parse_args(argv)
    print(results(options.folder))
    print()
    print(times(options.folder))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, KeyError, ValueError) as error:
        print(f"results_table: {error}", file=sys.stderr)
        sys.exit(1)

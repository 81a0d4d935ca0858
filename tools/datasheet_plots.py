"""The datasheet's plots, from the folder of one signoff run."""

import argparse
import csv
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from dunpac.correction import OUTPUT_COLUMNS  # noqa: E402
from dunpac.records import RecordError, read_record  # noqa: E402
from dunpac.wake import output_reads  # noqa: E402

CORNERS = ("tt", "slow", "fast")
RELEASE_NS = 100.0  # power-down release in the wake bench
PERIOD_NS = 40.0
SUPPLY = {"tt": 1.2, "slow": 1.08, "fast": 1.32}  # VDDA and VDDD of each corner, V
WIDTH_IN, HEIGHT_IN, DPI = 6.0, 3.0, 110


def wake_reads(path, supply):
    """(ns after release, code, VALID) read a quarter clock after every rising CLK edge of a wake record."""
    record = read_record(path, ["clk", "valid"] + OUTPUT_COLUMNS)
    reads = output_reads(record, supply, PERIOD_NS * 1e-9, RELEASE_NS * 1e-9)
    instants = np.array([edge * 1e9 + PERIOD_NS / 4 - RELEASE_NS for edge, _, _ in reads])
    codes = np.array([code for _, code, _ in reads])
    valid = np.array([int(valid) for _, _, valid in reads])
    return instants, codes, valid


def wake_codes(run, out):
    figure, axes = plt.subplots(figsize=(WIDTH_IN, HEIGHT_IN), dpi=DPI)
    for corner, marker in zip(CORNERS, ("o", "s", "^")):
        path = os.path.join(run, "spec", "wake", corner, "wake.txt")
        instants, codes, valid = wake_reads(path, SUPPLY[corner])
        line, = axes.plot(instants, codes, marker=marker, markersize=4, linewidth=0.8, fillstyle="none",
                          label=f"{corner} (filled: VALID high)")
        axes.plot(instants[valid == 1], codes[valid == 1], marker=marker, markersize=4, linestyle="none",
                  color=line.get_color())
    settled = codes[-1]
    axes.axhspan(settled - 1, settled + 1, color="0.85", label="settled code +-1 LSB")
    axes.axvline(1000, color="k", linewidth=0.8)
    axes.set_xlabel("time after power-down release, ns")
    axes.set_ylabel("D[7:0]")
    axes.set_xlim(0, 1400)
    axes.set_ylim(0, 256)
    axes.set_title("wake-up, DC input at three-quarter scale (transistors, logic in d_cosim)", fontsize=9)
    axes.legend(fontsize=8, loc="lower right")
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def timing(run, out, corner="tt"):
    record = read_record(os.path.join(run, "spec", "wake", corner, "wake.txt"), ["valid"] + OUTPUT_COLUMNS)
    time_ns = record["time"] * 1e9
    supply = SUPPLY[corner]
    if np.max(record["valid"]) < supply / 2:
        raise RecordError("VALID never rises in the record")
    bits = np.array([record[name] > supply / 2 for name in OUTPUT_COLUMNS])
    code = sum(bits[position].astype(int) << (len(OUTPUT_COLUMNS) - 1 - position)
               for position in range(len(OUTPUT_COLUMNS)))

    figure, axes = plt.subplots(figsize=(WIDTH_IN, 1.9), dpi=DPI)
    lanes = {"PD": 2.0, "D[7:0]": 1.0, "VALID": 0.0}
    axes.step([0, RELEASE_NS, time_ns[-1]], [lanes["PD"] + 0.7, lanes["PD"], lanes["PD"]], where="post", color="k")
    axes.plot(time_ns, lanes["VALID"] + 0.7 * (record["valid"] / supply), color="k")

    end_ns = min(time_ns[-1], 1000.0)
    changes = np.nonzero(np.diff(code))[0] + 1
    edges = np.concatenate(([0], changes, [code.size - 1]))
    for start, stop in zip(edges[:-1], edges[1:]):
        left, right = time_ns[start], min(time_ns[stop], end_ns)
        if left >= end_ns:
            break
        base = lanes["D[7:0]"]
        axes.plot([left, right], [base, base], color="k", linewidth=0.8)
        axes.plot([left, right], [base + 0.7, base + 0.7], color="k", linewidth=0.8)
        axes.plot([left, left], [base, base + 0.7], color="k", linewidth=0.8)
        if right - left > 25:
            axes.text((left + right) / 2, base + 0.35, str(code[start]), ha="center", va="center", fontsize=7)
    axes.set_yticks([value + 0.35 for value in lanes.values()], list(lanes))
    axes.set_xlabel("time, ns (power-down released at 100 ns)")
    axes.set_xlim(0, end_ns)
    axes.set_ylim(-0.3, 3.0)
    axes.set_title(f"power-down release, D[7:0] and VALID at {corner} (transistors, logic in d_cosim)", fontsize=9)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def read_columns(path):
    """{name: array} of a CSV file with a header line."""
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error}") from error
    if not rows:
        raise RecordError(f"{path} holds no rows")
    try:
        return {name: np.array([float(row[name]) for row in rows]) for name in rows[0]}
    except (TypeError, ValueError) as error:
        raise RecordError(f"{path} has a field that is not a number: {error}") from error


def model_folders(run, corners):
    """{corner: folder} of the model bench's nominal runs."""
    folders = {corner: os.path.join(run, "spec", "model", corner) for corner in corners}
    for corner, folder in folders.items():
        if not os.path.isdir(folder):
            raise RecordError(f"no model run at {corner} in {run}")
    return folders


def sndr_frequency(run, out):
    figure, axes = plt.subplots(figsize=(WIDTH_IN, HEIGHT_IN), dpi=DPI)
    for corner, folder in model_folders(run, CORNERS).items():
        curve = read_columns(os.path.join(folder, "sndr_frequency.csv"))
        axes.plot(curve["frequency_mhz"], curve["sndr_db"], marker="o", markersize=3, label=f"{corner}, noise on")
    axes.plot(curve["frequency_mhz"], curve["sndr_quiet_db"], linestyle="--", color="0.5",
              label=f"{corner}, noise off")
    axes.axhline(45, color="k", linewidth=0.8)
    axes.set_xlabel("input frequency, MHz (25 MS/s)")
    axes.set_ylabel("SNDR, dB")
    axes.set_ylim(40, 52)
    axes.set_title("SNDR against input frequency, -0.5 dBFS (model; noise is a .noise estimate)", fontsize=9)
    axes.legend(fontsize=8, loc="lower left")
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def linearity(run, out, corner="tt"):
    curve = read_columns(os.path.join(model_folders(run, [corner])[corner], "linearity.csv"))
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(WIDTH_IN, HEIGHT_IN * 1.2), dpi=DPI, sharex=True)
    upper.plot(curve["code"], curve["dnl_lsb"], linewidth=0.8)
    upper.set_ylabel("DNL, LSB")
    lower.plot(curve["code"], curve["inl_lsb"], linewidth=0.8)
    lower.set_ylabel("INL, LSB")
    lower.set_xlabel("code")
    for axes in (upper, lower):
        axes.axhline(0, color="0.6", linewidth=0.6)
        axes.set_ylim(-0.5, 0.5)
    upper.set_title(f"DNL and INL from a sine histogram at {corner} (model)", fontsize=9)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


PLOTS = {"wake": (wake_codes, "datasheet_wake.png"), "timing": (timing, "datasheet_timing.png"),
         "sndr": (sndr_frequency, "datasheet_sndr.png"), "linearity": (linearity, "datasheet_linearity.png")}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="signoff run folder, for example build/signoff/dunpac")
    parser.add_argument("--out", default="doc", help="folder for the PNG files")
    parser.add_argument("plots", nargs="*", default=list(PLOTS), help="which plots")
    options = parser.parse_args(argv)
    for name in options.plots:
        function, file_name = PLOTS[name]
        function(options.run, os.path.join(options.out, file_name))
        print(f"wrote {os.path.join(options.out, file_name)}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RecordError, KeyError) as error:
        print(f"datasheet plots: {error}", file=sys.stderr)
        sys.exit(1)

import argparse
import csv
import math
import re
import sys
from pathlib import Path

import numpy as np

from . import blocks, model, ngspice, spectrum
from .correction import FLASH_COLUMNS, STAGE_COLUMNS, align
from .records import RecordError, read_record, value_at

DECK = ngspice.ROOT / "benches" / "agreement.sp"
LOGIC = "$ROOT/circuits/correction_cosim.spice"
PERIOD = 40e-9
SAMPLES = 64
CYCLES = 31
AMPLITUDE = model.VR * 10 ** (-0.5 / 20)  # V peak, differential, -0.5 dBFS
PHASE = 30.0  # deg at time zero
# the wake window ends near 600 ns; the first sample counted is the one after 700 ns
FIRST = 700e-9
LAST = FIRST + (SAMPLES - 0.5) * PERIOD
HELD_READ = PERIOD / 2 - 0.5e-9  # the held value is read this long after each instant


def frequency():
    return CYCLES / SAMPLES / PERIOD


def tone(instants):
    """The bench's differential sine and its slope at the given instants (s)."""
    angle = 2 * np.pi * frequency() * np.asarray(instants) + math.radians(PHASE)
    return AMPLITUDE * np.sin(angle), AMPLITUDE * 2 * np.pi * frequency() * np.cos(angle)


def localised(text, folder, logic):
    """The deck with the correction subcircuit copied into the run folder.

    d_cosim takes the path in sim_args as it stands, and ngspice lowers its case, so each
    file that it names is linked into the folder and named from there.
    """
    source = Path(logic.replace("$ROOT", str(ngspice.ROOT)))
    try:
        body = source.read_text()
    except OSError as error:
        raise ngspice.SimulationError(f"cannot read the correction subcircuit: {error}") from None
    body = body.replace("$ROOT", str(ngspice.ROOT))

    def link(match):
        target = Path(match.group(2))
        if not target.exists():
            raise ngspice.SimulationError(f"{source} names {target}, which is not built")
        place = folder / f"cosim_{target.name}"
        place.unlink(missing_ok=True)
        place.symlink_to(target)
        return f'{match.group(1)}./{place.name}"'

    body = re.sub(r'(sim_args\s*=\s*\[\s*")([^"]+)"', link, body)
    (folder / "correction.spice").write_text(body)
    if LOGIC not in text:
        raise ngspice.SimulationError(f"{DECK} does not include {LOGIC}")
    return text.replace(LOGIC, "correction.spice")


def transistor_codes(corner, logic):
    """Run the whole converter and form its codes from the stage bits with the correction."""
    text = ngspice.deck(DECK, corner.header, corner.netlist,
                        {"amplitude": f"{AMPLITUDE:.7f}", "frequency": f"{frequency():.6f}", "phase": PHASE})
    ngspice.run(localised(text, corner.folder, logic), corner.folder, "agreement")
    record = read_record(corner.folder / "agreement.txt", ["sum1"] + STAGE_COLUMNS + FLASH_COLUMNS + ["held"])
    conversions = align(record, corner.supply, PERIOD, FIRST, LAST)
    if len(conversions) != SAMPLES:
        raise RecordError(f"{len(conversions)} samples in the record, {SAMPLES} expected")
    held = [value_at(record["time"], record["held"], conversion.sampled_at + HELD_READ) for conversion in conversions]
    return conversions, np.array(held)


def write_codes(path, conversions, values, result, held):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["sample", "instant_ns", "input_v", "transistor_code", "model_code",
                         "transistor_decisions", "model_decisions", "transistor_held_v", "model_held_v"])
        for index, conversion in enumerate(conversions):
            writer.writerow([index, f"{conversion.sampled_at * 1e9:.4f}", f"{values[index]:.6f}", conversion.code,
                             int(result.codes[index]), " ".join(f"{d:+d}" for d in conversion.decisions),
                             " ".join(f"{d:+d}" for d in result.decisions[index]),
                             f"{held[index]:.6f}", f"{result.held[index]:.6f}"])


def main(argv=None):
    parser = argparse.ArgumentParser(description="model without noise against the whole converter")
    parser.add_argument("--logic", default=LOGIC, help="file of the correction subcircuit")
    options = parser.parse_args(argv)
    corner = blocks.Corner.from_environment()

    conversions, held = transistor_codes(corner, options.logic)
    parameters = model.quiet(blocks.parameters(*blocks.block_runs(corner), corner))
    instants = np.array([conversion.sampled_at for conversion in conversions])
    values, slopes = tone(instants)
    result = model.convert(parameters, values, slopes, noise=False)

    codes = np.array([conversion.code for conversion in conversions])
    transistor = spectrum.sndr_db(codes, CYCLES)
    predicted = spectrum.sndr_db(result.codes, CYCLES)
    write_codes(corner.folder / "agreement_codes.csv", conversions, values, result, held)
    print(f"sndr_transistor_db = {transistor:.3f}")
    print(f"sndr_model_db = {predicted:.3f}")
    print(f"sndr_difference_db = {abs(transistor - predicted):.3f}")
    print(f"codes_differ = {int(np.sum(codes != result.codes))}")
    print(f"largest_code_difference = {int(np.max(np.abs(codes - result.codes)))}")
    print(f"held_difference_rms_mv = {np.sqrt(np.mean((result.held - held) ** 2)) * 1e3:.4f}")
    print(f"first_instant_ns = {instants[0] * 1e9:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngspice.SimulationError, RecordError, ValueError, OSError) as error:
        print(f"agreement bench: {error}", file=sys.stderr)
        sys.exit(1)

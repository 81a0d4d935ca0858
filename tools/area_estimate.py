"""Estimate of the macro's area: drawn cells as signed off, the rest from their schematics.

A cell that is not drawn yet is counted as the sum of its devices' drawn areas (MOS
channel with its two contacted diffusions, cap_cmim and rppd bodies, kit cells by their
Liberty area) times PACKING, and the macro as the sum of its cells times WIRING. Both
factors are assumptions, so the result is an estimate and is printed as one.
"""

import argparse
import json
import os
import re
import sys

PACKING = 2.0  # undrawn cell area over the sum of its device areas
WIRING = 1.3  # macro area over the sum of its cells
DIFFUSION_UM = 0.31  # contacted source or drain length beside the gate
LIBERTY = "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"

# CELLS OF THE MACRO
# (cell, count) of one converter, the logic aside
# the six stages as the drawn stage; the S/H and the flash from their leaf cells
MACRO = [("stage", 6), ("ota", 1), ("mdac_caps", 1), ("tgate", 2), ("tgate_sh", 2), ("nswitch", 2),
         ("comparator", 3), ("register", 3), ("clockgen", 1),
         ("bias", 1), ("vcmi_gen", 1), ("ladder", 1), ("dunpac_decoupling", 1)]

SIZE = re.compile(r"\b(w|l)\s*=\s*([0-9.]+)(u|n)?", re.IGNORECASE)


class EstimateError(ValueError):
    """A report or netlist that the estimate cannot read."""


def liberty_areas(path):
    """{cell: area um2} of a Liberty file."""
    try:
        text = open(path).read()
    except OSError as error:
        raise EstimateError(f"cannot read {path}: {error}") from error
    areas = {}
    for match in re.finditer(r"cell\s*\(\s*\"?(\w+)\"?\s*\)\s*\{[^{}]*?area\s*:\s*([0-9.]+)", text):
        areas[match.group(1)] = float(match.group(2))
    if not areas:
        raise EstimateError(f"{path} has no cell areas")
    return areas


def micrometres(value, unit):
    return float(value) * (1e-3 if unit and unit.lower() == "n" else 1.0)


def device_area(line, kit_cells):
    """Drawn area of one instance line of a schematic, um2, or None for a subcircuit of our own."""
    words = line.split()
    model = next((word for word in words[1:] if not re.match(r"^\w+=", word) and "=" not in word
                  and (word.startswith("sg13") or word in ("cap_cmim", "rppd"))), None)
    if model is None:
        return None
    sizes = {key.lower(): micrometres(value, unit) for key, value, unit in SIZE.findall(line)}
    if model in kit_cells:
        return kit_cells[model]
    if model not in ("cap_cmim", "rppd", "sg13_lv_nmos", "sg13_lv_pmos"):
        raise EstimateError(f"no area rule for {model}: {line.strip()}")
    if "w" not in sizes or "l" not in sizes:
        raise EstimateError(f"{model} without w and l: {line.strip()}")
    if model.startswith("sg13_lv"):
        return sizes["w"] * (sizes["l"] + 2 * DIFFUSION_UM)
    return sizes["w"] * sizes["l"]


def subcircuits(path):
    """{name: [instance lines]} of a SPICE file, continuation lines joined."""
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise EstimateError(f"cannot read {path}: {error}") from error
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    found, current = {}, None
    for line in joined:
        lower = line.strip().lower()
        if lower.startswith(".subckt"):
            current = line.split()[1]
            found[current] = []
        elif lower.startswith(".ends"):
            current = None
        elif current and lower[:1] == "x":
            found[current].append(line)
    return found


def schematic_area(name, netlists, kit_cells):
    """Sum of the device areas of a subcircuit, its own subcircuits counted through."""
    total = 0.0
    for line in netlists[name]:
        area = device_area(line, kit_cells)
        if area is None:
            child = next((word for word in reversed(line.split()) if word in netlists), None)
            if child is None:
                raise EstimateError(f"{name}: cannot place {line.strip()}")
            area = schematic_area(child, netlists, kit_cells)
        total += area
    return total


def drawn_area(run_root, cell):
    """Area of a drawn cell from its own sign-off report."""
    path = os.path.join(run_root, cell, "report.json")
    try:
        report = json.load(open(path))
        return float(report["checks"]["lvs"]["figures"][f"{cell}.area_um2"]["value"])
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise EstimateError(f"no area of {cell} in {path}: {error}") from error


def estimate(run_root, drawn, netlists, kit_cells, logic_um2):
    rows = []
    for cell, count in MACRO:
        if cell in drawn:
            area, source = drawn_area(run_root, cell), "drawn, extracted layout"
        else:
            area, source = PACKING * schematic_area(cell, netlists, kit_cells), "schematic devices, estimate"
        rows.append((cell, count, area, source))
    cells = sum(count * area for _, count, area, _ in rows) + logic_um2
    return rows, cells, WIRING * cells


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", default="build/signoff", help="folder of the cells' sign-off runs")
    parser.add_argument("--drawn", nargs="+", default=["nswitch", "tgate", "tgate_sh", "mdac_caps", "comparator", "ota",
                                                        "stage_decoder", "stage"])
    parser.add_argument("--logic-um2", type=float, required=True, help="routed area of the logic, um2")
    parser.add_argument("--pdk", default=os.environ.get("PDK_ROOT", "/opt/pdk") + "/ihp-sg13g2")
    options = parser.parse_args(argv)

    netlists = {}
    for path in sorted(os.listdir("cells")):
        if path.endswith(".spice"):
            netlists.update(subcircuits(os.path.join("cells", path)))
    netlists.update(subcircuits("circuits/dunpac.spice"))
    netlists["dunpac_decoupling"] = [line for line in netlists["dunpac"] if "cap_cmim" in line]
    kit_cells = liberty_areas(os.path.join(options.pdk, LIBERTY))

    rows, cells, macro = estimate(options.runs, set(options.drawn), netlists, kit_cells, options.logic_um2)
    print("| Cell | Count | Area each, um2 | Source |")
    print("|---|---|---|---|")
    for cell, count, area, source in rows:
        print(f"| {cell} | {count} | {area:.0f} | {source} |")
    print(f"| correction logic | 1 | {options.logic_um2:.0f} | routed core of the flow |")
    print(f"cells_um2 = {cells:.0f}")
    print(f"macro_estimate_um2 = {macro:.0f}  (estimate: cells times {WIRING} for wiring)")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except EstimateError as error:
        print(f"area estimate: {error}", file=sys.stderr)
        sys.exit(1)

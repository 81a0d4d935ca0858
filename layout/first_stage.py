import argparse
import os
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from parts import Kit, Mos, hwire, label, rect, via, vwire  # noqa: E402


def substrate_tie(cell, kit, x, y):
    """ptap1 at (x, y); returns its M1 rectangle."""
    tie = kit.device("ptap1", w="0.78u", l="0.78u")
    cell.add(gdstk.Reference(tie, (x, y)))
    return (x + 0.14, y + 0.09, x + 0.64, y + 0.69)


def well_tie(cell, kit, x, y):
    """ntap1 at (x, y), 1 um wide for NBL.a; returns its M1 rectangle."""
    tie = kit.device("ntap1", w="1u", l="0.78u")
    cell.add(gdstk.Reference(tie, (x, y)))
    return (x + 0.08, y + 0.09, x + 0.92, y + 0.69)


# NSWITCH
def nswitch(kit):
    cell = gdstk.Cell("nswitch")
    device = Mos(cell, kit, "nmos", 4, 0.13, 2, 0, 0)
    gate = device.gate_bar(cell, "top")
    source = device.strap(cell, [0, 2], "bottom")
    drain = device.drain_via(cell, 1)
    tie = substrate_tie(cell, kit, device.left - 1.4, 0.6)

    label(cell, "metal1", "en", (gate[0] + gate[2]) / 2, (gate[1] + gate[3]) / 2)
    label(cell, "metal1", "b", (source[0] + source[2]) / 2, (source[1] + source[3]) / 2)
    label(cell, "metal2", "a", (drain[0] + drain[2]) / 2, (drain[1] + drain[3]) / 2)
    label(cell, "metal1", "vss", (tie[0] + tie[2]) / 2, (tie[1] + tie[3]) / 2)
    return cell


# TGATE
def tgate(kit):
    cell = gdstk.Cell("tgate")
    nmos = Mos(cell, kit, "nmos", 12, 0.3, 2, 0, 0)
    pmos = Mos(cell, kit, "pmos", 18, 0.3, 2, nmos.right + 1.4, 0)

    # the outer strips are b, the shared middle strip a, as in the schematic's as and ad
    nsource = nmos.strap(cell, [0, 2], "bottom")
    psource = pmos.strap(cell, [0, 2], "bottom")
    rect(cell, "metal1", nsource[0], nsource[1], psource[2], nsource[3])
    ndrain = nmos.drain_via(cell, 1)
    pdrain = pmos.drain_via(cell, 1)
    hwire(cell, "metal2", ndrain[0], pdrain[2], nmos.width / 2, 0.4)
    ngate = nmos.gate_bar(cell, "top")
    pgate = pmos.gate_bar(cell, "top")

    # TIES
    ptap = substrate_tie(cell, kit, nmos.left - 1.4, nmos.width / 2 - 0.39)
    ntap = well_tie(cell, kit, pmos.right + 0.8, pmos.width / 2 - 0.39)
    rect(cell, "nwell", pmos.left - 0.31, -0.31, ntap[2] + 0.4, pmos.top + 0.31)

    centre = lambda box: ((box[0] + box[2]) / 2, (box[1] + box[3]) / 2)
    label(cell, "metal1", "b", nsource[2] + 0.5, centre(nsource)[1])
    label(cell, "metal2", "a", *centre(ndrain))
    label(cell, "metal1", "en", *centre(ngate))
    label(cell, "metal1", "enb", *centre(pgate))
    label(cell, "metal1", "vss", *centre(ptap))
    label(cell, "metal1", "vdd", *centre(ntap))
    return cell


# MDAC_CAPS
# One row of eight units in the order csp cfp cfn csn csn cfn cfp csp, so every pair is
# mirrored about the centre of the row and shares its centroid. Linear gradients along the
# row cancel in each capacitor and so in the Cs/Cf ratio of each side. A ring of shorted
# dummy units gives every active unit the same neighbours.
UNIT = 8.165       # um, 100 fF of cap_cmim at 1.5 fF/um2
GAP = 1.8          # MIM to MIM along the row
MIDDLE = 4.08      # on grid, near UNIT / 2
CLEAR = 1.34       # MIM edge to a top-plate bus: 1.64 from the top plate inside it (TM1.b)
ABOVE = 4.32       # MIM to MIM above the row: the topp bus, 1.64 from both top plates
BELOW = 6.3        # MIM to MIM below: the topn bus and the four bottom-plate tracks
ORDER = ["csp", "cfp", "cfn", "csn", "csn", "cfn", "cfp", "csp"]
TRACK = {"csn": -3.4, "cfn": -4.0, "cfp": -4.6, "csp": -5.2}


def cap_unit(cell, kit, x, y):
    cell.add(gdstk.Reference(kit.device("cmim", w=f"{UNIT}u", l=f"{UNIT}u"), (x, y)))


def short_dummy(cell, x, y, side):
    """Top plate to bottom plate through a TopVia1 on an M5 tab off the outer side."""
    middle = MIDDLE
    if side in ("up", "down"):
        sign = 1 if side == "up" else -1
        edge = y + (UNIT if side == "up" else 0)
        rect(cell, "metal5", x + middle - 0.82, edge + sign * 0.6, x + middle + 0.82, edge + sign * 1.9)
        rect(cell, "topmetal1", x + middle - 0.82, edge - sign * 0.5, x + middle + 0.82, edge + sign * 1.9)
        centre = (x + middle, edge + sign * 1.25)
    else:
        sign = 1 if side == "right" else -1
        edge = x + (UNIT if side == "right" else 0)
        rect(cell, "metal5", edge + sign * 0.6, y + middle - 0.82, edge + sign * 1.9, y + middle + 0.82)
        rect(cell, "topmetal1", edge - sign * 0.5, y + middle - 0.82, edge + sign * 1.9, y + middle + 0.82)
        centre = (edge + sign * 1.25, y + middle)
    rect(cell, "topvia1", centre[0] - 0.21, centre[1] - 0.21, centre[0] + 0.21, centre[1] + 0.21)


def mdac_caps(kit):
    cell = gdstk.Cell("mdac_caps")
    pitch = UNIT + GAP
    columns = len(ORDER) + 2
    upper = UNIT + ABOVE
    lower = -BELOW - UNIT

    # DUMMY RING
    for column in range(columns):
        x = column * pitch
        for y, side in ((upper, "up"), (lower, "down")):
            cap_unit(cell, kit, x, y)
            short_dummy(cell, x, y, side)
    for column, side in ((0, "left"), (columns - 1, "right")):
        cap_unit(cell, kit, column * pitch, 0)
        short_dummy(cell, column * pitch, 0, side)

    # ACTIVE ROW
    # Each top plate leaves through a TM1 stub in the middle of the unit, topp upwards and
    # topn downwards. Each bottom plate leaves through an M5 tab at the left of the unit,
    # down to its own track on M3, clear of the topn bus.
    ends = {}
    for index, net in enumerate(ORDER):
        x = (index + 1) * pitch
        cap_unit(cell, kit, x, 0)
        top = "topp" if net in ("csp", "cfp") else "topn"
        centre = x + MIDDLE
        if top == "topp":
            rect(cell, "topmetal1", centre - 0.82, UNIT - 0.5, centre + 0.82, UNIT + CLEAR + 1.64)
        else:
            rect(cell, "topmetal1", centre - 0.82, -CLEAR - 1.64, centre + 0.82, 0.5)
        tab = x + 0.6
        rect(cell, "metal5", tab - 0.3, -0.6, tab + 0.3, TRACK[net])
        via(cell, tab, TRACK[net], "metal3", "metal5")
        ends.setdefault(net, []).append(tab)

    # TOP-PLATE BUSES
    # Both buses span the whole active row, so every unit of a side sees the same length of
    # bus over its plate edge and every bottom-plate tab crosses the topn bus once.
    first, last = pitch, len(ORDER) * pitch + UNIT
    topp = rect(cell, "topmetal1", first, UNIT + CLEAR, last, UNIT + CLEAR + 1.64)
    topn = rect(cell, "topmetal1", first, -CLEAR - 1.64, last, -CLEAR)

    # BOTTOM-PLATE TRACKS
    for net, (left, right) in ends.items():
        hwire(cell, "metal3", left - 0.145, right + 0.145, TRACK[net], 0.29)
        label(cell, "metal3", net, left + 1.5, TRACK[net])
    label(cell, "topmetal1", "topp", (topp[0] + topp[2]) / 2, (topp[1] + topp[3]) / 2)
    label(cell, "topmetal1", "topn", (topn[0] + topn[2]) / 2, (topn[1] + topn[3]) / 2)
    return cell


CELLS = {"nswitch": nswitch, "tgate": tgate, "mdac_caps": mdac_caps}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/gds")
    parser.add_argument("cells", nargs="*", default=list(CELLS))
    arguments = parser.parse_args()
    os.makedirs(arguments.out, exist_ok=True)
    work = os.path.join(arguments.out, "pcells")
    os.makedirs(work, exist_ok=True)
    kit = Kit(os.path.abspath(work))
    for name in arguments.cells:
        top = CELLS[name](kit)
        library = gdstk.Library(name)
        library.add(top, *top.dependencies(True))
        library.write_gds(os.path.join(arguments.out, name + ".gds"))
        print(f"{name}: {top.bounding_box()}")


if __name__ == "__main__":
    main()

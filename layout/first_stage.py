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


CELLS = {"nswitch": nswitch, "tgate": tgate}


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

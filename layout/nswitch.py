import gdstk

from parts import Mos, label, substrate_tie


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

import gdstk

from parts import hwire, label, rect, via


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

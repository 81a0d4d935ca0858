import gdstk

from parts import hwire, label, rect, via


# Each side is one half of the row, p on the left and n on the right, in the order
# csp cfp cfp csp | csn cfn cfn csn, so Cs and Cf of a side share a centroid and a linear
# gradient cancels in the ratio. The halves are mirror images about the centre dummy
# column. Every top plate leaves downwards to its side's bus and every bottom plate
# upwards to its side's tracks, so no wire of one side crosses the other side, and the
# top-plate stubs cross no bottom-plate wire. A dummy column at each end and in the
# middle, and a dummy row above, all tied to vss, give every unit the same neighbours.
UNIT = 8.165       # um, 100 fF of cap_cmim at 1.5 fF/um2
GAP = 1.8          # MIM to MIM along the row
PITCH = UNIT + GAP
MIDDLE = 4.08      # on grid, near UNIT / 2
CLEAR = 1.34       # MIM edge to a top-plate bus: 1.64 from the top plate inside it (TM1.b)
ABOVE = 3.3        # MIM to MIM above the row: the bottom-plate tracks
COLUMNS = ["dummy", "csp", "cfp", "cfp", "csp", "dummy", "csn", "cfn", "cfn", "csn", "dummy"]
# a tab at the left of a unit, or at its right, mirrored within each half
TAB_LEFT = {1: True, 2: True, 3: False, 4: False, 6: True, 7: True, 8: False, 9: False}
TRACK = {"cfp": UNIT + 1.5, "csp": UNIT + 2.1, "cfn": UNIT + 1.5, "csn": UNIT + 2.1}


def column_x(column):
    """Lower left x of a column's unit; the centre column is centred on x = 0."""
    return (column - len(COLUMNS) // 2) * PITCH - MIDDLE


def tab_x(column):
    """x of the bottom-plate tab of an active column."""
    return column_x(column) + (0.6 if TAB_LEFT[column] else UNIT - 0.6)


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
    upper = UNIT + ABOVE

    # DUMMIES
    # The upper row and the three dummy columns are one net on M5: bridges across every
    # gap of the upper row, and from each dummy column up to the unit above it.
    for column in range(len(COLUMNS)):
        x = column_x(column)
        cap_unit(cell, kit, x, upper)
        short_dummy(cell, x, upper, "up")
        if column + 1 < len(COLUMNS):
            rect(cell, "metal5", x + UNIT + 0.5, upper + MIDDLE - 1.0, x + PITCH + 0.1, upper + MIDDLE + 1.0)
    for column, side in ((0, "left"), (5, "down"), (10, "right")):
        x = column_x(column)
        cap_unit(cell, kit, x, 0)
        short_dummy(cell, x, 0, side)
        bridge = rect(cell, "metal5", x + MIDDLE - 0.82, UNIT + 0.5, x + MIDDLE + 0.82, upper - 0.5)
    label(cell, "metal5", "vss", (bridge[0] + bridge[2]) / 2, (bridge[1] + bridge[3]) / 2)

    # ACTIVE ROW
    ends = {}
    for column, net in enumerate(COLUMNS):
        if net == "dummy":
            continue
        x = column_x(column)
        cap_unit(cell, kit, x, 0)
        centre = x + MIDDLE
        rect(cell, "topmetal1", centre - 0.82, -CLEAR - 1.64, centre + 0.82, 0.5)
        tab = tab_x(column)
        rect(cell, "metal5", tab - 0.3, UNIT + 0.5, tab + 0.3, TRACK[net])
        via(cell, tab, TRACK[net], "metal3", "metal5")
        ends.setdefault(net, []).append(tab)

    # TOP-PLATE BUSES
    # Each bus spans its whole half, so every unit of a side sees the same bus.
    for net, first, last in (("topp", 1, 4), ("topn", 6, 9)):
        bus = rect(cell, "topmetal1", column_x(first), -CLEAR - 1.64, column_x(last) + UNIT, -CLEAR)
        label(cell, "topmetal1", net, (bus[0] + bus[2]) / 2, (bus[1] + bus[3]) / 2)

    # BOTTOM-PLATE TRACKS
    for net, xs in ends.items():
        hwire(cell, "metal3", min(xs) - 0.145, max(xs) + 0.145, TRACK[net], 0.29)
        label(cell, "metal3", net, (min(xs) + max(xs)) / 2, TRACK[net])
    return cell

import gdstk

from parts import Mos, hwire, label, rect, substrate_tie, via, well_tie


def tgate_sh(kit):
    cell = gdstk.Cell("tgate_sh")
    nmos = Mos(cell, kit, "nmos", 48, 0.3, 8, 0, 0)
    pmos = Mos(cell, kit, "pmos", 64, 0.3, 8, nmos.right + 1.4, 0)
    inputs = [1, 3, 5, 7]
    outputs = [0, 2, 4, 6, 8]

    # OUTPUT SIDE
    nsource = nmos.strap(cell, outputs, "bottom")
    psource = pmos.strap(cell, outputs, "bottom")
    rect(cell, "metal1", nsource[0], nsource[1], psource[2], nsource[3])

    # INPUT SIDE
    columns = [nmos.drain_via(cell, index) for index in inputs]
    columns += [pmos.drain_via(cell, index) for index in inputs]
    middle = nmos.width / 2
    bus = hwire(cell, "metal2", columns[0][0], columns[-1][2], middle, 0.6)
    for column in columns:
        rect(cell, "metal2", *column)

    ngate = nmos.gate_bar(cell, "top")
    pgate = pmos.gate_bar(cell, "top")

    # TIES
    # The pmos well sits on the input side, not on vdd, so its tie is wired to the input bus.
    ptap = substrate_tie(cell, kit, nmos.left - 1.4, middle - 0.39)
    ntap = well_tie(cell, kit, pmos.right + 0.8, middle - 0.39)
    tie_x = (ntap[0] + ntap[2]) / 2
    via(cell, tie_x, middle, "metal1", "metal2", columns=2)
    hwire(cell, "metal2", bus[2] - 0.1, tie_x + 0.25, middle, 0.6)
    rect(cell, "nwell", pmos.left - 0.31, -0.31, ntap[2] + 0.4, pmos.top + 0.31)

    centre = lambda box: ((box[0] + box[2]) / 2, (box[1] + box[3]) / 2)
    label(cell, "metal1", "b", nsource[2] + 0.5, centre(nsource)[1])
    label(cell, "metal2", "a", (columns[3][2] + columns[4][0]) / 2, middle)
    label(cell, "metal1", "en", *centre(ngate))
    label(cell, "metal1", "enb", *centre(pgate))
    label(cell, "metal1", "vss", *centre(ptap))
    return cell

import gdstk

from parts import Mos, hwire, label, rect, substrate_tie, well_tie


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

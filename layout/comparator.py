import gdstk

from parts import Mos, hwire, label, rect, riser, track, via, vwire, substrate_tie, well_tie


# Rows from the bottom: tail, input row, latch nmos, latch and reset pmos, SR-latch pmos,
# SR-latch nmos. Between the rows run horizontal M3 tracks, reached by M2 risers at hand-picked
# x. The left branch (inp, refn, drainl, latchl, above) and the right branch are mirror images
# about x = 0, but for the pair drains, whose tracks are reached at different x.
INPUTS = ["inn", "refp", "inp", "refn", "refn", "inp", "refp", "inn"]
Y_INPUT = 3.7
Y_LATCH = 9.9
Y_PMOS = 15.2
Y_SR_PMOS = 17.7   # 0.4 above the latch pmos: their pSD may not come closer than 0.31
Y_SR_NMOS = 22.3
TRACKS = {
    "inp": 6.1, "inn": 6.7, "refp": 7.3, "refn": 7.9, "low": 8.9, "high": 9.5,
    "latchl": 11.9, "clk": 12.9, "latchr": 13.9,
    "latchl_sr": 19.5, "latchr_sr": 20.1, "above": 20.7, "below": 21.3,
}
EDGE = 12.0        # vss columns
CLOCK = -13.0      # clk column


def comparator(kit):
    cell = gdstk.Cell("comparator")
    spans = {}

    def tap(net, x):
        spans.setdefault(net, []).append(x)

    # TAIL AND SUBSTRATE
    tail = Mos(cell, kit, "nmos", 5, 0.13, 2, -0.66, 0)
    rail = tail.strap(cell, [0, 2], "bottom")
    rect(cell, "metal1", -EDGE - 0.2, rail[1], EDGE + 0.2, rail[3])
    vss_low = (rail[1] + rail[3]) / 2
    for x in (-9, -3, 3, 9):
        tie = substrate_tie(cell, kit, x - 0.39, -1.6)
        rect(cell, "metal1", tie[0], tie[3] - 0.1, tie[2], rail[1] + 0.1)
    clock = tail.gate_bar(cell, "top")
    rect(cell, "metal1", CLOCK - 0.2, clock[1], clock[2], clock[3])
    riser(cell, CLOCK, tail.gate_y("top"), TRACKS["clk"])
    tap("clk", CLOCK)
    tail.drain_via(cell, 1)

    # INPUT ROW
    # Signal pair (inp, inn) and threshold pair (refn, refp) as one eight-finger device, each
    # finger on its own gate net, in the order B D A C C A D B. Every pair has its centroid on
    # the centre line and one finger in each orientation, and neighbouring fingers of one
    # branch share a drain: the inner two are drainl, the outer two drainr. A dummy finger
    # tied to vss closes each end.
    row = Mos(cell, kit, "nmos", 12, 0.8, 8, -4.87, Y_INPUT)
    for index, net in enumerate(INPUTS):
        gate = row.gate_pad(cell, index, "top")
        x = (gate[0] + gate[2]) / 2
        riser(cell, x, row.gate_y("top"), TRACKS[net])
        tap(net, x)
    bar = row.strap(cell, [0, 2, 4, 6, 8], "bottom")
    for index in (1, 3, 5, 7):
        drain = row.drain_via(cell, index)
        x = row.centre(index)
        level = "low" if index in (3, 7) else "high"
        vwire(cell, "metal2", x, (drain[1] + drain[3]) / 2, TRACKS[level])
        via(cell, x, TRACKS[level], "metal2", "metal3")
    riser(cell, 0, (bar[1] + bar[3]) / 2, 1.25, "metal2")

    # PAIR DRAINS
    # The two drain nets must carry the same wiring, or the faster branch wins (a first cut
    # had 25 mV of offset from this). They swap tracks at the centre line, drainl low on the
    # left and high on the right, so each net has the mirror image of the other's
    # neighbours. The gate tracks are ordered so that the gate risers beside each drain
    # riser add up to the same length on both branches.
    reach = 4.4
    low, high = TRACKS["low"], TRACKS["high"]
    track(cell, low, -reach, -0.55)
    via(cell, -0.55, low, "metal3", "metal4")
    vwire(cell, "metal4", -0.55, low, high)
    hwire(cell, "metal4", -0.65, 0.65, high)
    via(cell, 0.55, high, "metal3", "metal4")
    track(cell, high, 0.55, reach)
    track(cell, high, -reach, 0)
    vwire(cell, "metal2", 0, low, high, 0.29)
    via(cell, 0, high, "metal2", "metal3")
    via(cell, 0, low, "metal2", "metal3")
    track(cell, low, 0, reach)
    for side in (-1, 1):
        dummy = Mos(cell, kit, "nmos", 1.5, 0.8, 1, side * 5.47, Y_INPUT, mirror=side < 0)
        gate = dummy.gate_bar(cell, "top")
        strap = dummy.strap(cell, [0, 1], "bottom")
        outer = dummy.right + 0.19 if side > 0 else dummy.left - 0.45
        rect(cell, "metal1", outer, strap[1], outer + 0.26, gate[3])
        rect(cell, "metal1", min(outer, strap[0]), strap[1], max(outer + 0.26, strap[2]), strap[3])
        rect(cell, "metal1", min(outer, gate[0]), gate[1], max(outer + 0.26, gate[2]), gate[3])
        x = outer + 0.13
        riser(cell, x, (strap[1] + strap[3]) / 2, vss_low, "metal2")
        via(cell, x, vss_low, "metal1", "metal2")

    # LATCH
    # Cross-coupled pairs placed as mirror images about the centre line. Each nmos drain rises
    # on one M2 line to its pmos drain, and each nmos gate on one line to its pmos gate.
    for side in (-1, 1):
        left = side < 0
        near, far = ("latchl", "latchr") if left else ("latchr", "latchl")
        pair = TRACKS["low"]
        nmos = Mos(cell, kit, "nmos", 2, 0.2, 2, side * 2.33, Y_LATCH, mirror=not left)
        strap = nmos.strap(cell, [0, 2], "bottom")
        riser(cell, side * 2.18, (strap[1] + strap[3]) / 2, pair)
        ndrain = nmos.drain_via(cell, 1)
        ngate = nmos.gate_bar(cell, "top")
        rect(cell, "metal1", side * 2.845, ngate[1], ngate[2] if left else ngate[0], ngate[3])

        pmos = Mos(cell, kit, "pmos", 1.5, 0.13, 1, side * 2.26, Y_PMOS, mirror=not left)
        pmos.strap(cell, [0], "top")
        pdrain = pmos.drain_via(cell, 1)
        pgate = pmos.gate_bar(cell, "bottom")
        rect(cell, "metal1", side * 2.845, pgate[1], pgate[2] if left else pgate[0], pgate[3])
        vwire(cell, "metal2", side * 1.6, (ndrain[1] + ndrain[3]) / 2, (pdrain[1] + pdrain[3]) / 2)
        via(cell, side * 1.6, TRACKS[near], "metal2", "metal3")
        tap(near, side * 1.6)
        riser(cell, side * 2.7, nmos.gate_y("top"), pmos.gate_y("bottom"), "metal2")
        via(cell, side * 2.7, pmos.gate_y("bottom"), "metal1", "metal2")
        via(cell, side * 2.7, TRACKS[far], "metal2", "metal3")
        tap(far, side * 2.7)

        # reset of the latch node, drain joined to the latch pmos drain on M2
        reset = Mos(cell, kit, "pmos", 0.5, 0.13, 1, side * 0.19, Y_PMOS, mirror=left)
        reset.strap(cell, [0], "top", reach=1.46)
        rdrain = reset.drain_via(cell, 1)
        hwire(cell, "metal2", side * 1.6, reset.centre(1), (rdrain[1] + rdrain[3]) / 2)
        reset.gate_bar(cell, "bottom")
        x = (reset.gates[0][0] + reset.gates[0][1]) / 2
        riser(cell, x, reset.gate_y("bottom"), TRACKS["clk"])
        tap("clk", x)

        # reset of the pair drain
        resetd = Mos(cell, kit, "pmos", 0.5, 0.13, 1, side * 5.06, Y_PMOS, mirror=not left)
        resetd.strap(cell, [0], "top", reach=1.46)
        ddrain = resetd.drain_via(cell, 1)
        vwire(cell, "metal2", side * 4.4, (ddrain[1] + ddrain[3]) / 2, pair)
        via(cell, side * 4.4, pair, "metal2", "metal3")
        dgate = resetd.gate_bar(cell, "bottom")
        rect(cell, "metal1", side * 5.445, dgate[1], dgate[2] if left else dgate[0], dgate[3])
        riser(cell, side * 5.3, resetd.gate_y("bottom"), TRACKS["clk"])
        tap("clk", side * 5.3)

        # latch node up to the SR latch
        vwire(cell, "metal2", side * 6.0, TRACKS[near], TRACKS[near + "_sr"])
        via(cell, side * 6.0, TRACKS[near], "metal2", "metal3")
        via(cell, side * 6.0, TRACKS[near + "_sr"], "metal2", "metal3")
        tap(near, side * 6.0)
        tap(near + "_sr", side * 6.0)

    # SR LATCH
    # The above half on the left and the below half on the right, mirror images again.
    for side in (-1, 1):
        left = side < 0
        near, out, other = ("latchl", "above", "below") if left else ("latchr", "below", "above")
        top = Mos(cell, kit, "pmos", 1, 0.13, 1, side * 3.4, Y_SR_PMOS, mirror=not left)
        top.strap(cell, [0], "bottom", reach=0.66)
        stack_top = top.drain_via(cell, 1)
        top.gate_bar(cell, "top")
        x = (top.gates[0][0] + top.gates[0][1]) / 2
        riser(cell, x, top.gate_y("top"), TRACKS[other])
        tap(other, x)

        inner = Mos(cell, kit, "pmos", 1, 0.2, 1, side * 2.2, Y_SR_PMOS, mirror=not left)
        # the short pmos leaves a pSD notch under 0.31 beside its partner, so one pSD covers both
        rect(cell, "psd", min(top.left, inner.left) - 0.18, Y_SR_PMOS - 0.3,
             max(top.right, inner.right) + 0.18, Y_SR_PMOS + 1.3)
        stack_inner = inner.drain_via(cell, 0, rows=2)
        hwire(cell, "metal2", top.centre(1), inner.centre(0), (stack_top[1] + stack_top[3]) / 2)
        inner.drain_via(cell, 1)
        igate = inner.gate_bar(cell, "top")
        rect(cell, "metal1", igate[0] if left else 0.755, igate[1], -0.755 if left else igate[2], igate[3])
        riser(cell, side * 0.9, inner.gate_y("top"), TRACKS[near + "_sr"])
        tap(near + "_sr", side * 0.9)
        vwire(cell, "metal2", side * 1.47, Y_SR_PMOS + 0.5, TRACKS[out])
        via(cell, side * 1.47, TRACKS[out], "metal2", "metal3")
        tap(out, side * 1.47)

        set_n = Mos(cell, kit, "nmos", 0.5, 0.13, 1, side * 2.13, Y_SR_NMOS, mirror=not left)
        set_n.strap(cell, [0], "top")
        sdrain = set_n.drain_via(cell, 1)
        sgate = set_n.gate_bar(cell, "bottom")
        rect(cell, "metal1", side * 3.745, sgate[1], sgate[2] if left else sgate[0], sgate[3])
        riser(cell, side * 3.6, set_n.gate_y("bottom"), TRACKS[near + "_sr"])
        tap(near + "_sr", side * 3.6)
        vwire(cell, "metal2", side * 1.47, (sdrain[1] + sdrain[3]) / 2, TRACKS[out])

        hold = Mos(cell, kit, "nmos", 0.5, 0.13, 1, side * 0.25, Y_SR_NMOS, mirror=left)
        hold.strap(cell, [0], "top")
        hdrain = hold.drain_via(cell, 1)
        hwire(cell, "metal2", side * 1.47, hold.centre(1), (hdrain[1] + hdrain[3]) / 2)
        hold.gate_bar(cell, "bottom")
        x = (hold.gates[0][0] + hold.gates[0][1]) / 2
        riser(cell, x, hold.gate_y("bottom"), TRACKS[other])
        tap(other, x)

    # SUPPLIES
    vdd = rect(cell, "metal1", -7.2, Y_PMOS + 1.7, 7.2, Y_PMOS + 1.96)
    for x in (-7.0, 6.0):
        well_tie(cell, kit, x, (vdd[1] + vdd[3]) / 2 - 0.39)
    rect(cell, "nwell", -7.4, Y_PMOS - 0.35, 7.4, Y_SR_PMOS + 1.31)
    # one pSD over the whole pmos row closes the gaps under 0.31 between the PCells' own
    rect(cell, "psd", -5.3, Y_PMOS - 0.3, 5.3, Y_PMOS + 1.8)
    top_rail = rect(cell, "metal1", -EDGE - 0.2, Y_SR_NMOS + 0.7, EDGE + 0.2, Y_SR_NMOS + 0.96)
    for x in (-9, -3, 3, 9):
        tie = substrate_tie(cell, kit, x - 0.39, top_rail[3] + 0.3)
        rect(cell, "metal1", tie[0], top_rail[3] - 0.1, tie[2], tie[1] + 0.1)
    for x in (-EDGE, EDGE):
        riser(cell, x, vss_low, (top_rail[1] + top_rail[3]) / 2, "metal2")
        via(cell, x, (top_rail[1] + top_rail[3]) / 2, "metal1", "metal2")

    # TRACKS AND PORTS
    for net, xs in spans.items():
        y = TRACKS[net]
        track(cell, y, min(xs), max(xs))
        if net in ("inp", "inn", "refp", "refn", "clk", "above", "below"):
            label(cell, "metal3", net, (min(xs) + max(xs)) / 2 + 0.3, y)
    label(cell, "metal1", "vdd", 0, (vdd[1] + vdd[3]) / 2)
    label(cell, "metal1", "vss", -6, vss_low)
    return cell

import gdstk

from parts import Mos, hwire, label, rect, riser, substrate_tie, top_via, track, via, vwire, well_tie


# The two halves are mirror images about x = 0: the p half (inp's drain firstp, outp) on the
# left and the n half on the right. Positions in a half are distances u from the centre line,
# placed at x = side * u. From the bottom: the vss rail, the NMOS row, the second-stage
# tracks, the PMOS current sources beside the input pair, the tail, a bundle of horizontal
# tracks, then the common-mode resistors with the Miller capacitors over them. The CMFB of
# each half lies outside its second stage, and the bias and replica above the tail.
OTA_NAMES = {-1: "p", 1: "n"}
PAIR = ["a", "b", "a", "b", "b", "a", "b", "a"]   # finger pairs of inp (a) and inn (b)
Y_PAIR = 11.2
Y_SOURCE = 9.75
Y_TAIL = 20.1
Y_SWITCH_N = 4.5
Y_SWITCH_P = 11.2
Y_RESISTOR = 26.2
Y_TOP = 25.9       # bias and replica PMOS
Y_TOP_N = 35.0     # bias and replica NMOS
LOAD_WIDTH = 11    # first-stage loads and load cascodes, two fingers each
Y_LOADGATE = LOAD_WIDTH / 2 + 0.35   # centre of the load gate bars
OTA_TRACKS = {
    "pd": 1.35, "firstcentre": 2.4, "cascp": 3.125, "phr": 2.3, "pha": 2.9, "rst": 3.5,
    "vcm": 7.1, "first": 7.2, "out": 8.0, "replica": 8.7, "ctrl": 9.4, "refreshbot": 10.0,
    "refreshtop": 10.6, "inn": 9.6, "inp": 10.2, "firstpbar": 12.45, "firstnbar": 14.95,
    "rstb": 15.3, "phab": 15.9, "phrb": 16.5,
}
# Bundle above the tail: every analog net that crosses the cell, at 0.6 um pitch. The
# clocks cross in a bundle of their own along the bottom edge, so that no clock runs
# beside loadgate, whose coupling to them upset the first-stage common mode.
BUNDLE = ["loadgate", "ctrl", "vbp", "cascbias", "replica", "vcm"]
Y_BUNDLE = {net: 18.55 + 0.6 * index for index, net in enumerate(BUNDLE)}
CLOCKS = ["rst", "rstb", "pha", "phab", "phr", "phrb"]
Y_CLOCKS = {net: -3.0 - 0.6 * index for index, net in enumerate(CLOCKS)}
# local tracks of the bias and replica block
LOCAL = {"ctrl": 29.2, "replica": 29.8, "cascbias": 30.4, "vbp": 31.0, "loadgate": 31.6}
U_FIRST = 7.2      # first-stage output risers, beside the input pair's well
U_LOADGATE = 1.0   # load gate spines through the input pair
U_CASCBIAS = 7.9   # cascode bias risers
U_CTRL = 8.25      # CMFB control spines
U_VDD = 8.75       # vdd riser from the side rail to the centre rail
U_EDGE = 44.92
SEGMENTS = 20      # 290 um of common-mode resistor as 20 series segments of 14.5 um
SEGMENT = 14.5
U_SEGMENT = 6.95   # inner edge of the first segment, under the first-stage riser
CONTROLS = {"rst": 26.52, "pha": 27.02, "phr": 27.52, "rstb": 28.02, "phab": 28.52, "phrb": 29.02}
U_VCM = 36.27
U_REPLICA = 36.87


def resistor_array(cell, kit, x0, y0, count, length, pitch, mirror=False):
    """Series rppd segments side by side, joined head to head. Returns the head centres
    (x, y_bottom, y_top) of every segment, first one at x0."""
    segment = kit.device("rppd", w="0.5u", l=f"{length}u", b=0)
    heads = []
    for k in range(count):
        x = x0 - k * pitch - 0.5 if mirror else x0 + k * pitch
        cell.add(gdstk.Reference(segment, (x, y0)))
        heads.append((x + 0.25, y0 - 0.28, y0 + length + 0.28))
    for k in range(count - 1):
        a, b = heads[k][0], heads[k + 1][0]
        y = heads[k][2] if k % 2 == 0 else heads[k][1]
        rect(cell, "metal1", min(a, b) - 0.23, y - 0.15, max(a, b) + 0.23, y + 0.15)
    # one pSD and EXTBlock over the whole array closes the gaps between the PCells' own
    xs = [h[0] for h in heads]
    for layer in ("psd", "extblock"):
        rect(cell, layer, min(xs) - 0.43, y0 - 0.61, max(xs) + 0.43, y0 + length + 0.61)
    return heads


def cap(cell, kit, x, y, size):
    """cap_cmim with its MIM's lower left corner at (x, y)."""
    cell.add(gdstk.Reference(kit.device("cmim", w=f"{size}u", l=f"{size}u"), (x, y)))


def ota(kit):
    cell = gdstk.Cell("ota")
    spans = {}

    def tap(track, x):
        spans.setdefault(track, []).append(x)

    # VSS RAIL
    rail = rect(cell, "metal1", -U_EDGE, -1.6, U_EDGE, -0.9)
    for u in (4.0, 11.0, 18.0, 25.0, 31.5, 37.5, 43.5):
        for x in (-u, u):
            tie = substrate_tie(cell, kit, x - 0.39, -2.5)
            rect(cell, "metal1", tie[0], tie[3] - 0.1, tie[2], rail[1] + 0.1)

    for side in (-1, 1):
        name = OTA_NAMES[side]
        left = side < 0

        def at(u):
            return side * u

        def corner(u, width):
            """Lower left x of a block that spans u to u + width in this half."""
            return u if side > 0 else -u - width

        # FIRST-STAGE LOADS
        # The loads and load cascodes of the two halves are mirror images, as is all their
        # wiring, so a gradient across the cell moves both outputs alike and firstp and
        # firstn carry the same wire capacitance.
        load = Mos(cell, kit, "nmos", LOAD_WIDTH, 0.3, 2, at(1.5), 0, mirror=left)
        load.strap(cell, [0, 2], "bottom", reach=0.95)
        load.gate_bar(cell, "top")
        casc = Mos(cell, kit, "nmos", LOAD_WIDTH, 0.3, 2, at(3.76), 0, mirror=left)
        casc.strap(cell, [0, 2], "bottom")
        cascgate = casc.gate_bar(cell, "top")
        load.drain_via(cell, 1)
        casc.drain_via(cell, 0)
        hwire(cell, "metal2", load.centre(1), casc.centre(0), 2.0, 0.29)
        drain = casc.drain_via(cell, 1)
        x = casc.centre(1)
        vwire(cell, "metal2", x, drain[1], OTA_TRACKS["first"])
        via(cell, x, OTA_TRACKS["first"], "metal2", "metal3")
        via(cell, x, OTA_TRACKS["firstcentre"], "metal2", "metal3")
        tap("first" + name, x)
        tap("firstcentre" + name, x)

        # SECOND STAGE
        # Drivers, cascodes and PMOS sources are mirrored pairs for the same reason, and
        # each half's 230 uA reaches its rail over the same length of wide metal, so the
        # outputs see no IR drop of their own. The cascode lies next to the load cascode and
        # the driver outside it; their shared node (cascp) is an M3 bar across both devices.
        cascode = Mos(cell, kit, "nmos", 50, 0.3, 8, at(8.7), 0, mirror=left)
        driver = Mos(cell, kit, "nmos", 50, 0.3, 8, at(15.04), 0, mirror=left)
        driver.strap(cell, [0, 2, 4, 6, 8], "bottom", reach=0.95)
        # 230 uA a side: the sources reach the rail through one solid M1 block
        rect(cell, "metal1", driver.left, rail[3] - 0.05, driver.right, -0.3)
        cgate = cascode.gate_bar(cell, "top")
        dgate = driver.gate_bar(cell, "top")
        cascode_outs = []
        for index in range(9):
            column = cascode.drain_via(cell, index)
            x = cascode.centre(index)
            if index % 2:
                vwire(cell, "metal2", x, column[1], OTA_TRACKS["out"])
                via(cell, x, OTA_TRACKS["out"], "metal2", "metal3")
                tap("out" + name, x)
                cascode_outs.append(x)
            else:
                via(cell, x, OTA_TRACKS["cascp"], "metal2", "metal3")
                tap("cascp" + name, x)
        for index in (1, 3, 5, 7):
            driver.drain_via(cell, index)
            x = driver.centre(index)
            via(cell, x, OTA_TRACKS["cascp"], "metal2", "metal3")
            tap("cascp" + name, x)
        x = (dgate[0] + dgate[2]) / 2
        riser(cell, x, (dgate[1] + dgate[3]) / 2, OTA_TRACKS["first"])
        tap("first" + name, x)

        # cascode bias: the load cascode's gate bar jogs up to the cascode's on M1
        rect(cell, "metal1", at(5.0), cascgate[1], at(U_CASCBIAS + 0.13), cascgate[3])
        rect(cell, "metal1", at(U_CASCBIAS - 0.13), cascgate[1], at(U_CASCBIAS + 0.13), cgate[3])
        rect(cell, "metal1", at(U_CASCBIAS - 0.13), cgate[1], at(9.2), cgate[3])
        riser(cell, at(U_CASCBIAS), (cgate[1] + cgate[3]) / 2, Y_BUNDLE["cascbias"])
        tap("cascbias", at(U_CASCBIAS))

        # POWER-DOWN CLAMP OF THE FIRST-STAGE OUTPUT
        clamp = Mos(cell, kit, "nmos", 1, 0.13, 1, at(5.75), 0, mirror=left)
        clamp.strap(cell, [0], "bottom", reach=0.95)
        clamp.drain_via(cell, 1)
        hwire(cell, "metal2", clamp.centre(1), at(U_FIRST + 0.1), 0.5, 0.29)
        cbar = clamp.gate_bar(cell, "top")
        rect(cell, "metal1", cbar[0], cbar[1], at(6.85), cbar[3])
        via(cell, at(6.65), OTA_TRACKS["pd"], "metal1", "metal3")
        tap("pd", at(6.65))
        if not left:
            # cascode-bias clamp on this side only, its gate on the clamp's gate bar
            cclamp = Mos(cell, kit, "nmos", 1, 0.13, 1, 5.75, 2.5)
            rect(cell, "metal1", cclamp.strips[1][0], cclamp.top, cclamp.strips[1][1], cascgate[1] + 0.1)
            column = cclamp.drain_via(cell, 0)
            vwire(cell, "metal2", cclamp.centre(0), 0.5, column[3])
            via(cell, cclamp.centre(0), 0.5, "metal1", "metal2")
            ccbar = cclamp.gate_bar(cell, "bottom")
            rect(cell, "metal1", 6.05, cbar[1], 6.26, ccbar[3])

        # PMOS CURRENT SOURCES
        # gate bar below on the ctrl track; drains down to the outp bar, sources up to the vdd rail
        source = Mos(cell, kit, "pmos", 120, 0.75, 16, at(8.75), Y_SOURCE, mirror=left)
        source.gate_bar(cell, "bottom")
        for index in (0, 15):
            x = (source.gates[index][0] + source.gates[index][1]) / 2
            via(cell, x, OTA_TRACKS["ctrl"], "metal1", "metal3")
            tap("ctrl" + name, x)
        for index in range(1, 16, 2):
            column = source.drain_via(cell, index)
            x = source.centre(index)
            vwire(cell, "metal2", x, OTA_TRACKS["out"], column[3])
            # a column that lands on a cascode's output column shares its via, because two
            # overlapping Via2 cuts merge into one of illegal size
            if min(abs(x - other) for other in cascode_outs) < 0.5:
                continue
            via(cell, x, OTA_TRACKS["out"], "metal2", "metal3")
            tap("out" + name, x)
        strap = source.strap(cell, list(range(0, 17, 2)), "top", reach=0.5)
        vdd_side = rect(cell, "metal1", at(8.6), strap[3] - 0.05, at(36.02), strap[3] + 0.55)
        rect(cell, "metal1", source.left, source.top + 0.3, source.right, vdd_side[1] + 0.05)
        y_vdd = (vdd_side[1] + vdd_side[3]) / 2
        for u in (10.5, 14.5, 18.5, 22.5, 26.0, 29.52, 33.52):
            well_tie(cell, kit, at(u) - 0.5, y_vdd - 0.39)
        riser(cell, at(U_VDD), y_vdd, 24.9, "metal2")
        via(cell, at(U_VDD), 24.9, "metal1", "metal2")

        # CMFB CONTROL SPINE
        via(cell, at(U_CTRL), OTA_TRACKS["ctrl"], "metal3", "metal4")
        vwire(cell, "metal4", at(U_CTRL), OTA_TRACKS["ctrl"], Y_BUNDLE["ctrl"])
        via(cell, at(U_CTRL), Y_BUNDLE["ctrl"], "metal3", "metal4")
        tap("ctrl" + name, at(U_CTRL))
        tap("ctrl", at(U_CTRL))

        # FIRST-STAGE OUTPUT RISER
        # from the clamp past the input pair's drain bar up to the common-mode resistor
        vwire(cell, "metal2", at(U_FIRST), 0.355, Y_RESISTOR - 0.28)
        for key in ("first", "first%sbar" % name):
            via(cell, at(U_FIRST), OTA_TRACKS[key], "metal2", "metal3")
        tap("first" + name, at(U_FIRST))

        # COMMON-MODE RESISTOR AND MILLER CAPACITOR
        # Mirrored like the devices, so each first-stage output sees the same resistor,
        # plate and wiring. The 290 um resistor is 20 segments in series, firstp at the
        # inner end and loadgate at the outer end. The Miller capacitor lies over it, its
        # bottom plate (firstp) reached through a via stack on the first segment's head.
        heads = resistor_array(cell, kit, at(U_SEGMENT), Y_RESISTOR, SEGMENTS, SEGMENT, 0.9, mirror=left)
        x, y, _ = heads[0]
        via(cell, x, y, "metal1", "metal5")
        x, y, _ = heads[-1]
        riser(cell, x, y, Y_BUNDLE["loadgate"])
        tap("loadgate", x)
        cap(cell, kit, corner(7.75, 16), 25.85, 16)

        # NULLING RESISTOR
        # outp at the bottom head from an M4 riser, millerp at the top head under a
        # TopMetal1 stub from the Miller capacitor's top plate
        zero = kit.device("rppd", w="2u", l="12u", b=0)
        cell.add(gdstk.Reference(zero, (corner(25.5, 2.0), 27.3)))
        x = at(26.5)
        via(cell, x, 27.02, "metal1", "metal4")
        vwire(cell, "metal4", x, OTA_TRACKS["out"], 27.02)
        via(cell, x, OTA_TRACKS["out"], "metal3", "metal4")
        tap("out" + name, x)
        via(cell, x, 39.58, "metal1", "metal5")
        top_via(cell, x, 39.58)
        rect(cell, "topmetal1", at(23.0), 38.76, at(27.2), 40.4)

        # BYPASS CAPACITOR
        # top plate (firstp) through a TopVia1 on an M5 tab of the Miller bottom plate,
        # bottom plate (loadgate) down to the bundle
        cap(cell, kit, corner(28.9, 5.8), 27.0, 5.8)
        rect(cell, "metal5", at(24.2), 29.5, at(27.81), 30.3)
        top_via(cell, at(27.5), 29.9)
        rect(cell, "topmetal1", at(26.9), 29.08, at(29.5), 30.72)
        rect(cell, "metal5", at(31.5), 25.2, at(32.1), 26.6)
        via(cell, at(31.8), 25.5, "metal4", "metal5")
        vwire(cell, "metal4", at(31.8), Y_BUNDLE["loadgate"], 25.5)
        via(cell, at(31.8), Y_BUNDLE["loadgate"], "metal3", "metal4")
        tap("loadgate", at(31.8))

        # CMFB AND OUTPUT RESET
        # Each switch is a transmission gate: the NMOS below, the PMOS above at the same
        # x, joined by M2 columns across the tracks between them. NMOS gates are contacted
        # below, PMOS gates above, so no gate riser crosses a column.
        switches = [  # start u, strip nets, nmos gate, pmos gate
            (27.72, ["vcm", "out", "vcm"], "rst", "rstb"),        # output reset
            (29.98, ["out", "refreshtop"], "pha", "phab"),        # atop
            (31.56, ["refreshtop", "vcm"], "phr", "phrb"),        # rtop
            (33.14, ["replica", "refreshbot"], "phr", "phrb"),    # rbot
            (34.72, ["refreshbot", "ctrl"], "pha", "phab"),       # abot
        ]
        for u, nets, ngate, pgate in switches:
            fingers = len(nets) - 1
            width = 2 if fingers == 2 else 1
            nmos = Mos(cell, kit, "nmos", width * fingers, 0.3, fingers, at(u), Y_SWITCH_N, mirror=left)
            pmos = Mos(cell, kit, "pmos", 1.5 * width * fingers, 0.3, fingers, at(u), Y_SWITCH_P, mirror=left)
            for index, net in enumerate(nets):
                low = nmos.drain_via(cell, index)
                high = pmos.drain_via(cell, index)
                x = nmos.centre(index)
                vwire(cell, "metal2", x, (low[1] + low[3]) / 2, (high[1] + high[3]) / 2)
                via(cell, x, OTA_TRACKS[net], "metal2", "metal3")
                tap(net + name, x)
            bar = nmos.gate_bar(cell, "bottom")
            x = (bar[0] + bar[2]) / 2
            riser(cell, x, nmos.gate_y("bottom"), OTA_TRACKS[ngate])
            tap(ngate + name, x)
            bar = pmos.gate_bar(cell, "top")
            x = (bar[0] + bar[2]) / 2
            riser(cell, x, pmos.gate_y("top"), OTA_TRACKS[pgate])
            tap(pgate + name, x)
        rect(cell, "nwell", at(8.44), Y_SOURCE - 0.31, at(36.01), 19.3)
        # starts inside the current source's own pSD, so the two do not leave a narrow gap
        rect(cell, "psd", at(27.1), Y_SWITCH_P - 0.3, at(35.88), Y_SWITCH_P + 3.3)
        for net, u in CONTROLS.items():
            x = at(u)
            via(cell, x, OTA_TRACKS[net], "metal3", "metal4")
            vwire(cell, "metal4", x, Y_CLOCKS[net], OTA_TRACKS[net])
            via(cell, x, Y_CLOCKS[net], "metal3", "metal4")
            tap(net + name, x)
            tap("clock" + net, x)
        for net, u in (("vcm", U_VCM), ("replica", U_REPLICA)):
            x = at(u)
            via(cell, x, OTA_TRACKS[net], "metal2", "metal3")
            vwire(cell, "metal2", x, OTA_TRACKS[net], Y_BUNDLE[net])
            via(cell, x, Y_BUNDLE[net], "metal2", "metal3")
            tap(net + name, x)
            tap(net, x)

        # CMFB CAPACITORS
        # Sense (outp over ctrl) below, refresh (refreshtop over refreshbot) above, mirrored
        # so that both outputs load ctrl through the same plates and wires.
        cap(cell, kit, corner(38.12, 5.8), 5.0, 5.8)
        cap(cell, kit, corner(38.12, 5.8), 12.3, 5.8)
        via(cell, at(37.82), OTA_TRACKS["ctrl"], "metal3", "metal5")
        tap("ctrl" + name, at(37.82))
        top_via(cell, at(36.82), OTA_TRACKS["out"])
        via(cell, at(36.82), OTA_TRACKS["out"], "metal3", "metal5")
        rect(cell, "topmetal1", at(36.02), 7.18, at(38.92), 8.82)
        tap("out" + name, at(36.82))
        rect(cell, "metal5", at(37.07), 11.9, at(37.62), 12.5)
        via(cell, at(37.32), 12.2, "metal4", "metal5")
        vwire(cell, "metal4", at(37.32), OTA_TRACKS["refreshbot"], 12.2)
        via(cell, at(37.32), OTA_TRACKS["refreshbot"], "metal3", "metal4")
        tap("refreshbot" + name, at(37.32))
        top_via(cell, at(36.82), 15.2)
        via(cell, at(36.82), 15.2, "metal4", "metal5")
        rect(cell, "topmetal1", at(36.02), 14.38, at(38.92), 16.02)
        vwire(cell, "metal4", at(36.82), OTA_TRACKS["refreshtop"], 15.2)
        via(cell, at(36.82), OTA_TRACKS["refreshtop"], "metal3", "metal4")
        tap("refreshtop" + name, at(36.82))

    # load gates joined across the centre line, up to the bundle on M4
    rect(cell, "metal1", -2.0, Y_LOADGATE - 0.13, 2.0, Y_LOADGATE + 0.13)
    for x in (-U_LOADGATE, U_LOADGATE):
        via(cell, x, Y_LOADGATE, "metal1", "metal4")
        vwire(cell, "metal4", x, Y_LOADGATE, Y_BUNDLE["loadgate"])
        via(cell, x, Y_BUNDLE["loadgate"], "metal3", "metal4")
        tap("loadgate", x)

    # FIRST-STAGE EQUALISER
    # its gate (rst) comes from the clock bundle below
    equal = Mos(cell, kit, "nmos", 3, 0.5, 1, -0.59, 0)
    egate = equal.gate_bar(cell, "bottom")
    for index, name in ((0, "p"), (1, "n")):
        equal.drain_via(cell, index)
        via(cell, equal.centre(index), OTA_TRACKS["firstcentre"], "metal2", "metal3")
        tap("firstcentre" + name, equal.centre(index))
    riser(cell, 0, (egate[1] + egate[3]) / 2, Y_CLOCKS["rst"])
    tap("clockrst", 0)

    # INPUT PAIR
    # One 18-finger device in its own well, tied to the tail. The inner sixteen fingers are
    # four pairs of inp (a) and four of inn (b) in the order A B A B B A B A, each pair
    # around its own drain, so both devices have their centroid on the centre line. A dummy
    # finger tied to the tail closes each end, so every active finger has a neighbour on
    # both sides.
    pair = Mos(cell, kit, "pmos", 90, 0.3, 18, -6.27, Y_PAIR)
    strap = pair.strap(cell, [0] + list(range(1, 18, 2)) + [18], "top")
    for finger in range(18):
        pad = pair.gate_pad(cell, finger, "bottom")
        x = (pad[0] + pad[2]) / 2
        if finger in (0, 17):
            strip = pair.strips[0 if finger == 0 else 18]
            rect(cell, "metal1", strip[0], pad[1], strip[1], pair.y)
            rect(cell, "metal1", min(strip[0], pad[0]), pad[1], max(strip[1], pad[2]), pad[3])
            continue
        net = "inp" if PAIR[(finger - 1) // 2] == "a" else "inn"
        riser(cell, x, pair.gate_y("bottom"), OTA_TRACKS[net])
        tap(net, x)
    for k, kind in enumerate(PAIR):
        index = 2 * k + 2
        pair.drain_via(cell, index)
        x = pair.centre(index)
        via(cell, x, OTA_TRACKS["firstpbar" if kind == "a" else "firstnbar"], "metal2", "metal3")
    # Each drain bar runs from the outer drain on the far side to its own riser, so the two
    # bars are mirror images of each other.
    reach = pair.centre(16)
    track(cell, OTA_TRACKS["firstpbar"], reach, -U_FIRST)
    track(cell, OTA_TRACKS["firstnbar"], -reach, U_FIRST)
    for x in (-4.5, 3.5):
        tie = well_tie(cell, kit, x, 16.95)
        rect(cell, "metal1", x + 0.3, strap[1], x + 0.7, tie[1] + 0.1)
    rect(cell, "nwell", -6.58, Y_PAIR - 0.31, 6.58, 17.97)

    # TAIL
    tail = Mos(cell, kit, "pmos", 16, 1, 4, -2.91, Y_TAIL)
    tbar = tail.gate_bar(cell, "bottom")
    via(cell, 0, (tbar[1] + tbar[3]) / 2, "metal1", "metal3")
    tap("vbp", 0)
    for index in (1, 3):
        column = tail.drain_via(cell, index)
        x = tail.centre(index)
        vwire(cell, "metal2", x, (strap[1] + strap[3]) / 2, column[3])
        via(cell, x, (strap[1] + strap[3]) / 2, "metal1", "metal2")
    tail.strap(cell, [0, 2, 4], "top", reach=0.56)
    centre_rail = rect(cell, "metal1", -U_VDD - 0.2, 24.6, U_VDD + 0.2, 25.2)
    for x in (-5.5, -0.5):
        well_tie(cell, kit, x, 24.51)

    # BIAS AND REPLICA
    # PMOS on the vdd rail and NMOS above them, with local tracks between; nets from the
    # bundle come up on M4. The replica source and cascode are stacked drain to drain.
    clampctrl = Mos(cell, kit, "pmos", 1, 1, 1, -6.0, Y_TOP)
    clampreplica = Mos(cell, kit, "pmos", 1, 1, 1, -3.9, Y_TOP)
    # origin chosen so that its drain strip lies under the replica cascode's
    replicasource = Mos(cell, kit, "pmos", 15, 0.75, 2, -1.45, Y_TOP)
    biassource = Mos(cell, kit, "pmos", 2, 1, 1, 1.78, Y_TOP)
    wakep = Mos(cell, kit, "pmos", 1.5, 0.3, 1, 3.88, Y_TOP)
    waken = Mos(cell, kit, "nmos", 1, 0.3, 1, 6.46, Y_TOP, mirror=True)
    for device in (clampctrl, clampreplica, biassource):
        device.strap(cell, [0], "bottom", reach=0.85)
    replicasource.strap(cell, [0, 2], "bottom", reach=0.85)
    rect(cell, "nwell", -6.61, 24.0, 5.17, Y_TOP + 7.81)
    # one pSD over the row closes the gaps between the PCells' own
    rect(cell, "psd", -6.18, Y_TOP - 0.3, 5.04, Y_TOP + 7.8)

    # power-down clamps of ctrl and replica, gates joined (pdb)
    bar = clampctrl.gate_bar(cell, "top")
    bar2 = clampreplica.gate_bar(cell, "top")
    pdb = rect(cell, "metal1", bar[0], bar[1], bar2[2], bar[3])
    for device, net in ((clampctrl, "ctrl"), (clampreplica, "replica")):
        column = device.drain_via(cell, 1)
        x = device.centre(1)
        vwire(cell, "metal2", x, column[3], LOCAL[net])
        via(cell, x, LOCAL[net], "metal2", "metal3")
        tap("local" + net, x)

    # replica source, a diode, and replica cascode above it on the same drain column
    replicacasc = Mos(cell, kit, "nmos", 6.25, 0.3, 1, -1.0, Y_TOP_N)
    replicadrive = Mos(cell, kit, "nmos", 6.25, 0.3, 1, -2.6, Y_TOP_N)
    low = replicasource.drain_via(cell, 1)
    high = replicacasc.drain_via(cell, 1)
    x = replicasource.centre(1)
    vwire(cell, "metal2", x, low[3], high[1])
    rbar = replicasource.gate_bar(cell, "top")
    rect(cell, "metal1", rbar[0], rbar[1], x + 0.145, rbar[3])
    via(cell, x, (rbar[1] + rbar[3]) / 2, "metal1", "metal2")
    via(cell, x, LOCAL["replica"], "metal2", "metal3")
    tap("localreplica", x)
    strap = rect(cell, "metal1", replicadrive.strips[1][0], Y_TOP_N + 6.45, replicacasc.strips[0][1], Y_TOP_N + 6.71)
    for strip in (replicadrive.strips[1], replicacasc.strips[0]):
        rect(cell, "metal1", strip[0], Y_TOP_N + 6.25, strip[1], strap[3])
    dbar = replicadrive.gate_bar(cell, "bottom")
    x = (dbar[0] + dbar[2]) / 2
    riser(cell, x, replicadrive.gate_y("bottom"), LOCAL["loadgate"])
    tap("localloadgate", x)

    # bias source, and the bias diode whose gate bar also drives the replica cascode
    column = biassource.drain_via(cell, 1)
    x = biassource.centre(1)
    vwire(cell, "metal2", x, column[3], LOCAL["cascbias"])
    via(cell, x, LOCAL["cascbias"], "metal2", "metal3")
    tap("localcascbias", x)
    bbar = biassource.gate_bar(cell, "top")
    x = (bbar[0] + bbar[2]) / 2
    riser(cell, x, biassource.gate_y("top"), LOCAL["vbp"])
    tap("localvbp", x)
    diode = Mos(cell, kit, "nmos", 2, 0.3, 1, 0.4, Y_TOP_N)
    cbar = replicacasc.gate_bar(cell, "bottom")
    dgbar = diode.gate_bar(cell, "bottom")
    rect(cell, "metal1", cbar[0], 34.505, 1.7, 34.795)
    rect(cell, "metal1", diode.strips[1][0], dgbar[1], diode.strips[1][1], diode.y)
    riser(cell, 1.55, 34.65, LOCAL["cascbias"])
    tap("localcascbias", 1.55)

    # wake switch: PMOS and NMOS side by side, ctrl strips joined on M1
    rect(cell, "metal1", wakep.strips[1][0], Y_TOP + 0.1, waken.strips[1][1], Y_TOP + 0.36)
    for device, index, net in ((wakep, 0, "replica"), (wakep, 1, "ctrl"), (waken, 0, "replica")):
        column = device.drain_via(cell, index)
        x = device.centre(index)
        vwire(cell, "metal2", x, column[3], LOCAL[net])
        via(cell, x, LOCAL[net], "metal2", "metal3")
        tap("local" + net, x)
    wakeb = wakep.gate_bar(cell, "top")
    wake = waken.gate_bar(cell, "top")

    # bias foot resistor, five segments from the diode's source up to the vss rail
    heads = resistor_array(cell, kit, 1.9, Y_TOP_N + 0.3, 5, 4.64, 0.9)
    diode.drain_via(cell, 0)
    x, y, _ = heads[0]
    hwire(cell, "metal2", diode.centre(0) - 0.145, x + 0.145, 36.0, 0.29)
    vwire(cell, "metal2", x, y, 36.0)
    via(cell, x, y, "metal1", "metal2")
    vss_top = rect(cell, "metal1", -U_EDGE, 42.2, U_EDGE, 42.8)
    x, _, y = heads[-1]
    rect(cell, "metal1", x - 0.23, y, x + 0.23, vss_top[1] + 0.1)
    strip = replicadrive.strips[0]
    rect(cell, "metal1", strip[0], Y_TOP_N + 6.25, strip[1], vss_top[1] + 0.1)
    for u in (5.0, 12.0, 19.0, 26.0, 33.0):
        for x in (-u, u):
            tie = substrate_tie(cell, kit, x - 0.39, vss_top[3] + 0.3)
            rect(cell, "metal1", tie[0], vss_top[3] - 0.1, tie[2], tie[1] + 0.1)
    for x in (-U_EDGE + 0.2, U_EDGE - 0.2):
        riser(cell, x, (rail[1] + rail[3]) / 2, (vss_top[1] + vss_top[3]) / 2, "metal2")
        via(cell, x, (vss_top[1] + vss_top[3]) / 2, "metal1", "metal2")

    # bundle nets up into the block on M4
    for net, x in (("ctrl", -5.3), ("replica", -3.4), ("cascbias", 2.9), ("vbp", 4.4), ("loadgate", -1.0)):
        via(cell, x, Y_BUNDLE[net], "metal3", "metal4")
        vwire(cell, "metal4", x, Y_BUNDLE[net], LOCAL[net])
        via(cell, x, LOCAL[net], "metal3", "metal4")
        tap(net, x)
        tap("local" + net, x)

    # PORTS
    rect(cell, "metal3", -43.0, 20.0, -42.0, 20.3)   # vbn is not used inside the cell
    ports = [
        ("metal3", "inp", 0.5, OTA_TRACKS["inp"]), ("metal3", "inn", 0.5, OTA_TRACKS["inn"]),
        ("metal3", "outp", -12.0, OTA_TRACKS["out"]), ("metal3", "outn", 12.0, OTA_TRACKS["out"]),
        ("metal3", "vbn", -42.5, 20.15), ("metal3", "pd", 0.5, OTA_TRACKS["pd"]),
        ("metal1", "pdb", (pdb[0] + pdb[2]) / 2, (pdb[1] + pdb[3]) / 2),
        ("metal1", "wake", (wake[0] + wake[2]) / 2, (wake[1] + wake[3]) / 2),
        ("metal1", "wakeb", (wakeb[0] + wakeb[2]) / 2, (wakeb[1] + wakeb[3]) / 2),
        ("metal1", "vdd", 1.5, 24.9), ("metal1", "vss", 0.5, (rail[1] + rail[3]) / 2),
        ("metal3", "vbp", 2.0, Y_BUNDLE["vbp"]),
    ]
    ports.append(("metal3", "vcm", -15.0, Y_BUNDLE["vcm"]))
    for net in CLOCKS:
        ports.append(("metal3", net, -15.0, Y_CLOCKS[net]))
    for layer, net, x, y in ports:
        label(cell, layer, net, x, y)

    # TRACKS
    for key, xs in spans.items():
        if key.startswith("local"):
            y = LOCAL[key[5:]]
        elif key.startswith("clock"):
            y = Y_CLOCKS[key[5:]]
        elif key in Y_BUNDLE:
            y = Y_BUNDLE[key]
        elif key[:-1] in OTA_TRACKS and key[-1] in "pn":
            y = OTA_TRACKS[key[:-1]]
        else:
            y = OTA_TRACKS[key]
        width = 0.6 if key[:-1] in ("out", "cascp") else 0.29
        hwire(cell, "metal3", min(xs) - 0.145, max(xs) + 0.145, y, width)
    return cell

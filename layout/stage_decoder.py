import gdstk

from parts import CONT, Mos, hwire, label, rect, substrate_tie, via, vwire, well_tie

PITCH = 0.62  # track pitch; a gate contact's square M2 pad clears a riser end on the next track
EDGE = 0.75  # active edge of a row to its nearest track
REGISTER_EDGE = 0.55  # the register's nearest tracks hold only contacts
RAIL = 0.6
RAIL_GAP = 0.7  # row's rail-side edge to its rail: strap plus the wide-line M1 space
GAP = 0.9  # active to active between chains of a row, room for a gate contact
SUPPLIES = ("vss", "vdd")
VDD_RAIL = (13.94, 14.54)  # where the stage reaches the rail at the right end


class Chain:
    """A multi-finger PCell whose strips and gates carry the listed nets."""

    def __init__(self, kind, w, l, strips, gates):
        self.kind, self.w, self.l = kind, w, l
        self.strips, self.gates = strips, gates


def n(w, strips, gates, l=0.13):
    return Chain("nmos", w, l, strips, gates)


def p(w, strips, gates, l=0.13):
    return Chain("pmos", w, l, strips, gates)


# REGISTER, NMOS BELOW AND PMOS ABOVE
# Sizes are the schematic's; a chain of fingers is one PCell, w is its total width.
# The held and master nodes are kept short, since their wiring slows the enables.
MIDDLE = (None, None)  # the spine of ports and crossings
REGISTER = [
    MIDDLE,
    # pd only holds static lines and the sleep header
    (n(0.3, ["vss", "pd"], ["pdb"]), p(0.5, ["vdd", "pd"], ["pdb"])),
    # dlb closes the master transmission gates, so it is kept fast
    (n(1.0, ["vss", "dlb"], ["dl"]), p(1.5, ["vdd", "dlb"], ["dl"])),
    # slave P and the nor2 that drives bpos
    (n(1.0, ["vss", "bpos", "vss"], ["pd", "slavepb"]),
     p(2.0, ["vdd", "outstackp", "bpos"], ["pd", "slavepb"])),
    (n(0.6, ["vss", "holdpn", "slavepb"], ["bpos", "dlb"]),
     p(0.6, ["vdd", "holdpp", "slavepb"], ["bpos", "dl"])),
    (n(0.5, ["slavepb", "masterpb"], ["dl"]), p(0.5, ["slavepb", "masterpb"], ["dlb"])),
    # master P: small gates, so the comparator output sees little load
    (n(1.0, ["masterpb", "masterstackp", "vss"], ["heldp", "pdb"]),
     p(1.0, ["masterpb", "vdd", "masterpb"], ["heldp", "pdb"])),
    (n(0.6, ["vss", "keeppn", "heldp"], ["masterpb", "dl"]),
     p(0.6, ["vdd", "keeppp", "heldp"], ["masterpb", "dlb"])),
    (n(0.5, ["heldp", "above"], ["dlb"]), p(0.5, ["heldp", "above"], ["dl"])),
    # enables settle before dl rises; the pmos at l=0.2u leak little at ff, 85 C
    (n(0.5, ["vss", "enp"], ["masterpb"]), p(2.0, ["vdd", "enp"], ["masterpb"], l=0.2)),
    # master N, cleared while P is set
    (n(2.1, ["vss", "masterstackn2", "masterstackn1", "masternb"], ["pdb", "masterpb", "heldn"]),
     p(1.5, ["vdd", "masternb", "vdd", "masternb"], ["pdb", "masterpb", "heldn"])),
    # enz straight from the held nodes, small because they load the comparator
    (n(2.1, ["vss", "enz", "vss", "enz"], ["heldp", "heldn", "pd"]),
     p(1.5, ["enz", "enzstack2", "enzstack1", "vdd"], ["heldp", "heldn", "pd"], l=0.3)),
    (n(0.5, ["vss", "enn"], ["masternb"]), p(2.0, ["vdd", "enn"], ["masternb"], l=0.2)),
    (n(0.6, ["vss", "keepnn", "heldn"], ["masternb", "dl"]),
     p(0.6, ["vdd", "keepnp", "heldn"], ["masternb", "dlb"])),
    (n(0.5, ["heldn", "below"], ["dlb"]), p(0.5, ["heldn", "below"], ["dl"])),
    # slave N and the nor2 that drives bneg
    (n(0.5, ["masternb", "slavenb"], ["dl"]), p(0.5, ["masternb", "slavenb"], ["dlb"])),
    (n(0.6, ["slavenb", "holdnn", "vss"], ["dlb", "bneg"]),
     p(0.6, ["slavenb", "holdnp", "vdd"], ["dl", "bneg"])),
    (n(1.0, ["vss", "bneg", "vss"], ["slavenb", "pd"]),
     p(2.0, ["bneg", "outstackn", "vdd"], ["slavenb", "pd"])),
]


def select(name, enable):
    nand, stack, out, cstack = "nand" + name, "nandstack" + name, "dac" + name, "complementstack" + name
    return [
        # nand2 with dl next to the output turns the select off inside the non-overlap gap
        (p(8.0, ["vdd", nand, "vdd", nand, "vdd"], ["dl", enable, enable, "dl"]),
         n(10.0, [nand, stack, "vss", stack, nand], ["dl", enable, enable, "dl"])),
        # 0.2 pF to half swing within 0.3 ns at ss, 1.08 V, -40 C, through the header
        (p(14.0, ["vddsel", out, "vddsel", out, "vddsel"], [nand] * 4),
         n(3.0, ["vss", out, "vss"], [nand] * 2)),
        # the complement is a wide nand2 of its own, one stage from dl
        (p(10.0, ["vdd", out + "b", "vdd", out + "b", "vdd"], ["dl", enable, enable, "dl"]),
         n(12.0, [out + "b", cstack, "vss", cstack, out + "b"], ["dl", enable, enable, "dl"])),
    ]


# SELECT DRIVERS, PMOS BELOW AND NMOS ABOVE
# The sleep header at l=0.3u is two halves of 24u, which LVS merges into the 48u device.
def header():
    return p(24.0, ["vdd", "vddsel"] * 4 + ["vdd"], ["pd"] * 8, l=0.3)


DRIVERS = [MIDDLE] + select("p", "enp") + select("z", "enz") + select("n", "enn") + [(header(), None), (header(), None)]

SPLIT = ("dl", "dlb")  # nets with gates in both rows of a channel get a track for each row
ENABLES = ("enp", "enz", "enn")
SPINE = 0.55  # column pitch of the ports and crossings
# The enables no longer use their columns, which still set where the chains, and so the
# ports, begin.
SPINE_ORDER = ["pdb", "dl", "pd", "enp", "enz", "enn"]
SPINE_WIDTH = 0.4 + SPINE * (len(SPINE_ORDER) - 1)

# GLOBAL LINES OF THE REGISTER
# The register's gates on the clock and power-down nets are contacted next to their own row
# and reach M5 lines over that row by M3 jogs, so its channel holds only the local nets.
LINE_PITCH = 0.5
LOWER_LINES = ["pd", "dlb", "dl", "pdb"]  # from the bottom edge up, clear of the stage's port vias
UPPER_LINES = ["pdb", "dl", "dlb", "pd", "enp", "enz", "enn"]  # from the pmos row up
GLOBAL_GATES = ("pdb", "dl", "dlb", "pd")
KEEP_OUT = 23.38  # the stage's pdb drop crosses the cell on M4 here
DRIVER_LEVELS = 9  # keeps the selects and the top rail where the stage reaches them


class Terminal:
    def __init__(self, net, x, kind, line=None, real=None):
        self.net, self.x, self.kind = net, x, kind
        self.real = real or net
        self.line = line


class Channel:
    """Tracks between a lower and an upper row; one net a track unless their spans part."""

    def __init__(self, bottom, split=SPLIT, fixed=None, levels=0, edge=EDGE):
        self.bottom, self.edge = bottom, edge
        self.levels = levels  # at least this many tracks
        self.terminals = []
        self.split = split
        self.fixed = fixed or {}  # net: "low" or "high", the levels next to the rows

    def add(self, terminal):
        self.terminals.append(terminal)

    def assign(self):
        nets = {}
        for t in self.terminals:
            if t.net != "vss":
                nets.setdefault(t.net, []).append(t)
        below = {net: set() for net in nets}
        self.reasons = {}
        occupied = []
        for t in self.terminals:
            for layer, x0, x1, kind in occupancy(t):
                occupied.append((t, layer, x0, x1, kind))
        for a, layer_a, a0, a1, kind_a in occupied:
            for b, layer_b, b0, b1, kind_b in occupied:
                if a is b or layer_a != layer_b or a.net == b.net or (a.real == b.real and abs(a.x - b.x) < 0.01):
                    continue
                space = 0.21 if layer_a == "metal2" else 0.18
                if max(a0, b0) - min(a1, b1) >= space - 1e-6:
                    continue
                pair = (kind_a, kind_b)
                if pair in (("bottom", "bottom"), ("top", "top")) or "full" in pair:
                    raise ValueError(f"{a.net} at {a.x:.3f} against {b.net} at {b.x:.3f}")
                if pair == ("track", "track") and a.net in self.fixed and self.fixed.get(b.net) == self.fixed[a.net]:
                    raise ValueError(f"{a.net} at {a.x:.3f} against {b.net} at {b.x:.3f} next to the row")
                if pair in (("bottom", "top"), ("bottom", "track"), ("track", "top")):
                    below[b.net].add(a.net)
                    self.reasons.setdefault((a.net, b.net), []).append(
                        f"{a.net}:{kind_a}@{(a0 + a1) / 2:.2f}/{layer_a} < {b.net}:{kind_b}@{(b0 + b1) / 2:.2f}")
        where = lambda t: t.contact if t.kind == "point" else t.x
        spans = {net: (min(map(where, ts)) - 0.45, max(map(where, ts)) + 0.45) for net, ts in nets.items()}
        self.track = {}
        level = 0
        for net in nets:
            if self.fixed.get(net) == "low":
                if below[net]:
                    raise ValueError(f"{net} next to the row is crossed by {below[net]}")
                self.track[net] = 0
                level = 1
            elif self.fixed.get(net) == "high":
                crossed = [other for other in nets if net in below[other]]
                if crossed:
                    raise ValueError(f"{net} next to the row is crossed by {crossed}")
        high = [net for net in nets if self.fixed.get(net) == "high"]
        while len(self.track) < len(nets) - len(high):
            used = []
            placed = False
            for net in sorted(nets, key=lambda name: spans[name][0]):
                if net in self.track or net in high or not all(m in self.track and self.track[m] < level for m in below[net]):
                    continue
                x0, x1 = spans[net]
                if any(x0 < u1 + 0.25 and u0 < x1 + 0.25 for u0, u1 in used):
                    continue
                self.track[net] = level
                used.append((x0, x1))
                placed = True
            if not placed:
                left = [net for net in nets if net not in self.track]
                detail = [r for (x, y), rs in self.reasons.items() if x in left and y in left for r in rs]
                raise ValueError(f"track order has a cycle among {left}:\n" + "\n".join(detail))
            level += 1
        for net in high:
            self.track[net] = level
        self.count = max(level + (1 if high else 0), self.levels)
        self.spans = spans
        self.top = self.y(self.count - 1) + self.edge

    def y(self, level):
        return self.bottom + self.edge + level * PITCH


def occupancy(t):
    """Shapes a terminal puts in the channel: (layer, x0, x1, extent)."""
    if t.kind == "drop":
        return []  # a via stack from above, on the track alone
    if t.kind == "point":
        shapes = [("metal2", t.contact - 0.19, t.contact + 0.19, "track")]
        low, high = min(t.x, t.contact), max(t.x, t.contact)
        shapes.append(("gatpoly", low - 0.15, high + 0.15, "track"))
        shapes.append(("gatpoly", t.x - t.line / 2, t.x + t.line / 2, t.side))
        return shapes
    return [("metal2", t.x - 0.145, t.x + 0.145, t.kind)]


class Row:
    def __init__(self, cell, kit, chains, x, lower):
        self.cell, self.kit, self.lower = cell, kit, lower
        self.chains = chains
        self.x = x
        self.exited = set()
        self.height = max(c.w / len(c.gates) for c in chains if c)

    def place(self, edge):
        """Places the chains with their channel-side edge at y = edge."""
        self.edge = edge
        self.devices = []
        for chain, x in zip(self.chains, self.x):
            if chain is None:
                self.devices.append(None)
                continue
            width = chain.w / len(chain.gates)
            y = edge - width if self.lower else edge
            self.devices.append(Mos(self.cell, self.kit, chain.kind, chain.w, chain.l, len(chain.gates), x, y))

    @property
    def rail_edge(self):
        return self.edge - self.height if self.lower else self.edge + self.height


def chain_width(kit, chain, scratch):
    return Mos(scratch, kit, chain.kind, chain.w, chain.l, len(chain.gates), 0, 0).right + 0.07


def layout_pair(kit, scratch, blocks, start):
    x = start
    places = []
    for block in blocks:
        places.append(x)
        if block is MIDDLE:
            middle = x
            width = SPINE_WIDTH
        else:
            width = max(chain_width(kit, c, scratch) for c in block if c)
        x += width + GAP
    return places, middle, x - GAP


def stage_decoder(kit):
    cell = gdstk.Cell("stage_decoder")
    scratch = gdstk.Cell("scratch")
    counts = {}
    for block in REGISTER + DRIVERS:
        for chain in block:
            if chain:
                for net in chain.strips + chain.gates:
                    counts[net] = counts.get(net, 0) + 1

    # both pairs of rows leave the spine at the same x
    _, register_middle, _ = layout_pair(kit, scratch, REGISTER, 0.6)
    _, driver_middle, _ = layout_pair(kit, scratch, DRIVERS, 0.6)
    middle = max(register_middle, driver_middle)
    register_x, _, register_end = layout_pair(kit, scratch, REGISTER, 0.6 + middle - register_middle)
    driver_x, _, driver_end = layout_pair(kit, scratch, DRIVERS, 0.6 + middle - driver_middle)
    right = max(register_end, driver_end) + 1.4
    spine = {net: middle + 0.2 + i * SPINE for i, net in enumerate(SPINE_ORDER)}
    spine["vss"] = right - 0.35

    # ROWS AND CHANNELS, BOTTOM UP
    rows = {
        "rn": Row(cell, kit, [b[0] for b in REGISTER], register_x, True),
        "rp": Row(cell, kit, [b[1] for b in REGISTER], register_x, False),
        "dp": Row(cell, kit, [b[0] for b in DRIVERS], driver_x, True),
        "dn": Row(cell, kit, [b[1] for b in DRIVERS], driver_x, False),
    }
    bottom_rail = (0.0, RAIL)
    rows["rn"].place(RAIL + RAIL_GAP + rows["rn"].height)
    fixed = {global_net(net, side): level for net in GLOBAL_GATES for side, level in (("bottom", "low"), ("top", "high"))}
    channel_r = Channel(rows["rn"].edge, split=(), fixed=fixed, edge=REGISTER_EDGE)

    # the enables drop on M4 from their lines over the register to the drivers' tracks, clear
    # of the line vias of the register's pmos row
    stacks = [x for net in UPPER_LINES for x in probe(rows["rp"], net)[0]]
    drops = {}
    for net in ENABLES:
        gates = probe(rows["dp"], net)[1] + probe(rows["dn"], net)[1]
        start = min(max(probe(rows["rp"], net)[0][0], min(gates)), max(gates))
        for step in range(40):
            x = start + 0.1 * ((step + 1) // 2) * (-1) ** step
            if all(abs(x - other) > 0.5 or abs(x - other) < 0.01 for other in stacks) and abs(x - KEEP_OUT) > 0.5:
                break
        drops[net] = x
    channel_r.keep = {"bottom": [KEEP_OUT], "top": [KEEP_OUT] + list(drops.values())}
    channel_r.add(Terminal("vss", spine["vss"], "full"))
    collect(channel_r, rows["rn"], rows["rp"], counts)
    channel_r.assign()
    rows["rp"].place(channel_r.top)
    # the pmos row sits low under its rail, whose place is fixed by the stage
    vdd_rail = VDD_RAIL
    assert rows["rp"].rail_edge + RAIL_GAP <= vdd_rail[0], rows["rp"].rail_edge
    lines = {("bottom", net): 0.8 + LINE_PITCH * i for i, net in enumerate(LOWER_LINES)}
    # the enables, which carry the decision, lie twice as far apart
    lines.update({("top", net): rows["rp"].edge + 0.4 + LINE_PITCH * (i if net not in ENABLES else 2 * i - 3)
                  for i, net in enumerate(UPPER_LINES)})
    channel_r.lines = lines
    channel_r.line_x = {}
    rows["dp"].place(vdd_rail[1] + RAIL_GAP + rows["dp"].height)
    channel_d = Channel(rows["dp"].edge, levels=DRIVER_LEVELS)
    for net in ("dl.low", "dl.high"):
        channel_d.add(Terminal(net, spine["dl"], "bottom", real="dl"))
    channel_d.add(Terminal("pd", spine["pd"], "bottom"))
    channel_d.add(Terminal("vss", spine["vss"], "full"))
    collect(channel_d, rows["dp"], rows["dn"], counts)
    for net, x in drops.items():
        channel_d.add(Terminal(net, x, "drop"))
    channel_d.assign()
    rows["dn"].place(channel_d.top)
    top_rail = (rows["dn"].rail_edge + RAIL_GAP, rows["dn"].rail_edge + RAIL_GAP + RAIL)

    # DEVICES, RISERS AND GATES
    rails = {"rn": bottom_rail, "rp": vdd_rail, "dp": vdd_rail, "dn": top_rail}
    exits = {"rn": ("above", "below", "bpos", "bneg"), "dn": ("dacp", "dacpb", "dacz", "daczb", "dacn", "dacnb")}
    channels = {"rn": channel_r, "rp": channel_r, "dp": channel_d, "dn": channel_d}
    placed = {}
    # the ties stand 0.12 beyond the outer rails, so the ports reach that far to sit on the edge
    bottom, top = bottom_rail[0] - 0.12, top_rail[1] + 0.12
    for key, row in rows.items():
        wire_strips(cell, row, channels[key], counts, rails[key], exits.get(key, ()), bottom, top, placed)
    for key, row in rows.items():
        wire_gates(cell, row, channels[key], placed)

    # TRACKS
    for channel in (channel_r, channel_d):
        for net, level in channel.track.items():
            if net in channel.fixed:
                continue
            x0, x1 = channel.spans[net]
            middle = (x0 + x1) / 2
            x0, x1 = min(x0 + 0.3, middle - 0.4), max(x1 - 0.3, middle + 0.4)
            rect(cell, "metal3", x0, channel.y(level) - 0.1, x1, channel.y(level) + 0.1)

    # SPINE
    def reach(net, x, side):
        via(cell, x, lines[(side, net)], "metal2", "metal5")
        channel_r.line_x.setdefault((side, net), []).append(x)

    x = spine["pdb"]
    vwire(cell, "metal2", x, bottom, lines[("top", "pdb")] + 0.145)
    reach("pdb", x, "bottom")
    reach("pdb", x, "top")
    label(cell, "metal2", "pdb", x, bottom + 0.1)
    x = spine["dl"]
    levels = [channel_d.y(channel_d.track[net]) for net in ("dl.low", "dl.high")]
    vwire(cell, "metal2", x, bottom, max(levels) + 0.145)
    for y in levels:
        via(cell, x, y, "metal2", "metal3")
    reach("dl", x, "bottom")
    reach("dl", x, "top")
    label(cell, "metal2", "dl", x, bottom + 0.1)
    x = spine["pd"]
    low, high = lines[("top", "pd")], channel_d.y(channel_d.track["pd"])
    vwire(cell, "metal2", x, low - 0.145, high + 0.145)
    reach("pd", x, "top")
    via(cell, x, high, "metal2", "metal3")
    for net, x in drops.items():
        low, high = lines[("top", net)], channel_d.y(channel_d.track[net])
        via(cell, x, low, "metal4", "metal5")
        vwire(cell, "metal4", x, low - 0.145, high + 0.145)
        via(cell, x, high, "metal3", "metal4")
        channel_r.line_x.setdefault(("top", net), []).append(x)

    # GLOBAL LINES
    for (side, net), xs in channel_r.line_x.items():
        middle = (min(xs) + max(xs)) / 2
        hwire(cell, "metal5", min(min(xs) - 0.145, middle - 0.4), max(max(xs) + 0.145, middle + 0.4), lines[(side, net)])

    # RAILS AND TIES
    # The two vss rails are joined on M2 at the right edge.
    for y0, y1 in (bottom_rail, vdd_rail, top_rail):
        rect(cell, "metal1", 0, y0, right, y1)
    x = spine["vss"]
    vwire(cell, "metal2", x, bottom_rail[0] + 0.1, top_rail[1] - 0.1, 0.3)
    for y in (sum(bottom_rail) / 2, sum(top_rail) / 2):
        via(cell, x, y, "metal1", "metal2")
    for y0, y1 in (bottom_rail, top_rail):
        for tx in ties(right, 1.0):
            substrate_tie(cell, kit, tx, (y0 + y1) / 2 - 0.39)
    for tx in ties(right, 2.0):
        well_tie(cell, kit, tx, sum(vdd_rail) / 2 - 0.39)
    rect(cell, "nwell", 0, rows["rp"].edge - 0.31, right, rows["dp"].edge + 0.31)
    for key in ("rp", "dp"):
        row = rows[key]
        devices = [d for d in row.devices if d]
        low, high = sorted((row.edge, row.rail_edge))
        rect(cell, "psd", min(d.left for d in devices) - 0.11, low - 0.3, max(d.right for d in devices) + 0.11, high + 0.3)

    label(cell, "metal1", "vss", right / 2, sum(bottom_rail) / 2)
    label(cell, "metal1", "vss", right / 2, sum(top_rail) / 2)
    label(cell, "metal1", "vdd", right / 2, sum(vdd_rail) / 2)
    return cell


def probe(row, net):
    """x of the strips and of the gates of one net in a row."""
    strips, gates = [], []
    for chain, x in zip(row.chains, row.x):
        if chain:
            device = Mos(gdstk.Cell("probe"), row.kit, chain.kind, chain.w, chain.l, len(chain.gates), x, 0)
            strips += [device.centre(i) for i, strip in enumerate(chain.strips) if strip == net]
            gates += [sum(device.gates[i]) / 2 for i, gate in enumerate(chain.gates) if gate == net]
    return strips, gates


def ties(right, first):
    x = first
    while x + 1.0 < right - 1.5:
        yield x
        x += 6.0


def track_net(net, side, split=SPLIT):
    return net + (".low" if side == "bottom" else ".high") if net in split else net


def global_net(net, side):
    return net + (".n" if side == "bottom" else ".p")


def collect(channel, lower, upper, counts):
    """Terminals of both rows in the channel between them."""
    for row, side in ((lower, "bottom"), (upper, "top")):
        for chain, x in zip(row.chains, row.x):
            if chain is None:
                continue
            probe = Mos(gdstk.Cell("probe"), row.kit, chain.kind, chain.w, chain.l, len(chain.gates), x, 0)
            chain.strip_x = [probe.centre(i) for i in range(len(chain.strips))]
            chain.gate_x = [(a + b) / 2 for a, b in probe.gates]
            previous = row.chains[row.chains.index(chain) - 1] if row.chains.index(chain) else None
            chain.jumper = bool(previous and chain.strips[0] == previous.strips[-1] and chain.strips[0] not in SUPPLIES)
            for index, (net, sx) in enumerate(zip(chain.strips, chain.strip_x)):
                if index == 0 and chain.jumper:
                    continue
                if riser(chain, net, counts):
                    # a split net's output rises straight through to the other row
                    kind = "full" if net in channel.split else side
                    channel.add(Terminal(track_net(net, side, channel.split), sx, kind, real=net))
            chain.terminals = []
            for group in gate_groups(chain):
                net = chain.gates[group[0]]
                name = global_net(net, side) if global_net(net, side) in channel.fixed else track_net(net, side, channel.split)
                t = Terminal(name, chain.gate_x[group[0]], "point", line=chain.l, real=net)
                t.side, t.group, t.contact = side, group, t.x
                channel.add(t)
                chain.terminals.append(t)

    # CONTACTS
    # each gate contact goes where it binds the track order least
    lines = {"bottom": [], "top": []}
    if channel.fixed:
        for row, side in ((lower, "bottom"), (upper, "top")):
            names = LOWER_LINES if side == "bottom" else UPPER_LINES
            for chain in row.chains:
                if chain:
                    lines[side] += [sx for net, sx in zip(chain.strips, chain.strip_x) if net in names]
    taken = set()
    for t in channel.terminals:
        if t.kind != "point":
            continue
        chain = find_chain(lower, upper, t)
        candidates = []
        for index in t.group:
            gx = chain.gate_x[index]
            candidates.append((gx, gx))
            for strip in (index, index + 1):
                if not riser(chain, chain.strips[strip], counts):
                    candidates.append((chain.strip_x[strip], gx))
        if t.group[0] == 0:
            candidates.append((chain.strip_x[0] - 0.6, chain.gate_x[0]))
        if t.group[-1] == len(chain.gates) - 1:
            candidates.append((chain.strip_x[-1] + 0.6, chain.gate_x[-1]))
        best = None
        for contact, gx in candidates:
            if (t.side, round(contact, 3)) in taken:
                continue
            t.contact, t.x = contact, gx
            score = cost(t, channel.terminals, channel.fixed) + 0.1 * (contact != gx) + 0.2 * (abs(contact - gx) > 0.3)
            if t.net in channel.fixed and any(abs(contact - sx) < 0.5 for sx in lines[t.side] + channel.keep[t.side]):
                score += 100  # the jog would pass a line via of the row
            if best is None or score < best[0]:
                best = (score, contact, gx)
        t.contact, t.x = best[1], best[2]
        taken.add((t.side, round(best[1], 3)))


def cost(t, terminals, fixed={}):
    score = 0
    sides = {}
    for o in terminals:
        if o is t or o.net == t.net or (o.real == t.real and abs(o.x - t.x) < 0.01):
            continue
        for layer_a, a0, a1, kind_a in occupancy(t):
            for layer_b, b0, b1, kind_b in occupancy(o):
                space = 0.21 if layer_a == "metal2" else 0.18
                if layer_a != layer_b or max(a0, b0) - min(a1, b1) >= space - 1e-6:
                    continue
                if "full" in (kind_a, kind_b) or kind_a == kind_b != "track":
                    score += 100
                elif t.net in fixed and kind_a == "track" and kind_b == t.side:
                    score += 100
                elif t.net in fixed and kind_a == kind_b == "track" and fixed.get(o.net) == fixed[t.net]:
                    score += 100
                elif kind_a == "track" and kind_b != "track":
                    score += 1
                    sides.setdefault(o.net, set()).add(kind_b)
    return score + 50 * sum(1 for found in sides.values() if len(found) > 1)


def find_chain(lower, upper, terminal):
    for row in (lower, upper):
        for chain in row.chains:
            if chain and terminal in getattr(chain, "terminals", []):
                return chain


def riser(chain, net, counts):
    """A strip that reaches the channel: not a supply and not a node inside its chain."""
    if net in SUPPLIES:
        return False
    inside = counts[net] == chain.strips.count(net)
    return not inside or (chain.strips.count(net) > 1 and not strapped(chain, net, counts)) \
        or net in ("above", "below", "bpos", "bneg") or net.startswith("dac")


def strapped(chain, net, counts):
    """Strips of a node inside the chain, joined beyond the rail-side ends where no supply strip lies between."""
    if net in SUPPLIES or chain.strips.count(net) < 2 or counts[net] != chain.strips.count(net):
        return False
    indices = [i for i, strip in enumerate(chain.strips) if strip == net]
    return not any(strip in SUPPLIES for strip in chain.strips[indices[0]:indices[-1]])


def gate_groups(chain):
    groups = []
    for i, net in enumerate(chain.gates):
        if groups and chain.gates[groups[-1][-1]] == net:
            groups[-1].append(i)
        else:
            groups.append([i])
    return groups


def wire_strips(cell, row, channel, counts, rail, exits, bottom, top, placed):
    sign = 1 if row.lower else -1  # toward the channel
    for chain, device in zip(row.chains, row.devices):
        if device is None:
            continue
        edge = device.top if row.lower else device.y
        far = device.y if row.lower else device.top

        # STRIPS
        for index, net in enumerate(chain.strips):
            a, b = device.strips[index]
            if net in SUPPLIES:
                end = rail[1] if row.lower else rail[0]
                rect(cell, "metal1", a, far, b, end + (-0.1 if row.lower else 0.1))
            elif index == 0 and chain.jumper:
                # joined on M1 beyond the rail-side ends to the last strip of the chain before
                before = row.devices[row.devices.index(device) - 1]
                c, d = before.strips[-1]
                other = before.y if row.lower else before.top
                level = min(far, other) - 0.46 if row.lower else max(far, other) + 0.46
                rect(cell, "metal1", a, far, b, level + sign * 0.13)
                rect(cell, "metal1", c, other, d, level + sign * 0.13)
                rect(cell, "metal1", c, level, b, level + sign * 0.26)
            elif riser(chain, net, counts):
                column = device.drain_via(cell, index)
                x = device.centre(index)
                side = "bottom" if row.lower else "top"
                name = track_net(net, side, channel.split)
                if name in channel.track:
                    track = channel.y(channel.track[name])
                    start = column[3] if row.lower else column[1]
                    end = track + sign * 0.145
                    if net in channel.split:
                        end = channel.top if row.lower else channel.bottom
                    vwire(cell, "metal2", x, start - sign * 0.1, end)
                    near = [v for v, kind in placed.get((round(track, 3), name), []) if abs(v - x) < 0.45]
                    if near:
                        rect(cell, "metal2", min(x, near[0]) - 0.145, track - 0.145, max(x, near[0]) + 0.145, track + 0.145)
                    else:
                        via(cell, x, track, "metal2", "metal3")
                        placed.setdefault((round(track, 3), name), []).append((x, "strip"))
                line = getattr(channel, "lines", {}).get((side, net))
                if line is not None:
                    # a driver of a global net also reaches its line over the row
                    start = column[1] if row.lower else column[3]
                    vwire(cell, "metal2", x, line, start + sign * 0.1, 0.29 if abs(start - line) < 0.8 else None)
                    assert abs(x - KEEP_OUT) > 0.5, net
                    via(cell, x, line, "metal2", "metal5")
                    channel.line_x.setdefault((side, net), []).append(x)
                if net in exits and row.lower and net not in row.exited:
                    row.exited.add(net)
                    vwire(cell, "metal2", x, bottom, column[1] + 0.1)
                    label(cell, "metal2", net, x, bottom + 0.1)
                if net in exits and not row.lower and net not in row.exited:
                    row.exited.add(net)
                    vwire(cell, "metal2", x, column[3] - 0.1, top)
                    label(cell, "metal2", net, x, top - 0.1)
            if net not in SUPPLIES and not strapped(chain, net, counts) and device.width < 0.6:
                # short strips fall under the M1 minimum area
                rect(cell, "metal1", a, far, b, far - sign * 0.3)
        for net in set(chain.strips):
            if strapped(chain, net, counts):
                indices = [i for i, s in enumerate(chain.strips) if s == net]
                device.strap(cell, indices, "bottom" if row.lower else "top")



def wire_gates(cell, row, channel, placed):
    sign = 1 if row.lower else -1
    for chain, device in zip(row.chains, row.devices):
        if device is None:
            continue
        edge = device.top if row.lower else device.y
        for t in chain.terminals:
            y = channel.y(channel.track[t.net])
            key = (round(y, 3), t.net)
            # a contact close to a via of its own net shares or bridges to it
            near = [(x, kind) for x, kind in placed.get(key, []) if abs(x - t.contact) < 0.545]
            if near and (near[0][1] == "gate" and abs(near[0][0] - t.contact) < 0.41):
                t.contact = near[0][0]
            elif not near or abs(near[0][0] - t.contact) >= 0.41:
                placed.setdefault(key, []).append((t.contact, "gate"))
            xs = [(device.gates[i][0] + device.gates[i][1]) / 2 for i in t.group]
            half = chain.l / 2
            if len(t.group) > 1:
                rect(cell, "gatpoly", xs[0] - half, edge + sign * 0.1, xs[-1] + half, edge + sign * 0.4)
            rect(cell, "gatpoly", t.x - half, edge + sign * 0.1, t.x + half, y - sign * 0.15)
            low, high = min(t.x, t.contact), max(t.x, t.contact)
            # poly pads of one net on one track either merge or keep their space
            for x, kind in placed.get(key, []):
                if kind == "gate" and low - 0.5 < x < high + 0.5:
                    low, high = min(low, x), max(high, x)
            rect(cell, "gatpoly", low - 0.15, y - 0.15, high + 0.15, y + 0.15)
            if near and near[0][1] == "gate" and abs(near[0][0] - t.contact) < 0.41:
                continue
            rect(cell, "cont", t.contact - CONT / 2, y - CONT / 2, t.contact + CONT / 2, y + CONT / 2)
            rect(cell, "metal1", t.contact - 0.145, y - 0.18, t.contact + 0.145, y + 0.18)
            rect(cell, "via1", t.contact - 0.095, y - 0.095, t.contact + 0.095, y + 0.095)
            rect(cell, "metal2", t.contact - 0.19, y - 0.19, t.contact + 0.19, y + 0.19)
            if near:
                other = near[0][0]
                rect(cell, "metal2", min(other, t.contact), y - 0.145, max(other, t.contact), y + 0.145)
                if abs(other - t.contact) < 0.41:
                    continue
            rect(cell, "via2", t.contact - 0.095, y - 0.095, t.contact + 0.095, y + 0.095)
            rect(cell, "metal3", t.contact - 0.145, y - 0.145, t.contact + 0.145, y + 0.145)
            if t.net in channel.fixed:
                # jog over the own row to the net's line
                line = channel.lines[(t.side, t.real)]
                vwire(cell, "metal3", t.contact, min(y, line), max(y, line), 0.29 if abs(y - line) < 0.7 else None)
                via(cell, t.contact, line, "metal3", "metal5")
                channel.line_x.setdefault((t.side, t.real), []).append(t.contact)

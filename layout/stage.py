import math

import gdstk

from comparator import comparator
from mdac_caps import CLEAR, COLUMNS, MIDDLE, TRACK, UNIT, column_x, mdac_caps, tab_x
from nswitch import nswitch
from ota import ota
from parts import hwire, label, rect, top_via, via, vwire
from stage_decoder import stage_decoder
from tgate import tgate

# The stage is mirror-symmetric about x = 0, p side on the left. From the bottom: the OTA,
# the summing switches, the capacitor array with its top-plate buses facing the OTA, the
# two rows of transmission gates, the channel of signal tracks, and the comparators. The
# summing nodes run on TopMetal1 straight down from the bus ends into the OTA's input
# tracks, with nothing but the summing switches beside them. Clocks, references and the
# decoder's selects stay above the array, where the bottom plates are.
ARRAY_Y = 50.0
SWITCH_Y = 45.2
GATE_Y = 73.5
CHANNEL_Y = 84.4
PITCH = 0.6
SUM_X = 3.5          # summing-node columns, over the OTA's input tracks
EDGE = 62.5          # port ends of the tracks
VSS_X = 61.0         # supply straps on M2
VDD_X = 61.8

# channel tracks from the bottom; a pair "a|b" is split at the centre line
CHANNEL = ["voutp|voutn", "vinp", "vinn", "vrefp", "vrefn", "vcm", "phs", "phsb", "pha", "phab",
           "dacp", "dacpb", "dacz", "daczb", "dacn", "dacnb", "thi", "tlo", "cmp",
           "vcmi", "sums", "wake", "wakeb", "pdb"]
Y_CHANNEL = {net: CHANNEL_Y + PITCH * index for index, entry in enumerate(CHANNEL) for net in entry.split("|")}
PORTS_LEFT = ["vinp", "vinn", "vrefp", "vrefn", "phs", "phsb", "pha", "phab", "thi", "tlo", "cmp",
              "vcmi", "sums", "wake", "wakeb", "pdb", "vcm"]

# p-side gates from the outer end inwards: name, bottom plate, other side, enable pair,
# and the x of the bottom-plate drop in the gate, clear of the array's tab vias
GATES = [
    ("flip", "cf", "vout", ("pha", "phab"), 2.36),
    ("samplef", "cf", "vin", ("phs", "phsb"), 2.36),
    ("samples", "cs", "vin", ("phs", "phsb"), 3.89),
    ("dacp", "cs", "vrefp", ("dacp", "dacpb"), 2.36),
    ("dacz", "cs", "vcm", ("dacz", "daczb"), 2.36),
    ("dacn", "cs", "vrefn", ("dacn", "dacnb"), 0.83),
]
GATE_X = [-54.0, -45.0, -36.0, -27.0, -18.0, -9.0]
# the n side swaps the references, so D = +1 moves the two sides apart
SIDE_NETS = {
    -1: {"cs": "csp", "cf": "cfp", "vout": "voutp", "vin": "vinp", "vrefp": "vrefp", "vrefn": "vrefn", "vcm": "vcm"},
    1: {"cs": "csn", "cf": "cfn", "vout": "voutn", "vin": "vinn", "vrefp": "vrefn", "vrefn": "vrefp", "vcm": "vcm"},
}

# OTA pins reached from outside the cell
OTA_CLOCKS = {"rst": ("rsts", -3.0), "rstb": ("rstsb", -3.6), "pha": ("pha", -4.2), "phab": ("phab", -4.8),
              "phr": ("phs", -5.4), "phrb": ("phsb", -6.0)}
# the decoder, flipped so that its selects face the channel, and the track above it
DECODER_BOTTOM = 99.4
DECODER_SHIFT = -0.4  # selects clear of the gates' risers and the centre column
TOP_Y = {net: 132.0 + PITCH * index for index, net in enumerate(["pdb", "dl", "above", "below", "bpos", "bneg"])}
LANE = {"voutp": -57.0, "pha": -57.6, "phab": -58.2, "phs": -58.8, "phsb": -59.4}
COMPARATOR_X = 38.0
COMPARATOR_Y = 101.0
# comparator inputs dropped from the channel, at cell x (left-hand cell)
COMPARATOR_DROPS = {"inp": (-1.2, 6.1), "inn": (-3.6, 6.7), "refp": (2.0, 7.3), "refn": (0.0, 7.9),
                    "clk": (-9.5, 12.9)}


def bare(child, name):
    """A copy of a drawn cell without its labels, so its pins take the stage's names."""
    copy = child.copy(name)
    copy.remove(*copy.labels)
    return copy


class Placed:
    """A child placed at (x, y), mirrored left to right about x, or flipped about y, or both."""

    def __init__(self, cell, child, x, y, mirror=False, flip=False):
        drawn, copy = child
        self.x, self.y, self.mirror, self.flip = x, y, mirror, flip
        self.ports = {lab.text: lab.origin for lab in drawn.labels}
        rotation = math.pi if mirror else 0
        cell.add(gdstk.Reference(copy, (x, y), rotation=rotation, x_reflection=mirror != flip))

    def at(self, u, v):
        return (self.x - u if self.mirror else self.x + u, self.y - v if self.flip else self.y + v)

    def port(self, name):
        return self.at(*self.ports[name])


def drop(cell, x, y_from, y_to, bottom_from, bottom_to):
    """A via stack onto M4 at each end and an M4 wire between them."""
    via(cell, x, y_from, bottom_from, "metal4")
    vwire(cell, "metal4", x, y_from, y_to)
    via(cell, x, y_to, bottom_to, "metal4")


def stage(kit):
    cell = gdstk.Cell("stage")
    spans = {}
    children = {}
    for name, draw in (("ota", ota), ("mdac_caps", mdac_caps), ("nswitch", nswitch), ("tgate", tgate),
                       ("comparator", comparator), ("stage_decoder", stage_decoder)):
        drawn = draw(kit)
        children[name] = (drawn, bare(drawn, "stage_" + name))

    def tap(net, x):
        spans.setdefault(net, []).append(x)

    # OTA
    amplifier = Placed(cell, children["ota"], 0, 0)

    # SUMMING NODES
    # Each bus runs on from its inner end to the column above the OTA's input track;
    # topp drives inn and topn drives inp, as in the schematic.
    Placed(cell, children["mdac_caps"], 0, ARRAY_Y)
    bus_low, bus_high = ARRAY_Y - CLEAR - 1.64, ARRAY_Y - CLEAR
    for side, pin in ((-1, "inn"), (1, "inp")):
        x = side * SUM_X
        _, y = amplifier.port(pin)
        inner = column_x(4) + UNIT if side < 0 else column_x(6)
        rect(cell, "topmetal1", min(inner, x - 0.82), bus_low, max(inner, x + 0.82), bus_high)
        rect(cell, "topmetal1", x - 0.82, y - 0.82, x + 0.82, bus_high)
        via(cell, x, y, "metal3", "metal5")
        top_via(cell, x, y)

        # summing switch under the column, its drain on the node
        switch = Placed(cell, children["nswitch"], side * (SUM_X + 0.66), SWITCH_Y, mirror=side > 0)
        x_drain, y_drain = switch.port("a")
        via(cell, x_drain, y_drain, "metal2", "metal5")
        top_via(cell, x_drain, y_drain)
        via(cell, x, switch.port("b")[1], "metal1", "metal3")
        via(cell, x, switch.port("en")[1], "metal1", "metal3")
        x_tie, y_tie = switch.port("vss")
        rect(cell, "metal1", x_tie - 0.25, 42.5, x_tie + 0.25, y_tie)
    hwire(cell, "metal3", -SUM_X - 0.145, SUM_X + 0.145, SWITCH_Y - 0.33)
    hwire(cell, "metal3", -SUM_X - 0.145, SUM_X + 0.145, SWITCH_Y + 2.35)

    # CENTRE COLUMN
    # Lines that leave the middle of the OTA or the summing switches rise on M4 between
    # the summing columns, under the dummy column of the array, to the channel.
    drop(cell, 0.6, SWITCH_Y - 0.33, Y_CHANNEL["vcmi"], "metal3", "metal3")
    tap("vcmi", 0.6)
    drop(cell, 1.2, SWITCH_Y + 2.35, Y_CHANNEL["sums"], "metal3", "metal3")
    tap("sums", 1.2)
    # wake and wakeb sit between drain columns, so they leave upwards on M1 first
    for net, column, jog in (("wakeb", 1.8, 44.3), ("wake", 2.4, 43.7)):
        x, y = amplifier.port(net)
        vwire(cell, "metal1", x, y, 33.0)
        drop(cell, x, 33.0, jog, "metal1", "metal3")
        hwire(cell, "metal3", column - 0.145, x + 0.145, jog)
        drop(cell, column, jog, Y_CHANNEL[net], "metal3", "metal3")
        tap(net, column)
    _, y = amplifier.port("pdb")
    drop(cell, -3.9, y, 44.3, "metal1", "metal3")
    hwire(cell, "metal3", -3.9 - 0.145, -1.2 + 0.145, 44.3)
    drop(cell, -1.2, 44.3, TOP_Y["pdb"], "metal3", "metal3")
    via(cell, -1.2, Y_CHANNEL["pdb"], "metal3", "metal4")
    tap("pdb", -1.2)

    # BOTTOM-PLATE DROPS AND GATES
    tracks = {}
    for side in (-1, 1):
        nets = SIDE_NETS[side]
        for (name, plate, other, (enable, enable_bar), drop_x), x0 in zip(GATES, GATE_X):
            gate = Placed(cell, children["tgate"], side * -x0, GATE_Y, mirror=side > 0)
            x, y = gate.at(drop_x, -0.33)
            track_y = ARRAY_Y + TRACK[nets[plate]]
            drop(cell, x, y, track_y, "metal1", "metal3")
            tracks.setdefault(nets[plate], []).append(x)
            x, y = gate.port("a")
            x = gate.at(2.36, 0)[0]
            other_net = nets[other]
            drop(cell, x, y, Y_CHANNEL[other_net], "metal2", "metal3")
            tap(other_net, x)
            for pin, net in (("en", enable), ("enb", enable_bar)):
                x, y = gate.port(pin)
                drop(cell, x, y, Y_CHANNEL[net], "metal1", "metal3")
                tap(net, x)

            # supplies: vss on M2 below the row, vdd on M3 below that
            x, y = gate.port("vss")
            vwire(cell, "metal1", x, GATE_Y - 1.0, y, 0.5)
            via(cell, x, GATE_Y - 1.0, "metal1", "metal2")
            x, y = gate.port("vdd")
            vwire(cell, "metal1", x, GATE_Y - 1.75, y, 0.5)
            via(cell, x, GATE_Y - 1.75, "metal1", "metal3")
    # the bottom-plate tracks run on to the drops of their gates
    for column, net in enumerate(COLUMNS):
        if net != "dummy":
            tracks[net].append(tab_x(column))
    for net, xs in tracks.items():
        y = ARRAY_Y + TRACK[net]
        hwire(cell, "metal3", min(xs) - 0.145, max(xs) + 0.145, y, 0.29)
    hwire(cell, "metal2", -VSS_X - 0.1, VSS_X + 0.1, GATE_Y - 1.0, 0.3)
    hwire(cell, "metal3", -VDD_X - 0.145, VDD_X + 0.145, GATE_Y - 1.75, 0.3)
    via(cell, -VDD_X, GATE_Y - 1.75, "metal2", "metal3")
    via(cell, VDD_X, GATE_Y - 1.75, "metal2", "metal3")

    # COMPARATORS
    # The high one on the left, the low one its mirror image on the right; each takes the
    # stage input on inp and inn and its threshold pair on refp and refn.
    thresholds = {-1: {"refp": "thi", "refn": "tlo"}, 1: {"refp": "tlo", "refn": "thi"}}
    comparators = {}
    tops = {}
    for side in (-1, 1):
        comparators[side] = block = Placed(cell, children["comparator"], side * COMPARATOR_X, COMPARATOR_Y, mirror=side > 0)
        nets = {"inp": "vinp", "inn": "vinn", "clk": "cmp", **thresholds[side]}
        for pin, (u, v) in COMPARATOR_DROPS.items():
            x, y = block.at(u, v)
            drop(cell, x, Y_CHANNEL[nets[pin]], y, "metal3", "metal3")
            tap(nets[pin], x)
        x, y = block.port("vdd")
        hwire(cell, "metal1", side * VDD_X, block.at(-7.2, 0)[0], y, 0.26)
        via(cell, side * VDD_X, y, "metal1", "metal2")
        for v in (-0.33, 23.13):
            x, y = block.at(0, v)
            hwire(cell, "metal1", side * VSS_X, block.at(-12.2, 0)[0], y, 0.26)
            via(cell, side * VSS_X, y, "metal1", "metal2")

    # DECODER
    # The selects drop straight to their tracks but dacn, which jogs clear of a gate's
    # riser below the decoder. The inputs and outputs rise to the tracks above it, and the
    # supply rails reach the straps on M5, over the comparators.
    (x_low, _), (x_high, y_high) = children["stage_decoder"][0].bounding_box()
    decoder = Placed(cell, children["stage_decoder"], -(x_low + x_high) / 2 + DECODER_SHIFT, DECODER_BOTTOM + y_high,
                     flip=True)
    for net in ("dacp", "dacpb", "dacz", "daczb", "dacn", "dacnb"):
        x, y = decoder.port(net)
        drop(cell, x, y, Y_CHANNEL[net], "metal2", "metal3")
        tap(net, x)
    for net in ("pdb", "dl", "bpos", "bneg"):
        x, y = decoder.port(net)
        drop(cell, x, y, TOP_Y[net], "metal2", "metal3")
        tops.setdefault(net, []).append(x)
    for net, side, u, v in (("above", -1, 2.4, 20.7), ("below", 1, -2.4, 21.3)):
        x, y = decoder.port(net)
        drop(cell, x, y, TOP_Y[net], "metal2", "metal3")
        tops.setdefault(net, []).append(x)
        x, y = comparators[side].at(u, v)
        drop(cell, x, y, TOP_Y[net], "metal3", "metal3")
        tops.setdefault(net, []).append(x)
    tops["pdb"].append(-1.2)
    for net, xs in tops.items():
        x0 = -EDGE if net in ("dl", "bpos", "bneg") else min(xs)
        hwire(cell, "metal3", x0 - 0.145, max(xs) + 0.145, TOP_Y[net])
        if x0 == -EDGE:
            label(cell, "metal3", net, -EDGE + 0.3, TOP_Y[net])
    rails = {net: [decoder.at(0, lab.origin[1])[1] for lab in children["stage_decoder"][0].labels if lab.text == net]
             for net in ("vss", "vdd")}
    # vss is reached on the decoder's own M2 spine at its right end, vdd on its rail beside it
    for net, strap, u, bottom in (("vss", VSS_X, x_high - 0.35, "metal2"), ("vdd", VDD_X, x_high - 2.16, "metal1")):
        x = decoder.at(u, 0)[0]
        for y in rails[net]:
            via(cell, x, y, bottom, "metal5")
            hwire(cell, "metal5", x, strap, y, 0.6)
            via(cell, strap, y, "metal2", "metal5")

    # LEFT LANES
    # The OTA's clocks leave its bundle to the left; those that the gates need rise on M4
    # beside the array, as does the p output, and the n output on the right.
    for pin, (net, y) in OTA_CLOCKS.items():
        end = -EDGE if net in ("rsts", "rstsb") else LANE[net]
        hwire(cell, "metal3", end - 0.145, -26.0, y)
        if net in LANE:
            drop(cell, LANE[net], y, Y_CHANNEL[net], "metal3", "metal3")
            tap(net, LANE[net])
        else:
            label(cell, "metal3", net, -EDGE + 0.3, y)
    for side, net in ((-1, "voutp"), (1, "voutn")):
        x = side * abs(LANE["voutp"])
        hwire(cell, "metal3", side * 36.9, x + side * 0.145, 8.0, 0.6)
        drop(cell, x, 8.0, Y_CHANNEL[net], "metal3", "metal3")
        tap(net, x)
        label(cell, "metal3", net, side * 50.0, 8.0)

    # OTA BIAS AND CONTROL PINS
    x_vcm = 57.6
    hwire(cell, "metal3", 36.0, x_vcm + 0.145, 21.55)
    drop(cell, x_vcm, 21.55, Y_CHANNEL["vcm"], "metal3", "metal3")
    tap("vcm", x_vcm)
    hwire(cell, "metal3", 4.4, EDGE, 19.75)
    label(cell, "metal3", "vbp", EDGE - 0.3, 19.75)
    hwire(cell, "metal3", -EDGE, -42.2, 20.15, 0.3)
    label(cell, "metal3", "vbn", -EDGE + 0.3, 20.15)
    x, y = amplifier.port("pd")
    drop(cell, -6.0, y, -7.0, "metal3", "metal3")
    hwire(cell, "metal3", -EDGE, -6.0 + 0.145, -7.0)
    label(cell, "metal3", "pd", -EDGE + 0.3, -7.0)

    # SUPPLIES
    for side in (-1, 1):
        for y in (-1.25, 42.5):
            hwire(cell, "metal1", side * 44.0, side * (VSS_X + 0.145), y, 0.6)
            via(cell, side * VSS_X, y, "metal1", "metal2")
        hwire(cell, "metal1", side * 35.0, side * (VDD_X + 0.145), 18.0, 0.6)
        via(cell, side * VDD_X, 18.0, "metal1", "metal2")
        # dummy units of the array, from the M5 tab of the end column
        x_tab = side * -(column_x(0) - 1.25)
        y_tab = ARRAY_Y + MIDDLE
        rect(cell, "metal5", min(x_tab, side * VSS_X), y_tab - 0.4, max(x_tab, side * VSS_X), y_tab + 0.4)
        via(cell, side * VSS_X, y_tab, "metal2", "metal5")
    for x in (-VSS_X, VSS_X):
        vwire(cell, "metal2", x, -1.25, max(rails["vss"]), 0.4)
    for x in (-VDD_X, VDD_X):
        vwire(cell, "metal2", x, 18.0, max(rails["vdd"] + [COMPARATOR_Y + 17.03]), 0.4)
    label(cell, "metal2", "vss", -VSS_X, 30.0)
    label(cell, "metal2", "vdd", -VDD_X, 30.0)

    # CHANNEL
    for net, xs in spans.items():
        y = Y_CHANNEL[net]
        x0, x1 = min(xs), max(xs)
        if net in PORTS_LEFT:
            x0 = -EDGE
            label(cell, "metal3", net, -EDGE + 0.3, y)
        hwire(cell, "metal3", x0 - 0.145, x1 + 0.145, y)
    return cell

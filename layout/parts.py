import math
import os
import sys
import tempfile

import gdstk

# GDS LAYERS
LAYER = {
    "activ": (1, 0),
    "gatpoly": (5, 0),
    "cont": (6, 0),
    "metal1": (8, 0),
    "psd": (14, 0),
    "extblock": (111, 0),
    "via1": (19, 0),
    "metal2": (10, 0),
    "via2": (29, 0),
    "metal3": (30, 0),
    "via3": (49, 0),
    "metal4": (50, 0),
    "via4": (66, 0),
    "metal5": (67, 0),
    "nwell": (31, 0),
    "mim": (36, 0),
    "topvia1": (125, 0),
    "topmetal1": (126, 0),
}
PIN = {"metal1": (8, 2), "metal2": (10, 2), "metal3": (30, 2), "metal4": (50, 2),
       "metal5": (67, 2), "topmetal1": (126, 2)}
METALS = ["metal1", "metal2", "metal3", "metal4", "metal5"]
VIAS = ["via1", "via2", "via3", "via4"]

# DESIGN RULES, um
VIA = 0.19
VIA_SPACE = 0.22
CONT = 0.16
M1_WIDTH = 0.16
M1_SPACE = 0.18
MN_WIDTH = 0.20
MN_SPACE = 0.21
GRID = 0.005


def snap(value):
    return round(value / GRID) * GRID


def rect(cell, layer, x0, y0, x1, y1):
    number, datatype = LAYER[layer]
    cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))),
                             (snap(max(x0, x1)), snap(max(y0, y1))),
                             layer=number, datatype=datatype))
    return (min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))


def hwire(cell, layer, x0, x1, y, width=None):
    width = width or (M1_WIDTH if layer == "metal1" else MN_WIDTH)
    return rect(cell, layer, x0, y - width / 2, x1, y + width / 2)


def vwire(cell, layer, x, y0, y1, width=None):
    width = width or (M1_WIDTH if layer == "metal1" else MN_WIDTH)
    return rect(cell, layer, x - width / 2, y0, x + width / 2, y1)


def via(cell, x, y, bottom, top, columns=1, rows=1):
    """Via stack from metal bottom to metal top, centred on (x, y)."""
    first, last = METALS.index(bottom), METALS.index(top)
    pitch = VIA + VIA_SPACE
    half_x = (columns * VIA + (columns - 1) * VIA_SPACE) / 2
    half_y = (rows * VIA + (rows - 1) * VIA_SPACE) / 2
    for level in range(first, last):
        for i in range(columns):
            for j in range(rows):
                vx = x - half_x + i * pitch
                vy = y - half_y + j * pitch
                rect(cell, VIAS[level], vx, vy, vx + VIA, vy + VIA)
    # 0.05 endcap on every side covers both enclosure rules at once; a lone via's inner pads
    # are stretched along y to the 0.144 um2 minimum area of Metal2 to Metal5
    for level in range(first, last + 1):
        stretch = 0.11 if first < level < last and rows == 1 and columns == 1 else 0
        rect(cell, METALS[level], x - half_x - 0.05, y - half_y - 0.05 - stretch,
             x + half_x + 0.05, y + half_y + 0.05 + stretch)


def label(cell, layer, text, x, y):
    number, datatype = PIN[layer]
    half = 0.05
    cell.add(gdstk.rectangle((snap(x - half), snap(y - half)), (snap(x + half), snap(y + half)),
                             layer=number, datatype=datatype))
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=number, texttype=datatype))


class Kit:
    """The kit's PCells through the klayout module, one device at a time."""

    def __init__(self, workdir):
        self.workdir = workdir
        self.cache = {}
        pdk = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
        sys.path += [pdk, os.path.join(pdk, "pycell4klayout-api", "source", "python")]
        # The PCell library writes preprocessed modules under the temporary folder on import,
        # so it gets a folder of its own to avoid clashing with other runs on the machine.
        tempfile.tempdir = workdir
        import klayout.db
        sys.modules["pya"] = klayout.db
        import sg13g2_pycell_lib  # noqa: F401  (registers SG13_dev)
        self.db = klayout.db
        self.layout = klayout.db.Layout()

    def device(self, kind, **params):
        name = kind + "_" + "_".join(f"{key}{value}" for key, value in sorted(params.items()))
        name = name.replace(".", "p")
        if name in self.cache:
            return self.cache[name]
        pcell = self.layout.create_cell(kind, "SG13_dev", {key: str(value) for key, value in params.items()})
        static = self.db.Layout()
        static.dbu = self.layout.dbu
        target = static.create_cell(name)
        target.copy_tree(pcell)
        target.flatten(True)
        path = os.path.join(self.workdir, name + ".gds")
        static.write(path)
        cell = gdstk.read_gds(path).cells[0]
        os.remove(path)
        self.cache[name] = cell
        return cell


class Mos:
    """A placed MOS PCell with the positions of its fingers."""

    def __init__(self, cell, kit, kind, w, l, ng, x, y, mirror=False):
        """Origin (x, y) at the lower left of the active area; a mirrored device is flipped
        left to right about x, so it lies to the left of x."""
        self.device = kit.device(kind, w=f"{w}u", l=f"{l}u", ng=ng)
        self.width = w / ng
        self.l = l
        self.ng = ng
        self.x = x
        self.y = y
        if mirror:
            self.reference = gdstk.Reference(self.device, (x, y), rotation=math.pi, x_reflection=True)
        else:
            self.reference = gdstk.Reference(self.device, (x, y))
        cell.add(self.reference)
        place = (lambda a, b: (x - b, x - a)) if mirror else (lambda a, b: (x + a, x + b))
        strips = set()
        for polygon in self.device.get_polygons(layer=LAYER["metal1"][0], datatype=0):
            (x0, y0), (x1, y1) = polygon.bounding_box()
            if abs((y1 - y0) - self.width) < 1e-3:
                strips.add(place(round(x0, 3), round(x1, 3)))
        gates = set()
        for polygon in self.device.get_polygons(layer=LAYER["gatpoly"][0], datatype=0):
            (x0, y0), (x1, y1) = polygon.bounding_box()
            gates.add(place(round(x0, 3), round(x1, 3)))
        # strip 0 is the source side of the PCell, mirrored or not
        self.strips = sorted(strips, reverse=mirror)
        self.gates = sorted(gates, reverse=mirror)
        assert len(self.strips) == ng + 1 and len(self.gates) == ng, (kind, w, l, ng)

    @property
    def top(self):
        return self.y + self.width

    @property
    def left(self):
        return min(a for a, b in self.strips) - 0.07

    @property
    def right(self):
        return max(b for a, b in self.strips) + 0.07

    def centre(self, index):
        a, b = self.strips[index]
        return (a + b) / 2

    def gate_bar(self, cell, side="top"):
        """Poly bar over every gate end on one side, contacted, with an M1 bar on it."""
        centres = [(a + b) / 2 for a, b in self.gates]
        if side == "top":
            base, sign = self.top, 1
        else:
            base, sign = self.y, -1
        x0, x1 = min(centres) - 0.15, max(centres) + 0.15
        # widen short gates so that the contacts keep 0.07 of poly around them
        rect(cell, "gatpoly", min(x0, min(a for a, b in self.gates)), base + sign * 0.18,
             max(x1, max(b for a, b in self.gates)), base + sign * 0.50)
        for centre in centres:
            rect(cell, "cont", centre - CONT / 2, base + sign * 0.27, centre + CONT / 2, base + sign * 0.43)
        # at least 0.4 of M1 for its minimum area
        x0, x1 = min(x0 + 0.02, (x0 + x1) / 2 - 0.2), max(x1 - 0.02, (x0 + x1) / 2 + 0.2)
        return rect(cell, "metal1", x0, base + sign * 0.22, x1, base + sign * 0.48)

    def gate_pad(self, cell, index, side="top"):
        """Contact on one gate end alone, for fingers that belong to different nets."""
        a, b = self.gates[index]
        centre = (a + b) / 2
        base, sign = (self.top, 1) if side == "top" else (self.y, -1)
        rect(cell, "gatpoly", min(a, centre - 0.15), base + sign * 0.18, max(b, centre + 0.15), base + sign * 0.50)
        rect(cell, "cont", centre - CONT / 2, base + sign * 0.27, centre + CONT / 2, base + sign * 0.43)
        return rect(cell, "metal1", centre - 0.2, base + sign * 0.22, centre + 0.2, base + sign * 0.48)

    def gate_y(self, side="top"):
        return self.top + 0.35 if side == "top" else self.y - 0.35

    def strap(self, cell, indices, side="bottom", reach=0.46):
        """M1 bar joining the listed strips beyond the active area on one side."""
        if side == "top":
            base, sign = self.top, 1
        else:
            base, sign = self.y, -1
        edges = []
        for index in indices:
            a, b = self.strips[index]
            rect(cell, "metal1", a, base, b, base + sign * (reach - 0.13))
            edges += [a, b]
        return rect(cell, "metal1", min(edges), base + sign * (reach - 0.26), max(edges), base + sign * reach)

    def drain_via(self, cell, index, top="metal2", rows=None):
        """Via1 column on one strip, widened in M1 for the via enclosure."""
        x = self.centre(index)
        pitch = VIA + VIA_SPACE
        rows = rows or max(1, int((self.width - 0.1) // pitch))
        y = self.y + self.width / 2
        via(cell, x, y, "metal1", top, rows=rows)
        half = (rows * VIA + (rows - 1) * VIA_SPACE) / 2 + 0.05
        return (x - VIA / 2 - 0.05, y - half, x + VIA / 2 + 0.05, y + half)


def riser(cell, x, start, end, track_layer="metal3"):
    """Via1 onto M1 at (x, start), M2 up or down to end, then a via onto the track there."""
    via(cell, x, start, "metal1", "metal2")
    # a short riser is as wide as its pads, to leave no notch between them
    vwire(cell, "metal2", x, start, end, 0.29 if abs(end - start) < 0.7 else None)
    if track_layer != "metal2":
        via(cell, x, end, "metal2", track_layer)


def track(cell, y, x0, x1, layer="metal3"):
    """Horizontal track on M3 that reaches past the via pads at both ends."""
    return hwire(cell, layer, min(x0, x1) - 0.145, max(x0, x1) + 0.145, y)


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


def top_via(cell, x, y):
    """TopVia1 with its M5 pad and a TopMetal1 pad."""
    rect(cell, "topvia1", x - 0.21, y - 0.21, x + 0.21, y + 0.21)
    rect(cell, "metal5", x - 0.31, y - 0.31, x + 0.31, y + 0.31)
    rect(cell, "topmetal1", x - 0.82, y - 0.82, x + 0.82, y + 0.82)

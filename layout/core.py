"""Layout of the mainboost core (mb_lshift, mb_doubler, mb_highside): devices from the kit's KLayout PCells, wiring in gdstk."""

import argparse
import math
import os
import re
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
GRID = 0.005

# layers (number, datatype)
ACTIV = (1, 0)
POLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
PSD = (14, 0)
VIA1 = (19, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
TGO = (44, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
TEXT = 25

METALS = [METAL1, METAL2, METAL3, METAL4, METAL5]
VIAS = [VIA1, VIA2, VIA3, VIA4]


def snap(value):
    return round(round(value / GRID) * GRID, 3)


# PCells

class Kit:
    """The kit's SG13_dev PCell library, read through the klayout module."""

    def __init__(self):
        base = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/python"
        sys.path[:0] = [str(base), str(base / "pycell4klayout-api/source/python")]
        import pya
        import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
        self.library = pya.Library.library_by_name("SG13_dev")
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.made = {}

    def cell(self, pcell, name, **values):
        """One PCell variant as a gdstk cell, without its texts."""
        key = (pcell, tuple(sorted(values.items())))
        if key in self.made:
            return self.made[key]
        declaration = self.library.layout().pcell_declaration(pcell)
        parameters = {one.name: one.default for one in declaration.get_parameters()}
        parameters.update(values)
        index = self.layout.add_pcell_variant(self.library, self.library.layout().pcell_id(pcell), parameters)
        source = self.layout.cell(index).dup()
        source.flatten(True)
        made = gdstk.Cell(name)
        for layer_index in self.layout.layer_indexes():
            info = self.layout.get_info(layer_index)
            for shape in source.shapes(layer_index).each():
                if shape.is_text():
                    continue
                points = [(point.x / 1000, point.y / 1000) for point in shape.polygon.each_point_hull()]
                made.add(gdstk.Polygon(points, layer=info.layer, datatype=info.datatype))
        self.made[key] = made
        return made


def transistor(kit, kind, w, l, ng):
    pcell = {"n": "nmosHV", "p": "pmosHV"}[kind]
    label = f"{kind}hv_w{w:g}_l{l:g}_ng{ng}".replace(".", "p")
    return kit.cell(pcell, label, w=f"{w:g}u", l=f"{l:g}u", ng=str(ng))


def boxes(cell, layer):
    return [polygon.bounding_box() for polygon in cell.polygons if (polygon.layer, polygon.datatype) == layer]


class Mos:
    """A placed hv transistor: strips in the PCell's order (source first), gates and active area in the parent's coordinates."""

    def __init__(self, block, kind, w, l, ng, x, y, mirror=False):
        self.kind, self.ng = kind, ng
        self.cell = transistor(block.kit, kind, w, l, ng)
        block.place(self.cell, x, y, mirror)
        sign = -1 if mirror else 1
        activ = max(boxes(self.cell, ACTIV), key=lambda box: (box[1][0] - box[0][0]) * (box[1][1] - box[0][1]))
        self.x0, self.x1 = sorted(snap(x + sign * value) for value in (activ[0][0], activ[1][0]))
        self.y0, self.y1 = snap(y + activ[0][1]), snap(y + activ[1][1])
        self.strips = [snap(x + sign * value) for value in strip_centres(self.cell)]
        self.gates = [tuple(sorted(snap(x + sign * value) for value in (box[0][0], box[1][0])))
                      for box in sorted(boxes(self.cell, POLY))]

    @property
    def sources(self):
        return self.strips[0::2]

    @property
    def drains(self):
        return self.strips[1::2]

    @property
    def middle(self):
        return (self.y0 + self.y1) / 2


def strip_centres(cell):
    return sorted(snap((box[0][0] + box[1][0]) / 2) for box in boxes(cell, METAL1))


def extent(kit, kind, w, l, ng=1):
    """Active area of a device from its first drain strip: (left, right)."""
    cell = transistor(kit, kind, w, l, ng)
    activ = max(boxes(cell, ACTIV), key=lambda box: box[1][0] - box[0][0])
    drain = strip_centres(cell)[1]
    return snap(activ[0][0] - drain), snap(activ[1][0] - drain)


class Column:
    """An nmos with a pmos above it, either of them optional, their drains on one Metal2 line at xd.

    Every drain strip of a device gets a via at the device's middle and a Metal2 bus, and the fingers' gates are joined
    by a poly bar on the side that faces the other row. Direction -1 mirrors the column.
    """

    def __init__(self, block, xd, nmos, pmos, yp, direction=1, shared_gate=True):
        kit, mirror = block.kit, direction < 0
        self.xd, self.n, self.p = xd, None, None
        if nmos:
            self.n = Mos(block, "n", *nmos, xd - direction * strip_centres(transistor(kit, "n", *nmos))[1], 0, mirror)
        if pmos:
            self.p = Mos(block, "p", *pmos, xd - direction * strip_centres(transistor(kit, "p", *pmos))[1], yp, mirror)
        devices = [mos for mos in (self.n, self.p) if mos]
        self.x0, self.x1 = min(mos.x0 for mos in devices), max(mos.x1 for mos in devices)
        for mos in devices:
            for x in mos.drains:
                block.strip_via(x, mos.middle)
            if len(mos.drains) > 1:
                block.hline(METAL2, min(mos.drains), max(mos.drains), mos.middle, 0.4)
            if mos.ng > 1:
                y0, y1 = (mos.y1 + 0.18, mos.y1 + 0.48) if mos.kind == "n" else (mos.y0 - 0.48, mos.y0 - 0.18)
                block.box(POLY, min(mos.gates[0][0], mos.gates[-1][0]), y0, max(mos.gates[0][1], mos.gates[-1][1]), y1)
        if self.n and self.p:
            block.vline(METAL2, xd, self.n.middle, self.p.middle, 0.3)
            if shared_gate:
                g0 = min(self.n.gates[0][0], self.p.gates[0][0])
                g1 = max(self.n.gates[0][1], self.p.gates[0][1])
                # The two gates can differ in length, so a joint as wide as both stops at the PCells' end caps.
                block.box(POLY, g0, self.n.y1 + 0.18, g1, self.p.y0 - 0.18)

    @staticmethod
    def width(kit, nmos, pmos, direction=1):
        """(left, right) of a column from its drain line."""
        sides = [extent(kit, kind, *spec) for kind, spec in (("n", nmos), ("p", pmos)) if spec]
        left, right = min(side[0] for side in sides), max(side[1] for side in sides)
        return (left, right) if direction > 0 else (-right, -left)


def to_rails(block, columns, low, high, skip=()):
    """Source strips down to the low rail (nmos) and up to the high rail (pmos)."""
    for column in columns:
        if column.n and column.n not in skip:
            for x in column.n.sources:
                block.vline(METAL1, x, column.n.y0 + 0.1, low[1], 0.16)
        if column.p and column.p not in skip:
            for x in column.p.sources:
                block.vline(METAL1, x, column.p.y1 - 0.1, high[0], 0.16)


def pack(kit, specs, start, gaps, direction=1):
    """Drain lines of columns laid from start towards +x (direction 1) or -x, with the given gaps between them."""
    places, edge = [], start
    for (nmos, pmos, column_direction), gap in zip(specs, gaps):
        left, right = Column.width(kit, nmos, pmos, column_direction)
        if direction > 0:
            places.append(snap(edge - left))
            edge = places[-1] + right + gap
        else:
            places.append(snap(edge - right))
            edge = places[-1] + left - gap
    return places


# drawing

class Block:
    def __init__(self, kit, name):
        self.kit, self.name = kit, name
        self.top = gdstk.Cell(name)

    def place(self, cell, x, y, mirror=False):
        # A reflection about the x axis, then half a turn, mirrors the cell in x.
        self.top.add(gdstk.Reference(cell, (snap(x), snap(y)), rotation=math.pi if mirror else 0, x_reflection=mirror))

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.top.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def hline(self, layer, x0, x1, y, width):
        self.box(layer, min(x0, x1) - width / 2, y - width / 2, max(x0, x1) + width / 2, y + width / 2)

    def vline(self, layer, x, y0, y1, width):
        self.box(layer, x - width / 2, min(y0, y1) - width / 2, x + width / 2, max(y0, y1) + width / 2)

    def label(self, layer, text, x, y):
        self.top.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer[0], texttype=TEXT))

    def via(self, x, y, bottom=1, top=2):
        """A stack of single cuts from metal level bottom to top (6 is TopMetal1), with pads that meet the area rules."""
        pads = {1: 0.15, 2: 0.195, 3: 0.195, 4: 0.195, 5: 0.31 if top == 6 else 0.195, 6: 0.82}
        for level in range(bottom, top):
            half = 0.21 if level == 5 else 0.095
            self.box(TOPVIA1 if level == 5 else VIAS[level - 1], x - half, y - half, x + half, y + half)
        for level in range(bottom, top + 1):
            half = pads[level]
            self.box(TOPMETAL1 if level == 6 else METALS[level - 1], x - half, y - half, x + half, y + half)

    def poly_contact(self, x, y):
        """Contact on poly with a 0.3 um poly pad and a 0.3 um Metal1 pad."""
        self.box(POLY, x - 0.15, y - 0.15, x + 0.15, y + 0.15)
        self.box(CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)
        self.box(METAL1, x - 0.15, y - 0.15, x + 0.15, y + 0.15)

    def contacts(self, x0, y0, x1, y1, pitch=0.36):
        """A row or array of contacts inside a box, centred, 0.07 um in from its edges."""
        nx = max(1, int((x1 - x0 - 0.14 - 0.16) / pitch) + 1)
        ny = max(1, int((y1 - y0 - 0.14 - 0.16) / pitch) + 1)
        cx = (x0 + x1) / 2 - (nx - 1) * pitch / 2
        cy = (y0 + y1) / 2 - (ny - 1) * pitch / 2
        for i in range(nx):
            for j in range(ny):
                x, y = cx + i * pitch, cy + j * pitch
                self.box(CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)

    def tap(self, kind, x0, y0, x1, y1):
        """A well (n) or substrate (p) tie under a Metal1 strip of the same size."""
        self.box(ACTIV, x0, y0, x1, y1)
        if kind == "n":
            self.box(NWELL, x0 - 0.62, y0 - 0.62, x1 + 0.62, y1 + 0.62)
        if kind == "p":
            self.box(PSD, x0 - 0.1, y0 - 0.1, x1 + 0.1, y1 + 0.1)
        self.contacts(x0, y0, x1, y1)
        self.box(METAL1, x0, y0, x1, y1)

    def ring(self, kind, x0, y0, x1, y1, width=0.8):
        """A closed tie ring of the given outer box: n+ in the well (n) or p+ in the substrate (p)."""
        sides = [(x0, y0, x1, y0 + width), (x0, y1 - width, x1, y1), (x0, y0, x0 + width, y1), (x1 - width, y0, x1, y1)]
        for side in sides:
            self.box(ACTIV, *side)
            self.box(METAL1, *side)
            if kind == "p":
                self.box(PSD, side[0] - 0.1, side[1] - 0.1, side[2] + 0.1, side[3] + 0.1)
        for side in sides[:2]:
            self.contacts(side[0] + width, side[1], side[2] - width, side[3])
        for side in sides[2:]:
            self.contacts(*side)

    def gate_to(self, mos, y):
        """Run a device's first gate from its end to y, with a contact there."""
        g0, g1 = mos.gates[0]
        edge = mos.y1 if y > mos.y1 else mos.y0
        self.box(POLY, g0, edge, g1, y + (0.15 if y > edge else -0.15))
        self.poly_contact((g0 + g1) / 2, y)
        return (g0 + g1) / 2

    def strip_via(self, x, y):
        """Via from a device's Metal1 strip to Metal2."""
        self.box(METAL1, x - 0.145, y - 0.145, x + 0.145, y + 0.145)
        self.via(x, y)

    def mim_array(self, x0, y0, columns, rows, side):
        """cap_cmim units of side um, 0.6 um apart, on one Metal5 plate under one TopMetal1 plate. Returns the plates' box."""
        unit = self.kit.cell("cmim", f"cmim_{side:g}".replace(".", "p"), w=f"{side:g}u", l=f"{side:g}u")
        pitch = side + 0.6
        for i in range(columns):
            for j in range(rows):
                self.place(unit, x0 + i * pitch, y0 + j * pitch)
        plate = (x0 - 0.6, y0 - 0.6, x0 + columns * pitch, y0 + rows * pitch)
        self.box(METAL5, *plate)
        # TopMetal1 reaches 0.6 um past the outer MIM edges, so a strap leaving it stays clear of them (MIM.e)
        self.box(TOPMETAL1, *plate)
        return plate

    def write(self, path):
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        library.add(self.top, *self.top.dependencies(True))
        path.parent.mkdir(parents=True, exist_ok=True)
        library.write_gds(str(path))


def rails(block, segments, low, high, yp):
    """Supply rails in segments of (x0, x1, net, tie, side), below the nmos row (side -1) or above the pmos row (side 1)."""
    for x0, x1, net, kind, y in segments:
        rail = low if y < 0 else high
        if kind:
            block.tap(kind, x0, rail[0], x1, rail[1])
        else:
            block.box(METAL1, x0, rail[0], x1, rail[1])
        if kind == "n":
            block.box(NWELL, x0 - 0.62, yp - 0.62, x1 + 0.62, rail[1])


# mb_lshift

def draw_lshift(kit):
    block = Block(kit, "mb_lshift")
    yp = 8.1
    tracks = {net: 4.6 + 0.7 * n for n, net in enumerate(["IN", "inb", "na", "nb", "nbb"])}

    # input inverter, cross-coupled pair side by side, output buffer
    specs = [((1, 0.45, 1), (2, 0.4, 1), 1), ((4, 0.45, 1), (0.5, 2, 1), 1), ((4, 0.45, 1), (0.5, 2, 1), 1),
             ((1, 0.45, 1), (2, 0.4, 1), 1), ((2, 0.45, 1), (4, 0.4, 1), 1)]
    # the VCTL well of the input inverter stands 1.8 um clear of the VMAX well
    places = pack(kit, specs, 0, [4.2, 1.2, 1.2, 1.2, 0])
    inv, m1m3, m2m4, buffer, output = [Column(block, x, n, p, yp, shared_gate=(k not in (1, 2)))
                                       for k, (x, (n, p, _)) in enumerate(zip(places, specs))]
    columns = [inv, m1m3, m2m4, buffer, output]

    # rails and wells
    x_left, x_right = inv.x0 - 0.6, output.x1 + 0.6
    split = (inv.x1 + m1m3.x0) / 2
    low = (-1.5, -0.9)
    high = (max(c.p.y1 for c in columns) + 0.9, max(c.p.y1 for c in columns) + 1.5)
    rails(block, [(x_left, x_right, "VSS", "p", -1), (x_left, split - 1.6, "VCTL", "n", 1), (split + 1.6, x_right, "VMAX", "n", 1)],
          low, high, yp)
    block.box(NWELL, x_left - 0.62, yp - 0.62, split - 1.2, high[1])
    block.box(NWELL, split + 1.2, yp - 0.62, x_right + 0.62, high[1])
    block.box(TGO, x_left - 0.6, low[0] - 0.6, x_right + 0.6, high[1] + 0.6)
    to_rails(block, columns, low, high)

    # gates on Metal1 tracks, each joined to its driving drain line by a via
    gates = {"IN": [block.gate_to(inv.n, tracks["IN"]), block.gate_to(m1m3.n, tracks["IN"])],
             "inb": [block.gate_to(m2m4.n, tracks["inb"])],
             "na": [block.gate_to(m2m4.p, tracks["na"])],
             "nb": [block.gate_to(m1m3.p, tracks["nb"]), block.gate_to(buffer.n, tracks["nb"])],
             "nbb": [block.gate_to(output.n, tracks["nbb"])]}
    drivers = {"inb": inv.xd, "na": m1m3.xd, "nb": m2m4.xd, "nbb": buffer.xd}
    for net, xs in gates.items():
        ends = xs + ([drivers[net]] if net in drivers else [])
        block.hline(METAL1, min(ends), max(ends), tracks[net], 0.3)
        if net in drivers:
            block.via(drivers[net], tracks[net])

    # ports
    block.label(METAL1, "IN", gates["IN"][0], tracks["IN"])
    block.label(METAL2, "OUT", output.xd, (output.n.y1 + output.p.y0) / 2)
    block.label(METAL1, "VSS", x_left + 0.5, sum(low) / 2)
    block.label(METAL1, "VCTL", x_left + 0.5, sum(high) / 2)
    block.label(METAL1, "VMAX", x_right - 0.5, sum(high) / 2)
    return block


# mb_doubler

def draw_doubler(kit):
    block = Block(kit, "mb_doubler")
    yp = 6.1
    tracks = {net: 2.6 + 0.7 * n for n, net in enumerate(["CLK", "clkb", "clkd", "top_a", "top_b"])}

    # Half A from the centre outwards: clock buffer, switch pair (xna, xpa), bottom-plate driver.
    # Half B is its mirror image.
    buffer, switch, driver = ((1, 0.45, 1), (1, 0.4, 1)), ((2, 0.45, 1), (2, 0.4, 1)), ((2, 0.45, 1), (8, 0.4, 1))
    # the switch pair's VPUMP well stands 1.8 um clear of the VCTL wells beside it
    gaps = [4.2, 4.2, 0]
    half_a = pack(kit, [(*buffer, 1), (*switch, 1), (*driver, 1)], -1.5, gaps, direction=-1)
    half_b = pack(kit, [(*buffer, -1), (*switch, -1), (*driver, -1)], 1.5, gaps, direction=1)
    xi1, xa, da = [Column(block, x, n, p, yp) for x, (n, p) in zip(half_a, [buffer, switch, driver])]
    xi2, xb, db = [Column(block, x, n, p, yp, direction=-1) for x, (n, p) in zip(half_b, [buffer, switch, driver])]
    columns = [da, xa, xi1, xi2, xb, db]

    # rails: VSS below and VCTL above the buffers and drivers, VCTL below and VPUMP above the switch pairs
    low = (-1.5, -0.9)
    high = (max(c.p.y1 for c in columns) + 0.9, max(c.p.y1 for c in columns) + 1.5)
    cuts = [da.x0 - 0.6, (da.x1 + xa.x0) / 2, (xa.x1 + xi1.x0) / 2, (xi2.x1 + xb.x0) / 2, (xb.x1 + db.x0) / 2, db.x1 + 0.6]
    nets = [("VSS", "VCTL"), ("VCTL", "VPUMP"), ("VSS", "VCTL"), ("VCTL", "VPUMP"), ("VSS", "VCTL")]
    segments = []
    for k, (bottom, top) in enumerate(nets):
        x0 = cuts[k] + (0 if k == 0 else 1.6)
        x1 = cuts[k + 1] - (0 if k == len(nets) - 1 else 1.6)
        segments.append((x0 if bottom == "VSS" else cuts[k] + 0.5, x1 if bottom == "VSS" else cuts[k + 1] - 0.5,
                         bottom, "p" if bottom == "VSS" else None, -1))
        segments.append((x0, x1, top, "n", 1))
    rails(block, segments, low, high, yp)
    for k in range(len(nets)):
        block.box(NWELL, cuts[k] + (-0.62 if k == 0 else 1.2), yp - 0.62, cuts[k + 1] - (-0.62 if k == len(nets) - 1 else 1.2), high[1])
    block.box(TGO, cuts[0] - 0.6, low[0] - 0.6, cuts[-1] + 0.6, high[1] + 0.6)
    to_rails(block, columns, low, high)

    # VCTL bus above the rails, VSS bus below them
    vctl_y, vss_y = high[1] + 1.0, low[0] - 1.0
    block.hline(METAL2, cuts[0], cuts[-1], vctl_y, 0.6)
    block.hline(METAL2, cuts[0], cuts[-1], vss_y, 0.6)
    for x0, x1, net, kind, y in segments:
        x = (x0 + x1) / 2
        if net == "VCTL" and y > 0:
            block.vline(METAL1, x, high[1], vctl_y, 0.3)
            block.via(x, vctl_y)
        if net == "VSS":
            block.vline(METAL1, x, low[0], vss_y, 0.3)
            block.via(x, vss_y)
    for column in (xa, xb):
        x = column.n.sources[0]
        block.via(x, sum(low) / 2)
        block.vline(METAL2, x, sum(low) / 2, vctl_y, 0.3)

    # gates on Metal1 tracks, each joined to its driving drain line by a via
    gates = {"CLK": [block.gate_to(xi1.n, tracks["CLK"])],
             "clkb": [block.gate_to(xi2.n, tracks["clkb"]), block.gate_to(da.n, tracks["clkb"])],
             "clkd": [block.gate_to(db.n, tracks["clkd"])],
             "top_a": [block.gate_to(xb.n, tracks["top_a"])],
             "top_b": [block.gate_to(xa.n, tracks["top_b"])]}
    drivers = {"clkb": xi1.xd, "clkd": xi2.xd, "top_a": xa.xd, "top_b": xb.xd}
    for net, xs in gates.items():
        ends = xs + ([drivers[net]] if net in drivers else [xs[0] - 1.0])
        block.hline(METAL1, min(ends), max(ends), tracks[net], 0.3)
        if net in drivers:
            block.via(drivers[net], tracks[net])

    # pump capacitors beside the devices: 16 units of 55 um each, 48,400 um2 as in the schematic
    pump_rows, pump_side = 4, 55
    span = pump_rows * (pump_side + 0.6)
    centre_y = da.n.middle
    plate_a = block.mim_array(cuts[0] - 8 - span + 0.6, centre_y - span / 2 + 0.3, pump_rows, pump_rows, pump_side)
    plate_b = block.mim_array(cuts[-1] + 8 + 0.6, centre_y - span / 2 + 0.3, pump_rows, pump_rows, pump_side)

    # bottom plates on Metal5 to the drivers, top plates on TopMetal1 to the switch pairs
    for plate, drive, pair in ((plate_a, da, xa), (plate_b, db, xb)):
        inner = plate[2] if plate is plate_a else plate[0]
        block.hline(METAL5, inner, drive.xd, centre_y, 2.0)
        block.via(drive.xd, drive.n.middle, 2, 5)
        block.hline(TOPMETAL1, inner, pair.xd, centre_y, 2.0)
        block.via(pair.xd, pair.n.middle, 2, 6)

    # decoupling above, two rows as wide as the pump arrays: 16 units of 51.5 um, the schematic's four 103 um capacitors
    decap_columns, decap_rows, decap_side = 8, 2, 51.5
    width = decap_columns * (decap_side + 0.6)
    decap_y = max(plate_a[3], high[1]) + 6
    decap = block.mim_array(-width / 2 + 0.3, decap_y + 0.6, decap_columns, decap_rows, decap_side)

    # VPUMP from the switch pairs' rails up to the top plate, VSS from the bottom plate down the middle
    for pair in (xa, xb):
        x = pair.xd + 0.3 * (1 if pair is xa else -1)
        block.via(x, sum(high) / 2, 1, 6)
        block.vline(TOPMETAL1, x, sum(high) / 2, decap[1] + 1, 1.64)
    block.via(0, vss_y, 2, 5)
    block.vline(METAL5, 0, vss_y, decap[1] + 1, 2.0)

    # ports
    block.label(METAL1, "CLK", gates["CLK"][0] - 1.0, tracks["CLK"])
    block.label(METAL2, "VCTL", cuts[0] + 0.5, vctl_y)
    block.label(METAL2, "VSS", cuts[0] + 0.5, vss_y)
    block.label(TOPMETAL1, "VPUMP", 0, decap[1] + 1)
    return block


# mb_highside

# side of the gate charge cancel MIM, um, as xck in the schematic
CANCEL_SIDE = 16.1


def draw_highside(kit):
    block = Block(kit, "mb_highside")

    # P0: three rows of 100 fingers of 10 um, sources to Metal1 buses below, drains to Metal2 buses,
    # gates joined by a poly bar above each row
    rows, pitch, p0_x, p0_y = 3, 12.5, 0.0, -5.0
    p0 = [Mos(block, "p", 1000, 0.4, 100, p0_x, p0_y + k * pitch) for k in range(rows)]
    gate_end = max(p0[0].gates[-1]) + 1.2
    lx_x = gate_end + 1.6
    for row in p0:
        left, right = min(min(gate) for gate in row.gates), max(max(gate) for gate in row.gates)
        block.box(POLY, left, row.y1 + 0.18, right, row.y1 + 0.58)
        for gate in row.gates:
            block.contacts(gate[0], row.y1 + 0.22, gate[1], row.y1 + 0.54)
        block.hline(METAL1, min(sum(gate) / 2 for gate in row.gates), gate_end, row.y1 + 0.38, 0.3)
        block.via(gate_end, row.y1 + 0.38, 1, 3)
        for x in row.sources:
            block.vline(METAL1, x, row.y0 + 0.1, row.y0 - 0.6, 0.16)
        for y in (row.y0 + 2.5, row.y0 + 7.5):
            for x in row.drains:
                block.strip_via(x, y)
            block.hline(METAL2, min(row.drains), lx_x, y, 0.6)

    # guard rings: n+ to VOUT in P0's well, p+ to VSS outside it
    inner = (p0_x - 2.4, p0[0].y0 - 2.6, lx_x + 1.6, p0[-1].y1 + 2.4)
    for row in p0:
        block.hline(METAL1, inner[0] + 0.4, max(row.sources), row.y0 - 0.9, 0.6)
    block.ring("n", *inner)
    block.box(NWELL, inner[0] - 0.62, inner[1] - 0.62, inner[2] + 0.62, inner[3] + 0.62)
    outer = (inner[0] - 2.4, inner[1] - 2.4, inner[2] + 2.4, inner[3] + 2.4)
    block.ring("p", *outer)

    # driver beside P0, in columns: nmos row from y = 0, pmos row from yp, tracks between them
    yp = 16.9
    names = ["LX", "A1", "a1b", "PH2H", "G", "kick", "VOUT", "VPUMP", "VSS"]
    tracks = {net: 10.6 + 0.7 * n for n, net in enumerate(names)}
    specs = [((120, 0.45, 12), (200, 0.4, 20)),  # xpd1, xpu
             ((240, 0.45, 24), None),  # xpd2
             (None, (0.5, 10, 1)),  # keeper
             ((40, 0.45, 4), (20, 0.4, 2)),  # xa2n, xa2p
             ((4, 0.45, 1), (4, 0.4, 1)),  # xa1n, xa1p
             (None, (40, 0.4, 4)),  # xsa
             (None, (40, 0.4, 4)),  # xsb
             ((8, 0.45, 1), (8, 0.4, 1)),  # xkn, xkp
             ((1, 0.45, 1), (4, 0.4, 1))]  # xsn, xsp
    # the VCTL well of the P0OFF sense stands 1.8 um clear of the VMAX well
    gaps = [1.2] * 7 + [4.2, 0]
    start = outer[2] + 4.0
    places = pack(kit, [(n, p, 1) for n, p in specs], start, gaps)
    columns = [Column(block, x, n, p, yp, shared_gate=bool(n and p)) for x, (n, p) in zip(places, specs)]
    pull, lower, keeper, arm2, arm1, select_a, select_b, cancel, sense = columns

    # rails: VSS below, VMAX and VCTL above; the series pull-down's upper device goes to node x instead
    low = (-1.5, -0.9)
    high = (max(c.p.y1 for c in columns if c.p) + 0.9, max(c.p.y1 for c in columns if c.p) + 1.5)
    split = (cancel.x1 + sense.x0) / 2
    x_left, x_right = start - 0.6, sense.x1 + 0.6
    block.tap("p", x_left, low[0], x_right, low[1])
    block.box(METAL1, outer[2] - 0.8, low[0], x_left, low[1])
    rails(block, [(x_left, split - 1.6, "VMAX", "n", 1), (split + 1.6, x_right, "VCTL", "n", 1)], low, high, yp)
    block.box(NWELL, x_left - 0.62, yp - 0.62, split - 1.2, high[1])
    block.box(NWELL, split + 1.2, yp - 0.62, x_right + 0.62, high[1])
    to_rails(block, columns, low, high, skip=[pull.n])
    block.box(TGO, outer[0] - 0.6, outer[1] - 0.6, x_right + 0.6, max(outer[3], high[1]) + 0.6)

    # node x: the upper pull-down's sources and the lower one's drains on one Metal2 bus
    x_bus = 1.0
    for x in pull.n.sources + lower.n.drains:
        block.strip_via(x, x_bus)
    block.hline(METAL2, min(pull.n.sources), max(lower.n.drains), x_bus, 0.4)

    # gates
    gates = {"A1": [block.gate_to(pull.n, tracks["A1"])],
             "LX": [block.gate_to(lower.n, tracks["LX"])],
             "VSS": [block.gate_to(keeper.p, tracks["VSS"])],
             "a1b": [block.gate_to(arm2.n, tracks["a1b"])],
             "PH2H": [block.gate_to(arm1.n, tracks["PH2H"])],
             "VOUT": [block.gate_to(select_a.p, tracks["VOUT"])],
             "VPUMP": [block.gate_to(select_b.p, tracks["VPUMP"])],
             "G": [block.gate_to(cancel.n, tracks["G"])],
             "kick": [block.gate_to(sense.n, tracks["kick"])]}

    # one-sided columns bring their drains down to their track
    for column, net in ((keeper, "G"), (select_a, "VPUMP"), (select_b, "VOUT")):
        block.vline(METAL2, column.xd, column.p.middle, tracks[net], 0.3)
    drivers = {"A1": [arm2.xd], "a1b": [arm1.xd], "G": [pull.xd, keeper.xd], "kick": [cancel.xd], "VPUMP": [select_a.xd],
               "VOUT": [select_b.xd]}

    # P0's gate, drain and source come in from the left: G on Metal3, LX on Metal2, VOUT on Metal3 from the n+ ring
    entry = outer[2] + 1.6
    block.vline(METAL3, gate_end, p0[0].y1 + 0.38, max(p0[-1].y1 + 0.38, tracks["G"]), 0.4)
    block.hline(METAL3, gate_end, entry, tracks["G"], 0.4)
    block.via(entry, tracks["G"], 1, 3)
    block.vline(METAL2, lx_x, p0[0].y0 + 2.5, p0[-1].y0 + 7.5, 0.6)
    block.hline(METAL2, lx_x, entry, tracks["LX"], 0.4)
    block.via(entry, tracks["LX"])
    block.via(inner[2] - 0.4, tracks["VOUT"], 1, 3)
    block.hline(METAL3, inner[2] - 0.4, entry, tracks["VOUT"], 0.4)
    block.via(entry, tracks["VOUT"], 1, 3)
    block.vline(METAL2, keeper.p.gates[0][0] + 1.0, sum(low) / 2, tracks["VSS"], 0.3)
    block.via(keeper.p.gates[0][0] + 1.0, sum(low) / 2)
    block.via(keeper.p.gates[0][0] + 1.0, tracks["VSS"])
    for net, xs in gates.items():
        ends = xs + drivers.get(net, []) + ([entry] if net in ("G", "LX", "VOUT") else [])
        ends += [keeper.p.gates[0][0] + 1.0] if net == "VSS" else []
        ends += [xs[0] - 1.0] if net == "PH2H" else []
        block.hline(METAL1, min(ends), max(ends), tracks[net], 0.3)
        for x in drivers.get(net, []):
            block.via(x, tracks[net])

    # VMAX store below: six units of 60 um, top plate to the VMAX rail, bottom plate to the p+ ring
    plate = block.mim_array(outer[0] + 0.6, outer[1] - 8 - 2 * 60.6 + 0.6, 3, 2, 60)
    vmax_x = (arm1.x0 + arm1.x1) / 2
    block.via(vmax_x, sum(high) / 2, 1, 6)
    block.vline(TOPMETAL1, vmax_x, plate[3] - 1, sum(high) / 2, 1.64)
    vss_x = (outer[0] + outer[2]) / 2
    block.via(vss_x, outer[1] + 0.4, 1, 5)
    block.vline(METAL5, vss_x, plate[3] - 1, outer[1] + 0.4, 2.0)

    # gate charge cancel MIM over P0's top corner: kick on the top plate (TopMetal1), LX on the bottom
    # plate (Metal5). kick comes in above the VMAX rail, clear of the store's TopMetal1 riser.
    side = CANCEL_SIDE
    cancel_plate = block.mim_array(entry + 1.0 - side - 0.6, outer[3] - side - 0.6, 1, 1, side)
    block.via(entry, tracks["LX"], 2, 5)
    block.vline(METAL5, entry, tracks["LX"], cancel_plate[1] + 1, 2.0)
    kick_x, kick_y = cancel.xd, cancel_plate[3] - 1.5
    block.via(kick_x, tracks["kick"], 1, 6)
    block.vline(TOPMETAL1, kick_x, tracks["kick"], kick_y, 1.64)
    block.hline(TOPMETAL1, cancel_plate[2] - 1, kick_x, kick_y, 1.64)

    # ports
    block.label(METAL2, "LX", lx_x, p0[1].y0 + 2.5)
    block.label(METAL1, "VOUT", inner[0] + 0.4, (inner[1] + inner[3]) / 2)
    block.label(METAL1, "PH2H", gates["PH2H"][0] - 1.0, tracks["PH2H"])
    block.label(METAL1, "VPUMP", gates["VPUMP"][0], tracks["VPUMP"])
    block.label(METAL1, "VMAX", x_left + 0.5, sum(high) / 2)
    block.label(METAL2, "P0OFF", sense.xd, (sense.n.y1 + sense.p.y0) / 2)
    block.label(METAL1, "VCTL", x_right - 0.5, sum(high) / 2)
    block.label(METAL1, "VSS", x_right - 0.5, sum(low) / 2)
    return block


BLOCKS = {"mb_lshift": draw_lshift, "mb_doubler": draw_doubler, "mb_highside": draw_highside}


def lvs_schematic(name, folder):
    """The cell's schematic without its estimated wire loads, which the extraction replaces."""
    text = (ROOT / "cells" / f"{name}.sp").read_text()
    kept = [line for line in text.splitlines() if not re.match(r"(?i)^cw\d+\s", line)]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text("\n".join(kept) + "\n")


def picture(gds, png):
    """A small PNG of the layout in the kit's layer colours."""
    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layout(str(gds))
    view.load_layer_props(str(Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), 800, 640)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cells", nargs="*", default=list(BLOCKS))
    parser.add_argument("--out", default=str(ROOT / "build/gds"))
    parser.add_argument("--lvs", default=str(ROOT / "build/lvs"))
    parser.add_argument("--pictures", default=str(ROOT / "doc"))
    args = parser.parse_args()
    kit = Kit()
    for name in args.cells:
        block = BLOCKS[name](kit)
        gds = Path(args.out) / f"{name}.gds"
        block.write(gds)
        lvs_schematic(name, Path(args.lvs))
        picture(gds, Path(args.pictures) / f"layout_{name}.png")
        print(f"{name}: {gds}")


if __name__ == "__main__":
    main()

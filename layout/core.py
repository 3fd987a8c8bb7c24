"""Layout of the mainboost core (mb_lshift, mb_doubler, mb_highside): devices from the kit's KLayout PCells, wiring in gdstk."""

import argparse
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
MIM = (36, 0)
TGO = (44, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
BOUNDARY = (189, 4)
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
        self.pya = pya
        self.library = pya.Library.library_by_name("SG13_dev")
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.made = {}

    def cell(self, pcell, name, **values):
        """One PCell variant as a gdstk cell. Texts are left out, as they would name nets in Magic."""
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
            if info.layer == 63:
                continue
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
    """A placed hv transistor: its strips, gates and active area in the parent's coordinates."""

    def __init__(self, block, kind, w, l, ng, x, y, name):
        self.kind, self.name, self.w, self.l, self.ng = kind, name, w, l, ng
        self.cell = transistor(block.kit, kind, w, l, ng)
        block.place(self.cell, x, y)
        activ = max(boxes(self.cell, ACTIV), key=lambda box: (box[1][0] - box[0][0]) * (box[1][1] - box[0][1]))
        self.x0, self.y0 = snap(activ[0][0] + x), snap(activ[0][1] + y)
        self.x1, self.y1 = snap(activ[1][0] + x), snap(activ[1][1] + y)
        self.strips = sorted(snap((box[0][0] + box[1][0]) / 2 + x) for box in boxes(self.cell, METAL1))
        self.gates = sorted((snap(box[0][0] + x), snap(box[1][0] + x)) for box in boxes(self.cell, POLY))

    @property
    def sources(self):
        return self.strips[0::2]

    @property
    def drains(self):
        return self.strips[1::2]


def strip_x(kit, kind, w, l, ng, which=1):
    """x of a device's strip from its origin, to line devices up on a strip."""
    return sorted(snap((box[0][0] + box[1][0]) / 2) for box in boxes(transistor(kit, kind, w, l, ng), METAL1))[which]


# drawing

class Block:
    def __init__(self, kit, name):
        self.kit, self.name = kit, name
        self.top = gdstk.Cell(name)
        self.references = []

    def place(self, cell, x, y, rotation=0, mirror=False):
        reference = gdstk.Reference(cell, (snap(x), snap(y)), rotation=rotation, x_reflection=mirror)
        self.top.add(reference)
        self.references.append(reference)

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
        """A stack of single cuts from metal bottom to metal top, with pads that meet every area rule."""
        for level in range(bottom, top):
            self.box(VIAS[level - 1], x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        for level in range(bottom, top + 1):
            half = 0.15 if level == 1 else 0.195
            self.box(METALS[level - 1], x - half, y - half, x + half, y + half)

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

    def gate_to(self, mos, y, finger=0, contact=True):
        """Run a gate's poly from its end to y, with a contact there."""
        g0, g1 = mos.gates[finger]
        edge = mos.y1 if y > mos.y1 else mos.y0
        self.box(POLY, g0, edge, g1, y + (0.15 if y > edge else -0.15))
        if contact:
            self.poly_contact((g0 + g1) / 2, y)
        return (g0 + g1) / 2

    def strip_via(self, x, y):
        """Via from a device's Metal1 strip to Metal2."""
        self.box(METAL1, x - 0.145, y - 0.145, x + 0.145, y + 0.145)
        self.via(x, y)

    def write(self, path, extra=()):
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        library.add(self.top, *self.top.dependencies(True), *extra)
        path.parent.mkdir(parents=True, exist_ok=True)
        library.write_gds(str(path))


# mb_lshift

def draw_lshift(kit):
    block = Block(kit, "mb_lshift")
    yp = 8.1
    tracks = {net: 4.6 + 0.7 * n for n, net in enumerate(["IN", "inb", "na", "nb", "nbb"])}

    # columns: nmos below, pmos above, drains on one vertical line
    columns = [("xin", 1, "xip", 2, 0.4), ("xm1", 4, "xm3", 0.5, 2), ("xm2", 4, "xm4", 0.5, 2),
               ("xob", 1, "xobp", 2, 0.4), ("xon", 2, "xop", 4, 0.4)]
    devices, x, left_edge = {}, 0.0, None
    for n, (nname, nw, pname, pw, pl) in enumerate(columns):
        n_drain = strip_x(kit, "n", nw, 0.45, 1)
        p_drain = strip_x(kit, "p", pw, pl, 1)
        # keep the left edge of the wider device at x
        left = min(-n_drain, -p_drain)
        origin = x - left
        devices[nname] = Mos(block, "n", nw, 0.45, 1, origin - n_drain, 0, nname)
        devices[pname] = Mos(block, "p", pw, pl, 1, origin - p_drain, yp, pname)
        right = max(devices[nname].x1, devices[pname].x1)
        # the VCTL well of the input inverter stands 1.8 um clear of the VMAX well
        x = right + (4.2 if n == 0 else 1.2)

    nmos = [devices[c[0]] for c in columns]
    pmos = [devices[c[2]] for c in columns]
    x_left = min(m.x0 for m in nmos + pmos) - 0.6
    x_right = max(m.x1 for m in nmos + pmos) + 0.6
    split = (devices["xip"].x1 + devices["xm3"].x0) / 2

    # sources to the rails
    rail_low = (-1.5, -0.9)
    top = max(m.y1 for m in pmos)
    rail_high = (top + 0.9, top + 1.5)
    for m in nmos:
        block.vline(METAL1, m.sources[0], m.y0 + 0.1, rail_low[1], 0.16)
    for m in pmos:
        block.vline(METAL1, m.sources[0], m.y1 - 0.1, rail_high[0], 0.16)
    block.tap("p", x_left, rail_low[0], x_right, rail_low[1])
    block.tap("n", x_left, rail_high[0], split - 1.6, rail_high[1])
    block.tap("n", split + 1.6, rail_high[0], x_right, rail_high[1])

    # wells
    well_low = yp - 0.62
    block.box(NWELL, x_left - 0.62, well_low, split - 1.2, rail_high[1])
    block.box(NWELL, split + 1.2, well_low, x_right + 0.62, rail_high[1])
    block.box(TGO, x_left - 0.6, rail_low[0] - 0.6, x_right + 0.6, rail_high[1] + 0.6)

    # drains on Metal2 from nmos to pmos
    for m_n, m_p in zip(nmos, pmos):
        xd = m_n.drains[0]
        yn = (m_n.y0 + m_n.y1) / 2
        yq = (m_p.y0 + m_p.y1) / 2
        block.strip_via(xd, yn)
        block.strip_via(xd, yq)
        block.vline(METAL2, xd, yn, yq, 0.3)

    # gates
    gate = {}
    for (nname, _, pname, _, _), (n_net, p_net) in zip(columns, [("IN", "IN"), ("IN", "nb"), ("inb", "na"), ("nb", "nb"), ("nbb", "nbb")]):
        m_n, m_p = devices[nname], devices[pname]
        if n_net == p_net:
            g0 = min(m_n.gates[0][0], m_p.gates[0][0])
            g1 = max(m_n.gates[0][1], m_p.gates[0][1])
            # the two gates differ in length, so the wide joint stays clear of both active areas
            block.box(POLY, g0, m_n.y1 + 0.18, g1, m_p.y0 - 0.18)
            x = block.gate_to(m_n, tracks[n_net])
            gate.setdefault(n_net, []).append(x)
        else:
            gate.setdefault(n_net, []).append(block.gate_to(m_n, tracks[n_net]))
            gate.setdefault(p_net, []).append(block.gate_to(m_p, tracks[p_net]))

    # gate tracks on Metal1, each joined to its driving drain by a via
    drivers = {"inb": nmos[0].drains[0], "na": nmos[1].drains[0], "nb": nmos[2].drains[0], "nbb": nmos[3].drains[0]}
    for net, xs in gate.items():
        ends = xs + ([drivers[net]] if net in drivers else [])
        block.hline(METAL1, min(ends), max(ends), tracks[net], 0.3)
        if net in drivers:
            block.via(drivers[net], tracks[net])

    # ports
    block.label(METAL1, "IN", min(gate["IN"]), tracks["IN"])
    block.label(METAL2, "OUT", nmos[4].drains[0], (nmos[4].y1 + pmos[4].y0) / 2)
    block.label(METAL1, "VSS", x_left + 0.5, sum(rail_low) / 2)
    block.label(METAL1, "VCTL", x_left + 0.5, sum(rail_high) / 2)
    block.label(METAL1, "VMAX", x_right - 0.5, sum(rail_high) / 2)
    return block


BLOCKS = {"mb_lshift": draw_lshift}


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

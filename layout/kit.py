# ------------------------------------------------------------------
# kit.py     drawing helpers shared by the layout scripts
# ------------------------------------------------------------------

# Each script draws one top cell: it calls start(name), places the kit's
# PCells (and standard cells) one at a time, wires them with box, hwire,
# vwire and via in top-cell um, and calls finish(argv).

import os
import sys
from pathlib import Path

KIT = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"
KLAYOUT = KIT / "libs.tech/klayout"
STDCELL_GDS = KIT / "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"
sys.path += [str(KLAYOUT / "python"), str(KLAYOUT / "python/pycell4klayout-api/source/python")]

import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  (registers SG13_dev)

# ------------------------------------------------------------------
# layers and rules
# ------------------------------------------------------------------

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
METAL = {1: "Metal1", 2: "Metal2", 3: "Metal3", 4: "Metal4", 5: "Metal5"}
CUT = {1: "Via1", 2: "Via2", 3: "Via3", 4: "Via4"}
PIN = {1: (8, 2), 2: (10, 2), 3: (30, 2), 4: (50, 2), 5: (67, 2)}
TEXT = {1: (8, 25), 2: (10, 25), 3: (30, 25), 4: (50, 25), 5: (67, 25)}

WIRE  = 0.3       # every routing wire
PITCH = 0.6       # between parallel tracks
GAP   = 1.0       # between matched units

layout = None
top = None


def start(name):
    """A new layout whose top cell is name."""
    global layout, top
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    top = layout.create_cell(name)
    return top


def grid(value):
    """um to database units on the 5 nm grid."""
    return int(round(value * 200)) * 5


def box(layer, x1, y1, x2, y2):
    index = layout.layer(*LAYERS[layer]) if isinstance(layer, str) else layout.layer(*layer)
    top.shapes(index).insert(pya.Box(grid(min(x1, x2)), grid(min(y1, y2)), grid(max(x1, x2)), grid(max(y1, y2))))


def hwire(metal, x1, x2, y, width=WIRE):
    box(METAL[metal], x1, y - width / 2, x2, y + width / 2)


def vwire(metal, x, y1, y2, width=WIRE):
    box(METAL[metal], x - width / 2, y1, x + width / 2, y2)


def via(x, y, lower, upper):
    """Stacked vias from Metal lower to Metal upper, with pads that meet the area rule."""
    for metal in range(lower, upper + 1):
        half = 0.145 if metal in (lower, upper) else 0.2
        box(METAL[metal], x - half, y - half, x + half, y + half)
    for metal in range(lower, upper):
        box(CUT[metal], x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def label(metal, x, y, name):
    box(PIN[metal], x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    top.shapes(layout.layer(*TEXT[metal])).insert(pya.Text(name, grid(x), grid(y)))


def place(kind, params, x, y, rotation=0, mirror=False):
    """One of the kit's PCells at (x, y), rotation in quarter turns."""
    cell = layout.create_cell(kind, "SG13_dev", params)
    trans = pya.Trans(rotation, mirror, grid(x), grid(y))
    top.insert(pya.CellInstArray(cell.cell_index(), trans))
    return Placed(cell, trans)


_stdcells = {}


def stdcell(name, x, y, rotation=0, mirror=False):
    """One of the kit's standard-cell layouts, copied from its GDS, at (x, y)."""
    if name not in _stdcells:
        source = pya.Layout()
        source.read(str(STDCELL_GDS))
        cell = layout.create_cell(name)
        cell.copy_tree(source.cell(name))
        _stdcells[name] = cell
    cell = _stdcells[name]
    trans = pya.Trans(rotation, mirror, grid(x), grid(y))
    top.insert(pya.CellInstArray(cell.cell_index(), trans))
    return Placed(cell, trans)


class Placed:
    """A placed cell with its shapes in top-cell um."""

    def __init__(self, cell, trans):
        self.cell, self.trans = cell, trans

    def boxes(self, layer):
        index = layout.layer(*LAYERS[layer]) if isinstance(layer, str) else layout.layer(*layer)
        found = set()
        shapes = self.cell.begin_shapes_rec(index)
        while not shapes.at_end():
            if not shapes.shape().is_text():
                item = shapes.shape().bbox().transformed(shapes.trans()).transformed(self.trans)
                found.add((item.left / 1000, item.bottom / 1000, item.right / 1000, item.top / 1000))
            shapes.next()
        return sorted(found)

    def bbox(self, layer="Activ"):
        items = self.boxes(layer)
        return (min(b[0] for b in items), min(b[1] for b in items), max(b[2] for b in items), max(b[3] for b in items))


# ------------------------------------------------------------------
# transistors
# ------------------------------------------------------------------

class Mos(Placed):
    def __init__(self, kind, w, l, ng, x, y):
        placed = place(kind, {"w": f"{w}u", "l": f"{l}u", "ng": str(ng)}, x, y)
        super().__init__(placed.cell, placed.trans)
        self.active = self.bbox("Activ")
        self.fingers = self.boxes("GatPoly")
        self.strips = sorted({(round((b[0] + b[2]) / 2, 3)) for b in self.boxes("Metal1")})
        self.bottom = min(b[1] for b in self.fingers)
        self.top = max(b[3] for b in self.fingers)
        self.left, self.right = self.active[0], self.active[2]

    def gate_bar(self, side, reach_left=0.0, reach_right=0.0):
        """Poly bar joining the fingers beyond one end, with contacts and a Metal1 bar; returns its centre y."""
        x1 = min(b[0] for b in self.fingers) - reach_left
        x2 = max(b[2] for b in self.fingers) + reach_right
        y1, y2 = (self.bottom - 0.42, self.bottom) if side == "bottom" else (self.top, self.top + 0.42)
        box("GatPoly", x1, y1, x2, y2)
        centre = (y1 + y2) / 2
        count = max(1, int((x2 - x1 - 0.3) / 0.5))
        step = (x2 - x1 - 0.3) / count
        for index in range(count + 1):
            x = x1 + 0.15 + index * step
            box("Cont", x - 0.08, centre - 0.08, x + 0.08, centre + 0.08)
        box("Metal1", x1 + 0.02, centre - 0.13, x2 - 0.02, centre + 0.13)
        return centre

    def tie_gate(self, index, centre):
        """Metal1 from a strip to the gate bar, for dummies."""
        x = self.strips[index]
        edge = self.active[3] - 0.1 if centre > self.active[3] else self.active[1] + 0.1
        box("Metal1", x - 0.08, min(edge, centre), x + 0.08, max(edge, centre))
        box("Metal1", x - 0.08, centre - 0.13, min(b[0] for b in self.fingers) + 0.1, centre + 0.13)

    def strip_via(self, index, y, upper=2, tall=False):
        x = self.strips[index]
        box("Metal1", x - 0.125, y - 0.185, x + 0.125, y + 0.185)
        if tall:
            box("Metal2", x - 0.145, y - 0.25, x + 0.145, y + 0.25)
        via(x, y, 1, upper)
        return x

    def to_rail(self, indices, y):
        """Metal1 from each strip straight to a tap row at y."""
        for index in indices:
            x = self.strips[index]
            if y < self.active[1]:
                box("Metal1", x - 0.08, y, x + 0.08, self.active[1] + 0.1)
            else:
                box("Metal1", x - 0.08, self.active[3] - 0.1, x + 0.08, y)


def tap(kind, x1, y1, x2, y2):
    """A ptap1 or ntap1 over the box."""
    return place(kind, {"w": f"{x2 - x1:.3f}u", "l": f"{y2 - y1:.3f}u"}, x1, y1)


# ------------------------------------------------------------------
# resistors
# ------------------------------------------------------------------

class Resistor(Placed):
    def __init__(self, w, l, x, y, rotation=0, kind="rppd"):
        placed = place(kind, {"w": f"{w}u", "l": f"{l}u", "b": "0"}, x, y, rotation)
        super().__init__(placed.cell, placed.trans)
        heads = self.boxes("Metal1")
        if rotation == 0:
            self.low, self.high = sorted(heads, key=lambda b: b[1])
        else:
            self.low, self.high = sorted(heads, key=lambda b: b[0])

    @staticmethod
    def centre(head):
        return (head[0] + head[2]) / 2, (head[1] + head[3]) / 2


# ------------------------------------------------------------------
# outputs
# ------------------------------------------------------------------

def finish(argv, default, size=(660, 450)):
    """Write the GDS (argv[1] or default) and, when argv[2] names one, a PNG of it."""
    gds = Path(argv[1] if len(argv) > 1 else default)
    gds.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(gds))
    if len(argv) > 2:
        view = pya.LayoutView()
        view.load_layout(str(gds))
        view.load_layer_props(str(KLAYOUT / "tech/sg13g2.lyp"))
        view.max_hier()
        view.zoom_fit()
        view.save_image(argv[2], *size)

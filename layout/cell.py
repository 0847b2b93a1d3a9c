# ==============================================================================
# cell.py    Layers, sizes and drawing steps shared by the core's layouts
# ==============================================================================

import os

import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CELL = os.environ["LAYOUT_CELL"]
SCHEMATIC = os.path.join(ROOT, "circuits", CELL + ".sp")
OUTPUT = os.path.join(ROOT, "build", "gds", CELL + ".gds")

# ------------------------------------------------------------------------------
# Layout, layers and schematic sizes
# ------------------------------------------------------------------------------

ly = pya.Layout()
ly.technology_name = "sg13g2"
ly.dbu = 0.001
top = ly.create_cell(CELL)

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "Metal1.text": (8, 25), "Metal2.text": (10, 25), "Metal3.text": (30, 25),
    "Metal4.text": (50, 25), "TopMetal1.text": (126, 25),
}
L = {name: ly.layer(*number) for name, number in LAYERS.items()}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
CUTS = ["Via1", "Via2", "Via3", "Via4"]


def read_sizes(path):
    sizes = {}
    for line in open(path):
        words = line.split()
        if not words or not words[0].startswith("X"):
            continue
        params = dict(word.split("=") for word in words if "=" in word)
        sizes[words[0]] = {key: float(value.rstrip("u")) for key, value in params.items()
                           if key in ("w", "l", "ng")}
    return sizes


SIZE = read_sizes(SCHEMATIC)

# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------


def box(layer, x1, y1, x2, y2, cell=None):
    (cell or top).shapes(L[layer]).insert(
        pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def hwire(layer, y, x1, x2, width):
    box(layer, x1, y - width / 2, x2, y + width / 2)


def vwire(layer, x, y1, y2, width):
    box(layer, x - width / 2, y1, x + width / 2, y2)


def via(x, y, lo, hi):
    # stacked single cuts; 0.4 um pads meet the minimum metal area
    for level in range(lo, hi):
        box(CUTS[level - 1], x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    for level in range(lo, hi + 1):
        box(METALS[level - 1], x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def label(text, layer, x, y):
    top.shapes(L[layer + ".text"]).insert(pya.DText(text, x, y))


def drop(x, y_from, level, y_to, width=0.3):
    # Metal2 from a terminal at y_from to a Metal3 track at y_to
    if level == 1:
        via(x, y_from, 1, 2)
    vwire("Metal2", x, min(y_from, y_to), max(y_from, y_to), width)
    via(x, y_to, 2, 3)


def track(y, x1, x2, width=0.6):
    hwire("Metal3", y, x1, x2, width)


def column(x, y1, y2, width=0.6):
    vwire("Metal4", x, min(y1, y2) - 0.2, max(y1, y2) + 0.2, width)
    via(x, y1, 3, 4)
    via(x, y2, 3, 4)


def ring(x1, y1, x2, y2, width=0.5, ptap=True):
    # tap ring of Activ and Metal1, contacts every 0.34 um
    for bx in [(x1, y1, x2, y1 + width), (x1, y2 - width, x2, y2),
               (x1, y1, x1 + width, y2), (x2 - width, y1, x2, y2)]:
        box("Activ", *bx)
        box("Metal1", *bx)
        if ptap:
            box("pSD", bx[0] - 0.03, bx[1] - 0.03, bx[2] + 0.03, bx[3] + 0.03)
    offset = 0.5 * (width - 0.16)
    count = int((x2 - x1 - 2 * offset - 0.16) / 0.34) + 1
    for i in range(count):
        cx = x1 + offset + i * 0.34
        box("Cont", cx, y1 + offset, cx + 0.16, y1 + offset + 0.16)
        box("Cont", cx, y2 - offset - 0.16, cx + 0.16, y2 - offset)
    count = int((y2 - y1 - 2 * width - 0.36) / 0.34) + 1
    for i in range(count):
        cy = y1 + width + 0.18 + i * 0.34
        box("Cont", x1 + offset, cy, x1 + offset + 0.16, cy + 0.16)
        box("Cont", x2 - offset - 0.16, cy, x2 - offset, cy + 0.16)


UNITS = {}


def mos_unit(kind, w, l, ng, outer="even", dummy=False):
    """One PCell with its gate strap; 'outer' strips go up to a Metal2 bar
    above the strap, the others down to a Metal1 bar below the device."""
    name = "%s_%g_%g_%d_%s%s" % (kind, w, l, ng, outer, "_dummy" if dummy else "")
    if ly.has_cell(name):
        return UNITS[name]
    cell = ly.create_cell(name)
    pcell = ly.create_cell(kind, "SG13_dev", {"w": "%gu" % w, "l": "%gu" % l, "ng": ng})
    cell.insert(pya.DCellInstArray(pcell.cell_index(), pya.DTrans()))
    finger = w / ng
    strips = set()
    shapes = pcell.begin_shapes_rec(L["Metal1"])
    while not shapes.at_end():
        b = shapes.shape().dbbox().transformed(shapes.dtrans())
        strips.add((round(b.left, 3), round(b.right, 3)))
        shapes.next()
    strips = sorted(strips)
    gates = set()
    shapes = pcell.begin_shapes_rec(L["GatPoly"])
    while not shapes.at_end():
        b = shapes.shape().dbbox().transformed(shapes.dtrans())
        gates.add((round(b.left, 3), round(b.right, 3)))
        shapes.next()
    gates = sorted(gates)
    width = strips[-1][1] + 0.07

    # gate strap, at least 0.6 um long for one contact and the metal area
    y0 = finger + 0.18
    g1, g2 = gates[0][0], gates[-1][1]
    if g2 - g1 < 0.6:
        g1, g2 = 0.5 * (g1 + g2) - 0.3, 0.5 * (g1 + g2) + 0.3
    box("GatPoly", g1, y0, g2, y0 + 0.44, cell)
    count = int((g2 - g1 - 0.14 - 0.16) / 0.34 + 1e-6) + 1
    cx = 0.5 * (g1 + g2) - 0.5 * ((count - 1) * 0.34 + 0.16)
    for i in range(count):
        box("Cont", cx + i * 0.34, y0 + 0.14, cx + i * 0.34 + 0.16, y0 + 0.30, cell)
    gate = (g1 + 0.02, y0 + 0.09, g2 - 0.02, y0 + 0.35)
    box("Metal1", *gate, cell=cell)

    up = strips[0::2] if outer == "even" else strips[1::2]
    down = strips[1::2] if outer == "even" else strips[0::2]
    if dummy:
        up, down = [], strips
    for a, b in down:
        box("Metal1", a, -0.4, b, 0, cell)
    inner = (strips[0][0], -0.75, strips[-1][1], -0.4)
    box("Metal1", *inner, cell=cell)

    bar = None
    if up:
        # Two vias at the strap end of each strip; Metal2 along the whole
        # finger added its coupling to the other strips (x to dp in the quad).
        for a, b in up:
            c = 0.5 * (a + b)
            y1 = max(0.1, finger - 0.96)
            box("Metal1", c - 0.105, y1, c + 0.105, finger - 0.1, cell)
            for vy in (finger - 0.34, finger - 0.75):
                if vy >= y1 + 0.05 - 1e-6:
                    box("Via1", c - 0.095, vy, c + 0.095, vy + 0.19, cell)
            box("Metal2", c - 0.1, y1, c + 0.1, finger + 1.15, cell)
        bar = (min(up[0][0] - 0.05, 0.5 * (up[0][0] + up[-1][1]) - 0.3), finger + 0.85,
               max(up[-1][1] + 0.05, 0.5 * (up[0][0] + up[-1][1]) + 0.3), finger + 1.15)
        box("Metal2", *bar, cell=cell)
    UNITS[name] = {"cell": cell, "width": width, "finger": finger,
                   "gate": gate, "inner": inner, "outer": bar,
                   "taps": [0.5 * (a + b) for a, b in down]}
    return UNITS[name]



def put(unit, x, y, flip=False):
    """Place a unit with its Activ from (x, y); flip puts the gate below."""
    finger = unit["finger"]
    trans = pya.DTrans(pya.DTrans.M0, x, y + finger) if flip else pya.DTrans(x, y)
    top.insert(pya.DCellInstArray(unit["cell"].cell_index(), trans))
    placed = {"x": x, "width": unit["width"], "taps": [x + t for t in unit["taps"]]}
    for key in ("gate", "inner", "outer"):
        if unit[key]:
            b = pya.DBox(*unit[key]).transformed(trans)
            placed[key] = (b.left, b.bottom, b.right, b.top)
            placed[key + "_y"] = b.center().y
    return placed


def passive(kind, name, x, y):
    size = SIZE[name]
    params = {"w": "%gu" % size["w"], "l": "%gu" % size["l"]}
    pcell = ly.create_cell(kind, "SG13_dev", params)
    top.insert(pya.DCellInstArray(pcell.cell_index(), pya.DTrans(x, y)))
    return size


def resistor(kind, name, x, nets, floor, to_bus):
    """A vertical resistor on the block's floor: bottom head down to its bus on
    Metal2, top head to the bus on a Metal4 column beside the body."""
    size = passive(kind, name, x, floor + 1.0)
    head = 0.2 if kind == "rsil" else 0.28
    bottom, top_ = nets
    to_bus(bottom, x + 0.5 * size["w"], floor + 1.0 - head, 1)
    ty = floor + 1.0 + size["l"] + head
    via(x + 0.5 * size["w"], ty, 1, 4)
    box("Metal4", x + 0.5 * size["w"] - 0.2, ty - 0.3, x + size["w"] + 1.5, ty + 0.3)
    to_bus(top_, x + size["w"] + 1.2, ty, 4)
    return x + size["w"] + 3.5

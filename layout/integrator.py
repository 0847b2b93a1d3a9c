# ==============================================================================
# integrator.py    Layout of the integrator from SG13_dev PCells
# ==============================================================================

import os
import sys

import pya

os.environ["LAYOUT_CELL"] = "integrator"
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from cell import *  # noqa: E402,F401,F403


# ------------------------------------------------------------------------------
# Bus
# ------------------------------------------------------------------------------

# Every net between blocks of the layout runs on one Metal3 track of a bus
# under the whole cell. x_p and x_n sit at the top, narrow, each between two
# quiet tracks, and the lines that switch (window, dump and the switch
# gates) at the bottom, so neither x node couples to the other or to a
# switching line more than its partner does.
BUS_NETS = ["vcm", "x_p", "vss", "x_n", "vdd", "vcas", "vload", "lr", "cm_rep",
            "cm_sense", "dr", "sr", "rf_bias", "lo_bias", "tail", "oa", "ibias",
            "pv", "vcm_ref", "btail", "ba", "vcmr", "ncas", "vcm_sense", "dlp",
            "dln", "gx", "gd", "dg", "dgb", "dump", "window", "wbi"]
NARROW = ("x_p", "x_n")
bus_top = 40.0
BUS = {net: bus_top - 1.2 * i for i, net in enumerate(BUS_NETS)}
bus_taps = {net: [] for net in BUS_NETS}
columns = []
floor = bus_top + 1.5


def to_bus(net, x, y, level):
    """From a terminal at (x, y): Metal1 or Metal2 by a Metal2 drop, Metal4
    by a Metal4 column, Metal5 by a Metal5 strip."""
    if level <= 2:
        drop(x, y, level, BUS[net])
    elif level == 4:
        vwire("Metal4", x, BUS[net] - 0.2, y + 0.2, 0.36)
        via(x, BUS[net], 3, 4)
        columns.append((x, BUS[net], y))
    else:
        vwire("Metal5", x, BUS[net] - 0.2, y, 1.0)
        via(x, BUS[net], 3, 5)
    bus_taps[net].append(x)


def clear_of_columns(x, y):
    # a Metal5 strip ends in a Metal4 pad on its track; move it off any column
    while any(abs(x - cx) < 1.2 and y1 - 0.5 < y < y2 + 0.5 for cx, y1, y2 in columns):
        x += 0.4
    return x


def capacitor(w, l, left, y, top_net, bottom_net, mirror=False):
    """A cmim whose plates both go down to the bus on Metal5: the bottom
    plate straight down from one edge, the top plate from a TopMetal1 tab
    beyond the other edge (the right one, or the left when mirrored).
    Returns the left edge for the next capacitor."""
    pcell = ly.create_cell("cmim", "SG13_dev", {"w": "%gu" % w, "l": "%gu" % l})
    plate = pcell.dbbox_per_layer(L["TopMetal1"])
    if mirror:
        tx = clear_of_columns(left + 1.0, BUS[top_net])
        x = tx + 2.6
        bx = clear_of_columns(x + w - 0.5, BUS[bottom_net])
        tab = (tx - 0.63, x + plate.left + 1.0)
    else:
        x = left + 0.6
        tx = clear_of_columns(x + w + 2.6, BUS[top_net])
        bx = clear_of_columns(x + 0.5, BUS[bottom_net])
        tab = (x + plate.right - 1.0, tx + 0.63)
    assert x - 0.1 <= bx <= x + w + 0.1, "bottom plate strip left its plate"
    top.insert(pya.DCellInstArray(pcell.cell_index(), pya.DTrans(x, y)))
    box("Metal5", bx - 0.5, y - 0.6, bx + 0.5, y)
    to_bus(bottom_net, bx, y - 0.3, 5)

    # The PCell insets its TopMetal1 on small plates; the tab shares its
    # lower edge, because a step near the corner reads as a width error.
    height = min(plate.height(), 2.0)
    ty = y + plate.bottom + 0.5 * height
    box("TopMetal1", tab[0], y + plate.bottom, tab[1], y + plate.bottom + height)
    box("TopVia1", tx - 0.21, ty - 0.21, tx + 0.21, ty + 0.21)
    box("Metal5", tx - 0.5, ty - 0.31, tx + 0.5, ty + 0.31)
    to_bus(top_net, tx, ty, 5)
    return x + w + 1.6 if mirror else tx + 2.0


def device_row(devices, x, y0, ptap, level):
    """Devices side by side in one tap ring, gates down. Gate and outer bar
    go straight down to the bus and the inner bar by the right gap, on
    Metal2 (level 2) or, for a row above another, on Metal4 columns."""
    y = y0 + 2.2
    first = x
    height = 0
    for name, outer, nets, *share in devices:
        size = SIZE[name]
        kind = "nmos" if ptap else "pmos"
        width = size["w"] * (share[0] if share else 1.0)
        unit = mos_unit(kind, width, size["l"], int(size["ng"]), outer)
        placed = put(unit, x, y, True)
        gate, outer_net, inner_net = nets
        box("Metal1", x - 0.9, placed["gate"][1], placed["gate"][0] + 0.1, placed["gate"][3])
        box("Metal1", placed["inner"][2] - 0.1, placed["inner"][1], x + unit["width"] + 0.9,
            placed["inner"][3])
        outer_x = 0.5 * (placed["outer"][0] + placed["outer"][2])
        taps = [(gate, x - 0.7, placed["gate_y"], 1), (outer_net, outer_x, placed["outer_y"], 2),
                (inner_net, x + unit["width"] + 0.7, placed["inner_y"], 1)]
        for net, tx, ty, tl in taps:
            if level == 4:
                via(tx, ty, tl, 4)
            to_bus(net, tx, ty, 4 if level == 4 else tl)
        height = max(height, unit["finger"] + 0.75)
        x += unit["width"] + 3.0
    x1, y1, x2, y2 = first - 2.0, y0, x - 1.0, y + height + 0.8
    ring(x1, y1, x2, y2, ptap=ptap)
    if not ptap:
        box("NWell", x1 - 0.3, y1 - 0.3, x2 + 0.3, y2 + 0.3)
    if level == 4:
        via(x1 + 0.25, y1 + 0.25, 1, 4)
        to_bus("vss" if ptap else "vdd", x1 + 0.25, y1 + 0.25, 4)
    else:
        via(x1 + 0.25, y1 + 0.25, 1, 2)
        to_bus("vss" if ptap else "vdd", x1 + 0.25, y1 + 0.25, 2)
    return x2, y2


def stack(lower, upper, x):
    """An nmos row on the floor with a pmos row above it."""
    x2, y2 = device_row(lower, x + 2.0, floor, True, 2)
    x3, y3 = device_row(upper, x + 2.0, y2 + 1.5, False, 4)
    return max(x2, x3) + 1.5, y3

# ------------------------------------------------------------------------------
# Resistors and bias devices
# ------------------------------------------------------------------------------

x = 4.0
for kind, name, nets in (("rppd", "XRcm", ("vcm_ref", "vss")),
                         ("rppd", "XRcmr", ("vcmr", "vss")),
                         ("rppd", "XRxr", ("cm_rep", "vcmr")),
                         ("rsil", "XRrr", ("sr", "vss")),
                         ("rppd", "XRcas", ("ncas", "vdd"))):
    x = resistor(kind, name, x, nets, floor, to_bus)

# device: outer strips, (gate, outer net, inner net)
x, top_a = stack([("XMib", "even", ("ibias", "vss", "ibias")),
                  ("XMsvc", "even", ("ibias", "vss", "pv")),
                  ("XMbt", "even", ("ibias", "vss", "btail")),
                  ("XMba", "even", ("vcm_ref", "btail", "ba")),
                  ("XMbb", "even", ("vcm_sense", "btail", "vcm")),
                  ("XMtail", "even", ("ibias", "vss", "tail")),
                  ("XMoa", "even", ("cm_sense", "tail", "oa")),
                  ("XMob", "even", ("vcm_ref", "tail", "vload")),
                  ("XMscas", "even", ("ibias", "vss", "vcas"))],
                 [("XMpv", "even", ("pv", "vdd", "pv")),
                  ("XMpvcm", "even", ("pv", "vdd", "vcm_ref")),
                  ("XMpvcr", "even", ("pv", "vdd", "vcmr")),
                  ("XMbpa", "even", ("ba", "vdd", "ba")),
                  ("XMbpb", "even", ("ba", "vdd", "vcm")),
                  ("XMpa", "even", ("oa", "vdd", "oa")),
                  ("XMpb", "even", ("oa", "vdd", "vload")),
                  ("XMcas", "even", ("vcas", "ncas", "vcas"))], x)
x, top_b = stack([("XMi0n", "even", ("window", "vss", "wbi")),
                  ("XMgxn", "even", ("window", "vcas", "gx")),
                  ("XMgdn", "even", ("wbi", "vcas", "gd")),
                  ("XMdlp", "even", ("dlp", "vss", "dlp")),
                  ("XMdln", "even", ("dln", "vss", "dln")),
                  ("XMqr", "even", ("lo_bias", "dr", "cm_rep")),
                  ("XMrr", "even", ("rf_bias", "sr", "dr")),
                  ("XMe1n", "even", ("dump", "vss", "dgb")),
                  ("XMe2n", "even", ("dgb", "vss", "dg"))],
                 [("XMi0p", "even", ("window", "vdd", "wbi")),
                  ("XMgxu", "even", ("window", "vdd", "gx")),
                  ("XMgdu", "even", ("wbi", "vdd", "gd")),
                  ("XMgdw", "even", ("window", "vcas", "gd")),
                  ("XMlr", "even", ("vload", "vdd", "lr")),
                  ("XMsr", "even", ("vcas", "lr", "cm_rep")),
                  ("XMe1p", "even", ("dump", "vdd", "dgb")),
                  ("XMe2p", "even", ("dgb", "vdd", "dg"))], x)
bias_right = x

# ------------------------------------------------------------------------------
# Switches and loads
# ------------------------------------------------------------------------------

# The steering switches sit in one row, gates down, the x pair in the middle
# and the dummy-load pair outside it, each one unit of an even number of
# fingers with x on the inner strips: a split into odd halves put an edge
# strip, with its full junction perimeter, on x. The loads form two rows
# above, each split in ten units of four fingers and placed point-symmetric,
# with their drains (lp, ln) on inner strips meeting in the middle channel.
GAP = 1.6
switch = SIZE["XMsxp"]
sunit = mos_unit("pmos", switch["w"], switch["l"], int(switch["ng"]), "odd")
sdummy = mos_unit("pmos", 2 * switch["w"] / switch["ng"], switch["l"], 2, dummy=True)
load = SIZE["XMlp"]
lunit = mos_unit("pmos", load["w"] / 10, load["l"], int(load["ng"] / 10))
ldummy = mos_unit("pmos", 2 * load["w"] / load["ng"], load["l"], 2, dummy=True)

# The reference capacitors' band, drawn last above everything, takes its
# plates down to the bus on Metal5; the core starts where that band ends,
# so those strips never cross the switch row (16 um are kept for strips that
# step aside from a Metal4 column).
REFERENCE_CAPS = (("XCcas", "vcas"), ("XCcm", "vcm"), ("XCcmr", "vcmr"), ("XCcmf", "vcm_ref"))
band_end = 20.0 + sum(SIZE[name]["w"] + 5.2 for name, net in REFERENCE_CAPS)
load_width = 2 * ldummy["width"] + 10 * lunit["width"] + 11 * GAP
switch_width = 2 * sdummy["width"] + 4 * sunit["width"] + 5 * GAP
core_x = max(bias_right + 8.0, band_end + 5.0 - 0.5 * (load_width - switch_width))
switch_x = core_x + 0.5 * (load_width - switch_width)
switch_y = floor + 2.5

# Dump switches alone in their stack, x_p's to the left and x_n's to the
# right. The gates between x_p and x_n are drawn as two halves with source
# and drain swapped, so the dump edge couples equally into both x nodes.
dump_right, top_d = stack([("XMdn2", "even", ("dg", "x_p", "vcm")),
                  ("XMdn1", "even", ("dg", "x_p", "x_n"), 0.5),
                  ("XMdn1", "even", ("dg", "x_n", "x_p"), 0.5),
                  ("XMdn3", "even", ("dg", "x_n", "vcm"))],
                 [("XMdp2", "even", ("dgb", "x_p", "vcm")),
                  ("XMdp1", "even", ("dgb", "x_p", "x_n"), 0.5),
                  ("XMdp1", "even", ("dgb", "x_n", "x_p"), 0.5),
                  ("XMdp3", "even", ("dgb", "x_n", "vcm"))], switch_x + switch_width + 3.5)

# the load block clears the dump stack with its lower channel
load_y1 = max(switch_y + 21.05, top_d + 9.5)
finger = lunit["finger"]
load_y2 = load_y1 + finger + 3.9
core_right = core_x + load_width

middle = {"lp": load_y1 + finger + 1.35, "ln": load_y1 + finger + 2.55}
low = {net: load_y1 - offset for net, offset in (("vload", 3.3), ("vdd", 4.5), ("lp", 6.9), ("ln", 8.1))}
high = {"vload": load_y2 + finger + 3.3, "vdd": load_y2 + finger + 4.5}

# switch row: (drain net, gate net, source net)
SWITCH_NETS = {"dp": ("dlp", "gd", "lp"), "xp": ("x_p", "gx", "lp"),
               "xn": ("x_n", "gx", "ln"), "dn": ("dln", "gd", "ln")}
x = switch_x
unit = put(sdummy, x, switch_y, True)
box("Metal1", x - 1.0, unit["gate"][1], unit["gate"][0], unit["gate"][3])
box("Metal1", x - 1.0, unit["inner"][1], unit["inner"][0], unit["inner"][3])
x += sdummy["width"] + GAP
for name in ("dp", "xp", "xn", "dn"):
    drain, gate, source = SWITCH_NETS[name]
    unit = put(sunit, x, switch_y, True)
    gx = x - GAP / 2
    box("Metal1", gx - 0.2, unit["gate"][1], unit["gate"][0] + 0.1, unit["gate"][3])
    to_bus(gate, gx, unit["gate_y"], 1)
    to_bus(drain, x + 0.5 * sunit["width"], unit["outer_y"], 2)
    drop(unit["taps"][1], unit["inner_y"], 1, low[source], 0.6)
    x += sunit["width"] + GAP
unit = put(sdummy, x, switch_y, True)
box("Metal1", unit["gate"][2], unit["gate"][1], x + sdummy["width"] + 1.0, unit["gate"][3])
box("Metal1", unit["inner"][2], unit["inner"][1], x + sdummy["width"] + 1.0, unit["inner"][3])
ring(switch_x - 1.5, switch_y - 2.3, x + sdummy["width"] + 1.5, switch_y + sunit["finger"] + 2.05,
     ptap=False)
box("NWell", switch_x - 1.8, switch_y - 2.6, x + sdummy["width"] + 1.8, switch_y + sunit["finger"] + 2.35)
via(switch_x - 1.25, switch_y - 2.05, 1, 2)
to_bus("vdd", switch_x - 1.25, switch_y - 2.05, 2)

# load rows: drains to the middle channel, gates and sources outward
ROWS = [(load_y1, True, "pnnppnnppn"), (load_y2, False, "nppnnppnnp")]
for row_y, flip, sides in ROWS:
    tracks = low if flip else high
    x = core_x
    unit = put(ldummy, x, row_y, flip)
    box("Metal1", x - 1.0, unit["gate"][1], unit["gate"][0], unit["gate"][3])
    box("Metal1", x - 1.0, unit["inner"][1], unit["inner"][0], unit["inner"][3])
    x += ldummy["width"] + GAP
    for side in sides:
        unit = put(lunit, x, row_y, flip)
        gx = x - GAP / 2
        box("Metal1", gx - 0.2, unit["gate"][1], unit["gate"][0] + 0.1, unit["gate"][3])
        drop(gx, unit["gate_y"], 1, tracks["vload"])
        drop(x + 0.5 * lunit["width"], unit["outer_y"], 2, tracks["vdd"], 0.6)
        drop(unit["taps"][0 if flip else -1], unit["inner_y"], 1, middle["l" + side], 0.6)
        x += lunit["width"] + GAP
    unit = put(ldummy, x, row_y, flip)
    box("Metal1", unit["gate"][2], unit["gate"][1], core_right + 1.0, unit["gate"][3])
    box("Metal1", unit["inner"][2], unit["inner"][1], core_right + 1.0, unit["inner"][3])
ring(core_x - 1.5, load_y1 - 2.3, core_right + 1.5, load_y2 + finger + 2.3, ptap=False)

# n-tap across the middle channel keeps every load finger within the 20 um
# latch-up distance of a well tie
tap_y = load_y1 + finger + 1.95
box("Activ", core_x - 1.5, tap_y - 0.25, core_right + 1.5, tap_y + 0.25)
box("Metal1", core_x - 1.5, tap_y - 0.25, core_right + 1.5, tap_y + 0.25)
cx = core_x - 0.6
while cx + 0.16 < core_right + 0.6:
    box("Cont", cx, tap_y - 0.08, cx + 0.16, tap_y + 0.08)
    cx += 0.34
box("NWell", core_x - 1.8, load_y1 - 2.6, core_right + 1.8, load_y2 + finger + 2.6)
drop(core_x - 1.25, load_y1 - 2.05, 1, low["vdd"])

# channel tracks and the columns that join them, lp on the left, ln on the right
side_x = {"lp": core_x - 3.2, "vload": core_x - 4.4, "ln": core_right + 3.2,
          "vdd": max(core_right + 4.4, dump_right + 1.0)}
for net in ("lp", "ln"):
    track(middle[net], min(side_x[net], core_x + 2.0) - 0.3, max(side_x[net], core_right - 2.0) + 0.3)
    track(low[net], min(side_x[net], switch_x) - 0.3, max(side_x[net], switch_x + switch_width) + 0.3)
    column(side_x[net], middle[net], low[net])
for net in ("vload", "vdd"):
    for tracks in (low, high):
        track(tracks[net], min(side_x[net], core_x - 1.3) - 0.3, max(side_x[net], core_right) + 0.3)
    column(side_x[net], low[net], high[net])
    to_bus(net, side_x[net], low[net], 4)

# ------------------------------------------------------------------------------
# Reference capacitors
# ------------------------------------------------------------------------------

# a band above everything else; their Metal5 strips pass over the rows
x = 4.0
y = max(top_a, top_b, top_d, high["vdd"]) + 3.0
for name, net in REFERENCE_CAPS:
    size = SIZE[name]
    x = capacitor(size["w"], size["l"], x, y, net, "vss")
assert x < switch_x - 3.0, (x, switch_x)

# ------------------------------------------------------------------------------
# Bus tracks and ports
# ------------------------------------------------------------------------------

# x_p and x_n tracks both span the pair's joint extent
bus_taps["x_p"] = bus_taps["x_n"] = bus_taps["x_p"] + bus_taps["x_n"]
for net in BUS_NETS:
    taps = bus_taps[net]
    track(BUS[net], min(taps) - 0.5, max(taps) + 0.5, 0.4 if net in NARROW else 0.6)
for net in ("x_p", "x_n", "window", "dump", "rf_bias", "lo_bias", "cm_rep", "cm_sense",
            "vcm", "vcm_sense", "ibias", "vdd", "vss"):
    label(net, "Metal3", min(bus_taps[net]) - 0.2, BUS[net])

ly.write(OUTPUT)

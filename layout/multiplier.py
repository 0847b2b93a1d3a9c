# ==============================================================================
# multiplier.py    Layout of the Gilbert multiplier from SG13_dev PCells
# ==============================================================================

import os
import sys

import pya

os.environ["LAYOUT_CELL"] = "multiplier"
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from cell import *  # noqa: E402,F401,F403

# ------------------------------------------------------------------------------
# Quad
# ------------------------------------------------------------------------------

# Two rows of four units, each quad device split in two and placed
# point-symmetric about the array centre, with a dummy unit at each row end.
# Drains (x) face the middle channel, gates and sources face outward, so the
# template lines never run beside x.
QUAD_X, QUAD_Y = 137.0, 62.0
GAP = 1.6
quad = SIZE["XMqa1"]
qunit = mos_unit("nmos", quad["w"] / 2, quad["l"], int(quad["ng"] / 2))
qdummy = mos_unit("nmos", quad["w"] / 2, quad["l"], int(quad["ng"] / 2), dummy=True)
pitch = qunit["width"] + GAP
finger = qunit["finger"]
row1_y = QUAD_Y
row2_y = QUAD_Y + finger + 3.9
quad_right = QUAD_X + 6 * pitch - GAP

# device: drain net, gate net, source net
QUAD_NETS = {"a1": ("x_n", "lo_p", "dp"), "a2": ("x_p", "lo_n", "dp"),
             "b1": ("x_p", "lo_p", "dn"), "b2": ("x_n", "lo_n", "dn")}
ROWS = [(row1_y, True, ["a1", "a2", "b1", "b2"]),
        (row2_y, False, ["b2", "b1", "a2", "a1"])]

# middle channel: x_n low, x_p high
x_track = {"x_n": row1_y + finger + 1.35, "x_p": row1_y + finger + 2.55}
# Outer channels, from the ring outward. dp and dn sit 2.4 um beyond the
# template pair and 2.4 um apart, and the template pair swaps order between
# the two channels, so each of dp and dn sees lo_p and lo_n equally.
outer_nets = ["lo_p", "lo_n", "dp", "dn"]
offsets = [3.3, 4.5, 6.9, 9.3]
bottom_track = {net: row1_y - offsets[i] for i, net in enumerate(outer_nets)}
top_track = {net: row2_y + finger + offsets[i] for i, net in enumerate(["lo_n", "lo_p", "dp", "dn"])}

for row_y, flip, names in ROWS:
    tracks = bottom_track if flip else top_track
    for k in range(6):
        x = QUAD_X + k * pitch
        if k in (0, 5):
            unit = put(qdummy, x, row_y, flip)
            edge = QUAD_X - 1.0 if k == 0 else quad_right + 1.0
            box("Metal1", edge, unit["gate"][1], unit["gate"][0] if k == 0 else unit["gate"][2], unit["gate"][3])
            box("Metal1", edge, unit["inner"][1], unit["inner"][0] if k == 0 else unit["inner"][2], unit["inner"][3])
            continue
        drain, gate, source = QUAD_NETS[names[k - 1]]
        unit = put(qunit, x, row_y, flip)
        gx = x - GAP / 2
        box("Metal1", gx - 0.2, unit["gate"][1], unit["gate"][0] + 0.1, unit["gate"][3])
        drop(gx, unit["gate_y"], 1, tracks[gate])
        drop(x + 0.5 * qunit["width"], unit["outer_y"], 2, tracks[source], 0.6)
        drop(unit["taps"][1 if flip else -2], unit["inner_y"], 1, x_track[drain], 0.4)

ring(QUAD_X - 1.5, row1_y - 2.3, quad_right + 1.5, row2_y + finger + 2.3)

# channel tracks, joined by Metal4 columns: the template pair on the left,
# dp and dn on the right beyond the ends of the x tracks
COLUMN_X = {"lo_p": QUAD_X - 3.2, "lo_n": QUAD_X - 4.4,
            "dp": quad_right + 5.6, "dn": quad_right + 8.0}
for net in outer_nets:
    for y in (bottom_track[net], top_track[net]):
        track(y, min(COLUMN_X[net], QUAD_X + 2.0) - 0.2, max(COLUMN_X[net], quad_right - 1.0) + 0.2, 0.3)
    column(COLUMN_X[net], bottom_track[net], top_track[net], 0.4)
for net in ("x_n", "x_p"):
    track(x_track[net], QUAD_X + pitch, quad_right + 4.0, 0.4)
    label(net, "Metal3", quad_right + 3.5, x_track[net])

# ------------------------------------------------------------------------------
# RF pair and dummy path
# ------------------------------------------------------------------------------

# Lower row: the RF pair as P N N P with dummies, gates down, drains up.
# Upper row: the dummy-path devices P N N P, gates (hold) up, sources down.
# dp and dn meet in the channel between the rows.
rf = SIZE["XMrfp"]
runit = mos_unit("nmos", rf["w"] / 2, rf["l"], int(rf["ng"] / 2))
rdummy = mos_unit("nmos", 2 * rf["w"] / rf["ng"], rf["l"], 2, dummy=True)
dump = SIZE["XMdump"]
hunit = mos_unit("nmos", dump["w"] / 2, dump["l"], int(dump["ng"] / 2))

ring_top = QUAD_Y - 12.6
dump_y = ring_top - 0.5 - hunit["finger"] - 1.8
rf_y = dump_y - 4.5 - runit["finger"]
hold_track = QUAD_Y - 10.5
vdd_track = QUAD_Y - 11.7
mid_track = {"dp": dump_y - 1.35, "dn": dump_y - 3.15}
rf_track = {net: rf_y - 3.3 - 1.2 * i for i, net in enumerate(["gp", "srp", "srn", "gn"])}
RF_NETS = {"p": ("dp", "gp", "srp"), "n": ("dn", "gn", "srn")}

x = QUAD_X
unit = put(rdummy, x, rf_y, True)
box("Metal1", QUAD_X - 1.0, unit["gate"][1], unit["gate"][0], unit["gate"][3])
box("Metal1", QUAD_X - 1.0, unit["inner"][1], unit["inner"][0], unit["inner"][3])
x += rdummy["width"] + GAP
for side in "pnnp":
    drain, gate, source = RF_NETS[side]
    unit = put(runit, x, rf_y, True)
    gx = x - GAP / 2
    box("Metal1", gx - 0.2, unit["gate"][1], unit["gate"][0] + 0.1, unit["gate"][3])
    drop(gx, unit["gate_y"], 1, rf_track[gate])
    drop(x + 0.5 * runit["width"], unit["outer_y"], 2, rf_track[source], 0.6)
    drop(unit["taps"][0], unit["inner_y"], 1, mid_track[drain], 0.6)
    x += runit["width"] + GAP
unit = put(rdummy, x, rf_y, True)
rf_right = x + rdummy["width"]
box("Metal1", unit["gate"][2], unit["gate"][1], quad_right + 1.0, unit["gate"][3])
box("Metal1", unit["inner"][2], unit["inner"][1], quad_right + 1.0, unit["inner"][3])

x = QUAD_X + 0.5 * (quad_right - QUAD_X) - 2 * hunit["width"] - 1.5 * GAP
for side in "pnnp":
    unit = put(hunit, x, dump_y)
    gx = x - GAP / 2
    box("Metal1", gx - 0.2, unit["gate"][1], unit["gate"][0] + 0.1, unit["gate"][3])
    drop(gx, unit["gate_y"], 1, hold_track)
    drop(x + 0.5 * hunit["width"], unit["outer_y"], 2, vdd_track, 0.6)
    drop(unit["taps"][1], unit["inner_y"], 1, mid_track["d" + side], 0.6)
    x += hunit["width"] + GAP

ring(QUAD_X - 1.5, rf_y - 2.3, quad_right + 1.5, ring_top)
box("Metal1", quad_right + 1.0, ring_top - 0.5, quad_right + 1.5, row1_y - 1.8)

# dp and dn reach the quad's columns
for net in ("dp", "dn"):
    track(mid_track[net], QUAD_X + 2.0, COLUMN_X[net] + 0.2, 0.3)
    column(COLUMN_X[net], mid_track[net], bottom_track[net], 0.4)

# hold and vdd of the dummy path go left to their columns
COLUMN_X["hold"] = QUAD_X - 10.6
COLUMN_X["vdd"] = QUAD_X - 11.8
track(hold_track, COLUMN_X["hold"] - 0.3, quad_right - 1.0)
track(vdd_track, COLUMN_X["vdd"] - 0.3, quad_right - 1.0)

# ------------------------------------------------------------------------------
# Degeneration
# ------------------------------------------------------------------------------

COLUMN_X["gp"] = quad_right + 6.0
COLUMN_X["gn"] = quad_right + 9.6
for net in ("gp", "gn"):
    track(rf_track[net], QUAD_X, COLUMN_X[net] + 0.2, 0.4)
for net in ("srp", "srn"):
    track(rf_track[net], QUAD_X, rf_right + 0.5)

res_y = rf_y - 9.6
for name, x, net in (("XRsp", QUAD_X + 6.0, "srp"), ("XRsn", QUAD_X + 24.0, "srn")):
    size = passive("rsil", name, x, res_y)
    drop(x + 1.0, res_y + size["l"] + 0.2, 1, rf_track[net], 0.6)
box("Metal1", QUAD_X - 1.5, res_y - 0.6, QUAD_X + 26.0, res_y - 0.1)
box("Metal1", QUAD_X + 6.02, res_y - 0.6, QUAD_X + 7.98, res_y - 0.07)
box("Metal1", QUAD_X + 24.02, res_y - 0.6, QUAD_X + 25.98, res_y - 0.07)
box("Metal1", QUAD_X - 1.5, res_y - 0.6, QUAD_X - 1.0, rf_y - 1.8)

# ------------------------------------------------------------------------------
# Bus
# ------------------------------------------------------------------------------

# Every net shared between the core, the references and the passives runs
# on one Metal3 track of a bus under the whole block.
BUS_NETS = ["gp", "rf_bias", "gn", "hold", "lo_bias", "ibias",
            "window", "pref", "sref", "smir", "qref", "vdd", "vss"]
bus_top = res_y - 2.0
BUS = {net: bus_top - 1.2 * i for i, net in enumerate(BUS_NETS)}
bus_taps = {net: [] for net in BUS_NETS}
floor = bus_top + 1.5


def to_bus(net, x, y, level):
    """From a terminal at (x, y) on Metal1 or Metal2 by a Metal2 drop, or
    from Metal4 and above by a Metal4 column."""
    if level <= 2:
        drop(x, y, level, BUS[net])
    else:
        if level == 5:
            via(x, y, 4, 5)
        vwire("Metal4", x, BUS[net] - 0.2, y + 0.2, 0.6)
        via(x, BUS[net], 3, 4)
    bus_taps[net].append(x)


def cap(name, x, y, top_net, bottom_net, tab_x):
    """A cmim with its bottom plate taken down to the bus on Metal5, and its
    top plate either labelled or taken out to the right to a Metal4 column."""
    size = passive("cmim", name, x, y)
    w, l = size["w"], size["l"]
    box("Metal5", tab_x - 0.5, BUS[bottom_net] - 0.5, tab_x + 0.5, y)
    via(tab_x, BUS[bottom_net], 3, 5)
    bus_taps[bottom_net].append(tab_x)
    if top_net in BUS:
        cy = y + 0.5 * l
        box("TopMetal1", x + w - 1.0, cy - 1.0, x + w + 4.0, cy + 1.0)
        box("TopVia1", x + w + 2.79, cy - 0.21, x + w + 3.21, cy + 0.21)
        box("Metal5", x + w + 2.69, cy - 0.31, x + w + 3.31, cy + 0.31)
        to_bus(top_net, x + w + 3.0, cy, 5)
    else:
        label(top_net, "TopMetal1", x + 0.5 * w, y + 0.5 * l)
    return size


def reference_row(devices, x, ptap):
    """Small devices side by side in one tap ring, gates down; gate and
    outer bar go straight down to the bus, the inner bar by the right gap."""
    y = floor + 2.2
    first = x
    height = 0
    for name, kind, outer, nets in devices:
        size = SIZE[name]
        unit = mos_unit(kind, size["w"], size["l"], int(size["ng"]), outer)
        placed = put(unit, x, y, True)
        gate, outer_net, inner_net = nets
        box("Metal1", x - 0.9, placed["gate"][1], placed["gate"][0] + 0.1, placed["gate"][3])
        to_bus(gate, x - 0.7, placed["gate_y"], 1)
        to_bus(outer_net, 0.5 * (placed["outer"][0] + placed["outer"][2]), placed["outer_y"], 2)
        box("Metal1", placed["inner"][2] - 0.1, placed["inner"][1], x + unit["width"] + 0.9,
            placed["inner"][3])
        to_bus(inner_net, x + unit["width"] + 0.7, placed["inner_y"], 1)
        height = max(height, unit["finger"] + 0.75)
        x += unit["width"] + 3.0
    x1, y1, x2, y2 = first - 2.0, floor, x - 1.0, y + height + 0.8
    ring(x1, y1, x2, y2, ptap=ptap)
    if not ptap:
        box("NWell", x1 - 0.3, y1 - 0.3, x2 + 0.3, y2 + 0.3)
    via(x1 + 0.25, y1 + 0.25, 1, 2)
    to_bus("vss" if ptap else "vdd", x1 + 0.25, y1 + 0.25, 2)
    return x2


# ------------------------------------------------------------------------------
# References, window driver and their passives
# ------------------------------------------------------------------------------

x = 4.0
cap("XClo", x, floor + 2.0, "lo_bias", "vss", x + 2.0)
x += SIZE["XClo"]["w"] + 8.0
for kind, name, nets in (("rppd", "XRrfilt", ("ibias", "rf_bias")),
                         ("rsil", "XRrref", ("sref", "vss")),
                         ("rsil", "XRmir", ("smir", "vss")),
                         ("rppd", "XRmargin", ("lo_bias", "qref"))):
    x = resistor(kind, name, x, nets, floor, to_bus)

# device: gate, outer strips, inner strips
x = reference_row([("XMkp", "pmos", "even", ("window", "vdd", "hold")),
                   ("XMpquad", "pmos", "even", ("pref", "vdd", "lo_bias")),
                   ("XMpref", "pmos", "even", ("pref", "vdd", "pref"))], x + 3.0, False)
x = reference_row([("XMkn", "nmos", "even", ("window", "vss", "hold")),
                   ("XMqref", "nmos", "even", ("qref", "vss", "qref")),
                   ("XMmir", "nmos", "even", ("ibias", "smir", "pref")),
                   ("XMrref", "nmos", "even", ("ibias", "sref", "ibias"))], x + 3.0, True)
assert x < COLUMN_X["vdd"] - 7.0, x

# template bias resistors beside the quad, so only lo_bias runs to the bus
for i, (name, net) in enumerate((("XRlop", "lo_p"), ("XRlon", "lo_n"))):
    size = SIZE[name]
    rx = COLUMN_X["vdd"] - 3.0 - 2.0 * i
    ry = top_track[net] - 0.28 - size["l"]
    passive("rppd", name, rx - 0.5 * size["w"], ry)
    via(rx, top_track[net], 1, 3)
    track(top_track[net], rx - 0.3, COLUMN_X[net])
    to_bus("lo_bias", rx, ry - 0.28, 1)

# ------------------------------------------------------------------------------
# Core to the bus
# ------------------------------------------------------------------------------

core_taps = [("hold", hold_track), ("vdd", vdd_track)]
core_taps += [(net, rf_track[net]) for net in ("gp", "gn")]
for net, y in core_taps:
    via(COLUMN_X[net], y, 3, 4)
    to_bus(net, COLUMN_X[net], y, 4)
to_bus("vss", QUAD_X + 15.0, res_y - 0.35, 1)

# ------------------------------------------------------------------------------
# RF input coupling
# ------------------------------------------------------------------------------

x = COLUMN_X["gn"] + 2.0
x = resistor("rppd", "XRbp", x, ("gp", "rf_bias"), floor, to_bus)
x = resistor("rppd", "XRbn", x, ("gn", "rf_bias"), floor, to_bus)
x += 1.0
cap("XCinp", x, floor + 2.0, "rf_p", "gp", x + 1.0)
x += SIZE["XCinp"]["w"] + 4.0
cap("XCinn", x, floor + 2.0, "rf_n", "gn", x + 1.0)
x += SIZE["XCinn"]["w"] + 4.0
cap("XCrf", x + 2.0, floor + 2.0, "rf_bias", "vss", x + 4.0)

# ------------------------------------------------------------------------------
# Bus tracks and ports
# ------------------------------------------------------------------------------

for net in BUS_NETS:
    taps = bus_taps[net]
    track(BUS[net], min(taps) - 0.5, max(taps) + 0.5, 0.3 if net in ("gp", "gn") else 0.6)
for net in ("window", "rf_bias", "lo_bias", "ibias", "vdd", "vss"):
    label(net, "Metal3", min(bus_taps[net]) - 0.2, BUS[net])
for net in ("lo_p", "lo_n"):
    label(net, "Metal3", COLUMN_X[net], top_track[net])

ly.write(OUTPUT)

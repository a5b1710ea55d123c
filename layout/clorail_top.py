"""clorail_top drawn from the nine drawn blocks and the reference buffer, with a vdd and vss ring and the
ports on its edge. Writes build/layout/clorail_top.gds (make layout, after the blocks)."""
import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import begin, box, label, stack, standard_cell, write  # noqa: E402
import draw  # noqa: E402

OUTPUT = "build/layout/clorail_top.gds"
BLOCKS = "build/layout"
WIDE = 0.3

# die and ring: vdd outside on TopMetal1, vss inside
WIDTH = 562.0
HEIGHT = 421.5
VDD_RING = (0.0, 6.0)
VSS_RING = (8.0, 14.0)

# block origins; pfd is turned over so that its up and down pins face the pump
ORIGIN = {
    "clorail_osc": (55.0, 294.91),
    "clorail_lvlbuf": (65.95, 383.81),
    "clorail_regamp": (380.1, 299.21),
    "clorail_lf": (310.04, 20.6),
    "clorail_bias": (28.3, 134.21),
    "clorail_cp": (127.22, 79.45),
    "clorail_pfd": (192.15, 164.27),
    "clorail_mux": (32.0, 100.22),
    "clorail_div": (96.0, 92.0),
}
TURNED = {"clorail_pfd"}
REFBUF = (31.5, 90.0)

# routing lanes on Metal2: the left channel between the ring and the blocks, and the gap between
# the oscillator and the regulator's amplifier
LANE = {"osc": 28.0, "oscb": 27.0, "vreg": 26.0, "ib_buf": 25.0, "clk_pll": 24.0, "ref": 23.0, "en": 21.0,
        "ib_cp": 20.0, "ib_reg": 19.0}
GAP = {"gate": 281.0, "vc": 283.0, "en": 284.0, "ib_reg": 285.0, "ff_en": 286.0, "preset": 287.0,
       "psel0": 288.0, "psel1": 289.0}
VDD_TRUNK = (291.0, 297.0)
VSS_TRUNK = (299.0, 305.0)

begin("clorail_top")


# blocks

def block(name):
    options = pya.LoadLayoutOptions()
    options.cell_conflict_resolution = pya.LoadLayoutOptions.RenameCell
    draw.layout.read(os.path.join(BLOCKS, name + ".gds"), options)
    cell = draw.layout.cell(name)
    x, y = ORIGIN[name]
    turn = pya.DTrans.M0 if name in TURNED else pya.DTrans.R0
    draw.top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(turn, x, y)))


for name in ORIGIN:
    block(name)
standard_cell("sg13g2_buf_2", *REFBUF)


def at(name, x, y):
    """A point of a block, from its own frame."""
    ox, oy = ORIGIN[name]
    return ox + x, oy - y if name in TURNED else oy + y


# wires and vias

def wire(metal, points, width=WIDE):
    """A Manhattan wire through its corners; it stops flush with the die's edge."""
    half = width / 2
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        box(metal, max(0.0, min(x1, x2) - half), max(0.0, min(y1, y2) - half),
            min(WIDTH, max(x1, x2) + half), min(HEIGHT, max(y1, y2) + half))


def via(bottom, upper, x, y):
    draw.via(bottom, upper, x, y)


def port(metal, name, x, y, width=WIDE):
    """A port's pin at the die's edge, on the end of its wire: x = 0 on the left edge, y = 0 on the bottom one."""
    half = width / 2
    if x == 0.0:
        label(metal, name, 0.2, y, 0.0, y - half, 0.4, y + half)
    elif y == 0.0:
        label(metal, name, x, 0.2, x - half, 0.0, x + half, 0.4)
    else:
        label(metal, name, x, HEIGHT - 0.2, x - half, HEIGHT - 0.4, x + half, HEIGHT)


# supply ring

def ring(span):
    low, high = span
    box("tm1", low, low, WIDTH - low, high)
    box("tm1", low, HEIGHT - high, WIDTH - low, HEIGHT - low)
    box("tm1", low, low, high, HEIGHT - low)
    box("tm1", WIDTH - high, low, WIDTH - low, HEIGHT - low)


ring(VDD_RING)
ring(VSS_RING)
label("tm1", "vdd", 3.0, 240.0, 0.0, 238.0, 6.0, 242.0)
# vss reaches the edge on Metal5, under the vdd ring
stack("m5", "tm1", 8.5, 236.0, 13.5, 244.0)
box("m5", 0.0, 238.0, 13.5, 242.0)
label("m5", "vss", 0.5, 240.0, 0.0, 238.0, 1.0, 242.0)


def to_ring(metal, span, x1, x2, y1, y2):
    """A supply wire from a block to under a ring, and its stack up into the ring's TopMetal1."""
    box(metal, x1, y1, x2, y2)
    low, high = span
    stack(metal, "tm1", low + 0.5, (y1 + y2) / 2 - 1.0, high - 0.5, (y1 + y2) / 2 + 1.0)


def to_bottom(metal, span, x1, x2, y_top):
    low, high = span
    box(metal, x1, low + 0.5, x2, y_top)
    stack(metal, "tm1", (x1 + x2) / 2 - 1.5, low + 0.5, (x1 + x2) / 2 + 1.5, high - 0.5)


# block supplies: the oscillator's vss sheet, rails and straps on the left edge to the left ring
box("m5", 8.5, 291.0, 29.5, 295.8)
stack("m5", "tm1", 8.5, 291.0, 13.5, 295.8)
to_ring("m1", VSS_RING, 8.5, 33.5, 383.81, 384.81)
to_ring("m1", VDD_RING, 0.5, 33.5, 392.01, 393.01)
to_ring("m1", VSS_RING, 8.5, 29.8, 134.5, 136.5)
to_ring("m1", VDD_RING, 0.5, 30.3, 154.81, 155.81)

# the pump's Metal4 rails, up and down out of the block
box("m4", 128.02, 155.0, 128.42, 157.8)
to_ring("m4", VDD_RING, 0.5, 128.42, 156.6, 157.8)
to_bottom("m4", VSS_RING, 128.92, 129.32, 80.0)

# the phase detector's rails, turned over: vdd below, vss above
to_ring("m1", VDD_RING, 0.5, 192.6, 159.7, 160.71)
to_ring("m1", VSS_RING, 8.5, 192.6, 164.05, 165.05)

# the mux and the reference buffer to the left ring
# vss crosses their vdd riser on Metal3, below the mux's control pins
box("m1", 36.0, 89.78, 37.0, 100.22)
box("m1", 33.5, 89.78, 36.5, 90.22)
stack("m1", "m3", 36.0, 95.5, 37.0, 96.5)
to_ring("m3", VSS_RING, 8.5, 37.0, 95.6, 96.4)
box("m1", 29.5, 103.78, 32.5, 104.22)
box("m1", 29.5, 93.56, 31.6, 94.0)
box("m1", 29.5, 93.56, 30.3, 112.5)
to_ring("m1", VDD_RING, 0.5, 30.3, 111.5, 112.5)

# the divider's Metal2 rails, down and aside to the bottom ring, clear of its ratio bits on Metal4
box("m2", 96.2, 86.0, 96.8, 92.2)
box("m2", 89.5, 86.0, 96.8, 87.0)
to_bottom("m2", VSS_RING, 89.5, 90.5, 87.0)
box("m2", 97.12, 84.0, 97.72, 92.2)
box("m2", 97.12, 84.0, 104.5, 85.0)
to_bottom("m2", VDD_RING, 103.5, 104.5, 85.0)

# gap trunks on TopMetal1 from the top ring; vdd passes under the vss ring on Metal5
box("tm1", VSS_TRUNK[0], 258.0, VSS_TRUNK[1], HEIGHT - VSS_RING[0])
box("tm1", VDD_TRUNK[0], 276.0, VDD_TRUNK[1], 405.5)
stack("m5", "tm1", VDD_TRUNK[0] + 0.5, 401.5, VDD_TRUNK[1] - 0.5, 405.5)
box("m5", VDD_TRUNK[0] + 0.5, 401.5, VDD_TRUNK[1] - 0.5, HEIGHT - 0.5)
stack("m5", "tm1", VDD_TRUNK[0] + 0.5, HEIGHT - VDD_RING[1] + 0.5, VDD_TRUNK[1] - 0.5, HEIGHT - 0.5)

# the oscillator's vdd strap and the amplifier's and filter's rails to the trunks
box("m2", 277.5, 304.71, 280.3, 305.71)
stack("m2", "m3", 279.5, 304.71, 280.3, 305.71)
box("m3", 279.5, 304.71, 296.5, 305.21)
stack("m3", "tm1", 291.5, 303.2, 296.5, 305.21)
box("m1", 300.0, 299.21, 310.0, 300.21)
stack("m1", "tm1", 300.0, 298.7, 304.5, 300.7)
box("m1", 292.0, 341.21, 311.0, 342.21)
stack("m1", "tm1", 292.0, 340.7, 296.0, 342.7)
box("m4", 300.0, 262.2, 311.5, 263.2)
stack("m4", "tm1", 300.0, 261.2, 304.5, 263.2)
box("m1", 292.0, 280.1, 329.5, 281.1)
stack("m1", "tm1", 292.0, 279.6, 296.0, 281.6)


# signals: Metal2 lanes, Metal3 across them, Metal4 risers out of the pump

def lane(x, y1, y2, width=WIDE):
    wire("m2", [(x, y1), (x, y2)], width)


def tap(x, y):
    """A lane's end on a Metal3 wire."""
    via("m2", "m3", x, y)


# ring to buffer: osc and oscb up the left channel, oscb over the buffer to its far side
wire("m3", [(29.6, 312.81), (LANE["osc"], 312.81)], 0.4)
tap(LANE["osc"], 312.81)
lane(LANE["osc"], 312.81, 396.01)
tap(LANE["osc"], 396.01)
wire("m3", [(LANE["osc"], 396.01), (33.6, 396.01)], 0.4)

wire("m3", [(29.6, 317.41), (LANE["oscb"], 317.41)], 0.4)
tap(LANE["oscb"], 317.41)
lane(LANE["oscb"], 317.41, 404.5)
tap(LANE["oscb"], 404.5)
wire("m3", [(LANE["oscb"], 404.5), (100.0, 404.5), (100.0, 396.01), (98.3, 396.01)], 0.4)

# vreg for the buffer from the oscillator's vreg bus
via("m1", "m2", 29.3, 308.81)
wire("m2", [(29.3, 308.81), (LANE["vreg"], 308.81)], 0.4)
lane(LANE["vreg"], 308.81, 402.21, 0.4)
tap(LANE["vreg"], 402.21)
wire("m3", [(LANE["vreg"], 402.21), (33.5, 402.21)], 0.4)

# bias currents and en from the bias block's pins
wire("m3", [(29.6, 149.41), (LANE["ib_buf"], 149.41)], 0.4)
tap(LANE["ib_buf"], 149.41)
lane(LANE["ib_buf"], 149.41, 403.3)
tap(LANE["ib_buf"], 403.3)
wire("m3", [(LANE["ib_buf"], 403.3), (65.95, 403.3), (65.95, 402.3)], 0.4)

wire("m3", [(0.0, 146.71), (29.6, 146.71)], 0.4)
port("m3", "en", 0.0, 146.71, 0.4)
tap(LANE["en"], 146.71)
lane(LANE["en"], 146.71, 170.0)
tap(LANE["en"], 170.0)
wire("m3", [(LANE["en"], 170.0), (GAP["en"], 170.0)])
tap(GAP["en"], 170.0)
lane(GAP["en"], 170.0, 312.81)
tap(GAP["en"], 312.81)
wire("m3", [(GAP["en"], 312.81), (310.0, 312.81)], 0.4)

wire("m3", [(29.6, 147.61), (LANE["ib_cp"], 147.61)], 0.4)
tap(LANE["ib_cp"], 147.61)
lane(LANE["ib_cp"], 147.61, 169.2)
tap(LANE["ib_cp"], 169.2)
wire("m3", [(LANE["ib_cp"], 169.2), (227.72, 169.2)])

wire("m3", [(29.6, 148.51), (LANE["ib_reg"], 148.51)], 0.4)
tap(LANE["ib_reg"], 148.51)
lane(LANE["ib_reg"], 148.51, 170.8)
tap(LANE["ib_reg"], 170.8)
wire("m3", [(LANE["ib_reg"], 170.8), (GAP["ib_reg"], 170.8)])
tap(GAP["ib_reg"], 170.8)
lane(GAP["ib_reg"], 170.8, 310.11)
tap(GAP["ib_reg"], 310.11)
wire("m3", [(GAP["ib_reg"], 310.11), (310.0, 310.11)], 0.4)


# pump risers: each pin's Metal3 track gets a Via3 and a Metal4 riser up through the block's top
def riser(x, y_pin, y_top, track_from=None):
    px, py = at("clorail_cp", x, y_pin)
    if track_from is not None:
        wire("m3", [at("clorail_cp", track_from, y_pin), (px, py)], 0.4)
    via("m3", "m4", px, py)
    wire("m4", [(px, py), (px, y_top)], 0.4)
    return px


TRIMS = [("trim0", 11.0, 28.66, 174.8), ("trim1", 14.5, 29.46, 174.0), ("trim2", 18.0, 30.26, 173.2),
         ("trim3", 21.5, 31.06, 172.4), ("hold", 62.5, 34.26, 171.6)]
for net, x, y, track in TRIMS:
    px = riser(x, y, track)
    via("m3", "m4", px, track)
    wire("m3", [(0.0, track), (px, track)])
    name = f"trim[{net[-1]}]" if net.startswith("trim") else net
    port("m3", name, 0.0, track)

# up, upb and dn go on up their own Metal4 columns; dnb gets a new column, since a Metal4 plate of the
# pump lies over its own
for x in (70.7, 74.7, 90.7):
    wire("m4", [at("clorail_cp", x, 42.5), at("clorail_cp", x, 76.9)], 0.4)
wire("m3", [at("clorail_cp", 86.7, 30.26), at("clorail_cp", 95.0, 30.26)], 0.4)
x_dnb = riser(95.0, 30.26, 157.3)

# upb: the column lines up with the pin
wire("m4", [(197.92, 156.0), (197.92, 158.5)], 0.4)
via("m3", "m4", 197.92, 158.5)
wire("m3", [(197.92, 158.5), (197.92, 161.67)])
via("m2", "m3", 197.92, 161.67)
# up
wire("m4", [(201.92, 156.0), (201.92, 157.3)], 0.4)
via("m3", "m4", 201.92, 157.3)
wire("m3", [(201.92, 157.3), (199.36, 157.3), (199.36, 161.67)])
via("m2", "m3", 199.36, 161.67)
# dn
wire("m4", [(217.92, 156.0), (217.92, 158.3)], 0.4)
via("m3", "m4", 217.92, 158.3)
wire("m3", [(217.92, 158.3), (239.66, 158.3), (239.66, 161.67)])
via("m2", "m3", 239.66, 161.67)
# dnb
via("m3", "m4", x_dnb, 157.3)
wire("m3", [(x_dnb, 157.3), (241.10, 157.3), (241.10, 161.67)])
via("m2", "m3", 241.10, 161.67)

# ib_cp: the track runs west out of the MIM's shadow to its riser
x_ib = riser(100.5, 33.46, 169.2, track_from=118.9)
via("m3", "m4", x_ib, 169.2)

# vc: the pump's output up to its track, east to the gap, up to the filter and the amplifier. About
# 115 ohm from the pump to the filter (Metal4 riser 54 um at 0.4 um, Metal3 58 um and Metal2 92 um at
# 0.3 um, Metal4 65 um at 0.4 um, five single cuts) and 63 ohm on from the filter to the amplifier
x_vc = riser(98.0, 35.06, 168.4)
via("m3", "m4", x_vc, 168.4)
wire("m3", [(x_vc, 168.4), (GAP["vc"], 168.4)])
tap(GAP["vc"], 168.4)
lane(GAP["vc"], 168.4, 313.71)
via("m2", "m4", GAP["vc"], 260.6)
wire("m4", [(GAP["vc"], 260.6), (348.3, 260.6)], 0.4)
tap(GAP["vc"], 313.71)
wire("m3", [(GAP["vc"], 313.71), (310.0, 313.71)], 0.4)

# reference: the buffer's output up the left channel to the mux and the phase detector
# the buffer's pins take a bare Via1, since a pad would crowd the cell's own Metal1
draw.cut_array("v1", 32.51, 91.605, 32.70, 91.795)
box("m2", 32.455, 91.5, 32.755, 91.9)
via("m2", "m3", 32.605, 91.7)
wire("m3", [(32.605, 91.7), (LANE["ref"], 91.7)])
tap(LANE["ref"], 91.7)
lane(LANE["ref"], 91.7, 166.0)
tap(LANE["ref"], 106.77)
wire("m3", [(LANE["ref"], 106.77), (30.75, 106.77)], 0.2)
wire("m4", [(30.6, 106.77), (31.2, 106.77)], 0.2)
draw.cut_array("v3", 30.605, 106.675, 30.795, 106.865)
tap(LANE["ref"], 166.0)
wire("m3", [(LANE["ref"], 166.0), (208.47, 166.0)])
via("m2", "m3", 208.47, 166.0)
wire("m2", [(208.47, 162.59), (208.47, 166.0)])

# ref_in: about 36 ohm, 92 um of Metal2 at 0.3 um and one Via1
draw.cut_array("v1", 33.355, 91.585, 33.545, 91.775)
wire("m2", [(33.45, 0.0), (33.45, 91.83)])
port("m2", "ref_in", 33.45, 0.0)

# clk_pll from the buffer's output over its top to the left edge, and down the left channel to the mux and
# the divider. About 23 ohm to the edge (Metal4 65 um at 0.4 um), 102 ohm to the mux and 128 ohm to the
# divider: Metal4 41 um at 0.4 um, the 0.6 um lane (305 and 318 um of Metal2), Metal3 7 um at 0.2 um or
# 87 um at 0.3 um, 9 ohm a single cut
via("m3", "m4", 56.94, 397.41)
wire("m4", [(56.94, 397.41), (56.94, 405.5), (0.0, 405.5)], 0.4)
port("m4", "clk_pll", 0.0, 405.5, 0.4)
via("m2", "m4", LANE["clk_pll"], 405.5)
lane(LANE["clk_pll"], 88.0, 405.5, 0.6)
tap(LANE["clk_pll"], 100.27)
wire("m3", [(LANE["clk_pll"], 100.27), (30.75, 100.27)], 0.2)
wire("m4", [(30.6, 100.27), (31.2, 100.27)], 0.2)
draw.cut_array("v3", 30.605, 100.175, 30.795, 100.365)
tap(LANE["clk_pll"], 88.0)
x_clk, y_clk = at("clorail_div", 15.36, 0.0)
wire("m3", [(LANE["clk_pll"], 88.0), (x_clk, 88.0)])
via("m3", "m4", x_clk, 88.0)
wire("m4", [(x_clk, 88.0), (x_clk, y_clk)], 0.2)

# mux controls to the left edge, clk_tile to the bottom one
for name, y in (("mux_escape", 100.72), ("sel", 104.37), ("mux_rstb", 107.22)):
    wire("m4", [(0.0, y), (31.2, y)], 0.2)
    port("m4", name, 0.0, y, 0.2)
# clk_tile: about 15 ohm, 101.5 um of Metal2 at 0.6 um
box("m2", 83.5, 0.0, 84.1, 101.5)
port("m2", "clk_tile", 83.8, 0.0, 0.6)

# divider: ratio bits out of the bottom, fb and clk_pre on lanes beside the pump, its reset to the left edge
for bit in range(4):
    x, y = at("clorail_div", 0.35 + 0.5 * bit, 0.0)
    wire("m4", [(x, 0.0), (x, y)], 0.2)
    port("m4", f"n[{bit}]", x, 0.0, 0.2)
x, y = at("clorail_div", 0.0, 32.13)
wire("m3", [(0.0, y), (x + 0.4, y)], 0.2)
port("m3", "div_rstb", 0.0, y, 0.2)

FB_LANE = 126.0
x, y = at("clorail_div", 28.3, 2.43)
wire("m3", [(x, y), (FB_LANE, y)], 0.2)
via("m2", "m3", FB_LANE, y)
lane(FB_LANE, 0.0, 167.6)
port("m2", "fb", FB_LANE, 0.0)
tap(FB_LANE, 167.6)
wire("m3", [(FB_LANE, 167.6), (230.55, 167.6)])
via("m2", "m3", 230.55, 167.6)
wire("m2", [(230.55, 162.59), (230.55, 167.6)])

PRE_LANE = 127.0
x, y = at("clorail_div", 28.3, 23.49)
wire("m3", [(x, y), (PRE_LANE, y)], 0.2)
via("m2", "m3", PRE_LANE, y)
lane(PRE_LANE, 0.0, y)
port("m2", "clk_pre", PRE_LANE, 0.0)

# phase detector reset from the left edge; it leaves its pin away from the Metal2 around it, under the block
wire("m3", [(0.0, 166.8), (188.0, 166.8)])
port("m3", "pfd_rst", 0.0, 166.8)
via("m2", "m3", 188.0, 166.8)
wire("m2", [(188.0, 166.8), (188.0, 159.3), (220.985, 159.3), (220.985, 162.7)])

# oscillator bands to the left edge
for bit, y in enumerate((328.11, 329.51, 330.91)):
    wire("m3", [(0.0, y), (52.0, y)], 0.6)
    port("m3", f"band[{bit}]", 0.0, y, 0.6)

# the amplifier: gate from the oscillator's pass device, vreg down from the Metal5 island
box("m1", 278.9, 302.25, 281.3, 302.51)
via("m1", "m2", 281.0, 302.38)
lane(GAP["gate"], 302.38, 319.11)
tap(GAP["gate"], 319.11)
wire("m3", [(GAP["gate"], 319.11), (310.0, 319.11)], 0.4)

# vreg for the amplifier's sense: about 3 ohm, 30 um of Metal5 at 4.4 um, 16 cuts a via and 5 um of Metal3
box("m5", 277.5, 305.91, 308.0, 310.31)
stack("m3", "m5", 306.0, 306.11, 308.0, 308.11)
wire("m3", [(307.0, 307.5), (307.0, 309.21), (310.0, 309.21)], 0.4)

wire("m3", [(GAP["ff_en"], 323.61), (310.0, 323.61)], 0.4)
tap(GAP["ff_en"], 323.61)
lane(GAP["ff_en"], 323.61, HEIGHT)
port("m2", "ff_en", GAP["ff_en"], HEIGHT)

# filter controls out of the gap to the top edge
for net, y in (("preset", 263.9), ("psel0", 264.65), ("psel1", 265.4)):
    wire("m4", [(GAP[net], y), (329.5, y)])
    via("m2", "m4", GAP[net], y)
    lane(GAP[net], y, HEIGHT)
    port("m2", net if net == "preset" else f"psel[{net[-1]}]", GAP[net], HEIGHT)

write(OUTPUT)

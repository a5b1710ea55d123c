"""clorail_lvlbuf drawn from the kit's PCells: one half drawn once and placed twice, the second mirrored
about the block's axis, with the cross-coupling rows and the ib sink drawn over the axis. Writes
build/layout/clorail_lvlbuf.gds (make layout)."""
import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import draw  # noqa: E402
from draw import TEXT_LAYERS, Device, begin, box, cut_array, gate_bar, label, place, stack, taps, via, write  # noqa: E402

OUTPUT = "build/layout/clorail_lvlbuf.gds"

# rows and rails
VSS_RAIL = (0.0, 1.0)
N_TOP = 4.0
P_BOTTOM = 5.2
VDD_RAIL = (8.2, 9.2)
NWELL = (P_BOTTOM - 0.4, VDD_RAIL[1] + 0.3)

# Metal3 rows above the vdd rail: the first five hold each half's own nets, mirrored, the next
# four the nets that cross the axis, in an order that gives each net of half A the neighbours of its
# twin in half B, and after an empty row the ports that have no half
ROWS = ["couple", "first", "second", "third", "out", "third_a", "second_a", "second_b", "third_b", None, "ports"]
TRACK = {name: 10.4 + 0.8 * k for k, name in enumerate(ROWS) if name}
TRACK_HALF = 0.2
# the cross inverters' inputs leave the half between its rows and the crossing rows
STUB_TOP = TRACK["out"] + 0.4

HALF_GAP = 2.4
GAP = 1.4
LENGTH = 0.13

# the coupling capacitor and the bias resistor, as in the schematic
COUPLE_SIDE = 2.0
BIAS_WIDTH = 0.15
BIAS_LENGTH = 3.0

top_cell = begin("clorail_lvlbuf")
half = draw.layout.create_cell("clorail_lvlbuf_half")
draw.top = half
rows = {name: [] for name in ROWS[:5]}


def riser(x, y, net):
    """Metal2 from (x, y) to the net's row and a Via2 onto it, or up to STUB_TOP for a net of the other half."""
    if net in rows:
        box("m2", x - 0.15, min(y, TRACK[net]), x + 0.15, max(y, TRACK[net]) + 0.2)
        via("m2", "m3", x, TRACK[net])
        rows[net].append(x)
    else:
        box("m2", x - 0.15, y, x + 0.15, STUB_TOP)


def inverter(right, wn, wp, fingers_n, fingers_p, input_net, output_net):
    """An inverter whose devices end at right, gates joined by one bar; returns its left edge, input and output x."""
    width = 0.3 + max(fingers_n, fingers_p) * (LENGTH + 0.38)
    x = right - width
    n = Device("nmos", wn, LENGTH, fingers_n, x, N_TOP - wn / fingers_n)
    p = Device("pmos", wp, LENGTH, fingers_p, x, P_BOTTOM)
    n.to_rail(range(0, fingers_n + 1, 2), VSS_RAIL[1] - 0.1)
    p.to_rail(range(0, fingers_p + 1, 2), VDD_RAIL[0] + 0.1)
    n.strap(list(range(1, fingers_n + 1, 2)), n.middle())
    p.strap(list(range(1, fingers_p + 1, 2)), p.middle())
    input_x, output_x = x - 0.6, n.column(1)
    gate_bar([n, p], N_TOP + 0.18, P_BOTTOM - 0.18, x_left=input_x - 0.2)
    cy = (N_TOP + P_BOTTOM) / 2
    via("m1", "m2", input_x, cy)
    riser(input_x, cy, input_net)
    box("m2", output_x - 0.15, n.middle(), output_x + 0.15, p.middle())
    riser(output_x, p.middle(), output_net)
    return x, input_x, output_x


# half A, from the axis outwards: the cross inverters beside the axis, then the chain back to its input

right = -HALF_GAP
y_left, y_in, y_out = inverter(right, 1.0, 2.0, 1, 1, "third_b", "third")
x_left, x_in, x_out = inverter(y_left - GAP, 0.5, 1.0, 1, 1, "second_b", "second")
left, _, _ = inverter(x_left - GAP, 4.0, 10.0, 2, 5, "third", "out")
left, _, _ = inverter(left - GAP, 2.0, 4.0, 1, 2, "second", "third")
left, _, _ = inverter(left - GAP, 1.0, 2.0, 1, 1, "first", "second")
left, _, _ = inverter(left - GAP, 0.5, 1.0, 1, 1, "couple", "first")

# bias resistor: a long nmos from first to couple with its gate on vdd. Its 0.15 um finger gets
# contact heads from the PCell, so its columns stand 3.44 um apart, not at Device's pitch
bias_x = left - GAP - (BIAS_LENGTH + 0.74)
head_y = N_TOP - 0.15
place("nmos", {"w": f"{BIAS_WIDTH:g}u", "l": f"{BIAS_LENGTH:g}u", "ng": 1}, bias_x, N_TOP - 0.3)
for column, net in ((bias_x + 0.15, "couple"), (bias_x + BIAS_LENGTH + 0.59, "first")):
    box("m1", column - 0.155, head_y - 0.15, column + 0.155, head_y + 0.15)
    box("v1", column - 0.095, head_y - 0.095, column + 0.095, head_y + 0.095)
    box("m2", column - 0.15, head_y - 0.15, column + 0.15, head_y + 0.15)
    riser(column, head_y, net)
box("poly", bias_x + 0.37, N_TOP + 0.05, bias_x + BIAS_LENGTH + 0.37, N_TOP + 0.45)
bar_y = N_TOP + 0.25
for k in range(6):
    cx = bias_x + 0.8 + k * 0.4
    box("cont", cx - 0.08, bar_y - 0.08, cx + 0.08, bar_y + 0.08)
box("m1", bias_x + 0.6, bar_y - 0.13, bias_x + BIAS_LENGTH + 0.14, bar_y + 0.13)
middle = bias_x + 0.37 + BIAS_LENGTH / 2
box("m1", middle - 0.15, bar_y, middle + 0.15, VDD_RAIL[0] + 0.1)

# coupling capacitor: osc on the bottom plate, which lies over nothing of ours, and couple on the top
# plate, brought by TopMetal1 to a Metal5 island and down on Metal4 to its row
cap_x = bias_x - 8.0
cap_y = TRACK["first"]
place("cmim", {"w": f"{COUPLE_SIDE:g}u", "l": f"{COUPLE_SIDE:g}u"}, cap_x, cap_y)
island = (cap_x + 3.0, cap_y - 0.2, cap_x + 5.4, cap_y + 2.2)
box("m5", *island)
cut_array("tv1", *island)
box("tm1", cap_x + 0.37, cap_y + 0.18, cap_x + 5.7, cap_y + 1.82)
box("tm1", island[0] - 0.3, island[1] - 0.3, island[2] + 0.3, island[3] + 0.3)
drop_x = (island[0] + island[2]) / 2
via("m4", "m5", drop_x, cap_y + 1.0)
box("m4", drop_x - 0.3, TRACK["couple"] - 0.2, drop_x + 0.3, cap_y + 1.0)
via("m3", "m4", drop_x, TRACK["couple"])
rows["couple"].append(drop_x)

# the bottom plate's tab and its stack down to the input stub
tab = (cap_x - 1.8, cap_y + 0.6, cap_x - 0.6, cap_y + 1.4)
box("m5", tab[0], tab[1], cap_x, tab[3])
stack("m3", "m5", *tab)
edge = tab[0] - 1.2
box("m3", edge, tab[1], tab[2], tab[3])

# rails, well and rows of the half
box("m1", edge, VSS_RAIL[0], 0.0, VSS_RAIL[1])
taps("p", edge + 0.3, -1.0, VSS_RAIL[0] + 0.2, VSS_RAIL[1] - 0.2)
box("m1", edge, VDD_RAIL[0], 0.0, VDD_RAIL[1])
box("nwell", edge, NWELL[0], 0.0, NWELL[1])
taps("n", edge + 0.3, -0.3, VDD_RAIL[0] + 0.2, VDD_RAIL[1] - 0.2)
segments = {}
for net, xs in rows.items():
    if not xs:
        raise ValueError(f"row {net} has no connection")
    segments[net] = (min(xs) - 0.2, max(xs) + 0.2)
    box("m3", segments[net][0], TRACK[net] - TRACK_HALF, segments[net][1], TRACK[net] + TRACK_HALF)
    if segments[net][1] > -0.2:
        raise ValueError(f"row {net} reaches the axis")


# the block: half A as drawn, half B mirrored about x = 0

draw.top = top_cell
top_cell.insert(pya.DCellInstArray(half.cell_index(), pya.DTrans()))
top_cell.insert(pya.DCellInstArray(half.cell_index(), pya.DTrans(pya.DTrans.M90, 0.0, 0.0)))


def cross(net, from_x, from_y, to_x):
    """A row across the axis: up from from_x (a via on the half's own row, or a stub) and from to_x (a stub)."""
    for x, y in ((from_x, from_y), (to_x, STUB_TOP - 0.2)):
        box("m2", x - 0.15, y, x + 0.15, TRACK[net] + 0.2)
        via("m2", "m3", x, TRACK[net])
    box("m3", min(from_x, to_x) - 0.2, TRACK[net] - TRACK_HALF, max(from_x, to_x) + 0.2, TRACK[net] + TRACK_HALF)


# each cross inverter's output row reaches the other half's cross inverter; the four rows have equal spans
cross("second_a", x_out, TRACK["second"], -x_in)
cross("second_b", -x_out, TRACK["second"], x_in)
cross("third_a", y_out, TRACK["third"], -y_in)
cross("third_b", -y_out, TRACK["third"], y_in)

# the vss rail's taps across the axis, whose implant joins both halves' own
taps("p", -0.7, 0.7, VSS_RAIL[0] + 0.2, VSS_RAIL[1] - 0.2)

# ib sink on the axis, its drain joined to its gate
sink = Device("nmos", 2.0, 1.0, 1, -0.84, N_TOP - 2.0)
sink.to_rail([0], VSS_RAIL[1] - 0.1)
drain_x = sink.column(1)
sink_y = gate_bar([sink], N_TOP + 0.18, N_TOP + 0.48, x_right=drain_x + 0.08)
box("m1", drain_x - 0.08, sink.y1 - 0.1, drain_x + 0.08, sink_y)
via("m1", "m2", 0.0, sink_y)
box("m2", -0.15, sink_y, 0.15, TRACK["ports"] + 0.2)
via("m2", "m3", 0.0, TRACK["ports"])
label("m3", "ib", 0.0, TRACK["ports"], -0.5, TRACK["ports"] - TRACK_HALF, 0.5, TRACK["ports"] + TRACK_HALF)

# vreg is a port of the cell that no device uses, since osc and oscb come in through their capacitors
label("m3", "vreg", edge + 0.5, TRACK["ports"], edge, TRACK["ports"] - TRACK_HALF, edge + 1.0,
      TRACK["ports"] + TRACK_HALF)

# ports and probed nets
label("m1", "vss", edge + 0.5, 0.5, edge, VSS_RAIL[0], edge + 1.0, VSS_RAIL[1])
label("m1", "vdd", edge + 0.5, (VDD_RAIL[0] + VDD_RAIL[1]) / 2, edge, VDD_RAIL[0], edge + 1.0, VDD_RAIL[1])
stub_y = (tab[1] + tab[3]) / 2
label("m3", "osc", edge + 0.5, stub_y, edge, tab[1], edge + 1.0, tab[3])
label("m3", "oscb", -edge - 0.5, stub_y, -edge - 1.0, tab[1], -edge, tab[3])
out_x = (segments["out"][0] + segments["out"][1]) / 2
label("m3", "clk_pll", out_x, TRACK["out"], segments["out"][0], TRACK["out"] - TRACK_HALF, segments["out"][1],
      TRACK["out"] + TRACK_HALF)


def name_net(text, x, y):
    """A net's name on Metal3 without a pin, so that Magic's flat netlist keeps it under a layout fault."""
    top_cell.shapes(draw.layout.layer(*TEXT_LAYERS["m3"])).insert(pya.DText(text, x, y))


name_net("spare", -out_x, TRACK["out"])
for net in ("couple", "first", "second", "third"):
    x = (segments[net][0] + segments[net][1]) / 2
    name_net(f"{net}_a", x, TRACK[net])
    name_net(f"{net}_b", -x, TRACK[net])

write(OUTPUT)

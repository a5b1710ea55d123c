"""clorail_pfd drawn as one row of kit cells with its two pass gates from PCells. Writes build/layout/clorail_pfd.gds
(make layout)."""
import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import draw  # noqa: E402
from draw import Device, begin, box, label, write  # noqa: E402

OUTPUT = "build/layout/clorail_pfd.gds"

ROW_TOP = 3.78
WIDTH = {"sg13g2_dfrbp_1": 13.92, "sg13g2_inv_1": 1.44, "sg13g2_nand2_1": 1.92, "sg13g2_nor2_1": 1.92,
         "sg13g2_tiehi": 1.92, "sg13g2_decap_4": 1.92, "sg13g2_fill_2": 0.96, "sg13g2_fill_1": 0.48}
GATE_WIDTH = 2.88

# pin points of the kit cells in their own frame, each where the pin's Metal1 encloses a Via1
PIN = {
    ("sg13g2_dfrbp_1", "D"): (0.4275, 1.48), ("sg13g2_dfrbp_1", "RESET_B"): (2.4475, 1.7375),
    ("sg13g2_dfrbp_1", "CLK"): (6.72, 1.68), ("sg13g2_dfrbp_1", "Q"): (13.3525, 2.6),
    ("sg13g2_inv_1", "A"): (0.4675, 1.685), ("sg13g2_inv_1", "Y"): (0.97, 2.6),
    ("sg13g2_nand2_1", "A"): (1.435, 1.685), ("sg13g2_nand2_1", "B"): (0.475, 1.685),
    ("sg13g2_nand2_1", "Y"): (0.96, 2.6),
    ("sg13g2_nor2_1", "A"): (0.515, 1.685), ("sg13g2_nor2_1", "B"): (1.41, 1.685), ("sg13g2_nor2_1", "Y"): (1.41, 2.8),
    ("sg13g2_tiehi", "L_HI"): (1.4425, 2.54),
}

# inner nets of the flip-flop that the noise bench follows, each at a point of its Metal1 in the cell's own frame
FLOP_NET = {"clkneg": (5.95, 1.705), "clkpos": (5.28, 1.625), "net1": (13.02, 1.595), "net2": (9.35, 1.86),
            "net4": (1.85, 0.98), "net5": (8.71, 2.355), "net6": (1.715, 1.925), "db": (0.58, 0.72)}

# Metal3 tracks over the row
TRACK = {"low": 1.05, "middle": 1.95, "high": 2.5}

begin("clorail_pfd")
library = pya.Layout()
library.read(draw.STANDARD_CELLS)
placed = {}


def kit_cell(instance, name, x, flipped=False):
    """A kit cell at x on the row; flipped mirrors it left for right, so the two sides are mirror images."""
    cell = draw.layout.cell(name)
    if cell is None:
        cell = draw.layout.create_cell(name)
        cell.copy_tree(library.cell(name))
    width = WIDTH[name]
    trans = pya.DTrans(pya.DTrans.M90, x + width, 0) if flipped else pya.DTrans(x, 0)
    draw.top.insert(pya.DCellInstArray(cell.cell_index(), trans))
    placed[instance] = (name, x, flipped)
    return x + width


def snap(value):
    return round(value / 0.005) * 0.005


def pin(instance, name):
    cell, x, flipped = placed[instance]
    px, py = PIN[(cell, name)]
    return snap(x + WIDTH[cell] - px if flipped else x + px), snap(py)


def pad(metal, x, y, wide=0.3, tall=0.3):
    box(metal, x - wide / 2, y - tall / 2, x + wide / 2, y + tall / 2)


def via1(x, y):
    """A Via1 onto Metal1 that encloses it already, with its Metal2 pad."""
    box("v1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    pad("m2", x, y)


def via2(x, y):
    box("v2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    pad("m2", x, y)
    pad("m3", x, y)


def m2_line(x1, y1, x2, y2):
    box("m2", min(x1, x2) - 0.15, min(y1, y2) - 0.15, max(x1, x2) + 0.15, max(y1, y2) + 0.15)


def track(net, points, y):
    """Each point (a pin, or a Metal2 already on the net) rises or drops on Metal2 to a Metal3 track at y."""
    xs = []
    for x, py, on_pin in points:
        if on_pin:
            via1(x, py)
        # a lone pad would be under the least Metal2 area
        m2_line(x, py - 0.1, x, py + 0.1) if py == y else m2_line(x, py, x, y)
        via2(x, y)
        xs.append(x)
    box("m3", min(xs) - 0.15, y - 0.15, max(xs) + 0.15, y + 0.15)
    name_net("m3", net, (min(xs) + max(xs)) / 2, y)


def name_net(metal, net, x, y):
    """An inner net named on its metal in the top cell, a text with no pin, so that it keeps its name."""
    draw.top.shapes(draw.layout.layer(*draw.TEXT_LAYERS[metal])).insert(pya.DText(net, x, y))


def port(net, x, y):
    via1(x, y)
    label("m2", net, x, y, x - 0.145, y - 0.25, x + 0.145, y + 0.25)


def pass_gate(x0, flipped):
    """MN and MP of one side between the row's rails: the nmos gate on vdd and the pmos gate on vss, each by a
    Metal1 column to its rail. Returns the Metal2 points of q and of the pass node."""
    def at(local):
        return x0 + GATE_WIDTH - local if flipped else x0 + local

    # the PCells are symmetric, so a mirrored device is the same device moved
    n_left, p_left = 0.4, 1.6
    Device("nmos", 0.8, 0.13, 1, min(at(n_left), at(n_left + 0.81)), 0.45)
    Device("pmos", 1.2, 0.13, 1, min(at(p_left), at(p_left + 0.81)), 2.1)

    # nmos gate: poly up to a contact under the well, Metal1 on to the vdd rail
    gx = at(n_left + 0.405)
    box("poly", gx - 0.15, 1.38, gx + 0.15, 1.68)
    box("poly", gx - 0.065, 1.2, gx + 0.065, 1.68)
    box("cont", gx - 0.08, 1.45, gx + 0.08, 1.61)
    box("m1", gx - 0.13, 1.45, gx + 0.13, 1.61)
    box("m1", gx - 0.08, 1.45, gx + 0.08, ROW_TOP)

    # pmos gate: poly down to a contact under the device, Metal1 on to the vss rail
    gx = at(p_left + 0.405)
    box("poly", gx - 0.15, 1.65, gx + 0.15, 1.95)
    box("cont", gx - 0.08, 1.72, gx + 0.08, 1.88)
    box("m1", gx - 0.13, 1.72, gx + 0.13, 1.88)
    box("m1", gx - 0.08, 0.0, gx + 0.08, 1.88)

    # q on the outer strips, the pass node on the inner ones
    q_n, pass_n = at(n_left + 0.15), at(n_left + 0.66)
    q_p, pass_p = at(p_left + 0.15), at(p_left + 0.66)
    for x, y in ((q_n, 0.85), (pass_n, 0.85), (q_p, 2.7), (pass_p, 2.7)):
        box("m1", x - 0.145, y - 0.15, x + 0.145, y + 0.15)
        via1(x, y)
    m2_line(q_n, 0.85, q_n, 2.15)
    m2_line(q_n, 2.15, q_p, 2.15)
    m2_line(q_p, 2.15, q_p, 2.7)
    m2_line(pass_n, 0.85, pass_p, 0.85)
    m2_line(pass_p, 0.85, pass_p, 2.7)

    # rails, well and implant across the gap in the row
    box("m1", x0, -0.22, x0 + GATE_WIDTH, 0.22)
    box("m1", x0, ROW_TOP - 0.22, x0 + GATE_WIDTH, ROW_TOP + 0.22)
    box("nwell", x0, 1.75, x0 + GATE_WIDTH, 4.17)
    box("psd", x0, 1.76, x0 + GATE_WIDTH, 3.6)
    return q_n, pass_p


# the row: the up side on the left, the reset in the middle, the dn side its mirror image on the right

x = kit_cell("xfillleft", "sg13g2_decap_4", 0.0)
gate_up = x
x += GATE_WIDTH
x = kit_cell("xup3", "sg13g2_inv_1", x)
x = kit_cell("xup2", "sg13g2_inv_1", x)
x = kit_cell("xup1", "sg13g2_inv_1", x)
x = kit_cell("xflopup", "sg13g2_dfrbp_1", x, flipped=True)

# the reset nand on the row's axis, so that qup and qdn run the same length to it
x = kit_cell("xtie", "sg13g2_tiehi", x)
x = kit_cell("xdelay1", "sg13g2_inv_1", x)
x = kit_cell("xreset", "sg13g2_nand2_1", x, flipped=True)
x = kit_cell("xdelay2", "sg13g2_nor2_1", x)
x = kit_cell("xfillmiddle", "sg13g2_fill_2", x)
x = kit_cell("xfillaxis", "sg13g2_fill_1", x)
x = kit_cell("xflopdn", "sg13g2_dfrbp_1", x)
x = kit_cell("xdn1", "sg13g2_inv_1", x, flipped=True)
x = kit_cell("xdn2", "sg13g2_inv_1", x, flipped=True)
x = kit_cell("xdn3", "sg13g2_inv_1", x, flipped=True)
gate_dn = x
x += GATE_WIDTH
x = kit_cell("xfillright", "sg13g2_decap_4", x)
ROW_RIGHT = x

q_up, pass_up = pass_gate(gate_up, False)
q_dn, pass_dn = pass_gate(gate_dn, True)


# each side: q to the output inverter, the pass gate and the reset nand; the pass node to the complement's inverter

for side, q, passed, nand_pin in (("up", q_up, pass_up, "A"), ("dn", q_dn, pass_dn, "B")):
    first, second, third, flop = f"x{side}1", f"x{side}2", f"x{side}3", f"xflop{side}"
    track(f"q{side}", [(q, TRACK["middle"], False), (*pin(first, "A"), True), (*pin(flop, "Q"), True),
                       (*pin("xreset", nand_pin), True)], TRACK["middle"])
    track(f"{side}pass", [(passed, TRACK["low"], False), (*pin(third, "A"), True)], TRACK["low"])
    mid_x, _ = pin(first, "Y")
    track(f"{side}mid", [(*pin(second, "A"), True), (mid_x, TRACK["low"], True)], TRACK["low"])
    port(side, *pin(second, "Y"))
    port(f"{side}b", *pin(third, "Y"))

# d held high, rstb to both flip-flops
track("high", [(*pin("xflopup", "D"), True), (*pin("xtie", "L_HI"), True), (*pin("xflopdn", "D"), True)], TRACK["low"])
track("rstb", [(*pin("xflopup", "RESET_B"), True), (*pin("xdelay2", "Y"), True), (*pin("xflopdn", "RESET_B"), True)],
      TRACK["high"])

# the reset delay on Metal2: rst0 back over the nand's a input, rst1 under the nand and the nor's rst input
nand_y, nand_yy = pin("xreset", "Y")
inv_a, inv_ay = pin("xdelay1", "A")
via1(nand_y, nand_yy)
via1(inv_a, inv_ay)
m2_line(nand_y, nand_yy, inv_a, nand_yy)
m2_line(inv_a, nand_yy, inv_a, inv_ay)
name_net("m2", "rst0", inv_a, nand_yy)

inv_y, _ = pin("xdelay1", "Y")
nor_b, nor_by = pin("xdelay2", "B")
via1(inv_y, 0.9)
via1(nor_b, nor_by)
m2_line(inv_y, 0.9, nor_b, 0.9)
m2_line(nor_b, 0.9, nor_b, nor_by)
name_net("m2", "rst1", nor_b, 0.9)

# Magic's netlist is flat, so the flip-flops' inner nets keep their names only by labels in the top cell
for flop in ("xflopup", "xflopdn"):
    _, x, flipped = placed[flop]
    for net, (px, py) in FLOP_NET.items():
        nx = snap(x + WIDTH["sg13g2_dfrbp_1"] - px if flipped else x + px)
        box("m1", nx - 0.08, py - 0.08, nx + 0.08, py + 0.08)
        name_net("m1", f"{flop}_{net}", nx, py)

port("rst", *pin("xdelay2", "A"))
port("ref", *pin("xflopup", "CLK"))
port("fb", *pin("xflopdn", "CLK"))
label("m1", "vss", 0.5, 0.0, 0.2, -0.22, 0.8, 0.22)
label("m1", "vdd", 0.5, ROW_TOP, 0.2, ROW_TOP - 0.22, 0.8, ROW_TOP + 0.22)

write(OUTPUT)

"""clorail_lf drawn from the kit's PCells and standard cells: C1 as a 4 by 4 MIM array, R, C2, the preset
switches with their decoder, and the ladder. Writes build/layout/clorail_lf.gds (make layout)."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import Device, begin, box, cut_array, gate_bar, label, place, stack, standard_cell, taps, write  # noqa: E402

OUTPUT = "build/layout/clorail_lf.gds"

# C1 array and C2, sizes matched by the schematic
C1_SIDE = 57.7
C1_PITCH = C1_SIDE + 1.2
C2_SIDE = 31.6
C2_X = 110.0
ARRAY_TOP = 4 * C1_PITCH - 0.6

# filter resistor units
R_WIDTH = 1.0
R_LENGTH = 6.06
R_X = 92.0
R_PITCH = 3.0
R_BOTTOM = 244.0

# buses above the array
MID_BUS = (236.0, 238.0)
VC_BUS = (239.0, 241.0)
VC_BUS_X = (36.0, 108.0)

# switch block rows
VSS_RAIL = (241.6, 242.6)
N_BOTTOM = 243.0
CELL_Y = 249.0
P_BOTTOM = 253.8
VDD_RAIL = (259.5, 260.5)
NWELL = (CELL_Y + 1.75, 261.0)
FINGER = 5.0

# ladder resistors, bottoms aligned
LADDER_BOTTOM = 263.0
LADDER_WIDTH = 4.0

# slices: the left one holds the psel inverters and the ladder's NMOS enable, the right one the
# ladder's decoder and PMOS enable
LEFT_X = 20.0
SLICE_X = [LEFT_X + 8.0 + 13.0 * k for k in range(4)]
RIGHT_X = SLICE_X[3] + 13.0
ROW_LEFT = LEFT_X - 1.0
ROW_RIGHT = RIGHT_X + 6.5

# signal tracks on Metal4 over the NMOS row and the cells
TRACK_NAMES = ["preset", "psel0", "psel1", "psel0b", "psel1b", "selb0", "selb1", "selb2", "selb3", "ladonb"]
TRACK = {name: 243.3 + 0.75 * i for i, name in enumerate(TRACK_NAMES)}
TRACK_HALF = 0.15

begin("clorail_lf")


def pad(metal, x, y, wide=0.29, tall=0.5):
    box(metal, x - wide / 2, y - tall / 2, x + wide / 2, y + tall / 2)


def small_via(bottom, upper, x, y):
    """One cut between each pair of layers, with pads long enough for the minimum metal area."""
    stack(bottom, upper, x - 0.145, y - 0.145, x + 0.145, y + 0.145)
    metals = ["m1", "m2", "m3", "m4"]
    for metal in metals[metals.index(bottom) + 1:metals.index(upper)]:
        pad(metal, x, y)


def pin_via(upper, x, y):
    """A cut onto a standard cell's pin, whose own Metal1 encloses it; a pad of ours there would notch the cell."""
    box("v1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    if upper == "m2":
        box("m2", x - 0.145, y - 0.145, x + 0.145, y + 0.145)
    else:
        pad("m2", x, y)
        small_via("m2", upper, x, y)


def riser(x, y_from, y_to, bottom="pin", layer="m3"):
    """A pin taken up to its layer and run to a Metal4 track."""
    if bottom == "pin":
        pin_via(layer, x, y_from)
    else:
        small_via(bottom, layer, x, y_from)
    half = 0.1 if layer == "m2" else 0.145
    box(layer, x - half, min(y_from, y_to), x + half, max(y_from, y_to))
    small_via(layer, "m4", x, y_to)


def track(name, x1, x2):
    box("m4", x1, TRACK[name] - TRACK_HALF, x2, TRACK[name] + TRACK_HALF)


def jumper(x, y_from, y_to):
    """Metal2 from a cell's output pin to a gate bar across the cell's rail."""
    pin_via("m2", x, y_from)
    small_via("m1", "m2", x, y_to)
    box("m2", x - 0.1, min(y_from, y_to), x + 0.1, max(y_from, y_to))


def m3_line(x, y1, y2, half=0.2):
    box("m3", x - half, min(y1, y2), x + half, max(y1, y2))


def to_m3(x, y):
    box("m2", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    cut_array("v2", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    box("m3", x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def strap(devices_columns, y):
    xs = []
    for device, columns in devices_columns:
        device.pads(columns, y)
        xs += [device.column(j) for j in columns]
    box("m2", min(xs) - 0.15, y - 0.15, max(xs) + 0.15, y + 0.15)


# C1: sixteen units, bottom plates merged on Metal5, top plates joined on TopMetal1

for i in range(4):
    for j in range(4):
        x, y = i * C1_PITCH, j * C1_PITCH
        place("cmim", {"w": f"{C1_SIDE:g}u", "l": f"{C1_SIDE:g}u"}, x, y)
        box("m5", x - 0.6, y - 0.6, x + C1_SIDE + 0.6, y + C1_SIDE + 0.6)
        if i < 3:
            box("tm1", x + C1_SIDE - 1.0, y + 2.0, x + C1_PITCH + 1.0, y + C1_SIDE - 2.0)
        if j < 3:
            box("tm1", x + 2.0, y + C1_SIDE - 1.0, x + C1_SIDE - 2.0, y + C1_PITCH + 1.0)

# mid bus on TopMetal1, tied to the top row of C1
box("tm1", 20.0, MID_BUS[0], R_X + 1.5, MID_BUS[1])
for i in range(2):
    x = i * C1_PITCH + 20.0
    box("tm1", x, 3 * C1_PITCH + C1_SIDE - 2.0, x + 10.0, MID_BUS[1])

# C2 above the array's corner, its Metal5 plate on the array's vss plane
c2_y = 4 * C1_PITCH
place("cmim", {"w": f"{C2_SIDE:g}u", "l": f"{C2_SIDE:g}u"}, C2_X, c2_y)
box("m5", C2_X - 0.6, ARRAY_TOP, C2_X + C2_SIDE + 0.6, c2_y + C2_SIDE + 0.6)
box("m5", VC_BUS_X[0], VC_BUS[0], VC_BUS_X[1], VC_BUS[1])
box("tm1", VC_BUS_X[1] - 3.0, VC_BUS[0], C2_X + 2.0, VC_BUS[1])
cut_array("tv1", VC_BUS_X[1] - 2.6, VC_BUS[0], VC_BUS_X[1], VC_BUS[1])
label("m5", "vc", VC_BUS_X[1] - 6.0, VC_BUS[0] + 1.0, VC_BUS_X[1] - 7.0, VC_BUS[0], VC_BUS_X[1] - 5.0, VC_BUS[1])


# R: four units from vc to mid, both ends at the bottom

r_x = [R_X + R_PITCH * n for n in range(4)]
for x in r_x:
    place("rppd", {"w": f"{R_WIDTH:g}u", "l": f"{R_LENGTH:g}u", "b": 0}, x, R_BOTTOM)
top_y = R_BOTTOM + R_LENGTH + 0.28
low_y = R_BOTTOM - 0.28
box("m1", r_x[0] + 0.02, top_y - 0.15, r_x[1] + 0.98, top_y + 0.15)
box("m1", r_x[1] + 0.02, low_y - 0.15, r_x[2] + 0.98, low_y + 0.15)
box("m1", r_x[2] + 0.02, top_y - 0.15, r_x[3] + 0.98, top_y + 0.15)

# mid end down to the TopMetal1 bus, vc end down to the Metal5 bus
box("m1", r_x[0] + 0.1, MID_BUS[0], r_x[0] + 0.9, low_y)
stack("m1", "tm1", r_x[0] - 0.4, MID_BUS[0] + 0.15, r_x[0] + 1.3, MID_BUS[1] - 0.15)
box("m1", r_x[3] + 0.1, VC_BUS[0] + 0.6, r_x[3] + 0.9, low_y)
stack("m1", "m5", r_x[3] + 0.1, VC_BUS[0] + 0.6, r_x[3] + 0.9, VC_BUS[1] - 0.6)


# rails: vss under the NMOS row, vdd over the PMOS row, the cells' rails between

box("m1", 0.5, VSS_RAIL[0], ROW_RIGHT, VSS_RAIL[1])
taps("p", ROW_LEFT + 0.3, ROW_RIGHT - 0.3, VSS_RAIL[0] + 0.2, VSS_RAIL[1] - 0.2)
label("m1", "vss", ROW_LEFT + 0.5, VSS_RAIL[0] + 0.5, ROW_LEFT, VSS_RAIL[0], ROW_LEFT + 1.0, VSS_RAIL[1])
box("m1", ROW_LEFT, VDD_RAIL[0], ROW_RIGHT, VDD_RAIL[1])
taps("n", ROW_LEFT + 0.3, ROW_RIGHT - 0.3, VDD_RAIL[0] + 0.2, VDD_RAIL[1] - 0.2)
label("m1", "vdd", ROW_LEFT + 0.5, VDD_RAIL[0] + 0.5, ROW_LEFT, VDD_RAIL[0], ROW_LEFT + 1.0, VDD_RAIL[1])
box("nwell", ROW_LEFT - 0.5, NWELL[0], ROW_RIGHT + 0.5, NWELL[1])
box("m1", ROW_LEFT, CELL_Y - 0.22, ROW_RIGHT, CELL_Y + 0.22)
box("m1", ROW_LEFT, CELL_Y + 3.56, ROW_RIGHT, CELL_Y + 4.0)
for x in [LEFT_X - 0.7] + [s + 11.5 for s in SLICE_X]:
    box("m1", x - 0.25, VSS_RAIL[1] - 0.1, x + 0.25, CELL_Y)
    box("m1", x - 0.25, CELL_Y + 3.8, x + 0.25, VDD_RAIL[0] + 0.1)

# the array's vss plane up to the rail at the block's left edge
box("m5", 0.5, ARRAY_TOP - 1.0, 3.0, VSS_RAIL[1])
stack("m1", "m5", 0.5, VSS_RAIL[0], 3.0, VSS_RAIL[1])

for name in TRACK_NAMES:
    track(name, ROW_LEFT, RIGHT_X + 5.2)
for name in ("preset", "psel0", "psel1"):
    label("m4", name, ROW_LEFT + 0.3, TRACK[name], ROW_LEFT, TRACK[name] - TRACK_HALF, ROW_LEFT + 0.6,
          TRACK[name] + TRACK_HALF)


# ladder: rppd units between a PMOS and an NMOS enable, one tap over each slice

ladder_lengths = {4: 4.85, 3: 1.15, 2: 1.15, 1: 1.15, 0: 7.0}
tap_x = [s + 7.2 for s in SLICE_X]
ladder_x = {0: tap_x[0] - 8.5}
ladder_x.update({k + 1: tap_x[k] + 4.5 for k in range(4)})
for k, length in ladder_lengths.items():
    place("rppd", {"w": f"{LADDER_WIDTH:g}u", "l": f"{length:g}u", "b": 0}, ladder_x[k], LADDER_BOTTOM)


def ladder_top(k):
    return LADDER_BOTTOM + ladder_lengths[k] + 0.28


ladder_low = LADDER_BOTTOM - 0.28
for k in (1, 3):
    box("m1", ladder_x[k] + 0.02, ladder_low - 0.15, ladder_x[k + 1] + LADDER_WIDTH - 0.02, ladder_low + 0.15)
box("m1", ladder_x[2] + 0.02, ladder_top(2) - 0.15, ladder_x[3] + LADDER_WIDTH - 0.02, ladder_top(2) + 0.15)

# tap0 joins the short unit's top to the long one's by a dog-leg
bend = ladder_x[0] + LADDER_WIDTH + 1.0
box("m1", bend - 0.15, ladder_top(1) - 0.15, ladder_x[1] + LADDER_WIDTH - 0.02, ladder_top(1) + 0.15)
box("m1", bend - 0.15, ladder_top(1) - 0.15, bend + 0.15, ladder_top(0) + 0.15)
box("m1", ladder_x[0] + 0.02, ladder_top(0) - 0.15, bend + 0.15, ladder_top(0) + 0.15)


# switch slices: each tap to mid and to vc through a CMOS pair, decoded under them

for k, s in enumerate(SLICE_X):
    mnmid = Device("nmos", 40.0, 0.13, 8, s, N_BOTTOM)
    mnvc = Device("nmos", 5.0, 0.13, 1, s + 9.4, N_BOTTOM)
    mpmid = Device("pmos", 80.0, 0.13, 16, s, P_BOTTOM)
    mpvc = Device("pmos", 10.0, 0.13, 2, s + 9.4, P_BOTTOM)
    n_gate = gate_bar([mnmid, mnvc], N_BOTTOM + FINGER + 0.18, N_BOTTOM + FINGER + 0.48)
    p_gate = gate_bar([mpmid, mpvc], P_BOTTOM - 0.48, P_BOTTOM - 0.18)

    # tap on the even columns, mid and vc on the odd ones
    strap([(mnmid, range(0, 9, 2)), (mnvc, [0])], N_BOTTOM + 1.0)
    strap([(mnmid, range(1, 8, 2))], N_BOTTOM + 4.0)
    mnvc.pads([1], N_BOTTOM + 4.0)
    strap([(mpmid, range(0, 17, 2)), (mpvc, [0, 2])], P_BOTTOM + 1.0)
    strap([(mpmid, range(1, 16, 2))], P_BOTTOM + 4.0)
    mpvc.pads([1], P_BOTTOM + 4.0)

    x_mid, x_vc, x_tap = s + 2.19, mnvc.column(1), tap_x[k]
    for x in (x_mid, x_vc):
        to_m3(x, N_BOTTOM + 4.0)
        to_m3(x, P_BOTTOM + 4.0)
    m3_line(x_mid, MID_BUS[0] + 0.15, P_BOTTOM + 4.2)
    stack("m3", "tm1", x_mid - 0.85, MID_BUS[0] + 0.15, x_mid + 0.85, MID_BUS[1] - 0.15)
    m3_line(x_vc, VC_BUS[0] + 0.6, P_BOTTOM + 4.2)
    stack("m3", "m5", x_vc - 0.2, VC_BUS[0] + 0.6, x_vc + 0.2, VC_BUS[1] - 0.6)
    to_m3(x_tap, N_BOTTOM + 1.0)
    to_m3(x_tap, P_BOTTOM + 1.0)
    tap_y = {0: ladder_top(1), 1: ladder_low, 2: ladder_top(2), 3: ladder_low}[k]
    m3_line(x_tap, N_BOTTOM + 0.8, tap_y + 0.2)
    stack("m1", "m3", x_tap - 0.2, tap_y - 0.2, x_tap + 0.2, tap_y + 0.2)

    # decoder: nand3 for selb, inv_2 for sel
    nand_x, inv_x = s + 3.0, s + 5.4
    standard_cell("sg13g2_nand3_1", nand_x, CELL_Y)
    standard_cell("sg13g2_inv_2", inv_x, CELL_Y)
    pin_y = CELL_Y + 1.695
    psel1 = "psel1" if k >> 1 else "psel1b"
    psel0 = "psel0" if k & 1 else "psel0b"
    riser(nand_x + 1.95, pin_y, TRACK["preset"])
    riser(nand_x + 1.03, pin_y, TRACK[psel1])
    riser(nand_x + 0.475, pin_y, TRACK[psel0])

    # selb up to the PMOS gates and across to inv_2, sel down to the NMOS gates
    selb_x, selb_y = nand_x + 1.925, CELL_Y + 3.0
    jumper(selb_x, selb_y, p_gate)
    pin_via("m2", inv_x + 0.445, CELL_Y + 1.685)
    box("m2", selb_x - 0.1, selb_y - 0.1, inv_x + 0.545, selb_y + 0.1)
    box("m2", inv_x + 0.345, CELL_Y + 1.685, inv_x + 0.545, selb_y + 0.1)
    jumper(inv_x + 1.23, CELL_Y + 1.685, n_gate)
    riser(s + 1.2, p_gate, TRACK[f"selb{k}"])


# left slice: psel inverters, and the ladder's NMOS enable under its inverter

pin_y = CELL_Y + 1.685
for n, name in enumerate(("psel0", "psel1")):
    x = LEFT_X + 1.92 * n
    standard_cell("sg13g2_inv_1", x, CELL_Y)
    riser(x + 0.465, pin_y, TRACK[name])
    riser(x + 0.97, CELL_Y + 1.0, TRACK[name + "b"])
ladon_x = LEFT_X + 3.84
standard_cell("sg13g2_inv_1", ladon_x, CELL_Y)
riser(ladon_x + 0.465, pin_y, TRACK["ladonb"])

mnen = Device("nmos", 20.0, 0.13, 4, LEFT_X + 3.6, N_BOTTOM)
mnen.to_rail([0, 2, 4], VSS_RAIL[1] - 0.1)
ladon_gate = gate_bar([mnen], N_BOTTOM + FINGER + 0.18, N_BOTTOM + FINGER + 0.48)
jumper(ladon_x + 0.97, CELL_Y + 1.0, ladon_gate)
strap([(mnen, [1, 3])], N_BOTTOM + 4.0)
lbot_x = mnen.column(3)
to_m3(lbot_x, N_BOTTOM + 4.0)
m3_line(lbot_x, N_BOTTOM + 3.8, ladder_low + 0.2)
box("m1", lbot_x - 0.2, ladder_low - 0.15, ladder_x[0] + 0.5, ladder_low + 0.15)
stack("m1", "m3", lbot_x - 0.2, ladder_low - 0.2, lbot_x + 0.2, ladder_low + 0.2)


# right slice: anyon and ladonb, and the ladder's PMOS enable over them

standard_cell("sg13g2_nand4_1", RIGHT_X, CELL_Y)
nor_x = RIGHT_X + 2.88
standard_cell("sg13g2_nor2_1", nor_x, CELL_Y)

# nand4 inputs run down on Metal2, since no device lies under this slice
# each via sits where Metal1 encloses it by an endcap on two opposite sides; A's pin is lengthened for it
box("m1", RIGHT_X + 1.8, CELL_Y + 0.67, RIGHT_X + 2.04, CELL_Y + 0.96)
for name, x, y, wire_x in (("selb0", 1.92, 0.815, 1.92), ("selb1", 1.48, 1.26, 1.44),
                           ("selb2", 1.015, 1.71, 0.9), ("selb3", 0.425, 1.71, 0.425)):
    pin_via("m2", RIGHT_X + x, CELL_Y + y)
    box("m2", RIGHT_X + min(x, wire_x) - 0.1, CELL_Y + y - 0.1, RIGHT_X + max(x, wire_x) + 0.1, CELL_Y + y + 0.1)
    box("m2", RIGHT_X + wire_x - 0.1, TRACK[name], RIGHT_X + wire_x + 0.1, CELL_Y + y)
    small_via("m2", "m4", RIGHT_X + wire_x, TRACK[name])
riser(nor_x + 0.515, CELL_Y + 1.685, TRACK["preset"], layer="m2")

# anyon from the nand4 output around to the nor2's B input
any_y = CELL_Y + 2.45
pin_via("m2", RIGHT_X + 1.935, any_y)
box("m2", RIGHT_X + 1.835, any_y - 0.1, nor_x + 1.77, any_y + 0.1)
pin_via("m2", nor_x + 1.41, CELL_Y + 1.685)
box("m2", nor_x + 1.265, CELL_Y + 1.54, nor_x + 1.77, CELL_Y + 1.83)
box("m2", nor_x + 1.57, CELL_Y + 1.54, nor_x + 1.77, any_y + 0.1)

mpen = Device("pmos", 40.0, 0.13, 8, RIGHT_X + 1.0, P_BOTTOM)
mpen.to_rail([0, 2, 4, 6, 8], VDD_RAIL[0] + 0.1)
en_gate = gate_bar([mpen], P_BOTTOM - 0.48, P_BOTTOM - 0.18, x_right=RIGHT_X + 5.3)
jumper(nor_x + 1.41, CELL_Y + 3.05, en_gate)
riser(RIGHT_X + 5.0, en_gate, TRACK["ladonb"])
strap([(mpen, [1, 3, 5, 7])], P_BOTTOM + 1.0)
ltop_x = ladder_x[4] + 3.47
to_m3(ltop_x, P_BOTTOM + 1.0)
m3_line(ltop_x, P_BOTTOM + 0.8, ladder_top(4) + 0.2)
stack("m1", "m3", ltop_x - 0.2, ladder_top(4) - 0.2, ltop_x + 0.2, ladder_top(4) + 0.2)

write(OUTPUT)

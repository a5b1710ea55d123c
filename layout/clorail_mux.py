"""clorail_mux drawn from the kit's standard cells in two rows, with the output stage from the kit's PCells.
Writes build/layout/clorail_mux.gds (make layout)."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import Device, begin, box, cut_array, gate_bar, label, standard_cell, taps, write  # noqa: E402

OUTPUT = "build/layout/clorail_mux.gds"

# row 0 (clk_pll side) stands on vss at y = 0, row 1 (reference side) is flipped onto the shared vdd rail
ROW = 3.78
ROWS = {
    0: [("xrstpll", "sg13g2_nor2b_1"), ("fill", "sg13g2_fill_2"), ("xpllblock", "sg13g2_or2_1"),
        ("fill", "sg13g2_fill_2"), ("xreqb", "sg13g2_nor2b_1"), ("xsyncb1", "sg13g2_dfrbp_1"),
        ("xclkb_n", "sg13g2_inv_1"), ("xsyncb2", "sg13g2_dfrbp_1"), ("xgateb", "sg13g2_nand2_1"),
        ("xdecap3", "sg13g2_decap_8"), ("xdecap4", "sg13g2_decap_4"), ("fill", "sg13g2_fill_1")],
    1: [("xdecap1", "sg13g2_decap_8"), ("xdecap2", "sg13g2_decap_8"), ("fill", "sg13g2_fill_1"),
        ("xreqa", "sg13g2_nor2_1"), ("xsynca1", "sg13g2_dfrbp_1"), ("xclka_n", "sg13g2_inv_1"),
        ("xsynca2", "sg13g2_dfrbp_1"), ("xgatea", "sg13g2_nand2_1"), ("xmerge", "sg13g2_nand2_2"),
        ("xpredrive", "sg13g2_inv_4")],
}
WIDTH = {"sg13g2_nor2b_1": 2.4, "sg13g2_fill_2": 0.96, "sg13g2_or2_1": 2.4, "sg13g2_dfrbp_1": 13.92,
         "sg13g2_inv_1": 1.44, "sg13g2_nand2_1": 1.92, "sg13g2_decap_8": 3.36, "sg13g2_decap_4": 1.92,
         "sg13g2_fill_1": 0.48, "sg13g2_nor2_1": 1.92, "sg13g2_nand2_2": 2.88, "sg13g2_inv_4": 2.88}
ROW_END = 46.08

# a point of each pin's Metal1 that holds a Via1, from the kit's LEF, in the cell's own frame
PINS = {
    "sg13g2_nor2b_1": {"A": (1.895, 1.685), "B_N": (0.445, 1.685), "Y": (1.895, 2.8)},
    "sg13g2_or2_1": {"A": (0.96, 1.7), "B": (0.96, 2.45), "X": (1.975, 2.9)},
    "sg13g2_nor2_1": {"A": (0.515, 1.685), "B": (1.41, 1.685), "Y": (1.41, 2.8)},
    "sg13g2_dfrbp_1": {"D": (0.43, 1.48), "CLK": (6.72, 1.68), "RESET_B": (2.45, 1.74), "Q": (13.35, 2.6)},
    "sg13g2_inv_1": {"A": (0.47, 1.685), "Y": (0.97, 2.6)},
    "sg13g2_nand2_1": {"A": (1.435, 1.685), "B": (0.475, 1.685), "Y": (0.96, 2.6)},
    "sg13g2_nand2_2": {"A": (1.92, 2.1), "B": (0.96, 1.665), "Y": (2.01, 1.275)},
    "sg13g2_inv_4": {"A": (1.24, 1.71), "Y": (2.39, 1.7)},
}

# Metal4 tracks of the nets that leave their cell's neighbours, with their pins; a pin given with
# a second x reaches its riser there on Metal2, since another pin of its cell lies above or below it
PORT_X = -1.0
TRACKS = {
    "clk_b": (0.05, [("xsyncb1", "CLK"), ("xclkb_n", "A"), ("xgateb", "A")]),
    "escape": (0.5, [("xrstpll", "A"), ("xpllblock", "B", 3.6)]),
    "rstb_pll": (0.95, [("xrstpll", "Y", 2.55), ("xsyncb1", "RESET_B"), ("xsyncb2", "RESET_B")]),
    "en_b": (3.15, [("xsyncb2", "Q"), ("xgateb", "B"), ("xreqa", "B")]),
    "en_a": (3.7, [("xpllblock", "A", 4.85), ("xsynca2", "Q"), ("xgatea", "B")]),
    "sel": (4.15, [("xreqb", "B_N"), ("xreqa", "A")]),
    "clk_a": (6.55, [("xsynca1", "CLK"), ("xclka_n", "A"), ("xgatea", "A")]),
    "rstb": (7.0, [("xrstpll", "B_N"), ("xsynca1", "RESET_B"), ("xsynca2", "RESET_B")]),
}
PORTS = ["clk_a", "clk_b", "sel", "escape", "rstb"]

# Metal2 paths between neighbours: the first pin, the corners, the last pin
PATHS = {
    "pll_blocked": [("xpllblock", "X"), (8.1, None), (None, ("xreqb", "A")), ("xreqb", "A")],
    "req_b": [("xreqb", "Y"), (("xsyncb1", "D"), None), ("xsyncb1", "D")],
    "req_a": [("xreqa", "Y"), (("xsynca1", "D"), None), ("xsynca1", "D")],
    "sync_b": [("xsyncb1", "Q"), (None, 0.95), (("xsyncb2", "D"), None), ("xsyncb2", "D")],
    "sync_a": [("xsynca1", "Q"), (None, 6.6), (("xsynca2", "D"), None), ("xsynca2", "D")],
    "clk_b_n": [("xclkb_n", "Y"), (("xsyncb2", "CLK"), None), ("xsyncb2", "CLK")],
    "clk_a_n": [("xclka_n", "Y"), (("xsynca2", "CLK"), None), ("xsynca2", "CLK")],
    "gate_a_n": [("xgatea", "Y"), (("xmerge", "A"), None), ("xmerge", "A")],
    "merged": [("xmerge", "Y"), (None, 6.9), (("xpredrive", "A"), None), ("xpredrive", "A")],
}

# output stage, beside the rows
OUT_X = 47.0
N_BOTTOM = 0.7
P_BOTTOM = 4.4
FINGER = 2.0
VDD_OUT = (6.9, 7.4)
STRAP_X = OUT_X + 4.7
HALF = 0.1

begin("clorail_mux")


# rows

origins = {}
for row, cells in ROWS.items():
    x = 0.0
    for name, cell in cells:
        standard_cell(cell, x, 2 * ROW if row else 0.0, mirror=bool(row))
        origins[name] = (cell, x, row)
        x += WIDTH[cell]
    assert abs(x - ROW_END) < 1e-6, (row, x)


def pin(name, port):
    cell, x, row = origins[name]
    px, py = PINS[cell][port]
    return x + px, 2 * ROW - py if row else py


# vias and wires

def pad(metal, x, y):
    box(metal, x - 0.2, y - 0.185, x + 0.2, y + 0.185)


def cut(layer, x, y):
    box(layer, x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def pin_via(name, port):
    """A Via1 onto the pin, whose own Metal1 encloses it, and a Metal2 pad."""
    x, y = pin(name, port)
    cut("v1", x, y)
    pad("m2", x, y)
    return x, y


def m2_line(x1, y1, x2, y2, half=HALF):
    box("m2", min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)


def riser(x, y_from, y_to):
    """Metal3 from a Metal2 pad at (x, y_from) to a Metal4 track at y_to."""
    pad("m2", x, y_from)
    cut("v2", x, y_from)
    box("m3", x - HALF, min(y_from, y_to) - 0.145, x + HALF, max(y_from, y_to) + 0.145)
    cut("v3", x, y_to)


for net, (y_track, pins) in TRACKS.items():
    xs = []
    for entry in pins:
        x, y = pin_via(entry[0], entry[1])
        if len(entry) == 3:
            m2_line(x, y, entry[2], y, 0.185)
            x = entry[2]
        riser(x, y, y_track)
        xs.append(x)
    x_left = PORT_X if net in PORTS else min(xs) - 0.145
    box("m4", x_left, y_track - HALF, max(xs) + 0.145, y_track + HALF)
    if net in PORTS:
        label("m4", net, PORT_X + 0.2, y_track, PORT_X, y_track - HALF, PORT_X + 0.4, y_track + HALF)

for net, points in PATHS.items():
    pin_via(*points[0])
    pin_via(*points[-1])
    corners = [pin(*points[0])]
    for point in points[1:]:
        if isinstance(point[0], str):
            corners.append(pin(*point))
            continue
        x = corners[-1][0] if point[0] is None else (pin(*point[0])[0] if isinstance(point[0], tuple) else point[0])
        y = corners[-1][1] if point[1] is None else (pin(*point[1])[1] if isinstance(point[1], tuple) else point[1])
        corners.append((x, y))
    for (x1, y1), (x2, y2) in zip(corners, corners[1:]):
        m2_line(x1, y1, x2, y2)

# gate_b_n climbs from row 0 to the merge gate on Metal3
x1, y1 = pin_via("xgateb", "Y")
x2, y2 = pin_via("xmerge", "B")
m2_line(x1, y1, x2, y1)
pad("m2", x2, y1)
cut("v2", x2, y1)
cut("v2", x2, y2)
box("m3", x2 - HALF, y1 - 0.145, x2 + HALF, y2 + 0.145)


# rails: vss at the foot of row 0 and the head of row 1, joined on Metal2 at the left end

box("m1", -0.8, -0.22, 0.0, 0.22)
box("m1", -0.8, 2 * ROW - 0.22, 0.0, 2 * ROW + 0.22)
box("m2", -0.8, -0.22, -0.3, 2 * ROW + 0.22)
cut_array("v1", -0.8, -0.22, -0.3, 0.22)
cut_array("v1", -0.8, 2 * ROW - 0.22, -0.3, 2 * ROW + 0.22)
label("m1", "vss", 0.3, 0.0, 0.0, -0.22, 0.6, 0.22)
label("m1", "vdd", 0.3, ROW, 0.0, ROW - 0.22, 0.6, ROW + 0.22)


# output stage: the nmos stands on the vss rail, the pmos hangs from its own vdd rail, one gate bar between

mn = Device("nmos", 10.0, 0.13, 5, OUT_X, N_BOTTOM)
mp = Device("pmos", 16.0, 0.13, 8, OUT_X, P_BOTTOM)
gate_y = gate_bar([mn, mp], N_BOTTOM + FINGER + 0.18, P_BOTTOM - 0.18, x_left=OUT_X - 0.1,
                  contact_y=(N_BOTTOM + FINGER + P_BOTTOM) / 2)

# the rail's tap runs on from the cells' own, its contacts clear of theirs
box("m1", ROW_END, -0.22, mn.right + 0.3, 0.22)
box("activ", ROW_END - 0.1, -0.15, mn.right, 0.15)
box("psd", ROW_END - 0.1, -0.18, mn.right + 0.18, 0.18)
x = ROW_END + 0.3
while x + 0.16 < mn.right - 0.07:
    box("cont", x, -0.08, x + 0.16, 0.08)
    x += 0.4
mn.to_rail([0, 2, 4], 0.1)

box("m1", ROW_END, ROW - 0.22, OUT_X - 0.3, ROW + 0.22)
box("m1", OUT_X - 0.7, ROW - 0.22, OUT_X - 0.3, VDD_OUT[1])
box("m1", OUT_X - 0.7, VDD_OUT[0], mp.right, VDD_OUT[1])
taps("n", OUT_X + 0.2, mp.right - 0.2, VDD_OUT[0] + 0.1, VDD_OUT[1] - 0.1)
mp.to_rail([0, 2, 4, 6, 8], VDD_OUT[0] + 0.1)
# joined to row 1's well
box("nwell", ROW_END, 2 * ROW - 4.17, mp.right + 0.31, 2 * ROW - 1.75)
box("nwell", OUT_X - 0.4, P_BOTTOM - 0.31, mp.right + 0.31, VDD_OUT[1] + 0.25)

# drive_n from the predriver down to the gate bar
x, y = pin_via("xpredrive", "Y")
m2_line(x, y, x, gate_y)
m2_line(x, gate_y, OUT_X + 0.1, gate_y)
cut("v1", OUT_X + 0.1, gate_y)
pad("m2", OUT_X + 0.1, gate_y)

# drains on two straps a device, each drain with a Via1 on both, joined by the clk_out strap at the right
for device, columns, ys in ((mn, [1, 3, 5], (N_BOTTOM + 0.6, N_BOTTOM + 1.4)),
                            (mp, [1, 3, 5, 7], (P_BOTTOM + 0.6, P_BOTTOM + 1.4))):
    for y in ys:
        device.pads(columns, y)
        box("m2", device.column(columns[0]) - 0.15, y - 0.15, STRAP_X, y + 0.15)
box("m2", STRAP_X - 0.2, N_BOTTOM + 0.45, STRAP_X + 0.4, P_BOTTOM + 1.55)
label("m2", "clk_out", STRAP_X + 0.1, gate_y, STRAP_X - 0.2, gate_y - 0.3, STRAP_X + 0.4, gate_y + 0.3)

write(OUTPUT)

"""clorail_div drawn from the kit's standard cells: ten flip-flops in one column, each row's gates beside
its flip-flop, the clock and reset on Metal2 spines. Writes build/layout/clorail_div.gds (make layout)."""
import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import draw  # noqa: E402
from draw import begin, box, label, stack, write  # noqa: E402

OUTPUT = "build/layout/clorail_div.gds"

ROW = 3.78
TRACK_PITCH = 0.54
HALF = 0.1
# a cut's half and the 0.05 um that its metals reach past it on the wire's own axis
CUT = 0.095
END = CUT + 0.05

# left supply strap, the gates left of the flip-flops, the flip-flops, the gates right of them, right strap
STRAP = 1.92
LEFT = 6.72
FLOP = 13.92
RIGHT = 3.84
FLOP_X = STRAP + LEFT
RIGHT_X = FLOP_X + FLOP
WIDTH = RIGHT_X + RIGHT + STRAP

WIDTHS = {"dfrbp_1": 13.92, "nor2b_1": 2.4, "nor2_1": 1.92, "xnor2_1": 3.84, "or2_1": 2.4, "nand2b_1": 2.4,
          "nand2_1": 1.92, "tiehi": 1.92, "buf_2": 2.4, "xor2_1": 3.84, "o21ai_1": 2.4, "a21oi_1": 2.4,
          "and3_1": 3.36, "fill_1": 0.48, "fill_2": 0.96, "fill_4": 1.92, "decap_8": 3.36}

# where each pin takes its Via1, in the cell's own frame: inside the pin's Metal1 with room for the cut
PINS = {
    "dfrbp_1": {"D": (0.43, 1.48), "RESET_B": (2.45, 1.74), "CLK": (6.72, 1.68), "Q_N": (11.53, 2.3),
                "Q": (13.35, 2.62)},
    "nor2b_1": {"A": (1.895, 1.685), "B_N": (0.445, 1.685), "Y": (1.895, 2.75)},
    "nor2_1": {"A": (0.515, 1.685), "B": (1.41, 1.685), "Y": (1.02, 0.9)},
    "xnor2_1": {"A": (1.92, 1.71), "B": (1.41, 1.71), "Y": (2.835, 2.62)},
    "or2_1": {"A": (1.05, 1.765), "B": (0.96, 2.45), "X": (1.975, 2.8)},
    "nand2b_1": {"A_N": (0.4, 1.68), "B": (1.02, 1.68), "Y": (1.95, 0.96)},
    "nand2_1": {"A": (1.435, 1.685), "B": (0.475, 1.685), "Y": (0.96, 2.6)},
    "tiehi": {"L_HI": (1.445, 2.54)},
    "buf_2": {"A": (1.95, 1.68), "X": (1.105, 1.0)},
    "xor2_1": {"A": (0.51, 1.69), "B": (2.2, 1.69), "X": (3.58, 2.6)},
    "o21ai_1": {"A1": (0.42, 1.72), "A2": (0.94, 1.72), "B1": (1.44, 1.72), "Y": (1.98, 0.85)},
    "a21oi_1": {"A1": (1.45, 1.55), "A2": (1.945, 1.69), "B1": (0.465, 1.61), "Y": (0.965, 1.0)},
    "and3_1": {"A": (0.6, 0.63), "B": (1.325, 1.69), "C": (1.915, 1.675), "X": (2.92, 2.7)},
}

# rows from the bottom, odd rows mirrored onto the shared rails: the gates left of the flip-flop (a
# name starting with "~" is turned left to right, so that its output faces the flip-flop), the
# flip-flop, and the gates right of it; unnamed cells are fill
ROWS = [
    ([("decap_8", None), ("decap_8", None)], "xout", [("fill_4", None), ("fill_4", None)]),
    ([("decap_8", None), ("decap_8", None)], "xload", [("fill_4", None), ("fill_4", None)]),
    ([("nand2b_1", "xseed4"), ("nand2_1", "xseed5"), ("a21oi_1", "~xnext3")], "xstate3",
     [("fill_4", None), ("fill_4", None)]),
    ([("fill_4", None), ("or2_1", "xseed3"), ("a21oi_1", "~xnext2")], "xstate2",
     [("fill_4", None), ("fill_4", None)]),
    ([("fill_1", None), ("xnor2_1", "xseed2"), ("a21oi_1", "~xnext1")], "xstate1",
     [("and3_1", "xterminal"), ("fill_1", None)]),
    ([("nor2b_1", "xseed0"), ("nor2_1", "xseed1"), ("o21ai_1", "xnext0")], "xstate0", [("xor2_1", "xtap")]),
    ([("decap_8", None), ("decap_8", None)], "xpre1", [("buf_2", "xpredrive"), ("fill_2", None), ("fill_1", None)]),
    ([("fill_4", None), ("fill_4", None), ("fill_2", None), ("tiehi", "xtie")], "xpre0", [("fill_4", None), ("fill_4", None)]),
    ([("decap_8", None), ("decap_8", None)], "xsync1", [("fill_4", None), ("fill_4", None)]),
    ([("decap_8", None), ("decap_8", None)], "xsync0", [("fill_4", None), ("fill_4", None)]),
]

# the schematic's connections, less the clock and the flip-flops' resets, which the spines carry
NETS = {
    "seed0_term": [("xseed0", "Y"), ("xseed1", "B")],
    "seed0_n": [("xseed1", "Y"), ("xnext0", "A2")],
    "seed1": [("xseed2", "Y"), ("xnext1", "A2")],
    "seed2_n": [("xseed3", "X"), ("xnext2", "A2")],
    "seed3_term": [("xseed4", "Y"), ("xseed5", "B")],
    "seed3_n": [("xseed5", "Y"), ("xnext3", "A2")],
    "n0": [("xseed0", "A"), ("xseed2", "A"), ("xseed3", "A"), ("xseed5", "A")],
    "n1": [("xseed0", "B_N"), ("xseed4", "B")],
    "n2": [("xseed1", "A"), ("xseed3", "B"), ("xseed4", "A_N")],
    "n3": [("xseed2", "B")],
    "d0": [("xnext0", "Y"), ("xstate0", "D")],
    "d1": [("xnext1", "Y"), ("xstate1", "D")],
    "d2": [("xnext2", "Y"), ("xstate2", "D")],
    "d3": [("xnext3", "Y"), ("xstate3", "D")],
    "feedback": [("xtap", "X"), ("xnext0", "B1")],
    "q0": [("xstate0", "Q"), ("xtap", "B"), ("xnext1", "B1"), ("xterminal", "C")],
    "q1": [("xstate1", "Q_N"), ("xterminal", "B")],
    "q1_n": [("xstate1", "Q"), ("xnext2", "B1")],
    "q2": [("xstate2", "Q"), ("xterminal", "A")],
    "q2_n": [("xstate2", "Q_N"), ("xnext3", "B1")],
    "q3": [("xstate3", "Q"), ("xtap", "A")],
    "load": [("xload", "Q"), ("xnext1", "A1"), ("xnext2", "A1"), ("xnext3", "A1")],
    "load_n": [("xload", "Q_N"), ("xnext0", "A1")],
    "terminal": [("xterminal", "X"), ("xload", "D"), ("xout", "D")],
    "fb": [("xout", "Q")],
    "high": [("xtie", "L_HI"), ("xsync0", "D")],
    "sync": [("xsync0", "Q"), ("xsync1", "D")],
    "release": [("xsync1", "Q")],
    "pre0": [("xpre0", "Q"), ("xpre1", "D")],
    "pre1_n": [("xpre1", "Q_N"), ("xpre0", "D")],
    "pre1": [("xpre1", "Q"), ("xpredrive", "A")],
    "clk_pre": [("xpredrive", "X")],
}


begin("clorail_div")
placed = {}
library = pya.Layout()
library.read(draw.STANDARD_CELLS)


def kit_cell(name):
    """The kit's cell copied into the layout once; draw.standard_cell can't turn a cell left to right."""
    cell = draw.layout.cell(name)
    if cell is None:
        cell = draw.layout.create_cell(name)
        cell.copy_tree(library.cell(name))
    return cell


def cell(name, x, row, turned=False):
    """A kit cell at x in a row; odd rows are mirrored about their shared rails."""
    mirrored = row % 2 == 1
    width = WIDTHS[name]
    if turned and mirrored:
        trans = pya.DTrans(pya.DTrans.R180, x + width, (row + 1) * ROW)
    elif turned:
        trans = pya.DTrans(pya.DTrans.M90, x + width, row * ROW)
    elif mirrored:
        trans = pya.DTrans(pya.DTrans.M0, x, (row + 1) * ROW)
    else:
        trans = pya.DTrans(x, row * ROW)
    draw.top.insert(pya.DCellInstArray(kit_cell(f"sg13g2_{name}").cell_index(), trans))
    return trans


def pin(instance, name):
    kind, row, trans = placed[instance]
    point = trans * pya.DPoint(*PINS[kind][name])
    return round(point.x, 3), round(point.y, 3), row


# rows, each from the left strap to the right one
for row, (left, flop, right) in enumerate(ROWS):
    x = 0.0
    for name, instance in [("fill_4", None)] + left + [("dfrbp_1", flop)] + right + [("fill_4", None)]:
        turned = instance is not None and instance.startswith("~")
        instance = instance[1:] if turned else instance
        trans = cell(name, x, row, turned)
        if instance:
            placed[instance] = (name, row, trans)
        x += WIDTHS[name]
    if abs(x - WIDTH) > 1e-6:
        raise ValueError(f"row {row} is {x:.2f} um wide, not {WIDTH:.2f}")


# wiring: every pin rises on Metal2 to its net's Metal3 track in its row, tracks of one net in
# several rows are joined by a Metal4 column, and ports run to the block's edges


def track_y(row, index):
    return row * ROW + TRACK_PITCH / 2 + index * TRACK_PITCH


def grid(value):
    return round(round(value / 0.005) * 0.005, 3)


def line(metal, x1, y1, x2, y2):
    """A wire of minimum width from one cut's centre to another's, reaching past both and long enough for its area.

    A lone cut's pad lies along the layer's own direction: Metal3 runs across, Metal2 and Metal4 up."""
    upright = abs(x2 - x1) < 1e-6 and (abs(y2 - y1) > 1e-6 or metal != "m3")
    if upright:
        low, high = min(y1, y2) - END, max(y1, y2) + END
        if high - low < 0.74:
            middle = grid((low + high) / 2)
            low, high = middle - 0.37, middle + 0.37
        box(metal, x1 - HALF, low, x1 + HALF, high)
    else:
        low, high = min(x1, x2) - END, max(x1, x2) + END
        if high - low < 0.74:
            middle = grid((low + high) / 2)
            low, high = middle - 0.37, middle + 0.37
        box(metal, low, y1 - HALF, high, y1 + HALF)


def cut(name, x, y):
    box(name, x - CUT, y - CUT, x + CUT, y + CUT)


# the net's track in each row it reaches, and the x of its column where it spans rows
TRACKS = {
    "seed0_term": {5: 0}, "seed0_n": {5: 6}, "seed1": {4: 4}, "seed2_n": {3: 2}, "seed3_term": {2: 2},
    "seed3_n": {2: 4},
    "n0": {2: 0, 3: 5, 4: 1, 5: 4}, "n1": {2: 1, 5: 6}, "n2": {2: 2, 3: 1, 5: 5}, "n3": {4: 0},
    "d0": {5: 5}, "d1": {4: 1}, "d2": {3: 5}, "d3": {2: 1},
    "feedback": {5: 1}, "q0": {4: 2, 5: 2}, "q1": {4: 3}, "q1_n": {3: 3, 4: 4}, "q2": {3: 1, 4: 1},
    "q2_n": {2: 2, 3: 2}, "q3": {2: 4, 5: 4},
    "load": {1: 1, 2: 3, 3: 4, 4: 3}, "load_n": {1: 2, 5: 4}, "terminal": {0: 2, 1: 4, 4: 5},
    "fb": {0: 4}, "high": {7: 1, 9: 4}, "sync": {8: 1, 9: 1}, "release": {5: 3, 8: 4},
    "pre0": {6: 1, 7: 1}, "pre1_n": {6: 3, 7: 4}, "pre1": {6: 4}, "clk_pre": {6: 1}, "rstb": {8: 3},
    "clk": {4: 6},
}
COLUMNS = {
    "n0": 0.35, "n1": 0.85, "n2": 1.35, "n3": 1.85, "load_n": 6.66, "load": 7.19, "high": 8.165,
    "terminal": 9.6, "release": 11.6, "q2_n": 20.17, "pre1_n": 20.17, "q1_n": 21.99, "pre0": 21.99,
    "sync": 21.99, "q3": 22.6, "q2": 23.16, "q0": 24.76, "clk": FLOP_X + 6.72,
}


# spines through the flip-flops' clock and reset pins: the clock from its middle, the reset in three
# parts (release for the counter, high for the prescaler, rstb for the synchroniser)
CLOCK_X = FLOP_X + 6.72
RESET_X = FLOP_X + 2.45
RESETS = {"release": range(0, 6), "high": range(6, 8), "rstb": range(8, 10)}
TAPS = {"clk": (4, CLOCK_X), "release": (5, RESET_X), "high": (7, RESET_X), "rstb": (8, RESET_X)}

# ports at the edges: the inputs on Metal4 columns from the foot, rstb at the left, the outputs at the right
FOOT = ["n0", "n1", "n2", "n3", "clk"]
EDGES = {"rstb": 0.0, "fb": WIDTH, "clk_pre": WIDTH}

flops = [flop for _, flop, _ in ROWS]
clock_pins = [pin(flop, "CLK") for flop in flops]
for x, y, _ in clock_pins:
    cut("v1", x, y)
line("m2", CLOCK_X, clock_pins[0][1], CLOCK_X, clock_pins[-1][1])
for net, rows in RESETS.items():
    points = [pin(flops[row], "RESET_B") for row in rows]
    for x, y, _ in points:
        cut("v1", x, y)
    row, x = TAPS[net]
    ends = [y for _, y, _ in points] + [track_y(row, TRACKS[net][row])]
    line("m2", RESET_X, min(ends), RESET_X, max(ends))

for net, tracks in TRACKS.items():
    reach = {row: [] for row in tracks}
    for instance, name in NETS.get(net, []):
        x, y, row = pin(instance, name)
        cut("v1", x, y)
        line("m2", x, y, x, track_y(row, tracks[row]))
        cut("v2", x, track_y(row, tracks[row]))
        reach[row].append(x)
    if net in TAPS:
        row, x = TAPS[net]
        cut("v2", x, track_y(row, tracks[row]))
        reach[row].append(x)
    if net in EDGES:
        [row] = tracks
        reach[row].append(EDGES[net])
    if net in COLUMNS:
        column = COLUMNS[net]
        ys = [track_y(row, index) for row, index in tracks.items()]
        for y in ys:
            cut("v3", column, y)
        for row in tracks:
            reach[row].append(column)
        line("m4", column, 0.0 if net in FOOT else min(ys), column, max(ys))
    for row, xs in reach.items():
        line("m3", min(xs), track_y(row, tracks[row]), max(xs), track_y(row, tracks[row]))


# supply straps on Metal2 over the end cells, tied to every rail of their net
RAILS = {"vss": range(0, len(ROWS) + 1, 2), "vdd": range(1, len(ROWS) + 1, 2)}
STRAPS = {"vss": [(0.2, 0.8), (WIDTH - 1.72, WIDTH - 1.12)], "vdd": [(1.12, 1.72), (WIDTH - 0.8, WIDTH - 0.2)]}
for net, straps in STRAPS.items():
    for x1, x2 in straps:
        box("m2", x1, -0.2, x2, len(ROWS) * ROW + 0.2)
        for rail in RAILS[net]:
            stack("m1", "m2", x1, rail * ROW - 0.2, x2, rail * ROW + 0.2)
    x1, x2 = straps[0]
    label("m2", net, (x1 + x2) / 2, 0.0, x1, -0.2, x2, 0.2)

for net in FOOT:
    x = COLUMNS[net]
    label("m4", net, x, 0.0, x - HALF, -END, x + HALF, 0.5)
for net, x in EDGES.items():
    y = track_y(*next(iter(TRACKS[net].items())))
    x1 = x - END if x == 0.0 else x - 0.5
    label("m3", net, x, y, x1, y - HALF, x1 + 0.5 + END, y + HALF)


# inner nets that the benches set or probe, named as in the flat netlist
def name(metal, text, x, y):
    draw.top.shapes(draw.layout.layer(*draw.TEXT_LAYERS[metal])).insert(pya.DText(text, x, y))


# in the flip-flop's own frame: its slave latch (net5), its clock's two phases and the inverted state
INNER = {"net5": (8.87, 1.9), "clkneg": (6.8, 2.2), "clkpos": (7.0, 2.715), "net1": (12.255, 2.5)}
PROBED = {flop: ["net5"] for flop in ("xstate0", "xstate1", "xstate2", "xstate3", "xload", "xsync0", "xsync1")}
PROBED["xout"] = ["net5", "clkneg", "clkpos", "net1"]
for flop, nets in PROBED.items():
    _, _, trans = placed[flop]
    for net in nets:
        point = trans * pya.DPoint(*INNER[net])
        name("m1", f"{flop}_{net}", point.x, point.y)
for net, (flop, output) in {"q0": ("xstate0", "Q"), "q1": ("xstate1", "Q_N"), "q2": ("xstate2", "Q"),
                            "q3": ("xstate3", "Q")}.items():
    x, y, _ = pin(flop, output)
    name("m2", net, x, y)

write(OUTPUT)

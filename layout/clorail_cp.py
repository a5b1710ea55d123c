"""clorail_cp drawn from the kit's PCells and inverters. Writes build/layout/clorail_cp.gds (make layout)."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import Device, begin, box, gate_bar, label, place, stack, standard_cell, taps, via, write  # noqa: E402

OUTPUT = "build/layout/clorail_cp.gds"

PORTS = ["vdd", "vss", "up", "upb", "dn", "dnb", "hold", "trim0", "trim1", "trim2", "trim3", "ib", "out"]

# nets that more than one channel uses run on Metal4 columns at the left edge, in this order
SPINE = PORTS + [
    "pd", "pu", "tsum", "pmir", "pref", "gbit0", "gbit1", "gbit2", "gbit3", "trimb0", "trimb1", "trimb2",
    "trimb3", "holdb", "gupout", "gupdump", "gdnout", "gdndump", "dump", "pbias", "oa", "ogate", "xref",
    "vref", "bufdiode",
]
SPINE_PITCH = 0.9
ROW_LEFT = 2.0 + len(SPINE) * SPINE_PITCH

GAP = 1.6
TRACK_PITCH = 0.8
RISER_HALF = 0.15
RAIL = {"nmos": "vss", "pmos": "vdd"}

begin("clorail_cp")

spine_points = {net: [] for net in SPINE}


def spine_x(net):
    return 1.0 + SPINE.index(net) * SPINE_PITCH


def to_spine(bottom, net, y):
    via(bottom, "m4", spine_x(net), y)
    spine_points[net].append(y)


# one row of devices: a tap strip on the rail below it, sources on the rail dropped to it in Metal1,
# other sources on Metal4, drains on Metal2 and gates on Metal2 up into the channel above

def transistor(kind, width, length, fingers, x, y0, rail_y, source, gate, drain, links):
    d = Device(kind, width, length, fingers, x, y0)
    sources = list(range(0, fingers + 1, 2))
    drains = list(range(1, fingers + 1, 2))
    wide = d.finger >= 1.5
    y_source = y0 + 0.35 if wide else d.middle()
    y_drain = d.y1 - 0.35 if wide else d.middle()

    # the gate bar is taller than the osc's, so its via clears a source via below it
    cy = gate_bar([d], d.y1 + 0.18, d.y1 + 0.78, x_left=x - 0.8, contact_y=d.y1 + 0.55)
    via("m1", "m2", x - 0.6, cy)
    links.append((gate, x - 0.6, cy, "m2"))

    if source == RAIL[kind]:
        d.to_rail(sources, rail_y)
    else:
        d.pads(sources, y_source, half=0.13)
        box("m2", x - 0.8, y_source - 0.15, d.column(sources[-1]) + 0.13, y_source + 0.15)
        via("m2", "m4", x - 0.6, y_source)
        links.append((source, x - 0.6, y_source, "m4"))

    d.pads(drains, y_drain, half=0.13)
    box("m2", d.column(drains[0]) - 0.13, y_drain - 0.15, d.column(drains[-1]) + 0.13, y_drain + 0.15)
    links.append((drain, d.column(drains[-1]), y_drain, "m2"))
    return d


def dummy(kind, width, length, x, y0, rail_y, links):
    d = Device(kind, width, length, 1, x, y0)
    d.to_rail([0, 1], rail_y)
    cy = gate_bar([d], d.y1 + 0.18, d.y1 + 0.78, x_left=x - 0.8, contact_y=d.y1 + 0.55)
    via("m1", "m2", x - 0.6, cy)
    links.append((RAIL[kind], x - 0.6, cy, "m2"))
    return d


def row(kind, y_base, devices):
    """Devices left to right from ROW_LEFT; returns the links for the channel above and the row's top."""
    links = []
    rail_y = y_base + 0.9
    y0 = y_base + 1.6
    x = ROW_LEFT
    top = y0
    for entry in devices:
        if entry[0] == "dummy":
            d = dummy(kind, entry[1], entry[2], x, y0, rail_y, links)
        else:
            d = transistor(kind, *entry[:3], x, y0, rail_y, *entry[3:], links)
        top = max(top, d.y1 + 0.78)
        x = d.right + GAP
    right = x - GAP + 1.0

    box("m1", spine_x(RAIL[kind]) - 0.2, y_base, right, y_base + 1.0)
    taps("p" if kind == "nmos" else "n", ROW_LEFT - 1.0, right - 0.3, y_base + 0.2, y_base + 0.8)
    to_spine("m1", RAIL[kind], y_base + 0.5)
    if kind == "pmos":
        box("nwell", ROW_LEFT - 1.5, y_base - 0.3, right + 0.5, top - 0.38)
    return links, top


# a channel of Metal3 tracks, one net each, that the risers of the row below (or the capacitors above) reach

def channel(y_first, nets, links):
    ys = {net: y_first + k * TRACK_PITCH for k, net in enumerate(nets)}
    reach = {net: [] for net in nets}
    for net, x, y, layer in links:
        if net not in ys:
            raise ValueError(f"no track for {net} in the channel at {y_first:g}")
        track = ys[net]
        if layer == "m2":
            box("m2", x - RISER_HALF, min(y, track), x + RISER_HALF, max(y, track))
            via("m2", "m3", x, track)
        else:
            box("m4", x - RISER_HALF, min(y, track), x + RISER_HALF, max(y, track))
            via("m3", "m4", x, track)
        reach[net].append(x)
    for net, xs in reach.items():
        if not xs:
            raise ValueError(f"track {net} at {y_first:g} reaches nothing")
        if net in spine_points:
            xs.append(spine_x(net))
            to_spine("m3", net, ys[net])
        box("m3", min(xs) - 0.2, ys[net] - 0.2, max(xs) + 0.2, ys[net] + 0.2)
    return y_first + len(nets) * TRACK_PITCH + 0.8


# trim and hold inverters

CELL_PITCH = 3.4
INVERTERS = [("trim0", "trimb0"), ("trim1", "trimb1"), ("trim2", "trimb2"), ("trim3", "trimb3"), ("hold", "holdb")]

y = 0.5
links = []
for k, (a, yout) in enumerate(INVERTERS):
    x = ROW_LEFT + k * CELL_PITCH
    standard_cell("sg13g2_inv_1", x, y)
    box("v1", x + 0.37, y + 1.59, x + 0.56, y + 1.78)
    box("m2", x + 0.335, y + 1.535, x + 0.595, y + 1.835)
    links.append((a, x + 0.465, y + 1.685, "m2"))
    box("v1", x + 0.875, y + 2.305, x + 1.065, y + 2.495)
    box("m2", x + 0.84, y + 2.25, x + 1.95, y + 2.55)
    links.append((yout, x + 1.8, y + 2.4, "m2"))
cells_right = ROW_LEFT + len(INVERTERS) * CELL_PITCH
box("m1", spine_x("vss") - 0.2, y - 0.22, cells_right, y + 0.22)
box("m1", spine_x("vdd") - 0.2, y + 3.56, cells_right, y + 4.0)
to_spine("m1", "vss", y)
to_spine("m1", "vdd", y + 3.78)
y = channel(y + 5.0, ["trim0", "trim1", "trim2", "trim3", "hold", "trimb0", "trimb1", "trimb2", "trimb3", "holdb"],
            links)


# steering switches and gating: the down side under the up side, dump switch left of out switch on both

TRIM_GATES_N = [(0.5, 0.13, 1, "pref", f"trim{k}", f"gbit{k}") for k in range(4)]
links, top = row("nmos", y, [
    (2.0, 0.13, 1, "pd", "gdndump", "dump"),
    (2.0, 0.13, 1, "pd", "gdnout", "out"),
    (0.5, 0.13, 1, "dnb", "holdb", "gdndump"),
    (0.5, 0.13, 1, "dn", "holdb", "gdnout"),
    (0.5, 0.13, 1, "vss", "hold", "gdnout"),
    (0.5, 0.13, 1, "upb", "holdb", "gupout"),
    (0.5, 0.13, 1, "up", "holdb", "gupdump"),
    (0.5, 0.13, 1, "vss", "hold", "gupdump"),
] + TRIM_GATES_N)
y = channel(top + 1.2, ["pd", "dump", "out", "gdndump", "gdnout", "dnb", "dn", "hold", "holdb", "upb", "up", "gupout",
                        "gupdump", "pref", "trim0", "gbit0", "trim1", "gbit1", "trim2", "gbit2", "trim3", "gbit3"],
            links)

TRIM_GATES_P = []
for k in range(4):
    TRIM_GATES_P += [(0.5, 0.13, 1, "pref", f"trimb{k}", f"gbit{k}"), (0.5, 0.13, 1, "vdd", f"trim{k}", f"gbit{k}")]
links, top = row("pmos", y, [
    (4.0, 0.13, 1, "pu", "gupdump", "dump"),
    (4.0, 0.13, 1, "pu", "gupout", "out"),
    (1.0, 0.13, 1, "upb", "hold", "gupout"),
    (0.5, 0.13, 1, "vdd", "holdb", "gupout"),
    (1.0, 0.13, 1, "up", "hold", "gupdump"),
    (1.0, 0.13, 1, "dnb", "hold", "gdndump"),
    (0.5, 0.13, 1, "vdd", "holdb", "gdndump"),
    (1.0, 0.13, 1, "dn", "hold", "gdnout"),
] + TRIM_GATES_P)
y = channel(top + 1.2, ["pu", "dump", "out", "gupdump", "gupout", "upb", "up", "dnb", "dn", "hold", "holdb", "gdndump",
                        "gdnout", "pref", "trim0", "trimb0", "gbit0", "trim1", "trimb1", "gbit1", "trim2", "trimb2",
                        "gbit2", "trim3", "trimb3", "gbit3"],
            links)


# NMOS mirrors at 12 um, in halves about the diode, a dummy at each end

links, top = row("nmos", y, [
    ("dummy", 3.0, 12.0),
    (3.0, 12.0, 1, "vss", "tsum", "pd"),
    (3.0, 12.0, 1, "vss", "tsum", "tsum"),
    (3.0, 12.0, 1, "vss", "tsum", "pmir"),
    (3.0, 12.0, 1, "vss", "tsum", "pmir"),
    (3.0, 12.0, 1, "vss", "tsum", "tsum"),
    (3.0, 12.0, 1, "vss", "tsum", "pd"),
    ("dummy", 3.0, 12.0),
])
y = channel(top + 1.2, ["vss", "tsum", "pd", "pmir"], links)


# bias, reference amplifier outputs and the dump buffer's pair

links, top = row("nmos", y, [
    (2.0, 1.0, 1, "vss", "ib", "ib"),
    (2.0, 1.0, 1, "vss", "ib", "pbias"),
    (8.0, 1.0, 4, "vss", "ib", "tail"),
    (1.0, 2.0, 1, "vss", "oa", "oa"),
    (1.0, 2.0, 1, "vss", "oa", "ogate"),
    (20.0, 0.5, 4, "xref", "ogate", "pref"),
    ("dummy", 4.0, 0.5),
    (8.0, 0.5, 2, "tail", "out", "bufdiode"),
    (8.0, 0.5, 2, "tail", "dump", "dump"),
    (8.0, 0.5, 2, "tail", "dump", "dump"),
    (8.0, 0.5, 2, "tail", "out", "bufdiode"),
    ("dummy", 4.0, 0.5),
])
y = channel(top + 1.2, ["vss", "ib", "pbias", "tail", "oa", "ogate", "xref", "pref", "out", "bufdiode", "dump"], links)


# PMOS bias, the amplifier's pair, the buffer's loads and the up mirror, pairs interleaved

links, top = row("pmos", y, [
    (4.0, 1.0, 1, "vdd", "pbias", "pbias"),
    (4.0, 1.0, 1, "vdd", "pbias", "rtail"),
    ("dummy", 4.0, 1.0),
    (4.0, 1.0, 1, "rtail", "vref", "oa"),
    (4.0, 1.0, 1, "rtail", "xref", "ogate"),
    (4.0, 1.0, 1, "rtail", "xref", "ogate"),
    (4.0, 1.0, 1, "rtail", "vref", "oa"),
    ("dummy", 4.0, 1.0),
    (16.0, 0.5, 4, "vdd", "bufdiode", "bufdiode"),
    (16.0, 0.5, 4, "vdd", "bufdiode", "dump"),
    ("dummy", 6.0, 4.0),
    (12.0, 4.0, 2, "vdd", "pmir", "pmir"),
    (12.0, 4.0, 2, "vdd", "pmir", "pu"),
    (12.0, 4.0, 2, "vdd", "pmir", "pu"),
    (12.0, 4.0, 2, "vdd", "pmir", "pmir"),
    ("dummy", 6.0, 4.0),
])
y = channel(top + 1.2, ["vdd", "pbias", "rtail", "vref", "xref", "oa", "ogate", "bufdiode", "dump", "pmir", "pu"],
            links)


# reference mirror, then the base device with the trim units beside it

links, top = row("pmos", y, [
    ("dummy", 2.0, 4.0),
    (70.0, 4.0, 35, "vdd", "pref", "pref"),
    ("dummy", 2.0, 4.0),
])
y = channel(top + 1.2, ["vdd", "pref"], links)

links, top = row("pmos", y, [
    ("dummy", 2.0, 4.0),
    (32.0, 4.0, 16, "vdd", "gbit3", "tsum"),
    (8.0, 4.0, 4, "vdd", "gbit1", "tsum"),
    (26.0, 4.0, 13, "vdd", "pref", "tsum"),
    (4.0, 4.0, 2, "vdd", "gbit0", "tsum"),
    (16.0, 4.0, 8, "vdd", "gbit2", "tsum"),
    ("dummy", 2.0, 4.0),
])
y = channel(top + 1.2, ["vdd", "pref", "tsum", "gbit0", "gbit1", "gbit2", "gbit3"], links)


# divider and the twelve reference units in one row, serpentine, over a substrate tap

DIVIDER = (0.5, 40.0)
REFERENCE = (1.0, 6.06)
RES_PITCH = 1.7

links = []
y_res = y + 2.2
box("m1", spine_x("vss") - 0.2, y, ROW_LEFT + 50.0, y + 1.0)
taps("p", ROW_LEFT - 1.0, ROW_LEFT + 49.7, y + 0.2, y + 0.8)
to_spine("m1", "vss", y + 0.5)


def resistor_chain(x_first, size, count, first_net, last_net):
    width, length = size
    xs = [x_first + k * (width + RES_PITCH) for k in range(count)]
    bottom, top_pin = y_res - 0.28, y_res + length + 0.28
    for k, x in enumerate(xs):
        place("rppd", {"w": f"{width:g}u", "l": f"{length:g}u", "b": 0}, x, y_res)
        if k + 1 < count:
            pin_y = bottom if k % 2 == 0 else top_pin
            box("m1", x + 0.02, pin_y - 0.15, xs[k + 1] + width - 0.02, pin_y + 0.15)
    via("m1", "m2", xs[0] + width / 2, top_pin)
    links.append((first_net, xs[0] + width / 2, top_pin, "m2"))
    last_pin = top_pin if count % 2 == 0 else bottom
    via("m1", "m2", xs[-1] + width / 2, last_pin)
    links.append((last_net, xs[-1] + width / 2, last_pin, "m2"))
    return xs


divider = resistor_chain(ROW_LEFT, DIVIDER, 4, "vdd", "vss")
# vref is the bottom joint of the third and fourth units
vref_x = (divider[2] + DIVIDER[0] + divider[3]) / 2
via("m1", "m2", vref_x, y_res - 0.28)
links.append(("vref", vref_x, y_res - 0.28, "m2"))
resistor_chain(divider[-1] + 4.0, REFERENCE, 12, "xref", "vss")
y_channel = y_res + DIVIDER[1] + 1.6


# amplifier compensation and dump capacitors above the channel, plates down to it

CAPACITORS = [("ogate", 12.0), ("dump", 26.0)]
cap_y = y_channel + 11 * TRACK_PITCH + 6.0
x = ROW_LEFT + 2.0
for net, side in CAPACITORS:
    place("cmim", {"w": f"{side:g}u", "l": f"{side:g}u"}, x, cap_y)
    box("m5", x + 0.3, cap_y - 2.6, x + 2.3, cap_y - 0.6)
    via("m4", "m5", x + 1.3, cap_y - 2.2)
    links.append(("vss", x + 1.3, cap_y - 2.2, "m4"))
    island = x + side - 2.3
    box("tm1", island - 1.5, cap_y - 5.0, island + 1.5, cap_y + 3.0)
    stack("m5", "tm1", island - 1.2, cap_y - 4.8, island + 1.2, cap_y - 2.4)
    via("m4", "m5", island, cap_y - 3.6)
    links.append((net, island, cap_y - 3.6, "m4"))
    x += side + 6.0
channel(y_channel, ["vss", "vdd", "vref", "xref", "ogate", "dump"], links)


# spine columns and the ports on them

for net, points in spine_points.items():
    if not points:
        raise ValueError(f"spine column {net} reaches nothing")
    x = spine_x(net)
    low, high = min(points), max(points)
    box("m4", x - RISER_HALF, low - 0.2, x + RISER_HALF, max(high, low + 1.0) + 0.2)
    if net in PORTS:
        label("m4", net, x, low + 0.5, x - RISER_HALF, low - 0.2, x + RISER_HALF, low + 1.2)

write(OUTPUT)

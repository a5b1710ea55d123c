"""clorail_cp drawn from the kit's PCells and inverters. Writes build/layout/clorail_cp.gds (make layout)."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import Device, begin, box, gate_bar, label, place, stack, standard_cell, taps, via, write  # noqa: E402

OUTPUT = "build/layout/clorail_cp.gds"

PORTS = {"vdd", "vss", "up", "upb", "dn", "dnb", "hold", "trim0", "trim1", "trim2", "trim3", "ib", "out"}

# Metal4 columns at the left edge for nets that several channels share, busiest nearest the rows
SPINE = [
    "vdd", "vss", "trim0", "trim1", "trim2", "trim3", "trimb0", "trimb1", "trimb2", "trimb3", "hold", "holdb",
    "ib", "pref", "gbit0", "gbit1", "gbit2", "gbit3", "tsum", "pmir", "pbias", "oa", "ogate", "xref", "vref",
    "bufdiode", "dump", "out",
]
SPINE_PITCH = 0.9
ROW_LEFT = 2.0 + len(SPINE) * SPINE_PITCH

GAP = 1.6
TRACK_PITCH = 0.8
RISER_HALF = 0.15
RISER_CLEAR = 0.65
RAIL = {"nmos": "vss", "pmos": "vdd"}

begin("clorail_cp")

spine_points = {net: [] for net in SPINE}


def spine_x(net):
    return 1.0 + SPINE.index(net) * SPINE_PITCH


def to_spine(bottom, net, y):
    via(bottom, "m4", spine_x(net), y)
    spine_points[net].append(y)


class Group:
    """Connections that wait for a channel, each (net, x, y, layer) with a riser on Metal2 or Metal4."""

    def __init__(self):
        self.links = []


class Row(Group):
    """Devices over a tap strip on their rail. Sources on the rail reach the strip in Metal1 and other
    sources leave on Metal4. Drains and gates rise on Metal2 into the channel that the row faces,
    which is below the row when it is flipped."""

    def __init__(self, kind, y, flip=False):
        super().__init__()
        self.kind, self.flip, self.rail = kind, flip, RAIL[kind]
        self.y0 = y + 0.78 if flip else y + 1.6
        self.devices = []

    def transistor(self, width, length, fingers, x, source, gate, drain):
        d = self.gated(Device(self.kind, width, length, fingers, x, self.y0), gate)
        sources = list(range(0, fingers + 1, 2))
        drains = list(range(1, fingers + 1, 2))
        near, far = (d.y1 - 0.35, d.y0 + 0.35) if self.flip else (d.y0 + 0.35, d.y1 - 0.35)
        y_source, y_drain = (near, far) if d.finger >= 1.5 else (d.middle(), d.middle())

        if source == self.rail:
            d.rail_columns = sources
        else:
            d.rail_columns = []
            d.pads(sources, y_source, half=0.13)
            box("m2", x - 0.8, y_source - 0.15, d.column(sources[-1]) + 0.13, y_source + 0.15)
            via("m2", "m4", x - 0.6, y_source)
            self.links.append((source, x - 0.6, y_source, "m4"))

        d.pads(drains, y_drain, half=0.13)
        box("m2", d.column(drains[0]) - 0.13, y_drain - 0.15, d.column(drains[-1]) + 0.13, y_drain + 0.15)
        self.links.append((drain, d.column(drains[-1]), y_drain, "m2"))
        return d

    def dummy(self, width, length, x):
        d = self.gated(Device(self.kind, width, length, 1, x, self.y0), self.rail)
        d.rail_columns = [0, 1]
        return d

    # the gate bar is taller than the oscillator's, so that its via clears the source via beside it
    def gated(self, d, gate):
        if self.flip:
            cy = gate_bar([d], d.y0 - 0.78, d.y0 - 0.18, x_left=d.x - 0.8, contact_y=d.y0 - 0.55)
        else:
            cy = gate_bar([d], d.y1 + 0.18, d.y1 + 0.78, x_left=d.x - 0.8, contact_y=d.y1 + 0.55)
        via("m1", "m2", d.x - 0.6, cy)
        self.links.append((gate, d.x - 0.6, cy, "m2"))
        self.devices.append(d)
        return d

    def place(self, entries, x=ROW_LEFT, pitch=None):
        for entry in entries:
            d = self.dummy(*entry[1:], x) if entry[0] == "dummy" else self.transistor(*entry[:3], x, *entry[3:])
            x = x + pitch if pitch else d.right + GAP
        return self

    def finish(self):
        """Tap strip, rails and well; returns the y where the row's facing channel or the next row starts."""
        left = min(d.x for d in self.devices) - 1.0
        right = max(d.right for d in self.devices) + 1.0
        top = max(d.y1 for d in self.devices)
        tap = top + 0.6 if self.flip else self.y0 - 1.6
        for d in self.devices:
            d.to_rail(d.rail_columns, tap + 0.1 if self.flip else tap + 0.9)
        box("m1", spine_x(self.rail) - 0.2, tap, right, tap + 1.0)
        taps("p" if self.kind == "nmos" else "n", left, right - 0.3, tap + 0.2, tap + 0.8)
        to_spine("m1", self.rail, tap + 0.5)
        if self.kind == "pmos":
            if self.flip:
                box("nwell", left - 0.5, self.y0 - 0.4, right + 0.5, tap + 1.3)
            else:
                box("nwell", left - 0.5, tap - 0.3, right + 0.5, top + 0.4)
        return tap + 1.0 if self.flip else top + 0.78


# a channel of Metal3 tracks, one net each, that the rows on either side reach

def channel(y_first, nets, *rows):
    ys = {net: y_first + k * TRACK_PITCH for k, net in enumerate(nets)}
    taken = []
    for row in rows:
        for link in list(row.links):
            if link[0] in ys:
                taken.append(link)
                row.links.remove(link)
    spans = []
    reach = {net: [] for net in nets}
    for net, x, y, layer in taken:
        track = ys[net]
        low, high = min(y, track) - 0.2, max(y, track) + 0.2
        for other, x2, layer2, low2, high2 in spans:
            if other != net and layer2 == layer and abs(x2 - x) < RISER_CLEAR and low < high2 and low2 < high:
                raise ValueError(f"{net} and {other} risers meet at x {x:g} in the channel at {y_first:g}")
        spans.append((net, x, layer, low, high))
        box(layer, x - RISER_HALF, min(y, track), x + RISER_HALF, max(y, track))
        via("m2" if layer == "m2" else "m3", "m3" if layer == "m2" else "m4", x, track)
        reach[net].append(x)
    for net, xs in reach.items():
        if not xs:
            raise ValueError(f"track {net} at {y_first:g} reaches nothing")
        if net in spine_points:
            xs.append(spine_x(net))
            to_spine("m3", net, ys[net])
        elif net in PORTS:
            label("m3", net, min(xs), ys[net], min(xs) - 0.2, ys[net] - 0.2, min(xs) + 0.2, ys[net] + 0.2)
        box("m3", min(xs) - 0.2, ys[net] - 0.2, max(xs) + 0.2, ys[net] + 0.2)
    return y_first + len(nets) * TRACK_PITCH + 0.6


def settled(*rows):
    for row in rows:
        if row.links:
            raise ValueError(f"links left unrouted: {row.links}")


# trim and hold inverters

CELL_PITCH = 3.4
INVERTERS = [("trim0", "trimb0"), ("trim1", "trimb1"), ("trim2", "trimb2"), ("trim3", "trimb3"), ("hold", "holdb")]

y = 0.5
cells = Group()
for k, (a, yout) in enumerate(INVERTERS):
    x = ROW_LEFT + k * CELL_PITCH
    standard_cell("sg13g2_inv_1", x, y)

    # vias on the grid inside the cell's A and Y pins
    box("v1", x + 0.37, y + 1.59, x + 0.56, y + 1.78)
    box("m2", x + 0.335, y + 1.535, x + 0.595, y + 1.835)
    cells.links.append((a, x + 0.465, y + 1.685, "m2"))
    box("v1", x + 0.875, y + 2.305, x + 1.065, y + 2.495)
    box("m2", x + 0.84, y + 2.25, x + 1.95, y + 2.55)
    cells.links.append((yout, x + 1.8, y + 2.4, "m2"))
cells_right = ROW_LEFT + len(INVERTERS) * CELL_PITCH
box("m1", spine_x("vss") - 0.2, y - 0.22, cells_right, y + 0.22)
box("m1", spine_x("vdd") - 0.2, y + 3.56, cells_right, y + 4.0)
to_spine("m1", "vss", y)
to_spine("m1", "vdd", y + 3.78)
y = channel(y + 5.0, ["trim0", "trim1", "trim2", "trim3", "hold", "trimb0", "trimb1", "trimb2", "trimb3", "holdb"],
            cells)
settled(cells)


# NMOS mirrors at 12 um, common-centroid about the down source, a dummy at each end

mirrors = Row("nmos", y).place([
    ("dummy", 3.0, 12.0),
    (3.0, 12.0, 1, "vss", "tsum", "pmir"),
    (3.0, 12.0, 1, "vss", "tsum", "tsum"),
    (3.0, 12.0, 1, "vss", "tsum", "pd"),
    (3.0, 12.0, 1, "vss", "tsum", "pd"),
    (3.0, 12.0, 1, "vss", "tsum", "tsum"),
    (3.0, 12.0, 1, "vss", "tsum", "pmir"),
    ("dummy", 3.0, 12.0),
])
PD_X = mirrors.devices[4].x
y = mirrors.finish() + 1.2
pd_channel = y
y += 4 * TRACK_PITCH + 1.0


# steering switches and their gating

# the up row is flipped to face the down row across one channel, each up device half a pitch off its
# down neighbour so that the risers of both rows interleave
SWITCH_PITCH = 4.0
SWITCH_LEFT = PD_X - 12 * SWITCH_PITCH

# trim gates nearest the spine, so that no static track runs past the switches
down = Row("nmos", y).place([(0.5, 0.13, 1, "pref", f"trim{k}", f"gbit{k}") for k in range(4)] + [
    (0.5, 0.13, 1, "upb", "holdb", "gupout"),
    (0.5, 0.13, 1, "up", "holdb", "gupdump"),
    (0.5, 0.13, 1, "vss", "hold", "gupdump"),
    (2.0, 0.13, 1, "pd", "gdndump", "dump"),
    (2.0, 0.13, 1, "pd", "gdnout", "out"),
    (0.5, 0.13, 1, "dnb", "holdb", "gdndump"),
    (0.5, 0.13, 1, "dn", "holdb", "gdnout"),
    (0.5, 0.13, 1, "vss", "hold", "gdnout"),
], x=SWITCH_LEFT + 4 * SWITCH_PITCH, pitch=SWITCH_PITCH)
y = down.finish() + 1.2
channel(pd_channel, ["tsum", "pmir", "vss", "pd"], mirrors, down)
settled(mirrors)

STEERING = ["pref", "trim0", "trimb0", "gbit0", "trim1", "trimb1", "gbit1", "trim2", "trimb2", "gbit2", "trim3",
            "trimb3", "gbit3", "hold", "holdb", "up", "upb", "gupdump", "gupout", "dn", "dnb", "gdnout", "gdndump",
            "dump", "out"]
steering_channel = y
y += len(STEERING) * TRACK_PITCH + 0.6
trim_gates = []
for k in range(4):
    trim_gates += [(0.5, 0.13, 1, "pref", f"trimb{k}", f"gbit{k}"), (0.5, 0.13, 1, "vdd", f"trim{k}", f"gbit{k}")]
up = Row("pmos", y, flip=True).place(trim_gates + [
    (1.0, 0.13, 1, "upb", "hold", "gupout"),
    (0.5, 0.13, 1, "vdd", "holdb", "gupout"),
    (1.0, 0.13, 1, "up", "hold", "gupdump"),
    (4.0, 0.13, 1, "pu", "gupdump", "dump"),
    (4.0, 0.13, 1, "pu", "gupout", "out"),
    (1.0, 0.13, 1, "dnb", "hold", "gdndump"),
    (1.0, 0.13, 1, "dn", "hold", "gdnout"),
    (0.5, 0.13, 1, "vdd", "holdb", "gdndump"),
], x=SWITCH_LEFT + SWITCH_PITCH / 2, pitch=SWITCH_PITCH)
y = up.finish() + 1.2
channel(steering_channel, STEERING, down, up)
settled(down)


# up mirror, flipped to face the switches' sources, in halves about the output device

pu_channel = y
y += 3 * TRACK_PITCH + 1.0
# output halves centred over the up switches
PU_LEFT = up.devices[12].x - 29.0
up_mirror = Row("pmos", y, flip=True).place([
    ("dummy", 6.0, 4.0),
    (12.0, 4.0, 2, "vdd", "pmir", "pmir"),
    (12.0, 4.0, 2, "vdd", "pmir", "pu"),
    (12.0, 4.0, 2, "vdd", "pmir", "pu"),
    (12.0, 4.0, 2, "vdd", "pmir", "pmir"),
    ("dummy", 6.0, 4.0),
], x=PU_LEFT)
y = up_mirror.finish() + 2.0
channel(pu_channel, ["pmir", "vdd", "pu"], up, up_mirror)
settled(up, up_mirror)


# PMOS bias, the amplifier's pair interleaved, the dump buffer's loads

amplifier = Row("pmos", y).place([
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
])
y = channel(amplifier.finish() + 1.2, ["vdd", "pbias", "rtail", "vref", "xref", "oa", "ogate", "bufdiode", "dump"],
            amplifier)
settled(amplifier)


# NMOS bias, the amplifier's load and pass device, the dump buffer's pair interleaved

bias = Row("nmos", y).place([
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
y = channel(bias.finish() + 1.2, ["vss", "ib", "pbias", "tail", "oa", "ogate", "xref", "pref", "bufdiode", "dump",
                                  "out"], bias)
settled(bias)


# reference mirror, then the base device with the trim units beside it

reference = Row("pmos", y).place([
    ("dummy", 2.0, 4.0),
    (70.0, 4.0, 35, "vdd", "pref", "pref"),
    ("dummy", 2.0, 4.0),
])
y = channel(reference.finish() + 1.2, ["vdd", "pref"], reference)
settled(reference)

trim = Row("pmos", y).place([
    ("dummy", 2.0, 4.0),
    (32.0, 4.0, 16, "vdd", "gbit3", "tsum"),
    (8.0, 4.0, 4, "vdd", "gbit1", "tsum"),
    (26.0, 4.0, 13, "vdd", "pref", "tsum"),
    (4.0, 4.0, 2, "vdd", "gbit0", "tsum"),
    (16.0, 4.0, 8, "vdd", "gbit2", "tsum"),
    ("dummy", 2.0, 4.0),
])
y = channel(trim.finish() + 1.2, ["vdd", "pref", "tsum", "gbit0", "gbit1", "gbit2", "gbit3"], trim)
settled(trim)


# divider and the twelve reference units in one row, serpentine, over a substrate tap

DIVIDER = (0.5, 40.0)
REFERENCE = (1.0, 6.06)
RES_PITCH = 1.7

resistors = Group()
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
    resistors.links.append((first_net, xs[0] + width / 2, top_pin, "m2"))
    last_pin = top_pin if count % 2 == 0 else bottom
    via("m1", "m2", xs[-1] + width / 2, last_pin)
    resistors.links.append((last_net, xs[-1] + width / 2, last_pin, "m2"))
    return xs


divider = resistor_chain(ROW_LEFT, DIVIDER, 4, "vdd", "vss")
# vref is the bottom joint of the third and fourth units
vref_x = (divider[2] + DIVIDER[0] + divider[3]) / 2
via("m1", "m2", vref_x, y_res - 0.28)
resistors.links.append(("vref", vref_x, y_res - 0.28, "m2"))
resistor_chain(divider[-1] + 4.0, REFERENCE, 12, "xref", "vss")
y_channel = y_res + DIVIDER[1] + 1.6


# amplifier compensation and dump capacitors above the channel, plates down to it

CAPACITORS = [("ogate", 12.0), ("dump", 26.0)]
cap_y = y_channel + 6 * TRACK_PITCH + 6.0
x = ROW_LEFT + 2.0
for net, side in CAPACITORS:
    place("cmim", {"w": f"{side:g}u", "l": f"{side:g}u"}, x, cap_y)
    box("m5", x + 0.3, cap_y - 2.6, x + 2.3, cap_y - 0.6)
    via("m4", "m5", x + 1.3, cap_y - 2.2)
    resistors.links.append(("vss", x + 1.3, cap_y - 2.2, "m4"))
    island = x + side - 2.3
    box("tm1", island - 1.5, cap_y - 5.0, island + 1.5, cap_y + 3.0)
    stack("m5", "tm1", island - 1.2, cap_y - 4.8, island + 1.2, cap_y - 2.4)
    via("m4", "m5", island, cap_y - 3.6)
    resistors.links.append((net, island, cap_y - 3.6, "m4"))
    x += side + 6.0
channel(y_channel, ["vss", "vdd", "vref", "xref", "ogate", "dump"], resistors)
settled(resistors)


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

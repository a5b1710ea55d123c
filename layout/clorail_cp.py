"""clorail_cp drawn from the kit's PCells and inverters. Writes build/layout/clorail_cp.gds (make layout)."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import (Device, begin, box, gate_bar, label, place, place_turned, stack, standard_cell, taps,  # noqa: E402
                  via, write)

OUTPUT = "build/layout/clorail_cp.gds"

PORTS = {"vdd", "vss", "up", "upb", "dn", "dnb", "hold", "trim0", "trim1", "trim2", "trim3", "ib", "out"}

# Metal4 columns at the left edge for the nets that several channels share
SPINE = ["vdd", "vss", "tsum", "pmir", "pref", "gbit0", "gbit1", "gbit2", "gbit3"]
SPINE_PITCH = 0.9
ROW_LEFT = 2.0 + len(SPINE) * SPINE_PITCH

GAP = 1.6
TRACK_PITCH = 0.8
RISER_CLEAR = 0.65
RAIL = {"nmos": "vss", "pmos": "vdd"}

# switch current sources reach their switches straight across the rail between them on Metal4
DIRECT = ("pd", "pu")

begin("clorail_cp")
spine_points = {net: [] for net in SPINE}
direct_points = {net: [] for net in DIRECT}
risers = []


def spine_x(net):
    return 1.0 + SPINE.index(net) * SPINE_PITCH


def to_spine(bottom, net, y):
    via(bottom, "m4", spine_x(net), y)
    spine_points[net].append(y)


def clear(layer, x, y1, y2, net):
    low, high = min(y1, y2), max(y1, y2)
    for other_layer, other_x, other_low, other_high, other in risers:
        # one net's risers either line up or keep apart, so that their vias never merge
        if ((other != net or 1e-6 < abs(other_x - x)) and other_layer == layer and abs(other_x - x) < RISER_CLEAR
                and low - 0.2 < other_high and other_low < high + 0.2):
            return other
    return None


def vertical(layer, x, y1, y2, net, half=0.15):
    """A riser or drop; two nets' verticals on one layer that would touch stop the drawing."""
    other = clear(layer, x, y1, y2, net)
    if other:
        raise ValueError(f"{net} and {other} meet on {layer} at x {x:.2f}")
    risers.append((layer, x, min(y1, y2) - 0.2, max(y1, y2) + 0.2, net))
    box(layer, x - half, min(y1, y2), x + half, max(y1, y2))


class Channel:
    """Metal3 tracks, one lane a line from the bottom; nets in one lane take separate stretches of it."""

    def __init__(self, y, lanes):
        self.track = {}
        for k, nets in enumerate(lanes):
            for net in nets.split():
                self.track[net] = (y + 0.3 + k * TRACK_PITCH, k)
        self.y, self.top = y, y + len(lanes) * TRACK_PITCH + 0.2
        self.reach = {net: [] for net in self.track}

    def y_of(self, net):
        return self.track[net][0]

    def link(self, net, x, y, layer):
        track = self.y_of(net)
        vertical(layer, x, y, track, net)
        via("m2", "m3", x, track) if layer == "m2" else via("m3", "m4", x, track)
        self.reach[net].append(x)

    def finish(self):
        taken = {}
        for net, xs in self.reach.items():
            if not xs:
                raise ValueError(f"track {net} at {self.y:g} reaches nothing")
            track, lane = self.track[net]
            if net in SPINE:
                xs = xs + [spine_x(net)]
                to_spine("m3", net, track)
            x1, x2 = min(xs) - 0.2, max(xs) + 0.2
            for other, (o1, o2) in taken.get(lane, {}).items():
                if x1 < o2 + 0.3 and o1 < x2 + 0.3:
                    raise ValueError(f"{net} and {other} overlap in their lane at {track:g}")
            taken.setdefault(lane, {})[net] = (x1, x2)
            box("m3", x1, track - 0.2, x2, track + 0.2)
            if net in PORTS and net not in SPINE:
                label("m3", net, min(xs), track, min(xs) - 0.2, track - 0.2, min(xs) + 0.2, track + 0.2)


class Row:
    """Devices of one kind on the rail whose foot is at rail_y. A standing row sits on its rail with its
    gates up into the channel above; a hanging row hangs from it with its gates down into the channel
    below. Sources on the rail reach it in Metal1, drains and gates rise on Metal2, other sources on
    Metal4."""

    def __init__(self, kind, rail_y, standing, channel):
        self.kind, self.rail_y, self.standing, self.channel = kind, rail_y, standing, channel
        self.rail = RAIL[kind]
        self.rail_edge = rail_y + 0.9 if standing else rail_y + 0.1

    def base(self, finger):
        return self.rail_y + 1.6 if self.standing else self.rail_y - 0.6 - finger

    def levels(self, finger):
        """Heights of a device's gate contact and of its source and drain straps."""
        y0 = self.base(finger)
        y1 = y0 + finger
        near, far = (y0 + 0.35, y1 - 0.35) if self.standing else (y1 - 0.35, y0 + 0.35)
        y_source, y_drain = (near, far) if finger >= 1.5 else ((y0 + y1) / 2, (y0 + y1) / 2)
        return (y1 + 0.55 if self.standing else y0 - 0.55), y_source, y_drain

    def connect(self, net, x, y, layer):
        if net in DIRECT:
            via("m2", "m4", x, y)
            direct_points[net].append((x, y))
        else:
            if layer == "m4":
                via("m2", "m4", x, y)
            self.channel.link(net, x, y, layer)

    def gated(self, d, gate):
        if self.standing:
            cy = gate_bar([d], d.y1 + 0.18, d.y1 + 0.78, x_left=d.x - 0.8, contact_y=d.y1 + 0.55)
        else:
            cy = gate_bar([d], d.y0 - 0.78, d.y0 - 0.18, x_left=d.x - 0.8, contact_y=d.y0 - 0.55)
        if gate == self.rail:
            box("m1", d.x - 0.73, min(cy, self.rail_edge), d.x - 0.47, max(cy, self.rail_edge))
        else:
            via("m1", "m2", d.x - 0.6, cy)
            self.connect(gate, d.x - 0.6, cy, "m2")
        return d

    def transistor(self, width, length, fingers, x, source, gate, drain):
        d = self.gated(Device(self.kind, width, length, fingers, x, self.base(width / fingers)), gate)
        sources = list(range(0, fingers + 1, 2))
        drains = list(range(1, fingers + 1, 2))
        _, y_source, y_drain = self.levels(d.finger)

        if source == self.rail:
            d.to_rail(sources, self.rail_edge)
        else:
            d.pads(sources, y_source, half=0.13)
            box("m2", x - 0.8, y_source - 0.15, d.column(sources[-1]) + 0.13, y_source + 0.15)
            self.connect(source, x - 0.6, y_source, "m4")

        d.pads(drains, y_drain, half=0.13)
        box("m2", d.column(drains[0]) - 0.13, y_drain - 0.15, d.column(drains[-1]) + 0.13, y_drain + 0.15)
        self.connect(drain, d.column(drains[-1]), y_drain, "m2")
        return d

    def dummy(self, width, length, x):
        d = self.gated(Device(self.kind, width, length, 1, x, self.base(width)), self.rail)
        d.to_rail([0, 1], self.rail_edge)
        return d

    def fits(self, entry, x):
        """Whether a device at x would keep its risers clear of other nets' on the far side of the channel."""
        if entry[0] == "dummy":
            return True
        width, length, fingers, source, gate, drain = entry
        y_gate, y_source, y_drain = self.levels(width / fingers)
        last_drain = fingers if fingers % 2 else fingers - 1
        wanted = [("m2", x - 0.6, y_gate, gate), ("m2", x + 0.15 + last_drain * (length + 0.38), y_drain, drain)]
        if source != self.rail:
            wanted.append(("m4", x - 0.6, y_source, source))
        return all(net in DIRECT or not clear(layer, rx, y, self.channel.y_of(net), net)
                   for layer, rx, y, net in wanted)

    def place(self, entries, x, pitch=None, clear_of_far_row=False):
        """Entries left to right from x; returns the devices and the x after the last. With
        clear_of_far_row, each device moves right in 0.1 um steps until its risers pass clear."""
        devices = []
        for entry in entries:
            if clear_of_far_row:
                for _ in range(60):
                    if self.fits(entry, x):
                        break
                    x += 0.1
                else:
                    raise ValueError(f"no room for {entry} near x {x:.2f}")
            if entry[0] == "dummy":
                d = self.dummy(*entry[1:], x)
            else:
                d = self.transistor(*entry[:3], x, *entry[3:])
            devices.append(d)
            x = x + pitch if pitch else d.right + GAP
        return devices, x


# heights: each channel clears the gate bars of the rows on both sides by 0.3 um

R0 = 0.0
RES_Y = 2.2
c0 = Channel(10.2, ["vdd", "vref", "xref", "pmir", "tsum"])
R1 = c0.top + 0.3 + 0.78 + 3.0 + 0.6
# out lies between hold and dump, clear of the switches' gate tracks; beside gdndump it picked up
# a charge kick at every edge of a down pulse, and the reference spur rose by 8 dB
switching = Channel(R1 + 1.6 + 5.0 + 0.78 + 0.3, [
    "pref",
    "vdd up tail",
    "trim0 upb bufdiode",
    "trim1 dn rtail",
    "trim2 dnb oa",
    "trim3 gupout ogate",
    "trimb0 gupdump xref",
    "trimb1 gdnout vref",
    "trimb2 gdndump ib",
    "gbit0 hold",
    "trimb3 out pbias",
    "gbit1 dump",
    "gbit2 holdb",
    "gbit3",
])
R2 = switching.top + 0.3 + 0.78 + 4.0 + 0.6
cd = Channel(R2 + 1.6 + 6.0 + 0.78 + 0.3, ["pmir", "tsum", "pref", "gbit0", "gbit1", "gbit2", "gbit3"])
R3 = cd.top + 0.3 + 0.78 + 2.0 + 0.6
cf = Channel(R3 + 1.6 + 2.0 + 0.78 + 0.3, ["tsum", "pref", "gbit0", "gbit1", "gbit2", "gbit3"])
R4 = cf.top + 0.3 + 0.78 + 2.0 + 0.6


# trim inverters and gates, the hold inverter, then the steering switches over the down source

down_row = Row("nmos", R1, True, switching)
up_row = Row("pmos", R2, False, switching)
INVERTER_PITCH = 3.4
SMALL_PITCH = 3.0


# the cells' own vss rail lies along the top of the rail between the rows, and their own taps stand
# in for the rail's under them
CELL_Y = R1 + 0.78
cell_spans = []


def inverter(x, a, y_net):
    y = CELL_Y
    standard_cell("sg13g2_inv_1", x, y)
    cell_spans.append((x - 0.6, x + 2.1))

    # vias on the grid inside the cell's A and Y pins
    box("v1", x + 0.37, y + 1.59, x + 0.56, y + 1.78)
    box("m2", x + 0.335, y + 1.535, x + 0.595, y + 1.835)
    switching.link(a, x + 0.465, y + 1.685, "m2")
    box("v1", x + 0.875, y + 2.305, x + 1.065, y + 2.495)
    box("m2", x + 0.84, y + 2.25, x + 1.95, y + 2.55)
    switching.link(y_net, x + 1.8, y + 2.4, "m2")


def inverter_supply(x1, x2):
    """The cells' vdd rail joined from x1 to x2 and taken up to the vdd track at x2."""
    box("m1", x1, CELL_Y + 3.56, x2 + 0.3, CELL_Y + 4.0)
    via("m1", "m2", x2, CELL_Y + 3.78)
    switching.link("vdd", x2, CELL_Y + 3.78, "m2")


x = ROW_LEFT
for k in range(4):
    inverter(x, f"trim{k}", f"trimb{k}")
    x += INVERTER_PITCH
inverter_supply(ROW_LEFT, x - INVERTER_PITCH + 2.6)
_, x = down_row.place([(0.5, 0.13, 1, "pref", f"trim{k}", f"gbit{k}") for k in range(4)], x + 0.6,
                      pitch=SMALL_PITCH)

# the PMOS trim gates take the next stretch of the up row, so that no riser of theirs passes one of
# the down row's
trim_gates = []
for k in range(4):
    trim_gates += [(0.5, 0.13, 1, "vdd", f"trim{k}", f"gbit{k}"), (0.5, 0.13, 1, "pref", f"trimb{k}", f"gbit{k}")]
_, x = up_row.place(trim_gates, x + 0.4, pitch=SMALL_PITCH)
hold_x = x
inverter(hold_x, "hold", "holdb")
inverter_supply(hold_x, hold_x + 2.6)

# up gating left of the switches and down gating right, out and dump switches in the middle over pd
SWITCH_PITCH = 4.0
switch_left = hold_x + 4.6
DOWN_CENTRE = switch_left + 3.5 * SWITCH_PITCH + 0.4
switches_down, x = down_row.place([
    (0.5, 0.13, 1, "upb", "holdb", "gupout"),
    (0.5, 0.13, 1, "up", "holdb", "gupdump"),
    (0.5, 0.13, 1, "vss", "hold", "gupdump"),
    (2.0, 0.13, 1, "pd", "gdndump", "dump"),
    (2.0, 0.13, 1, "pd", "gdnout", "out"),
    (0.5, 0.13, 1, "dnb", "holdb", "gdndump"),
    (0.5, 0.13, 1, "dn", "holdb", "gdnout"),
    (0.5, 0.13, 1, "vss", "hold", "gdnout"),
], switch_left, pitch=SWITCH_PITCH)

# dump buffer's pair interleaved, then the NMOS bias, the amplifier's load and pass device
bias, x = down_row.place([
    ("dummy", 4.0, 0.5),
    (8.0, 0.5, 2, "tail", "out", "bufdiode"),
    (8.0, 0.5, 2, "tail", "dump", "dump"),
    (8.0, 0.5, 2, "tail", "dump", "dump"),
    (8.0, 0.5, 2, "tail", "out", "bufdiode"),
    ("dummy", 4.0, 0.5),
    (2.0, 1.0, 1, "vss", "ib", "ib"),
    (2.0, 1.0, 1, "vss", "ib", "pbias"),
    (8.0, 1.0, 4, "vss", "ib", "tail"),
    (1.0, 2.0, 1, "vss", "oa", "oa"),
    (1.0, 2.0, 1, "vss", "oa", "ogate"),
    (20.0, 0.5, 4, "xref", "ogate", "pref"),
], x + 2.0)
pass_device = bias[-1]
right = x


# NMOS mirrors at 12 um in halves, common-centroid about the down source, a dummy at each end

MIRROR_PITCH = 0.3 + 12.38 + GAP
mirror_row = Row("nmos", R1, False, c0)
mirror_row.place([
    ("dummy", 3.0, 12.0),
    (3.0, 12.0, 1, "vss", "tsum", "pmir"),
    (3.0, 12.0, 1, "vss", "tsum", "tsum"),
    (3.0, 12.0, 1, "vss", "tsum", "pd"),
    (3.0, 12.0, 1, "vss", "tsum", "pd"),
    (3.0, 12.0, 1, "vss", "tsum", "tsum"),
    (3.0, 12.0, 1, "vss", "tsum", "pmir"),
    ("dummy", 3.0, 12.0),
], DOWN_CENTRE - 4 * MIRROR_PITCH + GAP / 2)


# up switches and gating facing the down row, each half a pitch off its down neighbour

switches_up, x = up_row.place([
    (0.5, 0.13, 1, "vdd", "holdb", "gupout"),
    (1.0, 0.13, 1, "upb", "hold", "gupout"),
    (1.0, 0.13, 1, "up", "hold", "gupdump"),
    (4.0, 0.13, 1, "pu", "gupdump", "dump"),
    (4.0, 0.13, 1, "pu", "gupout", "out"),
    (1.0, 0.13, 1, "dnb", "hold", "gdndump"),
    (1.0, 0.13, 1, "dn", "hold", "gdnout"),
    (0.5, 0.13, 1, "vdd", "holdb", "gdndump"),
], switch_left + SWITCH_PITCH / 2, pitch=SWITCH_PITCH)

# dump buffer's loads interleaved, PMOS bias and the amplifier's pair interleaved
_, x = up_row.place([
    ("dummy", 4.0, 0.5),
    (8.0, 0.5, 2, "vdd", "bufdiode", "bufdiode"),
    (8.0, 0.5, 2, "vdd", "bufdiode", "dump"),
    (8.0, 0.5, 2, "vdd", "bufdiode", "dump"),
    (8.0, 0.5, 2, "vdd", "bufdiode", "bufdiode"),
    ("dummy", 4.0, 0.5),
    (4.0, 1.0, 1, "vdd", "pbias", "pbias"),
    (4.0, 1.0, 1, "vdd", "pbias", "rtail"),
    ("dummy", 4.0, 1.0),
    (4.0, 1.0, 1, "rtail", "vref", "oa"),
    (4.0, 1.0, 1, "rtail", "xref", "ogate"),
    (4.0, 1.0, 1, "rtail", "xref", "ogate"),
    (4.0, 1.0, 1, "rtail", "vref", "oa"),
    ("dummy", 4.0, 1.0),
], x + 2.0, clear_of_far_row=True)
right = max(right, x)


# up mirror in halves about the output device, centred over the up switches

UP_CENTRE = (switches_up[3].x + switches_up[4].right) / 2
mirror_up_row = Row("pmos", R2, True, cd)
mirror_up_row.place([
    ("dummy", 6.0, 4.0),
    (12.0, 4.0, 2, "vdd", "pmir", "pmir"),
    (12.0, 4.0, 2, "vdd", "pmir", "pu"),
    (12.0, 4.0, 2, "vdd", "pmir", "pu"),
    (12.0, 4.0, 2, "vdd", "pmir", "pmir"),
    ("dummy", 6.0, 4.0),
], UP_CENTRE - GAP / 2 - 2 * (0.3 + 2 * 4.38) - GAP - (0.3 + 4.38 + GAP))


# reference mirror and trim units: each of the three rows holds its share of every device, the
# reference diode split about the base device and the trim units outside them

def reference_row(row, shares):
    base, diode, bits = shares
    entries = [("dummy", 2.0, 4.0)]
    entries.append((2.0 * bits[3], 4.0, bits[3], "vdd", "gbit3", "tsum"))
    entries.append((2.0 * bits[1], 4.0, bits[1], "vdd", "gbit1", "tsum"))
    entries.append((2.0 * diode[0], 4.0, diode[0], "vdd", "pref", "pref"))
    entries.append((2.0 * base, 4.0, base, "vdd", "pref", "tsum"))
    entries.append((2.0 * diode[1], 4.0, diode[1], "vdd", "pref", "pref"))
    if bits[0]:
        entries.append((2.0 * bits[0], 4.0, bits[0], "vdd", "gbit0", "tsum"))
    entries.append((2.0 * bits[2], 4.0, bits[2], "vdd", "gbit2", "tsum"))
    entries.append(("dummy", 2.0, 4.0))
    _, end = row.place(entries, ROW_LEFT)
    return end


# fingers of MPBASE, MPR in two parts, and MPTRIM0 to MPTRIM3, row by row: 13, 35 and 2, 4, 8, 16 in all
SHARES = [
    (4, (6, 6), (1, 1, 3, 5)),
    (5, (6, 6), (0, 2, 2, 6)),
    (4, (6, 5), (1, 1, 3, 5)),
]
right = max(right, reference_row(Row("pmos", R3, False, cd), SHARES[0]))
right = max(right, reference_row(Row("pmos", R3, True, cf), SHARES[1]))
right = max(right, reference_row(Row("pmos", R4, False, cf), SHARES[2]))


# the divider's four units lie along the foot rail, turned, stacked from RDIV4 at the bottom to RDIV1

REFERENCE = (1.0, 6.06)
DIVIDER = (0.5, 40.0)
RES_GAP = 1.7

width, length = DIVIDER
div_right = ROW_LEFT + 0.61 + length
div_y = [RES_Y + k * (width + RES_GAP) for k in range(4)]
for y in div_y:
    place_turned("rppd", {"w": f"{width:g}u", "l": f"{length:g}u", "b": 0}, div_right, y)
right_head, left_head = div_right + 0.28, div_right - length - 0.28


def joint(x, k):
    box("m1", x - 0.15, div_y[k] + 0.02, x + 0.15, div_y[k + 1] + width - 0.02)


joint(right_head, 0)
joint(left_head, 1)
joint(right_head, 2)
box("m1", left_head - 0.15, R0 + 0.9, left_head + 0.15, div_y[0] + width - 0.02)
via("m1", "m2", left_head, div_y[3] + width / 2)
c0.link("vdd", left_head, div_y[3] + width / 2, "m2")
box("m1", right_head - 0.15, div_y[0] + 0.1, right_head + 1.2, div_y[0] + 0.4)
via("m1", "m2", right_head + 1.0, div_y[0] + 0.25)
c0.link("vref", right_head + 1.0, div_y[0] + 0.25, "m2")


# xref and vref rise from the resistors' channel to the amplifier on Metal4

def column(net, x, lower, upper):
    vertical("m4", x, lower.y_of(net), upper.y_of(net), net)
    via("m3", "m4", x, lower.y_of(net))
    via("m3", "m4", x, upper.y_of(net))
    lower.reach[net].append(x)
    upper.reach[net].append(x)


xref_x = pass_device.x - 0.6
column("xref", xref_x, c0, switching)
column("vref", pass_device.right + 2.0, c0, switching)
right = max(right, pass_device.right + 3.0)


# the twelve reference units side by side over the foot rail, joined end to end in Metal1, the
# last one under the pass device, so that the strap between them stays short

width, length = REFERENCE
ref_x = [xref_x - 1.0 - width / 2 - (11 - k) * (width + RES_GAP) for k in range(12)]
bottom_pin, top_pin = RES_Y - 0.28, RES_Y + length + 0.28
for k, x in enumerate(ref_x):
    place("rppd", {"w": f"{width:g}u", "l": f"{length:g}u", "b": 0}, x, RES_Y)
    if k + 1 < len(ref_x):
        pin_y = bottom_pin if k % 2 == 0 else top_pin
        box("m1", x + 0.02, pin_y - 0.15, ref_x[k + 1] + width - 0.02, pin_y + 0.15)

# the first unit's free end drops over its own body to the rail, the last one's rises to xref
via("m1", "m2", ref_x[0] + width / 2, top_pin)
box("m2", ref_x[0] + width / 2 - 0.15, R0 + 0.5, ref_x[0] + width / 2 + 0.15, top_pin)
via("m1", "m2", ref_x[0] + width / 2, R0 + 0.5)
via("m1", "m2", ref_x[-1] + width / 2, top_pin)
c0.link("xref", ref_x[-1] + width / 2, top_pin, "m2")


# amplifier compensation and dump capacitors at the right end, over the rows; top plates reach
# their tracks by a Metal4 stub and bottom plates the vss rail between the NMOS rows

def capacitor(net, side, x):
    track = switching.y_of(net)
    top = track - 3.6
    y = top - side
    place("cmim", {"w": f"{side:g}u", "l": f"{side:g}u"}, x, y)
    island = x + side - 2.3
    box("tm1", island - 1.5, top - 3.0, island + 1.5, top + 5.0)
    stack("m5", "tm1", island - 1.2, top + 2.4, island + 1.2, top + 4.8)
    stack("m3", "m5", island - 0.2, track - 0.2, island + 0.2, track + 0.2)
    switching.reach[net].append(island)
    box("m5", x - 2.6, R1 + 0.1, x, R1 + 0.9)
    stack("m1", "m5", x - 2.4, R1 + 0.1, x - 1.0, R1 + 0.9)
    vertical("m4", x - 1.7, R1 + 0.1, R1 + 0.9, "vss", half=0.7)


DUMP_SIDE, COMPENSATION_SIDE = 26.0, 12.0
dump_x = right - DUMP_SIDE
capacitor("dump", DUMP_SIDE, dump_x)
capacitor("ogate", COMPENSATION_SIDE, dump_x - 3.6 - COMPENSATION_SIDE)
RIGHT = right + 1.0


# pd and pu: Metal4 from each device down or up to a bar over the rail between the rows

for net, rail_y in (("pd", R1), ("pu", R2)):
    points = direct_points[net]
    y = rail_y + 0.5
    for x, y_point in points:
        vertical("m4", x, y_point, y, net, half=0.2)
    xs = [x for x, _ in points]
    box("m4", min(xs) - 0.2, y - 0.2, max(xs) + 0.2, y + 0.2)


# rails, taps and the well

for kind, y in (("nmos", R0), ("nmos", R1), ("pmos", R2), ("pmos", R3), ("pmos", R4)):
    net = RAIL[kind]
    box("m1", spine_x(net) - 0.2, y, RIGHT, y + 1.0)
    spans = sorted(cell_spans) if y == R1 else []
    starts = [ROW_LEFT - 1.0] + [end for _, end in spans]
    ends = [start for start, _ in spans] + [RIGHT - 0.3]
    for x1, x2 in zip(starts, ends):
        if x2 - x1 > 1.0:
            taps("p" if kind == "nmos" else "n", x1, x2, y + 0.2, y + 0.8)
    to_spine("m1", net, y + 0.5)
box("nwell", ROW_LEFT - 1.5, R2 - 0.6 - 4.0 - 1.2, RIGHT + 0.3, R4 + 1.3)

for channel in (c0, switching, cd, cf):
    channel.finish()


# spine columns and the ports on them

for net, points in spine_points.items():
    if not points:
        raise ValueError(f"spine column {net} reaches nothing")
    x = spine_x(net)
    low, high = min(points), max(points)
    box("m4", x - 0.15, low - 0.2, x + 0.15, max(high, low + 1.0) + 0.2)
    if net in PORTS:
        label("m4", net, x, low + 0.5, x - 0.15, low - 0.2, x + 0.15, low + 1.2)

write(OUTPUT)

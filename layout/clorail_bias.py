"""clorail_bias drawn from the kit's PCells. Writes build/layout/clorail_bias.gds (make layout)."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import Device, begin, box, cut_array, gate_bar, label, place, place_turned, stack, taps, via, write  # noqa: E402

OUTPUT = "build/layout/clorail_bias.gds"

# rows and rails
VSS_RAIL = (0.0, 1.0)
N_TOP = 6.5
P_BOTTOM = 16.6
VDD_RAIL = (20.6, 21.6)
ROW_LEFT = 2.0
GAP = 2.6
GROUP_GAP = 1.6

# channel tracks on Metal3, one a net; pbias and nbias lie at the two ends, under their capacitors' tabs
TRACK_BASE = 8.0
TRACK_PITCH = 0.9
TRACK_HALF = 0.2
CHANNEL = ["rsrc", "pbias", "nbias", "kick", "enb", "en", "ib_cp", "ib_reg", "ib_buf"]
TRACK = {net: TRACK_BASE + k * TRACK_PITCH for k, net in enumerate(CHANNEL)}
PORTS = ["en", "ib_cp", "ib_reg", "ib_buf"]
# inner nets that benches probe keep their names in the flat extraction
PROBED = ["kick"]

# the PMOS mirror: one gate of 24 fingers of 3 um, each drain column two fingers, the five devices
# in common centroid about the middle and a dummy column at each end
MIRROR_FINGER = 3.0
MIRROR_LENGTH = 2.0
MIRROR_DRAINS = ["vdd", "ib_cp", "ib_buf", "nbias", "ib_reg", "pbias",
                 "pbias", "ib_reg", "nbias", "ib_buf", "ib_cp", "vdd"]

# the NMOS pair at 4 um fingers, MN2's halves either side of MN1
UNIT_WIDTH = 4.0
UNIT_LENGTH = 2.0

# source resistor, one rppd unit as in the schematic, lying along the vss rail
RS_WIDTH = 1.0
RS_LENGTH = 37.5
RS_Y = 2.0

# capacitors over the rows, each bottom plate on its supply rail
CAP_SIDE = 20.0
CAP_Y = 1.0
CAP_GAP = 6.0

begin("clorail_bias")
vias = {net: [] for net in CHANNEL}
risers = []


def riser(x, y, net, half=0.15):
    """Metal2 from (x, y) to the net's track, and a Via2 onto it."""
    box("m2", x - half, min(y, TRACK[net]), x + half, max(y, TRACK[net]))
    # a riser that lands beside another of its net's shares that one's Via2, since two would be too close
    near = [other for other in vias[net] if abs(other - x) < 0.62]
    if near:
        box("m2", min(x, near[0]) - 0.2, TRACK[net] - 0.2, max(x, near[0]) + 0.2, TRACK[net] + 0.2)
    else:
        via("m2", "m3", x, TRACK[net])
        vias[net].append(x)
    risers.append((x, min(y, TRACK[net]) - 0.2, max(y, TRACK[net]) + 0.2, net))


def rail_of(nmos):
    return VSS_RAIL[1] - 0.1 if nmos else VDD_RAIL[0] + 0.1


def device(kind, width, length, fingers, x):
    nmos = kind == "nmos"
    return Device(kind, width, length, fingers, x, N_TOP - width / fingers if nmos else P_BOTTOM)


def gate_to(devices, net):
    """One gate bar across devices, facing the channel, taken to the net's track at its left end."""
    first = devices[0]
    if first.kind == "nmos":
        bar = gate_bar(devices, first.y1 + 0.18, first.y1 + 0.48, x_left=first.x - 0.8)
    else:
        bar = gate_bar(devices, first.y0 - 0.48, first.y0 - 0.18, x_left=first.x - 0.8)
    via("m1", "m2", first.x - 0.6, bar)
    riser(first.x - 0.6, bar, net)


def source_bus(d, net):
    """Sources on a Metal1 bus on the device's rail side, taken to the net's track right of the device."""
    bus = d.y0 - 0.9 if d.kind == "nmos" else d.y1 + 0.9
    sources = list(range(0, d.fingers + 1, 2))
    box("m1", d.column(0) - 0.08, bus - 0.15, d.right + 1.0, bus + 0.15)
    d.to_rail(sources, bus)
    via("m1", "m2", d.right + 0.8, bus)
    riser(d.right + 0.8, bus, net)


def drains_to(d, columns, net):
    d.pads(columns, d.middle())
    # a pad on a finger under 0.5 um is lengthened away from the gate bar to the least Metal1 area
    if d.finger < 0.5:
        away = 0.3 if d.kind == "pmos" else -0.3
        for j in columns:
            c = d.column(j)
            box("m1", c - 0.145, d.middle(), c + 0.145, d.middle() + away)
    for j in columns:
        riser(d.column(j), d.middle(), net)


def transistor(kind, width, length, fingers, x, gate, drain, source):
    """One device of a row: gate towards the channel, drains up to their track, sources to the rail or a bus."""
    d = device(kind, width, length, fingers, x)
    gate_to([d], gate)
    drains_to(d, list(range(1, fingers + 1, 2)), drain)
    if source in ("vss", "vdd"):
        d.to_rail(list(range(0, fingers + 1, 2)), rail_of(kind == "nmos"))
    else:
        source_bus(d, source)
    return d


def dummy(kind, width, length, x):
    """A one-finger device with gate, source and drain on its rail."""
    d = device(kind, width, length, 1, x)
    nmos = kind == "nmos"
    if nmos:
        bar = gate_bar([d], d.y1 + 0.18, d.y1 + 0.48, x_left=d.x - 0.8)
    else:
        bar = gate_bar([d], d.y0 - 0.48, d.y0 - 0.18, x_left=d.x - 0.8)
    rail = rail_of(nmos)
    box("m1", d.x - 0.73, min(bar, rail), d.x - 0.47, max(bar, rail))
    d.to_rail([0, 1], rail)
    return d


def row(kind, entries, x):
    """Devices left to right from x, each given as (width, length, fingers, gate, drain, source)."""
    for width, length, fingers, *nets in entries:
        d = transistor(kind, width, length, fingers, x, *nets)
        x = d.right + GAP
    return x


# PMOS mirror

def poly_bar(x1, x2, y1, y2, m1_x1, m1_x2):
    """A contacted poly bar across fingers, its Metal1 from m1_x1 to m1_x2."""
    box("poly", x1, y1, x2, y2)
    cy = (y1 + y2) / 2
    n = max(1, int((x2 - x1 - 0.14 + 0.2) // 0.4))
    start = (x1 + x2) / 2 - (n * 0.16 + (n - 1) * 0.24) / 2
    for i in range(n):
        box("cont", start + i * 0.4, cy - 0.08, start + i * 0.4 + 0.16, cy + 0.08)
    box("m1", m1_x1, cy - 0.13, m1_x2, cy + 0.13)
    return cy


mirror = device("pmos", MIRROR_FINGER * 2 * len(MIRROR_DRAINS), MIRROR_LENGTH, 2 * len(MIRROR_DRAINS), ROW_LEFT + 0.8)
mirror.to_rail(list(range(0, mirror.fingers + 1, 2)), rail_of(False))
dummy_columns = [2 * k + 1 for k, net in enumerate(MIRROR_DRAINS) if net == "vdd"]
mirror.to_rail(dummy_columns, rail_of(False))

# the active fingers' gate bar faces the channel; each end pair of dummy fingers has its own bar on
# the rail side, tied to vdd through the strips that it crosses, so LVS drops the dummies
first, last = 2, mirror.fingers - 3
bar = poly_bar(mirror.gate(first) - 0.1, mirror.gate(last) + MIRROR_LENGTH + 0.1, mirror.y0 - 0.48, mirror.y0 - 0.18,
               mirror.x - 0.8, mirror.gate(last) + MIRROR_LENGTH + 0.1)
via("m1", "m2", mirror.x - 0.6, bar)
riser(mirror.x - 0.6, bar, "pbias")
for pair_start in (0, mirror.fingers - 2):
    poly_bar(mirror.gate(pair_start) - 0.1, mirror.gate(pair_start + 1) + MIRROR_LENGTH + 0.1,
             mirror.y1 + 0.18, mirror.y1 + 0.48,
             mirror.column(pair_start) - 0.08, mirror.column(pair_start + 2) + 0.08)
for k, net in enumerate(MIRROR_DRAINS):
    if net != "vdd":
        drains_to(mirror, [2 * k + 1], net)

# the start-up pull-up, its source strip up to the vdd rail
pull_up = device("pmos", 0.3, 20.0, 1, mirror.right + GAP)
gate_to([pull_up], "enb")
drains_to(pull_up, [1], "kick")
pull_up.to_rail([0], rail_of(False))

p_right = row("pmos", [
    (1.0, 0.13, 1, "en", "enb", "vdd"),
    (1.0, 0.13, 1, "en", "pbias", "vdd"),
], pull_up.right + GAP)


# NMOS pair: MN2 in halves about MN1 on one gate bar, a dummy at each end

x = ROW_LEFT + 0.8
left_dummy = dummy("nmos", UNIT_WIDTH, UNIT_LENGTH, x)
x = left_dummy.right + GAP
pair = []
for width, fingers in ((2 * UNIT_WIDTH, 2), (UNIT_WIDTH, 1), (2 * UNIT_WIDTH, 2)):
    d = device("nmos", width, UNIT_LENGTH, fingers, x)
    pair.append(d)
    x = d.right + GROUP_GAP
gate_to(pair, "nbias")
for half in (pair[0], pair[2]):
    drains_to(half, [1], "pbias")
    source_bus(half, "rsrc")
drains_to(pair[1], [1], "nbias")
pair[1].to_rail([0], rail_of(True))
right_dummy = dummy("nmos", UNIT_WIDTH, UNIT_LENGTH, pair[2].right + GAP)

# start-up and off-state devices
n_right = row("nmos", [
    (1.0, 4.0, 1, "nbias", "kick", "vss"),
    (1.0, 0.5, 1, "kick", "pbias", "nbias"),
    (1.0, 0.13, 1, "enb", "nbias", "vss"),
    (1.0, 0.13, 1, "enb", "kick", "vss"),
    (0.5, 0.13, 1, "en", "enb", "vss"),
], right_dummy.right + GAP)

# source resistor along the vss rail: its right head drops to the rail, its left head rises to rsrc
rs_right = n_right + RS_LENGTH + 0.5
place_turned("rppd", {"w": f"{RS_WIDTH:g}u", "l": f"{RS_LENGTH:g}u", "b": 0}, rs_right, RS_Y)
head_y = RS_Y + RS_WIDTH / 2
box("m1", rs_right + 0.13, VSS_RAIL[1] - 0.1, rs_right + 0.43, RS_Y + RS_WIDTH - 0.02)
via("m1", "m2", rs_right - RS_LENGTH - 0.28, head_y)
riser(rs_right - RS_LENGTH - 0.28, head_y, "rsrc")


# capacitors over the rows, top plates taken to their tracks at a Metal5 island right of each

def capacitor(x, top_net, bottom_rail):
    place("cmim", {"w": f"{CAP_SIDE:g}u", "l": f"{CAP_SIDE:g}u"}, x, CAP_Y)
    island = x + CAP_SIDE + 2.5
    y = TRACK[top_net]
    box("tm1", x + CAP_SIDE - 2.0, y - 1.5, island + 1.5, y + 1.5)
    box("m5", island - 1.2, y - 1.2, island + 1.2, y + 1.2)
    cut_array("tv1", island - 1.2, y - 1.2, island + 1.2, y + 1.2)
    via("m3", "m5", island, y)
    vias[top_net].append(island)

    # the bottom plate down to its rail inside the plate's own outline
    stack("m1", "m5", x + 2.0, bottom_rail[0], x + CAP_SIDE - 2.0, bottom_rail[1])
    return island


cap_p = ROW_LEFT + 1.0
capacitor(cap_p, "pbias", VDD_RAIL)
capacitor(cap_p + CAP_SIDE + CAP_GAP, "nbias", VSS_RAIL)


# rails, well and tracks

left = ROW_LEFT - 1.0
right = max(p_right, rs_right + 1.0, cap_p + 2 * (CAP_SIDE + CAP_GAP)) + 0.5
box("m1", left, VSS_RAIL[0], right, VSS_RAIL[1])
taps("p", left + 0.3, right - 0.3, VSS_RAIL[0] + 0.2, VSS_RAIL[1] - 0.2)
label("m1", "vss", left + 0.5, 0.5, left, VSS_RAIL[0], left + 1.0, VSS_RAIL[1])

box("m1", left, VDD_RAIL[0], right, VDD_RAIL[1])
taps("n", left + 0.3, right - 0.3, VDD_RAIL[0] + 0.2, VDD_RAIL[1] - 0.2)
box("nwell", left - 0.3, P_BOTTOM - 1.0, right + 0.3, VDD_RAIL[1] + 0.3)
label("m1", "vdd", left + 0.5, (VDD_RAIL[0] + VDD_RAIL[1]) / 2, left, VDD_RAIL[0], left + 1.0, VDD_RAIL[1])

for net, xs in vias.items():
    if not xs:
        raise ValueError(f"track {net} has no connection")
    x1, x2 = left if net in PORTS else min(xs) - 0.2, max(xs) + 0.2
    box("m3", x1, TRACK[net] - TRACK_HALF, x2, TRACK[net] + TRACK_HALF)
    if net in PORTS:
        label("m3", net, x1 + 0.5, TRACK[net], x1, TRACK[net] - TRACK_HALF, x1 + 1.0, TRACK[net] + TRACK_HALF)
    elif net in PROBED:
        label("m3", net, x2 - 0.5, TRACK[net], x2 - 1.0, TRACK[net] - TRACK_HALF, x2, TRACK[net] + TRACK_HALF)

# risers of two nets that would short on Metal2 stop the drawing
for k, (x, y1, y2, net) in enumerate(risers):
    for other_x, other_y1, other_y2, other_net in risers[k + 1:]:
        if net != other_net and abs(x - other_x) < 0.62 and y1 < other_y2 and other_y1 < y2:
            raise ValueError(f"risers of {net} and {other_net} meet at x = {x:.2f} and {other_x:.2f}")

write(OUTPUT)

"""clorail_regamp drawn from the kit's PCells. Writes build/layout/clorail_regamp.gds (make layout)."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import Device, begin, box, cut_array, gate_bar, label, place, taps, via, write  # noqa: E402

OUTPUT = "build/layout/clorail_regamp.gds"

# rows and rails
VSS_RAIL = (0.0, 1.0)
N_TOP = 8.0
P_BOTTOM = 29.5
VDD_RAIL = (42.0, 43.0)
GAP = 2.6
CENTRE_GAP = 3.0
# room beside the input pair for its guard ring
RING_GAP = 3.0

# channel tracks on Metal3, one a net
TRACK_BASE = 10.0
TRACK_PITCH = 0.9
TRACK_HALF = 0.2
CHANNEL = ["vreg", "ib", "tail", "off", "en", "vc", "f1", "f2", "left", "n2", "nb", "gate", "pb1", "pb2",
           "lag", "ffb", "ff_en", "ffdrive", "vfb", "div2"]
TRACK = {net: TRACK_BASE + k * TRACK_PITCH for k, net in enumerate(CHANNEL)}
PORTS = ["vc", "vreg", "gate", "ff_en", "en", "ib"]

# divider units, as in the schematic
DIVIDER_WIDTH = 2.0
DIVIDER_LENGTH = 15.0
DIVIDER_PITCH = 4.0
DIVIDER_Y = 11.2

# capacitors, every one within the kit's largest MIM (MIM.g)
LAG_SIDE = 56.55
LEAD_WIDTH = 63.7
FEEDFORWARD_SIDE = 22.4
UPPER_FEEDFORWARD_SIDE = 16.4
MIM_Y = 48.0
MIM_GAP = 3.0

begin("clorail_regamp")
vias = {net: [] for net in CHANNEL}
risers = []
drops = []


def riser(x, y, net, half=0.15):
    """Metal2 from (x, y) to the net's track, and a Via2 onto it."""
    box("m2", x - half, min(y, TRACK[net]), x + half, max(y, TRACK[net]))
    via("m2", "m3", x, TRACK[net])
    vias[net].append(x)
    risers.append((x, min(y, TRACK[net]) - 0.2, max(y, TRACK[net]) + 0.2, net))


def drop(x, y, net, half=0.3):
    """Metal4 from a capacitor's tab at (x, y) down to the net's track."""
    box("m4", x - half, TRACK[net], x + half, y)
    via("m3", "m4", x, TRACK[net])
    drops.append((x - half - 0.2, x + half + 0.2, net))
    vias[net].append(x)


def transistor(kind, width, length, fingers, x, gate, drain, source):
    """One device of a row, gate towards the channel, source to its rail or to a bus of its own."""
    finger = width / fingers
    nmos = kind == "nmos"
    device = Device(kind, width, length, fingers, x, N_TOP - finger if nmos else P_BOTTOM)
    sources = list(range(0, fingers + 1, 2))
    drains = list(range(1, fingers + 1, 2))

    device.strap(drains, device.middle())
    riser(device.column(drains[len(drains) // 2]), device.middle(), drain)

    if nmos:
        bar = gate_bar([device], device.y1 + 0.18, device.y1 + 0.48, x_left=x - 0.8)
    else:
        bar = gate_bar([device], device.y0 - 0.48, device.y0 - 0.18, x_left=x - 0.8)
    via("m1", "m2", x - 0.6, bar)
    riser(x - 0.6, bar, gate)

    if source in ("vss", "vdd"):
        device.to_rail(sources, VSS_RAIL[1] - 0.1 if nmos else VDD_RAIL[0] + 0.1)
    else:
        bus = device.y0 - 0.9 if nmos else device.y1 + 0.9
        box("m1", device.column(0) - 0.08, bus - 0.15, device.right + 1.0, bus + 0.15)
        device.to_rail(sources, bus)
        via("m1", "m2", device.right + 0.8, bus)
        riser(device.right + 0.8, bus, source)
    return device


def row(kind, left, right, left_gaps=None, right_gaps=None):
    """Devices placed outwards from the row's centre, each given as (width, length, fingers, nets).

    left_gaps and right_gaps widen the space beyond the device of that index by the amount given.
    The two devices beside the centre are returned with the row's ends."""
    left_gaps, right_gaps = left_gaps or {}, right_gaps or {}
    inner = []
    x = -CENTRE_GAP / 2
    for k, (width, length, fingers, nets) in enumerate(left):
        x -= 0.3 + fingers * (length + 0.38)
        device = transistor(kind, width, length, fingers, x, *nets)
        if k == 0:
            inner.append(device)
        x -= GAP + left_gaps.get(k, 0.0)
    lowest = x
    x = CENTRE_GAP / 2
    for k, (width, length, fingers, nets) in enumerate(right):
        device = transistor(kind, width, length, fingers, x, *nets)
        if k == 0:
            inner.append(device)
        x = device.right + GAP + right_gaps.get(k, 0.0)
    return lowest, x, inner


def tap_strip(x1, y1, x2, y2, inset=0.0):
    """A p+ substrate tap under Metal1, its contacts in a line along its longer side, none within
    inset of either end, where another strip's contacts meet it."""
    box("activ", x1, y1, x2, y2)
    box("psd", x1 - 0.18, y1 - 0.18, x2 + 0.18, y2 + 0.18)
    box("m1", x1, y1, x2, y2)
    along_x = x2 - x1 >= y2 - y1
    length = ((x2 - x1) if along_x else (y2 - y1)) - 2 * inset
    n = int((length - 0.14 + 0.24) // 0.4)
    start = ((x1 + x2) if along_x else (y1 + y2)) / 2 - (n * 0.16 + (n - 1) * 0.24) / 2
    middle = ((y1 + y2) if along_x else (x1 + x2)) / 2
    for i in range(n):
        at = start + i * 0.4
        if along_x:
            box("cont", at, middle - 0.08, at + 0.16, middle + 0.08)
        else:
            box("cont", middle - 0.08, at, middle + 0.08, at + 0.16)


# NMOS row outwards from the input pair, nets as gate, drain, source

n_left, n_right, pair = row("nmos", [
    (80.0, 0.5, 16, ("vfb", "f1", "tail")),
    (40.0, 1.0, 8, ("left", "left", "vss")),
    (6.0, 1.0, 3, ("ib", "ib", "vss")),
    (12.0, 1.0, 3, ("ib", "pb1", "off")),
    (12.0, 1.0, 3, ("ib", "pb2", "off")),
    (1.2, 1.0, 1, ("nb", "nb", "vss")),
    (0.5, 0.13, 1, ("ff_en", "ffb", "vss")),
    (1.0, 0.13, 1, ("ffb", "ffdrive", "vss")),
], [
    (80.0, 0.5, 16, ("vc", "f2", "tail")),
    (40.0, 0.5, 8, ("nb", "gate", "n2")),
    (40.0, 1.0, 8, ("left", "n2", "vss")),
    (240.0, 1.0, 48, ("ib", "tail", "off")),
    (20.0, 0.13, 4, ("en", "off", "vss")),
], left_gaps={0: RING_GAP}, right_gaps={0: RING_GAP})

# guard ring round the input pair: the vss rail's taps close it at the foot
ring_x1 = pair[0].x - 1.7
ring_x2 = pair[1].right + 1.7
ring_top = N_TOP + 1.0
tap_strip(ring_x1, VSS_RAIL[0] + 0.2, ring_x1 + 0.3, ring_top + 0.3, inset=1.0)
tap_strip(ring_x2 - 0.3, VSS_RAIL[0] + 0.2, ring_x2, ring_top + 0.3, inset=1.0)
tap_strip(ring_x1, ring_top, ring_x2, ring_top + 0.3, inset=0.5)


# PMOS row outwards from the folding sources

p_left, p_right, _ = row("pmos", [
    (400.0, 0.5, 40, ("pb1", "f1", "vdd")),
    (80.0, 0.5, 8, ("pb2", "left", "f1")),
    (30.8, 0.5, 4, ("pb1", "pb1", "vdd")),
    (5.5, 1.0, 1, ("pb2", "pb2", "vdd")),
    (30.8, 0.5, 4, ("pb1", "nb", "vdd")),
], [
    (400.0, 0.5, 40, ("pb1", "f2", "vdd")),
    (80.0, 0.5, 8, ("pb2", "gate", "f2")),
    (2.0, 0.13, 1, ("en", "gate", "vdd")),
    (30.0, 1.0, 4, ("pb2", "lag", "vdd")),
    (1.0, 0.13, 1, ("ff_en", "ffb", "vdd")),
    (2.0, 0.13, 1, ("ffb", "ffdrive", "vdd")),
], left_gaps={0: 1.0, 3: 1.0})


# divider beside the NMOS row, clear of the PMOS row's risers

DIVIDER_X = max(n_right, p_right)
units = [DIVIDER_X + k * DIVIDER_PITCH for k in range(4)]
for x in units:
    place("rppd", {"w": f"{DIVIDER_WIDTH:g}u", "l": f"{DIVIDER_LENGTH:g}u", "b": 0}, x, DIVIDER_Y)
bottom = DIVIDER_Y - 0.28
top = DIVIDER_Y + DIVIDER_LENGTH + 0.28
for k, y in ((0, top), (1, bottom), (2, top)):
    box("m1", units[k] + 0.02, y - 0.15, units[k + 1] + DIVIDER_WIDTH - 0.02, y + 0.15)
via("m1", "m2", units[0] + 1.0, bottom)
riser(units[0] + 1.0, bottom, "vreg")
via("m1", "m2", units[0] + 3.0, top)
riser(units[0] + 3.0, top, "vfb")
via("m1", "m2", units[2] + 3.0, top)
riser(units[2] + 3.0, top, "div2")
box("m1", units[3] + 0.6, VSS_RAIL[1] - 0.1, units[3] + 1.4, bottom)


# capacitors above the PMOS row

def capacitor(x, side, top_net=None, bottom_net=None, top_at=0.0, bottom_at=0.0, height=None):
    place("cmim", {"w": f"{side:g}u", "l": f"{height or side:g}u"}, x, MIM_Y)
    if top_net is None:
        return
    top_x, bottom_x = x + top_at, x + bottom_at
    box("tm1", top_x - 1.5, MIM_Y - 4.5, top_x + 1.5, MIM_Y + 3.0)
    box("m5", top_x - 1.2, MIM_Y - 4.3, top_x + 1.2, MIM_Y - 1.9)
    cut_array("tv1", top_x - 1.2, MIM_Y - 4.3, top_x + 1.2, MIM_Y - 1.9)
    box("m5", bottom_x - 0.6, MIM_Y - 3.6, bottom_x + 0.6, MIM_Y - 0.5)
    via("m4", "m5", top_x, MIM_Y - 3.1)
    drop(top_x, MIM_Y - 3.1, top_net)
    via("m4", "m5", bottom_x, MIM_Y - 3.1)
    drop(bottom_x, MIM_Y - 3.1, bottom_net)


lag_x = min(n_left, p_left) - 1.0
capacitor(lag_x, LAG_SIDE, "gate", "lag", 14.0, 42.0)
second_x = lag_x + LAG_SIDE + MIM_GAP
capacitor(second_x, LAG_SIDE)

# lag units joined across the gap
box("tm1", lag_x + LAG_SIDE - 2.0, MIM_Y + 10.0, second_x + 2.0, MIM_Y + 20.0)
box("m5", lag_x + LAG_SIDE, MIM_Y + 30.0, second_x, MIM_Y + 40.0)

lead_x = second_x + LAG_SIDE + MIM_GAP
# the low-impedance plate of each capacitor is its bottom plate, over the substrate
capacitor(lead_x, LEAD_WIDTH, "vfb", "vreg", 2.0, 24.0, height=LAG_SIDE)
feedforward_x = lead_x + LEAD_WIDTH + MIM_GAP
# its tabs drop between the divider's units
capacitor(feedforward_x, FEEDFORWARD_SIDE, "div2", "ffdrive", 6.7, 10.7)
upper_x = feedforward_x + FEEDFORWARD_SIDE + MIM_GAP
capacitor(upper_x, UPPER_FEEDFORWARD_SIDE, "vfb", "ffdrive", 6.0, 10.0)


# rails, wells and tracks

left = lag_x - 1.0
right = max(upper_x + UPPER_FEEDFORWARD_SIDE, units[3] + DIVIDER_WIDTH) + 1.0
box("m1", left, VSS_RAIL[0], right, VSS_RAIL[1])
taps("p", left + 0.3, right - 0.3, VSS_RAIL[0] + 0.2, VSS_RAIL[1] - 0.2)
label("m1", "vss", left + 0.5, 0.5, left, VSS_RAIL[0], left + 1.0, VSS_RAIL[1])

box("m1", p_left - 1.0, VDD_RAIL[0], p_right, VDD_RAIL[1])
taps("n", p_left - 0.7, p_right - 0.3, VDD_RAIL[0] + 0.2, VDD_RAIL[1] - 0.2)
box("nwell", p_left - 1.3, P_BOTTOM - 1.0, p_right + 0.3, VDD_RAIL[1] + 0.3)
label("m1", "vdd", p_left - 0.5, (VDD_RAIL[0] + VDD_RAIL[1]) / 2, p_left - 1.0, VDD_RAIL[0], p_left, VDD_RAIL[1])

for net, xs in vias.items():
    if not xs:
        raise ValueError(f"track {net} has no connection")
    x1, x2 = left if net in PORTS else min(xs) - 0.2, max(xs) + 0.2
    box("m3", x1, TRACK[net] - TRACK_HALF, x2, TRACK[net] + TRACK_HALF)
    if net in PORTS:
        label("m3", net, x1 + 0.5, TRACK[net], x1, TRACK[net] - TRACK_HALF, x1 + 1.0, TRACK[net] + TRACK_HALF)

# risers of two nets that would short on Metal2 stop the drawing
for k, (x, y1, y2, net) in enumerate(risers):
    for other_x, other_y1, other_y2, other_net in risers[k + 1:]:
        if net != other_net and abs(x - other_x) < 0.62 and y1 < other_y2 and other_y1 < y2:
            raise ValueError(f"risers of {net} and {other_net} meet at x = {x:.2f} and {other_x:.2f}")

# no capacitor's Metal4 drop may cross a divider unit
for x1, x2, net in drops:
    for x in units:
        if x1 < x + DIVIDER_WIDTH and x < x2:
            raise ValueError(f"the {net} drop at x = {x1:.2f} crosses a divider unit")

write(OUTPUT)

"""clorail_osc drawn from the kit's PCells: the ring and its tap, the output chain, the band switches under
their MIM units, the pass device, and the vreg decoupling. Writes build/layout/clorail_osc.gds (make layout)."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import Device, begin, box, cut_array, gate_bar, label, place, stack, taps, via, write  # noqa: E402

# capacitor units in um, matched by the schematic
BAND_WIDTH = 12.2
BAND_LENGTH = 13.8
FIXED_WIDTH = 12.6
FIXED_LENGTH = 28.0

# vreg decoupling in thin-oxide nmos, matched by the schematic
DECAP_FINGER = 11.0
DECAP_LENGTH = 3.0
DECAP_FINGERS = 72
DECAP_BANKS = 3
DECAP_ROWS = 3

OUTPUT = "build/layout/clorail_osc.gds"

begin("clorail_osc")

# transistor row

VSS_BUS = (0.0, 1.0)
N_TOP = 6.6
P_BOTTOM = 7.8
VREG_BUS = (13.4, 14.4)
NWELL = (7.4, 14.7)
TRACK = [16.3, 17.9, 19.5, 21.1, 22.5]
TRACK_HALF = 0.3
SHIELD = [15.5, 17.1, 18.7, 20.3]
SHIELD_HALF = 0.15


def m2_riser(x, y1, y2, half=0.15):
    box("m2", x - half, y1, x + half, y2)


def to_track(x, y_from, track):
    m2_riser(x, y_from, TRACK[track] + 0.2)
    via("m2", "m3", x, TRACK[track])


def inverter(x, wn, wp, length, fingers_n, fingers_p, input_track, output_track, input_x=None):
    wfn, wfp = wn / fingers_n, wp / fingers_p
    n = Device("nmos", wn, length, fingers_n, x, N_TOP - wfn)
    p = Device("pmos", wp, length, fingers_p, x, P_BOTTOM)
    n.to_rail(range(0, fingers_n + 1, 2), VSS_BUS[1] - 0.1)
    p.to_rail(range(0, fingers_p + 1, 2), VREG_BUS[0] + 0.1)
    drains_n = list(range(1, fingers_n + 1, 2))
    drains_p = list(range(1, fingers_p + 1, 2))
    n.strap(drains_n, n.middle())
    p.strap(drains_p, p.middle())
    out_x = n.column(1)
    m2_riser(out_x, n.middle(), p.middle())
    if input_x is None:
        input_x = x - 0.6
    gate_bar([n, p], N_TOP + 0.18, P_BOTTOM - 0.18, x_left=input_x - 0.2)
    cy = (N_TOP + P_BOTTOM) / 2
    via("m1", "m2", input_x, cy)
    if input_track is not None:
        to_track(input_x, cy, input_track)
    if output_track is not None:
        to_track(out_x, p.middle(), output_track)
    return n, p, input_x, out_x


def row_rails(x1, x2):
    box("m1", x1, VSS_BUS[0], x2, VSS_BUS[1])
    taps("p", x1 + 0.3, x2 - 0.3, VSS_BUS[0] + 0.2, VSS_BUS[1] - 0.2)
    box("m1", x1, VREG_BUS[0], x2, VREG_BUS[1])
    taps("n", x1 + 0.3, x2 - 0.3, VREG_BUS[0] + 0.2, VREG_BUS[1] - 0.2)
    box("nwell", x1, NWELL[0], x2, NWELL[1])


def track(index, x1, x2):
    box("m3", x1, TRACK[index] - TRACK_HALF, x2, TRACK[index] + TRACK_HALF)



# the tap inverter shares each stage's gate bar, so every node sees the same load

CAP_PITCH = max(BAND_WIDTH, FIXED_WIDTH) + 2.0
ROW_PITCH = BAND_LENGTH + 2.0
GROUP_PITCH = 4 * CAP_PITCH + 3.6
CHAIN_LEFT = -26.0
RING_LEFT = -4.0
RING_RIGHT = 3 * GROUP_PITCH - 2.0

row_rails(CHAIN_LEFT, RING_RIGHT)
for t in range(3):
    track(t, RING_LEFT, RING_RIGHT)

# vss between and beside the node tracks, so each node couples to the others alike
for y in SHIELD:
    box("m3", RING_LEFT, y - SHIELD_HALF, RING_RIGHT, y + SHIELD_HALF)

for k in range(3):
    gx = k * GROUP_PITCH
    tap_n, tap_p, in_x, tap_out = inverter(gx, 2.0, 1.65, 0.13, 1, 1, k, 3)
    inverter(tap_n.right + 1.2, 40.0, 80.0, 0.26, 8, 16, None, (k + 1) % 3, input_x=in_x)
    box("m3", tap_out - 0.3, TRACK[3] - TRACK_HALF, tap_out + 0.3, TRACK[3] + TRACK_HALF)


# output chain: tap to osc, and tap through the transmission gate to oscb

def transmission_gate(x, tap_track, pass_track):
    n = Device("nmos", 1.2, 0.13, 1, x, N_TOP - 1.2)
    p = Device("pmos", 2.4, 0.13, 1, x, P_BOTTOM)
    n_y = gate_bar([n], N_TOP + 0.18, N_TOP + 0.48, x_right=x + 1.56)
    p_y = gate_bar([p], P_BOTTOM - 0.48, P_BOTTOM - 0.18, x_left=x - 0.6)
    box("m1", x + 1.3, n_y - 0.13, x + 1.56, VREG_BUS[0] + 0.1)
    box("m1", x - 0.6, VSS_BUS[1] - 0.1, x - 0.34, p_y + 0.13)
    for device in (n, p):
        device.pads([0, 1], device.middle(), half=0.14)
    for j in (0, 1):
        m2_riser(n.column(j), n.middle(), p.middle(), half=0.14)
    box("m2", x - 1.15, p.middle() - 0.15, n.column(0) + 0.14, p.middle() + 0.15)
    to_track(x - 1.0, p.middle(), tap_track)
    m2_riser(n.column(1), p.middle(), TRACK[pass_track] + 0.2, half=0.14)
    via("m2", "m3", n.column(1), TRACK[pass_track])
    return n.column(0), n.column(1)


SPLIT, OSC, PASS, TAP, OSCB = 0, 1, 2, 3, 4
inverter(-7.0, 2.0, 1.65, 0.13, 1, 1, TAP, SPLIT)
inverter(-10.0, 2.0, 1.65, 0.13, 1, 1, SPLIT, OSC)
transmission_gate(-14.0, TAP, PASS)
inverter(-18.0, 2.0, 1.65, 0.13, 1, 1, PASS, OSCB)
inverter(-21.0, 0.5, 1.0, 0.13, 1, 1, OSC, OSCB)
inverter(-24.0, 0.5, 1.0, 0.13, 1, 1, OSCB, OSC)
track(SPLIT, -10.9, -6.04)
track(OSC, CHAIN_LEFT, -9.04)
track(PASS, -18.9, -13.04)
track(TAP, -15.3, 0.96)
track(OSCB, CHAIN_LEFT, -17.04)
label("m3", "osc", CHAIN_LEFT + 0.5, TRACK[OSC], CHAIN_LEFT, TRACK[OSC] - 0.3, CHAIN_LEFT + 1.0, TRACK[OSC] + 0.3)
label("m3", "oscb", CHAIN_LEFT + 0.5, TRACK[OSCB], CHAIN_LEFT, TRACK[OSCB] - 0.3, CHAIN_LEFT + 1.0, TRACK[OSCB] + 0.3)


# band switches under the plates they ground

SWITCH_BASE = 24.0
BAND_TRACK = [SWITCH_BASE + 9.2, SWITCH_BASE + 10.6, SWITCH_BASE + 12.0]
CAP_BASE = SWITCH_BASE + 14.5
TAB_Y = CAP_BASE - 2.2


STACK_WIDTH = 1.4


# The gate bar is contacted left of the device only, so the drains leave over it on Metal1 and every
# via from drain to plate can be an array. Metal3 stays under the band tracks.
def switch(x, width, fingers, band):
    n = Device("nmos", width, 0.13, fingers, x, SWITCH_BASE + 1.6)
    n.to_rail(range(0, fingers + 1, 2), SWITCH_BASE + 0.9)

    bar_y = n.y1 + 0.18
    cy = bar_y + 0.15
    gate_x = x - 0.8
    contact_x = x - 0.45
    box("poly", contact_x - 0.15, bar_y, n.gate(fingers - 1) + n.length + 0.1, bar_y + 0.3)
    box("cont", contact_x - 0.08, cy - 0.08, contact_x + 0.08, cy + 0.08)
    box("m1", gate_x - 0.2, cy - 0.13, contact_x + 0.13, cy + 0.13)
    via("m1", "m2", gate_x, cy)
    m2_riser(gate_x, cy, BAND_TRACK[band] + 0.2)
    via("m2", "m3", gate_x, BAND_TRACK[band])

    pad_y1, pad_y2 = n.y1 + 0.25, n.y1 + 1.05
    for j in range(1, fingers + 1, 2):
        c = n.column(j)
        box("m1", c - 0.08, n.y1 - 0.1, c + 0.08, pad_y1)
    left, right = n.column(0) - 0.25, n.column(fingers) + 0.25
    stack("m1", "m2", left, pad_y1, right, pad_y2)
    drain_x = right + 0.05 + STACK_WIDTH / 2
    box("m2", right, pad_y1, drain_x, pad_y2)
    stack("m2", "m5", drain_x - STACK_WIDTH / 2, n.y0, drain_x + STACK_WIDTH / 2, pad_y2)
    box("m5", drain_x - STACK_WIDTH / 2, pad_y2 - 0.4, drain_x + STACK_WIDTH / 2, CAP_BASE - 0.6)


# switch rail on Metal1 to Metal3, tied to the vss sheet by a Metal5 strip beside each group and left of the
# first, 6 um wide up to the rail, where the vreg islands leave room
STRIP_OFFSET = 3 * CAP_PITCH + FIXED_WIDTH + 1.0
STRIP_WIDTH = 2.0
STRIP_FOOT = 6.0
STRIPS = [k * GROUP_PITCH + STRIP_OFFSET for k in range(-1, 3)]

for name in ("m1", "m2", "m3"):
    box(name, RING_LEFT, SWITCH_BASE, RING_RIGHT, SWITCH_BASE + 1.0)
taps("p", RING_LEFT + 0.3, RING_RIGHT - 0.3, SWITCH_BASE + 0.2, SWITCH_BASE + 0.8)
for left, right in zip(STRIPS, STRIPS[1:]):
    for cut in ("v1", "v2"):
        cut_array(cut, left + STRIP_FOOT + 0.5, SWITCH_BASE, right - 0.5, SWITCH_BASE + 1.0)


def vss_strip(x, top):
    box("m5", x, -4.0, x + STRIP_WIDTH, top)
    box("m5", x, -4.0, x + STRIP_FOOT, SWITCH_BASE + 7.0)
    stack("m1", "m5", x, SWITCH_BASE, x + STRIP_FOOT, SWITCH_BASE + 7.0)
    for y in SHIELD:
        stack("m3", "m5", x + 0.5, y - SHIELD_HALF, x + 1.5, y + SHIELD_HALF)


vss_strip(STRIPS[0], SWITCH_BASE + 7.0)
for b in range(3):
    box("m3", RING_LEFT, BAND_TRACK[b] - TRACK_HALF, RING_RIGHT, BAND_TRACK[b] + TRACK_HALF)
    label("m3", f"band{b}", RING_LEFT + 0.5, BAND_TRACK[b], RING_LEFT, BAND_TRACK[b] - 0.3,
          RING_LEFT + 1.0, BAND_TRACK[b] + 0.3)

# unit caps by column and row, with the switch bit of their bottom plate
CAP_PLAN = [(0, 0, 2), (1, 0, 2), (0, 1, 2), (1, 1, 2), (2, 0, 1), (2, 1, 1), (3, 0, 0), (3, 1, None)]
SWITCH_SIZES = {0: (12.0, 2), 1: (24.0, 4), 2: (48.0, 8)}
SWITCH_OFFSET = {0: 3 * CAP_PITCH + 1.0, 1: 2 * CAP_PITCH + 1.0, 2: 3.0}
ISLAND_X = 20.0

for k in range(3):
    gx = k * GROUP_PITCH

    for bit, (width, fingers) in SWITCH_SIZES.items():
        switch(gx + SWITCH_OFFSET[bit], width, fingers, bit)

    for column, row, bit in CAP_PLAN:
        width, length = (BAND_WIDTH, BAND_LENGTH) if bit is not None else (FIXED_WIDTH, FIXED_LENGTH)
        cx, cy = gx + column * CAP_PITCH, CAP_BASE + row * ROW_PITCH
        place("cmim", {"w": f"{width:g}u", "l": f"{length:g}u"}, cx, cy)

    # plates of bits 2 and 1 are merged on Metal5
    box("m5", gx - 0.6, CAP_BASE - 0.6, gx + CAP_PITCH + BAND_WIDTH + 0.6, CAP_BASE + ROW_PITCH + BAND_LENGTH + 0.6)
    box("m5", gx + 2 * CAP_PITCH - 0.6, CAP_BASE - 0.6, gx + 2 * CAP_PITCH + BAND_WIDTH + 0.6,
        CAP_BASE + ROW_PITCH + BAND_LENGTH + 0.6)

    # fixed cap, which grows upward, to vss by a Metal5 strip down the group's right edge
    fixed_top = CAP_BASE + ROW_PITCH + FIXED_LENGTH + 0.6
    strip_x = gx + STRIP_OFFSET
    box("m5", gx + 3 * CAP_PITCH + FIXED_WIDTH, CAP_BASE + ROW_PITCH - 0.6, strip_x + STRIP_WIDTH, fixed_top)
    vss_strip(strip_x, fixed_top)

    # top plates joined on TopMetal1, down to the node's track on Metal4
    for row in range(2):
        y = CAP_BASE + row * ROW_PITCH + 4.0
        box("tm1", gx + 0.43, y, gx + 3 * CAP_PITCH + 8.0, y + 3.0)
    ix = gx + ISLAND_X
    box("tm1", ix - 1.5, TAB_Y - 2.8, ix + 1.5, CAP_BASE + ROW_PITCH + 7.0)
    island_top = CAP_BASE - 0.9
    box("m5", ix - 1.2, TAB_Y - 2.6, ix + 1.2, island_top)
    cut_array("tv1", ix - 1.2, TAB_Y - 2.6, ix + 1.2, island_top)
    box("m4", ix - 1.2, TRACK[k], ix + 1.2, TAB_Y - 2.6)
    stack("m4", "m5", ix - 1.2, TAB_Y - 2.6, ix + 1.2, TAB_Y - 0.2)
    stack("m3", "m4", ix - 1.2, TRACK[k] - 0.4, ix + 1.2, TRACK[k] + 0.4)


# pass device beside the ring, in its own well on vdd

PASS_X = RING_RIGHT + 6.0
mpass = Device("pmos", 320.0, 0.13, 64, PASS_X, P_BOTTOM)
mpass.to_rail(range(1, 65, 2), VREG_BUS[0] + 0.1)
gate_y = gate_bar([mpass], P_BOTTOM - 0.48, P_BOTTOM - 0.18, x_right=mpass.right + 1.5)
label("m1", "gate", mpass.right + 1.0, gate_y, mpass.right + 0.5, gate_y - 0.13, mpass.right + 1.5, gate_y + 0.13)
sources = list(range(0, 65, 2))
mpass.pads(sources, mpass.middle())
box("m2", PASS_X - 1.2, mpass.middle() - 0.5, mpass.column(64) + 0.15, mpass.middle() + 0.5)
box("activ", PASS_X - 0.2, 5.4, mpass.right + 0.2, 6.0)
taps("n", PASS_X - 0.2, mpass.right + 0.2, 5.4, 6.0)
box("m1", PASS_X - 0.3, 5.3, mpass.right + 0.3, 6.1)
box("nwell", PASS_X - 0.6, 5.0, mpass.right + 0.6, 13.2)
box("m2", PASS_X - 1.2, 5.3, PASS_X - 0.6, mpass.middle())
stack("m1", "m2", PASS_X - 1.2, 5.3, PASS_X - 0.6, 6.1)
box("m1", PASS_X - 1.2, 5.3, PASS_X, 6.1)
label("m2", "vdd", PASS_X + 10.0, mpass.middle(), PASS_X + 9.5, mpass.middle() - 0.5, PASS_X + 10.5, mpass.middle() + 0.5)
box("m1", RING_RIGHT, VREG_BUS[0], mpass.right + 0.6, VREG_BUS[1])


# vss plane on Metal5 under the row, vreg strap on TopMetal1 over it

stack("m1", "m5", CHAIN_LEFT, VSS_BUS[0], RING_RIGHT, VSS_BUS[1])
box("m5", CHAIN_LEFT, -4.0, RING_RIGHT, VSS_BUS[1])
label("m1", "vss", CHAIN_LEFT + 0.5, 0.5, CHAIN_LEFT, VSS_BUS[0], CHAIN_LEFT + 1.0, VSS_BUS[1])
label("m1", "vreg", CHAIN_LEFT + 0.5, 13.9, CHAIN_LEFT, VREG_BUS[0], CHAIN_LEFT + 1.0, VREG_BUS[1])

VREG_STRAP = (10.0, 16.0)
vreg_islands = [(k * GROUP_PITCH + 4.0, k * GROUP_PITCH + 54.0) for k in range(3)]
vreg_islands.append((PASS_X, mpass.right))
for x1, x2 in vreg_islands:
    stack("m1", "m5", x1, VREG_BUS[0], x2, VREG_BUS[1])
    box("m5", x1, 11.0, x2, 15.4)
    cut_array("tv1", x1, 11.0, x2, 15.4)
box("tm1", CHAIN_LEFT, VREG_STRAP[0], mpass.right + 0.6, VREG_STRAP[1])


# decoupling: banks of nmos rows under the ring, a substrate tap above and below each bank

BAR_GAP = 0.8
TAP_GAP = 1.0
RAIL = 1.0
STRIPE_PITCH = 10.0
STRIPE_HALF = 1.0
DECAP_TOP = -5.0

decap_x = CHAIN_LEFT + 1.0
bank_height = DECAP_ROWS * DECAP_FINGER + (DECAP_ROWS - 1) * BAR_GAP
decap_bottom = DECAP_TOP - (DECAP_BANKS + 1) * RAIL - DECAP_BANKS * (bank_height + 2 * TAP_GAP)
decaps, bars, straps = [], [], []

for k in range(DECAP_BANKS + 1):
    rail = decap_bottom + k * (RAIL + bank_height + 2 * TAP_GAP)
    straps.append(rail + RAIL / 2)
    if k == DECAP_BANKS:
        break
    first = rail + RAIL + TAP_GAP
    bank = []
    for row in range(DECAP_ROWS):
        y = first + row * (DECAP_FINGER + BAR_GAP)
        bank.append(Device("nmos", DECAP_FINGER * DECAP_FINGERS, DECAP_LENGTH, DECAP_FINGERS, decap_x, y))
    decaps += bank
    bars += [device.y0 - BAR_GAP / 2 for device in bank] + [bank[-1].y1 + BAR_GAP / 2]

# substrate tap rails
decap_right = decaps[0].right
for y in straps:
    x1, x2 = decap_x - 0.5, decap_right + 0.5
    stack("m1", "m2", x1, y - RAIL / 2, x2, y + RAIL / 2)
    taps("p", x1 + 0.3, x2 - 0.3, y - RAIL / 2 + 0.2, y + RAIL / 2 - 0.2)

# gate bars on both ends of every finger, wide enough on Metal1 to take a Via1
for y in bars:
    gate_bar(decaps[:1], y - 0.22, y + 0.22)
    box("m1", decaps[0].gate(0) - 0.1, y - 0.2, decaps[0].gate(DECAP_FINGERS - 1) + DECAP_LENGTH + 0.1, y + 0.2)

# source and drain straps
for device in decaps:
    device.strap(range(DECAP_FINGERS + 1), device.middle())
    box("m2", device.column(0) - 0.15, device.middle() - 0.4, device.column(DECAP_FINGERS) + 0.15,
        device.middle() + 0.4)
    straps.append(device.middle())

# vreg and vss stripes across the bars and straps, vreg up to the TopMetal1 strap, vss into the Metal5 plane
stripes = int((decap_right - decap_x) // STRIPE_PITCH)
for i in range(stripes):
    vreg_x = decap_x + (i + 0.25) * STRIPE_PITCH
    vss_x = vreg_x + STRIPE_PITCH / 2
    for y in bars:
        stack("m1", "m3", vreg_x - STRIPE_HALF, y - 0.2, vreg_x + STRIPE_HALF, y + 0.2)
    stack("m3", "tm1", vreg_x - STRIPE_HALF, min(bars) - 0.2, vreg_x + STRIPE_HALF, max(bars) + 0.2)
    box("tm1", vreg_x - 3.0, min(bars) - 0.2, vreg_x + 3.0, VREG_STRAP[1])
    for y in straps:
        stack("m2", "m4", vss_x - STRIPE_HALF, y - 0.4, vss_x + STRIPE_HALF, y + 0.4)
    stack("m4", "m5", vss_x - STRIPE_HALF, min(straps) - 0.4, vss_x + STRIPE_HALF, -3.5)

write(OUTPUT)

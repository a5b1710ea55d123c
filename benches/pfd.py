"""Linearity of the phase detector alone: up's less dn's high time against the offset of fb, stepped each reference cycle."""
import argparse
import sys
from time import monotonic

import numpy as np

from clorail import edges, looptop, spice

PERIOD = 20e-9
EDGE = 100e-12
FIRST = 10e-9
RELEASE = FIRST - 5e-9
STEP = 10e-12

# the first cycle after the release is at zero offset and is not judged
OFFSETS_PS = (0, 0, 5, -5, 10, -10, 20, -20, 50, -50, 100, -100, 150, -150, 200, -200)
JUDGED = (5e-12, 200e-12)
# the offset at the detector's pins follows the one meant to within the buffers' skew
SKEW = 20e-12
STOP = FIRST + len(OFFSETS_PS) * PERIOD
WINDOW = (-0.25 * PERIOD, 0.25 * PERIOD)

# the pump's switch inputs: each pump input passes a transmission gate (hold off) to a steering switch's gate
# and a pull device that is off, as in clorail_cp
LOADS = """.subckt pump_pmos_input in vdd vss out
xmn gate vdd in vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmp gate vss in vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmpull gate vdd vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xms out gate vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
.ends
.subckt pump_nmos_input in vdd vss out
xmn gate vdd in vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmp gate vss in vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmpull gate vss vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xms out gate vss vss sg13_lv_nmos w=2u l=0.13u ng=1
.ends"""
VC = 0.65


def clock_pwl(offsets, vdd):
    """A clock whose rising edge of cycle k comes offsets[k] after FIRST + k PERIOD, high for half a period."""
    points = [(0.0, 0.0)]
    for index, offset in enumerate(offsets):
        rise = FIRST + index * PERIOD + offset
        fall = rise + PERIOD / 2
        points += [(rise, 0.0), (rise + EDGE, vdd), (fall, vdd), (fall + EDGE, 0.0)]
    points.append((STOP, 0.0))
    return "pwl(" + " ".join(f"{t:.12g} {v:.6g}" for t, v in points) + ")"


def pfd_deck(setting):
    vdd = setting.vdd
    offsets = [offset * 1e-12 for offset in OFFSETS_PS]
    return f"""pfd: up less dn over offsets of fb against ref, one a reference cycle
{setting.includes()}
{LOADS}
vsup vdd_src 0 {vdd}
rsup vdd_src vdd 0.5

* ref and fb through kit buffers from a 50 ohm source with 100 ps edges
vref ref_src 0 {clock_pwl([0.0] * len(offsets), vdd)}
rref ref_src ref_in 50
xrefbuf ref ref_in vdd 0 sg13g2_buf_2
vfb fb_src 0 {clock_pwl(offsets, vdd)}
rfb fb_src fb_in 50
xfbbuf fb fb_in vdd 0 sg13g2_buf_2

{looptop.pfd_reset_source(setting, RELEASE)}
xpfd vdd 0 ref fb pfd_rst up upb dn dnb clorail_pfd

* up and dn loaded as the pump loads them, its output and dump at the lock voltage
vout out 0 {VC}
xloadup up vdd 0 out pump_pmos_input
xloadupb upb vdd 0 out pump_pmos_input
xloaddn dn vdd 0 out pump_nmos_input
xloaddnb dnb vdd 0 out pump_nmos_input

.option method=trap
.save v(ref) v(fb) v(up) v(dn)
.control
tran {STEP:g} {STOP:g}
wrdata pfd.txt v(ref) v(fb) v(up) v(dn)
.endc
.end
"""


def rise(time, wave, level, start, stop):
    """The one rising edge of wave between start and stop."""
    rises = edges.crossings(time, wave, level)
    rises = rises[(rises > start) & (rises < stop)]
    if rises.size != 1:
        raise edges.MeasurementError(f"{rises.size} rising edges from {start * 1e9:.3f} to {stop * 1e9:.3f} ns, one expected")
    return float(rises[0])


def pulse(time, wave, level, start, stop):
    """Rise and fall of the one pulse of wave that rises between start and stop."""
    rises = edges.crossings(time, wave, level)
    falls = edges.crossings(time, wave, level, rising=False)
    rises = rises[(rises > start) & (rises < stop)]
    if rises.size != 1:
        raise edges.MeasurementError(f"{rises.size} rising edges from {start * 1e9:.3f} to {stop * 1e9:.3f} ns, one expected")
    after = falls[falls > rises[0]]
    if after.size == 0 or after[0] > stop:
        raise edges.MeasurementError(f"the pulse rising at {rises[0] * 1e9:.3f} ns does not fall by {stop * 1e9:.3f} ns")
    return float(rises[0]), float(after[0])


def cycles(time, ref, fb, up, dn, level, offsets):
    """Offset of fb against ref at the detector's pins and up's less dn's high time, each in s, for each cycle."""
    found = []
    for index, meant in enumerate(offsets):
        centre = FIRST + index * PERIOD
        start, stop = centre + WINDOW[0], centre + WINDOW[1]
        ref_rise = rise(time, ref, level, start, stop)
        fb_rise = rise(time, fb, level, start, stop)
        offset = fb_rise - ref_rise
        if abs(offset - meant) > SKEW:
            raise edges.MeasurementError(f"cycle {index}: fb {offset * 1e12:.1f} ps after ref, {meant * 1e12:.0f} ps meant")
        up_rise, up_fall = pulse(time, up, level, start, stop)
        dn_rise, dn_fall = pulse(time, dn, level, start, stop)
        found.append((offset, (up_fall - up_rise) - (dn_fall - dn_rise), up_fall - up_rise, dn_fall - dn_rise))
    return found


def linearity(offsets, measured):
    """Largest deviation of up less dn from the offset plus up less dn at zero offset, in s, and that zero's value.

    offsets are the offsets meant, measured the (offset at the pins, up less dn) of each cycle. The deviation
    is read against the pins' own offset; the cycles at zero offset set the zero, and those judged lie
    between 5 and 200 ps either way."""
    if len(offsets) != len(measured) or not measured:
        raise edges.MeasurementError(f"{len(measured)} cycles measured for {len(offsets)} offsets")
    error = []
    for meant, (offset, difference) in zip(offsets, measured):
        offset = edges._number(offset, "offset")
        difference = edges._number(difference, "up less dn")
        error.append((edges._number(meant, "offset meant"), difference - offset))
    zero = [value for meant, value in error if meant == 0]
    judged = [(meant, value) for meant, value in error if JUDGED[0] - 1e-15 <= abs(meant) <= JUDGED[1] + 1e-15]
    if not zero:
        raise edges.MeasurementError("no cycle at zero offset")
    if not any(meant > 0 for meant, _ in judged) or not any(meant < 0 for meant, _ in judged):
        raise edges.MeasurementError("offsets of both signs are needed")
    at_zero = float(np.mean(zero))
    worst = max(judged, key=lambda item: abs(item[1] - at_zero))
    return abs(worst[1] - at_zero), worst[0], at_zero


def main():
    began = monotonic()
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", help="run outside signoff at this corner")
    args = parser.parse_args()
    setting = spice.Setting(args.corner, spice.ROOT / "build" / "runs" / f"pfd-{args.corner}" if args.corner else None)
    drawn = "clorail_pfd" in setting.extracted()
    print(f"pfd bench at {setting.corner}: the phase detector {'as extracted' if drawn else 'from its schematic'}")

    spice.run(pfd_deck(setting), setting.folder, "pfd")
    time, (ref, fb, up, dn) = edges.read_waves(setting.folder / "pfd.txt", 4)
    offsets = [offset * 1e-12 for offset in OFFSETS_PS]
    found = cycles(time, ref, fb, up, dn, setting.vdd / 2, offsets)

    # the first cycle only leaves the release behind
    judged = found[1:]
    for meant, (offset, difference, up_width, dn_width) in zip(OFFSETS_PS[1:], judged):
        name = f"{'m' if meant < 0 else ''}{abs(meant)}ps"
        print(f"offset_{name}_ps = {offset * 1e12:.3f}")
        print(f"up_less_dn_{name}_ps = {difference * 1e12:.3f}")
        print(f"deviation_{name}_ps = {(difference - offset) * 1e12:.3f}")
    reset = [min(up_width, dn_width) for _, _, up_width, dn_width in judged]
    print(f"reset_pulse_ps = {np.mean(reset) * 1e12:.1f}")

    worst, at, zero = linearity(offsets[1:], [(offset, difference) for offset, difference, *_ in judged])
    print(f"zero_offset_ps = {zero * 1e12:.3f}")
    print(f"worst_offset_ps = {at * 1e12:.0f}")
    print(f"linearity_ps = {worst * 1e12:.3f}")
    print(f"bench_s = {monotonic() - began:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

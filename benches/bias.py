"""Start-up time of clorail_bias alone, from en's rise and from the end of a supply ramp with en high."""
import argparse
import sys
from time import monotonic

import numpy as np

from clorail import edges, spice

OUTPUTS = ("ib_cp", "ib_reg", "ib_buf")
TOLERANCE = 0.05
EDGE = 100e-12
STEP = 2e-9

# en held low by the logic, then raised through a kit buffer with the supply steady
EN_RISE = 0.5e-6
EN_STOP = 4.5e-6

# the supply's ramp with en high, then its steady end
RAMP = 10e-6
RAMP_STOP = 14e-6

# the final current is the mean of the run's last stretch, which must itself be flat
FINAL = 0.5e-6
FLAT = 0.005

# each output is sized for 10 uA; outside these bounds it did not start, or runs away
CURRENT_BOUNDS = (5e-6, 30e-6)

# each output's user: its input diode, then the gates that the diode mirrors into, each as drawn in
# clorail_cp, clorail_regamp and clorail_lvlbuf
USERS = {
    "ib_cp": [("2u", "1u", 1), ("8u", "1u", 4), ("2u", "1u", 1)],
    "ib_reg": [("6u", "1u", 3), ("240u", "1u", 48), ("12u", "1u", 3), ("12u", "1u", 3)],
    "ib_buf": [("2u", "1u", 1)],
}


def loads():
    """Each output through an ammeter into its user's diode, the mirrored gates beside it with their drains on vdd."""
    lines = []
    for output, devices in USERS.items():
        lines.append(f"vm_{output} {output} {output}_load 0")
        for index, (width, length, fingers) in enumerate(devices):
            drain = f"{output}_load" if index == 0 else "vdd"
            lines.append(f"xm_{output}_{index} {drain} {output}_load 0 0 sg13_lv_nmos "
                         f"w={width} l={length} ng={fingers} m=1")
    return "\n".join(lines)


def probes(name):
    currents = " ".join(f"i(vm_{output})" for output in OUTPUTS)
    return f"wrdata {name}.txt {currents}"


def en_deck(setting):
    vdd = setting.vdd
    return f"""bias_en: clorail_bias from en's rise with the supply steady
{setting.includes()}
vsup vdd_src 0 {vdd}
rsup vdd_src vdd 0.5
ven en_in 0 pwl(0 0 {EN_RISE:.6g} 0 {EN_RISE + EDGE:.6g} {vdd})
xen en en_in vdd 0 sg13g2_buf_1

xbias vdd 0 en ib_cp ib_reg ib_buf clorail_bias
{loads()}

.option method=gear
.control
tran {STEP:g} {EN_STOP:g} 0 {STEP:g}
{probes("bias_en")}
.endc
.end
"""


def ramp_deck(setting):
    vdd = setting.vdd
    return f"""bias_ramp: clorail_bias from a supply ramp with en high
{setting.includes()}
vsup vdd_src 0 pwl(0 0 {RAMP:.6g} {vdd})
rsup vdd_src vdd 0.5
xtiehi en vdd 0 sg13g2_tiehi

xbias vdd 0 en ib_cp ib_reg ib_buf clorail_bias
{loads()}

.option method=gear
.control
tran {STEP:g} {RAMP_STOP:g} 0 {STEP:g}
{probes("bias_ramp")}
.endc
.end
"""


def final_current(time, current, name="current"):
    """Mean of the run's last stretch; it must be flat and inside the bounds of a started bias."""
    time, current = edges._waveform(time, current, name)
    if time[-1] - time[0] < 2 * FINAL:
        raise edges.MeasurementError(f"{name}: the run is shorter than twice its final stretch")
    last = time >= time[-1] - FINAL
    final = float(np.mean(current[last]))
    if not CURRENT_BOUNDS[0] <= final <= CURRENT_BOUNDS[1]:
        raise edges.MeasurementError(f"{name}: final current {final * 1e6:.4g} uA is outside "
                                     f"{CURRENT_BOUNDS[0] * 1e6:g} to {CURRENT_BOUNDS[1] * 1e6:g} uA")
    spread = float(np.max(np.abs(current[last] - final)))
    if spread > FLAT * final:
        raise edges.MeasurementError(f"{name}: still moving by {spread / final:.2%} at the end of the run")
    return final


def settle_time(time, current, start, name="current"):
    """Time from start until current last enters the band of TOLERANCE about its final value, and that value.

    A current that is inside the band from start on gives 0."""
    time, current = edges._waveform(time, current, name)
    start = edges._number(start, "start")
    if not time[0] <= start < time[-1] - 2 * FINAL:
        raise edges.MeasurementError(f"{name}: start {start:.4g} s is not inside the run")
    final = final_current(time, current, name)
    outside = np.nonzero(np.abs(current - final) > TOLERANCE * final)[0]
    if outside.size == 0 or time[outside[-1]] < start:
        return 0.0, final
    last = outside[-1]
    if last + 1 >= time.size:
        raise edges.MeasurementError(f"{name}: outside the band at the end of the run")
    # the crossing of the band's edge between the last sample outside and the next one inside
    edge = final * (1 + TOLERANCE * np.sign(current[last] - final))
    t0, t1, i0, i1 = time[last], time[last + 1], current[last], current[last + 1]
    crossing = t0 + (edge - i0) * (t1 - t0) / (i1 - i0)
    return max(0.0, float(crossing) - start), final


def slowest(times):
    """The longest of a map of name to settling time, and its name."""
    if not times:
        raise edges.MeasurementError("no start time")
    worst = None
    for name, value in times.items():
        value = edges._number(value, f"start time of {name}")
        if value < 0:
            raise edges.MeasurementError(f"start time of {name} is negative")
        if worst is None or value > worst[0]:
            worst = (value, name)
    return worst


def read_start(folder, name, start):
    time, waves = edges.read_waves(folder / f"{name}.txt", len(OUTPUTS))
    results = {}
    for output, wave in zip(OUTPUTS, waves):
        results[output] = settle_time(time, wave, start, f"{name} {output}")
    return results


def main():
    began = monotonic()
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", help="run outside signoff at this corner")
    args = parser.parse_args()
    setting = spice.Setting(args.corner, spice.ROOT / "build" / "runs" / f"bias-{args.corner}" if args.corner else None)
    drawn = "clorail_bias" in setting.extracted()
    print(f"bias bench at {setting.corner}, {setting.vdd:g} V, {setting.temp:g} C: "
          f"the bias {'as extracted' if drawn else 'from its schematic'}")

    times = {}
    for name, deck, start in (("bias_en", en_deck, EN_RISE + EDGE / 2), ("bias_ramp", ramp_deck, RAMP)):
        spice.run(deck(setting), setting.folder, name)
        for output, (seconds, final) in read_start(setting.folder, name, start).items():
            tag = f"{name.removeprefix('bias_')}_{output}"
            print(f"{tag}_ua = {final * 1e6:.4f}")
            print(f"{tag}_start_us = {seconds * 1e6:.4f}")
            times[tag] = seconds

    worst, where = slowest(times)
    print(f"note: slowest start is {where}")
    print(f"start_us = {worst * 1e6:.4f}")
    print(f"bench_s = {monotonic() - began:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

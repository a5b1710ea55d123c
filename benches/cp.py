"""Net charge of simultaneous up and down pulses of the pump alone, over the control window at trim code 8."""
import argparse
import sys
from time import monotonic

import numpy as np

from clorail import edges, ring, spice

CODE = 8
VC = (0.55, 0.60, 0.65, 0.70, 0.75)
PULSE = 0.5e-9
EDGE = 100e-12
STEP = 10e-12

# clorail_bias gives 10 uA nominal on ib_cp, with 2.7 MOhm of output resistance from a DC sweep of
# its schematic output over 0.4 to 0.6 V at typ
IB_CP = 10e-6
IB_OHM = 2.7e6

# one run a vc: the pair, then up held on alone, then dn held on alone
PAIR = 5e-9
QUIET = (2e-9, 4e-9)
WINDOW = (4e-9, 20e-9)
UP_HELD = (25e-9, 45e-9)
DN_HELD = (50e-9, 70e-9)
READ = 5e-9
STOP = 72e-9


def held_read(held):
    return (held[1] - READ - 1e-9, held[1] - 1e-9)


def driver_pwl(pulses, rests_high, vdd):
    """PWL of a driver input that leaves its resting level for each (start, stop) of pulses, with EDGE ramps."""
    rest, active = (vdd, 0.0) if rests_high else (0.0, vdd)
    points = [(0.0, rest)]
    for start, stop in pulses:
        points += [(start, rest), (start + EDGE, active), (stop, active), (stop + EDGE, rest)]
    points.append((STOP, rest))
    return "pwl(" + " ".join(f"{t:.12g} {v:.6g}" for t, v in points) + ")"


def cp_deck(setting, levels):
    vdd = setting.vdd
    up_pulses = [(PAIR, PAIR + PULSE), UP_HELD]
    dn_pulses = [(PAIR, PAIR + PULSE), DN_HELD]
    # each input is inverted by its kit driver, so up and dn come from inputs that rest high
    drivers = {"up": (up_pulses, True), "upb": (up_pulses, False), "dn": (dn_pulses, True), "dnb": (dn_pulses, False)}
    drive = "\n".join(f"v{name}_in {name}_in 0 {driver_pwl(pulses, high, vdd)}\n"
                      f"xdrive_{name} {name} {name}_in vdd 0 sg13g2_inv_1"
                      for name, (pulses, high) in drivers.items())
    trims = " ".join("tie_hi" if bit else "tie_lo" for bit in ring.bits(CODE, 4))
    runs = []
    for index, vc in enumerate(levels):
        runs += [f"alter vout dc={vc}", f"tran {STEP:g} {STOP:g} 0 {STEP:g}", f"wrdata cp_{index}.txt i(vout)"]
    return f"""cp: simultaneous up and down pulses of the pump alone
{setting.includes()}
vsup vdd_src 0 {vdd}
rsup vdd_src vdd 0.5
xtiehi tie_hi vdd 0 sg13g2_tiehi
xtielo tie_lo vdd 0 sg13g2_tielo

* up, upb, dn and dnb from kit inverters, as the phase detector's last stages drive them
{drive}

iib vdd ib {IB_CP:g}
rib vdd ib {IB_OHM:g}
xcp vdd 0 up upb dn dnb tie_lo {trims} ib out clorail_cp
vout out 0 {levels[0]}

* a 1e15 ohm shunt on every node; the first newton step can otherwise meet a singular matrix at
* an rppd inner node
.option rshunt=1e15 method=trap
.control
{chr(10).join(runs)}
.endc
.end
"""


def integral(time, current, start, stop):
    """Charge of current over start to stop, trapezoidal, with both ends interpolated."""
    time, current = edges._waveform(time, current, "current")
    if not np.all(np.isfinite(current)):
        raise edges.MeasurementError("current: a sample is not finite")
    if not time[0] <= start < stop <= time[-1]:
        raise edges.MeasurementError(f"interval {start:.4g} to {stop:.4g} s outside the run, {time[0]:.4g} to {time[-1]:.4g} s")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    i = np.concatenate(([np.interp(start, time, current)], current[inside], [np.interp(stop, time, current)]))
    return float(np.sum(0.5 * (i[1:] + i[:-1]) * np.diff(t)))


def mean_current(time, current, start, stop):
    return integral(time, current, start, stop) / (stop - start)


def pair_charge(time, current):
    """Net charge of the pair as a signed share of one pulse's charge, in %, and Icp with up and down alone.

    current is the current into out, positive for up. The quiescent current before the pair is taken
    off the whole window."""
    quiet = mean_current(time, current, *QUIET)
    net = integral(time, current, *WINDOW) - quiet * (WINDOW[1] - WINDOW[0])
    up = mean_current(time, current, *held_read(UP_HELD))
    dn = -mean_current(time, current, *held_read(DN_HELD))
    if up <= 0 or dn <= 0:
        raise edges.MeasurementError(f"up {up:.4g} A and dn {dn:.4g} A held: a side is dead or reversed")
    icp = 0.5 * (up + dn)
    return 100 * net / (icp * PULSE), icp, up, dn


def worst_share(shares):
    """The largest share in magnitude and the vc where it falls, from a map of vc to signed share."""
    if not shares:
        raise edges.MeasurementError("no vc run")
    worst = None
    for vc, share in shares.items():
        share = edges._number(share, f"share at {vc} V")
        if worst is None or abs(share) > worst[0]:
            worst = (abs(share), vc)
    return worst


def main():
    began = monotonic()
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", help="run outside signoff at this corner")
    args = parser.parse_args()
    setting = spice.Setting(args.corner, spice.ROOT / "build" / "runs" / f"cp-{args.corner}" if args.corner else None)
    drawn = "clorail_cp" in setting.extracted()
    print(f"cp bench at {setting.corner}: the pump {'as extracted' if drawn else 'from its schematic'}")

    spice.run(cp_deck(setting, VC), setting.folder, "cp")
    shares = {}
    for index, vc in enumerate(VC):
        time, (current,) = edges.read_waves(setting.folder / f"cp_{index}.txt", 1)
        shares[vc], icp, up, dn = pair_charge(time, current)
        millivolts = round(vc * 1000)
        print(f"pair_charge_{millivolts}mv_pct = {shares[vc]:.3f}")
        print(f"icp_{millivolts}mv_ua = {icp * 1e6:.4f}")
        if millivolts == 650:
            print(f"icp_ua = {icp * 1e6:.4f}")
            print(f"icp_up_ua = {up * 1e6:.4f}")
            print(f"icp_dn_ua = {dn * 1e6:.4f}")

    worst, vc = worst_share(shares)
    print(f"pair_worst_vc = {vc:.3f}")
    print(f"pair_charge_pct = {worst:.3f}")
    print(f"bench_s = {monotonic() - began:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

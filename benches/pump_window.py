"""Up and down currents of the pump over the control window at every code that calibration uses."""
import argparse
import sys
from time import monotonic

import numpy as np

from benches import pump
from clorail import edges, ring, spice

CODES = range(1, 13)
WINDOW = (0.55, 0.75)
STEP = 0.005

# inputs of the phase detector's last-stage inverters for each side held on
HELD = {
    "up": {"up": 0, "upb": 1, "dn": 1, "dnb": 0},
    "dn": {"up": 1, "upb": 0, "dn": 0, "dnb": 1},
}


def window_deck(setting, codes, window=WINDOW, step=STEP):
    """The pump on its real bias, its output swept over the window with up or dn held on at each code."""
    vdd = setting.vdd
    drivers = "\n".join(f"v{name}_in {name}_in 0 0\nxdrive_{name} {name} {name}_in vdd 0 sg13g2_inv_1"
                        for name in ("up", "upb", "dn", "dnb"))
    trims = "\n".join(f"vtrim{index} trim{index}_src 0 0\nrtrim{index} trim{index}_src trim{index} 1k"
                      for index in range(4))
    runs = []
    for code in codes:
        runs += [f"alter vtrim{index} dc={bit * vdd}" for index, bit in enumerate(ring.bits(code, 4))]
        for side, levels in HELD.items():
            runs += [f"alter v{name}_in dc={level * vdd}" for name, level in levels.items()]
            runs += [f"dc vout {window[0]} {window[1] + step / 2:.6g} {step}", f"wrdata {side}_{code}.txt i(vout)"]
    return f"""pump_window: pump output swept over the window with up or dn held on
{setting.includes()}
vsup vdd_src 0 {vdd}
rsup vdd_src vdd 0.5
xtiehi tie_hi vdd 0 sg13g2_tiehi
xtielo tie_lo vdd 0 sg13g2_tielo

* up, upb, dn and dnb from the kit inverters that drive them in the phase detector
{drivers}
{trims}
xbias vdd 0 tie_hi ib_cp ib_reg ib_buf clorail_bias
{pump.BIAS_LOADS}
xcp vdd 0 up upb dn dnb tie_lo trim0 trim1 trim2 trim3 ib_cp out clorail_cp
vout out 0 {window[0]}

* a 1e15 ohm shunt on every node; the first newton step can otherwise meet a singular matrix at
* an rppd inner node
.option rshunt=1e15
.control
{chr(10).join(runs)}
.endc
.end
"""


def read_side(path, side):
    """Output voltage and the held side's current, positive, from one sweep."""
    vout, (current,) = edges.read_waves(path, 1)
    return vout, current if side == "up" else -current


def window_mismatch(sweeps, window=WINDOW):
    """Worst mismatch over the window, in %, and the code and vc where it falls.

    sweeps maps each code to (vc, up, dn), the up and down currents on one grid of output voltages."""
    if not sweeps:
        raise edges.MeasurementError("no code swept")
    worst = None
    for code, (vc, up, dn) in sweeps.items():
        vc, up = edges._waveform(vc, up, f"code {code}: up current")
        _, dn = edges._waveform(vc, dn, f"code {code}: down current")
        if vc[0] > window[0] + 1e-6 or vc[-1] < window[1] - 1e-6:
            raise edges.MeasurementError(f"code {code}: sweep covers {vc[0]:.3f} to {vc[-1]:.3f} V, not the window")
        if np.any(up <= 0) or np.any(dn <= 0):
            raise edges.MeasurementError(f"code {code}: a current is dead or reversed")
        mismatch = 200 * np.abs(up - dn) / (up + dn)
        index = int(np.argmax(mismatch))
        if worst is None or mismatch[index] > worst[0]:
            worst = (float(mismatch[index]), code, float(vc[index]))
    return worst


def main():
    began = monotonic()
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", help="run outside signoff at this corner")
    args = parser.parse_args()
    setting = spice.Setting(args.corner, spice.ROOT / "build" / "runs" / f"pump_window-{args.corner}" if args.corner else None)
    print(f"pump window bench at {setting.corner}: {setting.source()}")

    spice.run(window_deck(setting, CODES), setting.folder, "window")
    sweeps = {}
    for code in CODES:
        vc, up = read_side(setting.folder / f"up_{code}.txt", "up")
        vc_dn, dn = read_side(setting.folder / f"dn_{code}.txt", "dn")
        if vc_dn.shape != vc.shape or not np.allclose(vc_dn, vc):
            raise edges.MeasurementError(f"code {code}: up and down sweeps on different grids")
        sweeps[code] = (vc, up, dn)
        middle = int(np.argmin(np.abs(vc - 0.5 * sum(WINDOW))))
        print(f"icp_code{code}_ua = {0.5e6 * (up[middle] + dn[middle]):.4f}")
        print(f"mismatch_code{code}_pct = {window_mismatch({code: sweeps[code]})[0]:.3f}")

    worst, code, vc = window_mismatch(sweeps)
    print(f"window_worst_code = {code}")
    print(f"window_worst_vc = {vc:.3f}")
    print(f"window_mismatch_pct = {worst:.3f}")
    print(f"bench_s = {monotonic() - began:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

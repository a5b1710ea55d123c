"""Supply pushing of the regulated ring at 600 MHz, from DC to 4 MHz, read from edge times."""
import argparse
import os
import sys
from time import monotonic

import numpy as np

from clorail import edges, ring, spice

TARGET = 600e6
# the pushing rises with the tone at every corner (1, 2 and 4 MHz were run at first, with 1 MHz
# lowest everywhere); 1 MHz took a third of the bench, so DC, 2 and 4 MHz span the band
TONES_MHZ = (2.0, 4.0)
TONE_V = 0.01
DC_STEP = 0.02
DC_CYCLES = 200
SETTLE = 100e-9
TONE_PERIODS = 2
TOLERANCE = 0.02


def check_frequency(f_hz, target=TARGET, tolerance=TOLERANCE):
    if not abs(f_hz - target) <= tolerance * target:
        raise edges.MeasurementError(
            f"ring at {f_hz / 1e6:.1f} MHz, more than {100 * tolerance:.0f}% from {target / 1e6:.0f} MHz")


def tone_run(setting, mode, band, vc, supply, stop, name):
    deck = f"""{name}: ring under a supply tone
{ring.filter_ring_bench(setting, ff_en=int(mode == "cancel"), supply=supply, band=band, vc=vc)}
.option method=trap reltol=1e-4
.save v(clk_pll) v(vdd)
.control
tran 20p {stop:.6g} 0 20p
wrdata {name}.txt v(clk_pll) v(vdd)
.endc
.end
"""
    spice.run(deck, setting.folder, name)
    time, (clock, vdd) = edges.read_waves(setting.folder / f"{name}.txt", 2)
    keep = time >= SETTLE
    return time[keep], clock[keep], vdd[keep]


def main():
    began = monotonic()
    parser = argparse.ArgumentParser()
    parser.add_argument("mode", choices=("cancel", "fallback"))
    parser.add_argument("--corner", help="run outside signoff at this corner")
    args = parser.parse_args()
    tag = f"psr_{args.mode}-{args.corner}"
    setting = spice.Setting(args.corner, spice.ROOT / "build" / "runs" / tag if args.corner else None)
    tones = [float(value) for value in os.environ.get("CLORAIL_TONES", "").split()] or TONES_MHZ
    ff_en = int(args.mode == "cancel")
    level = setting.vdd / 2

    # the band and vc of the corner's table, checked by the frequency the DC runs give
    band, vc = ring.operating_point(setting.corner)

    # DC pushing from two supplies
    frequencies = []
    for sign, name in ((-1, "dc_low"), (1, "dc_high")):
        supply = setting.vdd + sign * DC_STEP
        time, clock, vdd = tone_run(setting, args.mode, band, vc, f"{supply}", SETTLE + DC_CYCLES / TARGET, name)
        frequencies.append((ring.average(time, vdd), edges.mean_frequency(edges.crossings(time, clock, level))))
    (v_low, f_low), (v_high, f_high) = frequencies
    dc = edges.dc_pushing(f_low, f_high, v_low, v_high)
    f0 = 0.5 * (f_low + f_high)
    print(f"band = {band}")
    print(f"vc = {vc:.4f}")
    print(f"f0_mhz = {f0 / 1e6:.2f}")
    check_frequency(f0)
    print(f"dc_mhz_per_v = {dc / 1e6:.2f}")

    # tones
    worst = abs(dc)
    tone_table = []
    for tone in tones:
        tone_hz = tone * 1e6
        name = f"tone_{tone * 1e3:.0f}k"
        supply = f"dc {setting.vdd} sin({setting.vdd} {TONE_V} {tone_hz:.6g})"
        stop = SETTLE + TONE_PERIODS / tone_hz + 2 / TARGET
        time, clock, vdd = tone_run(setting, args.mode, band, vc, supply, stop, name)
        response = edges.tone_response(edges.crossings(time, clock, level), tone_hz, time, vdd)
        worst = max(worst, response["pushing_hz_per_v"])
        tone_table.append((tone_hz, response["phase_cycles_per_v"], response["pushing_hz_per_v"]))
        label = f"{tone * 1e3:.0f}k"
        print(f"push_{label}_mhz_per_v = {response['pushing_hz_per_v'] / 1e6:.2f}")
        print(f"push_{label}_phase_deg = {response['phase_deg']:.1f}")
        print(f"phase_{label}_cycles_per_v = {response['phase_cycles_per_v']:.5g}")

    if len(tone_table) >= 2:
        freqs, phases, pushes = np.array(tone_table).T
        phase_slope = np.polyfit(np.log10(freqs), 20 * np.log10(phases), 1)[0]
        push_slope = np.polyfit(np.log10(freqs), 20 * np.log10(pushes), 1)[0]
        print(f"phase_rolloff_db_per_dec = {phase_slope:.1f}")
        # a free-running ring integrates frequency into phase: -20 dB/decade beyond the pushing's own slope
        print(f"integration_db_per_dec = {phase_slope - push_slope:.1f}")
    print(f"pushing_mhz_per_v = {worst / 1e6:.2f}")
    print(f"bench_s = {monotonic() - began:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

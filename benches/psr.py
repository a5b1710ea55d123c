"""Supply pushing of the regulated ring at 600 MHz, from DC to 4 MHz, read from edge times."""
import argparse
import math
import os
import sys
from time import monotonic

import numpy as np

from clorail import edges, ring, spice

TARGET = 600e6
# the pushing rises with the tone at every corner (1, 2 and 4 MHz were run at first, with 1 MHz
# lowest everywhere, then 2 and 4 MHz in runs of their own). The tones now share one run: 3 and
# 4 MHz fill a 1 us window with whole periods of both, and no harmonic of either nor any of their
# second- and third-order products (1, 2, 5, 7 MHz) falls on the other
TONES_MHZ = (3.0, 4.0)
TONE_V = 0.01
DC_STEP = 0.02
# each DC run is read over 60 cycles from SETTLE. The ring still creeps there by up to 0.02%, so
# sliding a 100-cycle window by 5 to 10 ns moves the DC figure by up to 0.33 MHz/V, more than the
# 60-cycle window does (0.22 at most, CI run of f534ade at the three corners)
DC_CYCLES = 60
# with the divider and the mux on clk_pll the ring dips while the mux takes clk_pll, and is within
# 0.03% of its frequency from 120 ns (slow_cold, extracted blocks). The tones start at zero phase at
# SETTLE and are read from TONE_LEAD after it
SETTLE = 150e-9
TONE_LEAD = 50e-9
TONE_PERIODS = 2
TOLERANCE = 0.02


def check_frequency(f_hz, target=TARGET, tolerance=TOLERANCE):
    if not abs(f_hz - target) <= tolerance * target:
        raise edges.MeasurementError(
            f"ring at {f_hz / 1e6:.1f} MHz, more than {100 * tolerance:.0f}% from {target / 1e6:.0f} MHz")


def tone_window(tones_hz, periods=TONE_PERIODS):
    """Shortest window that holds whole periods of every tone and at least periods of the lowest."""
    common_hz = math.gcd(*(round(tone / 1e3) for tone in tones_hz)) * 1e3
    if any(abs(tone / common_hz - round(tone / common_hz)) > 1e-9 for tone in tones_hz):
        raise ValueError(f"tones {tones_hz} are not whole multiples of 1 kHz")
    return math.ceil(periods * common_hz / min(tones_hz) - 1e-9) / common_hz


def tone_run(setting, mode, band, vc, supply, stop, name, tones_hz=(), tone_start=0.0, start=SETTLE,
             next_stages=True):
    """clk_pll and the supply from start to stop of one run of filter_ring_bench."""
    deck = f"""{name}: ring under a supply tone
{ring.filter_ring_bench(setting, ff_en=int(mode == "cancel"), supply=supply, band=band, vc=vc,
                        tones_hz=tones_hz, tone_v=TONE_V, tone_start=tone_start, next_stages=next_stages)}
{ring.RING_OPTIONS}
.save v(clk_pll) v(vdd)
.control
tran 20p {stop:.6g} 0 {ring.RING_STEP}
wrdata {name}.txt v(clk_pll) v(vdd)
.endc
.end
"""
    spice.run(deck, setting.folder, name)
    time, (clock, vdd) = edges.read_waves(setting.folder / f"{name}.txt", 2)
    keep = time >= start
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

    # tones, all in one run
    tones_hz = [tone * 1e6 for tone in tones]
    read_from = SETTLE + TONE_LEAD
    stop = read_from + tone_window(tones_hz) + 2 / TARGET
    time, clock, vdd = tone_run(setting, args.mode, band, vc, f"{setting.vdd}", stop, "tones", tones_hz,
                                tone_start=SETTLE, start=read_from)
    rising = edges.crossings(time, clock, level)
    worst = abs(dc)
    tone_table = []
    for tone, tone_hz in zip(tones, tones_hz):
        others = [other for other in tones_hz if other != tone_hz]
        response = edges.tone_response(rising, tone_hz, time, vdd, others_hz=others)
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

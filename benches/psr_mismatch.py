"""Supply pushing at 600 MHz with cancellation on, short enough for mismatch samples: one supply step and a 4 MHz tone."""
import argparse
import sys
from time import monotonic

import numpy as np

from benches import psr
from clorail import edges, ring, spice

TARGET = 600e6
TOLERANCE = 0.10
STEP_V = 0.04
STEP_AT = 250e-9
STEP_EDGE = 1e-9
STEP_SETTLE = 100e-9
MIN_STEP_V = 0.005
STOP = 500e-9
TONE_HZ = 4e6
TONE_PERIODS = 2


def step_pushing(time, clock, vdd, level, step_at=STEP_AT, settle=STEP_SETTLE):
    """Frequency, supply and pushing in Hz/V from the windows before a supply step and after it settles."""
    rising = edges.crossings(time, clock, level)
    windows = ((rising[0], step_at), (step_at + settle, rising[-1]))
    frequencies, supplies = [], []
    for start, stop in windows:
        inside = rising[(rising >= start) & (rising <= stop)]
        if inside.size < 20:
            raise edges.MeasurementError(f"{inside.size} edges from {start:.4g} to {stop:.4g} s, at least 20 needed")
        frequencies.append(edges.mean_frequency(inside))
        span = (time >= inside[0]) & (time <= inside[-1])
        supplies.append(ring.average(time[span], vdd[span]))
    (f_low, f_high), (v_low, v_high) = frequencies, supplies
    if abs(v_high - v_low) < MIN_STEP_V:
        raise edges.MeasurementError(f"supply moved {1e3 * (v_high - v_low):.2f} mV across the step")
    return f_low, f_high, edges.dc_pushing(f_low, f_high, v_low, v_high)


def check_frequency(f_hz, target=TARGET, tolerance=TOLERANCE):
    """A mismatch sample may move the ring by more than the table's run, so 10% is allowed here."""
    psr.check_frequency(f_hz, target, tolerance)


def main():
    began = monotonic()
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", help="run outside signoff at this corner")
    args = parser.parse_args()
    setting = spice.Setting(args.corner, spice.ROOT / "build" / "runs" / f"psr_mismatch-{args.corner}" if args.corner else None)
    band, vc = ring.operating_point(setting.corner)
    level = setting.vdd / 2

    # dc pushing from one supply step
    # the amplifier's lag has not settled 100 ns after the step, so this reads above two separate dc runs
    low, high = setting.vdd - STEP_V / 2, setting.vdd + STEP_V / 2
    supply = f"pwl(0 {low} {STEP_AT} {low} {STEP_AT + STEP_EDGE} {high})"
    time, clock, vdd = psr.tone_run(setting, "cancel", band, vc, supply, STOP, "dc_step")
    f_low, f_high, dc = step_pushing(time, clock, vdd, level)
    f0 = 0.5 * (f_low + f_high)
    print(f"band = {band}")
    print(f"vc = {vc:.4f}")
    print(f"f0_mhz = {f0 / 1e6:.2f}")
    check_frequency(f0)
    print(f"dc_mhz_per_v = {dc / 1e6:.2f}")

    # 4 MHz tone
    supply = f"dc {setting.vdd} sin({setting.vdd} {psr.TONE_V} {TONE_HZ:.6g})"
    stop = psr.SETTLE + TONE_PERIODS / TONE_HZ + 2 / TARGET
    time, clock, vdd = psr.tone_run(setting, "cancel", band, vc, supply, stop, "tone_4000k")
    response = edges.tone_response(edges.crossings(time, clock, level), TONE_HZ, time, vdd)
    print(f"push_4000k_mhz_per_v = {response['pushing_hz_per_v'] / 1e6:.2f}")
    print(f"push_4000k_phase_deg = {response['phase_deg']:.1f}")

    worst = max(abs(dc), response["pushing_hz_per_v"])
    print(f"pushing_mhz_per_v = {worst / 1e6:.2f}")
    print(f"bench_s = {monotonic() - began:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

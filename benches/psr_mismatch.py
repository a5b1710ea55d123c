"""Supply pushing at 600 MHz with cancellation on, short enough for mismatch samples: one run with a
4 MHz supply tone and, after two of its periods, a supply step."""
import argparse
import sys
from time import monotonic

import numpy as np

from benches import psr
from clorail import edges, ring, spice

TARGET = 600e6
TOLERANCE = 0.10
TONE_HZ = 4e6
TONE_PERIODS = 2
# the tone is written point by point and ends at a zero crossing after its two periods; the step
# follows, and the frequency after it is read over AFTER once the step has settled for STEP_SETTLE
TONE_POINTS = 64
STEP_V = 0.04
# the tone starts at zero phase at time zero, and the fit reads its two whole periods from SETTLE; it
# ends at the next zero crossing. clk_pll drives the kit buffer and 15 fF of the ring's other benches
# with its drawn wiring, in place of the divider and the mux, which take about 4.7 times as long a run
SETTLE = 100e-9
WINDOW_END = SETTLE + TONE_PERIODS / TONE_HZ
TONE_END = np.ceil(WINDOW_END * 2 * TONE_HZ - 1e-9) / (2 * TONE_HZ)
STEP_AT = TONE_END + 2 / TARGET
STEP_EDGE = 1e-9
# the frequency is flat to 0.02% from 35 ns after the step at typ and slow (first two samples of the
# CI run of f534ade)
STEP_SETTLE = 50e-9
# 30 cycles after the step. The step's term stays far below the tone's, which sets every sample's
# figure and is read before the step, so the length of this window leaves the figure as it was
AFTER = 50e-9
STOP = STEP_AT + STEP_EDGE + STEP_SETTLE + AFTER + 2 / TARGET
MIN_STEP_V = 0.005


def tone_then_step(vdd):
    """PWL of the supply: the tone from time zero to its zero crossing at TONE_END, then the step."""
    time = np.linspace(0, TONE_END, int(np.ceil(TONE_END * TONE_POINTS * TONE_HZ)) + 1)
    level = vdd + psr.TONE_V * np.sin(2 * np.pi * TONE_HZ * time)
    level[-1] = vdd
    points = [f"{t:.6g} {v:.6g}" for t, v in zip(time, level)]
    points += [f"{STEP_AT:.6g} {vdd}", f"{STEP_AT + STEP_EDGE:.6g} {vdd + STEP_V}"]
    lines = [" ".join(points[index:index + 8]) for index in range(0, len(points), 8)]
    return "pwl(" + "\n+ ".join(lines) + ")"


def window_frequency(time, rising, vdd, start, stop):
    """Mean frequency of the edges from start to stop and the supply's average over them."""
    inside = rising[(rising >= start) & (rising <= stop)]
    if inside.size < 20:
        raise edges.MeasurementError(f"{inside.size} edges from {start:.4g} to {stop:.4g} s, at least 20 needed")
    span = (time >= inside[0]) & (time <= inside[-1])
    return edges.mean_frequency(inside), ring.average(time[span], vdd[span])


def step_pushing(time, rising, vdd, window_end=WINDOW_END, step_at=STEP_AT):
    """Frequency over the tone's whole periods and after the supply step, and the pushing in Hz/V.

    The step puts charge on vc through the regulator's input pair and the filter's switches, so this
    reads above two separate DC runs."""
    f_low, v_low = window_frequency(time, rising, vdd, SETTLE, window_end)
    after = step_at + STEP_EDGE + STEP_SETTLE
    f_high, v_high = window_frequency(time, rising, vdd, after, after + AFTER)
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

    # the 4 MHz tone over two periods, then the supply step
    time, clock, vdd = psr.tone_run(setting, "cancel", band, vc, tone_then_step(setting.vdd), STOP, "tone_step",
                                    start=SETTLE, next_stages=False)
    rising = edges.crossings(time, clock, level)
    f_low, f_high, dc = step_pushing(time, rising, vdd)
    f0 = 0.5 * (f_low + f_high)
    print(f"band = {band}")
    print(f"vc = {vc:.4f}")
    print(f"f0_mhz = {f0 / 1e6:.2f}")
    check_frequency(f0)
    print(f"dc_mhz_per_v = {dc / 1e6:.2f}")

    response = edges.tone_response(rising[rising <= WINDOW_END + 2 / TARGET], TONE_HZ, time, vdd)
    print(f"push_4000k_mhz_per_v = {response['pushing_hz_per_v'] / 1e6:.2f}")
    print(f"push_4000k_phase_deg = {response['phase_deg']:.1f}")

    worst = max(abs(dc), response["pushing_hz_per_v"])
    print(f"pushing_mhz_per_v = {worst / 1e6:.2f}")
    print(f"bench_s = {monotonic() - began:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

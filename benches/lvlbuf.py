"""Duty cycle of clk_pll from the level buffer, driven by the regulated ring at 300 and 600 MHz and
loaded by the divider and the mux."""
import argparse
import sys
from time import monotonic

import numpy as np

from clorail import edges, looptop, ring, spice

# target frequency and the divider's N there, from the 50 MHz reference
TARGETS = {300e6: 6, 600e6: 12}
TOLERANCE = 0.02
# both resets are released before the ring has settled
RELEASE = 20e-9
# clk_pll is within 0.12% of its final frequency from 70 ns, and its pulses within 0.05% of a period
# (this bench at typ, extracted buffer, 160 ns runs). 40 ns holds 11 whole cycles at 300 MHz and 23 at 600 MHz
SETTLE = 70e-9
SPAN = SETTLE + 40e-9
MINIMUM_CYCLES = 10

RING_LOAD = ring.RING_LOAD


def deck(setting, points, name):
    """One transient a (target, band, vc) point, each written to NAME_INDEX.txt."""
    vdd = setting.vdd
    bench = ring.ring_bench(setting, ff_en=1, vc_cap="1p")
    loads = ring.next_stage_lines(setting, RELEASE, ties=looptop.TIES)
    if bench.count(RING_LOAD) != 1:
        raise spice.SimulationError("the ring bench's clk_pll load not found")
    bench = bench.replace(RING_LOAD, loads)
    runs = []
    for index, (target, band, vc) in enumerate(points):
        runs += [f"alter vb{position} dc={bit * vdd}" for position, bit in enumerate(ring.bits(band, 3))]
        runs += [f"alter vn{position} dc={bit * vdd}" for position, bit in enumerate(ring.bits(TARGETS[target], 4))]
        runs += [f"alter vctl dc={vc}",
                 f"tran 20p {SPAN:.4g} 0 {ring.RING_STEP}",
                 f"wrdata {name}_{index}.txt v(clk_pll) v(fb)"]
    return f"""{name}: level buffer from the regulated ring, loaded by the divider and the mux
{bench}
{ring.RING_OPTIONS}
.save v(clk_pll) v(fb)
.control
{chr(10).join(runs)}
.endc
.end
"""


def pulse_shares(time, clock, level, settle=SETTLE):
    """Frequency and the shortest high and low pulse of clock after settle, each as a share of its cycle."""
    time, clock = edges._waveform(time, clock, "clock")
    keep = time >= settle
    high, low = edges.duty_cycle(time[keep], clock[keep], level)
    if high.size < MINIMUM_CYCLES:
        raise edges.MeasurementError(f"{high.size} whole cycles after {settle:.3g} s, at least {MINIMUM_CYCLES} needed")
    rising = edges.crossings(time[keep], clock[keep], level)
    return edges.mean_frequency(rising), float(high.min()), float(low.min())


def shortest_pulse(results, tolerance=TOLERANCE):
    """The shortest pulse over every point, each first checked against its target frequency.

    results maps a target in Hz to (measured frequency, shortest high share, shortest low share)."""
    if not results:
        raise edges.MeasurementError("no point was run")
    worst = None
    for target, (f_hz, high, low) in results.items():
        f_hz = edges._number(f_hz, f"frequency at {target / 1e6:g} MHz")
        if not abs(f_hz - target) <= tolerance * target:
            raise edges.MeasurementError(f"clk_pll at {f_hz / 1e6:.1f} MHz, more than {100 * tolerance:g}% "
                                         f"from {target / 1e6:g} MHz")
        for share in (high, low):
            share = edges._number(share, "pulse share")
            if not 0 < share < 1:
                raise edges.MeasurementError(f"pulse share {share} is not between 0 and 1")
            if worst is None or share < worst[0]:
                worst = (share, target)
    return worst


def main():
    began = monotonic()
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", help="run outside signoff at this corner")
    args = parser.parse_args()
    setting = spice.Setting(args.corner, spice.ROOT / "build" / "runs" / f"lvlbuf-{args.corner}" if args.corner else None)
    drawn = "clorail_lvlbuf" in setting.extracted()
    print(f"lvlbuf bench at {setting.corner}: the level buffer {'as extracted' if drawn else 'from its schematic'}")

    points = [(target, *ring.operating_point(setting.corner, target)) for target in TARGETS]
    spice.run(deck(setting, points, "duty"), setting.folder, "duty")
    results = {}
    for index, (target, band, vc) in enumerate(points):
        time, (clock, fb) = edges.read_waves(setting.folder / f"duty_{index}.txt", 2)
        if edges.crossings(time, fb, setting.vdd / 2).size < 2:
            raise edges.MeasurementError(f"fb does not run at {target / 1e6:g} MHz: the divider is not loading clk_pll as in the loop")
        results[target] = pulse_shares(time, clock, setting.vdd / 2)
        f_hz, high, low = results[target]
        mhz = round(target / 1e6)
        print(f"band_{mhz} = {band}")
        print(f"vc_{mhz} = {vc:.4f}")
        print(f"f_{mhz}_mhz = {f_hz / 1e6:.2f}")
        print(f"high_{mhz}_pct = {100 * high:.2f}")
        print(f"low_{mhz}_pct = {100 * low:.2f}")

    share, target = shortest_pulse(results)
    print(f"duty_at_mhz = {target / 1e6:.0f}")
    print(f"duty_min_pct = {100 * share:.2f}")
    print(f"bench_s = {monotonic() - began:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Highest clock of the divider, counting every N from 6 to 12 and dividing clk_pre by 4, over the
highest frequency of the regulated ring at the same corner; the clock reaches the divider through the
level buffer."""
import argparse
import sys
from time import monotonic

import numpy as np

from benches import div
from clorail import edges, looptop, ring, spice, wires

FASTEST_BAND = 0

# clocks tried, as ratios to the ring's highest frequency: a search by halves from the first
FIRST_RATIO = 1.5
FIRST_STEP = 0.25
TRIES = 3

# the divider's clock: the level buffer fed from two sources as the ring's taps, trapezoids of the
# top of the window's vreg with a quarter period on each edge, through the taps' output resistance
TAP_OHM = 500
TAP_EDGE = 0.25
IB_BUF = 10e-6
IB_OHM = 2.7e6

# rstb rises after this many clock edges; the release then passes the synchroniser's two edges and
# the counter shifts nine times from its reset state to its terminal state, so the 12th edge after
# rstb's rise launches fb
RELEASE_EDGES = 4
FIRST_FB_EDGE = RELEASE_EDGES + 12
SCHEDULE = (6, 7, 8, 9, 10, 11, 12)
# n moves half a count after each edge of fb, far from every load
CHANGE_PHASE = 0.5
# a clock edge's delay through the level buffer (about 230 ps at typ and 300 ps at slow), to place
# n's edges only
BUFFER_DELAY = 250e-12
# 25 steps a clock: every edge is still resolved by the step control, and the run takes half the
# time of 50 steps with the same counts
STEPS = 25
PRESCALE = 4

SAVED = ("clk_pll", "fb", "clk_pre", "n0", "n1", "n2", "n3")


def clock_edge(index, period):
    """Source time at half swing of the clock's rising edge index, the first being 1."""
    return period / 2 + (index - 1) * period


def plan(period):
    """n's changes at the pins as (time, N), each half a count after the edge of fb that starts the
    count before it, and the run's end two clocks after the last count."""
    changes = []
    edge = FIRST_FB_EDGE
    for n, following in zip(SCHEDULE, SCHEDULE[1:]):
        changes.append((clock_edge(edge, period) + BUFFER_DELAY + (n * CHANGE_PHASE) * period, following))
        edge += n
    return changes, clock_edge(edge + SCHEDULE[-1] + 2, period)


def parameters(period, vdd):
    changes, stop = plan(period)
    values = div.parameters(div.Case("fmax", div.TERMINAL, SCHEDULE[0], changes, stop), vdd)
    release = clock_edge(RELEASE_EDGES, period) + period / 2
    values.update({"period": period, "delay": (1 - TAP_EDGE) * period / 2, "edge": TAP_EDGE * period,
                   "width": (0.5 - TAP_EDGE) * period, "release": release, "released": release + 100e-12})
    return values, stop


def deck(setting, period, vreg, name):
    """The divider from its reset at one clock period, its waves written to NAME.txt."""
    vdd = setting.vdd
    values, stop = parameters(period, vdd)
    declared = " ".join(f"{key}={value:.9g}" for key, value in values.items())
    saved = " ".join(f"v({net})" for net in SAVED)
    return f"""div_fmax: drawn divider clocked through the level buffer
{setting.includes()}
.param {declared}
vsup vdd 0 {vdd}
vvreg vreg 0 {vreg:.6g}
vosc osc_src 0 pulse(0 {vreg:.6g} {{delay}} {{edge}} {{edge}} {{width}} {{period}})
rosc osc_src osc {TAP_OHM}
voscb oscb_src 0 pulse({vreg:.6g} 0 {{delay}} {{edge}} {{edge}} {{width}} {{period}})
roscb oscb_src oscb {TAP_OHM}
iib vdd ib_buf {IB_BUF:g}
rib vdd ib_buf {IB_OHM:g}
xbuf vdd 0 vreg osc oscb ib_buf clk_pll clorail_lvlbuf
xload clk_pll nc_load vdd 0 sg13g2_buf_2
{wires.load("clk_pll")}
vrst rst_src 0 pwl(0 0 {{release}} 0 {{released}} {vdd})
rrst rst_src rst_in 50
xrstbuf rstb rst_in vdd 0 sg13g2_buf_1
{div.n_sources()}
xdiv {looptop.DIVIDER_PORTS} clorail_div
xdetector detector_q detector_qn fb vdd vdd vdd 0 sg13g2_dfrbp_1
{wires.load("fb")}
xcounter counter_q counter_qn clk_pre counter_qn vdd vdd 0 sg13g2_dfrbp_1
{wires.load("clk_pre")}
.option method=trap klu
.save {saved}
.control
tran {period / STEPS:.6g} {stop:.9g} 0 {period / STEPS:.6g}
wrdata {name}.txt {saved}
.endc
.end
"""


def prescaler_counts(clock, pre):
    """Clock rising edges between successive rising edges of clk_pre."""
    clock = edges._increasing(clock, "clock rises", 2)
    pre = edges._vector(pre, "clk_pre rises")
    return np.diff(np.searchsorted(clock, pre))


def judge_run(time, named, level, period):
    """(clean, reason): fb's counts are the schedule's Ns, each loaded with n steady, clk_pre counts
    four clocks throughout, and fb rises within a period of the edge that launches it."""
    clock = edges.crossings(time, named["clk_pll"], level)
    if clock.size < 2 * SCHEDULE[-1]:
        return False, f"{clock.size} clock edges at the divider"
    measured = np.median(np.diff(clock))
    if abs(measured / period - 1) > 0.01:
        return False, f"the clock at the divider runs at {1e-6 / measured:.0f} MHz, not {1e-6 / period:.0f}"

    pre = prescaler_counts(clock, edges.crossings(time, named["clk_pre"], level))
    if pre.size < len(SCHEDULE) or np.any(pre != PRESCALE):
        wrong = pre[pre != PRESCALE]
        return False, f"clk_pre counts {wrong[0]} clocks" if wrong.size else f"clk_pre rises {pre.size + 1} times"

    fb = edges.crossings(time, named["fb"], level)
    fb = fb[fb > clock[0]]
    if fb.size != len(SCHEDULE) + 1:
        return False, f"fb rises {fb.size} times, {len(SCHEDULE) + 1} expected"
    launch = np.searchsorted(clock, fb) - 1
    late = fb - clock[launch]
    if np.any(late > period):
        return False, f"fb rises {np.max(late) / period:.2f} periods after its clock edge"
    n_waves = [named[f"n{bit}"] for bit in range(4)]
    crossings, _ = div.n_changes(time, n_waves, level)
    forced = div.n_at(time, n_waves, level, clock[launch[:-1] + 1], crossings, period)
    counts = [int(count) for count in np.diff(launch)]
    errors, checked = div.judge(counts, forced, schedule=SCHEDULE)
    if errors or checked != len(SCHEDULE):
        return False, f"counts {counts} with n {forced} at their loads"
    return True, "clean"


def search(clean_at, first=FIRST_RATIO, step=FIRST_STEP, tries=TRIES):
    """The highest clean ratio of a search by halves, and every ratio tried with its result."""
    ratio, results = first, {}
    for _ in range(tries):
        results[ratio] = clean_at(ratio)
        ratio = round(ratio + (step if results[ratio][0] else -step), 4)
        step /= 2
    clean = [tried for tried, (passed, _) in results.items() if passed]
    return (max(clean) if clean else None), results


def run_ratio(setting, f_ring, vreg, ratio):
    period = 1 / (ratio * f_ring)
    name = f"div_{ratio:.4f}".replace(".", "_")
    spice.run(deck(setting, period, vreg, name), setting.folder, name)
    time, waves = edges.read_waves(setting.folder / f"{name}.txt", len(SAVED))
    result = judge_run(time, dict(zip(SAVED, waves)), setting.vdd / 2, period)
    print(f"div_fmax at {ratio:.4f} of the ring, {ratio * f_ring / 1e6:.0f} MHz: {result[1]}")
    return result


def main():
    began = monotonic()
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", help="run outside signoff at this corner")
    args = parser.parse_args()
    folder = spice.ROOT / "build" / "runs" / f"div_fmax-{args.corner}" if args.corner else None
    setting = spice.Setting(args.corner, folder)
    print(f"div_fmax bench at {setting.corner}: {setting.source()}")

    [top] = ring.sweep(setting, [(FASTEST_BAND, ring.CONTROL_WINDOW[1])], "ring_top", span=ring.SHORT_SPAN)
    print(f"ring_top_mhz = {top['f_hz'] / 1e6:.2f}")
    print(f"ring_top_vreg = {top['vreg']:.4f}")

    best, results = search(lambda ratio: run_ratio(setting, top["f_hz"], top["vreg"], ratio))
    if best is None:
        print(f"the divider fails at every clock tried, down to {min(results)} of the ring's highest frequency",
              file=sys.stderr)
        return 1

    print(f"fmax_mhz = {best * top['f_hz'] / 1e6:.1f}")
    print(f"fmax_ratio = {best:.3f}")
    print(f"bench_s = {monotonic() - began:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

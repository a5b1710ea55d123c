"""Glitch-free clock mux in the tile top: every pulse of clk_tile over switches at the worst phases of sel."""
import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from time import monotonic

import numpy as np

from clorail import edges, looptop, ring, spice

N = 12
F_REF = 50e6
PERIOD = 1 / F_REF
TARGET = N * F_REF
TOLERANCE = 0.02
RELEASE = 3e-9
REF_DELAY = 5e-9
EDGE = 100e-12
SETTLE = 100e-9
OFFSET = 15e-12
TRIM = 8
LOAD = "200f"
STEP = "50p"
NOMINAL_DELAY = 100e-12

# a switch reaches clk_tile no sooner than this after sel moves, so a pulse that starts inside
# it still belongs to the clock selected before
LATENCY = 1e-9
B_PERIODS = 3
WINDOW = 1.8e-9

TOP_PORTS = ("vdd 0 ref_in en ff_en band0 band1 band2 trim0 trim1 trim2 trim3 hold "
             "n0 n1 n2 n3 rstb preset psel0 psel1 pfd_rst sel mux_rstb clk_tile clk_pll clk_pre fb vc vreg")

# sel's rise is first sampled by the reference side and its fall by the clk_pll side, so AB
# switches (to clk_pll) aim at an edge of the reference (kind and index k of r_k or of the fall
# after it) and BA switches at the first clk_pll edge of their kind in a window that starts at
# r_k plus the given time. Every lane starts on the reference and alternates. The slots leave
# room for sel to be taken one reference cycle late, as it can be so close to an edge.
LANES = (
    (("ab", "a_fall", 1, 1), ("ba", "b_rise", -1, (3, 2e-9)), ("ab", "a_rise", -1, 6),
     ("ba", "b_fall", 1, (8, 2e-9))),
    (("ab", "a_fall", -1, 1), ("ba", "b_rise", 1, (3, 2e-9)), ("ab", "a_rise", 1, 6),
     ("ba", "b_fall", -1, (8, 2e-9))),
)
LAST_EDGE = 11


def ref_edge(index, falling=False):
    """Source time of the reference's rising edge r_index (or the fall after it), at half swing."""
    return REF_DELAY + EDGE / 2 + index * PERIOD + (PERIOD / 2 if falling else 0.0)


class Prediction:
    """Edge times of both clocks at the mux and the delay of the sel path."""

    def __init__(self, a_rise, a_fall, b_rise, b_fall, sel_rise_delay, sel_fall_delay):
        self.edges = {"a_rise": np.asarray(a_rise), "a_fall": np.asarray(a_fall),
                      "b_rise": np.asarray(b_rise), "b_fall": np.asarray(b_fall)}
        self.delay = {"ab": sel_rise_delay, "ba": sel_fall_delay}

    @classmethod
    def nominal(cls, stop):
        count = int(stop / PERIOD) + 2
        b_rise = np.arange(0, stop, 1 / TARGET)
        return cls([ref_edge(k) + NOMINAL_DELAY for k in range(count)],
                   [ref_edge(k, True) + NOMINAL_DELAY for k in range(count)],
                   b_rise, b_rise + 0.5 / TARGET, NOMINAL_DELAY, NOMINAL_DELAY)


def schedule(lane, prediction):
    """Source times of sel's edges and the mux pin times that they aim at."""
    times, aims = [], []
    for direction, kind, sign, slot in lane:
        candidates = prediction.edges[kind]
        if direction == "ab":
            # the reference edge of index slot, read from the prediction nearest the source's own time
            nominal = ref_edge(slot, kind == "a_fall") + NOMINAL_DELAY
            aim = candidates[np.argmin(np.abs(candidates - nominal))] + sign * OFFSET
        else:
            index, after = slot
            start = ref_edge(index) + after
            later = candidates[candidates + sign * OFFSET >= start]
            if later.size == 0 or later[0] + sign * OFFSET > start + WINDOW:
                raise edges.MeasurementError(f"no {kind} edge predicted in the window at {start * 1e9:.2f} ns")
            aim = later[0] + sign * OFFSET
        aims.append(aim)
        times.append(aim - prediction.delay[direction])
    return np.array(times), np.array(aims)


def sel_source(times, vdd):
    points = ["0", "0"]
    level = 0.0
    for time in times:
        start = time - EDGE / 2
        points += [f"{start:.6e}", f"{level}"]
        level = vdd - level
        points += [f"{start + EDGE:.6e}", f"{level}"]
    return "pwl(" + " ".join(points) + ")"


def deck(setting, band, vc, sel_times, stop, name):
    vdd = setting.vdd
    ties = looptop.codes(band, TRIM)
    ties["hold"] = "tie_hi"
    return f"""{name}: clock mux of the tile top
{setting.includes(tile=True)}
vsup vdd_src 0 {vdd}
rsup vdd_src vdd 0.5
vref ref_src 0 pulse(0 {vdd} {REF_DELAY} {EDGE} {EDGE} {PERIOD / 2 - EDGE:.6g} {PERIOD:.6g})
rref ref_src ref_in 50
vrst rst_src 0 pwl(0 0 {RELEASE} 0 {RELEASE + EDGE} {vdd})
rrst rst_src rst_in 50
xrstbuf rstb rst_in vdd 0 sg13g2_buf_1
xmuxrstbuf mux_rstb rst_in vdd 0 sg13g2_buf_1
vsel sel_src 0 {sel_source(sel_times, vdd)}
rsel sel_src sel_in 50
xselbuf sel sel_in vdd 0 sg13g2_buf_2
vctl vc_src 0 {vc}
rctl vc_src vc 1k
{looptop.TIES}
xtop {looptop.connect(TOP_PORTS, ties)} clorail_top
xroot clk_tile 0 cparasitic c={LOAD}
.ic v(vc)={vc} v(xtop.xpll.xlf.mid)={vc}
.option method=trap klu
.save v(clk_tile) v(clk_pll) v(xtop.ref) v(sel)
.control
tran 20p {stop:.6g} 0 {STEP}
wrdata {name}.txt v(clk_tile) v(clk_pll) v(xtop.ref) v(sel)
.endc
.end
"""


def pulses(time, wave, level, start=0.0):
    """Start, width and level (1 high, 0 low) of every whole pulse that begins after start."""
    rises = edges.crossings(time, wave, level, rising=True)
    falls = edges.crossings(time, wave, level, rising=False)
    crossings = np.concatenate([rises, falls])
    high = np.concatenate([np.ones(rises.size), np.zeros(falls.size)])
    order = np.argsort(crossings, kind="stable")
    crossings, high = crossings[order], high[order]
    keep = crossings >= start
    crossings, high = crossings[keep], high[keep]
    if crossings.size < 2:
        raise edges.MeasurementError(f"{crossings.size} crossings after {start:.4g} s, no whole pulse")
    return crossings[:-1], np.diff(crossings), high[:-1]


def pulse_figures(starts, widths, levels, period):
    """Shortest pulse, shortest high and shortest low pulse, in % of period."""
    period = edges._number(period, "period", positive=True)
    if widths.size == 0 or not np.any(levels == 1) or not np.any(levels == 0):
        raise edges.MeasurementError("no high or no low pulse to judge")
    high = widths[levels == 1].min()
    low = widths[levels == 0].min()
    return 100 * min(high, low) / period, 100 * high / period, 100 * low / period


def check_switches(tile_rises, sel_edges, start_on_b, period_a, period_b, stop, shown_last=True):
    """Number of switches after which clk_tile ran at the selected clock's period.

    Each stretch from one sel edge to the next (both moved on by LATENCY) must end with
    B_PERIODS periods of clk_pll or one of the reference, within TOLERANCE. The stretch before
    the first sel edge is no switch and is not judged, and the stretch after the last sel edge
    is left out when the run stops before it can show its clock."""
    tile_rises = edges._vector(tile_rises, "tile_rises")
    sel_edges = edges._vector(sel_edges, "sel_edges")
    bounds = np.concatenate([sel_edges + LATENCY, [stop] if shown_last else []])
    switches = 0
    on_b = not start_on_b
    for index in range(bounds.size - 1):
        inside = tile_rises[(tile_rises >= bounds[index]) & (tile_rises < bounds[index + 1])]
        period, count = (period_b, B_PERIODS) if on_b else (period_a, 1)
        name = "clk_pll" if on_b else "the reference"
        if inside.size < count + 1:
            raise edges.MeasurementError(
                f"switch {index + 1}: {inside.size} rising edges of clk_tile, {count + 1} needed to show {name}")
        last = np.diff(inside[-count - 1:])
        if np.any(np.abs(last - period) > TOLERANCE * period):
            raise edges.MeasurementError(
                f"switch {index + 1}: clk_tile periods {np.round(last * 1e9, 3)} ns, not {name}'s {period * 1e9:.3f} ns")
        switches += 1
        on_b = not on_b
    return switches


def sel_delays(time, sel, level, source_times):
    """Delay from each source edge of sel (at half swing) to the mux pin, rising and falling."""
    pin = np.sort(np.concatenate([edges.crossings(time, sel, level, True), edges.crossings(time, sel, level, False)]))
    if pin.size != len(source_times):
        raise edges.MeasurementError(f"sel crossed {pin.size} times at the mux, {len(source_times)} edges were sent")
    delays = pin - np.asarray(source_times)
    # every lane starts low, so edges alternate rise, fall
    return float(np.mean(delays[0::2])), float(np.mean(delays[1::2])), pin


def measure(vdd, path, lane, sel_times, aims, stop, shown_last):
    time, (tile, pll, ref, sel) = edges.read_waves(path, 4)
    level = vdd / 2
    b_rise, b_fall = edges.crossings(time, pll, level, True), edges.crossings(time, pll, level, False)
    a_rise, a_fall = edges.crossings(time, ref, level, True), edges.crossings(time, ref, level, False)
    steady = b_rise[b_rise >= SETTLE]
    f_pll = edges.mean_frequency(steady)
    f_ref = edges.mean_frequency(a_rise)
    rise_delay, fall_delay, pins = sel_delays(time, sel, level, sel_times)
    prediction = Prediction(a_rise, a_fall, b_rise, b_fall, rise_delay, fall_delay)

    switches = check_switches(edges.crossings(time, tile, level), pins, False, 1 / f_ref, 1 / f_pll, stop,
                              shown_last)
    starts, widths, levels = pulses(time, tile, level, RELEASE)
    faster = 1 / max(f_pll, f_ref)
    shortest, high, low = pulse_figures(starts, widths, levels, faster)

    # where each sel edge landed against the edge it aimed at
    placed = []
    for (direction, kind, sign, _), pin, aim in zip(lane, pins, aims):
        clock = prediction.edges[kind]
        nearest = clock[np.argmin(np.abs(clock - pin))]
        placed.append((direction, kind, sign, (pin - nearest) * 1e12, (pin - aim) * 1e12))
    return {"f_pll": f_pll, "switches": switches, "min": shortest, "high": high, "low": low,
            "prediction": prediction, "placed": placed}


def run_round(setting, band, vc, predictions, tag, stop, shown_last):
    names, decks, plans = [], [], []
    for index, lane in enumerate(LANES):
        times, aims = schedule(lane, predictions[index])
        name = f"{tag}_lane{index}"
        names.append(name)
        decks.append(deck(setting, band, vc, times, stop, name))
        plans.append((times, aims, stop, shown_last))
    with ThreadPoolExecutor(max_workers=2) as pool:
        list(pool.map(lambda item: spice.run(item[0], setting.folder, item[1]), zip(decks, names)))
    return [measure(setting.vdd, setting.folder / f"{name}.txt", lane, *plan)
            for name, lane, plan in zip(names, LANES, plans)]


def main():
    began = monotonic()
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", help="run outside signoff at this corner")
    args = parser.parse_args()
    setting = spice.Setting(args.corner, spice.ROOT / "build" / "runs" / f"mux-{args.corner}" if args.corner else None)
    band, vc = ring.operating_point(setting.corner)

    # the first round places sel from nominal edges; clk_pll runs free, so the second round takes
    # each lane's measured edges of the first to land sel next to the edges it aims at
    # the first round only has to run past the last window to predict it, so it stops there and
    # its last switch is not counted
    stop = ref_edge(LAST_EDGE) + 2e-9
    index, after = LANES[0][-1][3]
    probe_stop = ref_edge(index) + after + WINDOW + 3e-9
    first = run_round(setting, band, vc, [Prediction.nominal(stop)] * len(LANES), "nominal", probe_stop, False)
    second = run_round(setting, band, vc, [result["prediction"] for result in first], "aimed", stop, True)
    results = first + second

    lines = []
    for round_name, round_results in (("nominal", first), ("aimed", second)):
        for lane, result in enumerate(round_results):
            for direction, kind, sign, offset, error in result["placed"]:
                lines.append(f"{round_name} {lane} {direction} {kind} {'after' if sign > 0 else 'before'} "
                             f"{offset:.1f} {error:.1f}")
    (setting.folder / "switches.txt").write_text(
        "round lane switch edge side sel_minus_edge_ps sel_minus_aim_ps\n" + "\n".join(lines) + "\n")

    for result in results:
        frequency = result["f_pll"]
        if abs(frequency - TARGET) > TOLERANCE * TARGET:
            raise edges.MeasurementError(f"clk_pll at {frequency / 1e6:.1f} MHz, more than 2% from 600 MHz")

    # the aimed round must land every sel edge on its own side of the edge it aims at
    worst_error = max(abs(entry[4]) for result in second for entry in result["placed"])
    for result in second:
        for direction, kind, sign, offset, _ in result["placed"]:
            if sign * offset <= 0:
                raise edges.MeasurementError(f"{direction} sel edge {offset:.1f} ps from {kind}, not on the aimed side")

    print(f"band = {band}")
    print(f"vc = {vc:.4f}")
    print(f"f_pll_mhz = {np.mean([result['f_pll'] for result in results]) / 1e6:.2f}")
    print(f"switches = {sum(result['switches'] for result in results)}")
    print(f"aim_error_ps = {worst_error:.1f}")
    print(f"min_high_pct = {min(result['high'] for result in results):.2f}")
    print(f"min_low_pct = {min(result['low'] for result in results):.2f}")
    print(f"min_pulse_pct = {min(result['min'] for result in results):.2f}")
    print(f"bench_s = {monotonic() - began:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

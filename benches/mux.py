"""Glitch-free clock mux: every pulse of clk_tile over switches at the worst phases of sel, a stuck divider and a stopped clk_pll."""
import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from time import monotonic

import numpy as np

from clorail import edges, looptop, ring, spice, wires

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

# the tile decks drive vc from outside, so they take the top with vc added as its last port
TOP_PORTS = ("vdd 0 ref_in en ff_en band[0] band[1] band[2] trim[0] trim[1] trim[2] trim[3] hold "
             "n[0] n[1] n[2] n[3] div_rstb preset psel[0] psel[1] pfd_rst sel mux_escape mux_rstb "
             "clk_tile clk_pll clk_pre fb vc")
MUX_PORTS = "vdd 0 ref clk_pll sel escape mux_rstb clk_tile"

# bench clk_pll of the decks of the mux alone
PLL_PERIOD = 1 / TARGET
PLL_START = 0.4e-9
PLL_EDGE = 50e-12
CELL_STEP = "30p"

# the divider is held in reset from here to the end of each lane, so the last switch to clk_pll and
# back runs with fb stopped. The reset comes while clk_tile carries the reference: its supply kick
# shortens a clk_pll pulse on the tile by about 2 ps, and a divider stuck in a bad state has none.
DIVIDER_STOP = REF_DELAY + EDGE / 2 + 5 * PERIOD + 5e-9
HOLD_LATENCY = 1e-9

# the logic's outputs move this long after a rising edge of the reference, its flip-flops' clock to output
LOGIC_DELAY = 0.3e-9
# the logic raises escape only after eight quiet reference cycles, but the mux holds its state while
# clk_pll is stopped, so a run that raises it four edges after clk_pll's last one reads the same escape
ESCAPE_CYCLES = 4
LOW_FALL = 2
# the first whole reference pulse on clk_tile starts two reference edges after escape, and the
# run ends just past the edge after it, the second that shows the reference
ESCAPE_SHOWN = 3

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


def sel_source(times, vdd, edge=EDGE):
    """PWL that starts low and toggles with a ramp of edge centred on each time."""
    points = ["0", "0"]
    level = 0.0
    for time in times:
        start = time - edge / 2
        points += [f"{start:.6e}", f"{level}"]
        level = vdd - level
        points += [f"{start + edge:.6e}", f"{level}"]
    return "pwl(" + " ".join(points) + ")"


def pll_crossings(stop, halt=None, high=True):
    """Half-swing crossings of the bench's 600 MHz clk_pll; with halt, it stops at its last edge
    before halt that leaves it high (or low)."""
    count = int(np.ceil((stop - PLL_START) / (PLL_PERIOD / 2)))
    crossings = PLL_START + np.arange(count) * PLL_PERIOD / 2
    crossings = crossings[crossings < stop]
    if halt is not None:
        crossings = crossings[crossings < halt]
        # even crossings rise
        if (crossings.size % 2 == 1) != high:
            crossings = crossings[:-1]
    return crossings


def observed_top():
    """clorail_top as clorail_top_vc, with the inner net vc as one more port."""
    top = spice.TILE_TOP.read_text()
    top, count = re.subn(r"(?m)^(\.subckt clorail_top\b(?:.*\n\+)*.*?)[ \t]*$",
                         lambda match: match.group(1).replace("clorail_top", "clorail_top_vc", 1) + " vc", top, 1)
    if count != 1:
        raise spice.SimulationError("clorail_top not found in the tile top")
    top, count = re.subn(r"(?m)^\.ends clorail_top\b.*$", ".ends clorail_top_vc", top)
    if count != 1:
        raise spice.SimulationError("the tile top's .ends not found")
    return top


def bus_ties(ties):
    """Ties keyed by the top's bus names: band0 becomes band[0]."""
    return {re.sub(r"(\D)(\d)$", r"\1[\2]", net): tie for net, tie in ties.items()}


def deck(setting, band, vc, sel_times, stop, name):
    """Tile top with the divider reset at DIVIDER_STOP and escape held low."""
    vdd = setting.vdd
    ties = bus_ties(looptop.codes(band, TRIM))
    ties["hold"] = "tie_hi"
    ties["mux_escape"] = "tie_lo"
    return f"""{name}: clock mux of the tile top
{setting.includes(top=True)}
{observed_top()}
vsup vdd_src 0 {vdd}
rsup vdd_src vdd 0.5
vref ref_src 0 pulse(0 {vdd} {REF_DELAY} {EDGE} {EDGE} {PERIOD / 2 - EDGE:.6g} {PERIOD:.6g})
rref ref_src ref_in 50
vrst rst_src 0 pwl(0 0 {RELEASE} 0 {RELEASE + EDGE} {vdd})
rrst rst_src rst_in 50
xmuxrstbuf mux_rstb rst_in vdd 0 sg13g2_buf_1
vdivrst div_src 0 pwl(0 0 {RELEASE} 0 {RELEASE + EDGE} {vdd} {DIVIDER_STOP - EDGE / 2:.6e} {vdd} {DIVIDER_STOP + EDGE / 2:.6e} 0)
rdivrst div_src div_in 50
xrstbuf div_rstb div_in vdd 0 sg13g2_buf_1
vsel sel_src 0 {sel_source(sel_times, vdd)}
rsel sel_src sel_in 50
xselbuf sel sel_in vdd 0 sg13g2_buf_2
vctl vc_src 0 {vc}
rctl vc_src vc 1k
{looptop.TIES}
xtop {looptop.connect(TOP_PORTS, ties)} clorail_top_vc
xroot clk_tile 0 cparasitic c={LOAD}
.ic v(vc)={vc} v(xtop.xpll.xlf.mid)={vc}
.option method=trap klu
.save v(clk_tile) v(clk_pll) v(xtop.ref) v(sel) v(fb) v(clk_pre)
.control
tran 20p {stop:.6g} 0 {STEP}
wrdata {name}.txt v(clk_tile) v(clk_pll) v(xtop.ref) v(sel) v(fb) v(clk_pre)
rusage time tranpoints traniter
.endc
.end
"""


def cell_deck(setting, name, stop, pll_times, sel_times, escape_times=(), with_escape=False):
    """The mux alone between bench clocks, with clk_tile's root as load.

    The bench's buffers run from a supply of their own, so that the mux's current moves none of
    their edges and each clock's edges at the mux stay as periodic as its source."""
    vdd = setting.vdd
    escape = sel_source(escape_times, vdd) if len(escape_times) else "0"
    saved = "v(clk_tile) v(clk_pll) v(ref) v(sel)" + (" v(escape)" if with_escape else "")
    return f"""{name}: clock mux alone
{setting.includes()}
vsup vdd_src 0 {vdd}
rsup vdd_src vdd 0.5
vbench vdd_bench 0 {vdd}
vref ref_src 0 pulse(0 {vdd} {REF_DELAY} {EDGE} {EDGE} {PERIOD / 2 - EDGE:.6g} {PERIOD:.6g})
rref ref_src ref_in 50
xrefbuf ref ref_in vdd_bench 0 sg13g2_buf_2
vpll pll_src 0 {sel_source(pll_times, vdd, PLL_EDGE)}
rpll pll_src pll_in 50
xpllbuf clk_pll pll_in vdd_bench 0 sg13g2_buf_2
vrst rst_src 0 pwl(0 0 {RELEASE} 0 {RELEASE + EDGE} {vdd})
rrst rst_src rst_in 50
xrstbuf mux_rstb rst_in vdd_bench 0 sg13g2_buf_1
vsel sel_src 0 {sel_source(sel_times, vdd)}
rsel sel_src sel_in 50
xselbuf sel sel_in vdd_bench 0 sg13g2_buf_2
vesc esc_src 0 {escape}
resc esc_src esc_in 50
xescbuf escape esc_in vdd_bench 0 sg13g2_buf_2
xmux {MUX_PORTS} clorail_mux
{wires.loads("ref", "clk_pll", "clk_tile")}
xroot clk_tile 0 cparasitic c={LOAD}
.option method=trap klu
.save {saved}
.control
tran 20p {stop:.6g} 0 {CELL_STEP}
wrdata {name}.txt {saved}
rusage time tranpoints traniter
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


def check_divider_stopped(time, fb, clk_pre, level, stopped_at, f_pll):
    """Refuse a run in which fb ran on after the divider's reset, or clk_pre stopped with it."""
    fb_edges = np.sort(np.concatenate([edges.crossings(time, fb, level, True),
                                       edges.crossings(time, fb, level, False)]))
    if not np.any(fb_edges < stopped_at):
        raise edges.MeasurementError("fb never ran before the divider's reset")
    late = fb_edges[fb_edges > stopped_at + HOLD_LATENCY]
    if late.size:
        raise edges.MeasurementError(f"fb moved at {late[0] * 1e9:.2f} ns, with the divider held in reset")
    prescaled = 4 / f_pll
    rises = edges.crossings(time, clk_pre, level, True)
    around = rises[rises > stopped_at - 2 * prescaled]
    if around.size < 3 or not np.any(around > stopped_at):
        raise edges.MeasurementError(f"clk_pre rose {around.size} times around the divider's reset")
    spacing = np.diff(around)
    if np.any(np.abs(spacing - prescaled) > TOLERANCE * prescaled):
        raise edges.MeasurementError(f"clk_pre periods {np.round(spacing * 1e9, 3)} ns around the divider's reset, "
                                     f"not {prescaled * 1e9:.3f} ns")


def measure(vdd, path, lane, sel_times, aims, stop, shown_last, divider_stop=None):
    """Figures of one lane; a tile-top run, whose divider is reset at divider_stop, also carries fb and clk_pre."""
    time, waves = edges.read_waves(path, 4 if divider_stop is None else 6)
    tile, pll, ref, sel = waves[:4]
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
    if divider_stop is not None:
        check_divider_stopped(time, waves[4], waves[5], level, divider_stop, f_pll)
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


def escape_delay(time, tile, level, escape_at, ref_period):
    """Time from escape's rise at the mux to the end of the first whole reference pulse at clk_tile."""
    rises = edges.crossings(time, tile, level, True)
    falls = edges.crossings(time, tile, level, False)
    later = rises[rises > escape_at]
    if later.size == 0:
        raise edges.MeasurementError(f"clk_tile never rose after the escape at {escape_at * 1e9:.2f} ns")
    ends = falls[falls > later[0]]
    if ends.size == 0:
        raise edges.MeasurementError("the first pulse of clk_tile after the escape never ends")
    width = ends[0] - later[0]
    if abs(width - ref_period / 2) > TOLERANCE * ref_period:
        raise edges.MeasurementError(f"the first pulse after the escape lasts {width * 1e9:.3f} ns, "
                                     f"not the reference's {ref_period * 0.5e9:.3f} ns")
    return ends[0] - escape_at


class Stuck:
    """A run of the mux alone in which the bench's clk_pll stops high or low while it is selected.

    sel rises in the middle of a reference pulse, and clk_pll stops after five of its periods on
    clk_tile. The logic's outputs follow a rising edge of the reference, and escape rises at the
    ESCAPE_CYCLES-th edge after clk_pll's last one. sel falls at that same edge when clk_pll stops
    high, and at the LOW_FALL-th edge, before escape, when it stops low, as a logic that saw fb
    stop first would drop it."""

    def __init__(self, high):
        self.name = f"stuck_{'high' if high else 'low'}"
        halt = ref_edge(3) + 3e-9
        self.pll_times = pll_crossings(halt, halt, high)
        last = int((self.pll_times[-1] - ref_edge(0)) // PERIOD)
        self.escape_time = ref_edge(last + ESCAPE_CYCLES) + LOGIC_DELAY
        fall = ref_edge(last + ESCAPE_CYCLES) if high else ref_edge(last + LOW_FALL)
        self.sel_times = np.array([ref_edge(1) + PERIOD / 4, fall + LOGIC_DELAY])
        self.stop = ref_edge(last + ESCAPE_CYCLES + ESCAPE_SHOWN) + 2e-9

    def deck(self, setting):
        return cell_deck(setting, self.name, self.stop, self.pll_times, self.sel_times, [self.escape_time], True)


def measure_stuck(vdd, path, sel_times, stop):
    """Figures of a run with clk_pll stopped: clk_pll on clk_tile before it stopped, the reference
    after the escape, the escape's delay and the shortest pulse."""
    time, (tile, pll, ref, sel, escape) = edges.read_waves(path, 5)
    level = vdd / 2
    b_rise = edges.crossings(time, pll, level, True)
    b_edges = np.sort(np.concatenate([b_rise, edges.crossings(time, pll, level, False)]))
    if b_rise.size < B_PERIODS + 1:
        raise edges.MeasurementError(f"clk_pll rose {b_rise.size} times")
    halt = b_edges[-1]
    f_pll = edges.mean_frequency(b_rise)
    f_ref = edges.mean_frequency(edges.crossings(time, ref, level, True))
    _, _, pins = sel_delays(time, sel, level, sel_times)
    raised = edges.crossings(time, escape, level, True)
    if raised.size != 1 or edges.crossings(time, escape, level, False).size:
        raise edges.MeasurementError(f"escape rose {raised.size} times, once and for good expected")
    if not pins[0] < halt < raised[0]:
        raise edges.MeasurementError("sel did not rise before clk_pll stopped, or escape rose before it stopped")

    tile_rises = edges.crossings(time, tile, level, True)
    switches = check_switches(tile_rises[tile_rises < halt], pins[:1], False, 1 / f_ref, 1 / f_pll, halt)
    switches += check_switches(tile_rises, raised, True, 1 / f_ref, 1 / f_pll, stop)
    delay = escape_delay(time, tile, level, raised[0], 1 / f_ref)
    starts, widths, levels = pulses(time, tile, level, RELEASE)
    shortest, high, low = pulse_figures(starts, widths, levels, 1 / max(f_pll, f_ref))
    return {"switches": switches, "min": shortest, "high": high, "low": low, "escape": delay}


def stuck_figures(results):
    """Worst escape delay and shortest pulse, in % of the faster clock, over the stopped-clk_pll runs."""
    if not results:
        raise edges.MeasurementError("no run with clk_pll stopped")
    return max(result["escape"] for result in results), min(result["min"] for result in results)


def run_decks(folder, decks):
    """Run (name, deck) pairs, two ngspice processes at a time."""
    with ThreadPoolExecutor(max_workers=2) as pool:
        list(pool.map(lambda item: spice.run(item[1], folder, item[0]), decks))


def lane_plans(predictions, tag):
    """Name, lane, sel source times and aims of each lane's run."""
    plans = []
    for index, (lane, prediction) in enumerate(zip(LANES, predictions)):
        times, aims = schedule(lane, prediction)
        plans.append((f"{tag}_lane{index}", lane, times, aims))
    return plans


def aim_error(results):
    """Largest distance of a sel edge from its aim, refusing one that landed on the wrong side of its edge."""
    for result in results:
        for direction, kind, sign, offset, _ in result["placed"]:
            if sign * offset <= 0:
                raise edges.MeasurementError(f"{direction} sel edge {offset:.1f} ps from {kind}, not on the aimed side")
    return max(abs(entry[4]) for result in results for entry in result["placed"])


def write_switches(path, rounds):
    lines = []
    for round_name, round_results in rounds:
        for lane, result in enumerate(round_results):
            for direction, kind, sign, offset, error in result["placed"]:
                lines.append(f"{round_name} {lane} {direction} {kind} {'after' if sign > 0 else 'before'} "
                             f"{offset:.1f} {error:.1f}")
    path.write_text("round lane switch edge side sel_minus_edge_ps sel_minus_aim_ps\n" + "\n".join(lines) + "\n")


def main():
    began = monotonic()
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", help="run outside signoff at this corner")
    args = parser.parse_args()
    setting = spice.Setting(args.corner, spice.ROOT / "build" / "runs" / f"mux-{args.corner}" if args.corner else None)
    band, vc = ring.operating_point(setting.corner)

    # clk_pll runs free, so the second round places sel from the edges that the first measured. The
    # lanes differ only in sel, which moves clk_pll's edges by a few ps, so the first round is one
    # run of the first lane from nominal edges. It stops past the last window that it predicts, so
    # its last switch is not counted.
    stop = ref_edge(LAST_EDGE) + 2e-9
    index, after = LANES[0][-1][3]
    probe_stop = ref_edge(index) + after + WINDOW + 3e-9
    stuck = [Stuck(True), Stuck(False)]

    def tile_decks(plans, end):
        return [(name, deck(setting, band, vc, times, end, name)) for name, _, times, _ in plans]

    # the runs with clk_pll stopped share the first round's two processes
    first_plans = lane_plans([Prediction.nominal(stop)], "nominal")
    run_decks(setting.folder, tile_decks(first_plans, probe_stop) + [(case.name, case.deck(setting)) for case in stuck])
    first = [measure(setting.vdd, setting.folder / f"{name}.txt", lane, times, aims, probe_stop, False, DIVIDER_STOP)
             for name, lane, times, aims in first_plans]
    stopped = [measure_stuck(setting.vdd, setting.folder / f"{case.name}.txt", case.sel_times, case.stop)
               for case in stuck]

    second_plans = lane_plans([first[0]["prediction"]] * len(LANES), "aimed")
    run_decks(setting.folder, tile_decks(second_plans, stop))
    second = [measure(setting.vdd, setting.folder / f"{name}.txt", lane, times, aims, stop, True, DIVIDER_STOP)
              for name, lane, times, aims in second_plans]
    lanes = first + second
    write_switches(setting.folder / "switches.txt", (("nominal", first), ("aimed", second)))

    for result in lanes:
        frequency = result["f_pll"]
        if abs(frequency - TARGET) > TOLERANCE * TARGET:
            raise edges.MeasurementError(f"clk_pll at {frequency / 1e6:.1f} MHz, more than 2% from 600 MHz")

    # the aimed round must land every sel edge on its own side of the edge it aims at
    worst_error = aim_error(second)
    escape_ns, escape_pulse = stuck_figures(stopped)
    results = lanes + stopped

    print(f"band = {band}")
    print(f"vc = {vc:.4f}")
    print(f"f_pll_mhz = {np.mean([result['f_pll'] for result in lanes]) / 1e6:.2f}")
    print(f"switches = {sum(result['switches'] for result in results)}")
    print(f"aim_error_ps = {worst_error:.1f}")
    print(f"lanes_min_pulse_pct = {min(result['min'] for result in lanes):.2f}")
    print(f"stuck_min_pulse_pct = {escape_pulse:.2f}")
    print(f"min_high_pct = {min(result['high'] for result in results):.2f}")
    print(f"min_low_pct = {min(result['low'] for result in results):.2f}")
    print(f"min_pulse_pct = {min(result['min'] for result in results):.2f}")
    for case, result in zip(stuck, stopped):
        print(f"{case.name}_escape_ns = {result['escape'] * 1e9:.2f}")
    print(f"escape_ns = {escape_ns * 1e9:.2f}")
    print(f"bench_s = {monotonic() - began:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

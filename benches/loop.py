"""Closed loop at N = 12: acquisition from vc near its lock value and a phase error, then lock.

The sign-off form takes three runs: the settling run with the oscillator and divider fitted to this
corner's block runs, ten reference cycles on transistors started in lock, and the phase step on
transistors that the model is compared with. CLORAIL_LOOP=whole runs the whole loop on transistors
from its preset start for CYCLES reference cycles in place of the first two (make loop)."""
import argparse
import json
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from time import monotonic

import numpy as np

from benches import model as blocks
from clorail import edges, looptop, model, plant, ring, spice

N = 12
F_REF = 50e6
TARGET = N * F_REF
START_OFFSET = 2.5e-9
RELEASE = 20e-9
CYCLES = 105
JUDGED = 50
# the phase step's response: rise, overshoot and most of its decay (model_step.png)
STEP_CYCLES = 40
LOCK_CYCLES = 10
# the run in lock starts once vreg's decoupling has charged (ring.SETTLE): the phase detector is
# released LOCK_RELEASE before an fb edge and the reference's source starts LOCK_OFFSET ahead of it,
# about 0.2 ns at the detector after the reference buffer, so fb is late and up must win
LOCK_OFFSET = 300e-12
LOCK_RELEASE = 5e-9
# a cycle whose error is smaller than this is not judged for the correction's sign
SIGN_ERROR = 20e-12
# the supply's current is averaged over the run in lock's last cycles, after vreg has settled
POWER_CYCLES = 5
# ref, fb, vc, the supply's current, up and dn
WAVES = 6
# the fitted run has no transistor ring, so its steps are set by the pump's pulses and fb's edges
FITTED_STEP = "100p"


def trim_for(gain, icp):
    """Pump trim whose measured current puts Icp Kvco/N on the plan's product, as gain calibration will."""
    return looptop.trim_by_product(icp, gain, N)


def feedback_edges(setting, band, trim, vc, until=RELEASE, held=False):
    """Times of fb's rising edges after reset in the loop's own deck, with the reference held low,
    up to the first one after until.

    Up to fb's first edge the run is the loop run itself, since the phase detector has seen no edge
    yet, so the reference then starts START_OFFSET after that edge whatever the regulator's start-up
    does. With held the detector stays in reset, as the logic holds it before acquire, so the ring
    runs free on the filter's vc and every edge is that of the run in lock up to the detector's release."""
    # a held run needs only the first edge after until, one fb period at most
    stop = until + 1.25 * N / TARGET + 5e-9 if held else max(RELEASE, until) + 3 * N / TARGET + 10e-9
    deck = loop_deck(setting, band, trim, vc, None, stop, "start", pfd_release=None if held else RELEASE)
    found, pulses = start_edges(setting, deck, "start", "start run")
    if held and np.any(pulses > setting.vdd / 2):
        raise edges.MeasurementError("start run: up or dn rose with the phase detector held in reset")
    if not np.any(found >= until):
        raise edges.MeasurementError(f"start run: no fb edge after {until * 1e9:.1f} ns")
    return found


def start_edges(setting, deck, name, run):
    """fb's rising edges after RELEASE in a run with the reference held low, and up and dn's samples."""
    spice.run(deck, setting.folder, name)
    time, (ref, fb, _, _, up, dn) = edges.read_waves(setting.folder / f"{name}.txt", WAVES)
    quiet_start(setting, time, ref, fb, up, dn, run)
    keep = time > RELEASE
    return edges.crossings(time[keep], fb[keep], setting.vdd / 2), np.concatenate([up, dn])


def quiet_start(setting, time, ref, fb, up, dn, run):
    """up and dn low from the start until the first edge of either input, as the logic leaves them.

    Prints both at that edge; a phase detector that comes out of the operating point set would
    charge the filter before the loop has seen an edge."""
    level = setting.vdd / 2
    first = [found[0] for found in (edges.crossings(time, ref, level), edges.crossings(time, fb, level)) if found.size]
    if not first:
        raise edges.MeasurementError(f"{run}: neither input of the phase detector has an edge")
    edge = min(first)
    before = time < edge
    print(f"{run.replace(' ', '_')}_up_v = {np.interp(edge, time, up):.4f}")
    print(f"{run.replace(' ', '_')}_dn_v = {np.interp(edge, time, dn):.4f}")
    for name, wave in (("up", up), ("dn", dn)):
        high = before & (np.asarray(wave) > level)
        if np.any(high):
            raise edges.MeasurementError(
                f"{run}: {name} is high at {time[high][0] * 1e9:.3f} ns, before the first input edge at {edge * 1e9:.3f} ns")
    return edge


def tied_codes(band, trim):
    """The logic's codes in lock as tie cells; pfd_rst comes from its own source."""
    codes = looptop.codes(band, trim, N)
    codes.pop("pfd_rst")
    return codes


def loop_sources(setting, ref_start, pfd_release):
    """Supply, reference from ref_start (held low when None), the resets and the tie cells of a loop deck."""
    vdd = setting.vdd
    period = 1 / F_REF
    reference = "dc 0" if ref_start is None else \
        f"pulse(0 {vdd} {ref_start:.6g} 100p 100p {period / 2 - 100e-12:.6g} {period:.6g})"
    return f"""vsup vdd_src 0 {vdd}
rsup vdd_src vdd 0.5
vref ref_src 0 {reference}
rref ref_src ref_in 50
{looptop.reset_source(setting, RELEASE)}
{looptop.pfd_reset_source(setting, pfd_release)}
{looptop.TIES}"""


def loop_deck(setting, band, trim, vc, ref_start, stop=None, name="loop", cycles=CYCLES, clock=False,
              pfd_release=RELEASE):
    """The whole loop on transistors from reset, the reference from ref_start (held low when None).

    The divider's reset is released at RELEASE and the phase detector's at pfd_release (never when
    None). clock adds clk_pll as a seventh column, for the count of the run in lock."""
    if stop is None:
        stop = ref_start + cycles / F_REF
    return f"""clorail loop at N = {N}
{setting.includes(top=True)}
{loop_sources(setting, ref_start, stop + 1e-9 if pfd_release is None else pfd_release)}
xpll {looptop.connect(looptop.PLL_PORTS, tied_codes(band, trim))} clorail_pll
xmux_in clk_pll nc_mux vdd 0 sg13g2_buf_2
cmux clk_pll 0 10f
.ic v(vc)={vc} v(xpll.xlf.mid)={vc}
* default reltol and KLU: the whole loop runs 2.3 times faster than at reltol=1e-4
.option method=trap klu
.save v(ref) v(fb) v(vc) i(vsup) v(xpll.up) v(xpll.dn){" v(clk_pll)" if clock else ""}
.control
tran 20p {stop:.6g} 0 30p
wrdata {name}.txt v(ref) v(fb) v(vc) i(vsup) v(xpll.up) v(xpll.dn){" v(clk_pll)" if clock else ""}
.endc
.end
"""


def fitted_cells(setting, fit):
    """The loop top with the oscillator, level buffer and divider replaced by a model fitted at this corner.

    The pass device and vreg's decoupling stay as drawn, the ring and level buffer load vreg by
    the line through the band's runs, and an XSPICE oscillator runs at the frequency that those
    runs read at clk_pll for vreg. Its edges count down in a digital divider whose only analog
    output is fb, so no bridge at 600 MHz sets the time step."""
    top = spice.LOOP_TOP.read_text()
    top, count = re.subn(r"(?m)^\.subckt clorail_pll\b", ".subckt clorail_pll_fitted", top)
    if count != 1:
        raise spice.SimulationError("clorail_pll not found in the loop top")
    for instance in ("xosc", "xbuf", "xdiv"):
        top, count = re.subn(rf"(?m)^{instance}\b.*\n", "", top)
        if count != 1:
            raise spice.SimulationError(f"{instance} not found once in the loop top")

    # the fitted ring has no osc, oscb, clk_pll or clk_pre edges, so their wire loads are shorted to vss
    def unwired(match):
        return re.sub(r"(?<=\s)(osc|oscb|clk_pll|clk_pre)(?=\s)", "vss", match.group(0))
    top, count = re.subn(r"(?m)^xwires\b(?:.*\n\+)*.*\n", unwired, top)
    if count != 1:
        raise spice.SimulationError("xwires not found once in the loop top")
    top, count = re.subn(r"(?m)^\.ends clorail_pll\b.*$",
                         "xring vdd vss gate vreg rstb fb fitted_ring\n"
                         "rclk clk_pll vss 1meg\nrpre clk_pre vss 1meg\n.ends clorail_pll_fitted", top)
    if count != 1:
        raise spice.SimulationError("the loop top's .ends not found")
    vreg, frequency = fit["vreg"], fit["f_hz"]
    level = setting.vdd / 2
    return f""".include {spice.WIRES}
{top}
.subckt fitted_ring vdd vss gate vreg rstb fb
{chr(10).join(blocks.pass_lines(setting.cells))}
rload vreg load {fit["load_ohm"]:.6g}
vload load vss {fit["load_v"]:.6g}
arst [rstb] [rst_d] level
aring vreg ring_d ring
aenable [ring_d rst_d] counted enable
adiv counted fb_d divide
afb [fb_d] [fb] drive
.model level adc_bridge(in_low={level:.4g} in_high={level:.4g} rise_delay=1p fall_delay=1p)
.model ring d_osc(cntl_array=[{" ".join(f"{value:.6g}" for value in vreg)}]
+ freq_array=[{" ".join(f"{value:.6g}" for value in frequency)}]
+ duty_cycle=0.5 init_phase=0 rise_delay=1p fall_delay=1p)
.model enable d_and(rise_delay=1p fall_delay=1p)
.model divide d_fdiv(div_factor={N} high_cycles={N // 2} i_count=0 rise_delay=1p fall_delay=1p)
.model drive dac_bridge(out_low=0 out_high={setting.vdd:.6g} t_rise=50p t_fall=50p)
.ends fitted_ring
"""


def fitted_deck(setting, band, trim, vc, fit, ref_start, stop=None, name="settle"):
    """The loop of fitted_cells from reset, as loop_deck starts the transistor loop."""
    if stop is None:
        stop = ref_start + CYCLES / F_REF
    return f"""clorail loop at N = {N}, oscillator and divider fitted
{setting.includes()}
{fitted_cells(setting, fit)}
{loop_sources(setting, ref_start, RELEASE)}
xpll {looptop.connect(looptop.PLL_PORTS, tied_codes(band, trim))} clorail_pll_fitted
.ic v(vc)={vc} v(xpll.xlf.mid)={vc}
.option method=trap klu
.save v(ref) v(fb) v(vc) i(vsup) v(xpll.up) v(xpll.dn)
.control
tran 20p {stop:.6g} 0 {FITTED_STEP}
wrdata {name}.txt v(ref) v(fb) v(vc) i(vsup) v(xpll.up) v(xpll.dn)
.endc
.end
"""


def fit_ring(setting, rows, vc):
    """The fitted oscillator's table and load from one band's staircase (frequency, vreg, current at VC_POINTS).

    The table runs on straight to vreg 0 and to the supply, so the oscillator never leaves it."""
    frequency, vreg, current = (np.array(column, dtype=float) for column in zip(*rows))
    if np.any(np.diff(vreg) <= 0) or np.any(np.diff(frequency) <= 0):
        raise edges.MeasurementError("the band's frequency and vreg do not rise together with vc")
    low = frequency[0] - (frequency[1] - frequency[0]) / (vreg[1] - vreg[0]) * vreg[0]
    high = frequency[-1] + (frequency[-1] - frequency[-2]) / (vreg[-1] - vreg[-2]) * (setting.vdd - vreg[-1])
    if vreg[-1] >= setting.vdd:
        raise edges.MeasurementError("vreg reaches the supply in the band's runs")
    load_ohm, load_v = blocks.load_line(vreg, current, blocks.VC_POINTS, vc)
    return {
        "vreg": [0.0, *vreg, setting.vdd],
        "f_hz": [max(low, 1e6), *frequency, high],
        "load_ohm": load_ohm,
        "load_v": load_v,
    }


def fitted_feedback_edge(setting, band, trim, vc, fit):
    """fb's first rising edge after reset in the fitted loop, with the reference held low."""
    stop = RELEASE + 3 * N / TARGET + 10e-9
    deck = fitted_deck(setting, band, trim, vc, fit, None, stop, "settle_start")
    found, _ = start_edges(setting, deck, "settle_start", "settle start run")
    if not found.size:
        raise edges.MeasurementError("settle start run: no fb edge")
    return float(found[0])


def measure(setting, path, cycles=CYCLES, run="loop run"):
    time, (ref, fb, vc, current, up, dn) = edges.read_waves(path, WAVES)
    quiet_start(setting, time, ref, fb, up, dn, run)
    level = setting.vdd / 2
    ref_edges = edges.crossings(time, ref, level)
    fb_edges = edges.crossings(time, fb, level)
    paired, errors = edges.phase_errors(ref_edges, fb_edges)
    if paired[0] != ref_edges[0]:
        raise edges.MeasurementError("the first reference edge has no fb edge within half a period")
    if len(errors) < cycles - 2:
        raise edges.MeasurementError(f"{len(errors)} reference edges paired, {cycles} expected")
    judged = errors[-min(JUDGED, len(errors) - 1):]
    window = (time >= ref_edges[-len(judged) - 1]) & (time <= ref_edges[-1])
    supply = -ring.average(time[window], current[window])
    return {
        "start_error_ps": abs(errors[0]) * 1e12,
        "last_error_ps": errors[-1] * 1e12,
        "phase_error_ps": float(np.max(np.abs(judged))) * 1e12,
        "mean_error_ps": float(np.mean(judged)) * 1e12,
        "power_mw": supply * setting.vdd * 1e3,
        "vc_end": ring.average(time[window], vc[window]),
        "f_out_mhz": N * edges.mean_frequency(fb_edges[-JUDGED:]) / 1e6,
        "trace": np.column_stack([paired, errors, np.interp(paired, time, vc)]),
    }


def pulse_widths(time, wave, level, centres, period):
    """Total high time of wave within half a period of each centre."""
    rises = edges.crossings(time, wave, level, True)
    falls = edges.crossings(time, wave, level, False)
    widths = np.zeros(len(centres))
    for rise in rises:
        later = falls[falls > rise]
        if later.size == 0:
            raise edges.MeasurementError(f"a pulse rising at {rise * 1e9:.3f} ns never ends")
        index = int(np.argmin(np.abs(np.asarray(centres) - rise)))
        if abs(centres[index] - rise) <= period / 2:
            widths[index] += later[0] - rise
    return widths


def check_in_lock(setting, path, cycles=LOCK_CYCLES):
    """The run in lock: every fb period counts N clk_pll periods, and each cycle's correction has the
    error's sign (fb late, up's pulse the longer). Returns the figures, and fails on a wrong count or sign."""
    time, (ref, fb, vc, current, up, dn, clock) = edges.read_waves(path, WAVES + 1)
    quiet_start(setting, time, ref, fb, up, dn, "lock run")
    level = setting.vdd / 2
    period = 1 / F_REF
    ref_edges = edges.crossings(time, ref, level)
    fb_edges = edges.crossings(time, fb, level)
    paired, errors = edges.phase_errors(ref_edges, fb_edges)
    if paired[0] != ref_edges[0] or len(errors) < cycles - 1:
        raise edges.MeasurementError(f"lock run: {len(errors)} of {cycles} reference edges paired from the first")

    # clk_pll periods in each fb period from the first paired one
    counted = fb_edges[fb_edges >= paired[0] + errors[0] - 1e-12]
    rising = edges.crossings(time, clock, level)
    counts = np.array([np.count_nonzero((rising >= start) & (rising < stop))
                       for start, stop in zip(counted[:-1], counted[1:])])
    if counts.size < cycles - 2:
        raise edges.MeasurementError(f"lock run: {counts.size} whole fb periods, {cycles - 2} at least expected")

    # each cycle's correction: up's less dn's high time, against the error
    difference = pulse_widths(time, up, level, paired, period) - pulse_widths(time, dn, level, paired, period)
    judged = np.abs(errors) >= SIGN_ERROR
    wrong = judged & (np.sign(difference) != np.sign(errors))
    if errors[0] < SIGN_ERROR:
        raise edges.MeasurementError(f"lock run: first error {errors[0] * 1e12:.1f} ps, fb late by "
                                     f"{SIGN_ERROR * 1e12:.0f} ps at least expected")

    window = (time >= paired[-POWER_CYCLES - 1]) & (time <= paired[-1])
    supply = -ring.average(time[window], current[window])
    return {
        "counts": counts,
        "count_errors": int(np.count_nonzero(counts != N)),
        "errors": errors,
        "judged": int(np.count_nonzero(judged)),
        "wrong_sign": int(np.count_nonzero(wrong)),
        "power_mw": supply * setting.vdd * 1e3,
    }


def step_start(setting, path):
    """First fb edge after the divider's release and first reference edge of the loop run."""
    time, (ref, fb, *_) = edges.read_waves(path, WAVES)
    level = setting.vdd / 2
    fb_edges = edges.crossings(time, fb, level)
    fb_edges = fb_edges[fb_edges > RELEASE]
    ref_edges = edges.crossings(time, ref, level)
    if fb_edges.size == 0 or ref_edges.size == 0:
        raise edges.MeasurementError("loop run: no fb or reference edge")
    return float(fb_edges[0]), float(ref_edges[0])


def plant_params(setting, band, vc, gain, icp, leak, stand_ins):
    """Plant parameters for the phase step: the locked band's line, the filter, the pump and the regulator.

    The locked band's line is the one through the band search's two tuning runs, which puts the
    target at vc, so the model starts at the transistors' frequency. The staircase of that band
    gives the ring's load for the regulator. Only the locked band is measured, so the other bands'
    rows are NaN."""
    filt = blocks.measure_filter(setting)
    reset = blocks.measure_pfd(setting)
    rows = blocks.band_runs(setting, [band], "step_band")[band]
    if "clorail_regamp" in stand_ins or "clorail_osc" in stand_ins:
        poles = []
        print("note: regulator stood in, so the model has no regulator poles")
    else:
        poles = blocks.measure_regulator(setting, rows, vc)["poles"]
    curves = [[float("nan")] * len(blocks.VC_POINTS) for _ in range(8)]
    curves[band] = [TARGET + gain * (point - vc) for point in blocks.VC_POINTS]
    path = setting.folder / "step_plant.toml"
    model.write_params(path, blocks.params_table(setting, curves, icp, leak, filt, reset, poles),
                       f"plant parameters written by benches/loop.py at {setting.corner}; only band {band} is measured")
    return path, filt, poles, rows


def compare(setting, params_path, band, trim, vc, lock_trace, path, cycles):
    """Phase step of the model from the transistor run's start, and its largest departure in % of the first error.

    The divider is held in reset until RELEASE, so nothing moves before its first edge. The model's
    time is shifted to put that edge half a divider cycle after its start, because the plant's
    divider runs from time zero and would give early fb edges."""
    params = plant.load_params(params_path)
    fb_first, ref_first = step_start(setting, path)
    shift = fb_first - 0.5 * N / params.frequency(band, vc)
    times, errors = plant.phase_step(params, N, band, trim, vc, fb_first - shift, ref_first - shift, cycles)
    times = times + shift
    np.savetxt(setting.folder / "step_model.txt", np.column_stack([times, errors]), header="t_ref_s error_s")
    return model.step_error(times, errors, lock_trace[:, 0], lock_trace[:, 1])


def main():
    began = monotonic()
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", help="run outside signoff at this corner")
    parser.add_argument("--stand-in", default="", help="comma-separated cells to take from spice/behavioural")
    parser.add_argument("--saved", action="store_true", help="compare the model with the runs already in the folder")
    args = parser.parse_args()
    setting = spice.Setting(args.corner, spice.ROOT / "build" / "runs" / f"loop-{args.corner}" if args.corner else None)
    if args.stand_in:
        setting.stand_in(args.stand_in.split(","))
    form = os.environ.get("CLORAIL_LOOP", "")
    if form not in ("", "whole"):
        print(f"CLORAIL_LOOP={form!r}: only 'whole' or unset", file=sys.stderr)
        return 2
    whole = form == "whole"
    step_name, step_cycles = ("loop", CYCLES) if whole else ("step", STEP_CYCLES)

    stand_ins = args.stand_in.split(",") if args.stand_in else []
    start_path = setting.folder / "loop_start.json"
    if args.saved:
        start = json.loads(start_path.read_text())
        band, vc, gain, trim, leak = (start[key] for key in ("band", "vc", "gain", "trim", "leak"))
        icp = np.array(start["icp"])
        params_path, filt, poles, rows = plant_params(setting, band, vc, gain, icp, leak, stand_ins)
    else:
        # the band is the corner's table entry (band search's result on this netlist); vc and the gain
        # come from the search's own two tuning runs in that band
        band, vc, gain = ring.tune_in_bands(setting, TARGET, [ring.operating_point(setting.corner)[0]])
        icp, leak = looptop.measure_pump(setting, vc)
        trim = trim_for(gain, icp)
        start_path.write_text(json.dumps({"band": band, "vc": vc, "gain": gain, "trim": trim, "leak": leak,
                                          "icp": list(icp)}))
        settled = RELEASE if whole else ring.SETTLE
        fb_edges = feedback_edges(setting, band, trim, vc, until=settled, held=not whole)
        fb_first, fb_settled = fb_edges[0], fb_edges[fb_edges >= settled][0]
        step_deck = loop_deck(setting, band, trim, vc, fb_first + START_OFFSET, name=step_name, cycles=step_cycles)
        # the model's block runs and the shorter runs need nothing from the phase step, so they run beside it
        with ThreadPoolExecutor(1) as pool:
            step_run = pool.submit(spice.run, step_deck, setting.folder, step_name)
            params_path, filt, poles, rows = plant_params(setting, band, vc, gain, icp, leak, stand_ins)
            if not whole:
                fit = fit_ring(setting, rows, vc)
                settle_start = fitted_feedback_edge(setting, band, trim, vc, fit) + START_OFFSET
                spice.run(fitted_deck(setting, band, trim, vc, fit, settle_start), setting.folder, "settle")
                spice.run(loop_deck(setting, band, trim, vc, fb_settled - LOCK_OFFSET, name="in_lock",
                                    cycles=LOCK_CYCLES, clock=True, pfd_release=fb_settled - LOCK_RELEASE),
                          setting.folder, "in_lock")
            step_run.result()

    step = measure(setting, setting.folder / f"{step_name}.txt", step_cycles, f"{step_name} run")
    step_trace = step.pop("trace")
    np.savetxt(setting.folder / f"{step_name}_trace.txt", step_trace, header="t_ref_s error_s vc_v")
    if whole:
        result, trace, power = step, step_trace, step["power_mw"]
    else:
        result = measure(setting, setting.folder / "settle.txt", CYCLES, "settle run")
        trace = result.pop("trace")
        in_lock = check_in_lock(setting, setting.folder / "in_lock.txt")
        power = in_lock["power_mw"]
    source = "every block extracted" if whole else "oscillator, level buffer and divider fitted, the rest extracted"
    np.savetxt(setting.folder / "lock.txt", trace, header=f"{source}: t_ref_s error_s vc_v")

    print(f"band = {band}")
    print(f"trim = {trim}")
    print(f"vc_start = {vc:.4f}")
    print(f"kvco_mhz_per_v = {gain / 1e6:.1f}")
    if whole:
        print(f"note: every loop figure below comes from one run of {CYCLES} reference cycles, every block as "
              f"transistors ({step_name}.sp)")
    else:
        print(f"note: phase_error_ps, start_error_ps, mean_error_ps, vc_end and f_out_mhz come from the settling run "
              f"of {CYCLES} reference cycles with the oscillator, level buffer and divider fitted to this corner's "
              f"band runs (settle.sp); power_mw and the in_lock figures from {LOCK_CYCLES} reference cycles on "
              f"transistors started in lock (in_lock.sp); step_error_pct from the phase step of {STEP_CYCLES} "
              f"reference cycles on transistors (step.sp) against the model")
    print(f"phase_error_ps = {result['phase_error_ps']:.4g}")
    print(f"start_error_ps = {result['start_error_ps']:.4g}")
    print(f"power_mw = {power:.4g}")
    for name in ("mean_error_ps", "vc_end", "f_out_mhz"):
        print(f"{name} = {result[name]:.5g}")
    if not whole:
        print(f"in_lock_counts = {' '.join(str(count) for count in in_lock['counts'])}")
        print(f"in_lock_count_errors = {in_lock['count_errors']}")
        print(f"in_lock_first_error_ps = {in_lock['errors'][0] * 1e12:.1f}")
        print(f"in_lock_last_error_ps = {in_lock['errors'][-1] * 1e12:.1f}")
        print(f"in_lock_judged_cycles = {in_lock['judged']}")
        print(f"in_lock_wrong_sign = {in_lock['wrong_sign']}")
        print(f"step_start_error_ps = {step['start_error_ps']:.4g}")
        print(f"step_last_error_ps = {step['last_error_ps']:.4g}")

    # model against transistors
    print(f"icp_ua = {icp[trim] * 1e6:.3f}")
    print(f"filter_r_kohm = {filt['r'] / 1e3:.3f}")
    print(f"filter_c1_pf = {filt['c1'] * 1e12:.2f}")
    for index, pole in enumerate(poles):
        print(f"regulator_pole{index}_mhz = {pole / 1e6:.2f}")
    step_error = compare(setting, params_path, band, trim, vc, step_trace, setting.folder / f"{step_name}.txt",
                         step_cycles)
    print(f"step_error_pct = {step_error:.2f}")
    print(f"bench_s = {monotonic() - began:.0f}")
    if not whole and (in_lock["count_errors"] or in_lock["wrong_sign"] or not in_lock["judged"]):
        print("lock run: a wrong count or a correction of the wrong sign, or no cycle to judge", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

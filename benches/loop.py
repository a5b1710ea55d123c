"""Closed loop on transistors at N = 12: acquisition from vc near its lock value and a phase error, then lock."""
import argparse
import json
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
# ref, fb, vc, the supply's current, up and dn
WAVES = 6


def trim_for(gain, icp):
    """Pump trim whose measured current puts Icp Kvco/N on the plan's product, as gain calibration will."""
    return looptop.trim_by_product(icp, gain, N)


def first_feedback_edge(setting, band, trim, vc):
    """Time of fb's first rising edge after reset in the loop's own deck, with the reference held low.

    Up to that edge the run is the loop run itself, since the phase detector has seen no edge yet, so
    the reference then starts START_OFFSET after it whatever the regulator's start-up does."""
    stop = RELEASE + 3 * N / TARGET + 10e-9
    spice.run(loop_deck(setting, band, trim, vc, None, stop, "start"), setting.folder, "start")
    time, (ref, fb, _, _, up, dn) = edges.read_waves(setting.folder / "start.txt", WAVES)
    quiet_start(setting, time, ref, fb, up, dn, "start run")
    keep = time > RELEASE
    return float(edges.crossings(time[keep], fb[keep], setting.vdd / 2)[0])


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


def loop_deck(setting, band, trim, vc, ref_start, stop=None, name="loop"):
    """The whole loop on transistors from reset, the reference from ref_start (held low when None)."""
    vdd = setting.vdd
    period = 1 / F_REF
    if stop is None:
        stop = ref_start + CYCLES * period
    reference = "dc 0" if ref_start is None else \
        f"pulse(0 {vdd} {ref_start:.6g} 100p 100p {period / 2 - 100e-12:.6g} {period:.6g})"
    codes = looptop.codes(band, trim, N)
    codes.pop("pfd_rst")
    return f"""clorail loop at N = {N}
{setting.includes(top=True)}
vsup vdd_src 0 {vdd}
rsup vdd_src vdd 0.5
vref ref_src 0 {reference}
rref ref_src ref_in 50
{looptop.reset_source(setting, RELEASE)}
{looptop.pfd_reset_source(setting, RELEASE)}
{looptop.TIES}
xpll {looptop.connect(looptop.PLL_PORTS, codes)} clorail_pll
xmux_in clk_pll nc_mux vdd 0 sg13g2_buf_2
cmux clk_pll 0 10f
.ic v(vc)={vc} v(xpll.xlf.mid)={vc}
* default reltol and KLU: the whole loop runs 2.3 times faster than at reltol=1e-4
.option method=trap klu
.save v(ref) v(fb) v(vc) i(vsup) v(xpll.up) v(xpll.dn)
.control
tran 20p {stop:.6g} 0 30p
wrdata {name}.txt v(ref) v(fb) v(vc) i(vsup) v(xpll.up) v(xpll.dn)
.endc
.end
"""


def measure(setting, path):
    time, (ref, fb, vc, current, up, dn) = edges.read_waves(path, WAVES)
    quiet_start(setting, time, ref, fb, up, dn, "loop run")
    level = setting.vdd / 2
    ref_edges = edges.crossings(time, ref, level)
    fb_edges = edges.crossings(time, fb, level)
    paired, errors = edges.phase_errors(ref_edges, fb_edges)
    if paired[0] != ref_edges[0]:
        raise edges.MeasurementError("the first reference edge has no fb edge within half a period")
    if len(errors) < CYCLES - 2:
        raise edges.MeasurementError(f"{len(errors)} reference edges paired, {CYCLES} expected")
    judged = errors[-JUDGED:]
    window = (time >= ref_edges[-JUDGED - 1]) & (time <= ref_edges[-1])
    supply = -ring.average(time[window], current[window])
    return {
        "start_error_ps": abs(errors[0]) * 1e12,
        "phase_error_ps": float(np.max(np.abs(judged))) * 1e12,
        "mean_error_ps": float(np.mean(judged)) * 1e12,
        "power_mw": supply * setting.vdd * 1e3,
        "vc_end": ring.average(time[window], vc[window]),
        "f_out_mhz": N * edges.mean_frequency(fb_edges[-JUDGED:]) / 1e6,
        "trace": np.column_stack([paired, errors, np.interp(paired, time, vc)]),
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
    if "clorail_regamp" in stand_ins or "clorail_osc" in stand_ins:
        poles = []
        print("note: regulator stood in, so the model has no regulator poles")
    else:
        rows = blocks.band_runs(setting, [band], "step_band")[band]
        poles = blocks.measure_regulator(setting, rows, vc)["poles"]
    curves = [[float("nan")] * len(blocks.VC_POINTS) for _ in range(8)]
    curves[band] = [TARGET + gain * (point - vc) for point in blocks.VC_POINTS]
    path = setting.folder / "step_plant.toml"
    model.write_params(path, blocks.params_table(setting, curves, icp, leak, filt, reset, poles),
                       f"plant parameters written by benches/loop.py at {setting.corner}; only band {band} is measured")
    return path, filt, poles


def compare(setting, params_path, band, trim, vc, lock_trace):
    """Phase step of the model from the transistor run's start, and its largest departure in % of the first error.

    The divider is held in reset until RELEASE, so nothing moves before its first edge. The model's
    time is shifted to put that edge half a divider cycle after its start, because the plant's
    divider runs from time zero and would give early fb edges."""
    params = plant.load_params(params_path)
    fb_first, ref_first = step_start(setting, setting.folder / "loop.txt")
    shift = fb_first - 0.5 * N / params.frequency(band, vc)
    times, errors = plant.phase_step(params, N, band, trim, vc, fb_first - shift, ref_first - shift, CYCLES)
    times = times + shift
    np.savetxt(setting.folder / "step_model.txt", np.column_stack([times, errors]), header="t_ref_s error_s")
    return model.step_error(times, errors, lock_trace[:, 0], lock_trace[:, 1])


def main():
    began = monotonic()
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", help="run outside signoff at this corner")
    parser.add_argument("--stand-in", default="", help="comma-separated cells to take from spice/behavioural")
    parser.add_argument("--saved", action="store_true", help="compare the model with the loop run already in the folder")
    args = parser.parse_args()
    setting = spice.Setting(args.corner, spice.ROOT / "build" / "runs" / f"loop-{args.corner}" if args.corner else None)
    if args.stand_in:
        setting.stand_in(args.stand_in.split(","))

    stand_ins = args.stand_in.split(",") if args.stand_in else []
    start_path = setting.folder / "loop_start.json"
    if args.saved:
        start = json.loads(start_path.read_text())
        band, vc, gain, trim, leak = (start[key] for key in ("band", "vc", "gain", "trim", "leak"))
        icp = np.array(start["icp"])
        params_path, filt, poles = plant_params(setting, band, vc, gain, icp, leak, stand_ins)
    else:
        # the band is the corner's table entry (band search's result on this netlist); vc and the gain
        # come from the search's own two tuning runs in that band
        band, vc, gain = ring.tune_in_bands(setting, TARGET, [ring.operating_point(setting.corner)[0]])
        icp, leak = looptop.measure_pump(setting, vc)
        trim = trim_for(gain, icp)
        start_path.write_text(json.dumps({"band": band, "vc": vc, "gain": gain, "trim": trim, "leak": leak,
                                          "icp": list(icp)}))
        ref_start = first_feedback_edge(setting, band, trim, vc) + START_OFFSET
        # the model's block runs need nothing from the loop run, so they run beside it
        with ThreadPoolExecutor(1) as pool:
            lock_run = pool.submit(spice.run, loop_deck(setting, band, trim, vc, ref_start), setting.folder, "loop")
            params_path, filt, poles = plant_params(setting, band, vc, gain, icp, leak, stand_ins)
            lock_run.result()
    result = measure(setting, setting.folder / "loop.txt")
    trace = result.pop("trace")
    np.savetxt(setting.folder / "lock.txt", trace, header="t_ref_s error_s vc_v")

    print(f"band = {band}")
    print(f"trim = {trim}")
    print(f"vc_start = {vc:.4f}")
    print(f"kvco_mhz_per_v = {gain / 1e6:.1f}")
    for name in ("phase_error_ps", "start_error_ps", "power_mw"):
        print(f"{name} = {result[name]:.4g}")
    for name in ("mean_error_ps", "vc_end", "f_out_mhz"):
        print(f"{name} = {result[name]:.5g}")

    # model against transistors
    print(f"icp_ua = {icp[trim] * 1e6:.3f}")
    print(f"filter_r_kohm = {filt['r'] / 1e3:.3f}")
    print(f"filter_c1_pf = {filt['c1'] * 1e12:.2f}")
    for index, pole in enumerate(poles):
        print(f"regulator_pole{index}_mhz = {pole / 1e6:.2f}")
    print(f"step_error_pct = {compare(setting, params_path, band, trim, vc, trace):.2f}")
    print(f"bench_s = {monotonic() - began:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

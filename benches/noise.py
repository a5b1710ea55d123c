"""Noise sources of the loop near 600 MHz, as estimates from ngspice at one corner."""
import argparse
import sys
import time

import numpy as np

from benches import loop as loop_bench
from clorail import edges, loopgain, noise, ring, spice

TARGET = 600e6
GAIN_STEP = 0.02
GAIN_SPAN = ring.SETTLE + 60e-9

KICKS = 24
SPACING = 8 + 1 / KICKS
KICK_START = 80e-9
KICK_CHARGE = 20e-15
KICK_RAMP = 5e-12
KICK_FLAT = 10e-12
STEPS_A_CYCLE = 200
BIAS_POINTS = 16

SWEEP = "dec 10 1e3 1e9"
MAX_OFFSET = 1e8
RING_NODES = ("xosc.ring1", "xosc.ring2", "xosc.ring3")
REGULATOR = ("xreg.", "xbias.", "xbuf.", "xosc.xmpass.")
PUMP = ("xcp.", "xbias.")
RESISTOR = ("xlf.xrf",)

F_REF = 50e6
RESET_START = 2e-9
RESET_PERIOD = 10e-9
REGULATOR_POLE = 50e6


def gains(setting, band, vc, ff_en):
    """Frequency, vc to f and vreg to f, from two tuning points either side of vc."""
    low, high = ring.sweep(setting, [(band, vc - GAIN_STEP), (band, vc + GAIN_STEP)],
                           "noise_gain", ff_en, span=GAIN_SPAN)
    if high["f_hz"] <= low["f_hz"] or high["vreg"] <= low["vreg"]:
        raise edges.MeasurementError(f"frequency or vreg does not rise with vc: {low} {high}")
    return {
        "f_hz": 0.5 * (low["f_hz"] + high["f_hz"]),
        "kvco_hz_per_v": (high["f_hz"] - low["f_hz"]) / (2 * GAIN_STEP),
        "kvreg_hz_per_v": (high["f_hz"] - low["f_hz"]) / (high["vreg"] - low["vreg"]),
        "vreg": 0.5 * (low["vreg"] + high["vreg"]),
    }


def kick_times(f_hz):
    # the kicks walk through the cycle by 1/KICKS at each step, so an error in the period
    # only changes the pitch of the walk and the phases stay spread over the cycle
    period = 1 / f_hz
    return KICK_START + period * SPACING * np.arange(KICKS)


def kick_source(times):
    """Current pulses into the ring's first node, each KICK_CHARGE."""
    level = KICK_CHARGE / (KICK_RAMP + KICK_FLAT)
    points = ["0 0"]
    for start in times:
        for offset, value in ((0, 0), (KICK_RAMP, level), (KICK_RAMP + KICK_FLAT, level),
                              (2 * KICK_RAMP + KICK_FLAT, 0)):
            points.append(f"{start + offset:.6e} {value:.6e}")
    return f"ikick 0 {RING_NODES[0]} pwl({' '.join(points)})"


def isf(setting, band, vc, ff_en, f_hz):
    """Impulse sensitivity of the ring's first node, and the ring's node voltages over one clean cycle."""
    times = kick_times(f_hz)
    stop = times[-1] + SPACING / f_hz
    step = 1 / (f_hz * STEPS_A_CYCLE)
    probes = " ".join(f"v({node})" for node in RING_NODES)
    deck = f"""noise_isf: charge kicks into the ring
{ring.ring_bench(setting, ff_en, band=band, vc=vc, vc_cap="1p")}
{kick_source(times)}
.ic v(vc)={vc}
.option method=trap reltol=1e-5
.save v(clk_pll) {probes} v(vreg)
.control
tran {step:.4g} {stop:.6g} 0 {step:.4g}
wrdata noise_isf.txt v(clk_pll) {probes} v(vreg)
.endc
.end
"""
    spice.run(deck, setting.folder, "noise_isf")
    return read_isf(setting, times, f_hz)


def read_isf(setting, times, f_hz):
    time, (clock, *nodes, vreg) = edges.read_waves(setting.folder / "noise_isf.txt", 5)
    clock_edges = edges.crossings(time, clock, setting.vdd / 2)

    # clean cycle before the first kick
    quiet = (time > times[0] - 6 / f_hz) & (time < times[0])
    supply = ring.average(time[quiet], vreg[quiet])
    ring_edges = edges.crossings(time, nodes[0], supply / 2)
    phases, sensitivity = noise.impulse_sensitivity(clock_edges, ring_edges, times, KICK_CHARGE)
    before = ring_edges[ring_edges < times[0] - 1 / f_hz]
    if before.size < 2:
        raise edges.MeasurementError("no clean cycle of the ring before the first kick")
    start, period = before[-1], before[-1] - before[-2]
    points = np.arange(BIAS_POINTS) / BIAS_POINTS
    bias = np.array([np.interp(start + points * period, time, node) for node in nodes])
    return {
        "isf_phase": phases,
        "isf_rad_per_c": sensitivity,
        "bias_phase": points,
        "bias_isf": noise.at_phases(phases, sensitivity, points),
        "bias_v": bias,
        "vreg": supply,
        "f_isf_hz": 1 / period,
    }


def noise_deck(setting, name, title, body, output, source, points):
    """One .noise for each list of alter lines in points, each written to NAME_k.raw."""
    runs = []
    for index, alters in enumerate(points):
        runs += alters + [
            "destroy all",
            f"noise {output} {source} {SWEEP} 1",
            "setplot noise1",
            f"write {name}_{index}.raw",
            "destroy all",
        ]
    deck = f"""{name}: {title}
{body}
.control
set filetype=ascii
{chr(10).join(runs)}
.endc
.end
"""
    # the sparse solver stays: KLU breaks .noise
    spice.run(deck, setting.folder, name)
    return [noise.read_noise(setting.folder / f"{name}_{index}.raw") for index in range(len(points))]


def forced_ring(setting, band, vc, ff_en, bias, vreg=None):
    """The regulated ring with its three nodes, and vreg when given, held at one point of the cycle."""
    lines = [ring.ring_bench(setting, ff_en, band=band, vc=vc, vc_cap="1p")]
    for index, node in enumerate(RING_NODES):
        lines.append(f"vnode{index + 1} {node} 0 dc {bias[index, 0]:.6f}" + (" ac 1" if index == 0 else ""))
    if vreg is not None:
        lines.append(f"vreg_hold vreg 0 dc {vreg:.6f}")
    return "\n".join(lines)


def bias_alters(bias):
    return [[f"alter vnode{node + 1} dc={bias[node, point]:.6f}" for node in range(len(RING_NODES))]
            for point in range(bias.shape[1])]


def ring_devices(setting, band, vc, ff_en, cycle):
    """Current noise into the ring's first node from each device of the ring's cell, at every bias point."""
    body = forced_ring(setting, band, vc, ff_en, cycle["bias_v"], cycle["vreg"]) + "\nhsense sense 0 vnode1 1"
    runs = noise_deck(setting, "noise_ring", "device noise into the ring's first node", body,
                      "v(sense)", "vnode1", bias_alters(cycle["bias_v"]))
    names = sorted(name for name in runs[0][1] if noise.inside(name, ("xosc.",)))
    if not names or any(sorted(name for name in devices if noise.inside(name, ("xosc.",))) != names
                        for _, devices, _ in runs):
        raise edges.MeasurementError("noise_ring: no ring devices, or a device list that changes between bias points")
    return runs[0][0], np.array([[devices[name] for _, devices, _ in runs] for name in names])


def regulator(setting, band, vc, ff_en, cycle):
    """Noise at vreg from the regulator, bias and level buffer, averaged over the ring's cycle."""
    body = forced_ring(setting, band, vc, ff_en, cycle["bias_v"])
    runs = noise_deck(setting, "noise_reg", "regulator output noise at vreg", body,
                      "v(vreg)", "vnode1", bias_alters(cycle["bias_v"]))
    spectra = [noise.select(devices, REGULATOR) for _, devices, _ in runs]
    return runs[0][0], np.mean(spectra, axis=0)


def pump_bench(setting, trim, vc):
    vdd = setting.vdd
    codes = "\n".join(f"vtrim{index} trim{index} 0 {bit * vdd}" for index, bit in enumerate(ring.bits(trim, 4)))
    return f"""{setting.includes()}
vsup vdd 0 {vdd}
ven en 0 {vdd}
vhold hold 0 0
{codes}
xbias vdd 0 en ib_cp ib_reg ib_buf clorail_bias
xreg_load ib_reg ib_reg 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
xbuf_load ib_buf ib_buf 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
xcp vdd 0 up upb dn dnb hold trim0 trim1 trim2 trim3 ib_cp vc clorail_cp
xwvc vc 0 cparasitic c=10f
vout vc 0 dc {vc:.6f} ac 1
hsense sense 0 vout 1
"""


def pump_current(setting, trim, vc):
    """Up and down currents of the pump into vc, and its output noise with both sources on."""
    vdd = setting.vdd
    body = pump_bench(setting, trim, vc) + f"""vup up 0 {vdd}
vupb upb 0 0
vdn dn 0 {vdd}
vdnb dnb 0 0
"""
    # both currents by .op first, then both sources on for the noise
    states = [
        "alter vdn dc=0", f"alter vdnb dc={vdd}", "op", "echo pump_up_a = $&i(vout)",
        "alter vup dc=0", f"alter vupb dc={vdd}", f"alter vdn dc={vdd}", "alter vdnb dc=0", "op",
        "echo pump_dn_a = $&i(vout)",
        f"alter vup dc={vdd}", "alter vupb dc=0",
    ]
    [(frequency, devices, _)] = noise_deck(setting, "noise_pump", "pump output noise with both sources on",
                                           body, "v(sense)", "vout", [states])
    log = (setting.folder / "noise_pump.log").read_text()
    found = spice.figures(log)
    if "pump_up_a" not in found or "pump_dn_a" not in found:
        raise edges.MeasurementError("noise_pump: pump currents not measured")
    # ngspice's current of vout is positive when the pump sources into vc
    up, down = found["pump_up_a"], -found["pump_dn_a"]
    if up <= 0 or down <= 0:
        raise edges.MeasurementError(f"noise_pump: up {up} A and down {down} A have the wrong sign")
    return frequency, noise.select(devices, PUMP), up, down


def reset_pulse(setting, trim, vc):
    """Widths of up and dn when the reference and fb edges coincide, as at lock."""
    vdd = setting.vdd
    clocks = []
    for name in ("ref", "fb"):
        clocks.append(f"v{name} {name}_src 0 pulse(0 {vdd} {RESET_START:.6g} 100p 100p {RESET_PERIOD / 2:.6g} {RESET_PERIOD:.6g})\n"
                      f"r{name} {name}_src {name}_in 50\n"
                      f"x{name}buf {name} {name}_in vdd 0 sg13g2_buf_2")
    stop = RESET_START + RESET_PERIOD + 0.3 * RESET_PERIOD
    deck = f"""noise_pfd: reset pulse at lock
{pump_bench(setting, trim, vc)}
{chr(10).join(clocks)}
xtielo rst_lo vdd 0 sg13g2_tielo
xpfd vdd 0 ref fb rst_lo up upb dn dnb clorail_pfd
xwup up 0 cparasitic c=3f
xwupb upb 0 cparasitic c=3f
xwdn dn 0 cparasitic c=3f
xwdnb dnb 0 cparasitic c=3f
.option method=trap
.control
tran 5p {stop:.6g} 0 5p
wrdata noise_pfd.txt v(up) v(dn)
.endc
.end
"""
    spice.run(deck, setting.folder, "noise_pfd")
    time, waves = edges.read_waves(setting.folder / "noise_pfd.txt", 2)

    # the second pair of edges, after the flip-flops have left their power-up state
    second = time > RESET_START + 0.5 * RESET_PERIOD
    widths = []
    for wave in waves:
        rises = edges.crossings(time[second], wave[second], vdd / 2)
        falls = edges.crossings(time[second], wave[second], vdd / 2, rising=False)
        if rises.size != 1 or falls.size != 1 or falls[0] <= rises[0]:
            raise edges.MeasurementError(f"noise_pfd: {rises.size} rising and {falls.size} falling edges after the second pair")
        widths.append(float(falls[0] - rises[0]))
    return widths


def resistor(setting, vc):
    """Noise of the filter resistor at vc, with the pump and amplifier as open loads."""
    vdd = setting.vdd
    body = f"""{setting.includes()}
vsup vdd 0 {vdd}
vpre preset 0 0
vs0 psel0 0 0
vs1 psel1 0 0
xlf vdd 0 vc preset psel0 psel1 clorail_lf
xwvc vc 0 cparasitic c=10f
vset set 0 dc {vc:.6f} ac 1
rset set vc 1e12 noisy=0
"""
    [(frequency, devices, _)] = noise_deck(setting, "noise_lf", "filter resistor noise at vc", body,
                                           "v(vc)", "vset", [[]])
    return frequency, noise.select(devices, RESISTOR)


def measure(setting, band, vc, ff_en=1, trim=None):
    """Each noise source of the loop as a density over offset frequency, at the setting's corner.

    The keys that clorail.noise.jitter reads are offset_hz, ring, regulator, pump, resistor,
    f_hz and kvreg_hz_per_v. Every figure is an estimate from simulated sensitivities and
    device noise: ngspice has no periodic noise analysis and its devices are silent in transient."""
    found = gains(setting, band, vc, ff_en)
    if trim is None:
        icp, _ = loop_bench.blocks.measure_pump(setting, vc)
        trim = loop_bench.trim_for(found["kvco_hz_per_v"], icp)
    cycle = isf(setting, band, vc, ff_en, found["f_hz"])

    frequency, current = ring_devices(setting, band, vc, ff_en, cycle)
    offsets = frequency <= MAX_OFFSET
    f_ring = cycle["f_isf_hz"]
    white = np.array([[np.interp(np.log(f_ring), np.log(frequency), spectrum)
                       for spectrum in device] for device in current])
    node = noise.cyclostationary_phase(frequency[offsets], cycle["bias_isf"], current[:, :, offsets], white)
    ring_phase = len(RING_NODES) * node

    reg_frequency, reg_noise = regulator(setting, band, vc, ff_en, cycle)
    pump_frequency, pump_on, up, down = pump_current(setting, trim, vc)
    widths = reset_pulse(setting, trim, vc)
    share = float(np.mean(widths)) * F_REF
    lf_frequency, lf_noise = resistor(setting, vc)
    for other in (reg_frequency, pump_frequency, lf_frequency):
        if not np.allclose(other, frequency):
            raise edges.MeasurementError("noise runs gave different frequency grids")

    h = cycle["isf_rad_per_c"]
    return {
        "note": noise.ESTIMATE,
        "corner": setting.corner,
        "band": band,
        "vc": vc,
        "ff_en": ff_en,
        "trim": trim,
        "f_hz": f_ring,
        "kvco_hz_per_v": found["kvco_hz_per_v"],
        "kvreg_hz_per_v": found["kvreg_hz_per_v"],
        "vreg": cycle["vreg"],
        "icp_up_a": up,
        "icp_down_a": down,
        "reset_up_s": widths[0],
        "reset_dn_s": widths[1],
        "pump_share": share,
        "isf_phase": cycle["isf_phase"],
        "isf_rad_per_c": h,
        "isf_dc_rad_per_c": float(np.mean(cycle["bias_isf"])),
        "isf_rms_rad_per_c": float(np.sqrt(np.mean(cycle["bias_isf"] ** 2))),
        "offset_hz": frequency[offsets],
        "ring": ring_phase,
        "regulator": reg_noise[offsets],
        "pump": share * pump_on[offsets],
        "resistor": lf_noise[offsets],
    }


def loop_for(result):
    """The plan's loop at N = 12 with the measured gain and pump current, for the jitter estimate."""
    return loopgain.Loop(icp=0.5 * (result["icp_up_a"] + result["icp_down_a"]), kvco=result["kvco_hz_per_v"],
                         n=12, f_ref=F_REF, reg_poles=(REGULATOR_POLE,))


def write(result, estimate, loop, path, run):
    """Sources and their contributions at the output, one row an offset, for the plot."""
    grid = estimate["offset_hz"]
    columns = [grid]
    for name in noise.SOURCES:
        columns.append(np.exp(np.interp(np.log(grid), np.log(result["offset_hz"]), np.log(result[name]))))
    columns += [estimate["output"][name] for name in noise.SOURCES]
    columns.append(np.sum([estimate["output"][name] for name in noise.SOURCES], axis=0))
    header = "\n".join([
        f"{run}, {noise.ESTIMATE}",
        f"Corner {result['corner']}, band {result['band']}, vc {result['vc']:.4f} V, ff_en {result['ff_en']}, "
        f"{result['f_hz'] / 1e6:.1f} MHz, jitter {estimate['jitter_ps']:.2f} ps rms from 10 kHz to 25 MHz; "
        f"loop N {loop.n}, Icp {loop.icp * 1e6:.1f} uA, Kvco {loop.kvco / 1e6:.0f} MHz/V, R {loop.r / 1e3:.1f} kOhm, "
        f"C1 {loop.c1 * 1e12:.0f} pF, C2 {loop.c2 * 1e12:.1f} pF, regulator pole {loop.reg_poles[0] / 1e6:.0f} MHz",
        "offset_hz ring_rad2 regulator_v2 pump_a2 resistor_v2 "
        "out_ring_rad2 out_regulator_rad2 out_pump_rad2 out_resistor_rad2 out_total_rad2",
    ])
    np.savetxt(path, np.column_stack(columns), header=header, fmt="%.6e")


def report(result, estimate):
    f = result["offset_hz"]
    above = f >= 1e6
    figures = {
        "f_mhz": result["f_hz"] / 1e6,
        "kvco_mhz_per_v": result["kvco_hz_per_v"] / 1e6,
        "kvreg_mhz_per_v": result["kvreg_hz_per_v"] / 1e6,
        "isf_dc_rad_per_fc": result["isf_dc_rad_per_c"] * 1e-15,
        "isf_rms_rad_per_fc": result["isf_rms_rad_per_c"] * 1e-15,
        "ring_l_1mhz_dbc": float(np.interp(6.0, np.log10(f), noise.dbc(result["ring"]))),
        "reg_max_above_1mhz_nv": float(np.sqrt(result["regulator"][above].max()) * 1e9),
        "reg_1mhz_nv": float(np.sqrt(np.interp(6.0, np.log10(f), result["regulator"])) * 1e9),
        "icp_ua": 0.5e6 * (result["icp_up_a"] + result["icp_down_a"]),
        "reset_ps": 0.5e12 * (result["reset_up_s"] + result["reset_dn_s"]),
        "pump_share_pct": 100 * result["pump_share"],
        "jitter_ps": estimate["jitter_ps"],
    }
    for name in noise.SOURCES:
        figures[f"jitter_{name}_ps"] = estimate["sources"][name]["jitter_ps"]
        figures[f"share_{name}_pct"] = 100 * estimate["sources"][name]["share"]
    print(f"note: {noise.ESTIMATE}")
    print(f"band = {result['band']}")
    print(f"vc = {result['vc']:.4f}")
    print(f"trim = {result['trim']}")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", help="run outside signoff at this corner")
    parser.add_argument("--band", type=int, help="skip the band search")
    parser.add_argument("--vc", type=float)
    parser.add_argument("--fallback", action="store_true", help="feedforward off")
    args = parser.parse_args()
    ff_en = 0 if args.fallback else 1
    tag = f"noise-{args.corner}" + ("-fallback" if args.fallback else "")
    setting = spice.Setting(args.corner, spice.ROOT / "build" / "runs" / tag if args.corner else None)

    if args.band is None:
        band, vc, _ = ring.search_band(setting, TARGET, ff_en)
    else:
        band, vc = args.band, args.vc
    started = time.monotonic()
    result = measure(setting, band, vc, ff_en)
    seconds = time.monotonic() - started
    loop = loop_for(result)
    estimate = noise.jitter(loop, result)
    run = f"benches/noise.py --corner {setting.corner}, {setting.source()}"
    write(result, estimate, loop, setting.folder / "phase_noise.txt", run)
    report(result, estimate)
    print(f"measure_s = {seconds:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Noise sources of the loop near 600 MHz, as estimates from ngspice at one corner."""
import argparse
import sys
import time

import numpy as np

from clorail import edges, looptop, loopgain, noise, ring, spice, wires

TARGET = 600e6
GAIN_STEP = 0.02
GAIN_SPAN = ring.SHORT_SPAN
# the level buffer's edge run needs the ring running, not settled: its edge is taken six periods after
# 40 ns, and its nodes are held at their levels there for the stage noise runs
EDGE_SETTLE = 40e-9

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
REGULATOR = ("xreg.", "xbias.", "xbuf.")
PUMP = ("xcp.", "xbias.")
# every device of the filter: the drawn block's netlist renumbers its resistors, and with the preset
# off the ladder and its switches add nothing that R does not dwarf
RESISTOR = ("xlf.",)

F_REF = 50e6
RESET_START = 2e-9
RESET_PERIOD = 10e-9
# the reset and edge runs of the phase detector end here: at slow up and dn fall 1.3 ns after the second
# reference edge, and the last stage's hold ends 20 ps later
RESET_STOP = RESET_START + 1.2 * RESET_PERIOD
REGULATOR_POLE = 50e6
UNITS = {"ring": "rad2", "regulator": "v2", "pump": "a2", "resistor": "v2", "pfd": "refrad2",
         "divider": "refrad2", "lvlbuf": "rad2"}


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


def pass_prefixes(setting):
    """Paths of the oscillator's pass devices, found by their connections in this run's netlist,
    because the extracted cell names its devices X0, X1 and so on."""
    return tuple(f"xosc.{name}." for name in noise.pass_devices(setting.cells))


def ring_devices(setting, band, vc, ff_en, cycle):
    """Current noise into the ring's first node from each device of the ring's cell but the pass device, at every bias point."""
    body = forced_ring(setting, band, vc, ff_en, cycle["bias_v"], cycle["vreg"]) + "\nhsense sense 0 vnode1 1"
    runs = noise_deck(setting, "noise_ring", "device noise into the ring's first node", body,
                      "v(sense)", "vnode1", bias_alters(cycle["bias_v"]))
    excluded = pass_prefixes(setting)

    def ring_names(devices):
        return sorted(name for name in devices if noise.inside(name, ("xosc.",)) and not noise.inside(name, excluded))

    names = ring_names(runs[0][1])
    if not names or any(ring_names(devices) != names for _, devices, _ in runs):
        raise edges.MeasurementError("noise_ring: no ring devices, or a device list that changes between bias points")
    return runs[0][0], np.array([[devices[name] for _, devices, _ in runs] for name in names])


def regulator(setting, band, vc, ff_en, cycle):
    """Noise at vreg from the regulator, bias and level buffer, averaged over the ring's cycle."""
    body = forced_ring(setting, band, vc, ff_en, cycle["bias_v"])
    runs = noise_deck(setting, "noise_reg", "regulator output noise at vreg", body,
                      "v(vreg)", "vnode1", bias_alters(cycle["bias_v"]))
    passing = pass_prefixes(setting)
    spectra = [noise.select(devices, REGULATOR + passing) for _, devices, _ in runs]
    if not all(any(noise.inside(name, passing) for name in devices) for _, devices, _ in runs):
        raise edges.MeasurementError(f"noise_reg: no noise from the pass device ({', '.join(passing)})")
    return runs[0][0], np.mean(spectra, axis=0), np.mean([noise.select(devices, passing) for _, devices, _ in runs], axis=0)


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
{wires.load("vc")}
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


def detector(setting):
    """The phase detector on ref and fb, both through kit buffers from coincident clocks, its reset
    released before their first edges."""
    vdd = setting.vdd
    clocks = []
    for name in ("ref", "fb"):
        clocks.append(f"v{name} {name}_src 0 pulse(0 {vdd} {RESET_START:.6g} 100p 100p {RESET_PERIOD / 2:.6g} {RESET_PERIOD:.6g})\n"
                      f"r{name} {name}_src {name}_in 50\n"
                      f"x{name}buf {name} {name}_in vdd 0 sg13g2_buf_2")
    return f"""{chr(10).join(clocks)}
{looptop.pfd_reset_source(setting, RESET_START / 2, low_at_zero=True)}
xpfd vdd 0 ref fb pfd_rst up upb dn dnb clorail_pfd
{wires.loads("up", "upb", "dn", "dnb")}"""


def reset_pulse(setting, trim, vc):
    """Widths of up and dn when the reference and fb edges coincide, as at lock."""
    vdd = setting.vdd
    deck = f"""noise_pfd: reset pulse at lock
{pump_bench(setting, trim, vc)}
{detector(setting)}
.option method=trap
.control
tran 5p {RESET_STOP:.6g} 0 5p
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
{wires.load("vc")}
vset set 0 dc {vc:.6f} ac 1
rset set vc 1e12 noisy=0
"""
    [(frequency, devices, _)] = noise_deck(setting, "noise_lf", "filter resistor noise at vc", body,
                                           "v(vc)", "vset", [[]])
    return frequency, noise.select(devices, RESISTOR)


STAGE_SWEEP = "dec 10 1e4 1e11"
STAGE_STEP = 0.25e-12
# the threshold is found on a coarse sweep first and read on STAGE_STEP only around it; on every stage
# run at slow this gave the same threshold and noise as STAGE_STEP over the whole span
STAGE_COARSE = 2e-12
STAGE_BEFORE = 100e-12
STAGE_AFTER = 20e-12
STAGE_POINTS = 121
DIVIDER_CLOCK = 600e6
DIVIDER_RATIO = 12
RELEASE = 1e-9


def block_devices(setting, instances):
    """Flattened MOS devices of the listed (cell, instance, nets) of a bench."""
    cells = noise.subcircuits(spice.STDCELLS.read_text() + setting.cells)
    return [device for cell, instance, nets in instances
            for device in noise.flat_devices(cells, cell, instance, nets.split())]


def stage_noise(setting, name, body, devices, path, times, holds, slopes, held=()):
    """Jitter in s rms of each stage of an edge path, its inputs held where its output sits at mid-supply.

    Every input net of a stage is held by a source that follows the net's transient wave as a
    function of one swept time. The sweep stops where the output is at mid-supply in DC, which
    holds a transmission gate's two clocks and a latch's keeper at consistent values. The
    stage's output noise there is read over 10 kHz to 100 GHz and divided by the slope of its
    edge in the transient. Nets in held are held the same way in every stage's run."""
    fine = STAGE_STEP * 1e12
    margin = round(STAGE_COARSE / STAGE_STEP)
    level = setting.vdd / 2
    sigmas = []
    for index in range(1, len(path)):
        output, primary = path[index], path[index - 1]
        _, inputs = noise.channel_stage(devices, output, primary)
        inputs += [net for net in held if net not in inputs]
        low, high = times[index - 1] - STAGE_BEFORE, times[index] + STAGE_AFTER
        if high > holds["time"][-1]:
            raise edges.MeasurementError(f"{name}: the edge run ends before the hold of {output}")
        points = np.linspace(low, high, STAGE_POINTS)
        sources = [f"vsweep sweep 0 dc {times[index] * 1e12:.4f} ac 1"]
        for count, net in enumerate(inputs):
            table = ", ".join(f"{moment * 1e12:.4f}, {value:.6f}"
                              for moment, value in zip(points, np.interp(points, holds["time"], holds[net])))
            sources.append(f"bforce{count} {net} 0 v=pwl(v(sweep), {table})")
        deck_name = f"{name}_{index}"
        start = f"{low * 1e12:.4f}"
        # both sweeps' plots are destroyed before the noise run, so that its spectrum is noise1 as before.
        # Newton from the start point fails at nearly every operating point here, and gmin stepping then
        # starts again from zero, so the first attempt is cut from 100 iterations to 20
        deck = f"""{deck_name}: {output} held at its threshold
{body}
{chr(10).join(sources)}
.option itl1=20
.control
set filetype=ascii
dc vsweep {start} {high * 1e12:.4f} {STAGE_COARSE * 1e12:.4f}
meas dc coarse when v({output})={level:.6f}
let first = {start} + {fine:.4f} * (floor((coarse - {start}) / {fine:.4f}) - {margin})
let last = {start} + {fine:.4f} * (ceil((coarse - {start}) / {fine:.4f}) + {margin})
dc vsweep $&first $&last {fine:.4f}
meas dc threshold when v({output})={level:.6f}
alter vsweep dc=$&threshold
destroy all
op
echo stage_output = $&v({output})
noise v({output}) vsweep {STAGE_SWEEP} 1
setplot noise1
write {deck_name}.raw
.endc
.end
"""
        log = spice.run(deck, setting.folder, deck_name)
        found = spice.figures(log)
        if "stage_output" not in found or abs(found["stage_output"] - level) > 0.05 * setting.vdd:
            raise edges.MeasurementError(f"{deck_name}: {output} not held near {level:.3f} V")
        frequency, _, total = noise.read_noise(setting.folder / f"{deck_name}.raw")
        sigmas.append(noise.stage_jitter(frequency, total, slopes[index], f_low=frequency[0]))
    return np.array(sigmas)


def edge_run(setting, name, body, nets, stop, step=2e-12, klu=False):
    deck = f"""{name}: edges for the stage noise runs
{body}
.option method=trap{" klu" if klu else ""}
.control
tran {step:.4g} {stop:.6g} 0 {step:.4g}
wrdata {name}.txt {" ".join(f"v({net})" for net in nets)}
.endc
.end
"""
    spice.run(deck, setting.folder, name)
    time, waves = edges.read_waves(setting.folder / f"{name}.txt", len(nets))
    return {"time": time, **dict(zip(nets, waves))}


def path_jitter(setting, name, body, devices, paths, stop, start, levels=None, step=2e-12, held=(), klu=False):
    """Jitter in s rms of each edge path (a list of nets), summed over the stages it crosses.

    start gives, from the transient's waves, the time after which each path's edge is taken."""
    stages = {key: [noise.channel_stage(devices, path[index], path[index - 1])[1] for index in range(1, len(path))]
              for key, path in paths.items()}
    nets = sorted({net for key in paths for net in paths[key]}
                  | {net for key in stages for inputs in stages[key] for net in inputs} | set(held))
    waves = edge_run(setting, name, body, nets, stop, step, klu)
    start = start(waves)
    found = {}
    for key, path in paths.items():
        level = [(levels or {}).get(net, setting.vdd / 2) for net in path]
        times, slopes = noise.edge_path(waves["time"], [waves[net] for net in path], level, start[key])
        sigmas = stage_noise(setting, f"{name}_{key}", body, devices, path, times, waves, slopes, held)
        found[key] = float(np.sqrt(np.sum(sigmas**2)))
        found[f"{key}_stages"] = sigmas
    return found


def pfd_jitter(setting, trim, vc):
    """Rising and falling edges of up and dn, from the reference input and fb and from the reset."""
    body = f"""{pump_bench(setting, trim, vc)}
{detector(setting)}
{wires.loads("ref", "fb")}
"""
    devices = block_devices(setting, [("sg13g2_buf_2", "xrefbuf", "ref ref_in vdd 0"),
                                      ("clorail_pfd", "xpfd", "vdd 0 ref fb pfd_rst up upb dn dnb")])
    flop = ["clkneg", "clkpos", "net5", "net1"]

    def inner(side, net):
        return setting.inner("clorail_pfd", "xpfd", f"xflop{side}.{net}")

    paths = {}
    for side in ("up", "dn"):
        tail = [f"xpfd.q{side}", f"xpfd.{side}mid", side]
        clock = ["ref_in", "xrefbuf.net1", "ref"] if side == "up" else ["fb"]
        paths[f"{side}_rise"] = clock + [inner(side, net) for net in flop] + tail
        paths[f"{side}_fall"] = ["xpfd.rstb"] + [inner(side, net) for net in ("net6", "net4", "net5", "net1")] + tail
    # the second pair of rising edges, after the flip-flops have left their power-up state
    start = RESET_START + 0.9 * RESET_PERIOD
    found = path_jitter(setting, "noise_pfd_stage", body, devices, paths, RESET_STOP,
                        lambda waves: dict.fromkeys(paths, start))
    found["jitter"] = float(np.sqrt(sum(found[key] ** 2 for key in paths)))
    return found


def divider_jitter(setting):
    """The rising edge of fb from the clock edge that launches it, through the output flip-flop."""
    vdd = setting.vdd
    period = 1 / DIVIDER_CLOCK
    ties = "\n".join(f"vn{index} n{index} 0 {bit * vdd}" for index, bit in enumerate(ring.bits(DIVIDER_RATIO, 4)))
    body = f"""{setting.includes()}
vsup vdd 0 {vdd}
{ties}
vclk clk_src 0 pulse(0 {vdd} {RELEASE + period / 2:.6g} 40p 40p {period / 2 - 40e-12:.6g} {period:.6g})
rclk clk_src clk 100
{wires.load("clk_pll", "clk")}
vrst rst_src 0 pwl(0 0 {RELEASE} 0 {RELEASE + 100e-12} {vdd})
rrst rst_src rst_in 50
xrstbuf rstb rst_in vdd 0 sg13g2_buf_1
xdiv vdd 0 clk n0 n1 n2 n3 rstb fb clk_pre clorail_div
{wires.load("fb")}
vref ref 0 0
{looptop.pfd_reset_source(setting, RELEASE, low_at_zero=True)}
xpfd vdd 0 ref fb pfd_rst up upb dn dnb clorail_pfd
"""
    devices = block_devices(setting, [("clorail_div", "xdiv", "vdd 0 clk n0 n1 n2 n3 rstb fb clk_pre")])
    path = ["clk"] + [setting.inner("clorail_div", "xdiv", f"xout.{net}")
                      for net in ("clkneg", "clkpos", "net5", "net1")] + ["fb"]
    # fb rises 11.6 clock periods after the release at slow
    stop = RELEASE + (DIVIDER_RATIO + 1) * period

    def launch(waves):
        rises = edges.crossings(waves["time"], waves["fb"], vdd / 2)
        later = rises[rises > RELEASE + 2 * period]
        if later.size == 0:
            raise edges.MeasurementError("noise_div: no rising edge of fb after the release")
        clocks = edges.crossings(waves["time"], waves["clk"], vdd / 2)
        before = clocks[clocks < later[0]]
        if before.size == 0:
            raise edges.MeasurementError("noise_div: no clock edge before fb rises")
        return {"fb_rise": before[-1] - 5e-12}

    # KLU gives the same edges on the divider's large netlist in a fifth less time; the other edge runs
    # are no faster with it
    found = path_jitter(setting, "noise_div_stage", body, devices, {"fb_rise": path}, stop, launch, step=4e-12,
                        klu=True)
    found["jitter"] = found["fb_rise"]
    return found


def lvlbuf_jitter(setting, band, vc, ff_en, f_hz):
    """The rising edge of clk_pll from the coupled osc tap, in the regulated ring with its loads."""
    body = ring.ring_bench(setting, ff_en, band=band, vc=vc, vc_cap="1p")
    devices = block_devices(setting, [("clorail_lvlbuf", "xbuf", "vdd 0 vreg osc oscb ib_buf clk_pll")])
    path = [f"xbuf.{net}" for net in ("couple_a", "first_a", "second_a", "third_a")] + ["clk_pll"]
    period = 1 / f_hz
    stop = EDGE_SETTLE + 12 * period
    levels = {}

    def launch(waves):
        rises = edges.crossings(waves["time"], waves["clk_pll"], setting.vdd / 2)
        late = rises[rises > EDGE_SETTLE + 6 * period]
        if late.size == 0:
            raise edges.MeasurementError("noise_buf: clk_pll does not run")
        # the coupled node is biased at its inverter's threshold, so its edge is taken at its mean
        quiet = waves["time"] > EDGE_SETTLE
        levels["xbuf.couple_a"] = ring.average(waves["time"][quiet], waves["xbuf.couple_a"][quiet])
        return {"clk_rise": late[0] - 0.4 * period}

    # the ring's nodes are held too, because a free ring has no single DC point to sweep from
    found = path_jitter(setting, "noise_buf_stage", body, devices, {"clk_rise": path}, stop, launch,
                        levels=levels, step=period / STEPS_A_CYCLE, held=RING_NODES)
    found["jitter"] = found["clk_rise"]
    return found


def measure(setting, band, vc, ff_en=1, trim=None, tuned=None):
    """Each noise source of the loop as a density over offset frequency, at the setting's corner.

    The keys that clorail.noise.jitter reads are offset_hz, f_hz, kvreg_hz_per_v and every
    name of clorail.noise.SOURCES. Every figure is an estimate from simulated sensitivities and
    device noise: ngspice has no periodic noise analysis and its devices are silent in transient.
    tuned is what gains already gave at this band, vc and ff_en, if it was run."""
    found = tuned or gains(setting, band, vc, ff_en)
    if trim is None:
        icp, _ = looptop.measure_pump(setting, vc)
        trim = looptop.trim_by_product(icp, found["kvco_hz_per_v"], looptop.PLAN_RATIO)
    cycle = isf(setting, band, vc, ff_en, found["f_hz"])

    frequency, current = ring_devices(setting, band, vc, ff_en, cycle)
    offsets = frequency <= MAX_OFFSET
    f_ring = cycle["f_isf_hz"]
    white = np.array([[np.interp(np.log(f_ring), np.log(frequency), spectrum)
                       for spectrum in device] for device in current])
    node = noise.cyclostationary_phase(frequency[offsets], cycle["bias_isf"], current[:, :, offsets], white)
    ring_phase = len(RING_NODES) * node

    reg_frequency, reg_noise, pass_noise = regulator(setting, band, vc, ff_en, cycle)
    pump_frequency, pump_on, up, down = pump_current(setting, trim, vc)
    widths = reset_pulse(setting, trim, vc)
    share = float(np.mean(widths)) * F_REF
    lf_frequency, lf_noise = resistor(setting, vc)
    for other in (reg_frequency, pump_frequency, lf_frequency):
        if not np.allclose(other, frequency):
            raise edges.MeasurementError("noise runs gave different frequency grids")

    # own jitter of the digital edges, white, once a reference cycle or once an output cycle
    pfd = pfd_jitter(setting, trim, vc)
    divider = divider_jitter(setting)
    lvlbuf = lvlbuf_jitter(setting, band, vc, ff_en, f_ring)
    flat = np.ones(int(np.count_nonzero(offsets)))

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
        "pass_device": pass_noise[offsets],
        "pfd_jitter_s": pfd["jitter"],
        "pfd_paths_s": {key: pfd[key] for key in ("up_rise", "up_fall", "dn_rise", "dn_fall")},
        "divider_jitter_s": divider["jitter"],
        "lvlbuf_jitter_s": lvlbuf["jitter"],
        "pfd": noise.edge_phase_noise(pfd["jitter"], F_REF) * flat,
        "divider": noise.edge_phase_noise(divider["jitter"], F_REF) * flat,
        "lvlbuf": noise.edge_phase_noise(lvlbuf["jitter"], f_ring) * flat,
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
        " ".join(["offset_hz"] + [f"{name}_{UNITS[name]}" for name in noise.SOURCES]
                 + [f"out_{name}_rad2" for name in noise.SOURCES] + ["out_total_rad2"]),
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
        "pass_1mhz_nv": float(np.sqrt(np.interp(6.0, np.log10(f), result["pass_device"])) * 1e9),
        "pfd_edge_ps": result["pfd_jitter_s"] * 1e12,
        "divider_edge_ps": result["divider_jitter_s"] * 1e12,
        "lvlbuf_edge_ps": result["lvlbuf_jitter_s"] * 1e12,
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

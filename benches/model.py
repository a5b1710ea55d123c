"""Block runs at one corner, the plant parameter file they give, and the phase-domain model's figures."""
import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from time import monotonic

import numpy as np

from benches import logic
from benches import noise as noise_bench
from clorail import edges, looptop, model, noise, ring, spice
from clorail.looptop import PLAN_RATIO, measure_pump

F_REF = 50e6
PRESCALE = 4
RATIOS = range(6, 13)
TARGET = 600e6
VC_POINTS = (0.50, 0.60, 0.70, 0.80)
# the jitter row is judged at slow, where the ring's noise is greatest; the noise runs take about 3.5
# minutes of the bench, so the other corners skip them
NOISE_CORNERS = ("slow",)
FIRST_SETTLE = 90e-9
START_LEVEL = 0.75
START_TIME = 25e-9
STEP_SETTLE = 25e-9
WINDOW = 25e-9
SUPPLY_STEP = 0.02
TONE_V = 1e-3
TONES = np.logspace(5, np.log10(20e6), 200)
SLEW_LOW = 10
SLEW_HIGH = 12
# SUPPLY codes of clorail_ctrl: the lowest supply of each range and the highest of all
SUPPLY_RANGES = ((1.14, 1), (1.18, 2), (1.22, 3))
SUPPLY_TOP = 1.26

RUN_SECONDS = []


def simulate(deck, folder, name):
    start = monotonic()
    try:
        return spice.run(deck, folder, name)
    finally:
        RUN_SECONDS.append(monotonic() - start)


def windows(count, first=FIRST_SETTLE, settle=STEP_SETTLE, width=WINDOW):
    """Start and stop of each measurement window of a staircase."""
    spans = []
    start = first
    for _ in range(count):
        spans.append((start, start + width))
        start += width + settle
    return spans


def staircase(levels, first=FIRST_SETTLE, settle=STEP_SETTLE, width=WINDOW, start=None):
    """PWL of a staircase whose steps fall one settling time before each window.

    start is an optional (level, time) that the staircase holds before its first level."""
    points = [(0.0, levels[0])]
    if start is not None:
        points = [(0.0, start[0]), (start[1], start[0]), (start[1] + 10e-12, levels[0])]
    for (start, _), before, after in zip(windows(len(levels), first, settle, width)[1:], levels, levels[1:]):
        step = start - settle
        points += [(step, before), (step + 10e-12, after)]
    return "pwl(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + ")"


def metered_ring(setting, **options):
    """The regulated ring of clorail.ring with a 0 V source in the oscillator's supply pin.

    The source reads the pass device's current, which feeds every load on vreg."""
    text = ring.ring_bench(setting, **options)
    text, count = re.subn(r"^xosc vdd 0 ", "vpass vdd vdd_osc 0\nxosc vdd_osc 0 ", text, flags=re.M)
    if count != 1:
        raise spice.SimulationError("oscillator instance not found in the ring bench")
    return text


def window_figures(setting, path, spans):
    t, (clock, vreg, current) = edges.read_waves(path, 3)
    rising = edges.crossings(t, clock, setting.vdd / 2)
    rows = []
    for start, stop in spans:
        inside = (rising >= start) & (rising <= stop)
        keep = (t >= start) & (t <= stop)
        rows.append((edges.mean_frequency(rising[inside]), ring.average(t[keep], vreg[keep]),
                     ring.average(t[keep], current[keep])))
    return rows


def band_runs(setting, bands, name):
    """Each band's points from one transient, rising from the lowest vc.

    The ring starts at START_LEVEL, where it starts fastest, and the points rise from there on,
    because the pass device pulls vreg up quickly while only the ring's load pulls it down."""
    spans = windows(len(VC_POINTS))
    runs = []
    for band in bands:
        b0, b1, b2 = ring.bits(band, 3)
        runs.append("\n".join([
            f"alter vb0 dc={b0 * setting.vdd}",
            f"alter vb1 dc={b1 * setting.vdd}",
            f"alter vb2 dc={b2 * setting.vdd}",
            f"tran 20p {spans[-1][1]:.6g} 0 {ring.RING_STEP}",
            f"wrdata {name}_{band}.txt v(clk_pll) v(vreg) i(vpass)",
        ]))
    deck = f"""{name}: tuning staircase of bands {list(bands)}
{metered_ring(setting, vc=staircase(VC_POINTS, start=(START_LEVEL, START_TIME)), vc_cap="1p")}
{ring.RING_OPTIONS}
.control
{chr(10).join(runs)}
.endc
.end
"""
    simulate(deck, setting.folder, name)
    return {band: window_figures(setting, setting.folder / f"{name}_{band}.txt", spans) for band in bands}


def measure_bands(setting, bands=range(8), jobs=4):
    """Frequency, vreg and pass current of each band at each vc point, in one deck a job, run at once."""
    bands = list(bands)
    groups = [bands[index::jobs] for index in range(jobs)]
    with ThreadPoolExecutor(jobs) as pool:
        runs = [pool.submit(band_runs, setting, group, f"bands{index}") for index, group in enumerate(groups) if group]
        table = {}
        for run in runs:
            table.update(run.result())
    return table


def filter_deck(setting, move=True):
    """The filter's deck; without move it leaves out the preset's transient and gives the impedance alone."""
    vdd = setting.vdd
    preset_move = "tran 0.5n 300n\nwrdata filter_move.txt v(xmove.mid)" if move else ""
    levels = []
    for code in range(4):
        s0, s1 = ("high" if code & 1 else "low"), ("high" if code >> 1 else "low")
        levels.append(f"xlevel{code} {s0} {s1} level{code} vdd level")
    return f"""filter impedance, preset levels and preset settling
{setting.includes()}
vsupply vdd 0 {vdd}
vhigh high 0 {vdd}
vlow low 0 0
.subckt level sel0 sel1 vc vdd
rsel0 sel0 psel0 1k
rsel1 sel1 psel1 1k
rpreset vdd preset 1k
xlf vdd 0 vc preset psel0 psel1 clorail_lf
.ends
{chr(10).join(levels)}
vac zin 0 dc 0.65 ac 1
xz vdd 0 zin low low low clorail_lf
vsel sel 0 pwl(0 0 10n 0 10.01n {vdd})
rsel0 sel psel0 1k
rsel1 sel psel1 1k
rpreset vdd preset 1k
xmove vdd 0 vmove preset psel0 psel1 clorail_lf
.option method=trap rshunt=1e15
.control
op
{chr(10).join(f"let preset{code} = v(level{code})" + chr(10) + f"print preset{code}" for code in range(4))}
ac dec 10 10k 10g
let zreal = real(1/(-i(vac)))
let zimag = imag(1/(-i(vac)))
wrdata filter_z.txt zreal zimag
{preset_move}
.endc
.end
"""


def measure_filter(setting):
    """R, C1, C2 from the impedance at vc, the four preset levels, and the ladder's resistance."""
    found = spice.figures(simulate(filter_deck(setting), setting.folder, "filter"))
    try:
        levels = [found[f"preset{code}"] for code in range(4)]
    except KeyError as missing:
        raise edges.MeasurementError(f"filter run: {missing} not printed") from None
    r, c1, c2 = fit_impedance(setting.folder / "filter_z.txt")
    t, (mid,) = edges.read_waves(setting.folder / "filter_move.txt", 1)
    tau = settling_time(t, mid, 10e-9)
    return {"r": r, "c1": c1, "c2": c2, "presets": levels, "preset_r": tau / (c1 + c2)}


def fit_impedance(path):
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 4:
        raise edges.MeasurementError("filter run: impedance file garbled")
    return model.fit_filter(data[:, 0], data[:, 1] + 1j * data[:, 3])


def filter_impedance(setting):
    """R, C1 and C2 from the impedance at vc, the same run as measure_filter's without the preset's transient."""
    simulate(filter_deck(setting, move=False), setting.folder, "filter_z")
    return fit_impedance(setting.folder / "filter_z.txt")


def settling_time(t, wave, start):
    """Time constant of a step that starts at start, from its 63% point."""
    t, wave = np.asarray(t, dtype=float), np.asarray(wave, dtype=float)
    before = wave[np.searchsorted(t, start) - 1]
    final = wave[-1]
    if abs(final - before) < 1e-3:
        raise edges.MeasurementError("preset move: no step")
    share = (wave - before) / (final - before)
    after = t > start
    reached = np.flatnonzero(after & (share >= 1 - np.exp(-1)))
    if reached.size == 0 or share[-1] < 0.99 or np.any(np.abs(share[t > t[-1] * 0.9] - 1) > 0.01):
        raise edges.MeasurementError("preset move: not settled inside the run")
    k = reached[0]
    target = 1 - np.exp(-1)
    crossing = np.interp(target, [share[k - 1], share[k]], [t[k - 1], t[k]])
    return float(crossing - start)


def pfd_deck(setting):
    vdd = setting.vdd
    return f"""phase detector reset delay at equal phase
{setting.includes()}
vsupply vdd 0 {vdd}
vref r 0 pulse(0 {vdd} 5n 100p 100p 9.9n 20n)
vfb f 0 pulse(0 {vdd} 5n 100p 100p 9.9n 20n)
rref r rb 100
rfb f fbb 100
xbufref ref rb vdd 0 sg13g2_buf_1
xbuffb fb fbb vdd 0 sg13g2_buf_1
{looptop.pfd_reset_source(setting, 3e-9)}
xpfd vdd 0 ref fb pfd_rst up upb dn dnb clorail_pfd
xbias vdd 0 vdd ib spare1 spare2 clorail_bias
xspare1 spare1 spare1 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
xspare2 spare2 spare2 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
vout out 0 0.65
xcp vdd 0 up upb dn dnb 0 0 0 0 vdd ib out clorail_cp
.option method=trap
.tran 4p 27n
.meas tran reset_up trig v(up) val={vdd / 2} rise=2 targ v(up) val={vdd / 2} fall=2
.meas tran reset_dn trig v(dn) val={vdd / 2} rise=2 targ v(dn) val={vdd / 2} fall=2
.end
"""


def measure_pfd(setting):
    found = spice.figures(simulate(pfd_deck(setting), setting.folder, "pfd"))
    if "reset_up" not in found or "reset_dn" not in found:
        raise edges.MeasurementError("pfd run: reset pulse not measured")
    return 0.5 * (found["reset_up"] + found["reset_dn"])


def pass_lines(cells):
    """Device lines of clorail_osc that touch only vdd, vss, gate and vreg: the pass device and decoupling."""
    match = re.search(r"(?ms)^\.subckt clorail_osc\b.*?^\.ends", cells)
    if not match:
        raise spice.SimulationError("clorail_osc not found in the cells")
    allowed = {"vdd", "vss", "gate", "vreg"}
    kept = []
    for line in match.group(0).splitlines()[1:-1]:
        words = line.split()
        if not words or words[0][0] in "*.+":
            continue
        nodes = [word for word in words[1:] if "=" not in word][:-1]
        if nodes and set(node.lower() for node in nodes) <= allowed:
            kept.append(line)
    return kept


def regulator_deck(setting, load_ohm, load_v, vc, name):
    vdd = setting.vdd
    devices = "\n".join(pass_lines(setting.cells))
    return f"""regulator from vc and from the supply to vreg, with the ring's measured load
{setting.includes()}
.subckt ring_supply vdd vss gate vreg
{devices}
.ends
vsup vdd 0 {vdd} ac 0
ven en 0 {vdd}
vff ff_en 0 {vdd}
vc vc 0 {vc} ac 0
xbias vdd 0 en ib_cp ib_reg ib_buf clorail_bias
xcp_load ib_cp ib_cp 0 0 sg13_lv_nmos w=1u l=1u ng=1 m=1
xbuf_load ib_buf ib_buf 0 0 sg13_lv_nmos w=1u l=1u ng=1 m=1
xreg vdd 0 vc vreg gate ff_en en ib_reg clorail_regamp
xpass vdd 0 gate vreg ring_supply
rload vreg load {load_ohm:.6g}
vload load 0 {load_v:.6g}
.option method=trap
.control
op
let vreg_op = v(vreg)
print vreg_op
alter vc ac=1
ac dec 20 100k 1g
wrdata {name}_vc.txt v(vreg)
alter vc ac=0
alter vsup ac=1
ac dec 20 100k 1g
wrdata {name}_supply.txt v(vreg)
.endc
.end
"""


def read_ac(path):
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 3 or not np.all(np.isfinite(data)):
        raise edges.MeasurementError(f"{path}: ac file garbled")
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def load_line(vreg, current, vc_points, vc):
    """Incremental resistance and open-circuit voltage of the ring's load at vc."""
    k = int(np.clip(np.searchsorted(vc_points, vc) - 1, 0, len(vc_points) - 2))
    slope = (current[k + 1] - current[k]) / (vreg[k + 1] - vreg[k])
    if slope <= 0:
        raise edges.MeasurementError("ring current does not rise with vreg")
    at = np.interp(vc, vc_points, vreg)
    drawn = np.interp(vc, vc_points, current)
    return 1 / slope, at - drawn / slope


def measure_regulator(setting, rows, vc, pole_count=2, fit_to=50e6, name="regulator"):
    """Poles of vreg/vc, vreg/VDD, and the ring's gain against vreg, at one band and vc."""
    frequency, vreg, current = (np.array(column) for column in zip(*rows))
    load_ohm, load_v = load_line(vreg, current, VC_POINTS, vc)
    simulate(regulator_deck(setting, load_ohm, load_v, vc, name), setting.folder, name)
    f, from_vc = read_ac(setting.folder / f"{name}_vc.txt")
    _, from_supply = read_ac(setting.folder / f"{name}_supply.txt")
    fitted = f <= fit_to
    poles = model.fit_poles(f[fitted], from_vc[fitted], pole_count)
    k = int(np.clip(np.searchsorted(VC_POINTS, vc) - 1, 0, len(VC_POINTS) - 2))
    vreg_gain = (frequency[k + 1] - frequency[k]) / (vreg[k + 1] - vreg[k])
    magnitude = np.abs(from_vc / from_vc[0])
    return {
        "poles": poles,
        "f": f,
        "from_vc": from_vc,
        "from_supply": from_supply,
        "vreg_gain": float(vreg_gain),
        "bw_hz": float(f[np.flatnonzero(magnitude >= 10**(-3 / 20))[-1]]),
        "peaking_db": float(20 * np.log10(magnitude.max())),
        "load_ohm": load_ohm,
    }


def supply_check(setting, band, vc):
    """DC pushing at one band and vc from two supplies, for the check of Kpsr at DC.

    Both runs share the same start-up, so the regulator's slow settling drops out of the difference."""
    span = (60e-9, 100e-9)
    runs = []
    for name, supply in (("low", setting.vdd - SUPPLY_STEP), ("high", setting.vdd + SUPPLY_STEP)):
        runs.append(f"alter vsup dc={supply}\ntran 20p {span[1]:.6g} 0 {ring.RING_STEP}\n"
                    f"wrdata supply_{name}.txt v(clk_pll) v(vdd) i(vpass)")
    deck = f"""ring at two supplies, band {band}
{metered_ring(setting, band=band, vc=vc, vc_cap="1p")}
{ring.RING_OPTIONS}
.control
{chr(10).join(runs)}
.endc
.end
"""
    simulate(deck, setting.folder, "supply")
    [(f_low, v_low, _)] = window_figures(setting, setting.folder / "supply_low.txt", [span])
    [(f_high, v_high, _)] = window_figures(setting, setting.folder / "supply_high.txt", [span])
    return edges.dc_pushing(f_low, f_high, v_low, v_high)


def params_table(setting, rows, pump, leak, filt, reset, poles):
    return {
        "f_ref_hz": F_REF,
        "vdd": setting.vdd,
        "prescale": PRESCALE,
        "pfd_reset_s": reset,
        "filter": {"r_ohm": filt["r"], "c1_f": filt["c1"], "c2_f": filt["c2"]},
        "preset": {"v": filt["presets"], "r_ohm": filt["preset_r"]},
        "pump": {"icp_a": list(pump), "hold_leak_a": leak},
        "regulator": {"poles_hz": poles},
        "bands": {"vc_v": list(VC_POINTS), "f_hz": rows},
    }


def lock_point(tuning, target):
    """Band whose curve crosses target nearest mid window, as the band search would settle."""
    best = None
    for band in range(8):
        vc = tuning.control(band, target)
        if VC_POINTS[0] <= vc <= VC_POINTS[-1]:
            score = abs(vc - 0.65)
            if best is None or score < best[0]:
                best = (score, band, vc)
    if best is None:
        raise edges.MeasurementError(f"no band reaches {target / 1e6:.0f} MHz inside the measured vc points")
    return best[1], best[2]


def measure_noise(setting, band, vc, trim):
    """Noise sources at 600 MHz in the band and trim of N = 12, with vc set on the ring itself.

    The tuning fit can miss 600 MHz by a few percent at slow, hence the two gain runs."""
    began = monotonic()
    for _ in range(2):
        point = noise_bench.gains(setting, band, vc, 1)
        if abs(point["f_hz"] / TARGET - 1) < 0.005:
            break
        vc += (TARGET - point["f_hz"]) / point["kvco_hz_per_v"]
        point = None
    # a gain run that hit 600 MHz is the noise runs' own, so it is not run again there
    return vc, noise_bench.measure(setting, band, vc, trim=trim, tuned=point), monotonic() - began


def supply_code(vdd):
    """SUPPLY code of the range that holds vdd; a supply outside 1.14 to 1.26 V is an error."""
    volts = round(float(vdd), 6)
    if not SUPPLY_RANGES[0][0] <= volts <= SUPPLY_TOP:
        raise ValueError(f"vdd {vdd} V is outside the supply ranges of clorail_ctrl, 1.14 to 1.26 V")
    return [code for lowest, code in SUPPLY_RANGES if volts >= lowest][-1]


def reaches(tuning, band, n):
    """True when the band runs at N times the reference inside the control window."""
    low, high = ring.CONTROL_WINDOW
    return tuning.frequency(band, low) <= n * F_REF <= tuning.frequency(band, high)


def slew_start(tuning, chosen, low=SLEW_LOW, high=SLEW_HIGH):
    """N of the cold start before the slew row: the higher if its band holds both ends, else the lower if
    its band does, else None."""
    for n in (high, low):
        band = chosen[n][0]
        if reaches(tuning, band, low) and reaches(tuning, band, high):
            return n
    return None


def slew_plans(tuning, chosen):
    """(start, targets) runs for each calibrated band: a cold start at the lowest N calibrated in it that it
    reaches inside the window, then slews of one N at a time down to the lowest N that it reaches there, and in
    a second run up to the highest. The RTL judges the window from its own counts, so each run ends at the
    first N that it relocks to rather than slews."""
    plans = []
    for band in sorted({band for band, _ in chosen.values()}):
        reached = [n for n in RATIOS if reaches(tuning, band, n)]
        starts = [n for n, (picked, _) in chosen.items() if picked == band and n in reached]
        if not starts:
            continue
        start = min(starts)
        down = list(range(start - 1, min(reached) - 1, -1))
        up = list(range(start + 1, max(reached) + 1))
        plans += [(start, targets) for targets in (down, up) if targets]
    return plans


def loop_at(tuning, pump, filt, reg, band, trim, n):
    return model.Loop(icp=pump[trim], r=filt["r"], c1=filt["c1"], c2=filt["c2"],
                      kvco=tuning.gain(band, tuning.control(band, n * F_REF)), n=n, f_ref=F_REF,
                      reg_poles=tuple(reg["poles"]))


def print_figure(name, value):
    if value is None:
        print(f"note: {name} not measured")
    else:
        print(f"{name} = {value}")


def failed_checks(checks, prefixes=("",)):
    """Failed checks whose names start with one of prefixes, as text."""
    return [f"{check['name']} ({check['value']})" for check in checks
            if not check["ok"] and check["name"].startswith(tuple(prefixes))]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", help="run outside signoff at this corner")
    parser.add_argument("--noise", action="store_true", help="make the noise runs at any corner")
    # one run at a time by default: in sign-off the loop bench runs beside this one and is the longest
    parser.add_argument("--jobs", type=int, choices=(1, 2, 4), default=1, help="ngspice runs at once for the bands")
    args = parser.parse_args()
    began = monotonic()
    setting = spice.Setting(args.corner, spice.ROOT / "build" / "runs" / f"model-{args.corner}" if args.corner else None)
    print(f"model bench at {setting.corner}: every figure below comes from the model on this corner's block runs, "
          f"{setting.source()}")
    try:
        supply = supply_code(setting.vdd)
    except ValueError as error:
        print(f"model bench cannot run: {error}", file=sys.stderr)
        return 1

    # block runs
    bands = measure_bands(setting, jobs=args.jobs)
    tuning = model.Tuning(VC_POINTS, [[row[0] for row in bands[band]] for band in range(8)])
    lock_band, lock_vc = lock_point(tuning, TARGET)
    pump, leak = measure_pump(setting, lock_vc, run=simulate)
    filt = measure_filter(setting)
    reset = measure_pfd(setting)
    reg = measure_regulator(setting, bands[lock_band], lock_vc)

    params_path = setting.folder / "plant.toml"
    rows = [[point[0] for point in bands[index]] for index in range(8)]
    model.write_params(params_path, params_table(setting, rows, pump, leak, filt, reset, reg["poles"]),
                       f"plant parameters written by benches/model.py from block runs at {setting.corner}")

    for index in range(8):
        print(f"f0_band{index}_mhz = {tuning.frequency(index, 0.65) / 1e6:.2f}")
        print(f"kvco_band{index}_mhz_per_v = {tuning.gain(index, 0.65) / 1e6:.1f}")
    for code in (0, 8, 15):
        print(f"icp_code{code}_ua = {pump[code] * 1e6:.3f}")
    print(f"hold_leak_na = {leak * 1e9:.3f}")
    print(f"filter_r_kohm = {filt['r'] / 1e3:.3f}")
    print(f"filter_c1_pf = {filt['c1'] * 1e12:.2f}")
    print(f"filter_c2_pf = {filt['c2'] * 1e12:.3f}")
    print(f"preset_r_ohm = {filt['preset_r']:.0f}")
    print(f"pfd_reset_ps = {reset * 1e12:.1f}")
    for index, pole in enumerate(reg["poles"]):
        print(f"regulator_pole{index}_mhz = {pole / 1e6:.2f}")
    print(f"regulator_bw_mhz = {reg['bw_hz'] / 1e6:.2f}")
    print(f"regulator_peaking_db = {reg['peaking_db']:.2f}")

    # loop in every band and ratio, N = 12 first
    noisy = args.noise or setting.corner in NOISE_CORNERS
    pool = ThreadPoolExecutor(1)
    noise_run = None
    loops, chosen, failed = {}, {}, []
    # one build of the RTL serves every run of it, those beside each other included
    build_dir = logic.build(setting.folder / "logic")
    for n in sorted(RATIOS, key=lambda ratio: ratio != PLAN_RATIO):
        result = logic.calibrate(params_path, setting.folder / "logic", n, build_dir)
        picked, trim = int(result["band"]), int(result["trim"])
        if result["error"]:
            failed.append(n)
        chosen[n] = (picked, trim)
        if n == PLAN_RATIO and noisy:
            # the noise runs need only the band, vc and trim of N = 12, so they run beside the rest
            noise_run = pool.submit(measure_noise, setting, picked, tuning.control(picked, TARGET), trim)
        loops[n] = loop_at(tuning, pump, filt, reg, picked, trim, n)
        found = loops[n].figures()
        print(f"n{n}_band = {picked}")
        print(f"n{n}_trim = {trim}")
        print(f"n{n}_kvco_mhz_per_v = {loops[n].kvco / 1e6:.1f}")
        print(f"n{n}_bw_mhz = {found['bw_mhz']:.3f}")
        print(f"n{n}_peaking_db = {found['peaking_db']:.3f}")
        print(f"n{n}_margin_deg = {found['margin_deg']:.1f}")

    # runs of the RTL for the slew, the warm relock and the slewed states, beside the pushing runs
    retarget_began = monotonic()
    logic_folder = setting.folder / "logic" / "retarget"
    start = slew_start(tuning, chosen)
    plans = slew_plans(tuning, chosen)
    retarget_pool = ThreadPoolExecutor(3)
    slew_run = retarget_pool.submit(logic.slew, params_path, logic_folder, start or SLEW_HIGH, build_dir, supply)
    warm_run = retarget_pool.submit(logic.warm_relock, params_path, logic_folder, build_dir)
    states_run = retarget_pool.submit(logic.slew_states, params_path, logic_folder, plans, build_dir, 2, supply)
    print(f"slew_supply_code = {supply} (SUPPLY written before the slew and slewed-state runs, vdd {setting.vdd} V)")

    # pushing against frequency at 600 MHz, in the band and trim of N = 12
    top = loops[PLAN_RATIO]
    band, trim = chosen[PLAN_RATIO]
    vc = tuning.control(band, TARGET)

    # the calibrated band of N = 12 is most often the band of the lock point, whose run is then the same deck
    if (band, vc) == (lock_band, lock_vc):
        supply = reg
    else:
        supply = measure_regulator(setting, bands[band], vc, name="regulator_top")
    kpsr = supply["vreg_gain"] * supply["from_supply"]
    print(f"top_band = {band}")
    print(f"top_vc = {vc:.4f}")
    print(f"kpsr_dc_mhz_per_v = {abs(kpsr[0]) / 1e6:.2f}")
    for tone in (1e6, 2e6, 4e6):
        print(f"kpsr_{tone / 1e6:.0f}mhz_mhz_per_v = {np.interp(tone, supply['f'], np.abs(kpsr)) / 1e6:.2f}")
    print(f"kpsr_worst_to_4mhz_mhz_per_v = {np.abs(kpsr[supply['f'] <= 4e6]).max() / 1e6:.2f}")
    print(f"dc_pushing_check_mhz_per_v = {abs(supply_check(setting, band, vc)) / 1e6:.2f}")

    # supply tone
    kpsr_tones = np.interp(TONES, supply["f"], kpsr.real) + 1j * np.interp(TONES, supply["f"], kpsr.imag)
    jitter = model.tone_jitter(top, kpsr_tones, TONES, TONE_V, TARGET)
    print(f"dj_at_mhz = {TONES[np.argmax(jitter)] / 1e6:.2f}")
    print(f"dj_pp_ps = {jitter.max() * 1e12:.3f}")

    # relock, from the warm relock run's cold relock from 300 to 600 MHz
    relock = warm_run.result()["figures"]
    if relock.get("relock_us") is None:
        raise logic.BenchError("the cold relock from 300 to 600 MHz did not settle within 0.1%")
    print(f"relock_band = {relock['relock_band']}")
    print(f"relock_trim = {relock['relock_trim']}")
    print(f"relock_us = {relock['relock_us']:.3f}")

    # slewed states
    waited = monotonic()
    states = states_run.result()
    slew_result, warm_result = slew_run.result(), warm_run.result()
    # seconds that the retarget runs add to the bench: the wait for them once the rest is done
    retarget_added = monotonic() - waited
    calibrated = {(n, band, trim) for n, (band, trim) in chosen.items()}
    slewed = sorted({state for state in states["states"]} - calibrated, key=lambda state: (state[1], state[0]))
    for n, band, trim in slewed:
        loop = loop_at(tuning, pump, filt, reg, band, trim, n)
        found = loop.figures()
        loops[(n, band)] = loop
        print(f"slewed_band{band}_n{n}_trim = {trim}")
        print(f"slewed_band{band}_n{n}_kvco_mhz_per_v = {loop.kvco / 1e6:.1f}")
        print(f"slewed_band{band}_n{n}_bw_mhz = {found['bw_mhz']:.3f}")
        print(f"slewed_band{band}_n{n}_peaking_db = {found['peaking_db']:.3f}")
    print(f"slewed_states = {len(slewed)} (of {len(states['states'])} states read in {len(plans)} slew runs of the RTL)")
    for band, n in states["refused"]:
        print(f"note: band {band} reaches N = {n} inside the control window on the measured curves, and the RTL "
              "relocked rather than slewed there, as its own window from the calibration counts allows")
    for n, band, trim, best in states["not_best"]:
        print(f"note: the RTL holds trim {trim} at N = {n} in band {band}, where the code of least error for the "
              f"band's counts is {best}")
    missed = failed_checks(states["checks"], ("N = ", "supply"))
    if missed:
        print(f"note: the slewed-state runs failed {len(missed)} checks, so bw_min_mhz, bw_max_mhz and peaking_db "
              f"are not given: {'; '.join(missed)}")
    if failed:
        print(f"note: calibration flagged an error at N = {failed}, so bw_min_mhz, bw_max_mhz and peaking_db "
              "are not given")
    prefix = "flagged_" if failed or missed else ""
    figures = [loop.figures() for loop in loops.values()]
    print(f"bw_states = {len(figures)} (every calibrated N and every slewed state)")
    print(f"{prefix}bw_min_mhz = {min(item['bw_mhz'] for item in figures):.3f}")
    print(f"{prefix}bw_max_mhz = {max(item['bw_mhz'] for item in figures):.3f}")
    print(f"{prefix}peaking_db = {max(item['peaking_db'] for item in figures):.3f}")


    # slew and warm relock
    result = slew_result
    figures = result["figures"]
    setup = failed_checks(result["checks"], ("cold",))
    if setup:
        print(f"note: the cold start before the slews failed {len(setup)} of the logic bench's checks: {'; '.join(setup)}")
    if start is None:
        print(f"note: neither the band of N = {SLEW_HIGH} nor that of N = {SLEW_LOW} reaches both inside the control "
              f"window, so the slew ran from a cold start at {SLEW_HIGH}")
    print(f"slew_start_n = {start or SLEW_HIGH}")
    print(f"slew_band = {figures.get('band')}")
    for label in ("up", "down"):
        for name in ("settle_us", "overshoot_pct", "peak_mhz", "ramp_us", "n_moves", "phase_error_ps", "trim"):
            value = figures.get(f"{label}_{name}")
            print_figure(f"slew_{label}_{name}", value)
        share = figures.get(f"{label}_phase_error_share")
        print_figure(f"slew_{label}_phase_error_pct_of_period", None if share is None else round(100 * share, 2))
        if share is not None and share >= 0.25:
            print(f"note: the phase error of the slew {label} reaches a quarter reference period, where n may move "
                  "near the divider's load")
    missed = failed_checks(result["checks"], ("slew", "band", "supply"))
    prefix = ""
    if missed:
        print(f"note: the slew run failed {len(missed)} checks, so slew_overshoot_pct and slew_settle_us are not "
              f"given: {'; '.join(missed)}")
        prefix = "flagged_"
    overshoot, settle = figures.get("slew_overshoot_pct"), figures.get("slew_settle_us")
    print_figure(f"{prefix}slew_overshoot_pct", overshoot)
    print_figure(f"{prefix}slew_settle_us", settle)
    print(f"slew_trace = {result['trace']}")

    result = warm_result
    figures = result["figures"]
    setup = failed_checks(result["checks"], ("300:", "600:", "table:"))
    if setup:
        print(f"note: the cold start and relock before the warm relocks failed {len(setup)} of the logic bench's "
              f"checks: {'; '.join(setup)}")
    for label in ("600 to 300", "300 to 600"):
        name = label.replace(" ", "_")
        print_figure(f"warm_{name}_us", figures.get(f"{label}_warm_us"))
        print_figure(f"warm_{name}_band", figures.get(f"{label}_band"))
        print_figure(f"warm_{name}_trim", figures.get(f"{label}_trim"))
    missed = failed_checks(result["checks"], ("600 to 300", "300 to 600"))
    prefix = ""
    if missed:
        print(f"note: the warm relock run failed {len(missed)} checks, so warm_relock_us is not given: "
              f"{'; '.join(missed)}")
        prefix = "flagged_"
    warm = figures.get("warm_relock_us")
    print_figure(f"{prefix}warm_relock_us", warm)
    retarget_pool.shutdown()
    print(f"retarget_s = {monotonic() - retarget_began:.0f} (the RTL's slew, warm relock and slewed-state runs, "
          "from their start beside the pushing runs)")
    print(f"retarget_added_s = {retarget_added:.0f} (the wait for them after the rest)")

    # noise
    if noise_run is None:
        print(f"note: the noise runs are made at {', '.join(NOISE_CORNERS)} only, where the specification states "
              f"jitter; at {setting.corner} jitter_ps is not estimated (--noise runs them here)")
    else:
        noise_vc, sources, seconds = noise_run.result()
        result = noise.jitter(top, sources)
        print(f"noise_vc = {noise_vc:.4f}")
        print("note: every jitter figure is an estimate from simulated sensitivities and device noise, "
              "through the model's loop")
        for name, share in result["sources"].items():
            print(f"jitter_{name}_ps = {share['jitter_ps']:.3f}")
            print(f"jitter_{name}_share_pct = {100 * share['share']:.1f}")
        print(f"jitter_ps = {result['jitter_ps']:.3f}")
        print(f"pfd_edge_ps = {sources['pfd_jitter_s'] * 1e12:.3f}")
        print(f"divider_edge_ps = {sources['divider_jitter_s'] * 1e12:.3f}")
        print(f"lvlbuf_edge_ps = {sources['lvlbuf_jitter_s'] * 1e12:.3f}")
        print(f"pass_device_1mhz_nv = {np.sqrt(np.interp(1e6, sources['offset_hz'], sources['pass_device'])) * 1e9:.3f}")
        noise_bench.write(sources, result, top, setting.folder / "phase_noise.txt",
                          f"benches/model.py at {setting.corner}, {setting.source()}, the model's loop")
        print(f"noise_s = {seconds:.0f}")

    pool.shutdown()
    print(f"params = {params_path}")
    print(f"ngspice_s = {sum(RUN_SECONDS):.0f} (block runs of this file; the noise runs are in noise_s)")
    print(f"bench_s = {monotonic() - began:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

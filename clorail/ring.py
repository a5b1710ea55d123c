"""Tuning runs of the regulated ring: bias, regulator, ring and level buffer."""
import re

import numpy as np

from clorail import edges, spice, wires

# the ring's frequency still rises by up to 1% from 40 to 80 ns after it starts, while vreg's
# decoupling charges, and is within 0.03% of its final value from 100 ns (vco runs at typ, extracted ring)
SETTLE = 100e-9
CYCLES = 32
# span of a short tuning run: 60 ns read once the ring has settled (10 cycles at 180 MHz)
SHORT_SPAN = SETTLE + 60e-9
# vc's control window, over which the vco bench judges the range
CONTROL_WINDOW = (0.55, 0.75)
# a tuned run further than this from its target is tuned once more
REFINE = 0.005
# transient settings of every run of the regulated ring: trap at ngspice's default reltol, at most
# 30 ps a step (55 steps a cycle at 600 MHz, 22 at the fast corner's top of range). On the deck of
# psr_mismatch's first sample at typ (CI run of 83aa877) they read 594.05 MHz, 5.36 MHz/V from the
# step and 25.28 MHz/V at 4 MHz, against 594.31, 5.40 and 24.98 with reltol=1e-4 and 20 ps steps,
# in 118 s of user time against 246 s. KLU cuts the matrix factor time by a third to a half, 2% of a run
# of the ring alone and 4% of one on the filter, and moves a reading by about as much as ten times the
# default solver's pivot ratio does
RING_OPTIONS = ".option method=trap klu"
RING_STEP = "30p"

# band and vc for 600 MHz at each corner, written by tools/operating_points.py from band
# search on the netlists of build/signoff/clorail/spec/vco in the CI run of 3a47b71
OPERATING_POINTS = {
    "typ": (1, 0.643),
    "slow": (0, 0.670),
    "fast": (3, 0.634),
}

# band and vc for 300 MHz at each corner, written by tools/operating_points.py from band
# search on the netlists that signoff sim gave the lvlbuf bench of signoff/clorail_lvlbuf.toml at
# each corner (drawing of f5e490c, extracted buffer, oscillator and regulator). At fast the slowest
# band reaches 300 MHz below the tuning runs, and vc is read on its line through them
OPERATING_POINTS_300 = {
    "typ": (7, 0.662),
    "slow": (4, 0.667),
    "fast": (7, 0.575),
}


def average(time, wave):
    """Time average of a wave sampled at ngspice's uneven steps."""
    return float(np.trapezoid(wave, time) / (time[-1] - time[0]))


def bits(value, count):
    return [(value >> index) & 1 for index in range(count)]


SUPPLY = """vsup vdd_src 0 {supply}
rsup vdd_src vdd_l 0.5
lsup vdd_l vdd 1n
"""

# one kit tie cell of each level on the tile's supply, as the loop top's benches hold the logic's codes
TIES = "xtiehi tie_hi vdd 0 sg13g2_tiehi\nxtielo tie_lo vdd 0 sg13g2_tielo"


def toned_supply(dc, tones_hz=(), amplitude=0.0, start=0.0):
    """The lines of SUPPLY, with a sine of amplitude at each tone in series with the DC source, each
    starting at zero phase at start."""
    nodes = [f"vdd_tone{index}" for index in range(len(tones_hz))] + ["0"]
    delay = f" {start:.6g}" if start else ""
    lines = [f"vsup vdd_src {nodes[0]} {dc}"]
    for index, tone in enumerate(tones_hz):
        lines.append(f"vtone{index} {nodes[index]} {nodes[index + 1]} sin(0 {amplitude} {tone:.6g}{delay})")
    return "\n".join(lines) + "\n" + SUPPLY.split("\n", 1)[1]


RING_LOAD = "xload clk_pll nc_load vdd 0 sg13g2_buf_2\ncload clk_pll 0 15f\n"
PUMP_LOAD = "xcp_load ib_cp ib_cp 0 0 sg13_lv_nmos w=1u l=1u ng=1 m=1\n"
RING = f"""xbias vdd 0 en ib_cp ib_reg ib_buf clorail_bias
xreg vdd 0 vc vreg gate ff_en en ib_reg clorail_regamp
xosc vdd 0 gate vreg band0 band1 band2 osc oscb clorail_osc
xbuf vdd 0 vreg osc oscb ib_buf clk_pll clorail_lvlbuf
{RING_LOAD}{PUMP_LOAD}"""

# the divider and the mux as the loop top and the tile top place them, with the drawn wiring; both
# resets are released at release through kit buffers, and the mux selects clk_pll, as in lock, and
# drives the tile's 200 fF clock root
NEXT_STAGES = """vn0 n0_src 0 {n0}
rn0 n0_src n0 1k
vn1 n1_src 0 {n1}
rn1 n1_src n1 1k
vn2 n2_src 0 {n2}
rn2 n2_src n2 1k
vn3 n3_src 0 {n3}
rn3 n3_src n3 1k
{reset}
xmuxrstbuf mux_rstb rst_in vdd 0 sg13g2_buf_1
xdiv vdd 0 clk_pll n0 n1 n2 n3 rstb fb clk_pre clorail_div
vref ref_src 0 pulse(0 {vdd} {reference_delay:.6g} {edge:.6g} {edge:.6g} {reference_high:.6g} {reference_period:.6g})
rref ref_src ref_in 50
xrefbuf ref ref_in vdd 0 sg13g2_buf_2
{ties}xmux vdd 0 ref clk_pll tie_hi tie_lo mux_rstb clk_tile clorail_mux
{wires}
xroot clk_tile 0 cparasitic c=200f
"""
NEXT_WIRED = ("clk_pll", "ref", "fb", "clk_pre", "clk_tile")
REFERENCE_PERIOD = 20e-9
REFERENCE_EDGE = 100e-12


def reset_source(setting, release):
    """rstb released at release through a kit buffer, as the logic's reset synchroniser drives it."""
    vdd = setting.vdd
    return (f"vrst rst_src 0 pwl(0 0 {release} 0 {release + 100e-12} {vdd})\n"
            f"rrst rst_src rst_in 50\n"
            f"xrstbuf rstb rst_in vdd 0 sg13g2_buf_1")


def next_stage_lines(setting, release, n=12, ties=""):
    """clk_pll's loads in the loop: the divider at N = n and the mux, with their drawn wiring.

    ties holds the tie cells' lines where the bench has none of its own."""
    vdd = setting.vdd
    levels = {f"n{index}": bit * vdd for index, bit in enumerate(bits(n, 4))}
    return NEXT_STAGES.format(**levels, vdd=vdd, reset=reset_source(setting, release),
                              reference_delay=release + 2e-9, edge=REFERENCE_EDGE,
                              reference_high=REFERENCE_PERIOD / 2 - REFERENCE_EDGE,
                              reference_period=REFERENCE_PERIOD, ties=ties + "\n" if ties else "",
                              wires=wires.loads(*NEXT_WIRED))


def ring_bench(setting, ff_en=1, supply=None, band=0, vc=0.65, vc_cap="80p"):
    """Netlist of the regulated ring, with band, vc and ff_en as bench sources.

    The supply enters through 0.5 ohm and 1 nH, a tile's grid and package. vc comes through
    1 kOhm and vc_cap, which stands for the filter's capacitance."""
    vdd = setting.vdd
    b0, b1, b2 = (bit * vdd for bit in bits(band, 3))
    return f"""{setting.includes()}
{SUPPLY.format(supply=supply or vdd)}ven en_src 0 {vdd}
ren en_src en 1k
vff ff_src 0 {vdd * ff_en}
rff ff_src ff_en 1k
vb0 b0_src 0 {b0}
rb0 b0_src band0 1k
vb1 b1_src 0 {b1}
rb1 b1_src band1 1k
vb2 b2_src 0 {b2}
rb2 b2_src band2 1k
vctl vc_src 0 {vc}
rctl vc_src vc 1k
cctl vc 0 {vc_cap}
{RING}"""


# the pump in lock between the detector's pulses: up and dn off, not held, at its centre code
PUMP_CODE = 8
# the divider's and the mux's resets are released while the ring starts
NEXT_RELEASE = 20e-9
# the ring's nets whose drawn wiring the supply benches take, besides clk_pll's loads
RING_WIRED = ("vc", "vreg", "gate", "osc", "oscb", "ib_cp", "ib_reg", "ib_buf")
DIVIDER_WIRED = ("n0", "n1", "n2", "n3")


def filter_ring_bench(setting, ff_en=1, supply=None, band=0, vc=0.65, tones_hz=(), tone_v=0.0, tone_start=0.0,
                      next_stages=True):
    """Netlist of the regulated ring as the loop holds it, for the supply benches.

    vc sits on clorail_lf with its preset off, and on clorail_cp idle, and starts at vc from .ic on
    the filter's nodes. band, en, ff_en, the pump's and the filter's inputs are tied to the kit tie
    cells of TIES on the supply behind 0.5 ohm and 1 nH, as the logic's outputs are held in the loop
    top's benches. clk_pll drives the divider at N = 12 and the mux (with next_stages, else the kit
    buffer and 15 fF of RING_LOAD), and every net takes its drawn wiring (spice/clorail_wires.spice),
    the wiring of the tied inputs summed on their tie cell.
    tones_hz puts a sine of tone_v at each of those frequencies in series with the supply, from
    tone_start at zero phase."""
    levels = {**dict(zip(("band0", "band1", "band2"), bits(band, 3))), "en": 1, "ff_en": ff_en,
              "up": 0, "upb": 1, "dn": 0, "dnb": 1, "hold": 0,
              **{f"trim{index}": bit for index, bit in enumerate(bits(PUMP_CODE, 4))},
              "preset": 0, "psel0": 0, "psel1": 0}
    pump = "xcp vdd 0 up upb dn dnb hold trim0 trim1 trim2 trim3 ib_cp vc clorail_cp\n"
    loads = next_stage_lines(setting, NEXT_RELEASE) if next_stages else RING_LOAD + wires.load("clk_pll") + "\n"
    ring = RING.replace(RING_LOAD, loads).replace(PUMP_LOAD, pump)
    ring += "xlf vdd 0 vc preset psel0 psel1 clorail_lf\n"
    for node, level in levels.items():
        ring = re.sub(rf"\b{node}\b", "tie_hi" if level else "tie_lo", ring)
    table = wires.figures()
    tied = {"tie_hi": 0.0, "tie_lo": 0.0}
    for net, level in levels.items():
        tied["tie_hi" if level else "tie_lo"] += table[net]
    tie_loads = "\n".join(f"xw{node} {node} 0 cparasitic c={load * 1e15:.2f}f" for node, load in tied.items())
    return f"""{setting.includes()}
{toned_supply(supply or setting.vdd, tones_hz, tone_v, tone_start)}{TIES}
.ic v(vc)={vc} v(xlf.mid)={vc}
{ring}{wires.loads(*RING_WIRED, *(DIVIDER_WIRED if next_stages else ()))}
{tie_loads}
"""


def point_runs(setting, points, name, span, waves):
    """Control lines of one transient a (band, vc) point, each written to NAME_INDEX.txt."""
    runs = []
    for index, (band, vc) in enumerate(points):
        b0, b1, b2 = bits(band, 3)
        runs.append("\n".join([
            f"alter vb0 dc={b0 * setting.vdd}",
            f"alter vb1 dc={b1 * setting.vdd}",
            f"alter vb2 dc={b2 * setting.vdd}",
            f"alter vctl dc={vc}",
            f"tran 20p {span:.4g} 0 {RING_STEP}",
            f"wrdata {name}_{index}.txt {waves}",
        ]))
    return runs


def sweep(setting, points, name="tune", ff_en=1, span=None, duty=False):
    """Frequency, vreg and supply current at each (band, vc) point."""
    span = span or SETTLE + CYCLES / 200e6
    runs = point_runs(setting, points, name, span, "v(clk_pll) v(vreg) i(vsup)")
    deck = f"""{name}: regulated ring tuning
{ring_bench(setting, ff_en, vc_cap="1p")}
{RING_OPTIONS}
.control
{chr(10).join(runs)}
.endc
.end
"""
    spice.run(deck, setting.folder, name)
    results = []
    level = setting.vdd / 2
    for index, (band, vc) in enumerate(points):
        time, (clock, vreg, current) = edges.read_waves(setting.folder / f"{name}_{index}.txt", 3)
        keep = time >= SETTLE
        rising = edges.crossings(time[keep], clock[keep], level)
        if duty:
            high, low = edges.duty_cycle(time[keep], clock[keep], level)
            results.append({"duty_min": float(min(high.min(), low.min()))})
        else:
            results.append({})
        results[-1].update({
            "band": band,
            "vc": vc,
            "f_hz": edges.mean_frequency(rising),
            "vreg": average(time[keep], vreg[keep]),
            "supply_a": -average(time[keep], current[keep]),
        })
    return results


def search_band(setting, target, ff_en=1, name="search"):
    """Band for target by binary search at mid window, as the control logic does, then vc for it."""
    low, high = 0, 7
    while low < high:
        middle = (low + high) // 2
        [row] = sweep(setting, [(middle, 0.65)], f"{name}_b{middle}", ff_en)
        # band 0 is the fastest
        if row["f_hz"] >= target:
            low = middle + 1
        else:
            high = middle
    return tune_in_bands(setting, target, sorted({max(low - 1, 0), low}), ff_en, name)


def tune_in_bands(setting, target, bands, ff_en=1, name="search"):
    """vc for target in the listed bands, from two tuning runs in each at 0.60 and 0.70 V, and the gain there."""
    rows = []
    for band in bands:
        rows += sweep(setting, [(band, 0.60), (band, 0.70)], f"{name}_{band}", ff_en)
    return pick_band(rows, target)


def operating_point(corner, target=600e6):
    """Band and vc that give target (600 or 300 MHz) at a corner, for benches that skip the band search."""
    tables = {600e6: OPERATING_POINTS, 300e6: OPERATING_POINTS_300}
    if target not in tables:
        raise edges.MeasurementError(f"no operating points for {target / 1e6:g} MHz")
    if corner not in tables[target]:
        raise edges.MeasurementError(f"no operating point for corner {corner!r}")
    return tables[target][corner]


def curves(rows):
    """(band, vc points, frequencies) of each band's tuning curve, in rising vc."""
    for band in sorted({row["band"] for row in rows}):
        curve = sorted((row["vc"], row["f_hz"]) for row in rows if row["band"] == band)
        yield band, np.array([point[0] for point in curve]), np.array([point[1] for point in curve])


def pick_band(results, target):
    """Band whose curve reaches target nearest the middle of the control window, and vc there."""
    best = None
    for band, vcs, freqs in curves(results):
        if not freqs[0] <= target <= freqs[-1]:
            continue
        vc = float(np.interp(target, freqs, vcs))
        gain = float(np.polyfit(vcs, freqs, 1)[0])
        score = abs(vc - 0.5 * (vcs[0] + vcs[-1]))
        if best is None or score < best[0]:
            best = (score, band, vc, gain)
    if best is None:
        raise edges.MeasurementError(f"no band reaches {target / 1e6:.0f} MHz")
    return best[1:]


def metered_bench(setting, **options):
    """ring_bench with a 0 V source in the oscillator's supply pin (vpass) and one in the regulator's vreg pin (vdiv).

    The pass device feeds every load on vreg; less the regulator's own divider, that is the ring's load."""
    text = ring_bench(setting, **options)
    text, found_osc = re.subn(r"^xosc vdd 0 ", "vpass vdd vdd_osc 0\nxosc vdd_osc 0 ", text, flags=re.M)
    text, found_reg = re.subn(r"^xreg vdd 0 vc vreg ", "vdiv vreg vreg_div 0\nxreg vdd 0 vc vreg_div ", text, flags=re.M)
    if found_osc != 1 or found_reg != 1:
        raise spice.SimulationError("oscillator or regulator instance not found in the ring bench")
    return text


def load_sweep(setting, points, name="load", ff_en=1, span=SHORT_SPAN):
    """Frequency, vreg and the ring's load current at each (band, vc) point, in one deck."""
    runs = point_runs(setting, points, name, span, "v(clk_pll) v(vreg) i(vpass) i(vdiv)")
    deck = f"""{name}: regulated ring, the ring's load metered
{metered_bench(setting, ff_en=ff_en, vc_cap="1p")}
{RING_OPTIONS}
.control
{chr(10).join(runs)}
.endc
.end
"""
    spice.run(deck, setting.folder, name)
    rows = []
    for index, (band, vc) in enumerate(points):
        time, (clock, vreg, passed, divider) = edges.read_waves(setting.folder / f"{name}_{index}.txt", 4)
        keep = time >= SETTLE
        rising = edges.crossings(time[keep], clock[keep], setting.vdd / 2)
        rows.append({
            "band": band,
            "vc": vc,
            "f_hz": edges.mean_frequency(rising),
            "vreg": average(time[keep], vreg[keep]),
            "load_a": average(time[keep], passed[keep] - divider[keep]),
        })
    return rows


def control_for(rows, target, window=CONTROL_WINDOW):
    """vc for target on the straight line through two tuning runs of one band, and the line's gain.

    Between the runs this is pick_band's interpolation; past them the line is followed to the ends of window."""
    if len(rows) != 2 or len({row["band"] for row in rows}) != 1:
        raise edges.MeasurementError("two tuning runs of one band are needed")
    low, high = sorted(rows, key=lambda row: row["vc"])
    gain = (high["f_hz"] - low["f_hz"]) / (high["vc"] - low["vc"])
    if not gain > 0:
        raise edges.MeasurementError(f"band {low['band']}: frequency does not rise with vc")
    vc = low["vc"] + (target - low["f_hz"]) / gain
    if not window[0] <= vc <= window[1]:
        raise edges.MeasurementError(f"band {low['band']} reaches {target / 1e6:.0f} MHz at vc {vc:.3f} V, "
                                     f"outside {window[0]} to {window[1]} V")
    return vc, gain


def tuned_load(setting, target, band, ff_en=1, name="load"):
    """The ring's load at target in one band: tuning runs at 0.60 and 0.70 V as tune_in_bands makes them,
    a run at the vc they give, and one more run a gain step on when that run is more than REFINE off.

    Returns the tuning rows and the row of the last run."""
    tuning = load_sweep(setting, [(band, 0.60), (band, 0.70)], f"{name}_tune", ff_en)
    vc, gain = control_for(tuning, target)
    [found] = load_sweep(setting, [(band, vc)], f"{name}_at", ff_en)
    if abs(found["f_hz"] / target - 1) > REFINE:
        vc = float(np.clip(vc + (target - found["f_hz"]) / gain, *CONTROL_WINDOW))
        [found] = load_sweep(setting, [(band, vc)], f"{name}_again", ff_en)
    return tuning, found

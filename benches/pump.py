"""Charge pump at the lock voltage through the phase detector and filter: up and down currents, and the reference spur."""
import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from time import monotonic

import numpy as np

from benches import model as blocks
from benches import psr
from clorail import edges, looptop, ring, spice, wires

F_REF = 50e6
PERIOD = 1 / F_REF
N = 12
EDGE = 100e-12
FIRST_EDGE = 10e-9

# trim that gain calibration picks at each corner's operating point (the loop bench's codes);
# the nominal run measures Kvco and the pump's codes and fails if calibration would pick another
LOCK_TRIM = {"typ": 5, "slow": 10, "fast": 3}

# fb edge minus ref edge of each cycle of the current run; the currents come from the charge
# differences of long and short pulses, so the reset overlap and the buffers' delays drop out
SHORT = 1e-9
LONG = 4e-9
WARMUP = 2
CURRENT_OFFSETS = (0.0,) * WARMUP + (SHORT, LONG, -SHORT, -LONG)

# the ring starts with the run and vreg settles over about 60 ns; with two warm-up cycles in place
# of three, that settling moved vc's 50 MHz term by a third
LOCK_WARMUP = 3
LOCK_CYCLES = 4
LOCK_TOLERANCE = 10e-12
LOCK_RUNS = 3
HARMONICS = 40
SAMPLES_PER_CYCLE = 1000

KVCO_STEP = 0.005
# the two tuning runs read 60 ns once the ring has settled
KVCO_SPAN = ring.SHORT_SPAN

# the phase detector, held in reset until PFD_RELEASE as the logic holds it before acquire
PFD = "xpfd vdd 0 ref fb pfd_rst up upb dn dnb clorail_pfd"
PFD_RELEASE = FIRST_EDGE / 2

BIAS_LOADS = """xreg_load ib_reg ib_reg 0 0 sg13_lv_nmos w=1u l=1u ng=1 m=1
xbuf_load ib_buf ib_buf 0 0 sg13_lv_nmos w=1u l=1u ng=1 m=1"""


def ref_edges(count):
    return FIRST_EDGE + PERIOD * np.arange(count)


def clock_pwl(rising, stop, vdd):
    """PWL of a clock with 100 ps edges that rises at each of rising and stays high half a period."""
    points = [(0.0, 0.0)]
    for start in rising:
        points += [(start, 0.0), (start + EDGE, vdd), (start + PERIOD / 2, vdd), (start + PERIOD / 2 + EDGE, 0.0)]
    points.append((stop, 0.0))
    return "pwl(" + " ".join(f"{t:.12g} {v:.6g}" for t, v in points) + ")"


def ring_lines(band):
    """The regulated ring in band, joined to vc as in the loop top."""
    b0, b1, b2 = ("tie_hi" if bit else "tie_lo" for bit in ring.bits(band, 3))
    return f"""* the regulated ring is the filter's load
xreg vdd 0 vc vreg gate tie_hi tie_hi ib_reg clorail_regamp
xosc vdd 0 gate vreg {b0} {b1} {b2} osc oscb clorail_osc
xbuf vdd 0 vreg osc oscb ib_buf clk_pll clorail_lvlbuf
xclk_load clk_pll nc_load vdd 0 sg13g2_buf_2
cclk_load clk_pll 0 15f
{wires.loads("gate", "clk_pll")}"""


def pump_deck(setting, vc, codes, offsets, name, band=None, klu=False):
    """Phase detector, pump and filter from vc, with fb offset from ref by each of offsets in turn.

    One run for each trim code, on the same devices, written to NAME_CODE.txt. With a band, the
    regulated ring loads vc and vreg is written too. klu takes the KLU solver in place of the default."""
    vdd = setting.vdd
    rising = ref_edges(len(offsets))
    stop = rising[-1] + PERIOD / 2 + EDGE
    waves = "v(vc) i(vmeter)" + (" v(vreg)" if band is not None else "")
    sources = "\n".join(f"vtrim{index} trim{index}_src 0 {bit * vdd}\nrtrim{index} trim{index}_src trim{index} 1k"
                         for index, bit in enumerate(ring.bits(codes[0], 4)))
    solver = " klu" if klu else ""
    runs = []
    for code in codes:
        runs += [f"alter vtrim{index} dc={bit * vdd}" for index, bit in enumerate(ring.bits(code, 4))]
        runs += [f"tran 5p {stop:.12g} 0 50p", f"wrdata {name}_{code}.txt {waves}"]
    return f"""{name}: phase detector, pump and filter at the lock voltage
{setting.includes()}
vsup vdd_src 0 {vdd}
rsup vdd_src vdd 0.5
xtiehi tie_hi vdd 0 sg13g2_tiehi
xtielo tie_lo vdd 0 sg13g2_tielo

* ref and fb through one kind of kit buffer, so an offset of zero is zero at the detector
vref ref_src 0 {clock_pwl(rising, stop + PERIOD, vdd)}
rref ref_src ref_in 50
xrefbuf ref ref_in vdd 0 sg13g2_buf_2
vfb fb_src 0 {clock_pwl(rising + np.asarray(offsets), stop + PERIOD, vdd)}
rfb fb_src fb_in 50
xfbbuf fb fb_in vdd 0 sg13g2_buf_2

xbias vdd 0 tie_hi ib_cp ib_reg ib_buf clorail_bias
{looptop.pfd_reset_source(setting, PFD_RELEASE)}
{PFD}
{sources}
xcp vdd 0 up upb dn dnb tie_lo trim0 trim1 trim2 trim3 ib_cp out clorail_cp
vmeter out vc 0
xlf vdd 0 vc tie_lo tie_lo tie_lo clorail_lf
{ring_lines(band) if band is not None else BIAS_LOADS}

* routing as drawn in the tile top
{wires.loads("ref", "fb", "up", "upb", "dn", "dnb", "vc")}

.ic v(vc)={vc} v(xlf.mid)={vc}
* reltol 1e-4 and 50 ps steps read the pulse charges within 0.1% and the ripple's 50 MHz term
* within 6% of reltol 1e-5 and 20 ps, at a third of the time
.option method=trap reltol=1e-4{solver}
.save {waves}
.control
{chr(10).join(runs)}
.endc
.end
"""


def cycle_charges(time, current, centres, period=PERIOD):
    """Charge of each reference cycle, from half a period before its edge to half a period after."""
    time, current = edges._waveform(time, current, "pump current")
    centres = np.asarray(centres, dtype=float)
    bounds = np.append(centres - period / 2, centres[-1] + period / 2)
    if bounds[0] < time[0] or bounds[-1] > time[-1]:
        raise edges.MeasurementError(
            f"current run covers {time[0]:.4g} to {time[-1]:.4g} s, cycles need {bounds[0]:.4g} to {bounds[-1]:.4g} s")
    total = np.concatenate([[0.0], np.cumsum(0.5 * (current[1:] + current[:-1]) * np.diff(time))])
    return np.diff(np.interp(bounds, time, total))


def pump_currents(offsets, charges):
    """Up and down currents from the charge against the fb offset, each from its own side's slope."""
    offsets = edges._vector(offsets, "offsets")
    charges = edges._vector(charges, "charges")
    if offsets.size != charges.size:
        raise edges.MeasurementError(f"{offsets.size} offsets against {charges.size} charges")
    slopes = []
    for side in (offsets > 0, offsets < 0):
        if np.unique(offsets[side]).size < 2:
            raise edges.MeasurementError("two offsets of each sign are needed")
        slopes.append(float(np.polyfit(offsets[side], charges[side], 1)[0]))
    if min(slopes) <= 0:
        raise edges.MeasurementError(f"charge does not rise with the offset on both sides: slopes {slopes} A")
    return slopes[0], slopes[1]


def mismatch_pct(up, dn):
    up = edges._number(up, "up current", positive=True)
    dn = edges._number(dn, "down current", positive=True)
    return 200 * abs(up - dn) / (up + dn)


def lock_offset(offset, charge, slope):
    """fb offset where the net charge of a cycle is zero, one Newton step from a measured cycle."""
    return edges._number(offset, "offset") - edges._number(charge, "charge") / edges._number(slope, "slope", True)


def fundamental(time, wave, frequency, start, cycles, harmonics=HARMONICS):
    """Amplitude of the wave's term at frequency over whole cycles from start, and its peak-to-peak.

    A straight line is fitted with the harmonics, so a drift of vc does not pass into them."""
    time, wave = edges._waveform(time, wave, "ripple wave")
    frequency = edges._number(frequency, "frequency", positive=True)
    stop = start + cycles / frequency
    if start < time[0] or stop > time[-1]:
        raise edges.MeasurementError(f"wave covers {time[0]:.4g} to {time[-1]:.4g} s, {start:.4g} to {stop:.4g} s needed")
    grid = start + np.arange(cycles * SAMPLES_PER_CYCLE) / (SAMPLES_PER_CYCLE * frequency)
    values = np.interp(grid, time, wave)
    phase = 2 * np.pi * frequency * (grid - start)
    columns = [np.ones_like(grid), phase / (2 * np.pi * cycles)]
    for harmonic in range(1, harmonics + 1):
        columns += [np.cos(harmonic * phase), np.sin(harmonic * phase)]
    coefficients = edges._fit(columns, values, "ripple")
    drift = coefficients[0] + coefficients[1] * columns[1]
    ripple = values - drift
    return float(np.hypot(coefficients[2], coefficients[3])), float(ripple.max() - ripple.min())


def spur_dbc(kvco, amplitude, f_ref=F_REF):
    """Narrow-band FM sideband of a tone of amplitude on vc, relative to the carrier.

    The tone gives a frequency deviation Kvco A1 and a modulation index Kvco A1 / fref, whose
    sidebands are half of it."""
    kvco = edges._number(kvco, "kvco", positive=True)
    amplitude = edges._number(amplitude, "ripple amplitude", positive=True)
    return 20 * np.log10(kvco * amplitude / (2 * edges._number(f_ref, "f_ref", positive=True)))


def gain(rows):
    """Kvco and the regulator's DC gain from two tuning runs a few mV apart."""
    (low, high) = sorted(rows, key=lambda row: row["vc"])
    step = high["vc"] - low["vc"]
    if step <= 0:
        raise edges.MeasurementError("gain runs at one vc")
    kvco = (high["f_hz"] - low["f_hz"]) / step
    if kvco <= 0:
        raise edges.MeasurementError(f"ring slows as vc rises ({kvco / 1e6:.1f} MHz/V)")
    return kvco, (high["vreg"] - low["vreg"]) / step


def read_currents(path, offsets=CURRENT_OFFSETS, warmup=WARMUP):
    """Up and down currents of a current run, and the charge of its last cycle at zero offset."""
    time, (_, current) = edges.read_waves(path, 2)
    charges = cycle_charges(time, current, ref_edges(len(offsets)))
    up, dn = pump_currents(offsets[warmup:], charges[warmup:])
    return up, dn, charges[warmup - 1]


def trim_margin(icp, kvco, code):
    """Least change of Icp Kvco, in %, that moves calibration off code to a neighbour."""
    product = np.asarray(icp, dtype=float) * kvco / N
    target = looptop.ICP_PLAN * looptop.KVCO_PLAN / looptop.PLAN_RATIO
    scales = [2 * target / (product[code] + product[other]) for other in (code - 1, code + 1) if 0 <= other < product.size]
    return 100 * min(abs(scale - 1) for scale in scales)


def measure_currents(setting, vc, codes, klu=False):
    """Up and down currents and the charge at zero offset of each code, on one draw of mismatch."""
    spice.run(pump_deck(setting, vc, codes, CURRENT_OFFSETS, "currents", klu=klu), setting.folder, "currents")
    return {code: read_currents(setting.folder / f"currents_{code}.txt") for code in codes}


def measure_lock(setting, vc, trim, band, offset, slope):
    """Steady cycles at the offset of zero net charge, with a Newton step for each run that misses it."""
    cycles = LOCK_WARMUP + LOCK_CYCLES
    rising = ref_edges(cycles)
    for run in range(LOCK_RUNS):
        name = f"lock{run}"
        spice.run(pump_deck(setting, vc, [trim], [offset] * cycles, name, band), setting.folder, name)
        time, (vc_wave, current, vreg) = edges.read_waves(setting.folder / f"{name}_{trim}.txt", 3)
        charge = float(np.mean(cycle_charges(time, current, rising[LOCK_WARMUP:])))
        residual = charge / slope
        if abs(residual) <= LOCK_TOLERANCE:
            start = rising[LOCK_WARMUP] - PERIOD / 2
            return {
                "offset": offset,
                "residual": residual,
                "runs": run + 1,
                "vc": fundamental(time, vc_wave, F_REF, start, LOCK_CYCLES),
                "vreg": fundamental(time, vreg, F_REF, start, LOCK_CYCLES),
                "vc_mean": ring.average(time[time >= start], vc_wave[time >= start]),
            }
        offset = lock_offset(offset, charge, slope)
    raise edges.MeasurementError(f"no offset of zero net charge in {LOCK_RUNS} runs, {1e12 * residual:.1f} ps left")


def main():
    began = monotonic()
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", help="run outside signoff at this corner")
    args = parser.parse_args()
    setting = spice.Setting(args.corner, spice.ROOT / "build" / "runs" / f"pump-{args.corner}" if args.corner else None)
    band, vc = ring.operating_point(setting.corner)
    if setting.corner not in LOCK_TRIM:
        raise edges.MeasurementError(f"no lock trim for corner {setting.corner!r}")
    trim = LOCK_TRIM[setting.corner]
    sample = bool(setting.seed)
    print(f"pump bench at {setting.corner}{' sample ' + setting.seed if sample else ''}: {setting.source()}")
    print(f"band = {band}")
    print(f"vc_lock = {vc:.4f}")
    print(f"trim = {trim}")

    with ThreadPoolExecutor(2) as pool:
        # the gain and calibration check run beside the pump; a mismatch sample needs neither
        gain_run = None if sample else pool.submit(
            ring.sweep, setting, [(band, vc - KVCO_STEP), (band, vc + KVCO_STEP)], "kvco", span=KVCO_SPAN)
        # a sample's own calibration may pick a neighbour of the table's code (trim_margin_pct of
        # the nominal run against about 1% sigma of Icp), so a sample takes the worst of the three
        codes = [code for code in (trim - 1, trim, trim + 1) if 0 <= code <= 15] if sample else [trim]
        # a sample's runs take KLU, which reads the same currents to five digits in a fifth less time. The
        # nominal run keeps the default solver: its charge at zero offset sets the lock runs' offset, and the
        # ring there turns KLU's last digits into 1% of the ripple at fast
        found = measure_currents(setting, vc, codes, klu=sample)
        up, dn, zero_charge = found[trim]
        print(f"i_up_ua = {up * 1e6:.4f}")
        print(f"i_dn_ua = {dn * 1e6:.4f}")
        print(f"charge_at_zero_offset_fc = {zero_charge * 1e15:.4f}")
        for code in codes:
            print(f"mismatch_code{code}_pct = {mismatch_pct(*found[code][:2]):.3f}")
        print(f"mismatch_pct = {max(mismatch_pct(*found[code][:2]) for code in codes):.3f}")
        if sample:
            print(f"bench_s = {monotonic() - began:.0f}")
            return 0

        icp = 0.5 * (up + dn)
        guess = lock_offset(0.0, zero_charge, dn if zero_charge > 0 else up)
        lock_run = pool.submit(measure_lock, setting, vc, trim, band, guess, icp)
        rows = gain_run.result()
        psr.check_frequency(0.5 * (rows[0]["f_hz"] + rows[1]["f_hz"]))
        kvco, reg_gain = gain(rows)
        r, _, _ = blocks.filter_impedance(setting)
        codes, _ = looptop.measure_pump(setting, vc)
        lock = lock_run.result()

    print(f"icp_ua = {icp * 1e6:.4f}")
    print(f"filter_r_kohm = {r / 1e3:.4f}")
    print(f"icp_r_v = {icp * r:.5f}")
    print(f"icp_r_per_vdd = {icp * r / setting.vdd:.5f}")
    # code 8 alone shows the tracking, since the lock code moves with Kvco
    print(f"icp_r_code8_per_vdd = {codes[8] * r / setting.vdd:.5f}")
    print(f"kvco_mhz_per_v = {kvco / 1e6:.1f}")
    print(f"vreg_per_vc = {reg_gain:.4f}")
    picked = looptop.trim_by_product(codes, kvco, N)
    print(f"trim_calibrated = {picked}")
    if picked != trim:
        raise edges.MeasurementError(f"calibration picks code {picked} at {setting.corner}, the bench's table {trim}")
    # a mismatch sample takes the table's code; this is how far Icp Kvco of a sample may move before
    # its own calibration would pick a neighbour
    print(f"trim_margin_pct = {trim_margin(codes, kvco, trim):.2f}")

    a1, ripple = lock["vc"]
    vreg_a1, vreg_ripple = lock["vreg"]
    print(f"lock_offset_ps = {lock['offset'] * 1e12:.2f}")
    print(f"lock_residual_ps = {lock['residual'] * 1e12:.2f}")
    print(f"lock_runs = {lock['runs']}")
    print(f"vc_mean = {lock['vc_mean']:.4f}")
    print(f"ripple_uv = {ripple * 1e6:.2f}")
    print(f"a1_uv = {a1 * 1e6:.3f}")
    print(f"vreg_ripple_uv = {vreg_ripple * 1e6:.2f}")
    print(f"vreg_a1_uv = {vreg_a1 * 1e6:.3f}")
    # vc's 50 MHz term times the ring's DC gain: the regulator's fall at 50 MHz is left out, so the
    # figure is high; the same through vreg, which includes it, is printed beside it
    print(f"spur_dbc = {spur_dbc(kvco, a1):.2f}")
    print(f"spur_vreg_dbc = {spur_dbc(kvco / reg_gain, vreg_a1):.2f}")
    print(f"bench_s = {monotonic() - began:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

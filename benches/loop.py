"""Closed loop on transistors at N = 12: acquisition from vc near its lock value and a phase error, then lock."""
import argparse
import sys

import numpy as np

from clorail import edges, ring, spice

N = 12
F_REF = 50e6
TARGET = N * F_REF
START_OFFSET = 2.5e-9
RELEASE = 20e-9
CYCLES = 110
JUDGED = 50
ICP_MID = 17e-6
KVCO_PLAN = 1.4e9


def trim_for(gain):
    """Pump trim that puts Icp Kvco on the plan's product, as gain calibration will.

    The pump's current goes as 15 + 2 code, with code 8 the nominal 17 uA."""
    codes = np.arange(16)
    current = ICP_MID * (15 + 2 * codes) / 31
    return int(codes[np.argmin(np.abs(current * gain - ICP_MID * KVCO_PLAN))])


PLL_PORTS = ("vdd 0 ref_in en ff_en band0 band1 band2 trim0 trim1 trim2 trim3 hold "
             "n0 n1 n2 n3 rstb preset psel0 psel1 clk_pll fb vc vreg")
TIES = "xtiehi tie_hi vdd 0 sg13g2_tiehi\nxtielo tie_lo vdd 0 sg13g2_tielo"


def codes(band, trim):
    """Every code the control logic drives later, tied to one kit tie cell of its value."""
    values = {
        "en": 1, "ff_en": 1, "hold": 0, "preset": 0, "psel0": 0, "psel1": 0,
        **{f"band{index}": bit for index, bit in enumerate(ring.bits(band, 3))},
        **{f"trim{index}": bit for index, bit in enumerate(ring.bits(trim, 4))},
        **{f"n{index}": bit for index, bit in enumerate(ring.bits(N, 4))},
    }
    return {net: "tie_hi" if bit else "tie_lo" for net, bit in values.items()}


def connect(ports, ties):
    return " ".join(ties.get(port, port) for port in ports.split())


def reset_source(setting):
    vdd = setting.vdd
    return (f"vrst rst_src 0 pwl(0 0 {RELEASE} 0 {RELEASE + 100e-12} {vdd})\n"
            f"rrst rst_src rst_in 50\n"
            f"xrstbuf rstb rst_in vdd 0 sg13g2_buf_1")


def first_feedback_edge(setting, band, vc):
    """Time of fb's first rising edge after reset, with vc held at its start value."""
    deck = f"""divider start
{ring.ring_bench(setting, band=band, vc=vc)}
{reset_source(setting)}
{TIES}
xdiv {connect("vdd 0 clk_pll n0 n1 n2 n3 rstb fb", codes(band, 0))} clorail_div
.ic v(vc)={vc}
.option method=trap reltol=1e-4
.control
tran 20p {RELEASE + 3 * N / TARGET + 10e-9:.4g} 0 20p
wrdata start.txt v(fb)
.endc
.end
"""
    spice.run(deck, setting.folder, "start")
    time, (fb,) = edges.read_waves(setting.folder / "start.txt", 1)
    keep = time > RELEASE
    return float(edges.crossings(time[keep], fb[keep], setting.vdd / 2)[0])


def loop_deck(setting, band, trim, vc, ref_start):
    vdd = setting.vdd
    period = 1 / F_REF
    stop = ref_start + CYCLES * period
    return f"""clorail loop at N = {N}
{setting.includes(top=True)}
vsup vdd_src 0 {vdd}
rsup vdd_src vdd 0.5
vref ref_src 0 pulse(0 {vdd} {ref_start:.6g} 100p 100p {period / 2 - 100e-12:.6g} {period:.6g})
rref ref_src ref_in 50
{reset_source(setting)}
{TIES}
xpll {connect(PLL_PORTS, codes(band, trim))} clorail_pll
xmux_in clk_pll nc_mux vdd 0 sg13g2_buf_2
cmux clk_pll 0 10f
.ic v(vc)={vc} v(xpll.xlf.mid)={vc} v(xpll.up)=0 v(xpll.dn)=0
* default reltol and KLU: the whole loop runs 2.3 times faster than at reltol=1e-4
.option method=trap klu
.save v(xpll.ref) v(fb) v(vc) i(vsup)
.control
tran 20p {stop:.6g} 0 30p
wrdata loop.txt v(xpll.ref) v(fb) v(vc) i(vsup)
.endc
.end
"""


def measure(setting, path):
    time, (ref, fb, vc, current) = edges.read_waves(path, 4)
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


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", help="run outside signoff at this corner")
    parser.add_argument("--stand-in", default="", help="comma-separated cells to take from spice/behavioural")
    args = parser.parse_args()
    setting = spice.Setting(args.corner, spice.ROOT / "build" / "runs" / f"loop-{args.corner}" if args.corner else None)
    if args.stand_in:
        setting.stand_in(args.stand_in.split(","))

    band, vc, gain = ring.search_band(setting, TARGET)
    trim = trim_for(gain)
    ref_start = first_feedback_edge(setting, band, vc) + START_OFFSET
    spice.run(loop_deck(setting, band, trim, vc, ref_start), setting.folder, "loop")
    result = measure(setting, setting.folder / "loop.txt")
    np.savetxt(setting.folder / "lock.txt", result.pop("trace"), header="t_ref_s error_s vc_v")

    print(f"band = {band}")
    print(f"trim = {trim}")
    print(f"vc_start = {vc:.4f}")
    print(f"kvco_mhz_per_v = {gain / 1e6:.1f}")
    for name in ("phase_error_ps", "start_error_ps", "power_mw"):
        print(f"{name} = {result[name]:.4g}")
    for name in ("mean_error_ps", "vc_end", "f_out_mhz"):
        print(f"{name} = {result[name]:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

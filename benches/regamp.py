"""Phase margin of the regulator loop, the amplifier as handed over, through the oscillator's pass device."""
import argparse
import re
import sys
import tomllib
from time import monotonic

import numpy as np

from clorail import edges, spice

LOCK_POINTS = spice.ROOT / "tests" / "cases" / "regamp_lock_points.toml"
OSC_NETLIST = spice.NETLISTS / "clorail_osc.spice"
MODES = {"cancel": 1, "fallback": 0}
START_HZ = 1e3
STOP_HZ = 5e9
POINTS_PER_DECADE = 40


def lock_point(corner, path=LOCK_POINTS):
    with open(path, "rb") as handle:
        table = tomllib.load(handle)
    if corner not in table:
        raise edges.MeasurementError(f"{path}: no lock point for corner {corner!r}")
    row = table[corner]
    return {key: edges._number(row.get(key), f"{corner}.{key}", positive=True) for key in ("vc", "rload", "vload", "ib_ua")}


def supply_devices(netlist):
    """The pass device XMPASS and every device that sits between vreg and vss in clorail_osc."""
    match = re.search(r"(?ms)^\.subckt clorail_osc\b.*?^\.ends", netlist)
    if not match:
        raise spice.SimulationError("clorail_osc not found in the oscillator's netlist")
    pass_device, decoupling = None, []
    for line in match.group(0).splitlines()[1:-1]:
        words = line.split()
        if not words or words[0][0] in "*.+":
            continue
        nodes = [word.lower() for word in words[1:] if "=" not in word][:-1]
        if words[0].lower() == "xmpass":
            pass_device = line
        elif set(nodes) == {"vreg", "vss"}:
            decoupling.append(line)
    if pass_device is None:
        raise spice.SimulationError("clorail_osc has no XMPASS")
    if not decoupling:
        raise spice.SimulationError("clorail_osc has no device between vreg and vss")
    return pass_device, decoupling


def loop_margins(frequency, loop):
    """Unity-gain frequency, phase margin, DC gain and gain margin of a loop gain that is positive at DC.

    Every crossing of unity gain is judged and the least margin kept. The gain margin is None when the
    phase never reaches -180 degrees in the sweep."""
    frequency = edges._increasing(frequency, "frequency", 3)
    loop = np.asarray(loop, dtype=complex)
    if loop.shape != frequency.shape or not np.all(np.isfinite(loop)):
        raise edges.MeasurementError("loop gain garbled")
    if loop[0].real <= 0 or abs(loop[0].imag) > loop[0].real:
        raise edges.MeasurementError(f"loop gain {loop[0]:.3g} at {frequency[0]:.3g} Hz is not positive")
    if abs(loop[0]) <= 1:
        raise edges.MeasurementError(f"loop gain {abs(loop[0]):.3g} at {frequency[0]:.3g} Hz is under unity")

    magnitude_db = 20 * np.log10(np.abs(loop))
    phase = np.degrees(np.unwrap(np.angle(loop)))
    log_f = np.log10(frequency)
    unity = []
    for k in np.flatnonzero(np.sign(magnitude_db[:-1]) != np.sign(magnitude_db[1:])):
        share = magnitude_db[k] / (magnitude_db[k] - magnitude_db[k + 1])
        unity.append((10 ** (log_f[k] + share * (log_f[k + 1] - log_f[k])),
                      180 + phase[k] + share * (phase[k + 1] - phase[k])))
    if not unity:
        raise edges.MeasurementError(f"the loop gain never crosses unity below {frequency[-1]:.3g} Hz")
    unity_hz, margin = min(unity, key=lambda found: found[1])

    gain_margin = None
    below = np.flatnonzero((phase[:-1] > -180) & (phase[1:] <= -180))
    if below.size:
        k = below[0]
        share = (phase[k] + 180) / (phase[k] - phase[k + 1])
        gain_margin = -(magnitude_db[k] + share * (magnitude_db[k + 1] - magnitude_db[k]))
    return {"unity_hz": unity_hz, "margin_deg": margin, "dc_db": magnitude_db[0], "gain_margin_db": gain_margin}


def worst_mode(margins):
    """The mode of the least phase margin."""
    if not margins:
        raise edges.MeasurementError("no mode was measured")
    return min(margins, key=lambda mode: margins[mode]["margin_deg"])


def read_ac(path, vectors):
    """Frequency and one complex column per vector of an ngspice wrdata file of an ac run."""
    if not path.exists() or not path.read_text().strip():
        raise edges.MeasurementError(f"{path}: ac file missing or empty")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[0] < 3 or data.shape[1] != 3 * vectors or not np.all(np.isfinite(data)):
        raise edges.MeasurementError(f"{path}: ac file garbled")
    return data[:, 0], [data[:, 3 * k + 1] + 1j * data[:, 3 * k + 2] for k in range(vectors)]


def injection_runs(tag):
    """Control lines of the two runs of Middlebrook's double injection at the probe vinj and iinj.

    vinj sits in series between the forward side (its positive node) and the return side, and iinj
    feeds the forward node."""
    return "\n".join([
        "alter vinj ac=1",
        "alter iinj ac=0",
        f"ac dec {POINTS_PER_DECADE} {START_HZ:g} {STOP_HZ:g}",
        f"wrdata {tag}_voltage.txt v(gate) v(gate_pass)",
        "alter vinj ac=0",
        "alter iinj ac=1",
        f"ac dec {POINTS_PER_DECADE} {START_HZ:g} {STOP_HZ:g}",
        f"wrdata {tag}_current.txt i(vinj)",
        "alter iinj ac=0",
    ])


def read_injection(folder, tag):
    """Loop gain from the voltage ratio Tv and the current ratio Ti, as T = (Tv Ti - 1) / (Tv + Ti + 2)."""
    frequency, (returned, forward) = read_ac(folder / f"{tag}_voltage.txt", 2)
    current_frequency, (into_return,) = read_ac(folder / f"{tag}_current.txt", 1)
    if current_frequency.shape != frequency.shape or not np.allclose(current_frequency, frequency, rtol=1e-9):
        raise edges.MeasurementError(f"{tag}: the two injection runs have different frequencies")
    if np.any(forward == 0) or np.any(into_return == 1):
        raise edges.MeasurementError(f"{tag}: an injection run shows no signal on one side")
    voltage_ratio = -returned / forward
    current_ratio = into_return / (1 - into_return)
    return frequency, (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def loop_deck(setting, point, pass_device, decoupling, name):
    vdd = setting.vdd
    runs = []
    for mode, level in MODES.items():
        runs.append("\n".join([
            f"alter vff dc={level * vdd}",
            "op",
            f"let vreg_{mode} = v(vreg)",
            f"let gate_{mode} = v(gate)",
            f"echo vreg_{mode}_v = $&vreg_{mode}",
            f"echo gate_{mode}_v = $&gate_{mode}",
            injection_runs(f"{name}_{mode}"),
        ]))
    supply = "\n".join([pass_device, *decoupling])
    # ib comes from a PMOS of the bias's output size, mirrored from the bias's current at the corner,
    # so the amplifier's diode sees the output resistance that clorail_bias gives it
    return f"""{name}: regulator loop gain through the oscillator's pass device
{setting.includes()}
.subckt regulator_supply vdd vss gate vreg
{supply}
.ends
vsup vdd 0 {vdd}
ven en 0 {vdd}
vff ff_en 0 {vdd}
vc vc 0 {point['vc']}
iref reference 0 {point['ib_ua'] * 1e-6:g}
xmirror reference reference vdd vdd sg13_lv_pmos w=12u l=2u ng=2 m=1
xsource ib reference vdd vdd sg13_lv_pmos w=12u l=2u ng=2 m=1

xreg vdd 0 vc vreg gate ff_en en ib clorail_regamp

* the loop is cut between the amplifier's output and the pass device's gate, for ac only
vinj gate_pass gate dc 0 ac 0
iinj 0 gate_pass dc 0 ac 0

xsupply vdd 0 gate_pass vreg regulator_supply
rload vreg load {point['rload']}
vload load 0 {point['vload']}

.option method=trap
.control
{chr(10).join(runs)}
.endc
.end
"""


def main():
    began = monotonic()
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", help="run outside signoff at this corner")
    args = parser.parse_args()
    setting = spice.Setting(args.corner, spice.ROOT / "build" / "runs" / f"regamp-{args.corner}" if args.corner else None)
    point = lock_point(setting.corner)
    if not OSC_NETLIST.exists():
        raise spice.SimulationError(f"{OSC_NETLIST} is missing; run make netlist")
    pass_device, decoupling = supply_devices(OSC_NETLIST.read_text())

    log = spice.run(loop_deck(setting, point, pass_device, decoupling, "regamp"), setting.folder, "regamp")
    found = spice.figures(log)
    margins = {mode: loop_margins(*read_injection(setting.folder, f"regamp_{mode}")) for mode in MODES}
    worst = worst_mode(margins)

    print(f"vc = {point['vc']:.5f}")
    print(f"ib_ua = {point['ib_ua']:.3f}")
    print(f"decoupling_devices = {len(decoupling)}")
    for mode, figures in margins.items():
        for node in ("vreg", "gate"):
            key = f"{node}_{mode}_v"
            if key not in found:
                raise spice.SimulationError(f"{key} missing from the log")
            print(f"{key} = {found[key]:.4f}")
        print(f"phase_margin_{mode}_deg = {figures['margin_deg']:.2f}")
        print(f"unity_{mode}_mhz = {figures['unity_hz'] / 1e6:.2f}")
        print(f"dc_gain_{mode}_db = {figures['dc_db']:.2f}")
        if figures["gain_margin_db"] is not None:
            print(f"gain_margin_{mode}_db = {figures['gain_margin_db']:.2f}")
        else:
            print(f"no phase crossover in the {mode} mode below {STOP_HZ:.3g} Hz", file=sys.stderr)
    print(f"phase_margin_deg = {margins[worst]['margin_deg']:.2f}")
    print(f"bench_s = {monotonic() - began:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

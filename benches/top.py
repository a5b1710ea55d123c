"""Tile top on the reference with the loop held off: clk_tile's pulses, its delay and slew from ref_in,
and the capacitance of every input port."""
import argparse
import json
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from time import monotonic

import numpy as np

from clorail import edges, ring, spice

PERIOD = 20e-9
EDGE = 100e-12
REF_DELAY = 5e-9
LOAD = "200f"
# ngspice's truncation error at its default trtol left clk_tile's edges a few points each, which read
# the slew 50% high at 100 ps steps; trtol=1 reads delay and slew within 2 ps of 5 ps steps
STEP = "100p"
CAP_STEP = "20p"
OPTIONS = "method=trap klu trtol=1"
SOURCE_OHMS = 50

# the logic's outputs follow a rising edge of the reference by its flip-flops' clock to output
LOGIC_DELAY = 0.3e-9
# mux_rstb is the reference domain's reset synchroniser, which lets go at the second reference edge
RELEASE_EDGE = 1
# every pulse after mux_rstb's release is judged; the mux shows the reference from the fourth edge
LAST_EDGE = 6
PERIODS = 3
TOLERANCE = 0.02
SLEW_LOW, SLEW_HIGH = 0.2, 0.8

# each input port in turn leaves its held level and comes back, each move in a window of its own
CAP_SLOT = 1.6e-9
CAP_RAMP = 50e-12
CAP_WINDOW = 0.6e-9
CAP_RETURN = 0.8e-9

OUTPUTS = ("clk_tile", "clk_pll", "clk_pre", "fb")
SUPPLIES = ("vdd", "vss")
PACKAGE = spice.ROOT / "rtl" / "clorail_ctrl_pkg.sv"
SUBCKT = re.compile(r"(?ms)^\.subckt\s+clorail_top\s+(.*?)\n(?!\+)")


def top_ports(text):
    """Ports of clorail_top in the order of its .subckt line (with its continuation lines)."""
    match = SUBCKT.search(text)
    if not match:
        raise edges.MeasurementError("no .subckt clorail_top")
    return match.group(1).replace("\n+", " ").split()


def net(port):
    """The bench's net of a port: band[0] becomes band0, vss ground."""
    return "0" if port == "vss" else re.sub(r"\[(\d+)\]", r"\1", port)


def reset_levels(path=PACKAGE):
    """Level of every control input as clorail_ctrl holds it in reset, by the bench's net names."""
    text = Path(path).read_text()
    values = {}
    for name in ("N_RESET", "BAND_RESET", "TRIM_RESET", "MIDDLE_TAP"):
        match = re.search(rf"localparam logic \[\d+:0\] {name} = \d+'d(\d+);", text)
        if not match:
            raise edges.MeasurementError(f"{path}: no {name}")
        values[name] = int(match.group(1))
    # MODE resets to 0x1, so ff_en is high; mux_escape is low until eight quiet cycles have passed
    levels = {"en": 0, "ff_en": 1, "hold": 1, "preset": 0, "div_rstb": 0, "pfd_rst": 1, "sel": 0,
              "mux_escape": 0}
    for name, width, value in (("band", 3, values["BAND_RESET"]), ("trim", 4, values["TRIM_RESET"]),
                               ("n", 4, values["N_RESET"]), ("psel", 2, values["MIDDLE_TAP"])):
        levels.update({f"{name}{index}": bit for index, bit in enumerate(ring.bits(value, width))})
    return levels


def ref_edge(index, falling=False):
    """Source time of the reference's rising edge index (or the fall after it), at half swing."""
    return REF_DELAY + EDGE / 2 + index * PERIOD + (PERIOD / 2 if falling else 0.0)


def includes(setting):
    """Models, kit cells and the cells; the tile top's own files where the run's cells lack it."""
    text = setting.includes()
    if not SUBCKT.search(setting.cells):
        text += f".include {spice.LOOP_TOP}\n.include {spice.TILE_TOP}\n"
    return text


def source(setting):
    """What the run's top is: the drawn top extracted whole, or the schematic tops on the run's cells."""
    if SUBCKT.search(setting.cells):
        return "the drawn top extracted whole" if "clorail_top" in setting.extracted() else "the top's own netlist"
    return f"the schematic tops on {spice.Setting.source(setting)}"


def ports_of(setting):
    return top_ports(setting.cells if SUBCKT.search(setting.cells) else spice.TILE_TOP.read_text())


def check_ports(ports, levels):
    """Refuse a top whose ports the bench does not drive or read."""
    known = set(SUPPLIES) | set(OUTPUTS) | set(levels) | {"ref_in", "mux_rstb"}
    names = {port: port if port in SUPPLIES else net(port) for port in ports}
    unknown = [port for port, name in names.items() if name not in known]
    if unknown:
        raise edges.MeasurementError(f"clorail_top ports with no source in the bench: {', '.join(unknown)}")
    missing = sorted(known - set(names.values()))
    if missing:
        raise edges.MeasurementError(f"clorail_top lacks the ports {', '.join(missing)}")


def ref_deck(setting, ports, levels, name):
    vdd = setting.vdd
    ties = {port: "tie_hi" if level else "tie_lo" for port, level in levels.items()}
    release = ref_edge(RELEASE_EDGE) + LOGIC_DELAY
    stop = ref_edge(LAST_EDGE) + 2e-9
    nets = " ".join(ties.get(net(port), net(port)) for port in ports)
    return f"""{name}: tile top on the reference with the loop held off
{includes(setting)}
vsup vdd_src 0 {vdd}
rsup vdd_src vdd 0.5
vref ref_src 0 pulse(0 {vdd} {REF_DELAY} {EDGE} {EDGE} {PERIOD / 2 - EDGE:.6g} {PERIOD:.6g})
rref ref_src ref_in {SOURCE_OHMS}
vrst rst_src 0 pwl(0 0 {release - EDGE / 2:.6e} 0 {release + EDGE / 2:.6e} {vdd})
rrst rst_src rst_in 50
xmuxrstbuf mux_rstb rst_in vdd 0 sg13g2_buf_1
{ring.TIES}
xtop {nets} clorail_top
xroot clk_tile 0 cparasitic c={LOAD}
.option {OPTIONS}
.save v(ref_in) v(clk_tile) v(clk_pll) v(mux_rstb)
.control
tran 10p {stop:.6g} 0 {STEP}
wrdata {name}.txt v(ref_in) v(clk_tile) v(clk_pll) v(mux_rstb)
rusage time tranpoints traniter
.endc
.end
"""


def cap_plan(ports, levels):
    """Input ports in the order they move (the reference first, sel and mux_rstb last, since a sel
    with clk_pll stopped leaves the mux on that side), with the level each is held at."""
    inputs = [net(port) for port in ports if port not in SUPPLIES and port not in OUTPUTS]
    held = dict(levels, ref_in=0, mux_rstb=1)
    last = [name for name in ("sel", "mux_rstb") if name in inputs]
    return [(name, held[name]) for name in inputs if name not in last] + [(name, held[name]) for name in last]


def cap_source(index, level, vdd):
    """PWL that leaves level at the start of its slot and comes back CAP_RETURN later."""
    start = (index + 0.5) * CAP_SLOT
    low, high = (vdd, 0.0) if level else (0.0, vdd)
    points = [(0, low), (start, low), (start + CAP_RAMP, high), (start + CAP_RETURN, high),
              (start + CAP_RETURN + CAP_RAMP, low)]
    return "pwl(" + " ".join(f"{time:.6e} {value:.6g}" for time, value in points) + ")"


def cap_deck(setting, ports, plan, name):
    vdd = setting.vdd
    stop = (len(plan) + 0.5) * CAP_SLOT
    sources = "\n".join(f"vin_{port} {port} 0 {cap_source(index, level, vdd)}"
                        for index, (port, level) in enumerate(plan))
    nets = " ".join(net(port) for port in ports)
    currents = " ".join(f"i(vin_{port})" for port, _ in plan)
    return f"""{name}: input capacitance of the tile top
{includes(setting)}
vsup vdd_src 0 {vdd}
rsup vdd_src vdd 0.5
{sources}
xtop {nets} clorail_top
xroot clk_tile 0 cparasitic c={LOAD}
.option {OPTIONS}
.control
tran 5p {stop:.6g} 0 {CAP_STEP}
wrdata {name}.txt {currents}
rusage time tranpoints traniter
.endc
.end
"""


def pulses(time, wave, level, start):
    """Widths of the whole high and low pulses that begin at or after start."""
    rises = edges.crossings(time, wave, level, rising=True)
    falls = edges.crossings(time, wave, level, rising=False)
    crossings = np.concatenate([rises, falls])
    high = np.concatenate([np.ones(rises.size, bool), np.zeros(falls.size, bool)])
    order = np.argsort(crossings, kind="stable")
    crossings, high = crossings[order], high[order]
    keep = crossings >= start
    crossings, high = crossings[keep], high[keep]
    widths = np.diff(crossings)
    if not np.any(high[:-1]) or not np.any(~high[:-1]):
        raise edges.MeasurementError(f"clk_tile has no whole high and low pulse after {start * 1e9:.2f} ns")
    return widths[high[:-1]], widths[~high[:-1]]


def delays(source, target):
    """Delay from each source crossing to the first target crossing after it, where one comes
    before the next source crossing."""
    source, target = np.asarray(source), np.asarray(target)
    found = []
    for index, time in enumerate(source):
        end = source[index + 1] if index + 1 < source.size else np.inf
        after = target[(target > time) & (target < end)]
        if after.size:
            found.append(after[0] - time)
    if not found:
        raise edges.MeasurementError("clk_tile never follows ref_in")
    return np.array(found)


def slews(time, wave, vdd, rising, start):
    """20 to 80% transition times of every edge after start."""
    low = edges.crossings(time, wave, SLEW_LOW * vdd, rising)
    high = edges.crossings(time, wave, SLEW_HIGH * vdd, rising)
    first, second = (low, high) if rising else (high, low)
    first = first[first >= start]
    found = delays(first, second)
    if found.size != first.size:
        raise edges.MeasurementError("an edge of clk_tile does not cross both slew thresholds")
    return found


def measure_ref(path, vdd):
    """clk_tile on the reference: shorter pulse over the reference's period, delays and slews."""
    time, (ref, tile, pll, rstb) = edges.read_waves(path, 4)
    level = vdd / 2
    released = edges.crossings(time, rstb, level, True)
    if released.size != 1:
        raise edges.MeasurementError(f"mux_rstb rose {released.size} times, once expected")
    start = released[0]
    # the level buffer's output is undefined with en low until its first nanoseconds have passed
    moved = np.concatenate([edges.crossings(time, pll, level, True), edges.crossings(time, pll, level, False)])
    if np.any(moved >= start):
        raise edges.MeasurementError("clk_pll moved with the loop held off")
    ref_rises = edges.crossings(time, ref, level, True)
    ref_falls = edges.crossings(time, ref, level, False)
    if ref_rises.size < PERIODS + 2:
        raise edges.MeasurementError(f"ref_in rose {ref_rises.size} times")
    period = 1 / edges.mean_frequency(ref_rises)

    tile_rises = edges.crossings(time, tile, level, True)
    tile_falls = edges.crossings(time, tile, level, False)
    judged = tile_rises[tile_rises >= start]
    if judged.size < PERIODS + 1:
        raise edges.MeasurementError(f"clk_tile rose {judged.size} times after mux_rstb's release")
    spacing = np.diff(judged)
    if np.any(np.abs(spacing - period) > TOLERANCE * period):
        raise edges.MeasurementError(f"clk_tile periods {np.round(spacing * 1e9, 3)} ns, "
                                     f"not the reference's {period * 1e9:.3f} ns")
    high, low = pulses(time, tile, level, start)

    rise_delay = delays(ref_rises[ref_rises >= judged[0] - period / 2], tile_rises)
    fall_delay = delays(ref_falls[ref_falls >= judged[0] - period / 2], tile_falls)
    rise_slew = slews(time, tile, vdd, True, judged[0] - period / 2)
    fall_slew = slews(time, tile, vdd, False, judged[0] - period / 2)
    return {
        "ref_pulse_pct": 100 * min(high.min(), low.min()) / period,
        "high_pct": 100 * high.min() / period,
        "low_pct": 100 * low.min() / period,
        "delay_rise_ns": 1e9 * rise_delay.mean(),
        "delay_fall_ns": 1e9 * fall_delay.mean(),
        "delay_spread_ps": 1e12 * max(np.ptp(rise_delay), np.ptp(fall_delay)),
        "slew_rise_ps": 1e12 * rise_slew.mean(),
        "slew_fall_ps": 1e12 * fall_slew.mean(),
        "cycles": int(judged.size - 1),
    }


def measure_caps(path, plan, vdd):
    """Charge that each port's source gives over each move, over the swing, the larger of the two moves."""
    time, currents = edges.read_waves(path, len(plan))
    caps = {}
    for index, ((port, _), current) in enumerate(zip(plan, currents)):
        start = (index + 0.5) * CAP_SLOT
        charges = []
        for begin in (start, start + CAP_RETURN):
            inside = (time >= begin) & (time <= begin + CAP_WINDOW)
            if np.count_nonzero(inside) < 3 or time[-1] < begin + CAP_WINDOW:
                raise edges.MeasurementError(f"{port}: the run ends before its move at {begin * 1e9:.2f} ns")
            charges.append(abs(np.trapezoid(current[inside], time[inside])))
        caps[port] = max(charges) / vdd
    return caps


def run_decks(folder, decks):
    with ThreadPoolExecutor(max_workers=2) as pool:
        list(pool.map(lambda item: spice.run(item[1], folder, item[0]), decks))


def main():
    began = monotonic()
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", help="run outside signoff at this corner, on the schematic top")
    args = parser.parse_args()
    folder = spice.ROOT / "build" / "runs" / f"top-{args.corner}" if args.corner else None
    setting = spice.Setting(args.corner, folder)
    levels = reset_levels()
    ports = ports_of(setting)
    check_ports(ports, levels)
    plan = cap_plan(ports, levels)

    run_decks(setting.folder, [("top_ref", ref_deck(setting, ports, levels, "top_ref")),
                               ("top_caps", cap_deck(setting, ports, plan, "top_caps"))])
    figures = measure_ref(setting.folder / "top_ref.txt", setting.vdd)
    caps = measure_caps(setting.folder / "top_caps.txt", plan, setting.vdd)

    for name in ("ref_pulse_pct", "high_pct", "low_pct"):
        print(f"{name} = {figures[name]:.2f}")
    for name in ("delay_rise_ns", "delay_fall_ns"):
        print(f"{name} = {figures[name]:.4f}")
    print(f"delay_spread_ps = {figures['delay_spread_ps']:.2f}")
    for name in ("slew_rise_ps", "slew_fall_ps"):
        print(f"{name} = {figures[name]:.2f}")
    print(f"cycles = {figures['cycles']}")
    for port, value in caps.items():
        print(f"cap_{port}_ff = {value * 1e15:.3f}")
    (setting.folder / "top.json").write_text(json.dumps(
        {"corner": setting.corner, "vdd": setting.vdd, "temp": setting.temp, "source": source(setting),
         **figures, "caps_ff": {port: value * 1e15 for port, value in caps.items()}}, indent=1) + "\n")
    print(f"bench_s = {monotonic() - began:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Cold start of the tile top on transistors with clorail_ctrl co-simulated in Icarus (make cosim).

Not a sign-off row: one run of the whole tile top from the logic's reset through band search,
calibration and acquire, every block extracted, the logic in Icarus through ngspice's d_cosim."""
import argparse
import re
import resource
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path
from time import monotonic

import numpy as np

from benches.ctrl_tb.loop import STATES
from benches.ctrl_tb.package import constants
from benches.logic import SOURCES
from clorail import edges, spice

ROOT = spice.ROOT
WRAPPER = ROOT / "rtl" / "cosim" / "clorail_ctrl_cosim.sv"
TOP = "clorail_ctrl_cosim"
EXTRACTED = ROOT / "build" / "extracted"
CONFIG = ROOT / "signoff" / "clorail.toml"

N = 12
F_REF = 50e6
# the logic's reset is held for this many reference cycles, then released between two edges
RESET_CYCLES = 5
REFERENCE_DELAY = 5e-9
# windows left for an acquire whose first windows do not clear the running total
SPARE_WINDOWS = 2
TOLERANCE = 1e-3
# d_cosim's output delay, as from the logic's flip-flops (the mux bench's escape takes the same)
LOGIC_DELAY = "300p"

# the wrapper's vectors, most significant bit first, as d_cosim takes them
INPUTS = ("ref_in", "ctrl_rstb", "fb", "clk_pre")
OUTPUTS = ("en", "ff_en", "hold", "preset", "psel1", "psel0", "band2", "band1", "band0",
           "trim3", "trim2", "trim1", "trim0", "n3", "n2", "n1", "n0", "div_rstb", "pfd_rst", "sel", "mux_escape", "mux_rstb")
# the resets and the mux's inputs reach the top through kit buffers, as the loop and mux benches drive them
BUFFERED = ("div_rstb", "pfd_rst", "sel", "mux_escape", "mux_rstb")

TOP_PORTS = ("vdd vss ref_in en ff_en band[0] band[1] band[2] trim[0] trim[1] trim[2] trim[3] hold "
             "n[0] n[1] n[2] n[3] div_rstb preset psel[0] psel[1] pfd_rst sel mux_escape mux_rstb "
             "clk_tile clk_pll clk_pre fb")

# waves, after the time column
WAVES = ("ref_in", "fb", "clk_pll", "clk_tile", "xtop.vc", "xtop.vreg")

EVENT_FIELDS = ("time_ns", "state", "band", "trim", "psel", "preset", "hold", "en", "div_rstb", "pfd_rst", "sel",
                "lock", "escape", "errors", "n", "count_low", "count_high", "rstb")
# the steps of a cold start, each from the first entry of its state to the first entry of the next
STEPS = (("start", "start"), ("search", "search_move"), ("calibration", "low_move"), ("tap_move", "tap_move"),
         ("acquire", "acquire"), ("run", "run"))
STATE_CODES = {name: code for code, name in STATES.items()}


class BenchError(RuntimeError):
    pass


def cold_start_cycles(values, spare_windows=SPARE_WINDOWS):
    """Reference cycles of the run: the reset, the reset synchroniser, the start step, three band
    search steps and two calibration counts each with its settle, the move to the lock voltage, the
    fill and the lock windows up to sel, the spare windows and one window on clk_pll at the end."""
    window = values["WINDOW_CYCLES"]
    step = values["SETTLE_CYCLES"] + window
    acquire = values["FB_FILL_CYCLES"] + (values["LOCK_HOLD_WINDOWS"] + 2) * window
    return (RESET_CYCLES + 2 + values["START_CYCLES"] + 5 * step + 2 * values["DITHER_CYCLES"] + 1 + acquire
            + (spare_windows + 1) * window)


CYCLES = cold_start_cycles(constants())
# clk_pll's frequency at the end is read over the run's last lock window
END_CYCLES = constants()["WINDOW_CYCLES"]


# transistor side

def extracted_cells(config=CONFIG, folder=EXTRACTED):
    """Every cell of the loop's library from its extracted netlist, as signoff gives them to the benches."""
    with open(config, "rb") as handle:
        cells = tomllib.load(handle)["library"]["cells"]
    missing = [cell for cell in cells if not (Path(folder) / f"{cell}.merged.spice").exists()]
    if missing:
        raise BenchError(f"no extracted netlist of {', '.join(missing)} in {folder}: make pex")
    return "".join((Path(folder) / f"{cell}.merged.spice").read_text() for cell in cells)


def port_net(port):
    """The deck's net on a port of the top: XSPICE reads brackets as vectors, so band[0] is band0."""
    return "0" if port == "vss" else re.sub(r"\[(\d+)\]$", r"\1", port)


def top_line(ports=TOP_PORTS):
    return "xtop " + " ".join(port_net(port) for port in ports.split()) + " clorail_top"


def reset_release(cycles=RESET_CYCLES):
    """The logic's reset released halfway through a reference cycle's high phase."""
    return REFERENCE_DELAY + (cycles + 0.25) / F_REF


def stop_time(cycles):
    return REFERENCE_DELAY + cycles / F_REF


def logic_lines(vdd):
    """The logic's bridges: its inputs sensed at half the supply, its outputs driven to the rails."""
    driven = [f"{name}_in" if name in BUFFERED else name for name in OUTPUTS]
    lines = [
        f"asense [{' '.join(INPUTS)}] [{' '.join('d_' + name for name in INPUTS)}] sense",
        f"actrl [{' '.join('d_' + name for name in INPUTS)}] [{' '.join('d_' + name for name in OUTPUTS)}] ctrl",
        f"adrive [{' '.join('d_' + name for name in OUTPUTS)}] [{' '.join(driven)}] drive",
    ]
    lines += [f"x{name}_buf {name} {name}_in vdd 0 sg13g2_buf_1" for name in BUFFERED]
    lines += [
        f".model sense adc_bridge(in_low={vdd / 2:.4g} in_high={vdd / 2:.4g} rise_delay=1p fall_delay=1p)",
        f".model ctrl d_cosim(simulation=\"ivlng\" sim_args=[\"ctrl.vvp\"] delay={LOGIC_DELAY})",
        f".model drive dac_bridge(out_low=0 out_high={vdd:.6g} t_rise=50p t_fall=50p)",
    ]
    return "\n".join(lines)


def deck(setting, cycles=CYCLES):
    """The tile top from the logic's reset, the reference running from the start."""
    vdd = setting.vdd
    period = 1 / F_REF
    release = reset_release()
    stop = stop_time(cycles)
    return f"""clorail_top cold start with clorail_ctrl co-simulated
{setting.includes(tile=True)}
vsup vdd_src 0 {vdd}
rsup vdd_src vdd 0.5
vref ref_src 0 pulse(0 {vdd} {REFERENCE_DELAY:.6g} 100p 100p {period / 2 - 100e-12:.6g} {period:.6g})
rref ref_src ref_in 50
vrst ctrl_rstb 0 pwl(0 0 {release:.6g} 0 {release + 100e-12:.6g} {vdd})
{top_line()}
ctile clk_tile 0 200f
{logic_lines(vdd)}
* the filter and vreg's decoupling start discharged, as at power-up
.ic v(xtop.vc)=0 v(xtop.xpll.xlf.mid)=0 v(xtop.vreg)=0
.option method=trap klu
.save {" ".join(f"v({name})" for name in WAVES)}
.control
set wr_singlescale
tran 20p {stop:.6g} 0 30p
wrdata cosim.txt {" ".join(f"v({name})" for name in WAVES)}
.endc
.end
"""


# logic side

def build(folder):
    """The wrapper and clorail_ctrl compiled for vvp into the run folder."""
    if shutil.which("iverilog") is None:
        raise BenchError("iverilog is missing: the co-simulation needs Icarus Verilog on the PATH")
    target = Path(folder) / "ctrl.vvp"
    command = ["iverilog", "-g2012", "-s", TOP, f"-P{TOP}.N={N}", "-o", str(target), *map(str, SOURCES), str(WRAPPER)]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0 or not target.exists():
        raise BenchError(f"Icarus could not build {TOP}: {(result.stdout + result.stderr).strip()[:500]}")
    return target


def read_events(path):
    """Rows of the wrapper's event file, as dicts of integers with the time in seconds."""
    path = Path(path)
    if not path.exists():
        raise edges.MeasurementError(f"{path}: no event file, so the logic never ran")
    lines = path.read_text().splitlines()
    if not lines or tuple(lines[0].split()) != EVENT_FIELDS:
        raise edges.MeasurementError(f"{path}: not an event file of the wrapper")
    rows = []
    for line in lines[1:]:
        fields = line.split()
        if len(fields) != len(EVENT_FIELDS):
            raise edges.MeasurementError(f"{path}: short line {line!r}")
        # the first lines at time zero, before the reset reaches the flip-flops, hold unknowns
        if any(re.search(r"[xz]", field, re.I) for field in fields[1:]):
            continue
        row = {name: int(value) for name, value in zip(EVENT_FIELDS[1:], fields[1:])}
        row["time"] = float(fields[0]) * 1e-9
        if rows and row["time"] < rows[-1]["time"]:
            raise edges.MeasurementError(f"{path}: events out of order at {fields[0]} ns")
        rows.append(row)
    if not rows:
        raise edges.MeasurementError(f"{path}: no event with known values")
    return rows


def first_entry(rows, state, after=0.0):
    code = STATE_CODES[state]
    for row in rows:
        if row["state"] == code and row["time"] >= after:
            return row["time"]
    return None


def step_times(rows):
    """Reset release and each step's first entry, then each step's length in microseconds (None where a
    step was never left or never reached)."""
    released = next((row["time"] for row in rows if row["rstb"] == 1), None)
    if released is None:
        raise edges.MeasurementError("the logic's reset was never released")
    entries = {name: first_entry(rows, state, released) for name, state in STEPS}
    entries["start"] = released
    lengths = {}
    for (name, _), (following, _) in zip(STEPS, STEPS[1:]):
        begin, end = entries[name], entries[following]
        lengths[name] = None if begin is None or end is None or end < begin else round((end - begin) * 1e6, 3)
    return released, entries, lengths


# measurement

def read_waves(path):
    """Time and the WAVES of a wrdata file written with a single time column."""
    try:
        data = np.loadtxt(path)
    except (OSError, ValueError) as error:
        raise edges.MeasurementError(f"{path}: {error}") from None
    if data.ndim != 2 or data.shape[1] != 1 + len(WAVES) or data.shape[0] < 2:
        raise edges.MeasurementError(f"{path}: expected {1 + len(WAVES)} columns, found {data.shape}")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise edges.MeasurementError(f"{path}: time does not increase")
    return data[:, 0], {name: data[:, index + 1] for index, name in enumerate(WAVES)}


def end_frequency(time, clock, level, stop, cycles=END_CYCLES):
    """Mean frequency of a clock over the last cycles reference periods before stop."""
    rises = edges.crossings(time, clock, level)
    rises = rises[rises >= stop - cycles / F_REF]
    if rises.size < 3:
        raise edges.MeasurementError(f"{rises.size} clock edges in the last {cycles} reference cycles")
    return edges.mean_frequency(rises)


def settle_time(fb_rises, target_hz, after, tolerance=TOLERANCE, cycles=10):
    """End of the last fb period after `after` more than tolerance off target at N, or None unless at
    least `cycles` good periods follow it."""
    rises = fb_rises[fb_rises >= after]
    last_bad, good = after, 0
    for start, stop in zip(rises, rises[1:]):
        if abs(N / (stop - start) / target_hz - 1) > tolerance:
            last_bad, good = stop, 0
        else:
            good += 1
    return last_bad if good >= cycles else None


def measure(folder, cycles, vdd):
    """Figures of a run and the reasons it fails."""
    folder = Path(folder)
    rows = read_events(folder / "ctrl_events.txt")
    released, entries, lengths = step_times(rows)
    last = rows[-1]
    time, waves = read_waves(folder / "cosim.txt")
    stop = stop_time(cycles)
    if time[-1] < stop * (1 - 1e-6):
        raise edges.MeasurementError(f"the run ended at {time[-1] * 1e6:.3f} us, before {stop * 1e6:.3f} us")
    level = vdd / 2
    target = N * F_REF
    figures = {
        "state": STATES.get(last["state"], "unknown"),
        "band": last["band"],
        "trim": last["trim"],
        "psel": last["psel"],
        "count_low": last["count_low"],
        "count_high": last["count_high"],
        "lock": last["lock"],
        "sel": last["sel"],
        "errors": last["errors"],
        "reset_release_us": round(released * 1e6, 3),
    }
    for name, length in lengths.items():
        figures[f"{name}_us"] = length
    sel_at = next((row["time"] for row in rows if row["sel"] == 1), None)
    figures["sel_us"] = None if sel_at is None else round((sel_at - released) * 1e6, 3)
    fb_rises = edges.crossings(time, waves["fb"], level)
    acquire = entries["acquire"]
    settled = None if acquire is None else settle_time(fb_rises, target, acquire)
    figures["settle_us"] = None if settled is None else round((settled - acquire) * 1e6, 3)
    try:
        pll = end_frequency(time, waves["clk_pll"], level, stop)
    except edges.MeasurementError:
        pll = 0.0
    figures["clk_pll_mhz"] = round(pll / 1e6, 4)
    figures["clk_pll_error_pct"] = round((pll / target - 1) * 100, 4)
    try:
        tile = end_frequency(time, waves["clk_tile"], level, stop)
    except edges.MeasurementError:
        tile = 0.0
    figures["clk_tile_mhz"] = round(tile / 1e6, 4)
    figures["vc_end_v"] = round(float(waves["xtop.vc"][-1]), 4)
    figures["vreg_end_v"] = round(float(waves["xtop.vreg"][-1]), 4)
    failed = []
    if last["lock"] != 1:
        failed.append("lock flag low at the end")
    if last["sel"] != 1:
        failed.append("tile not on clk_pll at the end")
    if last["errors"] != 0:
        failed.append(f"error bits {last['errors']:06b}")
    if any(value is None for value in lengths.values()):
        failed.append("a step of the cold start was not reached")
    if abs(pll / target - 1) > TOLERANCE:
        failed.append(f"clk_pll {pll / 1e6:.3f} MHz, more than 0.1% from {target / 1e6:.0f} MHz")
    return figures, failed


# run

def run(setting, cycles):
    build(setting.folder)
    began = monotonic()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        log = spice.run(deck(setting, cycles), setting.folder, "cosim")
        # d_cosim only warns when the wrapper's vectors and the deck's differ in width
        if "mismatched XSPICE/co-simulator" in log:
            raise BenchError("the wrapper's vectors and the deck's bridges differ in width")
    finally:
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        wall = monotonic() - began
        machine = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
        simulated_us = stop_time(cycles) * 1e6
        print(f"simulated_us = {simulated_us:.3f}")
        print(f"ngspice_wall_s = {wall:.0f}")
        print(f"ngspice_machine_s = {machine:.0f}")
        print(f"us_per_wall_hour = {simulated_us / wall * 3600:.3f}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="typ")
    parser.add_argument("--cycles", type=int, default=CYCLES, help="reference cycles from the start to the stop")
    parser.add_argument("--out", help="run folder (build/cosim/CORNER by default)")
    parser.add_argument("--saved", action="store_true", help="measure the run already in the folder")
    args = parser.parse_args()
    if args.cycles <= RESET_CYCLES + END_CYCLES:
        parser.error(f"--cycles must exceed {RESET_CYCLES + END_CYCLES}")
    folder = Path(args.out).resolve() if args.out else ROOT / "build" / "cosim" / args.corner
    setting = spice.Setting(args.corner, folder)
    try:
        setting.cells = extracted_cells()
        (setting.folder / "cells.spice").write_text(setting.cells)
        print(f"source = every block extracted ({', '.join(sorted(setting.extracted()))}), the logic's RTL in Icarus")
        print(f"cycles = {args.cycles}")
        if not args.saved:
            run(setting, args.cycles)
        figures, failed = measure(setting.folder, args.cycles, setting.vdd)
    except (BenchError, spice.SimulationError, edges.MeasurementError) as error:
        print(f"cosim: {error}", file=sys.stderr)
        return 1
    lines = [f"{name} = {'none' if value is None else value}" for name, value in figures.items()]
    lines += [f"failed: {reason}" for reason in failed]
    print("\n".join(lines))
    (setting.folder / "figures.txt").write_text("\n".join(lines) + "\n")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())

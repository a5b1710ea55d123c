"""Datasheet of clorail from the tables of a sign-off run.

python3 tools/datasheet.py [--run build/signoff] [--out doc/datasheet.md] [--partial]

Reads spec/table.md, spec/values.csv and report.json of build/signoff/clorail, of each drawn
block's run, build/signoff/CELL for every layout/CELL.py but the tile top's (--drawn CELL=CONFIG names
others), and of the tile top's, build/signoff/clorail_top with its extracted netlist. With --partial
the folders may be those of `signoff sim` (--clorail names the loop's), rows that the run did not
reach are printed as not in the run, and the sheet says so in its first lines.
"""
import argparse
import csv
import datetime
import fnmatch
import hashlib
import json
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

TABLE_HEADER = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |"
TABLE_RULE = "|---|---|---|---|---|---|---|---|"
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
NETLISTS = {"schematic", "configured", "layout"}
STATUS = re.compile(r"(met|missed|measured|not measured)( on the schematic)?( \(stretch\))?")
# a corner, then a mismatch sample or the supply and temperature of a row's at points
WHERE = re.compile(r"(\w+)( sample \d+|(?: \w+=[-+0-9.eE]+)+)?")

# what each bench simulates, as the figures of a run are described
SOURCES = {
    "vco": "extracted",
    "psr_cancel": "extracted",
    "psr_fallback": "extracted",
    "psr_mismatch": "extracted",
    "regstep": "extracted",
    "loop": "loop runs",
    "mux": "extracted",
    "pump": "extracted",
    "pump_window": "extracted",
    "osc": "extracted layout",
    "regamp": "extracted regulated ring",
    "cp": "extracted layout",
    "lf": "extracted layout",
    "model": "model",
    "mux_cell": "extracted layout",
    "div": "extracted layout",
    "bias": "extracted layout",
    "pfd": "extracted layout",
    "lvlbuf": "extracted",
    "logic": "RTL",
    "flow": "routed logic",
    "model_top": "behavioural model",
    "top": "extracted top",
}

SOURCE_NOTES = [
    ("extracted", "every block from its extracted netlist (capacitance only, fingers merged)"),
    ("extracted layout", "the drawn block alone, from its extracted netlist"),
    ("loop runs", "lock and lock_start from the settling run of 105 reference cycles with the oscillator, "
     "level buffer and divider fitted to the corner's extracted band runs and every other block extracted; "
     "power from ten reference cycles on the extracted transistors started in lock; model_match from a "
     "phase step of 40 reference cycles on the extracted transistors against the model"),
    ("extracted regulated ring", "the regulator's amplifier and the oscillator from their extracted "
     "netlists with the bias and level buffer, extracted too, at each supply and temperature point"),
    ("model", "the phase-domain model, with the Kvco, Icp, filter and regulator poles that the "
     "model bench measured on the extracted blocks at the same corner (jitter is an estimate from "
     "simulated sensitivities and device noise)"),
    ("RTL", "clorail_ctrl in Icarus with the phase-domain plant"),
    ("routed logic", "clorail_ctrl after the OpenROAD flow of the kit"),
    ("behavioural model", "clorail_ctrl in Icarus closed once by the phase-domain plant and once by the "
     "behavioural model `rtl/model/clorail_top_model.sv`, on the same writes and reference events"),
    ("extracted top", "the drawn clorail_top extracted whole (capacitance only, fingers merged), with the "
     "loop held off as clorail_ctrl holds it in reset"),
]

# signoff calls a bench's figures "on the schematic" when any block of the bench has no layout
STATUS_NOTE = ("A status that ends in \"on the schematic\" means that some block of the bench was "
               "simulated from its schematic.")

# ports
TOP = "clorail_top"
TOP_PORTS = [
    ("vdd", "supply", "1.2 V supply"),
    ("vss", "supply", "ground"),
    ("ref_in", "in", "50 MHz reference, through a kit buffer to the phase detector and the clock mux"),
    ("en", "in", "bias and regulator enable"),
    ("ff_en", "in", "feedforward enable of the regulator, 1 for cancellation on, 0 for fallback"),
    ("band[0]", "in", "oscillator band, bit 0 (band 0 is the fastest)"),
    ("band[1]", "in", "oscillator band, bit 1"),
    ("band[2]", "in", "oscillator band, bit 2"),
    ("trim[0]", "in", "pump current trim, bit 0"),
    ("trim[1]", "in", "pump current trim, bit 1"),
    ("trim[2]", "in", "pump current trim, bit 2"),
    ("trim[3]", "in", "pump current trim, bit 3"),
    ("hold", "in", "pump hold, active high, from the sequencer or the loss-of-reference detector"),
    ("n[0]", "in", "divide ratio, bit 0 (N = 6 to 12)"),
    ("n[1]", "in", "divide ratio, bit 1"),
    ("n[2]", "in", "divide ratio, bit 2"),
    ("n[3]", "in", "divide ratio, bit 3"),
    ("div_rstb", "in", "divider reset, active low, low in the start step and while the preset moves to the "
     "lock voltage. It asserts at once and is released through a two-flop synchroniser on clk_pll."),
    ("preset", "in", "preset ladder on, driving C1 and vc"),
    ("psel[0]", "in", "preset tap, bit 0"),
    ("psel[1]", "in", "preset tap, bit 1"),
    ("pfd_rst", "in", "phase detector reset, active high, high while the sequencer holds the pump"),
    ("sel", "in", "clock mux select, 1 for clk_pll, 0 for the reference"),
    ("mux_escape", "in", "clock mux escape, active high, clears the clk_pll side of the mux when clk_pre "
     "has stopped, so that clk_tile carries the reference"),
    ("mux_rstb", "in", "clock mux reset, active low, released at the second rising edge of the reference "
     "after the logic's reset, with the reference domain"),
    ("clk_tile", "out", "tile clock from the glitch-free mux, drives the 200 fF clock root"),
    ("clk_pll", "out", "full-rail PLL clock, 300 to 600 MHz"),
    ("clk_pre", "out", "clk_pll divided by 4, counted by clorail_ctrl"),
    ("fb", "out", "divider output, to the phase detector and clorail_ctrl"),
]

CTRL_PORTS = [
    ("clk_ref", "in", 1, "reference clock, 50 MHz"),
    ("rstb", "in", 1, "asynchronous reset, active low"),
    ("fb", "in", 1, "divider output, clock of the loss-of-reference detector"),
    ("clk_pre", "in", 1, "clk_pll divided by 4, counted in band search and calibration"),
    ("wr_en", "in", 1, "register write enable, taken at the rising edge of clk_ref"),
    ("addr", "in", 5, "register address"),
    ("wdata", "in", 16, "register write data"),
    ("rdata", "out", 16, "register read data, combinational from addr"),
    ("en", "out", 1, "bias and regulator enable"),
    ("ff_en", "out", 1, "feedforward enable (MODE bit 0)"),
    ("hold", "out", 1, "pump hold, from the sequencer or the loss-of-reference detector"),
    ("preset", "out", 1, "preset ladder on"),
    ("psel", "out", 2, "preset tap, dithered between two taps before the release"),
    ("band", "out", 3, "oscillator band, 0 the fastest"),
    ("trim", "out", 4, "pump current trim"),
    ("n", "out", 4, "divide ratio, 6 to 12"),
    ("div_rstb", "out", 1, "divider reset, active low"),
    ("pfd_rst", "out", 1, "phase detector reset, high while the sequencer holds the pump"),
    ("sel", "out", 1, "clock mux select, 1 for clk_pll"),
    ("lock", "out", 1, "lock detected"),
    ("mux_escape", "out", 1, "clears the clk_pll side of the clock mux when clk_pre has stopped"),
    ("mux_rstb", "out", 1, "clock mux reset, active low, released with the reference domain's reset"),
    ("errors", "out", 6, "the ERROR register"),
]

# registers, with the package constant that gives each address
REGISTERS = [
    ("REG_N", "N", "[3:0] divide ratio, 6 to 12. A write of a new ratio starts a relock, a write of the "
     "present ratio changes nothing except in the failure state, and a write outside 6 to 12 is refused "
     "with ERROR bit 5. In slew mode a write that the locked band covers ramps n to the new ratio, and "
     "one it does not cover is a warm relock when the table holds that N, else a cold relock."),
    ("REG_MODE", "MODE", "[0] ff_en, at once, [1] band override, [2] trim override, [3] acquire tap override, bits 1 to 3 at the next calibration, [4] slew"),
    ("REG_OVERRIDE", "OVERRIDE", "[2:0] band, [7:4] trim, [9:8] acquire tap"),
    ("REG_STATUS", "STATUS", "[0] lock, [1] sel, [2] hold, [3] mux_escape, [7:4] sequencer state, "
     "[10:8] band, [15:12] trim"),
    ("REG_ERROR", "ERROR", "[0] no band reaches the target, [1] gain off by more than 15%, "
     "[2] lock lost, [3] reference lost, [4] fb or clk_pll stopped, [5] N outside 6 to 12 refused. "
     "Write 1 to clear. Bits 0 and 1 also clear "
     "when a new calibration starts."),
    ("REG_COUNT_LOW", "COUNT_LOW", "[9:0] clk_pre count at tap 0 in the last calibration"),
    ("REG_COUNT_HIGH", "COUNT_HIGH", "[9:0] clk_pre count at tap 3 in the last calibration"),
    ("REG_LAST_GOOD", "LAST_GOOD", "[2:0] band, [7:4] trim of the last release"),
    ("REG_SLEW_RATE", "SLEW_RATE", "[7:0] ramp rate in 1/256 of one N a reference cycle, clamped in the "
     "logic to 1 to 4 by N"),
    ("REG_WARM", "WARM", "[12:6] valid entry of the warm table for each N (bit N). Any write clears the table."),
    ("REG_RETARGET", "RETARGET", "[0] ramping, [1] last relock warm, [2] last warm relock failed and "
     "its entry cleared, [6:4] how the last ramp ended (0 none, 1 done, 2 turned by a write, 3 relock, "
     "4 reference lost, 5 MODE write, 6 fb or clk_pll stopped), [11:8] present n"),
    ("REG_SUPPLY", "SUPPLY", "[1:0] supply range, written by the tile's controller: 0 unknown, 1 for 1.14 to "
     "1.18 V, 2 for 1.18 to 1.22 V, 3 for 1.22 to 1.26 V. It sets the part of the tap span that a slew "
     "target may take, judged at each write of N."),
    ("REG_TRIM_TABLE", "TRIM_TABLE", "16 words, [7:0] pump current of trim code 0 to 15 in 1/64 of "
     "the code-8 current"),
]

PLOTS = [
    ("tuning.png", "Tuning curves",
     "`tools/plots.py` (`make plots`) from the vco bench folders of the CI run of commit bed7ee0, "
     "every block extracted"),
    ("lock.png", "Lock transient",
     "`tools/plots.py` (`make plots`) from the loop bench folders of the CI run of commit bed7ee0, "
     "every block extracted"),
    ("model_step.png", "Phase-step response, model against transistors",
     "`tools/model_plots.py` from the model and loop bench folders at typ of the CI run of commit bed7ee0, every block extracted"),
    ("phase_noise.png", "Phase noise by source at the slow corner",
     "`tools/plot_noise.py` from the model bench folder at slow of the CI run of commit bed7ee0, "
     "every block extracted (9.36 ps, an estimate)"),
    ("slew.png", "Slew of N from 12 to 10 and back at typ, model with the RTL",
     "`tools/slew_plot.py` from the model bench folder at typ of the CI run of commit bed7ee0"),
    ("layout.png", "Layout of the nine drawn blocks", "`tools/layout_png.py` (`make layout-png`)"),
    ("layout_top.png", "Layout of the drawn tile top", "`tools/layout_png.py` (`make layout-png`)"),
]

# the views of the tile top that the project commits, and what writes each
VIEWS = [
    ("SPICE netlist", ["spice/clorail_top.spice"], "hand-written, the LVS reference with the leaf cells"),
    ("Abstract (LEF)", ["views/clorail_top.lef"], "`make lef`, from the drawing"),
    ("Liberty, slow and fast", ["views/clorail_top_slow.lib", "views/clorail_top_fast.lib"],
     "`make liberty`, from the top bench on the drawn top extracted whole"),
    ("Clocks (SDC, read with the Liberty)", ["views/clorail_top.sdc"], "`make liberty`"),
    ("Behavioural model (SystemVerilog)", ["rtl/model/clorail_top_model.sv"], "hand-written"),
    ("Model's ports and parameters", ["rtl/model/clorail_top_ports.svh", "rtl/model/clorail_top_params.svh"],
     "`tools/views.py ports` and `python3 -m benches.ctrl_tb.model_params`"),
]
BUILT_VIEWS = [
    ("Layout (GDS)", "build/layout/clorail_top.gds", "`make layout`, from `layout/clorail_top.py`"),
    ("Extracted netlist", "build/extracted/clorail_top.merged.spice", "`make pex`"),
]


class DatasheetError(Exception):
    pass


# configuration

def load_config(path):
    """Rows and corners of a configuration, its included limits first as signoff merges them."""
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"{path}: {error}") from error
    included = data.get("include", [])
    rows, corners, benches = [], [], {}
    for other in [included] if isinstance(included, str) else included:
        part = load_config(ROOT / other if not Path(other).is_absolute() else other)
        rows += part["rows"]
        corners += part["corners"]
        benches |= part["benches"]
    corners += data.get("corner", [])
    rows += data.get("spec", [])
    benches |= {bench["name"]: bench for bench in data.get("bench", []) if "name" in bench}
    for row in rows:
        if "name" not in row or "figure" not in row or "." not in row["figure"]:
            raise DatasheetError(f"{path}: a [[spec]] row without name or BENCH.NAME figure")
    return {"rows": rows, "corners": corners, "benches": benches}


def read_pending(path):
    """{key: reason} of the pending list."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise DatasheetError(f"{path}: {error}") from error
    pending = {}
    for line in lines:
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) < 2:
            raise DatasheetError(f"{path}: no reason for {parts[0]}")
        pending[parts[0]] = parts[1].strip()
    return pending


def pending_reason(pending, config, row):
    for key, reason in pending.items():
        parts = key.split(":")
        if len(parts) == 3 and parts[1] == "spec" and fnmatch.fnmatchcase(config, parts[0]) \
                and fnmatch.fnmatchcase(row, parts[2]):
            return reason
    return None


# tables of a run

def split_cells(line):
    if not (line.startswith("| ") and line.endswith(" |")):
        raise DatasheetError(f"not a table line: {line!r}")
    cells = re.split(r"(?<!\\) \| ", line[2:-2])
    return [cell.replace(r"\|", "|").strip() for cell in cells]


def read_table(path):
    """Rows of spec/table.md as dicts."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise DatasheetError(f"{path}: {error}") from error
    if len(lines) < 2 or lines[0] != TABLE_HEADER or lines[1] != TABLE_RULE:
        raise DatasheetError(f"{path}: not the table of a sign-off run")
    rows = []
    for number, line in enumerate(lines[2:], 3):
        try:
            cells = split_cells(line)
        except DatasheetError as error:
            raise DatasheetError(f"{path}:{number}: {error}") from error
        if len(cells) != 8:
            raise DatasheetError(f"{path}:{number}: {len(cells)} columns, 8 expected")
        about, limit, worst, unit, where, least, greatest, status = cells
        if not STATUS.fullmatch(status):
            raise DatasheetError(f"{path}:{number}: unknown status {status!r}")
        numbers = {}
        for name, text in (("worst", worst), ("least", least), ("greatest", greatest)):
            numbers[name] = parse_number(text, f"{path}:{number}") if text else None
        measured = not status.startswith("not measured")
        if measured != (None not in numbers.values()) or (None in numbers.values()) != (not where):
            raise DatasheetError(f"{path}:{number}: figures and status {status!r} disagree")
        rows.append({"about": about, "limit": limit, "unit": unit, "where": where, "status": status,
                     **numbers})
    return rows


def parse_number(text, place):
    try:
        value = float(text)
    except ValueError:
        raise DatasheetError(f"{place}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{place}: {text!r} is not finite")
    return value


def read_values(path, corners):
    """{row: [(corner, value, unit, netlist)]} of spec/values.csv."""
    try:
        with open(path, newline="") as stream:
            lines = list(csv.reader(stream))
    except (OSError, csv.Error) as error:
        raise DatasheetError(f"{path}: {error}") from error
    if not lines or lines[0] != VALUES_HEADER:
        raise DatasheetError(f"{path}: header is not {','.join(VALUES_HEADER)}")
    values = {}
    for number, line in enumerate(lines[1:], 2):
        if len(line) != len(VALUES_HEADER):
            raise DatasheetError(f"{path}:{number}: {len(line)} fields, {len(VALUES_HEADER)} expected")
        row, where, text, unit, netlist = line
        match = WHERE.fullmatch(where)
        if not match or match.group(1) not in corners:
            raise DatasheetError(f"{path}:{number}: {where!r} is no corner of the configuration")
        if netlist not in NETLISTS:
            raise DatasheetError(f"{path}:{number}: unknown netlist {netlist!r}")
        value = parse_number(text, f"{path}:{number}")
        values.setdefault(row, []).append((match.group(1), value, unit, netlist))
    return values


def read_report(path, name):
    try:
        report = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise DatasheetError(f"{path}: {error}") from error
    if not isinstance(report, dict) or not {"verdict", "figures", "checks", "name"} <= report.keys():
        raise DatasheetError(f"{path}: not a report of a signoff run")
    if report["name"] != name:
        raise DatasheetError(f"{path}: a report of {report['name']}, not of {name}")
    if report["verdict"] not in ("PASS", "OPEN", "FAIL") or report.get("not_run") or report.get("early"):
        raise DatasheetError(f"{path}: verdict {report['verdict']}, not that of a whole run")
    if not isinstance(report["checks"], dict) or not isinstance(report["figures"], dict):
        raise DatasheetError(f"{path}: checks or figures are not tables")
    return report


# figures

def margin(row, value):
    bars = [sign * (value - row[key]) for sign, key in ((1, "min"), (-1, "max")) if key in row]
    if not bars:
        raise DatasheetError(f"row {row['name']} has no min or max")
    return min(bars)


def worst(row, values):
    return min(values, key=lambda value: margin(row, value))


def short(value):
    if value == 0:
        return "0"
    if abs(value) >= 1000:
        return f"{value:.0f}"
    return f"{value:.4g}"


def limit_text(row):
    words = [f"at least {row['min']:g}" if "min" in row else "", f"at most {row['max']:g}" if "max" in row else ""]
    return ", ".join(word for word in words if word)


def judged(config, rows, table, values, corners, pending, partial):
    """One entry a row, each with its figures by corner, checked against the run's table."""
    entries = []
    used = set()
    for row in rows:
        about = row.get("about") or row["name"]
        found = None
        for index, line in enumerate(table):
            if index not in used and line["about"] == about:
                found = line
                used.add(index)
                break
        bench = row["figure"].split(".")[0]
        if bench not in SOURCES:
            raise DatasheetError(f"row {row['name']}: bench {bench} has no source in the datasheet")
        entry = {"row": row, "config": config, "bench": bench, "source": SOURCES[bench], "figures": {},
                 "least": None, "greatest": None, "status": "", "reason": None}
        entries.append(entry)
        if found is None:
            if not partial:
                raise DatasheetError(f"{config}: row {row['name']} is not in the run's table")
            entry["status"] = "not in this run"
            continue
        entry["status"] = found["status"]
        if found["limit"] != row_limit_words(row):
            raise DatasheetError(f"{config}: row {row['name']} has limit {found['limit']!r} in the run")
        own = values.pop(row["name"], [])
        if found["status"].startswith("not measured"):
            if own:
                raise DatasheetError(f"{config}: row {row['name']} is not measured but has values")
            entry["reason"] = pending_reason(pending, config, row["name"])
            if entry["reason"] is None:
                raise DatasheetError(f"{config}: row {row['name']} was not measured and is not pending")
            continue
        if not own:
            raise DatasheetError(f"{config}: row {row['name']} has no values")
        numbers = [value for _, value, _, _ in own]
        if found["unit"] != row.get("unit", "") or any(unit != found["unit"] for _, _, unit, _ in own):
            raise DatasheetError(f"{config}: row {row['name']} has another unit in the run")
        for label, value in (("least", min(numbers)), ("greatest", max(numbers)),
                             ("worst", worst(row, numbers))):
            if f"{value:.5g}" != f"{found[label]:.5g}":
                raise DatasheetError(f"{config}: row {row['name']}: {label} {found[label]:.5g} in the table, "
                                     f"{value:.5g} from the values")
        # a drawn block's row may simulate undrawn neighbours only while it stands on the pending list
        if config != "clorail" and any(netlist != "layout" for _, _, _, netlist in own) \
                and pending_reason(pending, config, row["name"]) is None:
            raise DatasheetError(f"{config}: row {row['name']} was not run on the layout")
        for corner in corners:
            here = [value for where, value, _, _ in own if where == corner]
            if here:
                entry["figures"][corner] = worst(row, here)
            elif corner in row.get("corners", corners) and not partial:
                raise DatasheetError(f"{config}: row {row['name']} has no value at {corner}")
        entry["least"], entry["greatest"] = min(numbers), max(numbers)
    if len(used) != len(table):
        raise DatasheetError(f"{config}: {len(table) - len(used)} rows of the run's table are not rows of the configuration")
    if values:
        raise DatasheetError(f"{config}: values of rows that the configuration lacks: {', '.join(sorted(values))}")
    return entries


def row_limit_words(row):
    return ", ".join(f"at {word} {row[key]:.7g}" for word, key in (("least", "min"), ("most", "max")) if key in row)


# project files

def package_constants(path):
    text = Path(path).read_text()
    constants = {}
    for name, value in re.findall(r"localparam\s+(?:logic\s*\[[^\]]+\]\s*|int\s+)?(\w+)\s*=\s*([^;]+);", text):
        constants[name] = value.strip()
    return constants


def verilog_number(text):
    match = re.fullmatch(r"(?:\d+)?'([dhb])([0-9a-fA-F_]+)|(\d+)", text.strip())
    if not match:
        raise DatasheetError(f"{text!r} is not a plain number")
    if match.group(3):
        return int(match.group(3))
    return int(match.group(2).replace("_", ""), {"d": 10, "h": 16, "b": 2}[match.group(1)])


def register_rows(path):
    constants = package_constants(path)
    try:
        table = [verilog_number(part) for part in constants["TRIM_TABLE_RESET"].strip("{} \n").split(",")]
        band = verilog_number(constants["BAND_RESET"])
        trim = verilog_number(constants["TRIM_RESET"])
        tap = verilog_number(constants["MIDDLE_TAP"])
        resets = {
            "N": str(verilog_number(constants["N_RESET"])),
            "MODE": "0x1",
            "OVERRIDE": f"0x{(tap << 8) | (trim << 4):x}",
            "ERROR": "0",
            "SLEW_RATE": str(verilog_number(constants["SLEW_RATE_RESET"])),
            "WARM": "0",
            "SUPPLY": str(verilog_number(constants["SUPPLY_RESET"])),
            "LAST_GOOD": f"0x{(trim << 4) | band:x}, read only",
            "TRIM_TABLE": ", ".join(str(value) for value in reversed(table)),
        }
        rows = []
        for constant, name, contents in REGISTERS:
            address = verilog_number(constants[constant])
            where = f"0x{address:02x}" + (f" to 0x{address + 15:02x}" if name == "TRIM_TABLE" else "")
            rows.append((where, name, resets.get(name, "read only"), contents))
    except KeyError as error:
        raise DatasheetError(f"{path}: no constant {error}") from error
    if len(table) != 16:
        raise DatasheetError(f"{path}: TRIM_TABLE_RESET has {len(table)} entries, 16 expected")
    return rows


def module_ports(path, module):
    text = Path(path).read_text()
    match = re.search(rf"module\s+{module}\b.*?\((.*?)\);", text, re.S)
    if not match:
        raise DatasheetError(f"{path}: no module {module}")
    ports = []
    for line in match.group(1).splitlines():
        found = re.match(r"\s*(input|output)\s+logic\s*(\[[^\]]+\])?\s*(\w+)", line)
        if found:
            ports.append((found.group(3), "in" if found.group(1) == "input" else "out"))
    return ports


def subckt_ports(path, name):
    text = Path(path).read_text()
    match = re.search(rf"^\.subckt\s+{name}\b(.*?)(?=^[^+])", text, re.S | re.M | re.I)
    if not match:
        raise DatasheetError(f"{path}: no .subckt {name}")
    return " ".join(line.lstrip("+") for line in match.group(1).splitlines()).split()


def git_commit(inputs):
    """HEAD when every input of the run that git tracks is as committed there."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                              text=True, check=True).stdout.strip()
        tracked = set(subprocess.run(["git", "ls-files"], cwd=ROOT, capture_output=True, text=True,
                                     check=True).stdout.split())
        changed = set(subprocess.run(["git", "diff", "--name-only", "HEAD"], cwd=ROOT, capture_output=True,
                                     text=True, check=True).stdout.split())
    except (OSError, subprocess.CalledProcessError):
        return None
    compared = [path for path in inputs if path in tracked]
    for path in compared:
        file = ROOT / path
        if path in changed or not file.is_file() or hashlib.sha256(file.read_bytes()).hexdigest() != inputs[path]:
            return None
    return head if compared else None


# the document

def table_lines(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return lines


def corner_text(corner):
    passives = [f"{part} {corner[part]}" for part in ("res", "cap", "hbt") if part in corner]
    return [corner["name"], corner["process"], f"{corner['vdd']:g}", f"{corner['temp']:g}",
            ", ".join(passives) or "typical"]


def corner_cell(entry, corner, corners):
    if corner in entry["figures"]:
        return short(entry["figures"][corner])
    if corner in entry["row"].get("corners", corners):
        if entry["status"].startswith("not measured"):
            return "not measured"
        return "not in this run"
    return ""


def characteristics(entries, corners):
    header = ["Row", "Limit", *corners, "Least", "Greatest", "Unit", "Bench", "Source", "Status"]
    rows = []
    for entry in entries:
        row = entry["row"]
        name = row["name"] + (" (stretch)" if row.get("stretch") else "")
        cells = [corner_cell(entry, corner, corners) for corner in corners]
        extremes = [short(entry[key]) if entry[key] is not None else "" for key in ("least", "greatest")]
        status = entry["status"].replace(" (stretch)", "")
        rows.append([name, limit_text(row), *cells, *extremes, row.get("unit", ""), entry["bench"],
                     entry["source"], status])
    return table_lines(header, rows)


def figure_of(entries, name, corner, corners):
    for entry in entries:
        if entry["row"]["name"] == name:
            return corner_cell(entry, corner, corners)
    raise DatasheetError(f"no row {name}")


def drawn_blocks_of(named):
    """(cell, configuration) of each drawn block, from the command line or the layout scripts."""
    if named:
        pairs = []
        for text in named:
            cell, _, config = text.partition("=")
            pairs.append((cell, Path(config) if config else ROOT / "signoff" / f"{cell}.toml"))
        return pairs
    scripts = sorted(script for script in (ROOT / "layout").glob("clorail_*.py") if script.stem != TOP)
    if not scripts:
        raise SystemExit("datasheet: no layout/clorail_*.py, so no drawn block")
    return [(script.stem, ROOT / "signoff" / f"{script.stem}.toml") for script in scripts]


def logic_area(folder):
    """Standard-cell area of clorail_ctrl that the flow bench printed in the run, or None."""
    log = Path(folder) / "spec" / "flow" / "typ" / "command.log"
    if not log.exists():
        return None
    found = re.findall(r"^area_um2 = ([0-9.]+)$", log.read_text(), re.M)
    if len(found) != 1:
        raise DatasheetError(f"{log}: no single area_um2 line")
    return float(found[0])


KIT_MIM_UM2 = 174800
SIZE = re.compile(r"^([0-9.]+(?:e[-+]?[0-9]+)?)(u?)$", re.I)


def mim_area(netlist):
    """MIM area in um2 of every cap_cmim device in a netlist's text, w times l times m."""
    total = 0.0
    found = 0
    for line in netlist.splitlines():
        words = line.split()
        if not words or words[0][0] in "*.+" or "cap_cmim" not in (word.lower() for word in words):
            continue
        values = dict(word.lower().split("=", 1) for word in words if "=" in word)
        size = []
        for key in ("w", "l"):
            match = SIZE.match(values.get(key, ""))
            if not match:
                raise DatasheetError(f"cap_cmim without a readable {key}: {line.strip()}")
            size.append(float(match.group(1)) * (1 if match.group(2) else 1e6))
        count = values.get("m", "1")
        if not count.isdigit() or int(count) < 1:
            raise DatasheetError(f"cap_cmim with m={count}: {line.strip()}")
        total += size[0] * size[1] * int(count)
        found += 1
    if not found:
        raise DatasheetError("no cap_cmim in the netlist")
    return total


def mim_words(folder, partial=False):
    """The MIM of one instance, from the drawn top's netlist as the run extracted it."""
    path = Path(folder) / "netlists" / f"{TOP}.spice"
    if not path.exists():
        if partial:
            return "The MIM area of one instance is not in this run (no extracted netlist of the drawn top)."
        raise DatasheetError(f"{path}: no extracted netlist of the drawn top, so no MIM area")
    area = mim_area(path.read_text())
    count = int(KIT_MIM_UM2 // area)
    if count < 1:
        raise DatasheetError(f"{path}: {area:,.0f} um2 of MIM, more than the kit's {KIT_MIM_UM2:,} um2 a chip")
    return (f"One instance holds {area:,.0f} um2 of MIM (every cap_cmim of the drawn top as the run extracted "
            f"it), so {count} instance{'s' if count > 1 else ''} fit{'' if count > 1 else 's'} under the kit's "
            f"recommended {KIT_MIM_UM2:,} um2 of MIM a chip.")


def drawn_blocks(drawn, logic, top_area=None):
    lines = []
    areas = []
    for cell, part in drawn.items():
        lines += [f"### {cell}", "", *drawn_block(part["report"], cell), ""]
        if part["report"] is not None:
            areas.append((cell, part["report"]["figures"][f"{cell}.area_um2"]))
    if areas and len(areas) == len(drawn):
        total = sum(area for _, area in areas)
        rows = [[cell, f"{area:,.0f}"] for cell, area in areas] + [["drawn blocks in all", f"{total:,.0f}"]]
        words = ["Each drawn block's area is the bounding box that signoff's LVS reports, and so is the tile "
                 "top's, which holds the nine blocks with their wiring and supply ring."]
        if top_area is not None:
            rows.append([f"{TOP}, drawn", f"{top_area:,.0f}"])
        else:
            words.append("The tile top's area is not in this run (no report of its configuration).")
        if logic is not None:
            rows.append(["clorail_ctrl, standard cells placed by the flow bench", f"{logic:,.0f}"])
            words.append("The logic is not part of the drawn top, and its area is that of its standard cells.")
            if top_area is not None:
                rows.append(["IP, the drawn top and the logic", f"{top_area + logic:,.0f}"])
        else:
            words.append("The logic's area is not in this run (no flow bench log).")
        lines = [" ".join(words), "", *table_lines(["Block", "Area, um2"], rows), "", *lines]
    return lines[:-1] if lines and lines[-1] == "" else lines


CHECK_NAMES = {"drc": "DRC", "lvs": "LVS", "pex": "extraction", "lef": "abstract"}


def drawn_block(report, cell, checks_run=("drc", "lvs", "pex")):
    if report is None:
        return ["The drawn block's checks are not in this run (no report.json)."]
    checks = report["checks"]
    lines = []
    rows = []
    for check in checks_run:
        if check not in checks or "status" not in checks[check]:
            raise DatasheetError(f"report of {cell}: no check {check}")
        items = [item for item in checks[check].get("items", [])
                 if item.get("name") == cell or str(item.get("name")).startswith(cell + "/")]
        if not items or not all(item.get("status") and item.get("text") for item in items):
            raise DatasheetError(f"report of {cell}: check {check} has no item for {cell}")
        missed = [item for item in items if item["status"] != "pass"]
        own = [item["text"] for item in items if item["name"] == cell] or [item["text"] for item in items]
        text = "; ".join(f"{item['name']}: {item['text']}" for item in missed[:3]) if missed else "; ".join(own)
        rows.append([CHECK_NAMES[check], checks[check]["status"], text])
    lines += table_lines(["Check", "Status", "Result"], rows)
    figures = report["figures"]
    for figure in (f"{cell}.area_um2", f"{cell}.wiring_fF"):
        if not isinstance(figures.get(figure), (int, float)):
            raise DatasheetError(f"report of {cell}: no figure {figure}")
    lines += ["", f"The {'tile top' if cell == TOP else 'block'} is {figures[f'{cell}.area_um2']:,.0f} um2 and carries "
              f"{figures[f'{cell}.wiring_fF']:,.0f} fF of extracted wiring capacitance."]
    return lines


LEF_DIRECTIONS = {"INPUT": "in", "OUTPUT": "out", "INOUT": "supply"}


def lef_macro(path, name):
    """Size and {pin: (direction, layer, where)} of a macro of a LEF file, each pin's place on the edge."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise DatasheetError(f"{path}: {error}") from error
    macro = re.search(rf"^MACRO {name}\n(.*?)^END {name}$", text, re.S | re.M)
    size = macro and re.search(r"^\s*SIZE ([0-9.]+) BY ([0-9.]+) ;", macro.group(1), re.M)
    if not size:
        raise DatasheetError(f"{path}: no macro {name} with a SIZE")
    width, height = float(size.group(1)), float(size.group(2))
    pins = {}
    for pin, body in re.findall(r"^\s*PIN (\S+)\n(.*?)^\s*END \1$", macro.group(1), re.S | re.M):
        direction = re.search(r"DIRECTION (\w+) ;", body)
        layer = re.search(r"LAYER (\w+) ;", body)
        rect = re.search(r"RECT ([-0-9.]+) ([-0-9.]+) ([-0-9.]+) ([-0-9.]+) ;", body)
        if not (direction and layer and rect) or direction.group(1) not in LEF_DIRECTIONS:
            raise DatasheetError(f"{path}: pin {pin} without a direction, layer or shape")
        left, bottom, right, top = (float(value) for value in rect.groups())
        if left == 0:
            where = f"left edge, y {(bottom + top) / 2:g} um"
        elif bottom == 0:
            where = f"bottom edge, x {(left + right) / 2:g} um"
        elif top == height:
            where = f"top edge, x {(left + right) / 2:g} um"
        elif right == width:
            where = f"right edge, y {(bottom + top) / 2:g} um"
        else:
            raise DatasheetError(f"{path}: pin {pin} is not on the macro's edge")
        pins[pin] = (LEF_DIRECTIONS[direction.group(1)], layer.group(1), where)
    return {"width": width, "height": height, "pins": pins}


def tile_top(part, lef, mim):
    """The tile top's checks, size, MIM and views."""
    report = part["report"]
    if report is None:
        lines = ["The tile top's checks are not in this run (no report.json)."]
    else:
        lines = drawn_block(report, TOP, ("drc", "lvs", "pex", "lef"))
        area = report["figures"][f"{TOP}.area_um2"]
        if abs(lef["width"] * lef["height"] - area) > 1.0:
            raise DatasheetError(f"the abstract is {lef['width']:g} by {lef['height']:g} um, and the drawn top "
                                 f"{area:,.0f} um2")
    lines = [f"clorail_top holds clorail_pll and clorail_mux, drawn from the nine drawn blocks and a kit buffer "
             f"for the reference inside a vdd and vss ring, with every port on its edge (`doc/layout.rst`). Its "
             f"outline is {lef['width']:g} by {lef['height']:g} um with the origin at its lower left corner, as "
             f"the abstract gives it.", "", *lines, "", mim, "", "The views of the tile top:", ""]
    rows = []
    for view, files, made in VIEWS:
        for file in files:
            if not (ROOT / file).is_file():
                raise DatasheetError(f"{file}, a view of the tile top, is missing")
        rows.append([view, ", ".join(f"`{file}`" for file in files), made])
    rows += [[view, f"`{file}`", made] for view, file, made in BUILT_VIEWS]
    return lines + table_lines(["View", "File", "Made by"], rows)


def top_ports(top_netlist, lef):
    known = [port for port, _, _ in TOP_PORTS]
    try:
        drawn = subckt_ports(top_netlist, TOP)
    except OSError as error:
        raise DatasheetError(f"{top_netlist}: {error}") from error
    if sorted(drawn) != sorted(known):
        raise DatasheetError(f"{top_netlist}: ports {' '.join(drawn)} differ from the datasheet's")
    if sorted(lef["pins"]) != sorted(known):
        raise DatasheetError(f"the abstract's pins {' '.join(sorted(lef['pins']))} differ from the datasheet's")
    for port, way, _ in TOP_PORTS:
        if lef["pins"][port][0] != way:
            raise DatasheetError(f"{port} is {lef['pins'][port][0]} in the abstract and {way} in the datasheet")
    order = {port: index for index, port in enumerate(drawn)}
    rows = sorted(TOP_PORTS, key=lambda port: order[port[0]])
    return table_lines(["Port", "Direction", "Pin", "Function"],
                       [[f"`{port}`", way, ", ".join(lef["pins"][port][1:]), what] for port, way, what in rows]) \
        + ["", "The ports are in the order of the `.subckt` line of `spice/clorail_top.spice`, and each pin's "
           "layer and place are those of `views/clorail_top.lef`."]


def ctrl_ports(rtl):
    found = module_ports(rtl, "clorail_ctrl")
    known = [(port, way) for port, way, _, _ in CTRL_PORTS]
    if found != known:
        raise DatasheetError(f"{rtl}: ports {found} differ from the datasheet's")
    rows = [[f"`{port}" + (f"[{width - 1}:0]" if width > 1 else "") + "`", way, what]
            for port, way, width, what in CTRL_PORTS]
    return table_lines(["Port", "Direction", "Function"], rows)


def shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def render(origin, clorail, drawn, registers, top, ctrl, logic, tile):
    corners = [corner["name"] for corner in clorail["corners"]]
    entries = clorail["entries"] + [entry for part in drawn.values() for entry in part["entries"]] \
        + tile["part"]["entries"]
    lines = [
        "# clorail datasheet",
        "",
        origin + " Do not edit it by hand.",

        "",
        "clorail is a supply-regulated ring PLL that clocks one tile of a many-tile accelerator, on IHP "
        "SG13G2 at 1.2 V. It multiplies a 50 MHz reference by an integer N from 6 to 12 and gives 300 to "
        "600 MHz. The ring oscillator runs from its own PMOS-pass regulator, whose reference is the loop "
        "filter voltage, and a feedforward path in the regulator cancels the supply ripple that would "
        "reach the ring. The control logic `clorail_ctrl` starts the loop, searches the band, trims the "
        "pump current and detects lock and loss of reference. A glitch-free clock mux serves the "
        "reference to the tile while the loop relocks and clk_pll once it is locked.",
        "",
        "## Operating conditions",
        "",
        "| Parameter | Value |",
        "|---|---|",
        "| Supply vdd | 1.2 V +/- 5% (1.14 to 1.26 V) |",
        "| Temperature | -40 to 125 C |",
        "| Reference | 50 MHz |",
        "| Output clk_pll | 300 to 600 MHz in 50 MHz steps |",
        "| Divide ratio N | 6 to 12 |",
        "",
        "Every figure is judged at the three sign-off corners below. Passives are the kit's resistor, "
        "capacitor and bipolar corners.",
        "",
        *table_lines(["Corner", "Process", "vdd, V", "Temperature, C", "Passives"],
                     [corner_text(corner) for corner in clorail["corners"]]),
        "",
        "## Ports",
        "",
        "### clorail_top",
        "",
        *top,
        "",
        "### clorail_ctrl",
        "",
        "The logic runs on the reference clock (`rtl/clorail_ctrl.sv`).",
        "",
        *ctrl,
        "",
        "## Electrical characteristics",
        "",
        "Each row holds at every corner it is judged at. A corner column is the worst figure at that "
        "corner (the worst of the mismatch samples where the row has samples), and Least and Greatest "
        "span every value of the run. A blank corner is one that the row is not judged at. Stretch rows "
        "are printed and gate nothing.",
        "",
        *characteristics(entries, corners),
        "",
    ]
    reasons = [(entry["row"]["name"], entry["row"]["reason"]) for entry in entries if entry["row"].get("reason")]
    if reasons:
        lines += ["Rows judged at fewer corners:", ""]
        lines += [f"- {name}: {reason}." for name, reason in reasons]
        lines += [""]
    missing = [(entry["row"]["name"], entry["reason"]) for entry in entries if entry["reason"]]
    if missing:
        lines += ["Rows not measured, each open on the pending list:", ""]
        lines += [f"- {name}: {reason}." for name, reason in missing]
        lines += [""]
    used = {entry["source"] for entry in entries}
    lines += ["Sources:", ""]
    lines += [f"- {source}: {words}." for source, words in SOURCE_NOTES if source in used]
    if any("on the schematic" in entry["status"] for entry in entries):
        lines += ["", STATUS_NOTE]
    lines += [
        "",
        "## Modes",
        "",
        "With ff_en = 1 (MODE bit 0, the reset value) the feedforward path cancels the supply ripple "
        "that reaches the ring. With ff_en = 0 the IP is a plain regulated ring (fallback). Pushing is "
        "the worst supply pushing from DC to 4 MHz at 600 MHz, and each figure is the worst at its corner "
        "(rows pushing_cancel, pushing_cancel_mismatch and pushing_fallback).",
        "",
        *table_lines(["Mode", "Limit, MHz/V", *[f"{corner}, MHz/V" for corner in corners]], [
            ["cancellation on", limit_text(row_named(entries, "pushing_cancel")),
             *[figure_of(entries, "pushing_cancel", corner, corners) for corner in corners]],
            ["cancellation on, mismatch samples", limit_text(row_named(entries, "pushing_cancel_mismatch")),
             *[figure_of(entries, "pushing_cancel_mismatch", corner, corners) for corner in corners]],
            ["fallback", limit_text(row_named(entries, "pushing_fallback")),
             *[figure_of(entries, "pushing_fallback", corner, corners) for corner in corners]],
        ]),
        "",
        "With the slew bit set (MODE bit 4), a write of N that the locked band covers inside the control "
        "window ramps the divide ratio through a first-order modulator on the reference clock, with the "
        "trim chosen again at every N and the tile on clk_pll throughout. Each calibration that reaches lock "
        "is stored in a warm table, and a write of a stored N skips band search and calibration. The "
        "figures are from the model with the RTL (rows slew_overshoot, slew_settle and warm_relock).",
        "",
        *table_lines(["Retarget", "Limit", *corners], [
            [label, limit_text(row_named(entries, name)), *[figure_of(entries, name, corner, corners) for corner in corners]]
            for label, name in (("slew of N 10 to 12 and back, overshoot, %", "slew_overshoot"),
                                ("the same slews, settling to 0.1%, us", "slew_settle"),
                                ("warm relock 600 to 300 to 600 MHz, us", "warm_relock"))
        ]),
        "",
        "## Register map",
        "",
        "Registers of `clorail_ctrl` are 16 bits wide and bits not listed read as zero. Addresses and "
        "reset values are those of `rtl/clorail_ctrl_pkg.sv`.",
        "",
        *table_lines(["Address", "Name", "Reset", "Contents"], registers),
        "",
        "## Tile top",
        "",
        *tile["lines"],
        "",
        "## Drawn blocks",
        "",
        *drawn_blocks(drawn, logic, tile["area"]),
        "",
        "## Plots",
        "",
    ]
    for file, title, made in PLOTS:
        if not (ROOT / "doc" / "plots" / file).exists():
            raise DatasheetError(f"doc/plots/{file} is missing")
        lines += [f"![{title}](plots/{file})", "", f"{title}, made by {made}.", ""]
    return "\n".join(lines)


def row_named(entries, name):
    for entry in entries:
        if entry["row"]["name"] == name:
            return entry["row"]
    raise DatasheetError(f"no row {name}")


def read_run(folder, config_path, name, pending, partial):
    folder = Path(folder)
    config = load_config(config_path)
    corners = [corner["name"] for corner in config["corners"]]
    # a sampled row with no corners of its own is sampled at the typical corner alone, and so is a
    # row of a bench that no corner bears on, which gives the bench's reason
    typical = [corner["name"] for corner in config["corners"] if corner.get("process") == "tt"]
    for row in config["rows"]:
        bench = config["benches"].get(row["figure"].split(".")[0], {})
        if "corners" not in row and ("samples" in row or "no_corners" in bench):
            row["corners"] = typical
            if "no_corners" in bench:
                row.setdefault("reason", bench["no_corners"])
    table = read_table(folder / "spec" / "table.md")
    values = read_values(folder / "spec" / "values.csv", corners)
    report_path = folder / "report.json"
    report = None
    if report_path.exists() or not partial:
        report = read_report(report_path, name)
    entries = judged(name, config["rows"], table, values, corners, pending, partial)
    dated = report_path if report is not None else folder / "spec" / "table.md"
    when = datetime.datetime.fromtimestamp(dated.stat().st_mtime, datetime.timezone.utc)
    return {"corners": config["corners"], "entries": entries, "report": report, "date": when}


def build(arguments):
    pending = read_pending(arguments.pending)
    clorail = read_run(arguments.clorail, arguments.config, "clorail", pending, arguments.partial)
    drawn = {cell: read_run(arguments.run / cell, config, cell, pending, arguments.partial)
             for cell, config in arguments.drawn}
    top_part = read_run(arguments.run / TOP, arguments.top_config, TOP, pending, arguments.partial)
    parts = {**drawn, TOP: top_part}
    inputs = {}
    for part in (clorail, *parts.values()):
        if part["report"] is not None:
            inputs |= part["report"].get("inputs", {})
    commit = git_commit(inputs) if inputs else None
    when = max(part["date"] for part in (clorail, *parts.values())).strftime("%Y-%m-%d %H:%M UTC")
    configs = ", ".join(f"`{shown(config)}`" for _, config in [*arguments.drawn, (TOP, arguments.top_config)])
    if arguments.partial:
        folders = ", ".join(f"`{shown(folder)}`" for folder in
                            (arguments.clorail, *(arguments.run / cell for cell in parts)))
        origin = (f"Made by `tools/datasheet.py` from the `signoff sim` folders {folders} of "
                  f"`signoff/clorail.toml` and {configs}, tables of {when}. "
                  "This is not a sign-off run: a sim folder has no verdict and records no inputs, so the "
                  "commit is not known, and rows that the sims did not run are marked not in this run.")
    else:
        source = f"commit {commit}" if commit else \
            "commit not known, because the run's inputs differ from the tree or git is missing"
        origin = (f"Made by `tools/datasheet.py` from the last `signoff run` of `signoff/clorail.toml` "
                  f"(SIGNOFF {clorail['report']['verdict']}), of each drawn block's configuration and of the "
                  "tile top's ("
                  + ", ".join(f"{cell} SIGNOFF {part['report']['verdict']}" for cell, part in parts.items())
                  + f"), {source}, reports of {when}.")
    lef = lef_macro(arguments.lef, TOP)
    top = top_ports(arguments.top, lef)
    ctrl = ctrl_ports(arguments.rtl)
    registers = register_rows(arguments.package)
    tile = {"part": top_part, "lines": tile_top(top_part, lef, mim_words(arguments.run / TOP, arguments.partial)),
            "area": top_part["report"]["figures"][f"{TOP}.area_um2"] if top_part["report"] else None}
    return render(origin, clorail, drawn, registers, top, ctrl, logic_area(arguments.clorail), tile) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--run", default=ROOT / "build" / "signoff", type=Path)
    parser.add_argument("--clorail", type=Path)
    parser.add_argument("--drawn", action="append", metavar="CELL=CONFIG",
                        help="a drawn block and its configuration (default: every layout/CELL.py with signoff/CELL.toml)")
    parser.add_argument("--partial", action="store_true")
    parser.add_argument("--out", default=ROOT / "doc" / "datasheet.md", type=Path)
    parser.add_argument("--config", default=ROOT / "signoff" / "clorail.toml", type=Path)
    parser.add_argument("--pending", default=ROOT / "signoff" / "pending", type=Path)
    parser.add_argument("--top", default=ROOT / "spice" / "clorail_top.spice", type=Path)
    parser.add_argument("--top-config", default=ROOT / "signoff" / "clorail_top.toml", type=Path)
    parser.add_argument("--lef", default=ROOT / "views" / "clorail_top.lef", type=Path)
    parser.add_argument("--rtl", default=ROOT / "rtl" / "clorail_ctrl.sv", type=Path)
    parser.add_argument("--package", default=ROOT / "rtl" / "clorail_ctrl_pkg.sv", type=Path)
    arguments = parser.parse_args(argv)
    arguments.clorail = arguments.clorail or arguments.run / "clorail"
    arguments.drawn = drawn_blocks_of(arguments.drawn)
    try:
        text = build(arguments)
    except (DatasheetError, OSError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    arguments.out.write_text(text)
    print(f"wrote {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Each block's shortest bench at the crossings of process, supply, temperature and passives.

python3 tools/crossings.py [--block NAME ...] [--crossing NAME ...] [--jobs 3]
python3 tools/crossings.py --deck benches/blocks/NAME.sp --crossing NAME [--param NAME=VALUE ...]

Results go to build/crossings/CROSSING/DECK/, one result.json each, and the table of every stored
result to build/crossings/table.rst. Every deck runs each drawn block (layout/clorail_*.py) from its
extracted netlist (make pex) and the other blocks from their schematics. The decks run side by side,
--jobs at a time (CROSSINGS_JOBS, 3 if unset), each ngspice on one thread. The exit status is 1
when any bench failed to run or missed its target, and 2 when a result or an extracted netlist is
missing.
"""
import argparse
import copy
import json
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import model as blocks  # noqa: E402
from benches import psr, regamp, vco  # noqa: E402
from clorail import edges, ring, spice  # noqa: E402

ROOT = spice.ROOT
OUT = ROOT / "build" / "crossings"
DECKS = ROOT / "benches" / "blocks"
EXTRACTED = ROOT / "build" / "extracted"
# the tile top holds the drawn blocks and is not one of them
TILE_TOP = "clorail_top"
DRAWN = sorted(path.stem for path in (ROOT / "layout").glob("clorail_*.py") if path.stem != TILE_TOP)
SUBCKT = re.compile(r"(?ms)^\.subckt (\w+)\b.*?^\.ends\b[^\n]*\n?")
INJECTION = re.compile(r"(?m)^\* double injection: (\w+)[ \t]*$")
MISSING_NODE = re.compile(r"(?im)^.*on non-existent node.*$")
TARGET_HZ = 600e6
LOAD_STEP = 0.01
LOAD_SPAN = (ring.SETTLE, ring.SETTLE + 36 / TARGET_HZ)

CROSSINGS = {
    "slow_cold": ("ss, 1.14 V, -40 C, wcs passives", dict(corner="slow", temp=-40.0)),
    "fast_hot": ("ff, 1.14 V, 125 C, bcs passives", dict(corner="fast", vdd=1.14, temp=125.0)),
    "slow_bcs": ("ss, 1.14 V, 125 C, bcs passives", dict(corner="slow", passives="bcs")),
    "fast_wcs": ("ff, 1.26 V, -40 C, wcs passives", dict(corner="fast", passives="wcs")),
}


class Missing(Exception):
    pass


def need(figures, *names):
    """The named figures, or Missing when the log lacks one."""
    absent = [name for name in names if name not in figures]
    if absent:
        raise Missing(f"no {', '.join(absent)} in the log")
    return [figures[name] for name in names]


def matching(figures, prefix):
    found = {name: value for name, value in figures.items() if name.startswith(prefix)}
    if not found:
        raise Missing(f"no {prefix}* in the log")
    return found


def drawn_block(cells, name, extracted):
    """The cell netlists with the schematic subcircuit name replaced by the extracted one."""
    found = [match for match in SUBCKT.finditer(extracted) if match.group(1) == name]
    if len(found) != 1:
        raise Missing(f"{len(found)} {name} subcircuits in the extracted netlist, 1 expected")
    if not re.search(rf"(?m)^\* {name}, extracted by", extracted):
        raise Missing(f"the extracted netlist of {name} lacks its extraction line")
    kept = [match for match in SUBCKT.finditer(cells) if match.group(1) == name]
    if len(kept) != 1:
        raise Missing(f"{len(kept)} {name} subcircuits in the cell netlists, 1 expected")
    head = extracted[:found[0].start()]
    comments = "".join(line + "\n" for line in head.splitlines() if line.startswith("*"))
    start, end = kept[0].span()
    return cells[:start] + comments + found[0].group(0).rstrip("\n") + "\n" + cells[end:]


def drawn_blocks(cells, names=None, folder=None):
    """The cell netlists with every drawn block taken from build/extracted/CELL.merged.spice."""
    names = DRAWN if names is None else names
    folder = folder or EXTRACTED
    if not names:
        raise Missing("no drawn block found in layout/")
    for name in names:
        path = Path(folder) / f"{name}.merged.spice"
        if not path.is_file():
            raise Missing(f"no {path}: run make pex first")
        cells = drawn_block(cells, name, path.read_text())
    return cells


def check_nodes(log):
    """Fails on ngspice's warning of an .ic or .nodeset on a node that does not exist."""
    found = MISSING_NODE.findall(log)
    if found:
        raise Missing(f"{found[0].strip()}")
    return log


def judge_bias(figures):
    start, restart, current = need(figures, "start_us", "restart_us", "ib_cp_ua")
    text = f"5 uA at {start:.2f} us of a 1 us ramp, restart {restart:.2f} us, ib_cp {current:.2f} uA"
    return text, start - 1 <= 1 and restart <= 1 and current > 5


def judge_pfd(figures):
    lead_up, lead_dn, lag_up, lag_dn, even_up, even_dn = need(
        figures, "lead_up_ps", "lead_dn_ps", "lag_up_ps", "lag_dn_ps", "even_up_ps", "even_dn_ps")
    lead = lead_up - lead_dn
    lag = lag_dn - lag_up
    text = (f"1 ns lead gives {lead:.0f} ps up, 1 ns lag {lag:.0f} ps down, "
            f"equal phase {even_up:.0f} and {even_dn:.0f} ps")
    good = (abs(lead - 1000) <= 50 and abs(lag - 1000) <= 50 and abs(even_up - even_dn) <= 5
            and min(even_up, even_dn) >= 200)
    return text, good


def judge_pump(figures):
    mismatch, droop, icp, per_vdd = need(figures, "mismatch_max_pct", "droop_max_pct", "icp_ua",
                                         "icp_r_per_vdd")
    codes = matching(figures, "icp_code")
    low, high = codes.get("icp_code0_ua"), codes.get("icp_code15_ua")
    if low is None or high is None:
        raise Missing("no icp_code0_ua or icp_code15_ua in the log")
    text = (f"code 8 {icp:.2f} uA (code 0 {low:.2f}, code 15 {high:.2f}), worst mismatch "
            f"{mismatch:.2f}%, worst change at 0.55 and 0.75 V {droop:.2f}%, Icp R/vdd {per_vdd:.4f}")
    return text, mismatch <= 10 and droop <= 5 and low < icp < high


def judge_filter(figures):
    low, high, rise, fall = need(figures, "preset0_mv", "preset3_mv", "settle_rise_ns", "settle_fall_ns")
    text = f"presets {low:.0f} to {high:.0f} mV, settling {rise:.0f} ns up and {fall:.0f} ns down"
    return text, low <= 550 and high >= 750 and rise <= 350 and fall <= 350


def judge_regulator(figures):
    modes = []
    good = True
    for mode in regamp.MODES:
        margin, gain, bandwidth, noise = need(figures, f"margin_{mode}_deg", f"dc_gain_{mode}_db",
                                              f"closed_bw_{mode}_hz", f"noise_{mode}_nv")
        modes.append(f"{mode} {margin:.1f} degrees, DC loop gain {gain:.1f} dB, closed loop "
                     f"{bandwidth / 1e6:.1f} MHz, noise {noise:.1f} nV/rtHz above 1 MHz")
        good = good and margin >= 60 and gain >= 40 and bandwidth >= 50e6 and noise <= 15
    current, band, vc, load, open_v = need(figures, "ib_ua", "band", "vc", "rload_ohm", "vload_v")
    text = "; ".join(modes) + (f"; ib {current:.2f} uA, band {band:.0f} at vc {vc:.3f} V, "
                               f"load {load:.1f} Ohm to {open_v:.3f} V")
    return text, good


def judge_psr(figures):
    worst, dc, low, high, f0, band, vc = need(
        figures, "pushing_mhz_per_v", "dc_mhz_per_v", "push_3000k_mhz_per_v", "push_4000k_mhz_per_v",
        "f0_mhz", "band", "vc")
    text = (f"worst {worst:.2f} MHz/V (DC {dc:.2f}, 3 MHz {low:.2f}, 4 MHz {high:.2f}) "
            f"at {f0:.1f} MHz in band {band:.0f} at vc {vc:.3f} V")
    return text, worst <= 40


def closed_bandwidth(frequency, response):
    """Highest frequency at which |response| falls through 3 dB under its value at the first point."""
    frequency = edges._increasing(frequency, "frequency", 3)
    response = np.asarray(response, dtype=complex)
    if response.shape != frequency.shape or not np.all(np.isfinite(response)):
        raise edges.MeasurementError("closed-loop response garbled")
    if abs(response[0]) == 0:
        raise edges.MeasurementError("closed-loop response is zero at its first point")
    relative_db = 20 * np.log10(np.abs(response) / abs(response[0])) + 10 * np.log10(2)
    falling = np.flatnonzero((relative_db[:-1] >= 0) & (relative_db[1:] < 0))
    if not falling.size:
        raise edges.MeasurementError(f"the closed loop stays within 3 dB up to {frequency[-1]:.3g} Hz")
    k = falling[-1]
    share = relative_db[k] / (relative_db[k] - relative_db[k + 1])
    return float(10 ** (np.log10(frequency[k]) + share * np.log10(frequency[k + 1] / frequency[k])))


def judge_ring(figures):
    freq, duty, duty_b = need(figures, "f_mhz", "duty_osc_pct", "duty_oscb_pct")
    text = f"{freq:.1f} MHz in band 1 at vc 0.646 V, duty {duty:.1f}% and {duty_b:.1f}%"
    return text, freq > 0 and 45 <= duty <= 55 and 45 <= duty_b <= 55


def judge_lvlbuf(figures):
    duties = matching(figures, "duty_")
    if len(duties) != 18:
        raise Missing(f"{len(duties)} duty figures, 18 expected")
    worst = min(duties, key=duties.get)
    text = f"shortest pulse {duties[worst]:.1f}% ({worst})"
    return text, duties[worst] >= 45


def judge_div(figures):
    ratios = matching(figures, "ratio_")
    if len(ratios) != 32:
        raise Missing(f"{len(ratios)} ratio figures, 32 expected")
    wrong = sorted(name for name, value in ratios.items()
                   if abs(value - int(name.split("_n")[1].split("_")[0])) > 0.05)
    if wrong:
        return f"miscounts at {', '.join(wrong)}", False
    return "every N counts at 600 to 1200 MHz", True


CELLS = {"range": "clorail_osc", "bias": "clorail_bias", "pfd": "clorail_pfd", "pump": "clorail_cp",
         "filter": "clorail_lf", "regulator": "clorail_regamp", "ring": "clorail_osc", "lvlbuf": "clorail_lvlbuf",
         "div": "clorail_div", "psr": "clorail_regamp and clorail_osc"}


def judge_range(figures):
    low, high, overlap, window_low, window_high = need(
        figures, "range_low_mhz", "range_high_mhz", "overlap_min_pct", "window_low_v", "window_high_v")
    text = (f"{low:.1f} to {high:.1f} MHz, least overlap {overlap:.1f}%, "
            f"over vc {window_low:.3f} to {window_high:.3f} V")
    return text, low <= 300 and high >= 600 and overlap >= 3


def started(setting):
    """The setting with ring1 held at vss for the initial point of every transient."""
    # a noiseless transient can sit on the ring's DC point, which is unstable but has no noise to
    # leave it at ss and -40 C (doc/crossings.rst), so each run starts the ring as a dead supply would
    kicked = copy.copy(setting)
    kicked.includes = lambda top=False: setting.includes(top) + ".ic v(xosc.ring1)=0\n"
    return kicked


def tuning_figures(setting, deck_name):
    """Range and overlap of the band set between the presets, as the vco bench judges them."""
    presets = vco.preset_levels(setting)
    low, high = max(vco.WINDOW[0], min(presets)), min(vco.WINDOW[1], max(presets))
    rows = ring.sweep(started(setting), [(band, vc) for band in range(8) for vc in vco.POINTS], "tune")
    range_low, range_high, overlap = vco.range_figures(vco.band_edges(rows, low, high))
    return {"range_low_mhz": range_low / 1e6, "range_high_mhz": range_high / 1e6,
            "overlap_min_pct": overlap, "window_low_v": low, "window_high_v": high}


def deck_figures(setting, deck_name):
    title, _, body = (DECKS / f"{deck_name}.sp").read_text().partition("\n")
    if INJECTION.search(body):
        raise Missing(f"{deck_name} needs its loop cut by tools/crossings.py (--block regulator)")
    return spice.figures(spice.run(title + "\n" + setting.includes() + body, setting.folder, deck_name))


def ring_load(setting):
    """Band and vc for 600 MHz at the crossing, and the ring's average load there as (ohm, open-circuit V).

    The band and vc come from band search as the control logic runs it, and the load from the pass
    device's current and vreg at vc 10 mV either side, each read over 36 cycles once vreg has settled."""
    kicked = started(setting)
    band, vc, _ = ring.search_band(kicked, TARGET_HZ)
    points = (vc - LOAD_STEP, vc + LOAD_STEP)
    runs = [f"alter vctl dc={point:.6g}\ntran 20p {LOAD_SPAN[1]:.6g} 0 20p\n"
            f"wrdata load_{index}.txt v(clk_pll) v(vreg) i(vpass)" for index, point in enumerate(points)]
    deck = f"""load: ring at vc {vc:.4f} V and 10 mV either side, band {band}
{blocks.metered_ring(kicked, band=band, vc=vc, vc_cap="1p")}
.option method=trap reltol=1e-4
.control
{chr(10).join(runs)}
.endc
.end
"""
    spice.run(deck, setting.folder, "load")
    rows = [blocks.window_figures(setting, setting.folder / f"load_{index}.txt", [LOAD_SPAN])[0]
            for index in range(len(points))]
    frequency, vreg, current = (np.array(column) for column in zip(*rows))
    psr.check_frequency(float(np.mean(frequency)), TARGET_HZ)
    load_ohm, load_v = blocks.load_line(vreg, current, points, vc)
    return band, vc, load_ohm, load_v


def before_control(body, text):
    end = re.search(r"(?mi)^\.(control|end)\b", body)
    if end is None:
        raise Missing("the deck has no .control or .end line")
    return body[:end.start()] + text + body[end.start():]


def cut_loop(body, supply_lines):
    """The regulator deck with benches/regamp.py's injection runs in place of its marks, and ring_supply."""
    tags = INJECTION.findall(body)
    expected = [f"regamp_{mode}" for mode in regamp.MODES]
    if sorted(tags) != sorted(expected):
        raise Missing(f"double injection marks {tags}, {expected} expected")
    if not supply_lines:
        raise Missing("no pass device or decoupling in clorail_osc")
    body = INJECTION.sub(lambda match: regamp.injection_runs(match.group(1)), body)
    supply = ".subckt ring_supply vdd vss gate vreg\n" + "\n".join(supply_lines) + "\n.ends\n"
    return before_control(body, supply)


def regulator_figures(setting, deck_name):
    """Loop gain of each mode by double injection, closed-loop bandwidth and noise, at the ring's load."""
    band, vc, load_ohm, load_v = ring_load(setting)
    title, _, body = (DECKS / f"{deck_name}.sp").read_text().partition("\n")
    body = with_params(body, [f"vc_set={vc:.6g}", f"rload={load_ohm:.6g}", f"vload={load_v:.6g}"])
    body = cut_loop(body, blocks.pass_lines(setting.cells))
    figures = spice.figures(spice.run(title + "\n" + setting.includes() + body, setting.folder, deck_name))
    figures.update({"band": band, "vc": vc, "rload_ohm": load_ohm, "vload_v": load_v})
    for mode in regamp.MODES:
        margins = regamp.loop_margins(*regamp.read_injection(setting.folder, f"regamp_{mode}"))
        frequency, (closed,) = regamp.read_ac(setting.folder / f"regamp_{mode}_closed.txt", 1)
        figures[f"margin_{mode}_deg"] = margins["margin_deg"]
        figures[f"dc_gain_{mode}_db"] = margins["dc_db"]
        figures[f"unity_{mode}_hz"] = margins["unity_hz"]
        figures[f"closed_bw_{mode}_hz"] = closed_bandwidth(frequency, closed)
    return figures


# the psr bench reads band and vc from ring's table by corner name, which holds at the sign-off
# corners only, so the crossing's own point from band search takes the corner's place in that table
PSR_RUN = """import sys
from benches import psr
from clorail import ring
ring.OPERATING_POINTS[sys.argv[1]] = (int(sys.argv[2]), float(sys.argv[3]))
sys.argv = ["benches.psr", "cancel"]
sys.exit(psr.main())
"""


def psr_figures(setting, deck_name):
    """psr_cancel's bench as signoff runs it, on the crossing's models and cells, at its own 600 MHz point."""
    band, vc, _ = ring.search_band(started(setting), psr.TARGET)
    bench = setting.folder / "bench"
    environment = {key: value for key, value in os.environ.items()
                   if not key.startswith("SIGNOFF_") and key != "CLORAIL_TONES"}
    environment.update(SIGNOFF_CORNER=setting.corner, SIGNOFF_VDD=f"{setting.vdd:g}",
                       SIGNOFF_TEMP=f"{setting.temp:g}", SIGNOFF_DIR=str(bench),
                       SIGNOFF_HEADER=str(setting.folder / "header.spice"),
                       SIGNOFF_NETLIST=str(setting.folder / "cells.spice"))
    command = [sys.executable, "-c", PSR_RUN, setting.corner, str(band), f"{vc:.6f}"]
    ran = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True)
    (setting.folder / f"{deck_name}.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        last = (ran.stderr.strip().splitlines() or [f"exit {ran.returncode}"])[-1]
        raise Missing(f"the psr bench stopped: {last}")
    figures = spice.figures(ran.stdout)
    ran_band, ran_vc = need(figures, "band", "vc")
    if ran_band != band or abs(ran_vc - vc) > 1e-4:
        raise Missing(f"the psr bench ran band {ran_band:.0f} at {ran_vc} V, not {band} at {vc:.4f} V")
    return figures


BLOCKS = {
    "bias": ("bias_startup", judge_bias),
    "pfd": ("pfd_timing", judge_pfd),
    "pump": ("cp_current", judge_pump),
    "filter": ("lf_preset", judge_filter),
    "regulator": ("regamp_loop", judge_regulator),
    "ring": ("osc_outputs", judge_ring),
    "lvlbuf": ("lvlbuf_duty", judge_lvlbuf),
    "div": ("div_count", judge_div),
    "range": ("vco", judge_range),
    "psr": ("psr_cancel", judge_psr),
}
RUNNERS = {"vco": tuning_figures, "regamp_loop": regulator_figures, "psr_cancel": psr_figures}
# the longest first, so that the last worker is not left with a long run
LONGEST = ("psr", "div", "range", "pfd", "lvlbuf", "regulator", "filter", "ring", "pump", "bias")


def pairs(blocks_asked, crossings_asked):
    found = [(block, crossing) for block in blocks_asked for crossing in crossings_asked]
    return sorted(found, key=lambda pair: LONGEST.index(pair[0]))


def commit():
    result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "xschem", "layout", "benches", "clorail",
                            "tools/crossings.py", "tools/merge_fingers.py"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    return result.stdout.strip() + ("+changes" if dirty else "")


def run_one(block, crossing, stamp):
    deck_name, judge = BLOCKS[block]
    folder = OUT / crossing / deck_name
    # a fresh folder, so that no file of an earlier run is read
    if folder.exists():
        shutil.rmtree(folder)
    result = {"block": block, "deck": deck_name, "crossing": crossing, "commit": stamp,
              "folder": str(folder.relative_to(ROOT))}
    start = time.monotonic()
    try:
        setting = spice.Setting(folder=folder, **CROSSINGS[crossing][1])
        setting.cells = drawn_blocks(setting.cells)
        (setting.folder / "cells.spice").write_text(setting.cells)
        result["cells"] = setting.source()
        figures = RUNNERS.get(deck_name, deck_figures)(setting, deck_name)
        for log in sorted(folder.rglob("*.log")):
            check_nodes(log.read_text())
        text, good = judge(figures)
        result["figure"], result["pass"] = text, bool(good)
    except (spice.SimulationError, edges.MeasurementError, Missing) as error:
        result["figure"], result["pass"] = f"did not run: {error}", False
    except Exception as error:  # noqa: BLE001
        # a crash of one run is that line's failure, and the other runs go on
        result["figure"], result["pass"] = f"did not run: {type(error).__name__}: {error}", False
    result["seconds"] = round(time.monotonic() - start)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "result.json").write_text(json.dumps(result, indent=1) + "\n")
    return result


def cells_note(result):
    drawn = re.search(r"drawn blocks extracted \(([^)]*)\)", result.get("cells", ""))
    return f"extracted {drawn.group(1)}" if drawn else "schematic blocks"


def with_params(body, params):
    """The deck's body with NAME=VALUE overrides, which ngspice takes over the deck's own."""
    for param in params:
        if not re.fullmatch(r"[A-Za-z_]\w*=\S+", param):
            raise Missing(f"parameter {param!r} is not NAME=VALUE")
    # the overrides must follow the deck's own .param lines and come before its control block
    end = re.search(r"(?mi)^\.(control|end)\b", body)
    if end is None:
        raise Missing("the deck has no .control or .end line")
    lines = "".join(f".param {param}\n" for param in params)
    return body[:end.start()] + lines + body[end.start():]


def run_deck(deck, crossing, params):
    """One deck at one crossing with the drawn blocks, its figures printed, outside the table."""
    tag = "-".join([deck.stem, crossing] + [param.replace("=", "") for param in params])
    setting = spice.Setting(folder=OUT / "decks" / tag, **CROSSINGS[crossing][1])
    setting.cells = drawn_blocks(setting.cells)
    (setting.folder / "cells.spice").write_text(setting.cells)
    title, _, body = deck.read_text().partition("\n")
    if INJECTION.search(body):
        raise Missing(f"{deck} needs its loop cut by tools/crossings.py: use --block regulator")
    log = check_nodes(spice.run(title + "\n" + setting.includes() + with_params(body, params), setting.folder, deck.stem))
    for name, value in spice.figures(log).items():
        print(f"{name} = {value:.6g}")
    print(f"log: {(setting.folder / (deck.stem + '.log')).relative_to(ROOT)}")


def table(results):
    lines = [
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Cell",
        "     - Bench",
        "     - Crossing",
        "     - Figure",
        "     - Target",
        "     - Seconds",
        "     - Run",
    ]
    for result in results:
        lines += [
            f"   * - {CELLS[result['block']]}",
            f"     - ``{result['deck']}``" if result["deck"] != "vco" else "     - vco sweep",
            f"     - {result['crossing']}",
            f"     - {result['figure']}",
            f"     - {'pass' if result['pass'] else 'FAIL'}",
            f"     - {result['seconds']}",
            f"     - ``{result['folder']}`` at {result['commit']}, {cells_note(result)}",
        ]
    return "\n".join(lines) + "\n"


def workers(text):
    """The count of decks run at once, from --jobs or CROSSINGS_JOBS."""
    try:
        count = int(text)
    except (TypeError, ValueError):
        raise argparse.ArgumentTypeError(f"{text!r} is not a count of workers") from None
    if count < 1:
        raise argparse.ArgumentTypeError(f"{count} workers, at least 1 needed")
    return count


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--block", nargs="*", default=list(BLOCKS), choices=list(BLOCKS))
    parser.add_argument("--crossing", nargs="*", default=list(CROSSINGS), choices=list(CROSSINGS))
    parser.add_argument("--jobs", type=workers, default=os.environ.get("CROSSINGS_JOBS", "3"),
                        help="decks run at once, each ngspice on one thread (CROSSINGS_JOBS, 3 if unset)")
    parser.add_argument("--deck", type=Path, help="run this deck alone at one crossing")
    parser.add_argument("--param", nargs="*", default=[], help="NAME=VALUE, set after the deck's own")
    args = parser.parse_args()

    absent_cells = [cell for cell in DRAWN if not (EXTRACTED / f"{cell}.merged.spice").is_file()]
    if not DRAWN or absent_cells:
        print(f"no extracted netlist of {', '.join(absent_cells) or 'any drawn block'}: run make pex first",
              file=sys.stderr)
        return 2
    if args.deck:
        if len(args.crossing) != 1:
            parser.error("--deck takes exactly one --crossing")
        try:
            run_deck(args.deck, args.crossing[0], args.param)
        except (spice.SimulationError, Missing) as error:
            print(error, file=sys.stderr)
            return 1
        return 0
    stamp = commit()
    asked = pairs(args.block, args.crossing)
    if not asked:
        parser.error("no block runs at the crossings asked")
    began = time.monotonic()
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        running = [pool.submit(run_one, block, crossing, stamp) for block, crossing in asked]
        for done in as_completed(running):
            result = done.result()
            print(f"{result['block']:10} {result['crossing']:10} {'pass' if result['pass'] else 'FAIL'} "
                  f"{result['seconds']:5d} s  {result['figure']}", flush=True)
    print(f"{len(asked)} runs, {args.jobs} at a time, in {time.monotonic() - began:.0f} s")

    stored = []
    absent = []
    for block in BLOCKS:
        for crossing in CROSSINGS:
            path = OUT / crossing / BLOCKS[block][0] / "result.json"
            if path.is_file():
                stored.append(json.loads(path.read_text()))
            else:
                absent.append(f"{block} at {crossing}")
    (OUT / "table.rst").write_text(table(stored))
    print(f"table: {(OUT / 'table.rst').relative_to(ROOT)}")
    if absent:
        print(f"no result for {', '.join(absent)}", file=sys.stderr)
        return 2
    return 0 if all(result["pass"] for result in stored) else 1


if __name__ == "__main__":
    sys.exit(main())

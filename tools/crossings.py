"""Each block's shortest bench at the crossings of process, supply, temperature and passives.

python3 tools/crossings.py [--block NAME ...] [--crossing NAME ...] [--jobs 2]
python3 tools/crossings.py --deck benches/blocks/NAME.sp --crossing NAME [--param NAME=VALUE ...]

Results go to build/crossings/CROSSING/DECK/, one result.json each, and the table of every stored
result to build/crossings/table.rst. Every deck runs the drawn clorail_osc from its extracted netlist
(make pex) and the other blocks from their schematics. The exit status is 1 when any bench failed
to run or missed its target, and 2 when a result or the extracted netlist is missing.
"""
import argparse
import copy
import json
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import vco  # noqa: E402
from clorail import edges, ring, spice  # noqa: E402

ROOT = spice.ROOT
OUT = ROOT / "build" / "crossings"
DECKS = ROOT / "benches" / "blocks"
EXTRACTED = ROOT / "build" / "extracted" / "clorail_osc.merged.spice"
SUBCKT = re.compile(r"(?ms)^\.subckt (\w+)\b.*?^\.ends\b[^\n]*\n?")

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


def drawn_ring(cells, extracted):
    """The cell netlists with the schematic clorail_osc replaced by the extracted one."""
    found = [match for match in SUBCKT.finditer(extracted) if match.group(1) == "clorail_osc"]
    if len(found) != 1:
        raise Missing(f"{len(found)} clorail_osc subcircuits in the extracted netlist, 1 expected")
    if not re.search(r"(?m)^\* clorail_osc, extracted by", extracted):
        raise Missing("the extracted netlist lacks its extraction line")
    kept = [match for match in SUBCKT.finditer(cells) if match.group(1) == "clorail_osc"]
    if len(kept) != 1:
        raise Missing(f"{len(kept)} clorail_osc subcircuits in the cell netlists, 1 expected")
    head = extracted[:found[0].start()]
    comments = "".join(line + "\n" for line in head.splitlines() if line.startswith("*"))
    start, end = kept[0].span()
    return cells[:start] + comments + found[0].group(0).rstrip("\n") + "\n" + cells[end:]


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
    margin, bandwidth, noise = need(figures, "pm_deg", "closed_bw_hz", "noise_max_above_1mhz_nv")
    text = (f"{margin:.1f} degrees, closed loop {bandwidth / 1e6:.1f} MHz, "
            f"noise {noise:.1f} nV/rtHz above 1 MHz")
    return text, margin >= 60 and bandwidth >= 50e6 and noise <= 15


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


CELLS = {"range": "clorail_osc", "bias": "clorail_bias", "pfd": "clorail_pfd", "pump": "clorail_cp", "filter": "clorail_lf",
         "regulator": "clorail_regamp", "ring": "clorail_osc", "lvlbuf": "clorail_lvlbuf", "div": "clorail_div"}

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


def tuning_figures(setting):
    """Range and overlap of the band set between the presets, as the vco bench judges them."""
    presets = vco.preset_levels(setting)
    low, high = max(vco.WINDOW[0], min(presets)), min(vco.WINDOW[1], max(presets))
    rows = ring.sweep(started(setting), [(band, vc) for band in range(8) for vc in vco.POINTS], "tune")
    range_low, range_high, overlap = vco.range_figures(vco.band_edges(rows, low, high))
    return {"range_low_mhz": range_low / 1e6, "range_high_mhz": range_high / 1e6,
            "overlap_min_pct": overlap, "window_low_v": low, "window_high_v": high}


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
}


def commit():
    result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "xschem", "benches/blocks", "tools/crossings.py"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    return result.stdout.strip() + ("+changes" if dirty else "")


def run_one(block, crossing, stamp):
    deck_name, judge = BLOCKS[block]
    folder = OUT / crossing / deck_name
    result = {"block": block, "deck": deck_name, "crossing": crossing, "commit": stamp,
              "folder": str(folder.relative_to(ROOT))}
    setting = spice.Setting(folder=folder, **CROSSINGS[crossing][1])
    start = time.monotonic()
    try:
        setting.cells = drawn_ring(setting.cells, EXTRACTED.read_text())
        (setting.folder / "cells.spice").write_text(setting.cells)
        result["cells"] = setting.source()
        if deck_name == "vco":
            figures = tuning_figures(setting)
        else:
            title, _, body = (DECKS / f"{deck_name}.sp").read_text().partition("\n")
            figures = spice.figures(spice.run(title + "\n" + setting.includes() + body, folder, deck_name))
        result["figure"], result["pass"] = judge(figures)
    except (spice.SimulationError, edges.MeasurementError, Missing) as error:
        result["figure"], result["pass"] = f"did not run: {error}", False
    result["seconds"] = round(time.monotonic() - start)
    (folder / "result.json").write_text(json.dumps(result, indent=1) + "\n")
    return result


def ring_source(result):
    return "extracted ring" if "extracted" in result.get("cells", "") else "schematic ring"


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
    """One deck at one crossing with the drawn ring, its figures printed, outside the table."""
    tag = "-".join([deck.stem, crossing] + [param.replace("=", "") for param in params])
    setting = spice.Setting(folder=OUT / "decks" / tag, **CROSSINGS[crossing][1])
    setting.cells = drawn_ring(setting.cells, EXTRACTED.read_text())
    (setting.folder / "cells.spice").write_text(setting.cells)
    title, _, body = deck.read_text().partition("\n")
    log = spice.run(title + "\n" + setting.includes() + with_params(body, params), setting.folder, deck.stem)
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
            f"     - ``{result['folder']}`` at {result['commit']}, {ring_source(result)}",
        ]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--block", nargs="*", default=list(BLOCKS), choices=list(BLOCKS))
    parser.add_argument("--crossing", nargs="*", default=list(CROSSINGS), choices=list(CROSSINGS))
    parser.add_argument("--jobs", type=int, default=2, choices=(1, 2))
    parser.add_argument("--deck", type=Path, help="run this deck alone at one crossing")
    parser.add_argument("--param", nargs="*", default=[], help="NAME=VALUE, set after the deck's own")
    args = parser.parse_args()

    if not EXTRACTED.is_file():
        print(f"no {EXTRACTED.relative_to(ROOT)}: run make pex first", file=sys.stderr)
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
    pairs = [(block, crossing) for block in args.block for crossing in args.crossing]
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        for result in pool.map(lambda pair: run_one(*pair, stamp), pairs):
            print(f"{result['block']:10} {result['crossing']:10} {'pass' if result['pass'] else 'FAIL'} "
                  f"{result['seconds']:5d} s  {result['figure']}", flush=True)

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

"""Band and vc for 600 MHz (or 300 MHz) at each corner, by band search on the netlists of a signoff run.

python3 tools/operating_points.py RUN [--target 300] [--jobs 1] [--write]

RUN is one bench's folder of `signoff sim` or `signoff run` (for example build/sim/spec/vco), with a
folder for each corner that holds the header.spice and cells.spice that signoff gave the bench, so
the search runs on what signoff simulates, the extracted ring included. --write puts the table
of the target into clorail/ring.py.
"""
import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from clorail import edges, ring, spice  # noqa: E402

CORNERS = ("typ", "slow", "fast")
SLOWEST = 7
TABLES = {600: "OPERATING_POINTS", 300: "OPERATING_POINTS_300"}


def table_pattern(target_mhz):
    return re.compile(rf"(?ms)^# band and vc for {target_mhz} MHz at each corner.*?^{TABLES[target_mhz]} = \{{\n.*?^\}}\n")


def search(run, corner, target_mhz):
    source = run / corner
    setting = spice.Setting(corner, spice.ROOT / "build" / "operating_points" / f"{target_mhz}mhz" / corner)
    setting.header = (source / "header.spice").read_text()
    setting.cells = (source / "cells.spice").read_text()
    (setting.folder / "header.spice").write_text(setting.header)
    (setting.folder / "cells.spice").write_text(setting.cells)
    target = target_mhz * 1e6
    try:
        return ring.search_band(setting, target)
    except edges.MeasurementError:
        pass

    # The slowest band at fast reaches 300 MHz only below the tuning runs' 0.60 V, though inside
    # the control window, so the line of the band at either end of the set is followed there.
    rows = ring.sweep(setting, [(SLOWEST, 0.65)], "search_end")
    band = SLOWEST if rows[0]["f_hz"] > target else 0
    rows = ring.sweep(setting, [(band, 0.60), (band, 0.70)], f"search_end_{band}")
    vc, gain = ring.control_for(rows, target)
    return band, vc, gain


def table_text(run, points, target_mhz):
    lines = [f"# band and vc for {target_mhz} MHz at each corner, written by tools/operating_points.py from band",
             f"# search on the netlists of {run}",
             f"{TABLES[target_mhz]} = {{"]
    lines += [f'    "{corner}": ({band}, {vc:.3f}),' for corner, (band, vc) in points.items()]
    return "\n".join(lines + ["}", ""])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", type=Path)
    parser.add_argument("--target", type=int, choices=sorted(TABLES), default=600, help="MHz")
    parser.add_argument("--jobs", type=int, default=len(CORNERS), help="corners searched side by side")
    parser.add_argument("--write", action="store_true", help="put the table into clorail/ring.py")
    args = parser.parse_args()
    missing = [corner for corner in CORNERS if not (args.run / corner / "cells.spice").is_file()]
    if missing:
        print(f"{args.run}: no cells.spice for {', '.join(missing)}", file=sys.stderr)
        return 2

    with ThreadPoolExecutor(args.jobs) as pool:
        found = dict(zip(CORNERS, pool.map(lambda corner: search(args.run, corner, args.target), CORNERS)))
    for corner, (band, vc, gain) in found.items():
        print(f"{corner}: band {band}, vc {vc:.4f} V, {gain / 1e6:.0f} MHz/V")

    if args.write:
        path = spice.ROOT / "clorail" / "ring.py"
        text = path.read_text()
        pattern = table_pattern(args.target)
        if not pattern.search(text):
            print(f"{path}: operating-point table not found", file=sys.stderr)
            return 2
        run = args.run.resolve().relative_to(spice.ROOT) if args.run.resolve().is_relative_to(spice.ROOT) else args.run
        points = {corner: (band, vc) for corner, (band, vc, _) in found.items()}
        path.write_text(pattern.sub(table_text(run, points, args.target), text, count=1))
    return 0


if __name__ == "__main__":
    sys.exit(main())

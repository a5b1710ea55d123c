"""Band and vc for 600 MHz at each corner, by band search on the netlists of a signoff run.

python3 tools/operating_points.py RUN [--write]

RUN is one bench's folder of `signoff sim` or `signoff run` (for example build/sim/spec/vco), with a
folder for each corner that holds the header.spice and cells.spice that signoff gave the bench, so
the search runs on what signoff simulates, the extracted ring included. --write puts the table
into clorail/ring.py.
"""
import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from clorail import ring, spice  # noqa: E402

TARGET = 600e6
CORNERS = ("typ", "slow", "fast")
TABLE = re.compile(r"(?ms)^# band and vc for 600 MHz at each corner.*?^OPERATING_POINTS = \{\n.*?^\}\n")


def search(run, corner):
    source = run / corner
    setting = spice.Setting(corner, spice.ROOT / "build" / "operating_points" / corner)
    setting.header = (source / "header.spice").read_text()
    setting.cells = (source / "cells.spice").read_text()
    (setting.folder / "header.spice").write_text(setting.header)
    (setting.folder / "cells.spice").write_text(setting.cells)
    band, vc, gain = ring.search_band(setting, TARGET)
    return band, vc, gain


def table_text(run, points):
    lines = ["# band and vc for 600 MHz at each corner, written by tools/operating_points.py from band",
             f"# search on the netlists of {run}",
             "OPERATING_POINTS = {"]
    lines += [f'    "{corner}": ({band}, {vc:.3f}),' for corner, (band, vc) in points.items()]
    return "\n".join(lines + ["}", ""])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", type=Path)
    parser.add_argument("--write", action="store_true", help="put the table into clorail/ring.py")
    args = parser.parse_args()
    missing = [corner for corner in CORNERS if not (args.run / corner / "cells.spice").is_file()]
    if missing:
        print(f"{args.run}: no cells.spice for {', '.join(missing)}", file=sys.stderr)
        return 2

    with ThreadPoolExecutor(len(CORNERS)) as pool:
        found = dict(zip(CORNERS, pool.map(lambda corner: search(args.run, corner), CORNERS)))
    for corner, (band, vc, gain) in found.items():
        print(f"{corner}: band {band}, vc {vc:.4f} V, {gain / 1e6:.0f} MHz/V")

    if args.write:
        path = spice.ROOT / "clorail" / "ring.py"
        text = path.read_text()
        if not TABLE.search(text):
            print(f"{path}: operating-point table not found", file=sys.stderr)
            return 2
        run = args.run.resolve().relative_to(spice.ROOT) if args.run.resolve().is_relative_to(spice.ROOT) else args.run
        points = {corner: (band, vc) for corner, (band, vc, _) in found.items()}
        path.write_text(TABLE.sub(table_text(run, points), text, count=1))
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Datasheet plots from the sign-off run's bench folders.

python3 tools/plots.py [RUN_FOLDER] writes doc/plots/tuning.png and doc/plots/lock.png.
RUN_FOLDER defaults to build/signoff/clorail/spec, where `signoff run` leaves each bench's files.
"""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "doc" / "plots"
CORNERS = ("slow", "typ", "fast")
STYLE = {"slow": ":", "typ": "-", "fast": "--"}


def tuning(run):
    figure, axis = plt.subplots(figsize=(6, 4), dpi=100)
    for corner in CORNERS:
        path = run / "vco" / corner / "tuning.txt"
        if not path.is_file():
            continue
        table = np.loadtxt(path)
        for band in range(8):
            rows = table[table[:, 0] == band]
            rows = rows[np.argsort(rows[:, 1])]
            axis.plot(rows[:, 1], rows[:, 2] / 1e6, STYLE[corner], color=f"C{band}",
                      label=f"band {band}" if corner == "typ" else None)
    axis.axhspan(300, 600, color="0.9", zorder=0)
    axis.set_xlabel("vc (V)")
    axis.set_ylabel("frequency (MHz)")
    axis.set_title("Tuning curves, schematic (solid typ, dotted slow, dashed fast)", fontsize=9)
    axis.legend(fontsize=7, ncol=2)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(OUT / "tuning.png")


def lock(run):
    path = run / "loop" / "typ" / "lock.txt"
    trace = np.loadtxt(path)
    time, error, vc = trace[:, 0] * 1e6, trace[:, 1] * 1e12, trace[:, 2]
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.5), dpi=100, sharex=True)
    top.plot(time, error, ".-", markersize=3)
    top.axhspan(-100, 100, color="0.9", zorder=0)
    top.set_ylabel("fb - ref at PFD (ps)")
    top.set_title("Lock at N = 12, 600 MHz, typ, transistors (loop bench)", fontsize=9)
    bottom.plot(time, vc * 1e3, ".-", markersize=3)
    bottom.set_ylabel("vc (mV)")
    bottom.set_xlabel("time (us)")
    for axis in (top, bottom):
        axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(OUT / "lock.png")


def main():
    run = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build" / "signoff" / "clorail" / "spec"
    OUT.mkdir(parents=True, exist_ok=True)
    tuning(run)
    lock(run)
    return 0


if __name__ == "__main__":
    sys.exit(main())

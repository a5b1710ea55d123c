"""Plot of the model bench's slew of N: clk_pll over each reference cycle and the phase error at the PFD.

python3 tools/slew_plot.py RUN_FOLDER [--run "what made the run"] [--out doc/plots/slew.png]
RUN_FOLDER is a model bench's run folder (build/signoff/.../spec/model/CORNER, or build/runs/model-CORNER),
whose logic/retarget/slew/slew_trace.csv the slew run of the RTL with the plant wrote.
"""
import argparse
import csv
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

TRACE = Path("logic") / "retarget" / "slew" / "slew_trace.csv"
F_REF_MHZ = 50.0
COLUMNS = ["time_s", "frequency_hz", "phase_error_s", "n"]


class TraceError(ValueError):
    pass


def read_trace(path):
    """Columns of a slew trace and its writes of N as (time, n)."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise TraceError(f"{path}: {error}") from None
    if not lines or not lines[0].startswith("#"):
        raise TraceError(f"{path}: no header line")
    writes = [(float(time), int(n)) for n, time in re.findall(r"(\d+)@([-+.\deE]+)", lines[0])]
    if not writes:
        raise TraceError(f"{path}: no write of N in the header")
    rows = list(csv.reader(lines[1:]))
    if not rows or rows[0] != COLUMNS:
        raise TraceError(f"{path}: columns are not {', '.join(COLUMNS)}")
    try:
        data = np.array([[float(value) for value in row] for row in rows[1:]], dtype=float)
    except ValueError as error:
        raise TraceError(f"{path}: {error}") from None
    if data.ndim != 2 or data.shape[0] < 2 or data.shape[1] != len(COLUMNS):
        raise TraceError(f"{path}: fewer than two rows, or rows of the wrong length")
    time, frequency = data[:, 0], data[:, 1]
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(frequency)) and np.all(np.diff(time) > 0)):
        raise TraceError(f"{path}: times or frequencies not finite, or times not rising")
    return {name: data[:, index] for index, name in enumerate(COLUMNS)}, writes


def plot(trace, writes, out, source):
    start = writes[0][0]
    time = (trace["time_s"] - start) * 1e6
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(7, 5.5), sharex=True)
    upper.plot(time, trace["frequency_hz"] / 1e6, ".-", markersize=2, linewidth=0.6)
    for when, n in writes:
        target = n * F_REF_MHZ
        upper.axhspan(target * 0.999, target * 1.001, color="tab:green", alpha=0.2, linewidth=0)
        upper.axvline((when - start) * 1e6, color="grey", linewidth=0.5)
        lower.axvline((when - start) * 1e6, color="grey", linewidth=0.5)
        upper.annotate(f"N = {n}", ((when - start) * 1e6, target), fontsize=7, xytext=(3, 3),
                       textcoords="offset points")
    upper.set_ylabel("clk_pll, mean of a reference cycle (MHz)", fontsize=8)
    error = trace["phase_error_s"]
    shown = np.isfinite(error)
    lower.plot(time[shown], error[shown] * 1e12, ".-", markersize=2, linewidth=0.6)
    lower.set_ylabel("fb minus reference at the PFD (ps)", fontsize=8)
    lower.set_xlabel("time from the first write of N (us)")
    upper.set_title("slew of N, model with the RTL", fontsize=9)
    figure.text(0.01, 0.01, f"made by tools/slew_plot.py from {source}; band of 0.1% around each target",
                fontsize=6)
    figure.tight_layout()
    figure.savefig(out, dpi=120)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", type=Path, help="model bench run folder")
    parser.add_argument("--run", help="the run that made the folder, for the caption (the folder by default)")
    parser.add_argument("--out", type=Path, default=Path("doc/plots/slew.png"))
    args = parser.parse_args()
    try:
        trace, writes = read_trace(args.folder / TRACE)
    except TraceError as error:
        print(f"slew_plot: {error}", file=sys.stderr)
        return 1
    args.out.parent.mkdir(parents=True, exist_ok=True)
    plot(trace, writes, args.out, args.run or args.folder)
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

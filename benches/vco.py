"""Tuning curves of the regulated ring over the 8 bands and the control window."""
import argparse
import sys
from time import monotonic

import numpy as np

from clorail import edges, ring, spice

WINDOW = (0.55, 0.75)
# the presets bracket the window at every corner, so its ends are the points; the curves are
# straight to 1.3% at mid window (three-point runs at every corner), and a middle point cost a third of the bench
POINTS = (0.55, 0.75)
TARGET = 600e6
# each point's frequency and duty cycle over 60 ns once the ring has settled: 10 cycles at the slowest
# band's 180 MHz and 64 at 1.07 GHz, whose edge times resolve the frequency far below 0.01%
SPAN = ring.SHORT_SPAN


def preset_levels(setting):
    """vc that the filter's preset ladder sets for each psel code, at this corner."""
    vdd = setting.vdd
    runs = []
    for code in range(4):
        runs.append("\n".join([
            f"alter vs0 dc={(code & 1) * vdd}",
            f"alter vs1 dc={(code >> 1) * vdd}",
            "op",
            f"echo preset_{code} = $&vc",
        ]))
    deck = f"""filter presets
{setting.includes()}
vsup vdd 0 {vdd}
vpre pre_src 0 {vdd}
rpre pre_src preset 1k
vs0 s0_src 0 0
rs0 s0_src psel0 1k
vs1 s1_src 0 0
rs1 s1_src psel1 1k
xlf vdd 0 vc preset psel0 psel1 clorail_lf
.control
{chr(10).join(runs)}
.endc
.end
"""
    found = spice.figures(spice.run(deck, setting.folder, "presets"))
    levels = [found.get(f"preset_{code}") for code in range(4)]
    if None in levels:
        raise edges.MeasurementError(f"preset levels not all measured: {levels}")
    return levels


def band_edges(rows, low, high):
    """Each band's frequency at the two ends of the usable window, by interpolation."""
    table = {}
    for band, vcs, freqs in ring.curves(rows):
        if np.any(np.diff(freqs) <= 0):
            raise edges.MeasurementError(f"band {band}: frequency does not rise with vc")
        table[band] = (float(np.interp(low, vcs, freqs)), float(np.interp(high, vcs, freqs)),
                       float(np.polyfit(vcs, freqs, 1)[0]))
    return table


def range_figures(table):
    """Lowest and highest frequency of the band set, and the least overlap of adjacent bands in %."""
    bands = sorted(table, key=lambda band: table[band][0])
    overlaps = [100 * (table[slower][1] - table[faster][0]) / table[faster][0]
                for slower, faster in zip(bands, bands[1:])]
    if not overlaps:
        raise edges.MeasurementError("fewer than two bands measured")
    return (min(entry[0] for entry in table.values()), max(entry[1] for entry in table.values()),
            min(overlaps))


def main():
    began = monotonic()
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", help="run outside signoff at this corner")
    args = parser.parse_args()
    setting = spice.Setting(args.corner, spice.ROOT / "build" / "runs" / f"vco-{args.corner}" if args.corner else None)

    presets = preset_levels(setting)
    low, high = max(WINDOW[0], min(presets)), min(WINDOW[1], max(presets))
    rows = ring.sweep(setting, [(band, vc) for band in range(8) for vc in POINTS], "tune", span=SPAN, duty=True)
    table = band_edges(rows, low, high)

    range_low, range_high, overlap = range_figures(table)

    nearest = min(rows, key=lambda row: abs(row["f_hz"] - TARGET))
    np.savetxt(setting.folder / "tuning.txt",
               [(row["band"], row["vc"], row["f_hz"], row["vreg"], row["supply_a"]) for row in rows],
               header="band vc f_hz vreg supply_a")

    print(f"window_low_v = {low:.4f}")
    print(f"window_high_v = {high:.4f}")
    for code, level in enumerate(presets):
        print(f"preset_{code}_v = {level:.4f}")
    print(f"range_low_mhz = {range_low / 1e6:.2f}")
    print(f"range_high_mhz = {range_high / 1e6:.2f}")
    print(f"overlap_min_pct = {overlap:.2f}")
    for band, (f_low, f_high, gain) in table.items():
        print(f"band{band}_low_mhz = {f_low / 1e6:.2f}")
        print(f"band{band}_high_mhz = {f_high / 1e6:.2f}")
        print(f"kvco{band}_mhz_per_v = {gain / 1e6:.1f}")
    print(f"duty_min_pct = {100 * nearest['duty_min']:.2f}")
    print(f"duty_at_mhz = {nearest['f_hz'] / 1e6:.1f}")
    print(f"bench_s = {monotonic() - began:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

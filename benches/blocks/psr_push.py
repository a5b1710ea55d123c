"""Supply pushing of the regulated ring at dc and at supply tones, from edge times.

python3 benches/blocks/psr_push.py --corner typ --ff 1 --band 3 --vc 0.65 --tones 0 1e6 2e6 4e6
A tone of 0 is the dc run (1.14 and 1.26 V).
"""
import argparse
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from clorail import edges, spice  # noqa: E402

DECK = Path(__file__).with_suffix(".sp")
SETTLE = 100e-9


def deck_text(setting, ff, band, vc, tone_hz, tone_v):
    title, _, body = DECK.read_text().partition("\n")
    bits = [(band >> index) & 1 for index in range(3)]
    values = (f".param ff_level={ff} tone_hz={tone_hz:g} tone_v={tone_v:g} vc_set={vc:g} "
              f"b0={bits[0]} b1={bits[1]} b2={bits[2]}")
    body, count = re.subn(r"^\.param ff_level=.*$", values, body, count=1, flags=re.M)
    if count != 1:
        raise SystemExit(f"{DECK}: parameter line not found")
    return title + "\n" + setting.includes() + body


def run_one(args, tone_hz):
    tag = f"psr_push-{args.corner}-ff{args.ff}-b{args.band}-t{tone_hz:g}"
    setting = spice.Setting(args.corner, ROOT / "build" / "runs" / tag, args.vdd, args.temp)
    log = spice.run(deck_text(setting, args.ff, args.band, args.vc, tone_hz, args.tone_v), setting.folder, "psr_push")
    if tone_hz == 0:
        figures = spice.figures(log)
        if "pushing_dc_mhz_per_v" not in figures:
            raise SystemExit(f"{setting.folder}: no dc pushing in the log")
        print(f"vreg_gain_dc = {figures['vreg_gain_dc']:.4g}")
        return figures["f_0_mhz"], figures["pushing_dc_mhz_per_v"], 0.0

    time, (osc, oscb, supply) = edges.read_waves(setting.folder / "psr_push_tone.txt", 3)
    keep = time >= SETTLE
    rising = edges.crossings(time[keep], osc[keep] - oscb[keep], 0.0)
    result = edges.tone_response(rising, tone_hz, time[keep], supply[keep])
    return result["f0_hz"] / 1e6, result["pushing_hz_per_v"] / 1e6, result["phase_deg"]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="typ")
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--temp", type=float)
    parser.add_argument("--ff", type=int, choices=(0, 1), default=1)
    parser.add_argument("--band", type=int, default=3)
    parser.add_argument("--vc", type=float, default=0.65)
    parser.add_argument("--tone-v", type=float, default=0.01)
    parser.add_argument("--tones", type=float, nargs="+", default=[0, 1e6, 2e6, 4e6])
    args = parser.parse_args()

    worst = 0.0
    for tone_hz in args.tones:
        f_mhz, pushing, phase = run_one(args, tone_hz)
        name = "dc" if tone_hz == 0 else f"{tone_hz / 1e6:g}mhz"
        print(f"f_{name}_mhz = {f_mhz:.6g}")
        print(f"pushing_{name}_mhz_per_v = {abs(pushing):.6g}")
        if tone_hz:
            print(f"phase_{name}_deg = {phase:.4g}")
        worst = max(worst, abs(pushing))
    print(f"pushing_mhz_per_v = {worst:.6g}")


if __name__ == "__main__":
    main()

"""Loop filter on transistors, and the plan's loop closed through it."""
import argparse
import sys
from time import monotonic

import numpy as np

from benches import model as blocks
from clorail import model, spice


def main():
    began = monotonic()
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", help="run outside signoff at this corner")
    args = parser.parse_args()
    setting = spice.Setting(args.corner, spice.ROOT / "build" / "runs" / f"lf-{args.corner}" if args.corner else None)

    filt = blocks.measure_filter(setting)

    # gain calibration holds Icp Kvco/N at the plan's product, so the plan's loop stands for every band and N
    loop = model.Loop(r=filt["r"], c1=filt["c1"], c2=filt["c2"])
    found = loop.figures()

    print(f"r_kohm = {filt['r'] / 1e3:.3f}")
    print(f"c1_pf = {filt['c1'] * 1e12:.2f}")
    print(f"c2_pf = {filt['c2'] * 1e12:.3f}")
    print(f"zero_khz = {1e-3 / (2 * np.pi * filt['r'] * filt['c1']):.1f}")
    for code, level in enumerate(filt["presets"]):
        print(f"preset_{code}_v = {level:.4f}")
    print(f"preset_r_ohm = {filt['preset_r']:.0f}")
    print(f"bw_mhz = {found['bw_mhz']:.3f}")
    print(f"margin_deg = {found['margin_deg']:.1f}")
    print(f"peaking_db = {found['peaking_db']:.3f}")
    print(f"bench_s = {monotonic() - began:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

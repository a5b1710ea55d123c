"""Loop filter on transistors, and the plan's loop closed through it."""
import argparse
import sys
from time import monotonic

import numpy as np

from benches import model as blocks
from clorail import edges, model, spice

PLAN = model.Loop()

# the pump's reference string is made of the filter's own rppd unit (clorail_cp, twelve of them)
UNIT_WIDTH = 1e-6
UNIT_LENGTH = 6.06e-6
UNITS = 4


def units_deck(setting):
    units = "\n".join(f"xunit{k} u{k} u{k + 1} 0 rppd w={UNIT_WIDTH:g} l={UNIT_LENGTH:g} m=1 b=0"
                      for k in range(UNITS))
    return f"""the filter's units as the kit gives them, outside the drawn block
{setting.includes()}
vunits u0 0 1
{units}
vend u{UNITS} 0 0
.control
op
let units_r = 1 / i(vend)
print units_r
.endc
.end
"""


def measure_units(setting):
    found = spice.figures(blocks.simulate(units_deck(setting), setting.folder, "units"))
    value = found.get("units_r")
    if value is None or not np.isfinite(value) or value <= 0:
        raise edges.MeasurementError("units run: resistance missing or not positive")
    return value


def held_loop(r, c1, c2, units_r):
    """The plan's loop through a measured filter, with Icp set by the pump's own units.

    Icp times the units' resistance is held at the plan's product of 17 uA and 6.5 kOhm, as the pump's
    matched reference holds it at every corner, so a drawn R that departs from its units moves the loop.
    """
    values = np.array([r, c1, c2, units_r], dtype=float)
    if values.shape != (4,) or not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise edges.MeasurementError("filter or units: a value is missing, not finite or not positive")
    return model.Loop(icp=PLAN.icp * PLAN.r / units_r, r=r, c1=c1, c2=c2)


def main():
    began = monotonic()
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", help="run outside signoff at this corner")
    args = parser.parse_args()
    setting = spice.Setting(args.corner, spice.ROOT / "build" / "runs" / f"lf-{args.corner}" if args.corner else None)

    filt = blocks.measure_filter(setting)
    units_r = measure_units(setting)

    # gain calibration holds Icp Kvco/N at the plan's product, so the plan's loop stands for every band and N
    loop = model.Loop(r=filt["r"], c1=filt["c1"], c2=filt["c2"])
    found = loop.figures()
    held = held_loop(filt["r"], filt["c1"], filt["c2"], units_r)
    bandwidth = held.figures()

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
    print(f"units_kohm = {units_r / 1e3:.3f}")
    print(f"icp_ua = {held.icp * 1e6:.2f}")
    print(f"bandwidth_mhz = {bandwidth['bw_mhz']:.3f}")
    print(f"bandwidth_peaking_db = {bandwidth['peaking_db']:.3f}")
    print(f"bench_s = {monotonic() - began:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

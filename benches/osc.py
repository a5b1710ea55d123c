"""Frequency of the drawn ring in band 0, from a vreg source, with the level buffer as its load."""
import argparse
import sys
from time import monotonic

from clorail import edges, spice

SETTLE = 20e-9
SPAN = 40e-9
MINIMUM_EDGES = 8
VREG_OHM = 1.0

# vreg and frequency of the regulated ring in band 0 at vc 0.55 and 0.75 V, from the tuning.txt
# that the vco bench wrote at each corner in the sign-off run of commit 777cb7c (schematic with
# its estimated wire loads)
WINDOW = {
    "typ": {"vreg": (0.7332, 1.0001), "f_hz": (463.46e6, 989.73e6)},
    "slow": {"vreg": (0.7325, 0.9991), "f_hz": (354.51e6, 716.33e6)},
    "fast": {"vreg": (0.7343, 1.0005), "f_hz": (655.21e6, 1364.04e6)},
}

def ring_frequency(time, clock, level, settle=SETTLE):
    """Mean frequency from the rising crossings of clock after settle."""
    time, clock = edges._waveform(time, clock, "clock")
    keep = time >= settle
    rising = edges.crossings(time[keep], clock[keep], level)
    if rising.size < MINIMUM_EDGES:
        raise edges.MeasurementError(f"{rising.size} rising edges after {settle:.3g} s, at least {MINIMUM_EDGES} needed")
    return edges.mean_frequency(rising)

def buffer_cell(cells):
    # the level buffer stays schematic, so it comes from the build when signoff hands over the drawn cell alone
    if ".subckt clorail_lvlbuf " in cells:
        return ""
    path = spice.NETLISTS / "clorail_lvlbuf.spice"
    if not path.exists():
        raise spice.SimulationError(f"{path} is missing; run make netlist")
    return path.read_text()

def osc_deck(setting, levels, name):
    vdd = setting.vdd
    (setting.folder / "buffer.spice").write_text(buffer_cell(setting.cells))
    runs = []
    for index, vreg in enumerate(levels):
        runs.append("\n".join([
            f"alter vvreg dc={vreg}",
            f"tran 10p {SETTLE + SPAN:.4g} 0 10p",
            f"wrdata {name}_{index}.txt v(clk_pll) v(vreg)",
        ]))
    # ring1 starts at ground, since the three stages' common DC point need not leave on its own
    return f"""{name}: drawn ring from a vreg source
{setting.includes()}.include {setting.folder / 'buffer.spice'}
vsup vdd_src 0 {vdd}
rsup vdd_src vdd_l 0.5
lsup vdd_l vdd 1n
vvreg vreg_src 0 {levels[0]}
rvreg vreg_src vreg {VREG_OHM}
rgate vdd gate 1k
rb0 band0 0 1k
rb1 band1 0 1k
rb2 band2 0 1k
xosc vdd 0 gate vreg band0 band1 band2 osc oscb clorail_osc
xbuf vdd 0 vreg osc oscb 0 clk_pll clorail_lvlbuf
xload clk_pll nc_load vdd 0 sg13g2_buf_2
cload clk_pll 0 15f
.ic v(xosc.ring1)=0
.option method=trap reltol=1e-4
.control
{chr(10).join(runs)}
.endc
.end
"""


def main():
    began = monotonic()
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", help="run outside signoff at this corner")
    args = parser.parse_args()
    folder = spice.ROOT / "build" / "runs" / f"osc-{args.corner}" if args.corner else None
    setting = spice.Setting(args.corner, folder)
    if setting.corner not in WINDOW:
        raise edges.MeasurementError(f"no vreg window for corner {setting.corner!r}")
    window = WINDOW[setting.corner]

    spice.run(osc_deck(setting, window["vreg"], "osc"), setting.folder, "osc")
    found = []
    for index in range(2):
        time, (clock, _) = edges.read_waves(setting.folder / f"osc_{index}.txt", 2)
        found.append(ring_frequency(time, clock, setting.vdd / 2))
    low, high = found

    print(f"vreg_low = {window['vreg'][0]:.4f}")
    print(f"vreg_high = {window['vreg'][1]:.4f}")
    print(f"range_low_mhz = {low / 1e6:.2f}")
    print(f"range_high_mhz = {high / 1e6:.2f}")
    print(f"ratio_low = {low / window['f_hz'][0]:.3f}")
    print(f"ratio_high = {high / window['f_hz'][1]:.3f}")
    print(f"bench_s = {monotonic() - began:.0f}")
    return 0

if __name__ == "__main__":
    sys.exit(main())

"""Writes the logic bench's plant cases in tests/cases from plant_nominal.toml (python3 -m benches.ctrl_tb.plants)."""
import copy
from pathlib import Path

from clorail.plant import load_params

CASES = Path(__file__).resolve().parents[2] / "tests" / "cases"
NOTE = "# made by benches/ctrl_tb/plants.py from plant_nominal.toml: {}\n"


def scaled(nominal, frequency, gain, vdd, current, r_ohm, c1_f, c2_f):
    """Bands scaled about vc 0.65 V in frequency and in gain relative to frequency, presets and pump with vdd."""
    params = copy.deepcopy(nominal)
    params.vdd = vdd
    params.preset_v = [round(level * vdd / nominal.vdd, 4) for level in nominal.preset_v]
    params.icp_a = [value * current for value in nominal.icp_a]
    params.r_ohm, params.c1_f, params.c2_f = r_ohm, c1_f, c2_f
    middle = nominal.band_vc_v.index(0.65)
    params.band_f_hz = [
        [frequency * (row[middle] + gain * (value - row[middle])) for value in row] for row in nominal.band_f_hz
    ]
    return params


def plants():
    nominal = load_params(CASES / "plant_nominal.toml")
    topout = copy.deepcopy(nominal)
    topout.band_f_hz[1] = [165.6e6, 378.5e6, 560.0e6, 588.0e6, 588.0e6]
    return {
        "plant_slow.toml": (
            scaled(nominal, 0.76, 1.0, 1.14, 0.95, 7150, 88e-12, 1.65e-12),
            "slow-like, bands 0.76 times as fast at 1.14 V, passives 10% up",
        ),
        "plant_fast.toml": (
            scaled(nominal, 1.30, 1.35, 1.26, 1.05, 5850, 72e-12, 1.35e-12),
            "fast-like, bands 1.3 times as fast with 1.35 times the relative gain at 1.26 V, passives 10% down",
        ),
        "plant_miss.toml": (
            scaled(nominal, 0.5, 1.0, 1.2, 1.0, 6500, 80e-12, 1.5e-12),
            "bands at half speed, so no band reaches 600 MHz at the highest preset",
        ),
        "plant_gain.toml": (
            scaled(nominal, 1.0, 2.0, 1.2, 1.0, 6500, 80e-12, 1.5e-12),
            "twice the relative gain, so N = 6 needs a trim more than 15% below code 0",
        ),
        "plant_topout.toml": (topout, "band 1 flat at 588 MHz above 0.75 V, 2% under 600 MHz"),
    }


def main():
    for name, (params, about) in plants().items():
        path = CASES / name
        params.write(path)
        path.write_text(NOTE.format(about) + path.read_text())
        print(f"wrote {path}")


if __name__ == "__main__":
    main()

"""Writes the logic bench's plant cases in tests/cases from plant_nominal.toml (python3 -m benches.ctrl_tb.plants)."""
import copy
from pathlib import Path

from clorail.plant import load_params

CASES = Path(__file__).resolve().parents[2] / "tests" / "cases"
NOTE = "# made by benches/ctrl_tb/plants.py from plant_nominal.toml: {}\n"

# pump current at trim codes 0 to 15, benches/blocks/cp_current.sp on the pump's schematic
PUMP_SLOW_A = [4.985e-06, 5.72e-06, 6.453e-06, 7.184e-06, 7.912e-06, 8.638e-06, 9.361e-06, 1.008e-05,
               1.08e-05, 1.152e-05, 1.223e-05, 1.294e-05, 1.365e-05, 1.435e-05, 1.504e-05, 1.573e-05]
PUMP_FAST_A = [6.904e-06, 7.921e-06, 8.934e-06, 9.944e-06, 1.095e-05, 1.195e-05, 1.296e-05, 1.396e-05,
               1.495e-05, 1.595e-05, 1.694e-05, 1.793e-05, 1.892e-05, 1.991e-05, 2.09e-05, 2.188e-05]


def scaled(nominal, frequency, gain, vdd, pump, r_ohm, c1_f, c2_f):
    """Bands scaled about vc 0.65 V in frequency and in gain relative to frequency, presets with vdd."""
    params = copy.deepcopy(nominal)
    params.vdd = vdd
    params.preset_v = [round(level * vdd / nominal.vdd, 4) for level in nominal.preset_v]
    params.icp_a = list(pump)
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
            scaled(nominal, 0.76, 1.0, 1.14, PUMP_SLOW_A, 7150, 88e-12, 1.65e-12),
            "slow-like, bands 0.76 times as fast at 1.14 V, passives 10% up, the pump at slow",
        ),
        "plant_fast.toml": (
            scaled(nominal, 1.30, 1.20, 1.26, PUMP_FAST_A, 5850, 72e-12, 1.35e-12),
            "fast-like, bands 1.3 times as fast with 1.2 times the relative gain at 1.26 V, passives 10% down, "
            "the pump at fast, so N = 6 clamps at code 0",
        ),
        "plant_miss.toml": (
            scaled(nominal, 0.5, 1.0, 1.2, nominal.icp_a, 6500, 80e-12, 1.5e-12),
            "bands at half speed, so no band reaches 600 MHz at the highest preset",
        ),
        "plant_gain.toml": (
            scaled(nominal, 1.0, 1.8, 1.2, nominal.icp_a, 6500, 80e-12, 1.5e-12),
            "1.8 times the relative gain, so N = 6 needs a trim more than 15% below code 0",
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

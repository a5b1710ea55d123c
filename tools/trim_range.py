"""Pump current that each lock point needs, and the trim code it maps to.

python3 tools/trim_range.py CORNER:TUNING:CP_LOG ...

TUNING is the tuning.txt of a vco run, CP_LOG the log of benches/blocks/cp_current.sp at the same
corner. The loop keeps Icp R Kvco/N at the plan's 17 uA, 6.5 kOhm and 1.4 GHz/V over 12, and
Kvco/N is the ring's relative gain per volt times 50 MHz at the lock point.
"""
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from clorail import edges  # noqa: E402

F_REF = 50e6
RATIOS = range(6, 13)
WINDOW = (0.55, 0.75)
PRODUCT = 17e-6 * 6.5e3 * 1.4e9 / 12
SCALES = (0.69, 1.0, 1.23)


def tuning_rows(path):
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise edges.MeasurementError(f"{path}: {error}") from error
    if table.shape[1] < 3 or not np.all(np.isfinite(table[:, :3])):
        raise edges.MeasurementError(f"{path}: not a tuning table")
    return [{"band": int(row[0]), "vc": float(row[1]), "f_hz": float(row[2])} for row in table]


def band_curves(rows):
    """Quadratic f(vc) of each band, from its tuning points."""
    curves = {}
    for band in sorted({row["band"] for row in rows}):
        points = sorted((row["vc"], row["f_hz"]) for row in rows if row["band"] == band)
        if len(points) < 3:
            raise edges.MeasurementError(f"band {band}: {len(points)} tuning points, 3 needed")
        vcs, freqs = np.array(points).T
        if np.any(np.diff(freqs) <= 0):
            raise edges.MeasurementError(f"band {band}: frequency does not rise with vc")
        curves[band] = np.polyfit(vcs, freqs, 2)
    return curves


def lock_point(curve, target, window=WINDOW):
    """vc where the curve meets target inside the window and the relative gain there, or None."""
    grid = np.linspace(window[0], window[1], 401)
    freqs = np.polyval(curve, grid)
    if not freqs[0] <= target <= freqs[-1]:
        return None
    vc = float(np.interp(target, freqs, grid))
    gain = float(np.polyval(np.polyder(curve), vc) / np.polyval(curve, vc))
    return vc, gain


def needed_currents(rows, r_ohm, scales=SCALES, window=WINDOW):
    """Every (N, band, scale, vc, gain, current) that the logic could calibrate.

    scale is the drawn ring's speed against the schematic's, so the schematic curve is read at
    the target over scale."""
    if r_ohm <= 0:
        raise edges.MeasurementError(f"filter resistor of {r_ohm} ohm")
    found = []
    for band, curve in band_curves(rows).items():
        for ratio in RATIOS:
            for scale in scales:
                point = lock_point(curve, ratio * F_REF / scale, window)
                if point is None:
                    continue
                vc, gain = point
                if gain <= 0:
                    raise edges.MeasurementError(f"band {band}: gain {gain:.3g} at {vc:.3f} V")
                found.append((ratio, band, scale, vc, gain, PRODUCT / (r_ohm * gain * F_REF)))
    missing = [ratio for ratio in RATIOS if not any(entry[0] == ratio and entry[2] == 1.0 for entry in found)]
    if missing:
        raise edges.MeasurementError(f"no band locks N = {missing}")
    return found


def unreached(found, scales=SCALES):
    """(scale, N) pairs that no band reaches, which is the band set's range and not the trim's."""
    return [(scale, ratio) for scale in scales for ratio in RATIOS
            if not any(entry[0] == ratio and entry[2] == scale for entry in found)]


def pump_log(path):
    """Icp at each code and the filter resistor, from a cp_current.sp log."""
    text = Path(path).read_text()
    codes = {int(match.group(1)): float(match.group(2)) * 1e-6
             for match in re.finditer(r"^icp_code(\d+)_ua\s*=\s*([-+0-9.eE]+)", text, re.M)}
    resistor = re.search(r"^r_filter_kohm\s*=\s*([-+0-9.eE]+)", text, re.M)
    if sorted(codes) != list(range(16)) or resistor is None:
        raise edges.MeasurementError(f"{path}: codes {sorted(codes)}, resistor {resistor is not None}")
    return [codes[code] for code in range(16)], float(resistor.group(1)) * 1e3


def code_for(current, code_currents):
    """Nearest code, and the error of its current against what is needed, as a ratio."""
    code_currents = np.asarray(code_currents)
    code = int(np.argmin(np.abs(code_currents - current)))
    return code, float(code_currents[code] / current - 1)


def summary(found, code_currents, scale=None):
    chosen = [entry for entry in found if scale is None or entry[2] == scale]
    least = min(chosen, key=lambda entry: entry[5])
    most = max(chosen, key=lambda entry: entry[5])
    return least, code_for(least[5], code_currents), most, code_for(most[5], code_currents)


def main(arguments):
    if not arguments:
        print(__doc__.strip().splitlines()[2], file=sys.stderr)
        return 2
    for argument in arguments:
        corner, tuning, log = argument.split(":")
        code_currents, r_ohm = pump_log(log)
        found = needed_currents(tuning_rows(tuning), r_ohm)
        print(f"{corner}: R {r_ohm / 1e3:.3f} kOhm, code 0 {code_currents[0] * 1e6:.2f} uA, "
              f"code 15 {code_currents[15] * 1e6:.2f} uA")
        for scale in (1.0, None):
            least, (low_code, low_error), most, (high_code, high_error) = summary(found, code_currents, scale)
            label = "schematic" if scale else "drawn 0.69 to 1.23"
            print(f"  {label}: least {least[5] * 1e6:.2f} uA (N {least[0]}, band {least[1]}, "
                  f"vc {least[3]:.3f}, g {least[4]:.2f}/V) code {low_code} {100 * low_error:+.1f}%; "
                  f"greatest {most[5] * 1e6:.2f} uA (N {most[0]}, band {most[1]}, vc {most[3]:.3f}, "
                  f"g {most[4]:.2f}/V) code {high_code} {100 * high_error:+.1f}%")
        for scale, ratio in unreached(found):
            print(f"  drawn at {scale} times: no band reaches N {ratio}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

"""Phase-domain model of the loop.

f = f0(b) + Kvco(b) (vc - vc0) + Kpsr(s) (VDD - VDD0)
G(s) = (Icp/2pi) Z(s) Hreg(s) 2pi Kvco / (s N) exp(-s Tref/2)
Z(s) = (1 + s R C1) / (s (C1 + C2) (1 + s R C1 C2 / (C1 + C2)))
"""
from dataclasses import dataclass

import numpy as np
from scipy import optimize


class ModelError(ValueError):
    pass


def _finite(values, name):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ModelError(f"{name}: not numeric") from None
    if array.size == 0 or not np.all(np.isfinite(array)):
        raise ModelError(f"{name}: empty, NaN or inf")
    return array


def regulator(f, poles):
    s = 2j * np.pi * np.asarray(f, dtype=float)
    response = np.ones_like(s)
    for pole in poles:
        response = response / (1 + s / (2 * np.pi * pole))
    return response


def filter_impedance(f, r, c1, c2):
    s = 2j * np.pi * np.asarray(f, dtype=float)
    series = c1 * c2 / (c1 + c2)
    return (1 + s * r * c1) / (s * (c1 + c2) * (1 + s * r * series))


@dataclass
class Loop:
    icp: float = 17e-6
    r: float = 6.5e3
    c1: float = 80e-12
    c2: float = 1.5e-12
    kvco: float = 1.4e9
    n: int = 12
    f_ref: float = 50e6
    reg_poles: tuple = (50e6,)

    def open_loop(self, f):
        s = 2j * np.pi * np.asarray(f, dtype=float)
        z = filter_impedance(f, self.r, self.c1, self.c2)
        delay = np.exp(-s / (2 * self.f_ref))
        return (self.icp / (2 * np.pi) * z * regulator(f, self.reg_poles)
                * 2 * np.pi * self.kvco / (s * self.n) * delay)

    def closed_loop(self, f):
        gain = self.open_loop(f)
        return gain / (1 + gain)

    def error(self, f):
        return 1 / (1 + self.open_loop(f))

    def figures(self, f=None):
        """-3 dB bandwidth and peaking of G/(1+G), phase margin and crossover."""
        f = np.logspace(4, 9, 20001) if f is None else np.asarray(f, dtype=float)
        gain = self.open_loop(f)
        closed_db = 20 * np.log10(np.abs(gain / (1 + gain)))
        above = np.flatnonzero(closed_db >= -3)
        if above.size == 0 or above[-1] == f.size - 1:
            raise ModelError("closed loop has no -3 dB point inside the frequency grid")
        crossing = np.flatnonzero(np.abs(gain) >= 1)
        if crossing.size == 0:
            raise ModelError("open-loop gain never reaches 1")

        # -3 dB point between grid samples
        k = above[-1]
        edge = np.interp(-3, [closed_db[k + 1], closed_db[k]], [np.log10(f[k + 1]), np.log10(f[k])])
        return {
            "bw_mhz": 10**edge / 1e6,
            "peaking_db": float(max(closed_db.max(), 0.0)),
            "margin_deg": float(180 + np.degrees(np.angle(gain[crossing[-1]]))),
            "crossover_mhz": f[crossing[-1]] / 1e6,
        }


class Tuning:
    """Frequency of each band against vc, interpolated and extrapolated linearly."""

    def __init__(self, vc_points, rows):
        self.vc = _finite(vc_points, "vc points")
        self.rows = _finite(rows, "band rows")
        if self.vc.size < 2 or np.any(np.diff(self.vc) <= 0):
            raise ModelError("vc points must rise, at least two")
        if self.rows.ndim != 2 or self.rows.shape[1] != self.vc.size:
            raise ModelError(f"band rows of shape {self.rows.shape} against {self.vc.size} vc points")
        if np.any(np.diff(self.rows, axis=1) <= 0):
            raise ModelError("a band's frequency does not rise with vc")

    def _segment(self, vc):
        return int(np.clip(np.searchsorted(self.vc, vc) - 1, 0, self.vc.size - 2))

    def gain(self, band, vc):
        k = self._segment(vc)
        row = self.rows[band]
        return (row[k + 1] - row[k]) / (self.vc[k + 1] - self.vc[k])

    def frequency(self, band, vc):
        k = self._segment(vc)
        return self.rows[band][k] + self.gain(band, vc) * (vc - self.vc[k])

    def control(self, band, f):
        """vc at which band runs at f."""
        row = self.rows[band]
        k = int(np.clip(np.searchsorted(row, f) - 1, 0, row.size - 2))
        slope = (row[k + 1] - row[k]) / (self.vc[k + 1] - self.vc[k])
        return self.vc[k] + (f - row[k]) / slope


def fit_poles(f, response, count=2):
    """Real poles whose product matches a measured response, normalised to its first point."""
    f = _finite(f, "frequency")
    response = np.asarray(response, dtype=complex)
    if response.shape != f.shape or not np.all(np.isfinite(response)) or np.any(response == 0):
        raise ModelError("response: missing, NaN or zero points")
    target = response / response[0]

    def residual(log_poles):
        model = regulator(f, 10**log_poles)
        ratio = np.log(model / target)
        return np.concatenate([ratio.real, ratio.imag])

    start = np.log10(f[-1]) - np.arange(count) * 0.5
    fit = optimize.least_squares(residual, start, bounds=(np.log10(f[0]), 11))
    return sorted(float(pole) for pole in 10**fit.x)


def fit_filter(f, impedance):
    """R, C1 and C2 of the second-order filter from its impedance at vc."""
    f = _finite(f, "frequency")
    impedance = np.asarray(impedance, dtype=complex)
    if impedance.shape != f.shape or not np.all(np.isfinite(impedance)) or f.size < 3:
        raise ModelError("impedance: missing or NaN points")

    # start from the three asymptotes: C1 + C2 at the bottom, R in the middle, C2 at the top
    total = -1 / (2 * np.pi * f[0] * impedance[0].imag)
    c2 = -1 / (2 * np.pi * f[-1] * impedance[-1].imag)
    r = float(np.max(impedance.real))
    if total <= 0 or c2 <= 0 or r <= 0:
        raise ModelError("impedance is not capacitive at its ends")
    start = np.log([r, max(total - c2, 1e-15), c2])

    def residual(log_values):
        ratio = np.log(filter_impedance(f, *np.exp(log_values)) / impedance)
        return np.concatenate([ratio.real, ratio.imag])

    fit = optimize.least_squares(residual, start)
    r, c1, c2 = np.exp(fit.x)
    if np.max(np.abs(residual(fit.x))) > 0.05:
        raise ModelError("impedance does not follow R, C1 and C2 within 5%")
    return float(r), float(c1), float(c2)


def tone_jitter(loop, kpsr, tones, amplitude, f_out):
    """Peak-to-peak time jitter of clk_pll for a supply tone of each frequency, through 1/(1+G)."""
    tones = _finite(tones, "tones")
    kpsr = np.asarray(kpsr, dtype=complex)
    if kpsr.shape != tones.shape:
        raise ModelError("Kpsr and tones differ in length")

    # frequency deviation integrates into phase: theta = 2pi df / s, in radians
    phase = np.abs(kpsr) * amplitude / tones * np.abs(loop.error(tones))
    return 2 * phase / (2 * np.pi * f_out)


def step_error(model_times, model_errors, times, errors):
    """Largest difference of two phase-error traces, as a share of the first transistor error.

    Each reference edge of the transistor trace is paired with the model's nearest edge."""
    model_times = _finite(model_times, "model times")
    model_errors = _finite(model_errors, "model errors")
    times = _finite(times, "transistor times")
    errors = _finite(errors, "transistor errors")
    if model_times.size != model_errors.size or times.size != errors.size:
        raise ModelError("times and errors differ in length")
    if errors[0] == 0:
        raise ModelError("the first transistor error is zero, no step to compare")
    period = np.median(np.diff(times)) if times.size > 1 else np.inf
    index = np.clip(np.searchsorted(model_times, times), 0, model_times.size - 1)
    before = np.maximum(index - 1, 0)
    nearest = np.where(np.abs(model_times[before] - times) <= np.abs(model_times[index] - times),
                       before, index)
    paired = np.abs(model_times[nearest] - times) <= 0.25 * period
    if np.count_nonzero(paired) < 0.9 * times.size:
        raise ModelError("model and transistor reference edges do not line up")
    difference = np.abs(model_errors[nearest[paired]] - errors[paired])
    return float(100 * difference.max() / abs(errors[0]))


def _toml_value(value):
    if isinstance(value, (list, tuple, np.ndarray)):
        return "[" + ", ".join(_toml_value(item) for item in value) + "]"
    if isinstance(value, (bool, np.bool_)):
        return "true" if value else "false"
    if isinstance(value, (int, np.integer)):
        return str(int(value))
    return repr(float(value))


def write_params(path, table, note=""):
    """Plant parameter file: top-level numbers first, then one table for each group."""
    lines = [f"# {line}" for line in note.splitlines()]
    groups = []
    for key, value in table.items():
        if isinstance(value, dict):
            groups.append((key, value))
        else:
            lines.append(f"{key} = {_toml_value(value)}")
    for name, group in groups:
        lines += ["", f"[{name}]"] + [f"{key} = {_toml_value(value)}" for key, value in group.items()]
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")

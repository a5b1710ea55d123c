import warnings

import numpy as np

from clorail import spice


class MeasurementError(ValueError):
    pass


def _vector(values, name):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"{name}: not numeric ({error})") from None
    if array.ndim != 1:
        raise MeasurementError(f"{name}: expected a 1-D array, got shape {array.shape}")
    if not np.all(np.isfinite(array)):
        raise MeasurementError(f"{name}: contains NaN or inf")
    return array


def _increasing(values, name, minimum):
    array = _vector(values, name)
    if array.size < minimum:
        raise MeasurementError(f"{name}: {array.size} values, at least {minimum} needed")
    if np.any(np.diff(array) <= 0):
        raise MeasurementError(f"{name}: not strictly increasing")
    return array


def _waveform(time, wave, name="wave"):
    time = _increasing(time, "time", 2)
    wave = _vector(wave, name)
    if wave.size != time.size:
        raise MeasurementError(f"{name}: {wave.size} samples against {time.size} time points")
    return time, wave


def _number(value, name, positive=False):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasurementError(f"{name}: not a number ({value!r})") from None
    if not np.isfinite(number) or (positive and number <= 0):
        raise MeasurementError(f"{name}: {number} is not {'a positive' if positive else 'a finite'} number")
    return number


def _fit(columns, values, what):
    matrix = np.column_stack(columns)
    coefficients, _, rank, _ = np.linalg.lstsq(matrix, values, rcond=None)
    if rank < matrix.shape[1]:
        raise MeasurementError(f"{what}: singular fit")
    return coefficients


def _tone_fit(time, values, omega, window, powers, what, others=()):
    # the 2nd and 3rd harmonics, and the other tones of a run that carries several, are fitted and
    # dropped, because the drift term would otherwise pass part of them into the fundamental
    center, half = window
    drift = (time - center) / half
    columns = [drift**power for power in range(powers + 1)]
    for harmonic in (1, 2, 3):
        columns += [np.cos(harmonic * omega * time), np.sin(harmonic * omega * time)]
    for other in others:
        columns += [np.cos(other * time), np.sin(other * time)]
    coefficients = _fit(columns, values, what)
    cosine, sine = coefficients[powers + 1:powers + 3]
    return coefficients[0], np.hypot(cosine, sine), np.arctan2(cosine, sine)


def read_waves(path, columns):
    """Time and vectors of a wrdata file, refusing a missing, short or garbled file."""
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("error", UserWarning)
            time, waves = spice.read_wrdata(path, columns)
    except (OSError, ValueError, UserWarning, spice.SimulationError) as error:
        raise MeasurementError(f"{path}: {error}") from None
    _increasing(time, f"{path}: time", 2)
    for index, wave in enumerate(waves):
        _waveform(time, wave, f"{path}: vector {index}")
    return time, waves


def crossings(time, wave, level, rising=True):
    time, wave = _waveform(time, wave)
    level = _number(level, "level")

    # a sample exactly at the level counts as high, so every crossing is found once
    high = wave >= level
    if rising:
        index = np.flatnonzero(~high[:-1] & high[1:])
    else:
        index = np.flatnonzero(high[:-1] & ~high[1:])

    before, after = wave[index], wave[index + 1]
    step = time[index + 1] - time[index]
    return time[index] + (level - before) / (after - before) * step


def periods(edges):
    edges = _increasing(edges, "edges", 2)
    return 0.5 * (edges[1:] + edges[:-1]), np.diff(edges)


def mean_frequency(edges):
    edges = _increasing(edges, "edges", 2)
    return (edges.size - 1) / (edges[-1] - edges[0])


def excess_phase(edges, f0=None):
    """Phase in cycles of each edge against an ideal clock, positive when early."""
    edges = _increasing(edges, "edges", 3)
    count = np.arange(edges.size, dtype=float)
    elapsed = edges - edges[0]

    if f0 is not None:
        f0 = _number(f0, "f0", positive=True)
        return edges, count - f0 * elapsed

    span = elapsed[-1]
    offset, slope = _fit([np.ones_like(elapsed), elapsed / span], count, "edge count against time")
    return edges, count - offset - slope * elapsed / span


def tone_response(edges, tone_hz, supply_time=None, supply_wave=None, supply_amplitude_v=None, others_hz=()):
    """Pushing and phase of a ring's edges under a supply tone at tone_hz.

    others_hz are the other tones of the same run, fitted beside it and dropped."""
    edges = _increasing(edges, "edges", 3)
    tone_hz = _number(tone_hz, "tone_hz", positive=True)
    omega = 2 * np.pi * tone_hz
    others = [2 * np.pi * _number(other, "others_hz", positive=True) for other in others_hz]
    if any(abs(other - harmonic * omega) < 1e-9 * omega for other in others for harmonic in (1, 2, 3)):
        raise MeasurementError("another tone of the run falls on the tone or its 2nd or 3rd harmonic")

    # window of whole tone periods
    cycles = int(np.floor((edges[-1] - edges[0]) * tone_hz))
    if cycles < 2:
        raise MeasurementError(f"edges span {cycles} whole tone periods, at least 2 needed")
    start = edges[0]
    stop = start + cycles / tone_hz
    edges = edges[edges <= stop]
    if edges.size - 1 < 20 * cycles:
        raise MeasurementError(
            f"{(edges.size - 1) / cycles:.1f} edges a tone period, at least 20 needed")
    window = (0.5 * (start + stop), 0.5 * (stop - start))

    # instantaneous frequency
    mids, spans = periods(edges)
    f0_hz, deviation_hz, frequency_angle = _tone_fit(
        mids, 1 / spans, omega, window, 1, "frequency against time", others)

    # 1/period is the mean frequency over the period, which shrinks the tone by sinc(tone/f0)
    deviation_hz /= np.sinc(tone_hz / f0_hz)

    # excess phase, fitted on the edges themselves
    count = np.arange(edges.size, dtype=float)
    _, phase_cycles, _ = _tone_fit(edges, count, omega, window, 2, "edge count against time", others)

    # supply tone
    if supply_wave is not None:
        time, wave = _waveform(supply_time, supply_wave, "supply_wave")
        if time[0] > start or time[-1] < stop:
            raise MeasurementError("supply waveform does not cover the edges' window")
        inside = (time >= start) & (time <= stop)
        if np.count_nonzero(inside) < 10 * cycles:
            raise MeasurementError("supply waveform has fewer than 10 samples a tone period")
        _, supply_amplitude_v, supply_angle = _tone_fit(
            time[inside], wave[inside], omega, window, 1, "supply against time", others)
        if supply_amplitude_v <= 1e-9 * np.max(np.abs(wave)):
            raise MeasurementError("supply waveform carries no tone at tone_hz")
    elif supply_amplitude_v is not None:
        supply_amplitude_v = _number(supply_amplitude_v, "supply_amplitude_v", positive=True)
        supply_angle = 0.0
    else:
        raise MeasurementError("tone_response needs supply_wave or supply_amplitude_v")

    angle = np.degrees(frequency_angle - supply_angle)
    phase_deg = 180.0 - (180.0 - angle) % 360.0
    pushing = deviation_hz / supply_amplitude_v
    return {
        "f0_hz": float(f0_hz),
        "deviation_hz": float(deviation_hz),
        "phase_deg": float(phase_deg),
        "pushing_hz_per_v": float(pushing),
        "pushing_signed_hz_per_v": float(pushing * np.cos(np.radians(phase_deg))),
        "phase_cycles_per_v": float(phase_cycles / supply_amplitude_v),
        "supply_amplitude_v": float(supply_amplitude_v),
    }


def dc_pushing(f_low, f_high, v_low, v_high):
    f_low, f_high = _number(f_low, "f_low"), _number(f_high, "f_high")
    v_low, v_high = _number(v_low, "v_low"), _number(v_high, "v_high")
    if v_high == v_low:
        raise MeasurementError(f"equal supply voltages ({v_low} V)")
    return (f_high - f_low) / (v_high - v_low)


def phase_errors(ref_edges, fb_edges):
    """Reference edge times and fb minus ref at each, positive when fb is late."""
    ref = _increasing(ref_edges, "ref_edges", 1)
    fb = _increasing(fb_edges, "fb_edges", 1)
    if ref.size >= 2:
        period = np.median(np.diff(ref))
    elif fb.size >= 2:
        period = np.median(np.diff(fb))
    else:
        raise MeasurementError("one edge in each train, no period to pair them by")

    # nearest fb edge to every ref edge
    after = np.minimum(np.searchsorted(fb, ref), fb.size - 1)
    before = np.maximum(after - 1, 0)
    nearest = np.where(np.abs(fb[before] - ref) <= np.abs(fb[after] - ref), before, after)
    error = fb[nearest] - ref

    # an fb edge claimed twice stays with the closer ref edge
    near = np.flatnonzero(np.abs(error) <= 0.5 * period)
    if near.size == 0:
        raise MeasurementError("no fb edge lies within half a reference period of a ref edge")
    closest_first = near[np.argsort(np.abs(error[near]), kind="stable")]
    _, first = np.unique(nearest[closest_first], return_index=True)
    chosen = np.sort(closest_first[first])
    return ref[chosen], error[chosen]


def duty_cycle(time, wave, level):
    """High and low fractions of every cycle from one rising edge to the next."""
    rises = crossings(time, wave, level, rising=True)
    falls = crossings(time, wave, level, rising=False)
    if rises.size < 2:
        raise MeasurementError(f"{rises.size} rising edges, at least 2 needed")

    # crossings alternate, so one fall lies inside every rise-to-rise cycle
    first = np.searchsorted(falls, rises[0])
    falls = falls[first:first + rises.size - 1]

    cycle = np.diff(rises)
    high = (falls - rises[:-1]) / cycle
    return high, 1.0 - high

from pathlib import Path

import numpy as np
import pytest

from clorail import edges
from clorail.edges import MeasurementError

CASES = Path(__file__).parent / "cases"
FEMTOSECOND = 1e-15


def fm_edges(f0, deviation, tone, angle, count, drift=0.0, second=0.0):
    """Edge k where the phase of f0 + drift t + deviation sin(x) + second sin(2 x) reaches k,
    with x = 2 pi tone t + angle."""
    omega = 2 * np.pi * tone
    k = np.arange(count, dtype=float)

    def phase(t):
        x = omega * t + angle
        return (f0 * t + 0.5 * drift * t**2 - deviation / omega * (np.cos(x) - np.cos(angle))
                - second / (2 * omega) * (np.cos(2 * x) - np.cos(2 * angle)))

    def frequency(t):
        x = omega * t + angle
        return f0 + drift * t + deviation * np.sin(x) + second * np.sin(2 * x)

    t = k / f0
    for _ in range(10):
        t -= (phase(t) - k) / frequency(t)
    return t


def trapezoid(time, period, duty, delay, ramp, low=0.0, high=1.2):
    """Crossing the middle level at delay + ramp/2 (rising) and delay + ramp/2 + duty period (falling)."""
    x = ((time - delay) / period) % 1.0
    r = ramp / period
    level = np.select(
        [x < r, x < duty, x < duty + r],
        [x / r, np.ones_like(x), 1 - (x - duty) / r],
        np.zeros_like(x))
    return low + (high - low) * level


def write_ring_wrdata(path):
    """tests/cases/wrdata_ring.txt: v(out) and v(outb) of a 400 MHz ring, 40 % high, in wrdata format."""
    time = np.arange(640) * 62.5e-12
    out = trapezoid(time, 2.5e-9, 0.4, 0.3e-9, 0.25e-9)
    outb = 1.2 - out
    rows = np.column_stack([time, out, time, outb])
    np.savetxt(path, rows, fmt=" %.8e", delimiter=" ")


# crossings

def test_crossings_sine_rising_and_falling():
    f = 123e6
    time = np.arange(0, 10 / f, 1 / (50.3 * f))
    wave = np.sin(2 * np.pi * f * time)

    rises = edges.crossings(time, wave, 0.5, rising=True)
    falls = edges.crossings(time, wave, 0.5, rising=False)

    np.testing.assert_allclose(rises * f, np.arange(10) + 1 / 12, rtol=0, atol=1e-3)
    np.testing.assert_allclose(falls * f, np.arange(10) + 5 / 12, rtol=0, atol=1e-3)


def test_crossings_trapezoid_exact():
    period = 2e-9
    time = np.arange(0, 8 * period, period / 64)
    wave = trapezoid(time, period, 0.5, 0.37e-9, 0.2e-9)

    rises = edges.crossings(time, wave, 0.6)
    falls = edges.crossings(time, wave, 0.6, rising=False)

    np.testing.assert_allclose(rises, 0.47e-9 + period * np.arange(8), rtol=0, atol=FEMTOSECOND)
    np.testing.assert_allclose(falls, 1.47e-9 + period * np.arange(8), rtol=0, atol=FEMTOSECOND)


def test_crossings_sample_on_level_counted_once():
    time = np.arange(9.0)
    wave = np.array([0, 0.5, 1, 1, 0.5, 0, 0.5, 0.5, 1])

    assert list(edges.crossings(time, wave, 0.5)) == [1.0, 6.0]
    assert list(edges.crossings(time, wave, 0.5, rising=False)) == [4.0]


# periods, frequency, excess phase

def test_periods_and_mean_frequency():
    train = 1e-9 + np.arange(11) / 250e6

    mids, spans = edges.periods(train)

    np.testing.assert_allclose(spans, np.full(10, 4e-9), rtol=0, atol=FEMTOSECOND)
    np.testing.assert_allclose(mids, train[:-1] + 2e-9, rtol=0, atol=FEMTOSECOND)
    assert edges.mean_frequency(train) == pytest.approx(250e6, rel=1e-12)


def test_excess_phase_late_step_is_negative():
    f0 = 500e6
    train = np.arange(40) / f0
    train[20:] += 0.1 / f0

    _, phase = edges.excess_phase(train, f0=f0)

    np.testing.assert_allclose(phase, np.where(np.arange(40) < 20, 0.0, -0.1), rtol=0, atol=1e-9)


def test_excess_phase_fit_keeps_pattern_and_drops_offset():
    f0 = 500e6
    k = np.arange(40)
    pattern = np.where((k >= 10) & (k < 30), 0.01, -0.01)
    train = 1e-9 + (k - pattern) / f0

    _, against_f0 = edges.excess_phase(train, f0=f0)
    _, detrended = edges.excess_phase(train)

    np.testing.assert_allclose(against_f0, pattern - pattern[0], rtol=0, atol=1e-9)
    np.testing.assert_allclose(detrended, pattern, rtol=0, atol=1e-4)


def test_excess_phase_fast_clock_leads_and_fit_detrends():
    f0 = 500e6
    train = np.arange(100) / (1.001 * f0)

    _, against_f0 = edges.excess_phase(train, f0=f0)
    _, detrended = edges.excess_phase(train)

    assert against_f0[-1] == pytest.approx(99 * (1 - 1 / 1.001), rel=1e-6)
    assert np.max(np.abs(detrended)) < 1e-9


# tone response

FM_CASES = [
    # deviation, tone, supply amplitude, phase of frequency against supply, sampled supply, drift
    (3e6, 1e6, 0.010, 0.0, True, 0.0),
    (-1.2e6, 4e6, 0.020, 0.0, False, 0.0),
    (2e6, 4e6, 0.005, -45.0, True, 2e12),
]


@pytest.mark.parametrize("deviation, tone, amplitude, lag_deg, sampled, drift", FM_CASES)
def test_tone_response_known_fm(deviation, tone, amplitude, lag_deg, sampled, drift):
    f0 = 600e6
    supply_angle = 0.7 if sampled else 0.0
    count = int(2.6 * f0 / tone)
    train = fm_edges(f0, deviation, tone, supply_angle + np.radians(lag_deg), count, drift)

    if sampled:
        time = np.linspace(0, train[-1], 2000)
        vdd = 1.2 + amplitude * np.sin(2 * np.pi * tone * time + supply_angle)
        result = edges.tone_response(train, tone, supply_time=time, supply_wave=vdd)
    else:
        result = edges.tone_response(train, tone, supply_amplitude_v=amplitude)

    expected_phase = lag_deg if deviation > 0 else lag_deg + 180.0
    pushing = abs(deviation) / amplitude
    center = np.floor(train[-1] * tone) / (2 * tone)
    assert result["f0_hz"] == pytest.approx(f0 + drift * center, rel=1e-6)
    assert result["deviation_hz"] == pytest.approx(abs(deviation), rel=0.01)
    assert abs((result["phase_deg"] - expected_phase + 180) % 360 - 180) < 1.0
    assert result["pushing_hz_per_v"] == pytest.approx(pushing, rel=0.01)
    assert result["pushing_signed_hz_per_v"] == pytest.approx(
        np.sign(deviation) * pushing * np.cos(np.radians(lag_deg)), rel=0.01)
    assert result["phase_cycles_per_v"] == pytest.approx(pushing / (2 * np.pi * tone), rel=0.01)
    assert result["supply_amplitude_v"] == pytest.approx(amplitude, rel=0.01)


def test_tone_response_near_twenty_edges_a_period():
    # uncorrected, the period average would read the deviation 0.3 % low here
    train = fm_edges(600e6, 3e6, 25e6, 0.0, 62)

    result = edges.tone_response(train, 25e6, supply_amplitude_v=0.01)

    assert result["deviation_hz"] == pytest.approx(3e6, rel=1e-3)
    assert result["phase_cycles_per_v"] == pytest.approx(300e6 / (2 * np.pi * 25e6), rel=1e-3)


def test_tone_response_ignores_second_harmonic():
    train = fm_edges(600e6, 3e6, 4e6, 0.3, 390, drift=1e12, second=-1e6)

    result = edges.tone_response(train, 4e6, supply_amplitude_v=0.01)

    assert result["deviation_hz"] == pytest.approx(3e6, rel=1e-3)
    assert abs(result["phase_deg"] - np.degrees(0.3)) < 0.1
    assert result["phase_cycles_per_v"] == pytest.approx(300e6 / (2 * np.pi * 4e6), rel=1e-3)


def two_tone_edges(f0, tones, count):
    """Edge k where f0 t plus the phase of each (deviation, tone, angle) frequency term reaches k."""
    k = np.arange(count, dtype=float)

    def phase(t):
        return f0 * t - sum(dev / (2 * np.pi * tone) * (np.cos(2 * np.pi * tone * t + angle) - np.cos(angle))
                            for dev, tone, angle in tones)

    def frequency(t):
        return f0 + sum(dev * np.sin(2 * np.pi * tone * t + angle) for dev, tone, angle in tones)

    t = k / f0
    for _ in range(10):
        t -= (phase(t) - k) / frequency(t)
    return t


def test_tone_response_separates_two_tones_of_one_run():
    f0, amplitude = 600e6, 0.01
    tones = [(1.5e6, 3e6, 0.4), (2.5e6, 4e6, -0.9)]
    train = two_tone_edges(f0, tones, int(1.004e-6 * f0))
    time = np.linspace(0, train[-1], 4000)
    vdd = 1.2 + amplitude * (np.sin(2 * np.pi * 3e6 * time) + np.sin(2 * np.pi * 4e6 * time))

    for (deviation, tone, angle), other in zip(tones, (4e6, 3e6)):
        result = edges.tone_response(train, tone, time, vdd, others_hz=[other])
        assert result["pushing_hz_per_v"] == pytest.approx(deviation / amplitude, rel=0.01)
        assert abs(result["phase_deg"] - np.degrees(angle)) < 1.0
        assert result["supply_amplitude_v"] == pytest.approx(amplitude, rel=0.01)
        assert result["phase_cycles_per_v"] == pytest.approx(deviation / amplitude / (2 * np.pi * tone), rel=0.01)


def test_tone_response_refuses_another_tone_on_a_harmonic():
    train = fm_edges(600e6, 1e6, 2e6, 0.0, 1300)
    with pytest.raises(MeasurementError, match="harmonic"):
        edges.tone_response(train, 2e6, supply_amplitude_v=0.01, others_hz=[4e6])


def test_tone_response_refuses_short_or_sparse_trains():
    f0 = 600e6
    train = fm_edges(f0, 1e6, 4e6, 0.0, int(1.9 * f0 / 4e6))
    with pytest.raises(MeasurementError, match="tone periods"):
        edges.tone_response(train, 4e6, supply_amplitude_v=0.01)

    train = fm_edges(f0, 1e6, 40e6, 0.0, 200)
    with pytest.raises(MeasurementError, match="edges a tone period"):
        edges.tone_response(train, 40e6, supply_amplitude_v=0.01)


def test_tone_response_refuses_missing_or_flat_supply():
    train = fm_edges(600e6, 1e6, 4e6, 0.0, 500)
    time = np.linspace(0, train[-1], 1000)

    with pytest.raises(MeasurementError):
        edges.tone_response(train, 4e6)
    with pytest.raises(MeasurementError, match="no tone"):
        edges.tone_response(train, 4e6, supply_time=time, supply_wave=np.full_like(time, 1.2))
    with pytest.raises(MeasurementError, match="cover"):
        edges.tone_response(train, 4e6, supply_time=time[:500], supply_wave=np.full(500, 1.2))
    with pytest.raises(MeasurementError):
        edges.tone_response(train, 4e6, supply_amplitude_v=0.0)


# dc pushing

def test_dc_pushing_sign_and_order():
    assert edges.dc_pushing(600e6, 590e6, 1.14, 1.26) == pytest.approx(-10e6 / 0.12)
    assert edges.dc_pushing(590e6, 600e6, 1.26, 1.14) == pytest.approx(-10e6 / 0.12)
    assert edges.dc_pushing(590e6, 614e6, 1.14, 1.26) == pytest.approx(200e6)
    with pytest.raises(MeasurementError):
        edges.dc_pushing(590e6, 600e6, 1.2, 1.2)


# phase errors

@pytest.mark.parametrize("offset", [1.5e-9, -0.4e-9])
def test_phase_errors_known_offset(offset):
    ref = 10e-9 + np.arange(20) * 20e-9
    fb = ref[1:] + offset

    times, errors = edges.phase_errors(ref, fb)

    np.testing.assert_allclose(times, ref[1:], rtol=0, atol=FEMTOSECOND)
    np.testing.assert_allclose(errors, np.full(19, offset), rtol=0, atol=FEMTOSECOND)


def test_phase_errors_pairs_each_edge_once():
    double_rate = np.sort(np.concatenate([np.arange(10) * 20e-9 + 1e-9, np.arange(10) * 20e-9 + 11e-9]))
    times, errors = edges.phase_errors(np.arange(10) * 20e-9, double_rate)
    np.testing.assert_allclose(errors, np.full(10, 1e-9), rtol=0, atol=FEMTOSECOND)

    times, errors = edges.phase_errors(np.array([0, 20, 25, 45]) * 1e-9, np.array([22e-9]))
    np.testing.assert_allclose(times, [20e-9], rtol=0, atol=FEMTOSECOND)
    np.testing.assert_allclose(errors, [2e-9], rtol=0, atol=FEMTOSECOND)


def test_phase_errors_refuses_unpairable_trains():
    ref = np.arange(10) * 20e-9
    with pytest.raises(MeasurementError):
        edges.phase_errors(ref, [])
    with pytest.raises(MeasurementError):
        edges.phase_errors([], ref)
    with pytest.raises(MeasurementError, match="half a reference period"):
        edges.phase_errors(ref, ref[-1] + 15e-9 + np.arange(5) * 20e-9)


# duty cycle

@pytest.mark.parametrize("duty", [0.4, 0.6])
@pytest.mark.parametrize("delay", [-0.2, 0.3])
def test_duty_cycle(duty, delay):
    period = 2e-9
    time = np.arange(0, 6 * period, period / 50)
    wave = trapezoid(time, period, duty, delay * period, 0.1e-9)

    high, low = edges.duty_cycle(time, wave, 0.6)

    assert high.size >= 4
    np.testing.assert_allclose(high, np.full(high.size, duty), rtol=0, atol=1e-9)
    np.testing.assert_allclose(low, np.full(high.size, 1 - duty), rtol=0, atol=1e-9)


# files and bad input

def test_ring_case_file_matches_generator(tmp_path):
    write_ring_wrdata(tmp_path / "ring.txt")
    fresh = np.loadtxt(tmp_path / "ring.txt")
    committed = np.loadtxt(CASES / "wrdata_ring.txt")
    np.testing.assert_allclose(committed, fresh, rtol=1e-7, atol=FEMTOSECOND)


def test_ring_case_file_measures():
    time, (out, outb) = edges.read_waves(CASES / "wrdata_ring.txt", 2)

    assert edges.mean_frequency(edges.crossings(time, out, 0.6)) == pytest.approx(400e6, rel=1e-6)
    np.testing.assert_allclose(edges.duty_cycle(time, out, 0.6)[0], np.full(15, 0.4), rtol=0, atol=1e-6)
    np.testing.assert_allclose(edges.duty_cycle(time, outb, 0.6)[0], np.full(15, 0.6), rtol=0, atol=1e-6)


@pytest.mark.parametrize("name", [
    "wrdata_garbled.txt", "wrdata_nan.txt", "wrdata_backwards.txt", "wrdata_empty.txt", "wrdata_missing.txt",
])
def test_bad_wrdata_files_raise(name):
    with pytest.raises(MeasurementError):
        edges.read_waves(CASES / name, 2)


BAD_WAVES = {
    "empty": ([], []),
    "none": (None, None),
    "one sample": ([0.0], [1.0]),
    "nan": ([0.0, 1.0, 2.0], [0.0, np.nan, 1.0]),
    "time backwards": ([0.0, 2.0, 1.0], [0.0, 1.0, 0.0]),
    "time repeated": ([0.0, 1.0, 1.0], [0.0, 1.0, 0.0]),
    "length mismatch": ([0.0, 1.0, 2.0], [0.0, 1.0]),
}


@pytest.mark.parametrize("case", BAD_WAVES)
def test_bad_waves_raise(case):
    time, wave = BAD_WAVES[case]
    with pytest.raises(MeasurementError):
        edges.crossings(time, wave, 0.5)
    with pytest.raises(MeasurementError):
        edges.duty_cycle(time, wave, 0.5)


def test_too_few_edges_raise():
    with pytest.raises(MeasurementError):
        edges.periods([1e-9])
    with pytest.raises(MeasurementError):
        edges.mean_frequency([1e-9])
    with pytest.raises(MeasurementError):
        edges.excess_phase([1e-9, 2e-9])
    with pytest.raises(MeasurementError):
        edges.mean_frequency([1e-9, np.inf])
    with pytest.raises(MeasurementError):
        edges.duty_cycle(np.arange(4.0), [0.0, 1.0, 1.0, 0.0], 0.5)

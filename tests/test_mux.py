from pathlib import Path

import numpy as np
import pytest

from benches import mux
from clorail import edges

CASES = Path(__file__).parent / "cases"
VDD = 1.2
SLEW = 40e-12
STEP = 5e-12
PLL_PERIOD = 1 / 600e6


def wave(time, rises, falls, start_high=False):
    """Trapezoid clock through the given crossing times at half swing."""
    points_t, points_v = [0.0], [VDD if start_high else 0.0]
    for crossing, high in sorted([(t, True) for t in rises] + [(t, False) for t in falls]):
        points_t += [crossing - SLEW / 2, crossing + SLEW / 2]
        points_v += [0.0, VDD] if high else [VDD, 0.0]
    points_t.append(time[-1] + 1.0)
    points_v.append(points_v[-1])
    return np.interp(time, points_t, points_v)


def clock(period, start, stop, duty=0.5):
    rises = np.arange(start, stop, period)
    return rises, rises + duty * period


def train(high_widths, low_widths, start=1e-9):
    """Crossings of a train that alternates the given high and low widths."""
    rises, falls, now = [], [], start
    for high, low in zip(high_widths, low_widths):
        rises.append(now)
        falls.append(now + high)
        now += high + low
    return np.array(rises), np.array(falls)


def figures(high_widths, low_widths, period=PLL_PERIOD):
    rises, falls = train(high_widths, low_widths)
    time = np.arange(0, rises[-1] + 5e-9, STEP)
    starts, widths, levels = mux.pulses(time, wave(time, rises, falls), VDD / 2)
    return mux.pulse_figures(starts, widths, levels, period)


def test_pulse_figures_read_a_plain_clock():
    shortest, high, low = figures([0.45 * PLL_PERIOD] * 8, [0.55 * PLL_PERIOD] * 8)
    assert high == pytest.approx(45.0, abs=0.1)
    assert low == pytest.approx(55.0, abs=0.1)
    assert shortest == pytest.approx(45.0, abs=0.1)


@pytest.mark.parametrize("order", [1, -1])
def test_pulse_figures_find_a_short_high_and_a_short_low_in_either_order(order):
    half = PLL_PERIOD / 2
    highs = [half, half, 300e-12, half, half, half][::order]
    lows = [half, half, half, half, 500e-12, half][::order]
    shortest, high, low = figures(highs, lows)
    assert high == pytest.approx(100 * 300e-12 / PLL_PERIOD, abs=0.1)
    assert low == pytest.approx(100 * 500e-12 / PLL_PERIOD, abs=0.1)
    assert shortest == pytest.approx(high)


def test_pulse_figures_take_the_shorter_of_high_and_low():
    half = PLL_PERIOD / 2
    _, high, low = figures([half, 700e-12, half, half], [half, half, 400e-12, half])
    shortest, _, _ = figures([half, 700e-12, half, half], [half, half, 400e-12, half])
    assert low < high
    assert shortest == pytest.approx(low)


def test_pulses_before_start_are_left_out():
    half = PLL_PERIOD / 2
    rises, falls = train([100e-12] + [half] * 6, [half] * 7)
    time = np.arange(0, rises[-1] + 5e-9, STEP)
    starts, widths, levels = mux.pulses(time, wave(time, rises, falls), VDD / 2, start=rises[1] - 10e-12)
    assert widths.min() == pytest.approx(half, rel=0.01)
    starts, widths, levels = mux.pulses(time, wave(time, rises, falls), VDD / 2)
    assert widths.min() == pytest.approx(100e-12, rel=0.05)


def test_pulses_refuse_a_still_clock():
    time = np.arange(0, 20e-9, STEP)
    with pytest.raises(edges.MeasurementError):
        mux.pulses(time, np.full_like(time, VDD), VDD / 2)


def test_pulse_figures_need_both_levels():
    with pytest.raises(edges.MeasurementError):
        mux.pulse_figures(np.array([0.0]), np.array([1e-9]), np.array([1.0]), PLL_PERIOD)


def switching_rises(switch_at, stop, on_b_first=False, missing=None):
    """Rising edges of clk_tile that follow the reference and clk_pll, swapping at each switch time.

    missing is the index of a switch that does not happen."""
    ref_rises = np.arange(5e-9, stop, 20e-9)
    pll_rises = np.arange(0.3e-9, stop, PLL_PERIOD)
    bounds = np.concatenate([[0.0], switch_at, [stop]])
    rises, on_b = [], on_b_first
    for index in range(bounds.size - 1):
        if index > 0 and index - 1 != missing:
            on_b = not on_b
        source = pll_rises if on_b else ref_rises
        rises += list(source[(source >= bounds[index]) & (source < bounds[index + 1])])
    return np.array(rises)


def test_check_switches_counts_both_directions():
    switch_at = np.array([50e-9, 80e-9, 130e-9, 160e-9])
    sel_edges = switch_at - 5e-9
    rises = switching_rises(switch_at, 220e-9)
    assert mux.check_switches(rises, sel_edges, False, 20e-9, PLL_PERIOD, 220e-9) == 4


@pytest.mark.parametrize("missing", [0, 1])
def test_check_switches_refuse_a_missing_switch(missing):
    switch_at = np.array([50e-9, 80e-9, 130e-9, 160e-9])
    rises = switching_rises(switch_at, 220e-9, missing=missing)
    with pytest.raises(edges.MeasurementError):
        mux.check_switches(rises, switch_at - 5e-9, False, 20e-9, PLL_PERIOD, 220e-9)


def test_check_switches_refuse_the_wrong_start():
    switch_at = np.array([50e-9, 80e-9])
    rises = switching_rises(switch_at, 130e-9)
    with pytest.raises(edges.MeasurementError):
        mux.check_switches(rises, switch_at - 5e-9, True, 20e-9, PLL_PERIOD, 130e-9)


def test_check_switches_leave_out_a_last_stretch_that_is_not_shown():
    switch_at = np.array([50e-9, 80e-9, 130e-9])
    rises = switching_rises(switch_at, 131e-9)
    with pytest.raises(edges.MeasurementError):
        mux.check_switches(rises, switch_at - 5e-9, False, 20e-9, PLL_PERIOD, 131e-9)
    assert mux.check_switches(rises, switch_at - 5e-9, False, 20e-9, PLL_PERIOD, 131e-9, shown_last=False) == 2


def prediction(sel_rise_delay=70e-12, sel_fall_delay=90e-12):
    stop = 250e-9
    a_rise = np.array([mux.ref_edge(k) + 100e-12 for k in range(13)])
    b_rise = np.arange(0.37e-9, stop, PLL_PERIOD)
    return mux.Prediction(a_rise, a_rise + 10e-9, b_rise, b_rise + 0.49 * PLL_PERIOD, sel_rise_delay, sel_fall_delay)


def test_schedule_lands_on_the_aimed_side_of_each_edge():
    guess = prediction()
    for lane in mux.LANES:
        times, aims = mux.schedule(lane, guess)
        for (direction, kind, sign, _), time, aim in zip(lane, times, aims):
            clock = guess.edges[kind]
            nearest = clock[np.argmin(np.abs(clock - aim))]
            assert aim - nearest == pytest.approx(sign * mux.OFFSET, abs=1e-15)
            assert aim - time == pytest.approx(guess.delay[direction])
        assert np.all(np.diff(times) > 10e-9)


def test_schedule_refuses_a_window_without_an_edge():
    guess = prediction()
    guess.edges["b_rise"] = guess.edges["b_rise"][:5]
    with pytest.raises(edges.MeasurementError):
        mux.schedule(mux.LANES[0], guess)


def test_sel_delays_keep_rise_and_fall_apart():
    sources = np.array([40e-9, 90e-9, 140e-9, 190e-9])
    pins = sources + np.array([70e-12, 90e-12, 70e-12, 90e-12])
    time = np.arange(0, 220e-9, STEP)
    sel = wave(time, pins[0::2], pins[1::2])
    rise, fall, measured = mux.sel_delays(time, sel, VDD / 2, sources)
    assert rise == pytest.approx(70e-12, abs=1e-12)
    assert fall == pytest.approx(90e-12, abs=1e-12)
    assert measured == pytest.approx(pins, abs=1e-12)


def test_sel_delays_refuse_a_lost_edge():
    sources = np.array([40e-9, 90e-9, 140e-9, 190e-9])
    time = np.arange(0, 220e-9, STEP)
    sel = wave(time, [sources[0]], [sources[1]])
    with pytest.raises(edges.MeasurementError):
        mux.sel_delays(time, sel, VDD / 2, sources)


def write_run(path, short_high=None):
    """A run's four vectors: clk_tile switching A, B, A with sel, clk_pll and the reference."""
    stop = 200e-9
    time = np.arange(0, stop, STEP)
    ref_rises, ref_falls = clock(20e-9, mux.ref_edge(0), stop)
    pll_rises, pll_falls = clock(PLL_PERIOD, 0.3e-9, stop)
    sel_sources = np.array([60e-9, 110e-9])
    sel_pins = sel_sources + 80e-12

    # reference to 75 ns, clk_pll from 80 to 125 ns, reference again from 145 ns
    keep_a = (ref_rises < 70e-9) | (ref_rises > 140e-9)
    keep_b = (pll_rises > 80e-9) & (pll_rises < 125e-9)
    rises = np.concatenate([ref_rises[keep_a], pll_rises[keep_b]])
    falls = np.concatenate([ref_falls[keep_a], pll_falls[keep_b]])
    if short_high is not None:
        index = np.flatnonzero(keep_b)[5]
        falls[np.flatnonzero(keep_a).size + 5] = pll_rises[index] + short_high
    columns = [wave(time, rises, falls), wave(time, pll_rises, pll_falls),
               wave(time, ref_rises, ref_falls), wave(time, [sel_pins[0]], [sel_pins[1]])]
    np.savetxt(path, np.column_stack([item for column in columns for item in (time, column)]))
    lane = (("ab", "a_fall", 1, 2), ("ba", "b_rise", -1, (4, 2e-9)))
    return lane, sel_sources, sel_pins, stop


def test_measure_reads_a_clean_run(tmp_path):
    lane, sources, pins, stop = write_run(tmp_path / "run.txt")
    result = mux.measure(VDD, tmp_path / "run.txt", lane, sources, pins, stop, True)
    assert result["switches"] == 2
    assert result["f_pll"] == pytest.approx(600e6, rel=1e-3)
    assert result["min"] == pytest.approx(50.0, abs=0.3)
    assert result["prediction"].delay["ab"] == pytest.approx(80e-12, abs=1e-12)


def test_measure_sees_a_short_pulse_after_a_switch(tmp_path):
    lane, sources, pins, stop = write_run(tmp_path / "run.txt", short_high=250e-12)
    result = mux.measure(VDD, tmp_path / "run.txt", lane, sources, pins, stop, True)
    assert result["high"] == pytest.approx(100 * 250e-12 / PLL_PERIOD, abs=0.3)
    assert result["min"] == pytest.approx(result["high"])
    assert result["low"] > 40


@pytest.mark.parametrize("name", ["mux_empty.txt", "mux_garbled.txt", "mux_missing.txt"])
def test_measure_refuses_an_empty_garbled_or_missing_file(name):
    lane = (("ab", "a_fall", 1, 2), ("ba", "b_rise", -1, (4, 2e-9)))
    with pytest.raises(edges.MeasurementError):
        mux.measure(VDD, CASES / name, lane, np.array([60e-9, 110e-9]), np.array([60e-9, 110e-9]), 200e-9, True)

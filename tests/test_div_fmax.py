import numpy as np
import pytest

from benches import div_fmax
from clorail import edges
from waves import trapezoid

VDD = 1.2
LEVEL = VDD / 2
T = 1 / 1.8e9
SLEW = 30e-12
STEP = 4e-12
FB_DELAY = 110e-12


def wave(time, crossings, start_high=False):
    return trapezoid(time, crossings, SLEW, VDD, start_high)


def pulses(time, rises, width):
    return wave(time, np.sort(np.concatenate([rises, np.asarray(rises) + width])))


def run(counts=div_fmax.SCHEDULE, period=T, pre_counts=None, fb_delay=FB_DELAY, changes=None):
    """A synthetic run as read_waves gives it: the clock at period, fb launched after the given counts."""
    planned, stop = div_fmax.plan(period)
    changes = planned if changes is None else changes
    time = np.arange(0, stop, STEP)
    rises = np.array([div_fmax.clock_edge(k, period) + div_fmax.BUFFER_DELAY
                      for k in range(1, int(stop / period) + 1)])
    rises = rises[rises < stop - period]
    named = {"clk_pll": pulses(time, rises, period / 2)}
    launch = div_fmax.FIRST_FB_EDGE + np.concatenate([[0], np.cumsum(counts)])
    launch = launch[launch <= rises.size]
    named["fb"] = pulses(time, rises[launch - 1] + fb_delay, period)
    pre_counts = pre_counts or [div_fmax.PRESCALE] * (rises.size // div_fmax.PRESCALE - 1)
    pre_index = np.concatenate([[1], 1 + np.cumsum(pre_counts)])
    pre_index = pre_index[pre_index < rises.size]
    named["clk_pre"] = pulses(time, rises[pre_index] + 80e-12, 2 * period)
    n = div_fmax.SCHEDULE[0]
    for bit in range(4):
        level, crossings = (n >> bit) & 1, []
        for moment, value in changes:
            if (value >> bit) & 1 != level:
                crossings.append(moment)
                level = 1 - level
        named[f"n{bit}"] = wave(time, crossings, start_high=bool((n >> bit) & 1))
    return time, named


def test_plan_puts_every_change_half_a_count_after_its_fb_edge():
    changes, stop = div_fmax.plan(T)
    assert [n for _, n in changes] == list(div_fmax.SCHEDULE[1:])
    edge = div_fmax.FIRST_FB_EDGE
    for (moment, _), n in zip(changes, div_fmax.SCHEDULE):
        offset = (moment - div_fmax.BUFFER_DELAY - div_fmax.clock_edge(edge, T)) / T
        assert offset == pytest.approx(n / 2)
        edge += n
    assert stop == pytest.approx(div_fmax.clock_edge(edge + 14, T))


def test_clean_run_is_clean():
    time, named = run()
    assert div_fmax.judge_run(time, named, LEVEL, T) == (True, "clean")


def test_one_count_off_by_one_fails():
    for wrong in (list(div_fmax.SCHEDULE[:3]) + [10] + list(div_fmax.SCHEDULE[4:]),
                  list(div_fmax.SCHEDULE[:3]) + [8] + list(div_fmax.SCHEDULE[4:])):
        time, named = run(counts=wrong)
        clean, reason = div_fmax.judge_run(time, named, LEVEL, T)
        assert not clean, reason


def test_prescaler_off_by_one_fails():
    time, named = run(pre_counts=[4, 4, 4, 5] + [4] * 30)
    clean, reason = div_fmax.judge_run(time, named, LEVEL, T)
    assert not clean and "clk_pre counts 5" in reason


def test_prescaler_counts_known_answer():
    clock = np.arange(10) * T
    assert list(div_fmax.prescaler_counts(clock, clock[[1, 5, 9]] + 0.2 * T)) == [4, 4]
    assert list(div_fmax.prescaler_counts(clock, clock[[1, 3, 9]] + 0.2 * T)) == [2, 6]


def test_clock_at_the_wrong_frequency_fails():
    time, named = run(period=1.02 * T)
    clean, reason = div_fmax.judge_run(time, named, LEVEL, T)
    assert not clean and "runs at" in reason


def test_fb_a_period_late_fails():
    time, named = run(fb_delay=1.1 * T)
    assert not div_fmax.judge_run(time, named, LEVEL, T)[0]


def test_n_moving_on_a_load_leaves_a_count_unjudged_and_fails():
    changes, _ = div_fmax.plan(T)
    load = div_fmax.clock_edge(div_fmax.FIRST_FB_EDGE + 6 + 1, T) + div_fmax.BUFFER_DELAY
    moved = [changes[0]] + [(load, changes[1][1])] + changes[2:]
    time, named = run(changes=moved)
    assert not div_fmax.judge_run(time, named, LEVEL, T)[0]


def test_garbled_waves_fail():
    time, named = run()
    named["fb"] = named["fb"][:-10]
    with pytest.raises(edges.MeasurementError):
        div_fmax.judge_run(time, named, LEVEL, T)
    time, named = run()
    named["clk_pll"] = np.full(time.size, np.nan)
    with pytest.raises(edges.MeasurementError):
        div_fmax.judge_run(time, named, LEVEL, T)


def test_search_by_halves_finds_the_highest_clean_ratio():
    for limit, best in ((1.62, 1.5), (1.7, 1.625), (1.95, 1.875), (1.3, 1.25), (1.1, None)):
        found, tried = div_fmax.search(lambda ratio: (ratio <= limit, ""))
        assert found == best, limit
        assert len(tried) == div_fmax.TRIES

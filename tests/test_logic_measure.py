import numpy as np
import pytest

from benches.ctrl_tb.measure import MeasurementError, mean_frequency, settle_time

N = 12
TARGET = 600e6


def train(periods, n=N, start=0.0):
    times = start + np.concatenate([[0.0], np.cumsum(periods)])
    return [(time, n) for time in times]


def test_mean_frequency_of_a_steady_train():
    rises = train(np.full(40, 20e-9))
    assert mean_frequency(rises, 0, 1) == pytest.approx(600e6, rel=1e-12)


def test_mean_frequency_uses_the_divide_ratio():
    rises = train(np.full(40, 20e-9), n=6)
    assert mean_frequency(rises, 0, 1) == pytest.approx(300e6, rel=1e-12)


def test_mean_frequency_reads_only_its_span():
    rises = train(np.concatenate([np.full(20, 10e-9), np.full(20, 20e-9)]))
    assert mean_frequency(rises, 0.25e-6, 1) == pytest.approx(600e6, rel=1e-12)
    assert mean_frequency(rises, 0, 0.2e-6) == pytest.approx(1200e6, rel=1e-12)


def test_settle_time_finds_the_last_bad_cycle():
    # 2% fast, then 0.5% slow, then on target: the last bad cycle ends at the 20th edge
    periods = np.concatenate([np.full(10, 20e-9 / 1.02), np.full(10, 20e-9 / 0.995), np.full(30, 20e-9)])
    rises = train(periods)
    assert settle_time(rises, TARGET, 0, 1e-3) == pytest.approx(rises[20][0])
    reversed_order = train(np.concatenate([np.full(10, 20e-9 / 0.995), np.full(10, 20e-9 / 1.02), np.full(30, 20e-9)]))
    assert settle_time(reversed_order, TARGET, 0, 1e-3) == pytest.approx(reversed_order[20][0])


def test_settle_time_tolerance_is_one_sided_neither_way():
    rises = train(np.concatenate([np.full(5, 20e-9 * 1.0015), np.full(20, 20e-9)]))
    assert settle_time(rises, TARGET, 0, 1e-3) == pytest.approx(rises[5][0])
    rises = train(np.concatenate([np.full(5, 20e-9 * 0.9985), np.full(20, 20e-9)]))
    assert settle_time(rises, TARGET, 0, 1e-3) == pytest.approx(rises[5][0])


def test_settle_time_needs_good_cycles_after():
    rises = train(np.concatenate([np.full(20, 20e-9), np.full(5, 20e-9 * 1.01)]))
    assert settle_time(rises, TARGET, 0, 1e-3) is None


def test_settle_time_of_a_settled_train_is_its_start():
    rises = train(np.full(30, 20e-9), start=1e-6)
    assert settle_time(rises, TARGET, 0.5e-6, 1e-3) == 0.5e-6


@pytest.mark.parametrize("rises", [
    [(0.0, 12), (1e-9, 12), (0.5e-9, 12), (2e-9, 12)],
    [(0.0, 12), ("x", 12), (2e-9, 12)],
    [(0.0, 12), (float("nan"), 12), (2e-9, 12)],
    [(0.0, 12), (1e-9, 0), (2e-9, 12)],
    [0.0, 1e-9, 2e-9],
])
def test_garbled_edges_fail(rises):
    with pytest.raises(MeasurementError):
        settle_time(rises, TARGET, 0, 1e-3)
    with pytest.raises(MeasurementError):
        mean_frequency(rises, 0, 1)


def test_too_few_edges_fail():
    with pytest.raises(MeasurementError):
        mean_frequency(train([20e-9]), 0, 1)
    with pytest.raises(MeasurementError):
        mean_frequency([], 0, 1)

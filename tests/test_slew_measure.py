import numpy as np
import pytest

from benches.ctrl_tb.measure import (
    MeasurementError, cycle_frequencies, cycle_settle_time, largest_phase_error, overshoot_pct,
)

PERIOD = 20e-9
TARGET = 600e6


def samples(frequencies, start=0.0):
    """(time, ring cycles) at reference edges, one reference cycle at each frequency."""
    times = start + PERIOD * np.arange(len(frequencies) + 1)
    cycles = np.concatenate([[100.0], 100.0 + np.cumsum(np.asarray(frequencies) * PERIOD)])
    return list(zip(times, cycles))


def test_cycle_frequencies_read_each_cycle():
    rows = cycle_frequencies(samples([500e6, 600e6, 606e6]))
    assert [row[2] for row in rows] == pytest.approx([500e6, 600e6, 606e6], rel=1e-12)
    assert rows[1][:2] == pytest.approx((PERIOD, 2 * PERIOD))


@pytest.mark.parametrize("bad", [
    [(0.0, 0.0), (PERIOD, 10.0), (PERIOD, 20.0)],
    [(0.0, 0.0), (PERIOD, 10.0), (2 * PERIOD, 5.0)],
    [(0.0, 0.0), ("x", 10.0)],
    [(0.0, 0.0), (float("nan"), 10.0)],
    [(0.0, 0.0)],
    [],
    [0.0, PERIOD],
])
def test_garbled_or_short_samples_fail(bad):
    with pytest.raises(MeasurementError):
        cycle_frequencies(bad)


def test_overshoot_of_the_fastest_cycle():
    # 0.8% then 0.3% above 600 MHz, in both orders
    for trace in ([500e6, 604.8e6, 601.8e6, 600e6], [500e6, 601.8e6, 604.8e6, 600e6]):
        rows = cycle_frequencies(samples(trace))
        overshoot, peak = overshoot_pct(rows, TARGET, 0.0, 1.0)
        assert overshoot == pytest.approx(0.8, rel=1e-9)
        assert peak == pytest.approx(604.8e6)


def test_overshoot_is_zero_below_target_and_reads_only_its_span():
    rows = cycle_frequencies(samples([500e6, 599e6, 612e6]))
    assert overshoot_pct(rows, TARGET, 0.0, 2 * PERIOD)[0] == 0.0
    assert overshoot_pct(rows, TARGET, 0.0, 3 * PERIOD)[0] == pytest.approx(2.0)
    with pytest.raises(MeasurementError):
        overshoot_pct(rows, TARGET, 10 * PERIOD, 20 * PERIOD)
    with pytest.raises(MeasurementError):
        overshoot_pct(rows, 0.0, 0.0, 1.0)


def test_cycle_settle_time_finds_the_last_bad_cycle():
    # 0.2% fast for 5 cycles, then 0.15% slow for 5, then on target: settled at the end of the 10th cycle
    trace = [TARGET * 1.002] * 5 + [TARGET * 0.9985] * 5 + [TARGET] * 20
    rows = cycle_frequencies(samples(trace, start=1e-6))
    assert cycle_settle_time(rows, TARGET, 1e-6, 1e-3) == pytest.approx(1e-6 + 10 * PERIOD)
    swapped = [TARGET * 0.9985] * 5 + [TARGET * 1.002] * 5 + [TARGET] * 20
    rows = cycle_frequencies(samples(swapped, start=1e-6))
    assert cycle_settle_time(rows, TARGET, 1e-6, 1e-3) == pytest.approx(1e-6 + 10 * PERIOD)


def test_cycle_settle_time_needs_good_cycles_and_ignores_what_went_before():
    rows = cycle_frequencies(samples([TARGET] * 20 + [TARGET * 1.01] * 3))
    assert cycle_settle_time(rows, TARGET, 0.0, 1e-3) is None
    rows = cycle_frequencies(samples([TARGET * 1.5] * 5 + [TARGET] * 20))
    assert cycle_settle_time(rows, TARGET, 5 * PERIOD, 1e-3) == 5 * PERIOD
    assert cycle_settle_time(rows, TARGET, 0.0, 1e-3) == pytest.approx(5 * PERIOD)


def edges_with_errors(errors):
    ref = PERIOD * np.arange(len(errors))
    return list(ref), [(time + error, 12) for time, error in zip(ref, errors)]


def test_largest_phase_error_keeps_its_sign():
    ref, fb = edges_with_errors([0, 30e-12, -250e-12, 120e-12, 0])
    assert largest_phase_error(ref, fb, 0, 1) == pytest.approx((-250e-12, 2 * PERIOD))
    ref, fb = edges_with_errors([0, -30e-12, 250e-12, -120e-12, 0])
    assert largest_phase_error(ref, fb, 0, 1) == pytest.approx((250e-12, 2 * PERIOD))


def test_largest_phase_error_reads_only_its_span():
    ref, fb = edges_with_errors([4e-9, 0, 50e-12, 0, 0])
    assert largest_phase_error(ref, fb, PERIOD, 1)[0] == pytest.approx(50e-12)


def test_a_missing_fb_edge_fails():
    ref, fb = edges_with_errors([0, 0, 0, 0, 0])
    del fb[2]
    with pytest.raises(MeasurementError):
        largest_phase_error(ref, fb, 0, 1)
    # fb half a period late pairs with no reference edge either
    ref, fb = edges_with_errors([0, 0, 11e-9, 0, 0])
    with pytest.raises(MeasurementError):
        largest_phase_error(ref, fb, 0, 1)


def test_garbled_edges_fail():
    ref, fb = edges_with_errors([0, 0, 0])
    with pytest.raises(MeasurementError):
        largest_phase_error(["a", "b"], fb, 0, 1)
    with pytest.raises(MeasurementError):
        largest_phase_error(ref, [(0.0, 12), (1e-9, 0)], 0, 1)
    with pytest.raises(MeasurementError):
        largest_phase_error(ref[:1], fb, 0, 1)

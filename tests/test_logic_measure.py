import numpy as np
import pytest

from benches.ctrl_tb.measure import MeasurementError, elapsed_us, mean_frequency, settle_time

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


def linear_plant(slope_hz_per_v):
    from clorail.plant import Params

    rows = [[600e6 * 0.93 ** band + slope_hz_per_v * (vc - 0.65) for vc in (0.45, 0.85)] for band in range(8)]
    return Params(
        f_ref_hz=50e6, vdd=1.2, prescale=4, pfd_reset_s=0.4e-9, r_ohm=6500, c1_f=80e-12, c2_f=1.5e-12,
        preset_v=[0.5, 0.6, 0.7, 0.8], preset_r_ohm=1200, icp_a=[11e-6] * 16, hold_leak_a=0.0,
        reg_poles_hz=[80e6], band_vc_v=[0.45, 0.85], band_f_hz=rows,
    )


def test_expected_calibration_of_a_linear_band():
    from benches.ctrl_tb.cases import expected_calibration
    from benches.ctrl_tb.package import constants

    # a slope whose span between the 0.3 V end taps, times code 8 (64), is the gain target at N = 12
    package = constants()
    window = package["WINDOW_CYCLES"] / 50e6
    span = package["GAIN_TARGET"] * 12 / 64
    slope = span * package["PRESCALE"] / (0.3 * window)
    expected = expected_calibration(linear_plant(slope), 0, 12)
    assert expected["span"] == pytest.approx(span)
    assert expected["trim"] == 8
    assert expected["off"] == pytest.approx(0.0, abs=1e-9)
    # 2.2 times the gain needs 29 of 64, nearest code 0 (30); 0.45 times needs 142, beyond code 15
    assert expected_calibration(linear_plant(2.2 * slope), 0, 12)["trim"] == 0
    assert expected_calibration(linear_plant(0.45 * slope), 0, 12)["trim"] == 15
    assert expected_calibration(linear_plant(0.45 * slope), 0, 12)["off"] > 0.3


def test_brackets_both_ways():
    from benches.ctrl_tb.cases import brackets

    # band 0 spans 450 to 750 MHz over the end taps, band 7 about 211 to 511 MHz
    params = linear_plant(1e9)
    assert brackets(params, 0, 12) and not brackets(params, 0, 6)
    assert brackets(params, 7, 6) and not brackets(params, 7, 12)


def test_lock_voltage_of_a_linear_band():
    from benches.ctrl_tb.cases import lock_voltage

    # band 0 is 600 MHz at 0.65 V and rises 1 GHz/V, band 3 is 0.93^3 as fast at 0.65 V
    params = linear_plant(1e9)
    assert lock_voltage(params, 0, 600e6) == pytest.approx(0.65, abs=1e-9)
    assert lock_voltage(params, 0, 650e6) == pytest.approx(0.70, abs=1e-9)
    assert lock_voltage(params, 0, 550e6) == pytest.approx(0.60, abs=1e-9)
    assert lock_voltage(params, 3, 600e6) == pytest.approx(0.65 + 600e6 * (1 - 0.93 ** 3) / 1e9, abs=1e-9)


def test_lock_voltage_out_of_reach_fails():
    from benches.ctrl_tb.cases import lock_voltage

    with pytest.raises(ValueError):
        lock_voltage(linear_plant(1e9), 0, 2e9)
    with pytest.raises(ValueError):
        lock_voltage(linear_plant(1e9), 0, -1.0)


def test_reference_offsets_late_and_early():
    from benches.ctrl_tb.measure import reference_offsets

    # 20 ns reference from 0: fb 3 ns late, 4 ns early, on time, and one outside the span
    rises = [(20e-9 + 3e-9, 12), (40e-9 - 4e-9, 12), (60e-9, 12), (200e-9 + 1e-9, 12)]
    offsets = reference_offsets(rises, 0.0, 20e-9, 0, 100e-9)
    assert offsets == pytest.approx([3e-9, -4e-9, 0.0], abs=1e-15)
    # the same edges against a grid moved by 5 ns: 23 ns is 2 ns before 25, 36 ns 9 ns before 45
    assert reference_offsets(rises, 5e-9, 20e-9, 0, 100e-9) == pytest.approx([-2e-9, -9e-9, -5e-9], abs=1e-15)


def test_reference_offsets_largest_in_both_orders():
    from benches.ctrl_tb.measure import reference_offsets

    rises = [(20e-9 + 1e-9, 10), (40e-9 - 6e-9, 10), (60e-9 + 2e-9, 10)]
    reversed_sizes = [(20e-9 - 6e-9, 10), (40e-9 + 1e-9, 10), (60e-9 + 2e-9, 10)]
    for train_ in (rises, reversed_sizes):
        assert max(abs(offset) for offset in reference_offsets(train_, 0.0, 20e-9, 0, 1)) == pytest.approx(6e-9)


@pytest.mark.parametrize("rises, period", [
    ([(0.0, 12), (1e-9, 12), (0.5e-9, 12)], 20e-9),
    ([(0.0, 12), ("x", 12)], 20e-9),
    ([(0.0, 12)], 0.0),
])
def test_reference_offsets_garbled_fail(rises, period):
    from benches.ctrl_tb.measure import reference_offsets

    with pytest.raises(MeasurementError):
        reference_offsets(rises, 0.0, period, 0, 1)


def test_step_faults_find_each_kind():
    from benches.ctrl_tb.measure import step_faults

    good = [(1.0, 10, 11, True), (2.0, 11, 10, True), (3.0, 10, 11, True), (4.0, 11, 12, True)]
    assert step_faults(good, 10, 12) == ([], [], [])
    assert step_faults([(1.0, 10, 12, True)], 10, 12) == ([1.0], [], [])
    assert step_faults([(1.0, 12, 10, True)], 10, 12) == ([1.0], [], [])
    assert step_faults([(1.0, 10, 11, False)], 10, 12) == ([], [1.0], [])
    assert step_faults([(1.0, 12, 13, True), (2.0, 10, 9, True)], 10, 12) == ([], [], [1.0, 2.0])


@pytest.mark.parametrize("steps", [[(1.0, 10, 11)], [(1.0, 10, "x", True)], [(1.0, 10, 11, 1)]])
def test_step_faults_garbled_fail(steps):
    from benches.ctrl_tb.measure import step_faults

    with pytest.raises(MeasurementError):
        step_faults(steps, 10, 12)


def test_best_trim_known_codes():
    from benches.ctrl_tb.cases import best_trim

    # 457 x 12 = 5484 over a span of 100 is 54.84 of 64, nearest code 6 (55); twice the span halves it to
    # 27.4, under code 0 (30)
    assert best_trim(100, 12) == 6
    assert best_trim(200, 12) == 0
    assert best_trim(100, 10) == 4
    assert best_trim(50, 12) == 15


def test_ramp_cycles_at_the_clamped_rate():
    from benches.ctrl_tb.cases import ramp_cycles

    # 512/3 steps of 3 from 10 to 12; down, one step of 4 at 12 and 508/3 of 3; 256 of 1 from 6 to 7
    assert ramp_cycles(10, 12) == 171
    assert ramp_cycles(12, 10) == 1 + 170
    assert ramp_cycles(6, 7) == 256
    assert ramp_cycles(7, 6) == 1 + 254


def test_elapsed_us_rounds_to_the_nanosecond_and_keeps_none():
    assert elapsed_us(3.2504e-6, 1e-6) == 2.25
    assert elapsed_us(None, 1e-6) is None

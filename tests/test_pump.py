from pathlib import Path

import numpy as np
import pytest

from benches import pump
from clorail import edges, spice

CASES = Path(__file__).parent / "cases"
RESET = 0.45e-9
STEP = 2e-12


def pump_run(path, up, dn, offsets=pump.CURRENT_OFFSETS, leak=0.0, cycles=None):
    """wrdata file of a tristate detector's pump: up from the ref edge, dn from the fb edge, both reset after the later one."""
    rising = pump.ref_edges(len(offsets))
    stop = rising[-1] + pump.PERIOD / 2 + pump.EDGE
    time = np.arange(0, stop, STEP)
    current = np.full_like(time, leak)
    for ref, offset in zip(rising, offsets):
        fb = ref + offset
        reset = max(ref, fb) + RESET
        current += up * ((time >= ref) & (time < reset)) - dn * ((time >= fb) & (time < reset))
    vc = np.full_like(time, 0.635)
    if cycles is not None:
        keep = time < pump.ref_edges(cycles)[-1]
        time, vc, current = time[keep], vc[keep], current[keep]
    np.savetxt(path, np.column_stack([time, vc, time, current]))
    return path


@pytest.mark.parametrize("up, dn", [(10e-6, 9e-6), (9e-6, 10e-6)])
def test_currents_of_a_known_pump_in_both_orders(tmp_path, up, dn):
    found_up, found_dn, zero = pump.read_currents(pump_run(tmp_path / "run.txt", up, dn))
    assert found_up == pytest.approx(up, rel=2e-3)
    assert found_dn == pytest.approx(dn, rel=2e-3)
    assert pump.mismatch_pct(found_up, found_dn) == pytest.approx(100 / 9.5, rel=5e-3)
    # the reset overlap leaves (up - dn) times the reset pulse at zero offset
    assert zero == pytest.approx((up - dn) * RESET, rel=2e-2)


def test_steady_leakage_drops_out_of_the_currents(tmp_path):
    found_up, found_dn, _ = pump.read_currents(pump_run(tmp_path / "run.txt", 10e-6, 10e-6, leak=2e-9))
    assert found_up == pytest.approx(10e-6, rel=2e-3)
    assert found_dn == pytest.approx(10e-6, rel=2e-3)


@pytest.mark.parametrize("up, dn", [(12e-6, 10e-6), (10e-6, 12e-6)])
def test_mismatch_in_both_orders(up, dn):
    assert pump.mismatch_pct(up, dn) == pytest.approx(100 * 2 / 11)


@pytest.mark.parametrize("up, dn", [(0.0, 10e-6), (10e-6, -1e-6), (float("nan"), 10e-6)])
def test_mismatch_refuses_a_dead_or_reversed_current(up, dn):
    with pytest.raises(edges.MeasurementError):
        pump.mismatch_pct(up, dn)


def test_currents_need_both_sides():
    with pytest.raises(edges.MeasurementError):
        pump.pump_currents([1e-9, 4e-9, -1e-9], [10e-15, 40e-15, -10e-15])


def test_currents_refuse_charge_that_falls_with_the_offset():
    with pytest.raises(edges.MeasurementError):
        pump.pump_currents([1e-9, 4e-9, -1e-9, -4e-9], [10e-15, 40e-15, -40e-15, -10e-15])


def test_lock_offset_moves_against_the_charge():
    # more up charge at zero offset: fb must lead, so the offset is negative
    assert pump.lock_offset(0.0, 0.45e-15, 10e-6) == pytest.approx(-45e-12)
    assert pump.lock_offset(-45e-12, -0.1e-15, 10e-6) == pytest.approx(-35e-12)


def test_lock_offset_of_a_known_pump_gives_zero_charge(tmp_path):
    up, dn = 10.5e-6, 10e-6
    _, _, zero = pump.read_currents(pump_run(tmp_path / "run.txt", up, dn))
    offset = pump.lock_offset(0.0, zero, dn)
    assert offset == pytest.approx(-(up - dn) * RESET / dn, rel=2e-2)
    steady = pump_run(tmp_path / "lock.txt", up, dn, offsets=[offset] * 4)
    time, (_, current) = edges.read_waves(steady, 2)
    charges = pump.cycle_charges(time, current, pump.ref_edges(4))
    assert np.all(np.abs(charges) < 0.02 * up * RESET)


def test_a_missing_current_run_fails(tmp_path):
    with pytest.raises(edges.MeasurementError):
        pump.read_currents(tmp_path / "nothing.txt")


def test_a_garbled_current_run_fails():
    with pytest.raises(edges.MeasurementError):
        pump.read_currents(CASES / "pump_garbled.txt")


def test_a_run_that_stops_early_fails(tmp_path):
    with pytest.raises(edges.MeasurementError):
        pump.read_currents(pump_run(tmp_path / "run.txt", 10e-6, 10e-6, cycles=5))


def ripple(amplitude, phase=0.7, drift=2e-3, cycles=6, step=5e-12):
    """vc with a 50 MHz term, pulses at the pump's edges, a 100 MHz term and a drift."""
    time = np.arange(0, cycles * pump.PERIOD + 20e-9, step)
    omega = 2 * np.pi * pump.F_REF
    wave = 0.635 + amplitude * np.sin(omega * time + phase) + 3 * amplitude * np.cos(2 * omega * time)
    wave += drift * time / time[-1]
    return time, wave


@pytest.mark.parametrize("amplitude", [29.4e-6, 3e-6])
def test_fundamental_reads_a_known_tone_under_drift_and_harmonics(amplitude):
    time, wave = ripple(amplitude)
    found, _ = pump.fundamental(time, wave, pump.F_REF, 10e-9, 4)
    assert found == pytest.approx(amplitude, rel=1e-2)


def test_fundamental_peak_to_peak_of_a_pure_tone():
    time, wave = ripple(20e-6, drift=0.0)
    wave = wave - 3 * 20e-6 * np.cos(2 * 2 * np.pi * pump.F_REF * time)
    _, peak = pump.fundamental(time, wave, pump.F_REF, 10e-9, 4)
    assert peak == pytest.approx(40e-6, rel=1e-2)


def test_fundamental_refuses_a_short_or_garbled_wave():
    time, wave = ripple(20e-6, cycles=3)
    with pytest.raises(edges.MeasurementError):
        pump.fundamental(time, wave, pump.F_REF, 10e-9, 4)
    wave[50] = np.nan
    with pytest.raises(edges.MeasurementError):
        pump.fundamental(time, wave, pump.F_REF, 0.0, 2)


def test_spur_of_a_known_ripple_and_gain():
    # 2.4 GHz/V times 29.4 uV is 70.56 kHz of deviation, an index of 1.411e-3 and sidebands of half that
    time, wave = ripple(29.4e-6)
    amplitude, _ = pump.fundamental(time, wave, pump.F_REF, 10e-9, 4)
    assert pump.spur_dbc(2.4e9, amplitude) == pytest.approx(-63.03, abs=0.1)
    assert pump.spur_dbc(2.4e9, 2 * 29.4e-6) == pytest.approx(-63.03 + 6.02, abs=0.01)


@pytest.mark.parametrize("kvco, amplitude", [(-2.4e9, 29.4e-6), (2.4e9, 0.0), (2.4e9, float("nan"))])
def test_spur_refuses_a_wrong_sign_or_no_ripple(kvco, amplitude):
    with pytest.raises(edges.MeasurementError):
        pump.spur_dbc(kvco, amplitude)


def test_gain_of_two_runs_in_either_order():
    rows = [{"vc": 0.630, "f_hz": 588e6, "vreg": 0.840}, {"vc": 0.640, "f_hz": 612e6, "vreg": 0.8533}]
    for ordered in (rows, rows[::-1]):
        kvco, reg_gain = pump.gain(ordered)
        assert kvco == pytest.approx(2.4e9)
        assert reg_gain == pytest.approx(1.33)


def test_gain_refuses_a_ring_that_slows():
    with pytest.raises(edges.MeasurementError):
        pump.gain([{"vc": 0.630, "f_hz": 612e6, "vreg": 0.84}, {"vc": 0.640, "f_hz": 588e6, "vreg": 0.85}])


def test_every_corner_has_a_lock_trim():
    assert set(pump.LOCK_TRIM) == set(spice.corners())
    assert all(0 <= code <= 15 for code in pump.LOCK_TRIM.values())


def test_trim_margin_of_a_known_law():
    # 0.5 uA a code from 8 uA; at 2.4 GHz/V the plan's product needs 9.9167 uA, between codes 3 and 4
    icp = 8e-6 + 0.5e-6 * np.arange(16)
    target = 17e-6 * 1.4e9 / 12 * 12 / 2.4e9
    # code 3 is nearer than code 5, so 1.7% up moves it and 3.3% down does not
    assert pump.trim_margin(icp, 2.4e9, 4) == pytest.approx(100 * (2 * target / (10e-6 + 9.5e-6) - 1), rel=1e-6)
    assert pump.trim_margin(icp, 2.4e9, 4) == pytest.approx(1.71, abs=0.01)
    # the end code has one neighbour
    assert pump.trim_margin(icp, 2.4e9, 0) == pytest.approx(100 * (2 * target / 16.5e-6 - 1), rel=1e-6)

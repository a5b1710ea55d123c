from types import SimpleNamespace

import numpy as np
import pytest

from benches import cp
from clorail import edges

TIME = np.linspace(0.0, cp.STOP, 72001)
ICP = 12.5e-6


def pump_current(up_share=1.0, dn_share=1.0, leak=0.0):
    """Current into out: the pair as up and down pulses of the given shares of Icp, then each side held."""
    current = np.full(TIME.size, leak)
    pair = (TIME >= cp.PAIR) & (TIME < cp.PAIR + cp.PULSE)
    current[pair] += ICP * (up_share - dn_share)
    current[(TIME >= cp.UP_HELD[0]) & (TIME < cp.UP_HELD[1])] += ICP
    current[(TIME >= cp.DN_HELD[0]) & (TIME < cp.DN_HELD[1])] -= ICP
    return current


def test_net_charge_of_a_known_pair():
    share, icp, up, dn = cp.pair_charge(TIME, pump_current(up_share=1.06))
    assert share == pytest.approx(6.0, abs=0.05)
    assert icp == pytest.approx(ICP, rel=1e-6)
    assert up == pytest.approx(ICP, rel=1e-6)
    assert dn == pytest.approx(ICP, rel=1e-6)


def test_more_down_charge_reads_negative():
    share, *_ = cp.pair_charge(TIME, pump_current(dn_share=1.08))
    assert share == pytest.approx(-8.0, abs=0.05)


def test_a_steady_leak_drops_out():
    share, icp, up, dn = cp.pair_charge(TIME, pump_current(up_share=1.06, leak=0.3e-6))
    assert share == pytest.approx(6.0, abs=0.05)
    assert icp == pytest.approx(ICP, rel=1e-6)
    assert up > dn


def test_integral_of_a_ramp():
    assert cp.integral(TIME, TIME * 1e3, 10e-9, 30e-9) == pytest.approx(0.5e3 * (30e-9 ** 2 - 10e-9 ** 2), rel=1e-9)


@pytest.mark.parametrize("order", [(0.55, 0.75), (0.75, 0.55)])
def test_worst_share_by_magnitude_in_either_order(order):
    values = {0.55: 2.5, 0.75: -3.5}
    assert cp.worst_share({vc: values[vc] for vc in order}) == (3.5, 0.75)


def test_no_vc_fails():
    with pytest.raises(edges.MeasurementError):
        cp.worst_share({})


def test_a_garbled_share_fails():
    with pytest.raises(edges.MeasurementError):
        cp.worst_share({0.55: 1.0, 0.6: float("nan")})


def test_a_dead_side_fails():
    current = pump_current()
    current[(TIME >= cp.DN_HELD[0]) & (TIME < cp.DN_HELD[1])] = 0.0
    with pytest.raises(edges.MeasurementError):
        cp.pair_charge(TIME, current)


def test_a_garbled_current_fails():
    current = pump_current()
    current[9000] = np.nan
    with pytest.raises(edges.MeasurementError):
        cp.pair_charge(TIME, current)


def test_a_short_run_fails():
    keep = TIME < 40e-9
    with pytest.raises(edges.MeasurementError):
        cp.pair_charge(TIME[keep], pump_current()[keep])


def test_a_missing_file_fails(tmp_path):
    with pytest.raises(edges.MeasurementError):
        edges.read_waves(tmp_path / "cp_0.txt", 1)


def test_deck_sets_code_8_and_each_vc():
    setting = SimpleNamespace(vdd=1.2, includes=lambda: "")
    deck = cp.cp_deck(setting, cp.VC)
    assert "xcp vdd 0 up upb dn dnb tie_lo tie_lo tie_lo tie_lo tie_hi ib out clorail_cp" in deck
    assert [line for line in deck.splitlines() if line.startswith("alter vout")] == [
        f"alter vout dc={vc}" for vc in cp.VC]


def test_drivers_rest_and_pulse_for_half_a_nanosecond():
    pwl = cp.driver_pwl([(cp.PAIR, cp.PAIR + cp.PULSE)], True, 1.2)
    values = [float(v) for v in pwl[4:-1].split()]
    times, levels = values[0::2], values[1::2]
    assert levels[0] == 1.2 and levels[-1] == 1.2
    assert min(levels) == 0.0
    low = [t for t, v in zip(times, levels) if v == 0.0]
    assert max(low) - min(low) == pytest.approx(cp.PULSE - cp.EDGE)

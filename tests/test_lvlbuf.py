import numpy as np
import pytest

from benches import lvlbuf
from clorail import edges, ring

VDD = 1.2


def clock(f_hz, high_share, stop=lvlbuf.SPAN, edge=20e-12, points=200001):
    """A trapezoidal clock of f_hz whose high time at mid-supply is high_share of its period."""
    time = np.linspace(0.0, stop, points)
    period = 1 / f_hz
    phase = (time + 0.3 * period) % period
    high = high_share * period
    rise = np.clip(phase / edge + 0.5, 0, 1)
    fall = np.clip((phase - high) / edge + 0.5, 0, 1)
    return time, VDD * (rise - fall)


def test_known_duty_cycle():
    time, wave = clock(600e6, 0.46)
    f_hz, high, low = lvlbuf.pulse_shares(time, wave, VDD / 2)
    assert f_hz == pytest.approx(600e6, rel=1e-4)
    assert high == pytest.approx(0.46, abs=2e-3)
    assert low == pytest.approx(0.54, abs=2e-3)


def test_inverted_clock_swaps_high_and_low():
    time, wave = clock(300e6, 0.46)
    _, high, low = lvlbuf.pulse_shares(time, VDD - wave, VDD / 2)
    assert high == pytest.approx(0.54, abs=2e-3)
    assert low == pytest.approx(0.46, abs=2e-3)


def test_too_few_cycles_after_settling_fail():
    time, wave = clock(100e6, 0.5)
    with pytest.raises(edges.MeasurementError):
        lvlbuf.pulse_shares(time, wave, VDD / 2)


def test_a_clock_that_never_crosses_fails():
    time, wave = clock(600e6, 0.5)
    with pytest.raises(edges.MeasurementError):
        lvlbuf.pulse_shares(time, 0.4 * wave, VDD / 2)


def test_a_garbled_wave_fails():
    time, wave = clock(600e6, 0.5)
    wave[5000] = np.nan
    with pytest.raises(edges.MeasurementError):
        lvlbuf.pulse_shares(time, wave, VDD / 2)


@pytest.mark.parametrize("order", [(300e6, 600e6), (600e6, 300e6)])
def test_shortest_pulse_over_both_points_in_either_order(order):
    shares = {300e6: (301e6, 0.48, 0.52), 600e6: (598e6, 0.51, 0.47)}
    assert lvlbuf.shortest_pulse({target: shares[target] for target in order}) == (0.47, 600e6)


@pytest.mark.parametrize("f_hz", [293e6, 307e6, float("nan")])
def test_a_clock_off_its_target_fails(f_hz):
    with pytest.raises(edges.MeasurementError):
        lvlbuf.shortest_pulse({300e6: (f_hz, 0.5, 0.5), 600e6: (600e6, 0.5, 0.5)})


def test_a_share_out_of_range_fails():
    with pytest.raises(edges.MeasurementError):
        lvlbuf.shortest_pulse({600e6: (600e6, 1.2, -0.2)})


def test_no_point_fails():
    with pytest.raises(edges.MeasurementError):
        lvlbuf.shortest_pulse({})


def test_deck_loads_clk_pll_with_the_divider_and_the_mux():
    class Setting:
        vdd = 1.2

        def includes(self):
            return "* includes\n"

    text = lvlbuf.deck(Setting(), [(300e6, 5, 0.61), (600e6, 1, 0.643)], "duty")
    assert lvlbuf.RING_LOAD not in text
    assert "clorail_div" in text and "clorail_mux" in text
    # N = 6 (0110) at 300 MHz, then 12 (1100) at 600 MHz
    runs = text[text.index(".control"):]
    first, second = runs.split("tran ")[:2]
    assert "alter vn1 dc=1.2" in first and "alter vn3 dc=0" in first
    assert "alter vn1 dc=0" in second and "alter vn3 dc=1.2" in second
    assert "alter vb0 dc=1.2" in first and "alter vb2 dc=1.2" in first


def test_operating_points_by_target():
    assert ring.operating_point("typ", 300e6) == ring.OPERATING_POINTS_300["typ"]
    assert ring.operating_point("typ") == ring.OPERATING_POINTS["typ"]
    with pytest.raises(edges.MeasurementError):
        ring.operating_point("typ", 450e6)

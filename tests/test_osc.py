import numpy as np
import pytest

from benches import osc
from clorail import edges


def clock(frequency, stop=60e-9, start_frequency=None, step=5e-12):
    """Square-ish clock from 0 to 1.2 V; start_frequency runs before the bench's settle time."""
    time = np.arange(0, stop, step)
    rate = np.where(time < osc.SETTLE, start_frequency or frequency, frequency)
    phase = np.cumsum(rate) * step
    return time, 0.6 + 0.6 * np.tanh(8 * np.sin(2 * np.pi * phase))


@pytest.mark.parametrize("frequency", [713e6, 1.364e9])
def test_ring_frequency_reads_a_known_clock(frequency):
    time, wave = clock(frequency)
    assert osc.ring_frequency(time, wave, 0.6) == pytest.approx(frequency, rel=2e-3)


def test_ring_frequency_ignores_the_start_before_settle():
    time, wave = clock(700e6, start_frequency=350e6)
    assert osc.ring_frequency(time, wave, 0.6) == pytest.approx(700e6, rel=2e-3)


def test_ring_frequency_refuses_a_stopped_ring():
    time = np.arange(0, 60e-9, 5e-12)
    with pytest.raises(edges.MeasurementError):
        osc.ring_frequency(time, np.full_like(time, 0.9), 0.6)


def test_ring_frequency_refuses_too_few_edges():
    time, wave = clock(100e6)
    with pytest.raises(edges.MeasurementError):
        osc.ring_frequency(time, wave, 0.6)


def test_ring_frequency_refuses_garbled_input():
    time, wave = clock(700e6)
    wave[100] = np.nan
    with pytest.raises(edges.MeasurementError):
        osc.ring_frequency(time, wave, 0.6)
    with pytest.raises(edges.MeasurementError):
        osc.ring_frequency(time[::-1], wave, 0.6)
    with pytest.raises(edges.MeasurementError):
        osc.ring_frequency(time, wave[:-5], 0.6)


def test_window_holds_every_corner_in_rising_order():
    for corner, window in osc.WINDOW.items():
        low, high = window["vreg"]
        assert 0.7 < low < high < 1.05, corner
        assert window["f_hz"][0] < window["f_hz"][1], corner

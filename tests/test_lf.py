import numpy as np
import pytest

from benches import lf
from clorail import edges


def test_pump_current_holds_the_plan_product():
    assert lf.held_loop(6.5e3, 80e-12, 1.5e-12, 6.5e3).icp == pytest.approx(17e-6, rel=1e-9)
    assert lf.held_loop(6.5e3, 80e-12, 1.5e-12, 5.2e3).icp == pytest.approx(21.25e-6, rel=1e-9)


def test_plan_filter_gives_the_plan_bandwidth():
    figures = lf.held_loop(6.5e3, 80e-12, 1.5e-12, 6.5e3).figures()
    assert figures["bw_mhz"] == pytest.approx(3.291, abs=0.005)
    assert figures["peaking_db"] == pytest.approx(1.03, abs=0.01)


def test_drawn_resistor_twice_its_units_doubles_the_bandwidth():
    assert lf.held_loop(13e3, 80e-12, 1.5e-12, 6.5e3).figures()["bw_mhz"] == pytest.approx(7.14, abs=0.02)


def test_resistor_and_units_moving_together_keep_the_bandwidth():
    assert lf.held_loop(13e3, 80e-12, 1.5e-12, 13e3).figures()["bw_mhz"] == pytest.approx(3.45, abs=0.02)


def test_units_and_resistor_swapped_read_low():
    assert lf.held_loop(6.5e3, 80e-12, 1.5e-12, 13e3).figures()["bw_mhz"] == pytest.approx(1.51, abs=0.02)


@pytest.mark.parametrize("values", [
    (np.nan, 80e-12, 1.5e-12, 6.5e3),
    (6.5e3, 0.0, 1.5e-12, 6.5e3),
    (6.5e3, 80e-12, -1.5e-12, 6.5e3),
    (6.5e3, 80e-12, 1.5e-12, None),
])
def test_a_missing_or_garbled_value_fails(values):
    with pytest.raises(edges.MeasurementError):
        lf.held_loop(*values)


class Setting:
    def __init__(self, folder):
        self.folder = folder

    def includes(self):
        return "* models and cells\n"


def test_units_deck_draws_four_filter_units(tmp_path):
    deck = lf.units_deck(Setting(tmp_path))
    assert deck.count("rppd w=1e-06 l=6.06e-06") == 4
    assert "print units_r" in deck


def test_units_resistance_is_read_from_the_run(tmp_path, monkeypatch):
    monkeypatch.setattr(lf.blocks, "simulate", lambda deck, folder, name: "units_r = 6.506000e+03\n")
    assert lf.measure_units(Setting(tmp_path)) == pytest.approx(6506.0)


@pytest.mark.parametrize("log", ["", "units_r = -6.5e+03\n", "units_r = nan\n", "no figures here\n"])
def test_a_missing_or_garbled_units_run_fails(tmp_path, monkeypatch, log):
    monkeypatch.setattr(lf.blocks, "simulate", lambda deck, folder, name: log)
    with pytest.raises(edges.MeasurementError):
        lf.measure_units(Setting(tmp_path))

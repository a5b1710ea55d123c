import numpy as np
import pytest

from benches import pump_window
from clorail import edges, spice

VC = np.arange(0.55, 0.7501, 0.005)


def sloped(icp, rise):
    """A current that rises by rise (a share of icp) across the window."""
    return icp * (1 + rise * (VC - 0.55) / 0.2)


def test_worst_of_a_known_pump():
    sweeps = {8: (VC, sloped(12.7e-6, 0.0), sloped(12.7e-6, 0.04))}
    worst, code, vc = pump_window.window_mismatch(sweeps)
    assert worst == pytest.approx(200 * 0.04 / 2.04, rel=1e-6)
    assert code == 8
    assert vc == pytest.approx(0.75)


@pytest.mark.parametrize("order", [(1, 12), (12, 1)])
def test_worst_code_in_either_order_and_sign(order):
    # code 1 has up 3% high at the bottom of the window, code 12 down 4% high at the top
    cases = {
        1: (VC, sloped(6.6e-6 * 1.03, -0.03 / 1.03), sloped(6.6e-6, 0.0)),
        12: (VC, sloped(16.2e-6, 0.0), sloped(16.2e-6, 0.04)),
    }
    worst, code, vc = pump_window.window_mismatch({code: cases[code] for code in order})
    assert code == 12
    assert vc == pytest.approx(0.75)
    assert worst == pytest.approx(200 * 0.04 / 2.04, rel=1e-6)
    alone, _, vc_alone = pump_window.window_mismatch({1: cases[1]})
    assert alone == pytest.approx(200 * 0.03 / 2.03, rel=1e-6)
    assert vc_alone == pytest.approx(0.55)


def test_an_empty_table_fails():
    with pytest.raises(edges.MeasurementError):
        pump_window.window_mismatch({})


def test_a_garbled_current_fails():
    dn = sloped(12.7e-6, 0.0)
    dn[10] = np.nan
    with pytest.raises(edges.MeasurementError):
        pump_window.window_mismatch({8: (VC, sloped(12.7e-6, 0.0), dn)})


@pytest.mark.parametrize("scale", [0.0, -1.0])
def test_a_dead_or_reversed_current_fails(scale):
    with pytest.raises(edges.MeasurementError):
        pump_window.window_mismatch({8: (VC, sloped(12.7e-6, 0.0), scale * sloped(12.7e-6, 0.0))})


def test_a_sweep_short_of_the_window_fails():
    short = VC[VC <= 0.7]
    with pytest.raises(edges.MeasurementError):
        pump_window.window_mismatch({8: (short, np.full(short.size, 1e-5), np.full(short.size, 1e-5))})


def test_currents_of_unequal_length_fail():
    with pytest.raises(edges.MeasurementError):
        pump_window.window_mismatch({8: (VC, sloped(12.7e-6, 0.0), sloped(12.7e-6, 0.0)[:-1])})


def test_down_current_is_read_with_its_sign_turned(tmp_path):
    # the output source takes the up current in at its positive node and gives the down current out
    path = tmp_path / "dn_8.txt"
    np.savetxt(path, np.column_stack([VC, -sloped(12.7e-6, 0.0)]))
    vc, dn = pump_window.read_side(path, "dn")
    assert np.allclose(vc, VC)
    assert np.allclose(dn, 12.7e-6)
    np.savetxt(path, np.column_stack([VC, sloped(12.7e-6, 0.0)]))
    _, up = pump_window.read_side(path, "up")
    assert np.allclose(up, 12.7e-6)


def test_a_missing_or_garbled_sweep_fails(tmp_path):
    with pytest.raises(edges.MeasurementError):
        pump_window.read_side(tmp_path / "up_8.txt", "up")
    path = tmp_path / "up_8.txt"
    path.write_text("0.55 1e-5\n0.555 garbled\n")
    with pytest.raises(edges.MeasurementError):
        pump_window.read_side(path, "up")


class Setting:
    vdd = 1.2

    def includes(self):
        return ".include cells\n"


def test_deck_holds_each_side_on_at_every_code():
    deck = pump_window.window_deck(Setting(), [1, 12])
    # the inverters' inputs are low for the side held on
    up_run = deck.index("alter vup_in dc=0")
    assert deck.index("alter vupb_in dc=1.2", up_run) < deck.index("wrdata up_1.txt", up_run)
    assert deck.count("dc vout 0.55 0.7525 0.005") == 4
    for name in ("up_1", "dn_1", "up_12", "dn_12"):
        assert f"wrdata {name}.txt i(vout)" in deck
    # code 12 sets trim2 and trim3
    code12 = deck[deck.index("wrdata dn_1.txt"):]
    assert "alter vtrim0 dc=0" in code12 and "alter vtrim3 dc=1.2" in code12 and "alter vtrim2 dc=1.2" in code12
    assert spice.FIGURE.match("window_mismatch_pct = 1.234")

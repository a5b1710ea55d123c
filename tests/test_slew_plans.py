import pytest

from benches import model as bench
from clorail import model

VC = (0.5, 0.8)


def tuning(*rows_at_window):
    """Bands that run from f_low at 0.55 V to f_high at 0.75 V, straight lines."""
    rows = []
    for low, high in rows_at_window:
        slope = (high - low) / 0.2
        rows.append([low + slope * (vc - 0.55) for vc in VC])
    while len(rows) < 8:
        rows.append([100e6 + 10e6 * len(rows), 110e6 + 10e6 * len(rows)])
    return model.Tuning(VC, rows)


def test_reaches_inside_the_window_only():
    bands = tuning((480e6, 640e6))
    assert bench.reaches(bands, 0, 10) and bench.reaches(bands, 0, 12)
    assert not bench.reaches(bands, 0, 9) and not bench.reaches(bands, 0, 13)


def test_slew_starts_from_the_band_that_holds_both():
    # band 0 (N = 12) holds 500 to 600 MHz, so the start is 12
    both = tuning((480e6, 640e6), (400e6, 520e6))
    assert bench.slew_start(both, {12: (0, 5), 10: (1, 6)}) == 12
    # band 0 stops short of 500 MHz and band 1 (N = 10) holds both, so the start is 10
    low_band = tuning((520e6, 640e6), (450e6, 610e6))
    assert bench.slew_start(low_band, {12: (0, 5), 10: (1, 6)}) == 10
    # neither does
    neither = tuning((520e6, 640e6), (400e6, 580e6))
    assert bench.slew_start(neither, {12: (0, 5), 10: (1, 6)}) is None


def test_slew_plans_cover_every_reached_n_once_per_band():
    # band 0 reaches 9 to 12 (450 to 640 MHz), band 1 reaches 6 to 8 (290 to 420 MHz)
    bands = tuning((440e6, 640e6), (290e6, 420e6))
    chosen = {12: (0, 5), 11: (0, 5), 10: (0, 6), 9: (0, 6), 8: (1, 3), 7: (1, 3), 6: (1, 4)}
    plans = bench.slew_plans(bands, chosen)
    assert plans == [(9, [10, 11, 12]), (6, [7, 8])]
    # a start inside the range walks down in one run and up in another
    chosen = {12: (0, 5), 11: (0, 5), 10: (0, 6), 9: (1, 6), 8: (1, 3), 7: (1, 3), 6: (1, 4)}
    bands = tuning((440e6, 640e6), (290e6, 470e6))
    assert bench.slew_plans(bands, chosen) == [(10, [9]), (10, [11, 12]), (6, [7, 8, 9])]


def test_a_band_that_reaches_no_other_n_has_no_plan():
    bands = tuning((590e6, 610e6), (295e6, 305e6))
    chosen = {n: (0 if n > 9 else 1, 5) for n in range(6, 13)}
    assert bench.slew_plans(bands, chosen) == []


def test_failed_checks_keep_only_their_prefixes():
    checks = [
        {"name": "cold: start us", "ok": False, "value": 1.2},
        {"name": "slew up: tile kept on clk_pll", "ok": False, "value": 3e-6},
        {"name": "slew down: band kept", "ok": True, "value": 1},
    ]
    assert bench.failed_checks(checks, ("slew",)) == ["slew up: tile kept on clk_pll (3e-06)"]
    assert len(bench.failed_checks(checks)) == 2
    assert bench.failed_checks(checks, ("N = ",)) == []


def test_supply_code_of_each_corner():
    assert bench.supply_code(1.14) == 1
    assert bench.supply_code(1.2) == 2
    assert bench.supply_code(1.26) == 3
    assert [bench.supply_code(vdd) for vdd in (1.179, 1.18, 1.219, 1.22)] == [1, 2, 2, 3]


@pytest.mark.parametrize("vdd", [1.139, 1.261, 0.0, 12.0, float("nan")])
def test_supply_outside_the_ranges_fails(vdd):
    with pytest.raises(ValueError):
        bench.supply_code(vdd)


def test_supply_that_is_no_number_fails():
    with pytest.raises((TypeError, ValueError)):
        bench.supply_code(None)
    with pytest.raises(ValueError):
        bench.supply_code("1.2 V")

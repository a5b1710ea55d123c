import importlib.util
from pathlib import Path

import numpy as np
import pytest

from clorail import edges

SPEC = importlib.util.spec_from_file_location(
    "trim_range", Path(__file__).resolve().parent.parent / "tools" / "trim_range.py")
trim_range = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(trim_range)

CASES = Path(__file__).resolve().parent / "cases"


def straight(curves):
    """Tuning rows of straight bands {band: (f at 0.55 V, f at 0.75 V)}."""
    return [{"band": band, "vc": vc, "f_hz": low + (high - low) * (vc - 0.55) / 0.2}
            for band, (low, high) in curves.items() for vc in (0.55, 0.65, 0.75)]


def need(gain):
    return 17e-6 * 1.4e9 / 12 / (gain * 50e6)


def test_need_follows_the_relative_gain_at_lock():
    # 2 GHz/V: 6.67 per volt at 300 MHz and 3.33 per volt at 600 MHz
    found = trim_range.needed_currents(straight({0: (250e6, 650e6)}), 6.5e3, scales=(1.0,))
    by_ratio = {entry[0]: entry for entry in found}
    assert by_ratio[6][3] == pytest.approx(0.575)
    assert by_ratio[6][4] == pytest.approx(2e9 / 300e6)
    assert by_ratio[6][5] == pytest.approx(need(2e9 / 300e6))
    assert by_ratio[12][5] == pytest.approx(need(2e9 / 600e6))
    assert by_ratio[12][5] == pytest.approx(2 * by_ratio[6][5])


def test_need_scales_with_the_filter_resistor():
    rows = straight({0: (250e6, 650e6)})
    typical = trim_range.needed_currents(rows, 6.5e3, scales=(1.0,))
    high = trim_range.needed_currents(rows, 13e3, scales=(1.0,))
    assert high[0][5] == pytest.approx(typical[0][5] / 2)


def test_a_faster_drawn_ring_locks_lower_on_the_schematic_curve():
    found = trim_range.needed_currents(straight({0: (200e6, 700e6)}), 6.5e3, scales=(1.0, 1.25))
    schematic = [entry for entry in found if entry[0] == 12 and entry[2] == 1.0][0]
    drawn = [entry for entry in found if entry[0] == 12 and entry[2] == 1.25][0]
    assert drawn[3] == pytest.approx(0.55 + 0.2 * (480e6 - 200e6) / 500e6)
    assert drawn[3] < schematic[3]


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_summary_takes_least_and_greatest_in_either_order(order):
    curves = {0: (250e6, 650e6), 1: (280e6, 620e6)}
    rows = straight({band: curves[band] for band in order})
    found = trim_range.needed_currents(rows, 6.5e3, scales=(1.0,))
    codes = np.linspace(5e-6, 20e-6, 16)
    least, _, most, _ = trim_range.summary(found, codes)
    # band 0 is steeper, so it needs the least at N = 6; band 1 the most at N = 12
    assert (least[0], least[1]) == (6, 0)
    assert (most[0], most[1]) == (12, 1)
    assert least[5] == pytest.approx(need(2e9 / 300e6))
    assert most[5] == pytest.approx(need(1.7e9 / 600e6))


@pytest.mark.parametrize("current, code", [(5e-6, 0), (12.6e-6, 8), (3e-6, 0), (30e-6, 15)])
def test_code_for_takes_the_nearest_and_clamps(current, code):
    codes = [5e-6 + index * 1e-6 for index in range(16)]
    found, off = trim_range.code_for(current, codes)
    assert found == code
    assert off == pytest.approx(codes[code] / current - 1)


def test_a_ratio_that_no_band_reaches_fails():
    with pytest.raises(edges.MeasurementError):
        trim_range.needed_currents(straight({0: (400e6, 650e6)}), 6.5e3, scales=(1.0,))


def test_a_falling_band_fails():
    with pytest.raises(edges.MeasurementError):
        trim_range.needed_currents(straight({0: (650e6, 250e6)}), 6.5e3)


def test_pump_log_reads_every_code(tmp_path):
    log = tmp_path / "cp.log"
    log.write_text("".join(f"icp_code{code}_ua = {5 + code}\n" for code in range(16)) + "r_filter_kohm = 6.5\n")
    currents, resistor = trim_range.pump_log(log)
    assert currents[0] == pytest.approx(5e-6)
    assert currents[15] == pytest.approx(20e-6)
    assert resistor == pytest.approx(6.5e3)


def test_pump_log_with_a_code_missing_fails(tmp_path):
    log = tmp_path / "cp.log"
    log.write_text("".join(f"icp_code{code}_ua = {5 + code}\n" for code in range(15)) + "r_filter_kohm = 6.5\n")
    with pytest.raises(edges.MeasurementError):
        trim_range.pump_log(log)


def test_garbled_tuning_table_fails():
    with pytest.raises(edges.MeasurementError):
        trim_range.tuning_rows(CASES / "wrdata_garbled.txt")

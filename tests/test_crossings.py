import importlib.util
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location(
    "crossings", Path(__file__).resolve().parent.parent / "tools" / "crossings.py")
crossings = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(crossings)


def pfd(lead_up=1440, lead_dn=440, lag_up=440, lag_dn=1440, even_up=457, even_dn=457):
    return {"lead_up_ps": lead_up, "lead_dn_ps": lead_dn, "lag_up_ps": lag_up, "lag_dn_ps": lag_dn,
            "even_up_ps": even_up, "even_dn_ps": even_dn}


def test_pfd_passes_a_right_detector():
    assert crossings.judge_pfd(pfd())[1]


@pytest.mark.parametrize("change", [
    dict(lead_up=440, lead_dn=1440),
    dict(lag_up=1440, lag_dn=440),
    dict(lead_up=940),
    dict(even_up=470),
    dict(even_up=100, even_dn=100),
])
def test_pfd_fails_a_swapped_halved_or_unequal_pulse(change):
    assert not crossings.judge_pfd(pfd(**change))[1]


def ratios(wrong=None):
    figures = {}
    for n in (6, 7, 11, 12):
        for mhz in (600, 800, 1000, 1200):
            for side in ("min", "max"):
                figures[f"ratio_{side}_n{n}_mhz{mhz}"] = n
    if wrong:
        figures[wrong] = 0.0
    return figures


def test_div_passes_exact_counts():
    assert crossings.judge_div(ratios()) == ("every N counts at 600 to 1200 MHz", True)


def test_div_names_the_miscount():
    text, good = crossings.judge_div(ratios("ratio_min_n11_mhz1200"))
    assert not good
    assert "n11_mhz1200" in text


def test_div_with_too_few_points_fails():
    figures = ratios()
    figures.pop("ratio_max_n12_mhz1200")
    with pytest.raises(crossings.Missing):
        crossings.judge_div(figures)


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_lvlbuf_takes_the_shortest_pulse_in_either_order(order):
    values = {"a": 44.0, "b": 49.0}
    figures = {f"duty_high_pct_vreg730_mhz{index}": 50.0 for index in range(16)}
    for key in order:
        figures[f"duty_low_pct_{key}"] = values[key]
    text, good = crossings.judge_lvlbuf(figures)
    assert not good
    assert "44.0%" in text and "duty_low_pct_a" in text


def test_regulator_limits():
    figures = {"pm_deg": 75.0, "closed_bw_hz": 95e6, "noise_max_above_1mhz_nv": 11.4}
    assert crossings.judge_regulator(figures)[1]
    assert not crossings.judge_regulator({**figures, "pm_deg": 55.0})[1]
    assert not crossings.judge_regulator({**figures, "closed_bw_hz": 40e6})[1]
    assert not crossings.judge_regulator({**figures, "noise_max_above_1mhz_nv": 16.0})[1]


def test_ring_duty_on_both_outputs():
    figures = {"f_mhz": 600.0, "duty_osc_pct": 50.5, "duty_oscb_pct": 50.1}
    assert crossings.judge_ring(figures)[1]
    assert not crossings.judge_ring({**figures, "duty_oscb_pct": 57.6})[1]
    assert not crossings.judge_ring({**figures, "duty_osc_pct": 42.0})[1]


def test_filter_presets_must_bracket_the_window():
    figures = {"preset0_mv": 519.0, "preset3_mv": 804.0, "settle_rise_ns": 148.0, "settle_fall_ns": 167.0}
    assert crossings.judge_filter(figures)[1]
    assert not crossings.judge_filter({**figures, "preset0_mv": 577.0})[1]
    assert not crossings.judge_filter({**figures, "settle_fall_ns": 484.0})[1]


def test_pump_mismatch_and_order_of_codes():
    figures = {"mismatch_max_pct": 2.2, "droop_max_pct": 1.0, "icp_ua": 11.0, "icp_r_per_vdd": 0.06,
               "icp_code0_ua": 5.3, "icp_code15_ua": 16.0}
    assert crossings.judge_pump(figures)[1]
    assert not crossings.judge_pump({**figures, "mismatch_max_pct": 11.0})[1]
    assert not crossings.judge_pump({**figures, "icp_code0_ua": 16.0, "icp_code15_ua": 5.3})[1]


def test_bias_must_start_within_a_microsecond():
    figures = {"start_us": 1.01, "restart_us": 0.24, "ib_cp_ua": 10.1}
    assert crossings.judge_bias(figures)[1]
    assert not crossings.judge_bias({**figures, "start_us": 2.5})[1]


@pytest.mark.parametrize("judge", [crossings.judge_bias, crossings.judge_pfd, crossings.judge_pump,
                                   crossings.judge_filter, crossings.judge_regulator, crossings.judge_ring,
                                   crossings.judge_lvlbuf, crossings.judge_div])
def test_an_empty_log_fails(judge):
    with pytest.raises(crossings.Missing):
        judge({})

import importlib.util
import re
from pathlib import Path

import numpy as np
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


def regulator(**change):
    figures = {"ib_ua": 16.3, "band": 0, "vc": 0.66, "rload_ohm": 171.7, "vload_v": 0.552}
    for mode in ("cancel", "fallback"):
        figures.update({f"margin_{mode}_deg": 66.0, f"dc_gain_{mode}_db": 51.3,
                        f"closed_bw_{mode}_hz": 95e6, f"noise_{mode}_nv": 11.4})
    return {**figures, **change}


def test_regulator_limits_in_both_modes():
    text, good = crossings.judge_regulator(regulator())
    assert good
    assert "cancel 66.0 degrees, DC loop gain 51.3 dB, closed loop 95.0 MHz" in text
    assert "fallback 66.0 degrees" in text and "load 171.7 Ohm to 0.552 V" in text


@pytest.mark.parametrize("change", [
    dict(margin_fallback_deg=54.7),
    dict(margin_cancel_deg=59.9),
    dict(dc_gain_cancel_db=31.9),
    dict(dc_gain_fallback_db=39.9),
    dict(closed_bw_fallback_hz=40e6),
    dict(noise_cancel_nv=16.0),
])
def test_regulator_misses_in_either_mode(change):
    assert not crossings.judge_regulator(regulator(**change))[1]


def test_regulator_without_one_mode_fails():
    figures = {key: value for key, value in regulator().items() if "fallback" not in key}
    with pytest.raises(crossings.Missing):
        crossings.judge_regulator(figures)


def psr_figures(worst=31.0):
    return {"pushing_mhz_per_v": worst, "dc_mhz_per_v": -worst, "push_3000k_mhz_per_v": 12.0,
            "push_4000k_mhz_per_v": 14.5, "f0_mhz": 600.4, "band": 4, "vc": 0.652}


def test_psr_holds_the_pushing_row():
    text, good = crossings.judge_psr(psr_figures())
    assert good
    assert "worst 31.00 MHz/V (DC -31.00, 3 MHz 12.00, 4 MHz 14.50) at 600.4 MHz in band 4" in text
    assert not crossings.judge_psr(psr_figures(43.0))[1]


def single_pole(frequency, pole_hz):
    return (1 / 0.75) / (1 + 1j * frequency / pole_hz)


FREQUENCY = np.logspace(3, np.log10(5e9), 400)


def test_closed_bandwidth_of_a_single_pole():
    assert crossings.closed_bandwidth(FREQUENCY, single_pole(FREQUENCY, 80e6)) == pytest.approx(80e6, rel=0.01)


def test_closed_bandwidth_past_the_peak():
    # two poles with Q = 1 peak and fall through -3 dB at 1.272 times their natural frequency
    x = FREQUENCY / 50e6
    response = 1 / (1 - x ** 2 + 1j * x)
    assert crossings.closed_bandwidth(FREQUENCY, response) == pytest.approx(1.272 * 50e6, rel=0.01)


def test_closed_bandwidth_takes_the_last_fall():
    frequency = np.array([1e3, 1e4, 1e5, 1e6, 1e7, 1e8, 1e9])
    response = np.array([1.0, 1.0, 0.5, 1.0, 1.0, 0.5, 0.3])
    assert 1e7 < crossings.closed_bandwidth(frequency, response) < 1e8


@pytest.mark.parametrize("frequency, response", [
    (FREQUENCY, np.ones(FREQUENCY.size)),
    (FREQUENCY, np.append(single_pole(FREQUENCY[:-1], 80e6), np.nan)),
    (FREQUENCY[::-1], single_pole(FREQUENCY, 80e6)),
    (FREQUENCY, single_pole(FREQUENCY[:-1], 80e6)),
    (FREQUENCY, np.append(0, single_pole(FREQUENCY[1:], 80e6))),
    ([], []),
])
def test_closed_bandwidth_of_a_garbled_or_flat_response_fails(frequency, response):
    with pytest.raises(crossings.edges.MeasurementError):
        crossings.closed_bandwidth(frequency, response)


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
                                   crossings.judge_lvlbuf, crossings.judge_div, crossings.judge_psr])
def test_an_empty_log_fails(judge):
    with pytest.raises(crossings.Missing):
        judge({})


def test_passives_header_crosses_the_corner():
    header = crossings.spice.corner_header("slow", temp=-40, passives="bcs")
    assert "cornerMOSlv.lib mos_ss\n" in header
    assert "res_bcs" in header and "cap_bcs" in header and "res_wcs" not in header
    assert ".temp -40" in header and ".param vdd=1.14" in header


def test_plain_header_keeps_the_corner_passives():
    header = crossings.spice.corner_header("fast")
    assert "res_bcs" in header and "mos_ff\n" in header and "mismatch" not in header


def test_unknown_passive_corner_fails():
    with pytest.raises(ValueError):
        crossings.spice.corner_header("typ", passives="nokit")


def test_range_needs_both_ends_and_overlap():
    figures = {"range_low_mhz": 283.5, "range_high_mhz": 1358.2, "overlap_min_pct": 75.3,
               "window_low_v": 0.55, "window_high_v": 0.75}
    assert crossings.judge_range(figures)[1]
    assert not crossings.judge_range({**figures, "range_low_mhz": 326.7})[1]
    assert not crossings.judge_range({**figures, "range_high_mhz": 564.0})[1]
    assert not crossings.judge_range({**figures, "overlap_min_pct": -2.0})[1]
    with pytest.raises(crossings.Missing):
        crossings.judge_range({})


SCHEMATIC = """** sch_path: xschem/clorail_bias.sch
.subckt clorail_bias vdd vss en ib_cp ib_reg ib_buf
XMP3 nbias pbias vdd vdd sg13_lv_pmos w=12u l=2u ng=2 m=1
.ends
** sch_path: xschem/clorail_osc.sch
.subckt clorail_osc vdd vss gate vreg band0 band1 band2 osc oscb
XMPASS vreg gate vdd vdd sg13_lv_pmos w=320u l=0.13u ng=64 m=1
.ends
.subckt clorail_regamp vdd vss vc vreg gate ff_en en ib
XMBIAS ib ib vss vss sg13_lv_nmos w=2u l=1u ng=1 m=1
.ends
"""

EXTRACTED = """* written by tools/merge_fingers.py from magic: 175 fingers as 34 devices
* clorail_osc, extracted by Magic
.subckt clorail_osc vdd vss gate vreg band0 band1 band2 osc oscb
X0 split tap vss vss sg13_lv_nmos w=2u l=0.13u ng=1
C0 vreg vss 1.5f
.ends
"""


def test_drawn_block_takes_the_place_of_the_schematic_one():
    cells = crossings.drawn_block(SCHEMATIC, "clorail_osc", EXTRACTED)
    assert "XMPASS" not in cells
    assert "X0 split tap" in cells and "C0 vreg vss 1.5f" in cells
    assert cells.count(".subckt clorail_osc") == 1
    assert "XMP3 nbias" in cells and "XMBIAS ib" in cells
    assert cells.index("clorail_bias") < cells.index("X0 split") < cells.index("clorail_regamp")
    assert "* clorail_osc, extracted by Magic" in cells


@pytest.mark.parametrize("extracted", [
    "",
    EXTRACTED.replace("clorail_osc vdd", "clorail_oscx vdd"),
    EXTRACTED.replace(".ends\n", ""),
    EXTRACTED.replace("* clorail_osc, extracted by Magic\n", ""),
    EXTRACTED + EXTRACTED,
])
def test_a_missing_or_garbled_extracted_block_fails(extracted):
    with pytest.raises(crossings.Missing):
        crossings.drawn_block(SCHEMATIC, "clorail_osc", extracted)


def test_cells_without_the_block_fail():
    with pytest.raises(crossings.Missing):
        crossings.drawn_block(SCHEMATIC.replace("clorail_osc vdd", "clorail_other vdd"), "clorail_osc", EXTRACTED)


REGAMP = """* clorail_regamp, extracted by Magic
.subckt clorail_regamp vdd vss vc vreg gate ff_en en ib
X0 vdd pb1 f2 vdd sg13_lv_pmos w=160u l=1u ng=16
.ends clorail_regamp
"""


def test_every_drawn_block_is_taken_from_its_extraction(tmp_path):
    (tmp_path / "clorail_osc.merged.spice").write_text(EXTRACTED)
    (tmp_path / "clorail_regamp.merged.spice").write_text(REGAMP)
    cells = crossings.drawn_blocks(SCHEMATIC, ["clorail_osc", "clorail_regamp"], tmp_path)
    assert "XMPASS" not in cells and "XMBIAS" not in cells
    assert "X0 vdd pb1 f2" in cells and "X0 split tap" in cells
    assert "XMP3 nbias" in cells


def test_a_drawn_block_without_its_extraction_fails(tmp_path):
    (tmp_path / "clorail_osc.merged.spice").write_text(EXTRACTED)
    with pytest.raises(crossings.Missing):
        crossings.drawn_blocks(SCHEMATIC, ["clorail_osc", "clorail_regamp"], tmp_path)
    with pytest.raises(crossings.Missing):
        crossings.drawn_blocks(SCHEMATIC, [], tmp_path)


def test_the_drawn_blocks_are_the_layout_scripts():
    scripts = sorted(path.stem for path in (crossings.ROOT / "layout").glob("clorail_*.py"))
    assert crossings.DRAWN == [name for name in scripts if name != "clorail_top"]
    assert "draw" not in crossings.DRAWN and "clorail_osc" in crossings.DRAWN


def test_the_table_names_the_extracted_blocks():
    result = {"block": "ring", "deck": "osc_outputs", "crossing": "slow_cold", "figure": "x",
              "pass": True, "seconds": 1, "folder": "build/crossings/slow_cold/osc_outputs",
              "commit": "abc1234"}
    assert "schematic blocks" in crossings.table([result])
    result["cells"] = "drawn blocks extracted (clorail_osc, clorail_regamp), the other blocks schematic"
    assert "at abc1234, extracted clorail_osc, clorail_regamp" in crossings.table([result])


def test_a_missing_node_fails():
    log = "Warning : IC on non-existent node - xosc.ring1, ignored\n   Please check line .ic v(xosc.ring1)=0\n"
    with pytest.raises(crossings.Missing, match="xosc.ring1"):
        crossings.check_nodes(log)
    with pytest.raises(crossings.Missing):
        crossings.check_nodes("Warning : Nodeset on non-existent node - zzz, ignored\n")
    assert crossings.check_nodes("vreg_op = 0.85\n") == "vreg_op = 0.85\n"


LOOP = """.param x=1
vinj gate_pass gate dc 0 ac 0
.control
op
* double injection: regamp_cancel
alter vff dc=0
* double injection: regamp_fallback
.endc
.end
"""


def test_the_loop_is_cut_by_the_regamp_bench_runs():
    body = crossings.cut_loop(LOOP, ["X13 vreg gate vdd vdd sg13_lv_pmos w=320u"])
    assert "double injection" not in body
    assert crossings.regamp.injection_runs("regamp_cancel") in body
    assert crossings.regamp.injection_runs("regamp_fallback") in body
    assert body.index("regamp_cancel_voltage") < body.index("alter vff dc=0") < body.index("regamp_fallback_voltage")
    assert body.index(".subckt ring_supply vdd vss gate vreg\nX13 vreg gate") < body.index(".control")


@pytest.mark.parametrize("body, supply", [
    (LOOP.replace("* double injection: regamp_fallback\n", ""), ["X13 vreg gate vdd vdd sg13_lv_pmos"]),
    (LOOP.replace("regamp_fallback", "regamp_cancel"), ["X13 vreg gate vdd vdd sg13_lv_pmos"]),
    (LOOP, []),
    (LOOP.replace(".control", "").replace(".end\n", ""), ["X13 vreg gate vdd vdd sg13_lv_pmos"]),
])
def test_a_loop_without_its_marks_or_supply_fails(body, supply):
    with pytest.raises(crossings.Missing):
        crossings.cut_loop(body, supply)


def test_the_regulator_deck_leaves_its_point_to_the_crossing():
    body = (crossings.DECKS / "regamp_loop.sp").read_text()
    assert sorted(crossings.INJECTION.findall(body)) == ["regamp_cancel", "regamp_fallback"]
    assert not re.search(r"(?m)^\.param\b.*\b(vc_set|rload|vload)\s*=", body)
    assert "lbreak" not in body


def test_plain_runs_refuse_the_regulator_deck(tmp_path):
    with pytest.raises(crossings.Missing):
        crossings.deck_figures(type("Setting", (), {"folder": tmp_path})(), "regamp_loop")


@pytest.mark.parametrize("text, count", [("3", 3), ("1", 1)])
def test_workers_count(text, count):
    assert crossings.workers(text) == count


@pytest.mark.parametrize("text", ["0", "-2", "three", "", None])
def test_a_garbled_count_of_workers_fails(text):
    with pytest.raises(crossings.argparse.ArgumentTypeError):
        crossings.workers(text)


def test_psr_runs_at_every_crossing_first_and_slow_cold_first():
    asked = crossings.pairs(["bias", "psr"], list(crossings.CROSSINGS))
    assert asked[:4] == [("psr", "slow_cold"), ("psr", "fast_hot"), ("psr", "slow_bcs"), ("psr", "fast_wcs")]
    assert len(asked) == 8
    assert crossings.pairs(["psr"], ["fast_wcs", "slow_cold"]) == [("psr", "fast_wcs"), ("psr", "slow_cold")]


class Plain:
    def includes(self, top=False):
        return ".include cells.spice\n" + (".include top.spice\n" if top else "")


def test_started_ring_holds_ring1_and_leaves_the_setting_alone():
    plain = Plain()
    kicked = crossings.started(plain)
    assert kicked.includes().endswith(".ic v(xosc.ring1)=0\n")
    assert kicked.includes().startswith(".include cells.spice\n")
    assert ".include top.spice" in kicked.includes(True)
    assert ".ic" not in plain.includes()


DECK = """.param vc_set=0.55 b0=1
xosc vdd 0 gate vreg band0 band1 band2 osc oscb clorail_osc
.control
op
.endc
.end
"""


def test_params_go_after_the_deck_own_and_before_its_control():
    body = crossings.with_params(DECK, ["vc_set=0.491", "b2=1"])
    assert body.index(".param vc_set=0.55") < body.index(".param vc_set=0.491")
    assert body.index(".param b2=1") < body.index(".control")
    assert crossings.with_params(DECK, []) == DECK


@pytest.mark.parametrize("params, body", [
    (["vc_set"], DECK),
    (["=0.5"], DECK),
    (["vc_set=0.5"], DECK.replace(".control\nop\n.endc\n.end\n", "")),
])
def test_a_garbled_parameter_or_deck_fails(params, body):
    with pytest.raises(crossings.Missing):
        crossings.with_params(body, params)

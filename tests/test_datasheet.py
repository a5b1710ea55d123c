import importlib.util
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"

SPEC = importlib.util.spec_from_file_location("datasheet", ROOT / "tools" / "datasheet.py")
datasheet = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(datasheet)

TOP = """* test top
.subckt clorail_top vdd vss ref_in en ff_en band[0] band[1] band[2] trim[0] trim[1] trim[2] trim[3] hold
+ n[0] n[1] n[2] n[3] div_rstb preset psel[0] psel[1] pfd_rst sel mux_escape mux_rstb clk_tile clk_pll clk_pre fb
x1 vdd vss something
.ends clorail_top
"""


@pytest.fixture
def run(tmp_path):
    """A run folder laid out as signoff leaves it, from the cases."""
    for config, prefix in (("clorail", "datasheet_"), ("clorail_osc", "datasheet_osc_")):
        spec = tmp_path / "signoff" / config / "spec"
        spec.mkdir(parents=True)
        shutil.copy(CASES / f"{prefix}table.md", spec / "table.md")
        shutil.copy(CASES / f"{prefix}values.csv", spec / "values.csv")
        shutil.copy(CASES / f"{prefix}report.json", spec.parent / "report.json")
    shutil.copy(CASES / "datasheet_pending", tmp_path / "pending")
    return tmp_path


def arguments(run, *more):
    return ["--run", str(run / "signoff"), "--out", str(run / "datasheet.md"),
            "--config", str(CASES / "datasheet_clorail.toml"), "--drawn", f"clorail_osc={CASES / 'datasheet_osc.toml'}",
            "--pending", str(run / "pending"), "--top", str(run / "clorail_top.spice"), *more]


def build(run, *more):
    assert datasheet.main(arguments(run, *more)) == 0
    return (run / "datasheet.md").read_text()


def fails(run, capsys, reason, *more):
    assert datasheet.main(arguments(run, *more)) == 1
    assert not (run / "datasheet.md").exists()
    assert reason in capsys.readouterr().err


def line_of(text, row):
    found = [line for line in text.splitlines() if line.startswith(f"| {row} |")]
    assert len(found) == 1, row
    return found[0]


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def test_sheet_names_its_maker_and_run(run):
    text = build(run)
    first = text.splitlines()[2]
    assert "tools/datasheet.py" in first
    assert "SIGNOFF OPEN" in first and "SIGNOFF PASS" in first
    assert "commit not known" in first


def test_figures_by_corner(run):
    text = build(run)
    assert line_of(text, "range_high") == ("| range_high | at least 600 | 1073 | 777.7 | 1477 | 777.7 | 1477 | MHz "
                                           "| vco | extracted | met on the schematic |")
    assert line_of(text, "pushing_fallback").startswith("| pushing_fallback | at most 120 | 24.6 | 37.51 | 16.05 |")



def test_sources_listed_are_the_ones_used(run):
    text = build(run)
    sources = text[text.index("Sources:"):]
    assert "- extracted: every block" in sources
    assert "- RTL:" in sources
    assert "- schematic:" not in sources
    # no regulator run in the case, so its source is left out
    assert "- extracted regulated ring:" not in sources
    assert "on the schematic\" means" in text


def test_retarget_modes_by_corner(run):
    text = build(run)
    assert line_of(text, "slew of N 10 to 12 and back, overshoot, %") == "| slew of N 10 to 12 and back, overshoot, % | at most 1 | 0.32 | 0.35 | 0.31 |"
    assert line_of(text, "warm relock 600 to 300 to 600 MHz, us") == "| warm relock 600 to 300 to 600 MHz, us | at most 2.5 | 1 | 1.42 | 1.38 |"

def test_worst_sample_in_both_orders(run):
    # the worse sample comes second at typ and first at slow
    row = line_of(build(run), "pushing_cancel_mismatch")
    assert row.startswith("| pushing_cancel_mismatch | at most 40 | 6.75 | 17.24 |  | 5.9 | 17.24 |")


def test_worst_follows_the_limit():
    low = {"name": "low", "max": 10}
    high = {"name": "high", "min": 600}
    assert datasheet.worst(low, [3.0, 7.0]) == 7.0
    assert datasheet.worst(low, [7.0, 3.0]) == 7.0
    assert datasheet.worst(high, [650.0, 900.0]) == 650.0
    assert datasheet.worst(high, [900.0, 650.0]) == 650.0
    assert datasheet.worst({"name": "spur", "max": -35}, [-52.0, -48.2]) == -48.2


def test_rows_with_one_about_keep_their_corners(run):
    text = build(run)
    assert line_of(text, "lock_typ").startswith("| lock_typ | at most 100 | 50.3 |  |  |")
    assert line_of(text, "lock").startswith("| lock | at most 100 | 50.3 | 43.3 | 27.6 |")


def test_stretch_and_pending_rows(run):
    text = build(run)
    assert line_of(text, "reference_spur (stretch)").startswith("| reference_spur (stretch) | at most -35 | -50 | -52 | -48.2 |")
    pump = line_of(text, "pump_match")
    # sampled at typ alone, and the status column
    assert pump.startswith("| pump_match | at most 10 | not measured |  |  |")
    assert pump.count("not measured") == 2
    assert "- pump_match: the pump bench with ten samples is not built yet." in text


def test_modes_and_drawn_block(run):
    text = build(run)
    assert "| cancellation on | at most 40 | 5.14 | 15.12 | 3.71 |" in text
    assert "| fallback | at most 120 | 24.6 | 37.51 | 16.05 |" in text
    assert "| LVS | pass | 90 devices and 9 ports match |" in text
    assert "170,101 um2" in text and "866 fF" in text
    assert line_of(text, "osc_range_high").startswith("| osc_range_high | at least 600 | 1067 | 774.8 | 1465 |")


def test_registers_from_the_package(run):
    text = build(run)
    assert "| 0x00 | N | 12 |" in text
    assert "| 0x02 | OVERRIDE | 0x180 |" in text
    assert "| 0x03 | STATUS | read only |" in text
    assert "| 0x07 | LAST_GOOD | 0x83, read only |" in text
    assert "| 0x0b | SUPPLY | 0 |" in text
    assert "| 0x10 to 0x1f | TRIM_TABLE | 30, 34, 38, 43, 47, 51, 55, 60, 64, 68, 73, 77, 81, 85, 89, 94 |" in text


def test_top_ports_from_its_netlist(run):
    (run / "clorail_top.spice").write_text(TOP)
    text = build(run)
    assert "order of the `.subckt` line" in text
    assert "| `clk_tile` | out |" in text


def test_top_with_other_ports_fails(run, capsys):
    (run / "clorail_top.spice").write_text(TOP.replace(" mux_rstb", " mux_reset"))
    fails(run, capsys, "differ from the datasheet's")


def test_top_missing_and_not_pending_fails(run, capsys):
    edit(run / "pending", "clorail_top ", "clorail_mux ")
    fails(run, capsys, "clorail_top is not pending")


def test_missing_table_fails(run, capsys):
    (run / "signoff" / "clorail" / "spec" / "table.md").unlink()
    fails(run, capsys, "No such file")


def test_missing_values_fail(run, capsys):
    (run / "signoff" / "clorail_osc" / "spec" / "values.csv").unlink()
    fails(run, capsys, "No such file")


def test_missing_report_fails(run, capsys):
    (run / "signoff" / "clorail_osc" / "report.json").unlink()
    fails(run, capsys, "No such file")


def test_garbled_value_fails(run, capsys):
    edit(run / "signoff" / "clorail" / "spec" / "values.csv", "lock,slow,43.3,", "lock,slow,43.3x,")
    fails(run, capsys, "'43.3x' is not a number")


def test_short_value_line_fails(run, capsys):
    edit(run / "signoff" / "clorail" / "spec" / "values.csv", "lock,slow,43.3,ps,schematic", "lock,slow,43.3")
    fails(run, capsys, "3 fields, 5 expected")


def test_unknown_corner_fails(run, capsys):
    edit(run / "signoff" / "clorail" / "spec" / "values.csv", "lock,slow,", "lock,cold,")
    fails(run, capsys, "'cold' is no corner")


def test_table_without_a_column_fails(run, capsys):
    edit(run / "signoff" / "clorail" / "spec" / "table.md", "| 50.3 | ps | typ | 27.6 |", "| 50.3 | ps | 27.6 |")
    fails(run, capsys, "7 columns, 8 expected")


def test_table_that_disagrees_with_values_fails(run, capsys):
    edit(run / "signoff" / "clorail" / "spec" / "table.md", "| 16.05 | 37.51 |", "| 16.05 | 38.51 |")
    fails(run, capsys, "greatest 38.51 in the table")


def test_missing_row_fails(run, capsys):
    edit(run / "signoff" / "clorail" / "spec" / "table.md",
         "| pushing, cancellation off | at most 120 | 37.51 | MHz/V | slow | 16.05 | 37.51 | met on the schematic |\n", "")
    fails(run, capsys, "pushing_fallback is not in the run's table")


def test_missing_corner_fails(run, capsys):
    edit(run / "signoff" / "clorail" / "spec" / "values.csv", "lock,fast,27.6,ps,schematic\n", "")
    edit(run / "signoff" / "clorail" / "spec" / "table.md", "| 27.6 | 50.3 |", "| 43.3 | 50.3 |")
    fails(run, capsys, "lock has no value at fast")


def test_unmeasured_row_must_be_pending(run, capsys):
    edit(run / "pending", "clorail:spec:pump_match", "clorail:spec:pump_spur")
    fails(run, capsys, "not measured and is not pending")


def test_partial_run_says_so(run):
    (run / "signoff" / "clorail" / "report.json").unlink()
    edit(run / "signoff" / "clorail" / "spec" / "table.md",
         "| pushing, cancellation off | at most 120 | 37.51 | MHz/V | slow | 16.05 | 37.51 | met on the schematic |\n", "")
    values = run / "signoff" / "clorail" / "spec" / "values.csv"
    values.write_text("".join(line for line in values.read_text().splitlines(keepends=True)
                              if not line.startswith("pushing_fallback,")))
    text = build(run, "--partial")
    assert "This is not a sign-off run" in text.splitlines()[2]
    assert line_of(text, "pushing_fallback").count("not in this run") == 4


def test_garbled_table_line_fails(run, capsys):
    edit(run / "signoff" / "clorail" / "spec" / "table.md", "| failed checks", "failed checks")
    fails(run, capsys, "not a table line")


def test_empty_values_fail(run, capsys):
    (run / "signoff" / "clorail" / "spec" / "values.csv").write_text("")
    fails(run, capsys, "header is not")


def test_garbled_report_fails(run, capsys):
    edit(run / "signoff" / "clorail_osc" / "report.json", '"verdict": "PASS",', '"verdict": "PASS"')
    fails(run, capsys, "report.json")


def test_report_of_a_partial_run_fails(run, capsys):
    edit(run / "signoff" / "clorail" / "report.json", '"verdict": "OPEN"', '"verdict": "PARTIAL"')
    fails(run, capsys, "not that of a whole run")


def test_report_without_lvs_fails(run, capsys):
    edit(run / "signoff" / "clorail_osc" / "report.json", '"lvs":', '"lvs_old":')
    fails(run, capsys, "no check lvs")


def test_commit_when_the_inputs_are_as_committed(run):
    import hashlib
    import json
    import subprocess
    package = "rtl/clorail_ctrl_pkg.sv"
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                          check=True).stdout.strip()
    report = run / "signoff" / "clorail" / "report.json"
    data = json.loads(report.read_text())
    data["inputs"] = {package: hashlib.sha256((ROOT / package).read_bytes()).hexdigest()}
    report.write_text(json.dumps(data))
    assert f"commit {head}," in build(run).splitlines()[2]

    (run / "datasheet.md").unlink()
    data["inputs"] = {package: "0" * 64}
    report.write_text(json.dumps(data))
    assert "commit not known" in build(run).splitlines()[2]


def test_drawn_block_with_a_violation(run):
    edit(run / "signoff" / "clorail_osc" / "report.json",
         '"drc": {"status": "pass", "seconds": 30.0, "items": [{"name": "clorail_osc", "status": "pass", "text": "no violation"}]',
         '"drc": {"status": "fail", "seconds": 30.0, "items": [{"name": "clorail_osc/M1.b", "status": "fail", "text": "klayout: 2 of M1 space"}]')
    assert "| DRC | fail | clorail_osc/M1.b: klayout: 2 of M1 space |" in build(run)


def test_row_of_another_configuration_fails(run, capsys):
    table = run / "signoff" / "clorail" / "spec" / "table.md"
    table.write_text(table.read_text() + "| violations after routing | at most 0 | 0 |  | typ | 0 | 0 | met |\n")
    fails(run, capsys, "1 rows of the run's table are not rows of the configuration")


def test_no_commit_from_untracked_inputs(run):
    import json
    report = run / "signoff" / "clorail" / "report.json"
    data = json.loads(report.read_text())
    data["inputs"] = {"build/netlist/clorail_lf.spice": "0" * 64}
    report.write_text(json.dumps(data))
    assert "commit not known" in build(run).splitlines()[2]


def test_sampled_row_without_corners_is_read_at_typ(run):
    # signoff samples a row that names no corners at the typical corner alone
    spec = run / "signoff" / "clorail" / "spec"
    edit(spec / "table.md", "| up and down current mismatch | at most 10 |  | % |  |  |  | not measured |",
         "| up and down current mismatch | at most 10 | 1.22 | % | typ sample 2 | 0.73 | 1.22 | met on the schematic |")
    with open(spec / "values.csv", "a") as handle:
        handle.write("pump_match,typ sample 1,0.73,%,schematic\npump_match,typ sample 2,1.22,%,schematic\n")
    edit(run / "pending", "clorail:spec:pump_match         the pump bench with ten samples is not built yet\n", "")
    assert line_of(build(run), "pump_match").startswith("| pump_match | at most 10 | 1.22 |  |  | 0.73 | 1.22 |")


def test_areas_of_the_drawn_blocks_and_the_logic(run):
    text = build(run)
    assert "The logic's area is not in this run" in text
    assert "| clorail_osc | 170,101 |" in text
    log = run / "signoff" / "clorail" / "spec" / "flow" / "typ" / "command.log"
    log.parent.mkdir(parents=True)
    log.write_text("cells = 4912\narea_um2 = 61510.0\nbench_s = 798\n")
    text = build(run)
    assert "| clorail_ctrl, standard cells placed by the flow bench | 61,510 |" in text
    assert "| IP | 231,611 |" in text


def test_flow_log_without_area_fails(run, capsys):
    log = run / "signoff" / "clorail" / "spec" / "flow" / "typ" / "command.log"
    log.parent.mkdir(parents=True)
    log.write_text("cells = 4912\n")
    fails(run, capsys, "no single area_um2 line")


def test_mim_area_sums_every_capacitor():
    netlist = """.subckt cell a vss
X1 a vss cap_cmim l=57.7u w=57.7u
XC2 a vss cap_cmim w=20e-6 l=10e-6 m=2
* X3 a vss cap_cmim w=1u l=1u
X4 a vss rppd w=1u l=2u
.ends
"""
    assert datasheet.mim_area(netlist) == pytest.approx(57.7 * 57.7 + 2 * 200)


@pytest.mark.parametrize("netlist", ["X1 a vss cap_cmim w=2u\n", "X1 a vss cap_cmim w=2u l=3x\n",
                                     "X1 a vss rppd w=2u l=3u\n", ""])
def test_mim_area_refuses_a_garbled_or_empty_netlist(netlist):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.mim_area(netlist)


def test_mim_words_without_the_loop_run(tmp_path):
    assert "not in this run" in datasheet.mim_words(tmp_path)


def test_values_at_supply_and_temperature_points(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n"
                    "margin,fast temp=-40 vdd=1.26,63.78,deg,schematic\n"
                    "margin,slow temp=125 vdd=1.14,64.08,deg,schematic\n")
    values = datasheet.read_values(path, ["typ", "slow", "fast"])
    assert values["margin"] == [("fast", 63.78, "deg", "schematic"), ("slow", 64.08, "deg", "schematic")]


@pytest.mark.parametrize("where", ["nokit temp=-40", "fast temp=", "fast temp=cold"])
def test_values_at_a_garbled_point_fail(tmp_path, where):
    path = tmp_path / "values.csv"
    path.write_text(f"row,where,value,unit,netlist\nmargin,{where},63.78,deg,schematic\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(path, ["typ", "slow", "fast"])

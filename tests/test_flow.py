from pathlib import Path

import pytest

from benches.flow import FlowError, read_report, read_route, worst

CASES = Path(__file__).parent / "cases"


def test_report_figures_are_read():
    figures = read_report(CASES / "flow_report.txt")
    assert figures["setup_slack_slow"] == pytest.approx(-1.6124)
    assert figures["hold_slack_fast"] == pytest.approx(0.1099)
    assert figures["cells"] == 4642
    assert figures["area_um2"] == pytest.approx(63676.4)


def test_worst_takes_the_setup_corner_that_is_worse():
    assert worst(read_report(CASES / "flow_report.txt")) == pytest.approx(
        {"setup_slack_ns": -1.6124, "hold_slack_ns": 0.1099})


def test_worst_takes_each_corner_in_the_other_order():
    assert worst(read_report(CASES / "flow_report_swapped.txt")) == pytest.approx(
        {"setup_slack_ns": 0.31, "hold_slack_ns": 0.042})


def test_missing_report_fails(tmp_path):
    with pytest.raises(FlowError, match="no timing report"):
        read_report(tmp_path / "report.txt")


def test_report_with_a_figure_that_is_not_a_number_fails():
    with pytest.raises(FlowError, match="hold_slack_slow"):
        read_report(CASES / "flow_report_garbled.txt")


def test_report_with_no_constrained_hold_path_fails():
    with pytest.raises(FlowError, match="no constrained path"):
        read_report(CASES / "flow_report_unconstrained.txt")


def test_report_cut_short_fails():
    with pytest.raises(FlowError, match="setup_slack_fast"):
        read_report(CASES / "flow_report_short.txt")


def test_route_violations_are_the_last_count():
    assert read_route(CASES / "flow_route.log", CASES / "flow_route_drc.rpt") == 2


def test_clean_route_has_no_violations():
    assert read_route(CASES / "flow_route_clean.log", CASES / "flow_route_drc_empty.rpt") == 0


def test_route_log_and_report_that_disagree_fail():
    with pytest.raises(FlowError, match="lists 2 violations where the log counts 0"):
        read_route(CASES / "flow_route_clean.log", CASES / "flow_route_drc.rpt")


def test_unfinished_route_fails():
    with pytest.raises(FlowError, match="did not complete"):
        read_route(CASES / "flow_route_unfinished.log", CASES / "flow_route_drc.rpt")


def test_missing_route_report_fails(tmp_path):
    with pytest.raises(FlowError, match="no detailed routing DRC report"):
        read_route(CASES / "flow_route.log", tmp_path / "5_route_drc.rpt")


def test_garbled_route_report_fails():
    with pytest.raises(FlowError, match="no violation record"):
        read_route(CASES / "flow_route_clean.log", CASES / "flow_route_drc_garbled.rpt")

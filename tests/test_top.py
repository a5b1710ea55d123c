from pathlib import Path

import numpy as np
import pytest

from benches import top
from clorail import edges, spice
from tests.waves import trapezoid

CASES = Path(__file__).parent / "cases"
VDD = 1.2
PERIOD = top.PERIOD
RELEASE = top.ref_edge(top.RELEASE_EDGE) + top.LOGIC_DELAY
SLEW = 60e-12
STEP = 5e-12


def ref_crossings(stop):
    rises = np.array([top.ref_edge(index) for index in range(top.LAST_EDGE + 1)])
    both = np.sort(np.concatenate([rises, rises + PERIOD / 2]))
    return both[both < stop]


def write_run(path, delay=0.33e-9, high_share=0.5, shown=3, pll_moves=(), releases=(RELEASE,), tile_period=PERIOD):
    """A wrdata file of the reference run: ref_in, clk_tile, clk_pll, mux_rstb."""
    stop = top.ref_edge(top.LAST_EDGE) + 2e-9
    time = np.arange(0, stop, STEP)
    ref = trapezoid(time, ref_crossings(stop), 100e-12, VDD)
    rises = top.ref_edge(shown) + delay + tile_period * np.arange(top.LAST_EDGE - shown + 1)
    tile_edges = np.sort(np.concatenate([rises, rises + high_share * tile_period]))
    tile = trapezoid(time, tile_edges[tile_edges < stop - 0.2e-9], SLEW, VDD)
    pll = trapezoid(time, np.array(pll_moves), SLEW, VDD)
    rstb = trapezoid(time, np.array(releases), 100e-12, VDD)
    data = np.column_stack([time, ref, time, tile, time, pll, time, rstb])
    np.savetxt(path, data)
    return path


def test_reference_run_reads_pulse_delay_and_slew(tmp_path):
    figures = top.measure_ref(write_run(tmp_path / "run.txt"), VDD)
    assert figures["ref_pulse_pct"] == pytest.approx(50.0, abs=0.05)
    assert figures["delay_rise_ns"] == pytest.approx(0.33, abs=0.002)
    assert figures["delay_fall_ns"] == pytest.approx(0.33, abs=0.002)
    # 20 to 80% of a linear edge is 60% of its full swing time
    assert figures["slew_rise_ps"] == pytest.approx(0.6 * SLEW * 1e12, abs=1)
    assert figures["slew_fall_ps"] == pytest.approx(0.6 * SLEW * 1e12, abs=1)
    assert figures["cycles"] == top.LAST_EDGE - 3


def test_reference_run_takes_the_shorter_pulse(tmp_path):
    figures = top.measure_ref(write_run(tmp_path / "run.txt", high_share=0.46), VDD)
    assert figures["ref_pulse_pct"] == pytest.approx(46.0, abs=0.05)
    assert figures["high_pct"] == pytest.approx(46.0, abs=0.05)
    assert figures["low_pct"] == pytest.approx(54.0, abs=0.05)


def test_reference_run_refuses_a_moving_clk_pll(tmp_path):
    path = write_run(tmp_path / "run.txt", pll_moves=(60e-9, 61e-9))
    with pytest.raises(edges.MeasurementError, match="clk_pll moved"):
        top.measure_ref(path, VDD)


def test_reference_run_lets_clk_pll_settle_before_the_release(tmp_path):
    figures = top.measure_ref(write_run(tmp_path / "run.txt", pll_moves=(4.4e-9, 4.9e-9)), VDD)
    assert figures["ref_pulse_pct"] == pytest.approx(50.0, abs=0.05)


def test_reference_run_refuses_a_tile_clock_off_the_reference(tmp_path):
    path = write_run(tmp_path / "run.txt", tile_period=0.9 * PERIOD)
    with pytest.raises(edges.MeasurementError, match="periods"):
        top.measure_ref(path, VDD)


def test_reference_run_refuses_a_mux_that_never_shows_the_reference(tmp_path):
    path = write_run(tmp_path / "run.txt", shown=top.LAST_EDGE - 1)
    with pytest.raises(edges.MeasurementError, match="clk_tile rose"):
        top.measure_ref(path, VDD)


def test_reference_run_refuses_a_reset_that_is_never_released(tmp_path):
    path = write_run(tmp_path / "run.txt", releases=())
    with pytest.raises(edges.MeasurementError, match="mux_rstb"):
        top.measure_ref(path, VDD)


@pytest.mark.parametrize("case", ["top_empty.txt", "top_garbled.txt", "top_short.txt", "missing.txt"])
def test_reference_run_refuses_a_bad_file(case):
    with pytest.raises(edges.MeasurementError):
        top.measure_ref(CASES / case, VDD)


def charge_run(path, plan, caps_f, vdd=VDD, stop=None):
    """Source currents that move caps_f[port] by vdd in each of the port's two moves."""
    stop = stop or (len(plan) + 0.5) * top.CAP_SLOT
    time = np.arange(0, stop, 1e-12)
    columns = []
    for index, (port, _) in enumerate(plan):
        current = np.zeros_like(time)
        start = (index + 0.5) * top.CAP_SLOT
        for begin, sign in ((start, 1), (start + top.CAP_RETURN, -1)):
            inside = (time >= begin) & (time < begin + top.CAP_RAMP)
            current[inside] = sign * caps_f[port] * vdd / top.CAP_RAMP
        columns += [time, current]
    np.savetxt(path, np.column_stack(columns))
    return path


def test_capacitance_is_charge_over_swing(tmp_path):
    plan = [("ref_in", 0), ("en", 0), ("hold", 1)]
    caps = {"ref_in": 3e-15, "en": 40e-15, "hold": 10e-15}
    found = top.measure_caps(charge_run(tmp_path / "caps.txt", plan, caps), plan, VDD)
    for port, value in caps.items():
        assert found[port] == pytest.approx(value, rel=0.02)


def test_capacitance_refuses_a_run_that_ends_early(tmp_path):
    plan = [("ref_in", 0), ("en", 0)]
    path = charge_run(tmp_path / "caps.txt", plan, {"ref_in": 3e-15, "en": 4e-15}, stop=1.5 * top.CAP_SLOT)
    with pytest.raises(edges.MeasurementError, match="ends before"):
        top.measure_caps(path, plan, VDD)


@pytest.mark.parametrize("case", ["top_empty.txt", "top_garbled.txt", "missing.txt"])
def test_capacitance_refuses_a_bad_file(case):
    with pytest.raises(edges.MeasurementError):
        top.measure_caps(CASES / case, [("ref_in", 0), ("en", 0)], VDD)


def test_ports_read_from_the_tile_top():
    ports = top.top_ports(spice.TILE_TOP.read_text())
    assert ports[:3] == ["vdd", "vss", "ref_in"]
    assert "band[2]" in ports and "vc" not in ports
    top.check_ports(ports, top.reset_levels())


def test_ports_refuse_a_top_the_bench_cannot_drive():
    ports = top.top_ports(spice.TILE_TOP.read_text())
    with pytest.raises(edges.MeasurementError, match="no source"):
        top.check_ports(ports + ["vc"], top.reset_levels())
    with pytest.raises(edges.MeasurementError, match="lacks"):
        top.check_ports([port for port in ports if port != "mux_rstb"], top.reset_levels())


def test_reset_levels_follow_the_package():
    levels = top.reset_levels()
    # band 3, trim 8, n 12, psel at tap 1, least significant bit first
    assert [levels[f"band{index}"] for index in range(3)] == [1, 1, 0]
    assert [levels[f"trim{index}"] for index in range(4)] == [0, 0, 0, 1]
    assert [levels[f"n{index}"] for index in range(4)] == [0, 0, 1, 1]
    assert [levels["psel0"], levels["psel1"]] == [1, 0]
    assert levels["en"] == 0 and levels["hold"] == 1 and levels["div_rstb"] == 0 and levels["pfd_rst"] == 1


def test_reset_levels_refuse_a_package_without_the_codes(tmp_path):
    path = tmp_path / "package.sv"
    path.write_text("package clorail_ctrl_pkg;\nendpackage\n")
    with pytest.raises(edges.MeasurementError, match="N_RESET"):
        top.reset_levels(path)


def test_capacitance_plan_moves_sel_and_mux_rstb_last():
    plan = top.cap_plan(top.top_ports(spice.TILE_TOP.read_text()), top.reset_levels())
    names = [port for port, _ in plan]
    assert names[0] == "ref_in"
    assert names[-2:] == ["sel", "mux_rstb"]
    assert dict(plan)["mux_rstb"] == 1
    assert not {"clk_tile", "clk_pll", "clk_pre", "fb", "vdd", "vss"} & set(names)

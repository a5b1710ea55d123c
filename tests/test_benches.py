import re

import numpy as np
import pytest

from benches import loop, vco
from clorail import edges, ring, spice


def linear_rows(curves):
    """Tuning rows of straight curves {band: (f at 0.55 V, f at 0.75 V)}."""
    rows = []
    for band, (low, high) in curves.items():
        for vc in (0.55, 0.65, 0.75):
            rows.append({"band": band, "vc": vc, "f_hz": low + (high - low) * (vc - 0.55) / 0.2})
    return rows


def test_band_edges_interpolate_inside_the_window():
    table = vco.band_edges(linear_rows({0: (500e6, 900e6)}), 0.60, 0.70)
    f_low, f_high, gain = table[0]
    assert f_low == pytest.approx(600e6)
    assert f_high == pytest.approx(800e6)
    assert gain == pytest.approx(2e9)


def test_band_edges_refuse_a_falling_curve():
    with pytest.raises(edges.MeasurementError):
        vco.band_edges(linear_rows({0: (900e6, 500e6)}), 0.55, 0.75)


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_range_figures_take_the_worst_overlap_in_either_order(order):
    # overlaps: bands 1-0 are 10%, bands 2-1 are 25%
    curves = {0: (500e6, 800e6), 1: (400e6, 550e6), 2: (300e6, 500e6)}
    table = vco.band_edges(linear_rows({band: curves[band] for band in order}), 0.55, 0.75)
    low, high, overlap = vco.range_figures(table)
    assert low == pytest.approx(300e6)
    assert high == pytest.approx(800e6)
    assert overlap == pytest.approx(10.0)


def test_range_figures_see_a_gap_as_negative_overlap():
    table = vco.band_edges(linear_rows({0: (500e6, 800e6), 1: (300e6, 450e6)}), 0.55, 0.75)
    assert vco.range_figures(table)[2] == pytest.approx(-10.0)


def test_range_figures_need_two_bands():
    table = vco.band_edges(linear_rows({0: (500e6, 800e6)}), 0.55, 0.75)
    with pytest.raises(edges.MeasurementError):
        vco.range_figures(table)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_pick_band_prefers_the_band_nearest_mid_window(order):
    # band 0 reaches 600 MHz at 0.70 V, band 1 at 0.64 V
    curves = {0: (400e6, 700e6), 1: (480e6, 780e6)}
    rows = linear_rows({band: curves[band] for band in order})
    band, vc, gain = ring.pick_band(rows, 600e6)
    assert band == 1
    assert vc == pytest.approx(0.63)
    assert gain == pytest.approx(1.5e9)


def test_pick_band_refuses_an_unreachable_target():
    with pytest.raises(edges.MeasurementError):
        ring.pick_band(linear_rows({0: (300e6, 500e6)}), 600e6)


def test_trim_follows_the_measured_gain():
    currents = 17e-6 * (15 + 2 * np.arange(16)) / 31
    assert loop.trim_for(1.4e9, currents) == 8
    assert loop.trim_for(2 * 1.4e9, currents) < 8
    assert loop.trim_for(1.4e9 / 1.4, currents) > 8


def test_trim_follows_the_measured_current():
    nominal = 17e-6 * (15 + 2 * np.arange(16)) / 31
    assert loop.trim_for(1.4e9, 0.65 * nominal) > loop.trim_for(1.4e9, nominal)


def square(time, edges_at, width, ramp=20e-12):
    """Pulses with linear 20 ps edges, crossing 0.6 V exactly at each edge time."""
    wave = np.zeros_like(time)
    for edge in edges_at:
        wave += np.clip((time - edge) / ramp + 0.5, 0, 1) - np.clip((time - edge - width) / ramp + 0.5, 0, 1)
    return 1.2 * wave


def write_loop_trace(path, errors, current=-3e-3, up_at=None, dn_at=None):
    """ref and fb from the errors; up and dn low except a 1 ns pulse at up_at or dn_at."""
    period = 20e-9
    ref_edges = 10e-9 + period * np.arange(len(errors))
    fb_edges = ref_edges + np.asarray(errors)
    time = np.arange(0, ref_edges[-1] + period, 5e-12)
    ref = square(time, ref_edges, 5e-9)
    fb = square(time, fb_edges, 5e-9)
    vc = np.full_like(time, 0.65)
    supply = np.full_like(time, current)
    up = square(time, [up_at], 1e-9) if up_at is not None else np.zeros_like(time)
    dn = square(time, [dn_at], 1e-9) if dn_at is not None else np.zeros_like(time)
    columns = [time]
    for wave in (ref, fb, vc, supply, up, dn):
        columns += [time, wave]
    np.savetxt(path, np.column_stack(columns[1:]))


@pytest.mark.parametrize("tail", [(30e-12, -70e-12), (-70e-12, 30e-12)])
def test_loop_measure_reads_start_and_worst_error(tmp_path, tail):
    errors = [2e-9] + [0.0] * (loop.CYCLES - 3) + list(tail)
    write_loop_trace(tmp_path / "loop.txt", errors)
    setting = type("Setting", (), {"vdd": 1.2})()
    result = loop.measure(setting, tmp_path / "loop.txt")
    assert result["start_error_ps"] == pytest.approx(2000, abs=1)
    assert result["phase_error_ps"] == pytest.approx(70, abs=1)
    assert result["power_mw"] == pytest.approx(3.6, rel=1e-3)


@pytest.mark.parametrize("pulse", [{"up_at": 3e-9}, {"dn_at": 3e-9}])
def test_loop_measure_refuses_a_detector_set_before_the_first_edge(tmp_path, pulse):
    errors = [2e-9] + [0.0] * (loop.CYCLES - 1)
    write_loop_trace(tmp_path / "loop.txt", errors, **pulse)
    setting = type("Setting", (), {"vdd": 1.2})()
    with pytest.raises(edges.MeasurementError, match="before the first input edge"):
        loop.measure(setting, tmp_path / "loop.txt")


def test_quiet_start_takes_the_earlier_input_and_allows_pulses_after_it(tmp_path, capsys):
    # fb leads by 2.5 ns, so dn is high from fb's first edge at 7.5 ns, rightly
    errors = [-2.5e-9] + [0.0] * 5
    write_loop_trace(tmp_path / "loop.txt", errors, dn_at=7.6e-9)
    setting = type("Setting", (), {"vdd": 1.2})()
    time, (ref, fb, _, _, up, dn) = edges.read_waves(tmp_path / "loop.txt", loop.WAVES)
    edge = loop.quiet_start(setting, time, ref, fb, up, dn, "loop run")
    assert edge == pytest.approx(7.5e-9, abs=1e-12)
    assert "loop_run_dn_v = 0.0000" in capsys.readouterr().out
    write_loop_trace(tmp_path / "late.txt", errors, dn_at=7.3e-9)
    time, (ref, fb, _, _, up, dn) = edges.read_waves(tmp_path / "late.txt", loop.WAVES)
    with pytest.raises(edges.MeasurementError, match="dn is high"):
        loop.quiet_start(setting, time, ref, fb, up, dn, "loop run")


def test_quiet_start_refuses_inputs_without_an_edge():
    setting = type("Setting", (), {"vdd": 1.2})()
    time = np.linspace(0, 10e-9, 101)
    low = np.zeros_like(time)
    with pytest.raises(edges.MeasurementError, match="neither input"):
        loop.quiet_start(setting, time, low, low, low, low, "start run")


def test_loop_measure_refuses_a_short_run(tmp_path):
    write_loop_trace(tmp_path / "loop.txt", [1e-9] + [0.0] * 20)
    setting = type("Setting", (), {"vdd": 1.2})()
    with pytest.raises(edges.MeasurementError):
        loop.measure(setting, tmp_path / "loop.txt")


def test_loop_measure_refuses_a_missing_file(tmp_path):
    setting = type("Setting", (), {"vdd": 1.2})()
    with pytest.raises(edges.MeasurementError):
        loop.measure(setting, tmp_path / "none.txt")


def test_figures_parse_names_and_skip_other_lines():
    log = "band = 3\nvc = 0.6433 extra\nNode   Voltage\nxosc.ring1   0.5\nbad = none\n"
    assert spice.figures(log) == {"band": 3.0, "vc": 0.6433}


def test_a_deck_with_an_error_fails(tmp_path):
    spice.write_spiceinit(tmp_path)
    with pytest.raises(spice.SimulationError):
        spice.run("broken deck\nr1 a 0 1k\n.tran 1n 10n\nxnone a b nosuchcell\n.end\n", tmp_path, "broken")


def test_an_initial_condition_on_a_missing_node_fails(tmp_path):
    spice.write_spiceinit(tmp_path)
    deck = "missing node\nr1 a 0 1k\nv1 a 0 1\n.ic v(x1_state)=0.3\n.control\ntran 1n 10n\n.endc\n.end\n"
    with pytest.raises(spice.SimulationError, match="non-existent node"):
        spice.run(deck, tmp_path, "missing")


def test_step_start_skips_fb_edges_before_release(tmp_path):
    # reference edges at 10, 30 and 50 ns; the fb edge at 8 ns comes before the divider's release
    errors = [-2e-9, -1e-9, 0.5e-9] + [0.0] * 5
    write_loop_trace(tmp_path / "loop.txt", errors)
    setting = type("Setting", (), {"vdd": 1.2})()
    fb_first, ref_first = loop.step_start(setting, tmp_path / "loop.txt")
    assert loop.RELEASE == pytest.approx(20e-9)
    assert ref_first == pytest.approx(10e-9, abs=1e-12)
    assert fb_first == pytest.approx(29e-9, abs=1e-12)


def test_start_edges_keep_fb_edges_after_release(tmp_path, monkeypatch):
    # fb edges at 8, 29 and 50.5 ns; the one at 8 ns comes before the divider's release
    errors = [-2e-9, -1e-9, 0.5e-9]
    write_loop_trace(tmp_path / "start.txt", errors)
    monkeypatch.setattr(loop.spice, "run", lambda deck, folder, name: None)
    setting = type("Setting", (), {"vdd": 1.2, "folder": tmp_path})()
    found, pulses = loop.start_edges(setting, "deck", "start", "start run")
    assert found == pytest.approx([29e-9, 50.5e-9], abs=1e-12)
    assert pulses.max() == 0.0


def test_start_edges_refuse_a_run_that_wrote_nothing(tmp_path, monkeypatch):
    monkeypatch.setattr(loop.spice, "run", lambda deck, folder, name: None)
    setting = type("Setting", (), {"vdd": 1.2, "folder": tmp_path})()
    with pytest.raises(edges.MeasurementError):
        loop.start_edges(setting, "deck", "start", "start run")


def test_step_start_refuses_a_missing_file(tmp_path):
    setting = type("Setting", (), {"vdd": 1.2})()
    with pytest.raises(edges.MeasurementError):
        loop.step_start(setting, tmp_path / "none.txt")


def write_lock_trace(path, errors, counts=None, swap=False, reset=0.4e-9):
    """ref, fb, vc, supply, up, dn and clk_pll of a run in lock: up leads by the error when fb is late.

    counts gives clk_pll's rising edges in each fb period (N when None); swap gives the pump the
    wrong sign."""
    period = 20e-9
    ref_edges = 10e-9 + period * np.arange(len(errors))
    fb_edges = ref_edges + np.asarray(errors)
    counts = counts or [loop.N] * (len(errors) - 1)
    clock_edges = []
    for start, stop, count in zip(fb_edges[:-1], fb_edges[1:], counts):
        clock_edges += list(start - 0.1e-9 + (stop - start) * np.arange(count) / count)
    clock_edges.append(fb_edges[-1] - 0.1e-9)
    time = np.arange(0, ref_edges[-1] + period, 5e-12)
    up_edges = np.minimum(ref_edges, fb_edges)
    up_widths = reset + np.maximum(fb_edges - ref_edges, 0)
    dn_widths = reset + np.maximum(ref_edges - fb_edges, 0)
    up = sum(square(time, [edge], width) for edge, width in zip(up_edges, up_widths))
    dn = sum(square(time, [edge], width) for edge, width in zip(up_edges, dn_widths))
    if swap:
        up, dn = dn, up
    columns = [square(time, ref_edges, 5e-9), square(time, fb_edges, 5e-9), np.full_like(time, 0.65),
               np.full_like(time, -3e-3), up, dn, square(time, clock_edges, 0.4e-9)]
    np.savetxt(path, np.column_stack([value for wave in columns for value in (time, wave)]))


def test_lock_run_counts_and_signs(tmp_path):
    errors = [200e-12, 120e-12, 60e-12, 25e-12, 5e-12, -30e-12, -10e-12, 3e-12, 0.0, 1e-12]
    write_lock_trace(tmp_path / "lock.txt", errors)
    setting = type("Setting", (), {"vdd": 1.2})()
    found = loop.check_in_lock(setting, tmp_path / "lock.txt")
    assert found["count_errors"] == 0
    assert list(found["counts"]) == [loop.N] * (len(errors) - 1)
    assert found["judged"] == 5
    assert found["wrong_sign"] == 0
    assert found["power_mw"] == pytest.approx(3.6, rel=1e-3)


def test_lock_run_finds_a_wrong_count(tmp_path):
    errors = [200e-12] + [0.0] * 9
    counts = [loop.N] * 4 + [loop.N - 1] + [loop.N] * 4
    write_lock_trace(tmp_path / "lock.txt", errors, counts)
    setting = type("Setting", (), {"vdd": 1.2})()
    found = loop.check_in_lock(setting, tmp_path / "lock.txt")
    assert found["count_errors"] == 1


def test_lock_run_finds_a_pump_of_the_wrong_sign(tmp_path):
    errors = [200e-12, -100e-12, 50e-12] + [0.0] * 7
    write_lock_trace(tmp_path / "lock.txt", errors, swap=True)
    setting = type("Setting", (), {"vdd": 1.2})()
    found = loop.check_in_lock(setting, tmp_path / "lock.txt")
    assert found["judged"] == 3
    assert found["wrong_sign"] == 3


def test_lock_run_refuses_a_reference_behind_fb(tmp_path):
    write_lock_trace(tmp_path / "lock.txt", [-200e-12] + [0.0] * 9)
    setting = type("Setting", (), {"vdd": 1.2})()
    with pytest.raises(edges.MeasurementError, match="fb late"):
        loop.check_in_lock(setting, tmp_path / "lock.txt")


def test_lock_run_refuses_a_file_without_clk_pll(tmp_path):
    write_loop_trace(tmp_path / "loop.txt", [200e-12] + [0.0] * 9)
    setting = type("Setting", (), {"vdd": 1.2})()
    with pytest.raises(edges.MeasurementError):
        loop.check_in_lock(setting, tmp_path / "loop.txt")


def staircase_rows():
    """(frequency, vreg, current) of a band at VC_POINTS: 1.75 GHz/V on vreg, 1.5 kOhm of load."""
    vreg = np.array([0.62, 0.79, 0.93, 1.06])
    return [(2e8 + 1.75e9 * (value - 0.62), value, (value - 0.4) / 1.5e3) for value in vreg]


def test_fitted_ring_table_and_load():
    setting = type("Setting", (), {"vdd": 1.2})()
    fit = loop.fit_ring(setting, staircase_rows(), 0.65)
    assert fit["vreg"][0] == 0 and fit["vreg"][-1] == 1.2
    assert np.all(np.diff(fit["vreg"]) > 0) and np.all(np.diff(fit["f_hz"]) > 0)
    assert fit["f_hz"][-1] == pytest.approx(2e8 + 1.75e9 * (1.2 - 0.62))
    assert fit["load_ohm"] == pytest.approx(1.5e3)
    assert fit["load_v"] == pytest.approx(0.4)


def test_fitted_ring_refuses_a_band_that_falls():
    rows = staircase_rows()
    rows[2], rows[3] = (rows[3][0], rows[2][1], rows[2][2]), (rows[2][0], rows[3][1], rows[3][2])
    setting = type("Setting", (), {"vdd": 1.2})()
    with pytest.raises(edges.MeasurementError):
        loop.fit_ring(setting, rows, 0.65)


def test_fitted_cells_replace_the_ring_and_divider():
    cells = (".subckt clorail_osc vdd vss gate vreg band0 band1 band2 osc oscb\n"
             "X14 vreg gate vdd vdd sg13_lv_pmos w=320u l=0.13u ng=64\n"
             "X1 vss vreg vss vss sg13_lv_nmos w=7128u l=3u ng=648\n"
             "X2 osc oscb vreg vss sg13_lv_nmos w=2u l=0.26u ng=1\n.ends\n")
    setting = type("Setting", (), {"vdd": 1.2, "cells": cells})()
    text = loop.fitted_cells(setting, loop.fit_ring(setting, staircase_rows(), 0.65))
    top = text.split(".subckt fitted_ring")[0]
    assert f".include {spice.WIRES}" in top
    for instance in ("xosc", "xbuf", "xdiv"):
        assert f"\n{instance} " not in top
    wired = re.search(r"(?m)^xwires\b(?:.*\n\+)*.*", top).group(0).split()
    assert not {"osc", "oscb", "clk_pll", "clk_pre"} & set(wired) and {"gate", "vc", "fb"} <= set(wired)
    assert "xpfd " in top and "xring vdd vss gate vreg rstb fb fitted_ring" in top
    assert "X14 vreg gate vdd vdd" in text and "X2 osc" not in text
    assert f"div_factor={loop.N}" in text


def test_fitted_cells_refuse_a_loop_top_without_its_ring(monkeypatch, tmp_path):
    top = tmp_path / "clorail_pll.spice"
    top.write_text(spice.LOOP_TOP.read_text().replace("xosc ", "xoscillator "))
    monkeypatch.setattr(spice, "LOOP_TOP", top)
    setting = type("Setting", (), {"vdd": 1.2, "cells": ""})()
    with pytest.raises(spice.SimulationError, match="xosc"):
        loop.fitted_cells(setting, loop.fit_ring(setting, staircase_rows(), 0.65))


def test_an_error_glued_to_a_number_fails(tmp_path):
    spice.write_spiceinit(tmp_path)
    deck = "glued error\nr1 a 0 1k\nv1 a 0 1\n.control\nop\necho 1.97626e-323Error: no such plot named noise1\n.endc\n.end\n"
    with pytest.raises(spice.SimulationError, match="no such plot"):
        spice.run(deck, tmp_path, "glued")

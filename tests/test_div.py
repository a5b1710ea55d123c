from pathlib import Path

import numpy as np
import pytest

from benches import div
from clorail import edges, spice
from waves import trapezoid

CASES = Path(__file__).parent / "cases"
VDD = 1.2
LEVEL = VDD / 2
T = div.PERIOD
SLEW = 40e-12
STEP = 5e-12
FB_DELAY = 250e-12


def wave(time, crossings, start_high=False):
    return trapezoid(time, crossings, SLEW, VDD, start_high)


def clock_rises(stop):
    return np.arange(T / 2, stop, T)


def fb_edges(first_edge, counts):
    """fb's rises and falls for the given counts, launched by clock edges (the first being 1)."""
    launched = first_edge + np.concatenate([[0], np.cumsum(counts)])
    rises = clock_rises((launched[-1] + 2) * T)[launched - 1] + FB_DELAY
    return rises, rises + T


def n_waves(time, first_n, changes):
    """Bits of n, each crossing at the given change times."""
    waves = []
    for bit in range(4):
        level = (first_n >> bit) & 1
        crossings = []
        for moment, n in changes:
            if (n >> bit) & 1 != level:
                crossings.append(moment)
                level = 1 - level
        waves.append(wave(time, crossings, start_high=bool((first_n >> bit) & 1)))
    return waves


def run(counts, first_n, changes, stop, start=div.TERMINAL):
    """A synthetic run in the shape that read_run gives."""
    time = np.arange(0, stop, STEP)
    named = {"clk_pll": wave(time, np.sort(np.concatenate([clock_rises(stop), clock_rises(stop) + T / 2])))}
    rises, falls = fb_edges(1, counts)
    named["fb"] = wave(time, np.concatenate([rises, falls]))
    for bit, bit_wave in enumerate(n_waves(time, first_n, changes)):
        named[f"n{bit}"] = bit_wave
    for bit, level in zip((3, 2, 1, 0), start):
        named[f"xdiv.q{bit}"] = np.full(time.size, level * VDD)
    return time, named, LEVEL, start


def retarget_run(counts):
    """A retarget run whose n follows the schedule at mid-period and whose fb counts as given."""
    schedule = (6, 7, 8, 7)
    rises, _ = fb_edges(1, counts)
    changes = [(rises[k] + schedule[k] * T / 2, schedule[k + 1]) for k in range(len(schedule) - 1)]
    case = div.Case("retarget", div.TERMINAL, schedule[0], changes, rises[-1] + 2 * T, schedule=schedule)
    return case, run(counts, schedule[0], changes, rises[-1] + 3 * T)


def test_launches_find_the_clock_edge_behind_each_fb_rise():
    clock = clock_rises(100 * T)
    rises, _ = fb_edges(1, [6, 7, 12])
    assert list(div.launches(clock, rises)) == [0, 6, 13, 25]


def test_launches_refuse_fb_timed_against_the_falling_clock_edge():
    clock = clock_rises(100 * T)
    rises, _ = fb_edges(1, [6, 7])
    with pytest.raises(edges.MeasurementError):
        div.launches(clock + T / 2, rises)


def test_launches_refuse_fb_before_the_clock():
    with pytest.raises(edges.MeasurementError):
        div.launches(clock_rises(40 * T), [0.1 * T])


def test_n_at_reads_each_bit_in_its_place():
    time = np.arange(0, 40 * T, STEP)
    waves = n_waves(time, 11, [(20 * T, 13)])
    crossings, changes = div.n_changes(time, waves, LEVEL)
    assert changes == pytest.approx([20 * T], abs=1e-12)
    assert div.n_at(time, waves, LEVEL, [10 * T, 30 * T], crossings, T) == [11, 13]


@pytest.mark.parametrize("offset, judged", [(-0.6, True), (-0.4, False), (0.0, False), (0.2, False), (0.3, True)])
def test_n_at_leaves_out_a_load_that_n_moves_across(offset, judged):
    time = np.arange(0, 40 * T, STEP)
    waves = n_waves(time, 9, [(20 * T + offset * T, 10)])
    crossings, _ = div.n_changes(time, waves, LEVEL)
    value = div.n_at(time, waves, LEVEL, [20 * T], crossings, T)[0]
    assert (value is not None) == judged
    if judged:
        assert value == (10 if offset < 0 else 9)


def test_judge_counts_a_wrong_count_and_skips_an_unjudged_one():
    assert div.judge([6, 7, 8], [6, 7, 8]) == (0, 3)
    assert div.judge([6, 8, 8], [6, 7, 8]) == (1, 3)
    assert div.judge([6, 11, 8], [6, None, 8]) == (0, 2)
    assert div.judge([7, 6, 6], [6, 6, 6], skip=1) == (0, 2)


def test_judge_holds_a_schedule_to_every_period():
    assert div.judge([6, 7, 8], [6, 7, 8], schedule=(6, 7, 8)) == (0, 3)
    assert div.judge([6, 7], [6, 7], schedule=(6, 7, 8)) == (1, 2)
    assert div.judge([6, 8, 8], [6, 8, 8], schedule=(6, 7, 8)) == (1, 3)
    assert div.judge([6, 7, 8], [6, None, 8], schedule=(6, 7, 8)) == (1, 2)


def test_judge_refuses_unpaired_counts():
    with pytest.raises(edges.MeasurementError):
        div.judge([6, 7], [6])


def test_stopped_sees_a_gap_longer_than_any_count():
    rises = np.arange(1, 60, 10) * T
    assert not div.stopped(rises, 0.0, 62 * T, T)
    assert div.stopped(np.delete(rises, 3), 0.0, 62 * T, T)
    assert div.stopped(rises[:3], 0.0, 62 * T, T)
    assert div.stopped([], 0.0, 20 * T, T)


def test_stopped_refuses_a_run_too_short_to_tell():
    with pytest.raises(edges.MeasurementError):
        div.stopped([T], 0.0, 10 * T, T)


def test_measure_passes_a_divider_that_follows_n():
    case, data = retarget_run([6, 7, 8, 7])
    found = div.measure(case, *data)
    assert found["counts"] == [6, 7, 8, 7]
    assert found["forced"] == [6, 7, 8, 7]
    assert (found["errors"], found["checked"]) == (0, 4)
    assert not found["stopped"]
    assert found["phases"] == pytest.approx([0.5, 0.5, 0.5], abs=0.01)


def test_measure_catches_a_count_one_clock_long():
    case, data = retarget_run([6, 8, 8, 7])
    found = div.measure(case, *data)
    assert found["errors"] >= 1


def test_measure_catches_a_change_that_comes_one_period_late():
    case, data = retarget_run([6, 6, 7, 8])
    assert div.measure(case, *data)["errors"] >= 1


def test_measure_refuses_a_start_other_than_the_case():
    case, data = retarget_run([6, 7, 8, 7])
    time, named, level, _ = data
    with pytest.raises(edges.MeasurementError):
        div.measure(case, time, named, level, div.LOCKUP)


def test_measure_refuses_a_run_missing_a_change_of_n():
    case, (time, named, level, start) = retarget_run([6, 7, 8, 7])
    named["n0"] = np.zeros(time.size)
    named["n1"] = np.full(time.size, VDD)
    named["n2"] = np.full(time.size, VDD)
    named["n3"] = np.zeros(time.size)
    with pytest.raises(edges.MeasurementError):
        div.measure(case, time, named, level, start)


@pytest.mark.parametrize("name", ["wrdata_garbled.txt", "wrdata_empty.txt", "missing.txt"])
def test_read_run_refuses_a_bad_file(name):
    with pytest.raises(edges.MeasurementError):
        div.read_run(CASES / name, VDD)


def test_cases_place_the_retarget_changes_at_mid_period():
    case = div.retarget_case()
    assert len(case.changes) == len(div.RETARGET) - 1
    pairs = {(before, after) for before, after in zip(div.RETARGET, div.RETARGET[1:])}
    assert pairs == {(n, n + 1) for n in range(6, 12)} | {(n + 1, n) for n in range(6, 12)}
    edge = 1
    for (moment, _), n in zip(case.changes, div.RETARGET):
        fb = div.clock_edge(edge) + div.FB_DELAY
        assert (moment - fb) / (n * T) == pytest.approx(0.5)
        edge += n


def test_retarget_halves_change_between_every_pair_of_neighbouring_ratios():
    up, down = div.retarget_halves()
    moves = set()
    for case in (up, down):
        assert case.start == div.TERMINAL
        assert len(case.changes) == len(case.schedule) - 1
        moves |= {(before, after) for before, after in zip(case.schedule, case.schedule[1:])}
        edge = 1
        for (moment, _), n in zip(case.changes, case.schedule):
            assert (moment - div.clock_edge(edge) - div.FB_DELAY) / (n * T) == pytest.approx(0.5)
            edge += n
    assert up.schedule == tuple(range(6, 13)) and down.schedule == tuple(range(12, 5, -1))
    assert moves == {(n, n + 1) for n in range(6, 12)} | {(n + 1, n) for n in range(6, 12)}


def test_deck_sets_every_slot_of_every_run():
    class Setting:
        vdd = VDD
        cells = "* clorail_div, extracted by Magic\n"
        inner = spice.Setting.inner

        def includes(self):
            return ""

    runs = div.cases()
    text = div.deck(Setting(), runs)
    # the extracted divider is flat, so the slave latches are set by their flat names
    assert "v(xdiv.xstate0_net5)={q0}" in text and "xstate0.net5" not in text
    assert text.count("tran ") == len(runs)
    assert text.count("wrdata ") == len(runs)
    for case in runs:
        values = div.parameters(case, VDD)
        times = [values[f"t{slot}"] for slot in range(1, div.SLOTS + 1)]
        assert np.all(np.diff(times) > div.N_EDGE)
        assert len(values) == 4 + div.SLOTS + 4 * (div.SLOTS + 1)


def test_each_run_on_a_load_lasts_long_enough_to_show_a_stop():
    for case in div.cases():
        if case.on_load:
            fb = case.changes[-1][0] - div.PERIOD
            assert case.stop - fb > (div.LONGEST + 0.7) * div.PERIOD
    lockup = div.lockup_case()
    assert lockup.stop - div.clock_edge(1) > (div.LONGEST + 0.7) * div.PERIOD

from pathlib import Path

import numpy as np
import pytest

from benches import mux, mux_cell
from clorail import edges, wires

CASES = Path(__file__).parent / "cases"
VDD = 1.2
SLEW = 40e-12
STEP = 5e-12
PLL_PERIOD = 1 / 600e6


def wave(time, rises, falls, start_high=False):
    """Trapezoid clock through the given crossing times at half swing."""
    points_t, points_v = [0.0], [VDD if start_high else 0.0]
    for crossing, high in sorted([(t, True) for t in rises] + [(t, False) for t in falls]):
        points_t += [crossing - SLEW / 2, crossing + SLEW / 2]
        points_v += [0.0, VDD] if high else [VDD, 0.0]
    points_t.append(time[-1] + 1.0)
    points_v.append(points_v[-1])
    return np.interp(time, points_t, points_v)


def clock(period, start, stop, duty=0.5):
    rises = np.arange(start, stop, period)
    return rises, rises + duty * period


def train(high_widths, low_widths, start=1e-9):
    """Crossings of a train that alternates the given high and low widths."""
    rises, falls, now = [], [], start
    for high, low in zip(high_widths, low_widths):
        rises.append(now)
        falls.append(now + high)
        now += high + low
    return np.array(rises), np.array(falls)


def figures(high_widths, low_widths, period=PLL_PERIOD):
    rises, falls = train(high_widths, low_widths)
    time = np.arange(0, rises[-1] + 5e-9, STEP)
    starts, widths, levels = mux.pulses(time, wave(time, rises, falls), VDD / 2)
    return mux.pulse_figures(starts, widths, levels, period)


def test_pulse_figures_read_a_plain_clock():
    shortest, high, low = figures([0.45 * PLL_PERIOD] * 8, [0.55 * PLL_PERIOD] * 8)
    assert high == pytest.approx(45.0, abs=0.1)
    assert low == pytest.approx(55.0, abs=0.1)
    assert shortest == pytest.approx(45.0, abs=0.1)


@pytest.mark.parametrize("order", [1, -1])
def test_pulse_figures_find_a_short_high_and_a_short_low_in_either_order(order):
    half = PLL_PERIOD / 2
    highs = [half, half, 300e-12, half, half, half][::order]
    lows = [half, half, half, half, 500e-12, half][::order]
    shortest, high, low = figures(highs, lows)
    assert high == pytest.approx(100 * 300e-12 / PLL_PERIOD, abs=0.1)
    assert low == pytest.approx(100 * 500e-12 / PLL_PERIOD, abs=0.1)
    assert shortest == pytest.approx(high)


def test_pulse_figures_take_the_shorter_of_high_and_low():
    half = PLL_PERIOD / 2
    _, high, low = figures([half, 700e-12, half, half], [half, half, 400e-12, half])
    shortest, _, _ = figures([half, 700e-12, half, half], [half, half, 400e-12, half])
    assert low < high
    assert shortest == pytest.approx(low)


def test_pulses_before_start_are_left_out():
    half = PLL_PERIOD / 2
    rises, falls = train([100e-12] + [half] * 6, [half] * 7)
    time = np.arange(0, rises[-1] + 5e-9, STEP)
    starts, widths, levels = mux.pulses(time, wave(time, rises, falls), VDD / 2, start=rises[1] - 10e-12)
    assert widths.min() == pytest.approx(half, rel=0.01)
    starts, widths, levels = mux.pulses(time, wave(time, rises, falls), VDD / 2)
    assert widths.min() == pytest.approx(100e-12, rel=0.05)


def test_pulses_refuse_a_still_clock():
    time = np.arange(0, 20e-9, STEP)
    with pytest.raises(edges.MeasurementError):
        mux.pulses(time, np.full_like(time, VDD), VDD / 2)


def test_pulse_figures_need_both_levels():
    with pytest.raises(edges.MeasurementError):
        mux.pulse_figures(np.array([0.0]), np.array([1e-9]), np.array([1.0]), PLL_PERIOD)


def switching_rises(switch_at, stop, on_b_first=False, missing=None):
    """Rising edges of clk_tile that follow the reference and clk_pll, swapping at each switch time.

    missing is the index of a switch that does not happen."""
    ref_rises = np.arange(5e-9, stop, 20e-9)
    pll_rises = np.arange(0.3e-9, stop, PLL_PERIOD)
    bounds = np.concatenate([[0.0], switch_at, [stop]])
    rises, on_b = [], on_b_first
    for index in range(bounds.size - 1):
        if index > 0 and index - 1 != missing:
            on_b = not on_b
        source = pll_rises if on_b else ref_rises
        rises += list(source[(source >= bounds[index]) & (source < bounds[index + 1])])
    return np.array(rises)


def test_check_switches_counts_both_directions():
    switch_at = np.array([50e-9, 80e-9, 130e-9, 160e-9])
    sel_edges = switch_at - 5e-9
    rises = switching_rises(switch_at, 220e-9)
    assert mux.check_switches(rises, sel_edges, False, 20e-9, PLL_PERIOD, 220e-9) == 4


@pytest.mark.parametrize("missing", [0, 1])
def test_check_switches_refuse_a_missing_switch(missing):
    switch_at = np.array([50e-9, 80e-9, 130e-9, 160e-9])
    rises = switching_rises(switch_at, 220e-9, missing=missing)
    with pytest.raises(edges.MeasurementError):
        mux.check_switches(rises, switch_at - 5e-9, False, 20e-9, PLL_PERIOD, 220e-9)


def test_check_switches_refuse_the_wrong_start():
    switch_at = np.array([50e-9, 80e-9])
    rises = switching_rises(switch_at, 130e-9)
    with pytest.raises(edges.MeasurementError):
        mux.check_switches(rises, switch_at - 5e-9, True, 20e-9, PLL_PERIOD, 130e-9)


def test_check_switches_leave_out_a_last_stretch_that_is_not_shown():
    switch_at = np.array([50e-9, 80e-9, 130e-9])
    rises = switching_rises(switch_at, 131e-9)
    with pytest.raises(edges.MeasurementError):
        mux.check_switches(rises, switch_at - 5e-9, False, 20e-9, PLL_PERIOD, 131e-9)
    assert mux.check_switches(rises, switch_at - 5e-9, False, 20e-9, PLL_PERIOD, 131e-9, shown_last=False) == 2


def prediction(sel_rise_delay=70e-12, sel_fall_delay=90e-12):
    stop = 250e-9
    a_rise = np.array([mux.ref_edge(k) + 100e-12 for k in range(13)])
    b_rise = np.arange(0.37e-9, stop, PLL_PERIOD)
    return mux.Prediction(a_rise, a_rise + 10e-9, b_rise, b_rise + 0.49 * PLL_PERIOD, sel_rise_delay, sel_fall_delay)


def test_schedule_lands_on_the_aimed_side_of_each_edge():
    guess = prediction()
    for lane in mux.LANES:
        times, aims = mux.schedule(lane, guess)
        for (direction, kind, sign, _), time, aim in zip(lane, times, aims):
            clock = guess.edges[kind]
            nearest = clock[np.argmin(np.abs(clock - aim))]
            assert aim - nearest == pytest.approx(sign * mux.OFFSET, abs=1e-15)
            assert aim - time == pytest.approx(guess.delay[direction])
        assert np.all(np.diff(times) > 10e-9)


def test_lanes_cover_every_switch_on_both_sides_of_its_edge():
    switches = [(direction, kind, sign) for lane in mux.LANES for direction, kind, sign, _ in lane]
    expected = [(direction, kind, sign) for direction, kind in (("ab", "a_rise"), ("ab", "a_fall"),
                                                                ("ba", "b_rise"), ("ba", "b_fall"))
                for sign in (1, -1)]
    assert sorted(switches) == sorted(expected)


def test_one_first_run_places_both_lanes():
    guess = prediction()
    first = mux.lane_plans([guess], "nominal")
    assert [plan[0] for plan in first] == ["nominal_lane0"]
    second = mux.lane_plans([guess] * len(mux.LANES), "aimed")
    assert [plan[0] for plan in second] == ["aimed_lane0", "aimed_lane1"]
    for (_, lane, times, aims), expected in zip(second, mux.LANES):
        assert lane == expected
        assert np.array_equal(aims, mux.schedule(expected, guess)[1])


def test_schedule_refuses_a_window_without_an_edge():
    guess = prediction()
    guess.edges["b_rise"] = guess.edges["b_rise"][:5]
    with pytest.raises(edges.MeasurementError):
        mux.schedule(mux.LANES[0], guess)


def test_sel_delays_keep_rise_and_fall_apart():
    sources = np.array([40e-9, 90e-9, 140e-9, 190e-9])
    pins = sources + np.array([70e-12, 90e-12, 70e-12, 90e-12])
    time = np.arange(0, 220e-9, STEP)
    sel = wave(time, pins[0::2], pins[1::2])
    rise, fall, measured = mux.sel_delays(time, sel, VDD / 2, sources)
    assert rise == pytest.approx(70e-12, abs=1e-12)
    assert fall == pytest.approx(90e-12, abs=1e-12)
    assert measured == pytest.approx(pins, abs=1e-12)


def test_sel_delays_refuse_a_lost_edge():
    sources = np.array([40e-9, 90e-9, 140e-9, 190e-9])
    time = np.arange(0, 220e-9, STEP)
    sel = wave(time, [sources[0]], [sources[1]])
    with pytest.raises(edges.MeasurementError):
        mux.sel_delays(time, sel, VDD / 2, sources)


def write_run(path, short_high=None):
    """A run's four vectors: clk_tile switching A, B, A with sel, clk_pll and the reference."""
    stop = 200e-9
    time = np.arange(0, stop, STEP)
    ref_rises, ref_falls = clock(20e-9, mux.ref_edge(0), stop)
    pll_rises, pll_falls = clock(PLL_PERIOD, 0.3e-9, stop)
    sel_sources = np.array([60e-9, 110e-9])
    sel_pins = sel_sources + 80e-12

    # reference to 75 ns, clk_pll from 80 to 125 ns, reference again from 145 ns
    keep_a = (ref_rises < 70e-9) | (ref_rises > 140e-9)
    keep_b = (pll_rises > 80e-9) & (pll_rises < 125e-9)
    rises = np.concatenate([ref_rises[keep_a], pll_rises[keep_b]])
    falls = np.concatenate([ref_falls[keep_a], pll_falls[keep_b]])
    if short_high is not None:
        index = np.flatnonzero(keep_b)[5]
        falls[np.flatnonzero(keep_a).size + 5] = pll_rises[index] + short_high
    columns = [wave(time, rises, falls), wave(time, pll_rises, pll_falls),
               wave(time, ref_rises, ref_falls), wave(time, [sel_pins[0]], [sel_pins[1]])]
    np.savetxt(path, np.column_stack([item for column in columns for item in (time, column)]))
    lane = (("ab", "a_fall", 1, 2), ("ba", "b_rise", -1, (4, 2e-9)))
    return lane, sel_sources, sel_pins, stop


def test_measure_reads_a_clean_run(tmp_path):
    lane, sources, pins, stop = write_run(tmp_path / "run.txt")
    result = mux.measure(VDD, tmp_path / "run.txt", lane, sources, pins, stop, True)
    assert result["switches"] == 2
    assert result["f_pll"] == pytest.approx(600e6, rel=1e-3)
    assert result["min"] == pytest.approx(50.0, abs=0.3)
    assert result["prediction"].delay["ab"] == pytest.approx(80e-12, abs=1e-12)


def test_measure_sees_a_short_pulse_after_a_switch(tmp_path):
    lane, sources, pins, stop = write_run(tmp_path / "run.txt", short_high=250e-12)
    result = mux.measure(VDD, tmp_path / "run.txt", lane, sources, pins, stop, True)
    assert result["high"] == pytest.approx(100 * 250e-12 / PLL_PERIOD, abs=0.3)
    assert result["min"] == pytest.approx(result["high"])
    assert result["low"] > 40


@pytest.mark.parametrize("name", ["mux_empty.txt", "mux_garbled.txt", "mux_missing.txt"])
def test_measure_refuses_an_empty_garbled_or_missing_file(name):
    lane = (("ab", "a_fall", 1, 2), ("ba", "b_rise", -1, (4, 2e-9)))
    with pytest.raises(edges.MeasurementError):
        mux.measure(VDD, CASES / name, lane, np.array([60e-9, 110e-9]), np.array([60e-9, 110e-9]), 200e-9, True)


def test_tile_deck_follows_the_top_and_holds_escape_low():
    ports = wires.ports((Path(__file__).parent.parent / "spice" / "clorail_top.spice").read_text(), "clorail_top")
    assert ["0" if port == "vss" else port for port in ports] + ["vc"] == mux.TOP_PORTS.split()
    assert ports[ports.index("sel") + 1] == "mux_escape"

    class Setting:
        vdd = VDD

        def includes(self, top=False):
            return ""

    deck = mux.deck(Setting(), 1, 0.63, [40e-9, 90e-9], 200e-9, "run")
    assert ".subckt clorail_top_vc " in deck
    top = next(text for text in deck.splitlines() if text.startswith("xtop ")).split()[1:-1]
    assert top[mux.TOP_PORTS.split().index("mux_escape")] == "tie_lo"
    assert top[mux.TOP_PORTS.split().index("div_rstb")] == "div_rstb"
    assert top[-1] == "vc"
    assert not any(port[0].isalpha() and "[" in port for port in top)


def test_observed_top_adds_vc_as_its_last_port():
    text = mux.observed_top()
    ports = wires.ports(text, "clorail_top_vc")
    assert ports[-2:] == ["fb", "vc"]
    assert ".ends clorail_top_vc" in text


@pytest.mark.parametrize("high", [True, False])
def test_pll_crossings_stop_at_the_asked_level(high):
    halt = 20e-9
    crossings = mux.pll_crossings(100e-9, halt, high)
    assert crossings[0] == pytest.approx(mux.PLL_START)
    assert np.diff(crossings) == pytest.approx(np.full(crossings.size - 1, mux.PLL_PERIOD / 2))
    assert crossings[-1] < halt
    assert halt - crossings[-1] < mux.PLL_PERIOD
    # crossings alternate from low, so an odd count ends high
    assert (crossings.size % 2 == 1) == high


def test_pll_crossings_run_to_the_stop():
    crossings = mux.pll_crossings(50e-9)
    assert crossings.size == int((50e-9 - mux.PLL_START) / (mux.PLL_PERIOD / 2)) + 1
    assert crossings[-1] < 50e-9


@pytest.mark.parametrize("high", [True, False])
def test_stuck_cases_raise_escape_four_reference_edges_after_clk_pll_stops(high):
    case = mux.Stuck(high)
    last = case.pll_times[-1]
    ref_rises = np.array([mux.ref_edge(k) for k in range(40)])
    assert np.count_nonzero((ref_rises > last) & (ref_rises <= case.escape_time)) == mux.ESCAPE_CYCLES == 4
    assert case.escape_time - ref_rises[ref_rises <= case.escape_time][-1] == pytest.approx(mux.LOGIC_DELAY)
    assert case.sel_times[0] < last
    if high:
        assert case.sel_times[1] == pytest.approx(case.escape_time)
    else:
        assert case.sel_times[1] == pytest.approx(case.escape_time - 2 * mux.PERIOD)
    assert case.stop == pytest.approx(case.escape_time - mux.LOGIC_DELAY + 3 * mux.PERIOD + 2e-9)


def divider_waves(time, stop_at, fb_runs_on=False, pre_stops=False):
    fb_rises = np.arange(2e-9, time[-1], 20e-9)
    if not fb_runs_on:
        fb_rises = fb_rises[fb_rises + 10e-9 < stop_at]
    pre_rises, pre_falls = clock(4 * PLL_PERIOD, 0.5e-9, time[-1] - 4 * PLL_PERIOD)
    if pre_stops:
        keep = pre_rises < stop_at - 1e-9
        pre_rises, pre_falls = pre_rises[keep], pre_falls[keep]
    return wave(time, fb_rises, fb_rises + 10e-9), wave(time, pre_rises, pre_falls)


def test_check_divider_stopped_passes_a_held_divider():
    time = np.arange(0, 200e-9, STEP)
    fb, pre = divider_waves(time, 162e-9)
    mux.check_divider_stopped(time, fb, pre, VDD / 2, 162e-9, 600e6)


@pytest.mark.parametrize("fault", ["fb_runs_on", "pre_stops", "fb_never_ran"])
def test_check_divider_stopped_refuses_a_running_divider_or_a_stopped_prescaler(fault):
    time = np.arange(0, 200e-9, STEP)
    fb, pre = divider_waves(time, 162e-9, fb_runs_on=fault == "fb_runs_on", pre_stops=fault == "pre_stops")
    if fault == "fb_never_ran":
        fb = np.zeros_like(time)
    with pytest.raises(edges.MeasurementError):
        mux.check_divider_stopped(time, fb, pre, VDD / 2, 162e-9, 600e6)


def test_measure_checks_the_divider_of_a_tile_run(tmp_path):
    lane, sources, pins, stop = write_run(tmp_path / "run.txt")
    data = np.loadtxt(tmp_path / "run.txt")
    time = data[:, 0]
    fb, pre = divider_waves(time, 150e-9)
    np.savetxt(tmp_path / "tile.txt", np.column_stack([data, time, fb, time, pre]))
    result = mux.measure(VDD, tmp_path / "tile.txt", lane, sources, pins, stop, True, divider_stop=150e-9)
    assert result["switches"] == 2
    with pytest.raises(edges.MeasurementError):
        mux.measure(VDD, tmp_path / "tile.txt", lane, sources, pins, stop, True, divider_stop=100e-9)
    with pytest.raises(edges.MeasurementError):
        mux.measure(VDD, tmp_path / "run.txt", lane, sources, pins, stop, True, divider_stop=150e-9)


def stuck_run(path, high=True, escape_at=100e-9, reference_after=True, runt=False):
    """A run of the mux alone: the reference, clk_pll from 37 ns until it stops near 60 ns, the
    reference again from 125 ns after the escape at escape_at. Returns sel's source times and the stop."""
    stop = 170e-9
    time = np.arange(0, stop, 10e-12)
    ref_rises, ref_falls = clock(20e-9, 5e-9, stop)
    pll_rises, pll_falls = clock(PLL_PERIOD, 0.3e-9, 60e-9)
    if not high:
        pll_rises = pll_rises[pll_rises < pll_falls[-1]]
    pll = wave(time, pll_rises, pll_falls[:pll_rises.size - (1 if high else 0)])
    sel_pins = np.array([12e-9, 70e-9])

    on_b = pll_rises > 36e-9
    rises = [ref_rises[ref_rises < 30e-9], pll_rises[on_b]]
    falls = [ref_falls[ref_falls < 40e-9], pll_falls[on_b][:np.count_nonzero(on_b) - (1 if high else 0)]]
    if high:
        falls.append([escape_at + 0.2e-9])
    if runt:
        rises.append([escape_at + 1e-9])
        falls.append([escape_at + 1.3e-9])
    if reference_after:
        keep = ref_rises > escape_at + 20e-9
        rises.append(ref_rises[keep])
        falls.append(ref_falls[keep])
    tile = wave(time, np.concatenate(rises), np.concatenate(falls))
    columns = [tile, pll, wave(time, ref_rises, ref_falls), wave(time, [sel_pins[0]], [sel_pins[1]]),
               wave(time, [escape_at], [])]
    np.savetxt(path, np.column_stack([item for column in columns for item in (time, column)]))
    return sel_pins - 80e-12, stop


@pytest.mark.parametrize("high", [True, False])
def test_measure_stuck_reads_the_escape_delay(tmp_path, high):
    sources, stop = stuck_run(tmp_path / "run.txt", high)
    result = mux.measure_stuck(VDD, tmp_path / "run.txt", sources, stop)
    # first whole reference pulse after the escape at 100 ns runs from 125 to 135 ns
    assert result["escape"] == pytest.approx(35e-9, abs=20e-12)
    assert result["switches"] == 2
    assert result["min"] == pytest.approx(50.0, abs=0.5)


def test_measure_stuck_sees_a_runt_after_the_escape(tmp_path):
    sources, stop = stuck_run(tmp_path / "run.txt", True, runt=True)
    with pytest.raises(edges.MeasurementError):
        mux.measure_stuck(VDD, tmp_path / "run.txt", sources, stop)
    time = np.arange(0, stop, 10e-12)
    data = np.loadtxt(tmp_path / "run.txt")
    starts, widths, levels = mux.pulses(time, data[:, 1], VDD / 2, mux.RELEASE)
    assert 100 * widths.min() / PLL_PERIOD == pytest.approx(100 * 0.3e-9 / PLL_PERIOD, abs=0.5)


@pytest.mark.parametrize("fault", ["no_reference", "escape_early"])
def test_measure_stuck_refuses_a_hung_tile_or_an_early_escape(tmp_path, fault):
    if fault == "no_reference":
        sources, stop = stuck_run(tmp_path / "run.txt", True, reference_after=False)
    else:
        sources, stop = stuck_run(tmp_path / "run.txt", False, escape_at=50e-9)
    with pytest.raises(edges.MeasurementError):
        mux.measure_stuck(VDD, tmp_path / "run.txt", sources, stop)


@pytest.mark.parametrize("name", ["mux_empty.txt", "mux_garbled.txt", "mux_missing.txt"])
def test_measure_stuck_refuses_an_empty_garbled_or_missing_file(name):
    with pytest.raises(edges.MeasurementError):
        mux.measure_stuck(VDD, CASES / name, np.array([12e-9, 70e-9]), 170e-9)


def test_escape_delay_refuses_a_pulse_that_is_not_the_reference():
    time = np.arange(0, 160e-9, 10e-12)
    tile = wave(time, [101e-9, 125e-9], [101.8e-9, 135e-9])
    with pytest.raises(edges.MeasurementError):
        mux.escape_delay(time, tile, VDD / 2, 100e-9, 20e-9)
    assert mux.escape_delay(time, tile, VDD / 2, 102e-9, 20e-9) == pytest.approx(33e-9, abs=20e-12)


@pytest.mark.parametrize("order", [1, -1])
def test_stuck_figures_take_the_worse_case_in_either_order(order):
    results = [{"escape": 35e-9, "min": 49.0}, {"escape": 55e-9, "min": 48.5}][::order]
    assert mux.stuck_figures(results) == (55e-9, 48.5)
    results = [{"escape": 35e-9, "min": 47.0}, {"escape": 55e-9, "min": 48.5}][::order]
    assert mux.stuck_figures(results) == (55e-9, 47.0)
    with pytest.raises(edges.MeasurementError):
        mux.stuck_figures([])


@pytest.mark.parametrize("order", [1, -1])
def test_aim_error_takes_the_worst_and_refuses_the_wrong_side(order):
    results = [{"placed": [("ab", "a_rise", -1, -14.0, 1.0), ("ba", "b_rise", 1, 16.0, 1.0)]},
               {"placed": [("ab", "a_fall", 1, 12.5, -2.5)]}][::order]
    assert mux.aim_error(results) == pytest.approx(2.5)
    results[0]["placed"].append(("ba", "b_fall", -1, 3.0, 18.0))
    with pytest.raises(edges.MeasurementError):
        mux.aim_error(results)


def test_source_delay_reads_one_delay_for_every_edge():
    sources = np.arange(10) * 20e-9 + 5e-9
    assert mux_cell.source_delay(sources[:6] + 81e-12, sources, "clock") == pytest.approx(81e-12)
    bumped = sources[:6] + 81e-12
    bumped[3] += 8e-12
    with pytest.raises(edges.MeasurementError):
        mux_cell.source_delay(bumped, sources, "clock")
    with pytest.raises(edges.MeasurementError):
        mux_cell.source_delay(sources[:6] - 1e-12, sources, "clock")
    with pytest.raises(edges.MeasurementError):
        mux_cell.source_delay(sources[:1] + 81e-12, sources, "clock")
    with pytest.raises(edges.MeasurementError):
        mux_cell.source_delay(np.arange(12) * 20e-9 + 5.08e-9, sources, "clock")


DELAYS = {"a_rise": 90e-12, "a_fall": 96e-12, "b_rise": 81e-12, "b_fall": 85e-12, "ab": 70e-12, "ba": 92e-12}


def write_probe(path, delays=DELAYS):
    """A short run of the bench clocks and sel at the mux, each edge its source's plus a delay."""
    stop = mux_cell.PROBE_STOP
    time = np.arange(0, stop, STEP)
    ref_rises = np.array([mux.ref_edge(k) for k in range(2)])
    pll = mux.pll_crossings(stop)
    sel = np.array(mux_cell.PROBE_SEL)
    columns = [np.zeros_like(time),
               wave(time, pll[0::2] + delays["b_rise"], pll[1::2] + delays["b_fall"]),
               wave(time, ref_rises + delays["a_rise"], ref_rises + mux.PERIOD / 2 + delays["a_fall"]),
               wave(time, [sel[0] + delays["ab"]], [sel[1] + delays["ba"]])]
    np.savetxt(path, np.column_stack([item for column in columns for item in (time, column)]))


def test_probe_prediction_carries_each_delay_to_the_lanes(tmp_path):
    write_probe(tmp_path / "probe.txt")
    stop = mux.ref_edge(mux.LAST_EDGE) + 2e-9
    guess = mux_cell.probe_prediction(VDD, tmp_path / "probe.txt", stop)
    ref_rises = np.array([mux.ref_edge(k) for k in range(mux.LAST_EDGE + 1)])
    pll = mux.pll_crossings(stop)
    tolerance = 0.5e-12
    assert guess.edges["a_rise"][:ref_rises.size] == pytest.approx(ref_rises + DELAYS["a_rise"], abs=tolerance)
    assert guess.edges["a_fall"][:ref_rises.size] == pytest.approx(ref_rises + mux.PERIOD / 2 + DELAYS["a_fall"],
                                                                   abs=tolerance)
    assert guess.edges["b_rise"] == pytest.approx(pll[0::2] + DELAYS["b_rise"], abs=tolerance)
    assert guess.edges["b_fall"] == pytest.approx(pll[1::2] + DELAYS["b_fall"], abs=tolerance)
    assert guess.delay["ab"] == pytest.approx(DELAYS["ab"], abs=tolerance)
    assert guess.delay["ba"] == pytest.approx(DELAYS["ba"], abs=tolerance)
    for lane in mux.LANES:
        mux.schedule(lane, guess)


@pytest.mark.parametrize("name", ["mux_empty.txt", "mux_garbled.txt", "mux_missing.txt"])
def test_probe_prediction_refuses_an_empty_garbled_or_missing_file(name):
    with pytest.raises(edges.MeasurementError):
        mux_cell.probe_prediction(VDD, CASES / name, 227e-9)


def test_probe_prediction_refuses_a_lost_sel_edge(tmp_path):
    write_probe(tmp_path / "probe.txt")
    data = np.loadtxt(tmp_path / "probe.txt")
    data[:, 7] = np.where(data[:, 6] > 20e-9, VDD, data[:, 7])
    np.savetxt(tmp_path / "probe.txt", data)
    with pytest.raises(edges.MeasurementError):
        mux_cell.probe_prediction(VDD, tmp_path / "probe.txt", 227e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_shortest_takes_the_worst_of_lanes_and_escapes_in_either_order(order):
    lanes = [{"min": 49.5, "high": 49.5, "low": 49.9}, {"min": 48.0, "high": 49.0, "low": 48.0}][::order]
    stopped = [{"min": 49.7, "high": 49.7, "low": 49.8}, {"min": 46.0, "high": 46.0, "low": 49.6}][::order]
    assert mux_cell.shortest(lanes, stopped) == (46.0, 46.0, 48.0)
    stopped[0]["min"] = stopped[1]["min"] = 49.0
    assert mux_cell.shortest(lanes, stopped)[0] == 48.0


@pytest.mark.parametrize("missing", ["lanes", "stopped"])
def test_shortest_refuses_a_missing_set_of_runs(missing):
    runs = [{"min": 49.0, "high": 49.0, "low": 49.5}]
    with pytest.raises(edges.MeasurementError):
        mux_cell.shortest([] if missing == "lanes" else runs, [] if missing == "stopped" else runs)

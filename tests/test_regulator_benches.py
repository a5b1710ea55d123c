import numpy as np
import pytest

from benches import psr, psr_mismatch, regstep
from clorail import edges, ring, wires


def second_order(time, overshoot):
    """Unit step response of a second-order system with the given fractional overshoot."""
    log = -np.log(overshoot)
    zeta = log / np.sqrt(np.pi ** 2 + log ** 2)
    omega = 2 * np.pi * 50e6
    damped = omega * np.sqrt(1 - zeta ** 2)
    time = np.maximum(time, 0.0)
    decay = np.exp(-zeta * omega * time)
    return 1 - decay * (np.cos(damped * time) + zeta / np.sqrt(1 - zeta ** 2) * np.sin(damped * time))


def step_wave(up_overshoot, down_overshoot, size=0.02, base=0.9):
    time = np.linspace(0, 500e-9, 20001)
    wave = base + size * second_order(time - 200e-9, up_overshoot) * (time >= 200e-9)
    wave -= size * second_order(time - 350e-9, down_overshoot) * (time >= 350e-9)
    return time, wave


@pytest.mark.parametrize("up, down", [(0.12, 0.05), (0.05, 0.12)])
def test_step_overshoots_read_each_step_in_either_order(up, down):
    time, wave = step_wave(up, down)
    over_up, over_down, rise, fall = regstep.step_overshoots(time, wave, 200e-9, 350e-9, 500e-9)
    assert over_up == pytest.approx(100 * up, abs=0.2)
    assert over_down == pytest.approx(100 * down, abs=0.2)
    assert rise == pytest.approx(0.02, rel=1e-3)
    assert fall == pytest.approx(-0.02, rel=1e-3)
    assert max(over_up, over_down) == pytest.approx(12, abs=0.2)


def test_step_overshoots_hold_for_a_falling_first_step():
    time, wave = step_wave(0.08, 0.03, size=-0.02)
    over_up, over_down, rise, fall = regstep.step_overshoots(time, wave, 200e-9, 350e-9, 500e-9)
    assert over_up == pytest.approx(8, abs=0.2)
    assert over_down == pytest.approx(3, abs=0.2)
    assert rise < 0 < fall


def test_overshoot_is_zero_for_a_first_order_step():
    time = np.linspace(0, 300e-9, 5001)
    wave = 0.9 + 0.02 * (1 - np.exp(-np.maximum(time - 100e-9, 0) / 5e-9))
    over, step = regstep.overshoot_pct(time, wave, 100e-9, 300e-9, 0.9)
    assert over == 0.0
    assert step == pytest.approx(0.02, rel=1e-3)


def test_overshoot_refuses_a_flat_wave():
    time = np.linspace(0, 300e-9, 5001)
    with pytest.raises(edges.MeasurementError):
        regstep.overshoot_pct(time, np.full_like(time, 0.9), 100e-9, 300e-9, 0.9)


def test_overshoot_refuses_a_wave_that_ends_early():
    time = np.linspace(0, 150e-9, 3001)
    with pytest.raises(edges.MeasurementError):
        regstep.overshoot_pct(time, 0.9 + 0.02 * (time > 100e-9), 100e-9, 300e-9, 0.9)


def test_cycle_average_removes_ripple_at_the_clock():
    period = 1 / 600e6
    time = np.linspace(0, 100 * period, 40001)
    wave = 0.9 + 1e-4 * time / period + 0.01 * np.sin(2 * np.pi * time / period)
    clock_edges = np.arange(1, 99) * period
    middles, averaged = regstep.cycle_average(time, wave, clock_edges)
    assert np.allclose(averaged, 0.9 + 1e-4 * middles / period, atol=2e-6)


def test_cycle_average_refuses_edges_outside_the_wave():
    time = np.linspace(0, 10e-9, 1001)
    with pytest.raises(edges.MeasurementError):
        regstep.cycle_average(time, np.ones_like(time), np.array([1e-9, 5e-9, 12e-9]))


def test_cycle_average_refuses_a_garbled_wave():
    time = np.linspace(0, 10e-9, 1001)
    wave = np.ones_like(time)
    wave[500] = np.nan
    with pytest.raises(edges.MeasurementError):
        regstep.cycle_average(time, wave, np.array([1e-9, 5e-9, 9e-9]))


def clock_and_supply(f_low, f_high, v_low, v_high, step_at=psr_mismatch.STEP_AT, stop=psr_mismatch.STOP):
    """Rising edges of a clock that changes frequency at the supply step, and the supply sampled finely."""
    time = np.linspace(0, stop, 400001)
    rising = np.concatenate([np.arange(0, step_at, 1 / f_low),
                             step_at + np.arange(1, (stop - step_at) * f_high) / f_high])
    vdd = np.where(time < step_at, v_low, v_high)
    return time, rising, vdd


@pytest.mark.parametrize("f_low, f_high", [(600e6, 600.8e6), (600.8e6, 600e6)])
def test_step_pushing_has_the_sign_of_the_frequency_change(f_low, f_high):
    time, rising, vdd = clock_and_supply(f_low, f_high, 1.2, 1.24)
    low, high, pushing = psr_mismatch.step_pushing(time, rising, vdd)
    assert low == pytest.approx(f_low, rel=1e-5)
    assert high == pytest.approx(f_high, rel=1e-5)
    assert pushing == pytest.approx((f_high - f_low) / 0.04, rel=0.02)


def test_step_pushing_reads_after_the_step_settles_over_one_tone_period():
    # the frequency of the 100 ns after the step is not read
    time, rising, vdd = clock_and_supply(600e6, 601e6, 1.2, 1.24)
    after = psr_mismatch.STEP_AT + psr_mismatch.STEP_EDGE + psr_mismatch.STEP_SETTLE
    early = rising[(rising > psr_mismatch.STEP_AT) & (rising < after)]
    rising = np.sort(np.concatenate([rising[rising <= psr_mismatch.STEP_AT], early[::2],
                                     rising[rising >= after]]))
    assert psr_mismatch.step_pushing(time, rising, vdd)[1] == pytest.approx(601e6, rel=1e-5)


def test_step_pushing_refuses_too_few_edges_after_the_step():
    stop = psr_mismatch.STEP_AT + psr_mismatch.STEP_EDGE + psr_mismatch.STEP_SETTLE + 25e-9
    time, rising, vdd = clock_and_supply(600e6, 601e6, 1.2, 1.24, stop=stop)
    with pytest.raises(edges.MeasurementError):
        psr_mismatch.step_pushing(time, rising, vdd)


def test_step_pushing_refuses_a_supply_that_did_not_move():
    time, rising, vdd = clock_and_supply(600e6, 601e6, 1.2, 1.2)
    with pytest.raises(edges.MeasurementError):
        psr_mismatch.step_pushing(time, rising, vdd)


@pytest.mark.parametrize("f_hz, good", [(600e6, True), (545e6, True), (655e6, True),
                                        (535e6, False), (665e6, False), (float("nan"), False)])
def test_check_frequency_allows_ten_percent(f_hz, good):
    if good:
        psr_mismatch.check_frequency(f_hz)
    else:
        with pytest.raises(edges.MeasurementError):
            psr_mismatch.check_frequency(f_hz)


def test_operating_point_refuses_an_unknown_corner():
    assert ring.operating_point("slow") == ring.OPERATING_POINTS["slow"]
    with pytest.raises(edges.MeasurementError):
        ring.operating_point("cold")


class Setting:
    vdd = 1.2
    corner = "typ"

    def __init__(self, folder=None):
        self.folder = folder

    def includes(self):
        return ".include cells\n"


def deck_lines(text):
    return [line.split() for line in text.splitlines() if line.strip()]


def ports(lines, name):
    return next(line[1:] for line in lines if line[0] == name)


@pytest.mark.parametrize("band, ff_en", [(5, 1), (2, 0)])
def test_filter_ring_bench_ties_each_input_on_the_rippled_supply(band, ff_en):
    lines = deck_lines(ring.filter_ring_bench(Setting(), ff_en=ff_en, supply="1.22", band=band, vc=0.661))
    tie = {1: "tie_hi", 0: "tie_lo"}
    assert ports(lines, "xosc")[4:7] == [tie[(band >> bit) & 1] for bit in range(3)]
    assert ports(lines, "xbias")[2] == "tie_hi"
    assert ports(lines, "xreg")[5:7] == [tie[ff_en], "tie_hi"]
    assert ports(lines, "xlf")[3:6] == ["tie_lo"] * 3
    # one tie cell of each level, on vdd behind the 0.5 ohm and 1 nH, not on the source
    cells = [line for line in lines if line[-1].startswith("sg13g2_tie")]
    assert cells == [["xtiehi", "tie_hi", "vdd", "0", "sg13g2_tiehi"], ["xtielo", "tie_lo", "vdd", "0", "sg13g2_tielo"]]
    assert ["lsup", "vdd_l", "vdd", "1n"] in lines and ["vsup", "vdd_src", "0", "1.22"] in lines
    # no input is left on a net of its own name
    assert not any(node in line[1:] for line in lines for node in ("band0", "band1", "band2", "en", "ff_en"))


def test_filter_ring_bench_puts_the_tones_in_series_with_the_supply():
    lines = deck_lines(ring.filter_ring_bench(Setting(), band=1, vc=0.635, supply="1.2", tones_hz=(3e6, 4e6), tone_v=0.01))
    assert ["vsup", "vdd_src", "vdd_tone0", "1.2"] in lines
    assert ["vtone0", "vdd_tone0", "vdd_tone1", "sin(0", "0.01", "3e+06)"] in lines
    assert ["vtone1", "vdd_tone1", "0", "sin(0", "0.01", "4e+06)"] in lines


def test_filter_ring_bench_starts_vc_on_the_filter():
    lines = deck_lines(ring.filter_ring_bench(Setting(), band=1, vc=0.635))
    assert ["xlf", "vdd", "0", "vc", "tie_lo", "tie_lo", "tie_lo", "clorail_lf"] in lines
    assert [".ic", "v(vc)=0.635", "v(xlf.mid)=0.635"] in lines
    # no bench source drives vc
    assert not any(line[0][0] in "vrc" and "vc" in line[1:3] for line in lines)


def test_filter_ring_bench_starts_the_tones_at_zero_phase_at_tone_start():
    lines = deck_lines(ring.filter_ring_bench(Setting(), band=1, vc=0.635, tones_hz=(3e6, 4e6), tone_v=0.01,
                                              tone_start=150e-9))
    assert ["vtone0", "vdd_tone0", "vdd_tone1", "sin(0", "0.01", "3e+06", "1.5e-07)"] in lines
    assert ["vtone1", "vdd_tone1", "0", "sin(0", "0.01", "4e+06", "1.5e-07)"] in lines


def test_filter_ring_bench_loads_clk_pll_with_the_divider_at_12_and_the_mux():
    lines = deck_lines(ring.filter_ring_bench(Setting(), band=1, vc=0.635))
    assert ports(lines, "xdiv") == ["vdd", "0", "clk_pll", "n0", "n1", "n2", "n3", "rstb", "fb", "clk_pre", "clorail_div"]
    levels = [float(ports(lines, f"vn{bit}")[2]) for bit in range(4)]
    assert levels == [0.0, 0.0, 1.2, 1.2]
    # the mux selects clk_pll, its escape low, and drives the tile's clock root
    assert ports(lines, "xmux") == ["vdd", "0", "ref", "clk_pll", "tie_hi", "tie_lo", "mux_rstb", "clk_tile", "clorail_mux"]
    assert ["xroot", "clk_tile", "0", "cparasitic", "c=200f"] in lines
    assert not any(line[0] in ("xload", "cload") for line in lines)
    # rstb and mux_rstb are released in the run through kit buffers, not set by the operating point
    assert ports(lines, "xrstbuf")[:2] == ["rstb", "rst_in"] and ports(lines, "xmuxrstbuf")[:2] == ["mux_rstb", "rst_in"]
    assert ports(lines, "vrst")[2].startswith("pwl(0")


def test_filter_ring_bench_puts_the_idle_pump_on_vc():
    lines = deck_lines(ring.filter_ring_bench(Setting(), band=1, vc=0.635))
    code = [("tie_hi" if (ring.PUMP_CODE >> bit) & 1 else "tie_lo") for bit in range(4)]
    assert ports(lines, "xcp") == ["vdd", "0", "tie_lo", "tie_hi", "tie_lo", "tie_hi", "tie_lo", *code, "ib_cp", "vc",
                                   "clorail_cp"]
    assert not any(line[0] == "xcp_load" for line in lines)


@pytest.mark.parametrize("next_stages", [True, False])
def test_filter_ring_bench_takes_every_net_at_its_drawn_wiring(next_stages):
    lines = deck_lines(ring.filter_ring_bench(Setting(), band=5, vc=0.635, next_stages=next_stages))
    table = wires.figures()
    loads = {line[1]: float(line[4][2:-1]) for line in lines if line[-1].startswith("c=") and line[0].startswith("xw")}
    nets = ["vc", "vreg", "gate", "osc", "oscb", "ib_cp", "ib_reg", "ib_buf", "clk_pll"]
    nets += ["n0", "n1", "n2", "n3", "ref", "fb", "clk_pre", "clk_tile"] if next_stages else []
    for net in nets:
        assert loads[net] == pytest.approx(table[net] * 1e15, abs=0.006)
    if not next_stages:
        assert not any(line[0] in ("xdiv", "xmux") for line in lines)
        assert ["cload", "clk_pll", "0", "15f"] in lines and "n0" not in loads


@pytest.mark.parametrize("ff_en", [1, 0])
def test_filter_ring_bench_sums_the_wiring_of_the_tied_inputs_on_their_cell(ff_en):
    lines = deck_lines(ring.filter_ring_bench(Setting(), ff_en=ff_en, band=5, vc=0.635))
    table = wires.figures()
    high = ["en", "band0", "band2", "upb", "dnb", "trim3"] + (["ff_en"] if ff_en else [])
    low = ["band1", "up", "dn", "hold", "trim0", "trim1", "trim2", "preset", "psel0", "psel1"] + ([] if ff_en else ["ff_en"])
    loads = {line[1]: float(line[4][2:-1]) for line in lines if line[0] in ("xwtie_hi", "xwtie_lo")}
    assert loads["tie_hi"] == pytest.approx(sum(table[net] for net in high) * 1e15, abs=0.006)
    assert loads["tie_lo"] == pytest.approx(sum(table[net] for net in low) * 1e15, abs=0.006)


@pytest.mark.parametrize("tones, window", [((3e6, 4e6), 1e-6), ((2e6, 4e6), 1e-6), ((4e6,), 0.5e-6), ((1e6, 4e6), 2e-6)])
def test_tone_window_holds_whole_periods_of_every_tone(tones, window):
    assert psr.tone_window(tones) == pytest.approx(window, rel=1e-9)


def test_ring_bench_keeps_its_sources_for_the_other_benches():
    lines = deck_lines(ring.ring_bench(Setting(), band=1, vc=0.635, vc_cap="1p"))
    assert ["rctl", "vc_src", "vc", "1k"] in lines and ["cctl", "vc", "0", "1p"] in lines
    assert not any(line[0].startswith("xtie_") or line[0] == "xlf" for line in lines)


def test_pushing_runs_take_the_filter_and_tie_cells(tmp_path, monkeypatch):
    decks = []

    def fake_run(deck, folder, name):
        decks.append(deck)
        time = np.linspace(0, 200e-9, 2001)
        np.savetxt(folder / f"{name}.txt", np.column_stack([time, 0.6 + 0.6 * np.sin(2 * np.pi * 600e6 * time),
                                                             time, np.full_like(time, 1.2)]))
        return ""

    monkeypatch.setattr(psr.spice, "run", fake_run)
    psr.tone_run(Setting(tmp_path), "fallback", 1, 0.635, "1.18", 200e-9, "dc_low")
    lines = deck_lines(decks[0])
    assert ports(lines, "xreg")[5] == "tie_lo"
    assert ["xlf", "vdd", "0", "vc", "tie_lo", "tie_lo", "tie_lo", "clorail_lf"] in lines
    assert not any(line[0] in ("vctl", "rctl", "cctl") for line in lines)


def pwl_points(text):
    values = [float(value) for value in text.replace("pwl(", "").replace(")", "").replace("+", " ").split()]
    return np.array(values[0::2]), np.array(values[1::2])


def test_mismatch_supply_ends_the_tone_at_a_zero_crossing_before_the_step():
    time, level = pwl_points(psr_mismatch.tone_then_step(1.2))
    assert np.all(np.diff(time) > 0)
    tone = time <= psr_mismatch.TONE_END
    # the tone starts at zero phase at time zero, and the fit's window holds two whole periods
    assert level[0] == 1.2
    expected = 1.2 + psr.TONE_V * np.sin(2 * np.pi * psr_mismatch.TONE_HZ * time[tone])
    assert np.allclose(level[tone], expected, atol=2e-5)
    periods = (psr_mismatch.WINDOW_END - psr_mismatch.SETTLE) * psr_mismatch.TONE_HZ
    assert periods == pytest.approx(psr_mismatch.TONE_PERIODS)
    assert psr_mismatch.WINDOW_END <= psr_mismatch.TONE_END < psr_mismatch.WINDOW_END + 0.5 / psr_mismatch.TONE_HZ
    assert level[tone][-1] == 1.2
    assert list(level[~tone]) == [1.2, 1.2 + psr_mismatch.STEP_V]
    assert time[-1] == pytest.approx(psr_mismatch.STEP_AT + psr_mismatch.STEP_EDGE, rel=1e-5)

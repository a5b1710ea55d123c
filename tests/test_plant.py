import numpy as np
import pytest

from clorail import plant
from pathlib import Path

CASES = Path(__file__).parent / "cases"


@pytest.fixture
def params():
    return plant.load_params(CASES / "plant_nominal.toml")


def rising(events, name):
    return np.array([time for time, which, value in events if which == name and value == 1])


def test_free_running_edges(params):
    loop = plant.Plant(params, band=1, n=12, vc=0.65)
    loop.hold = True
    loop.params.hold_leak_a = 0.0
    events = loop.advance(1e-6)
    frequency = params.frequency(1, 0.65)
    assert np.median(np.diff(rising(events, "fb"))) == pytest.approx(12 / frequency, rel=1e-6)
    assert np.median(np.diff(rising(events, "pre"))) == pytest.approx(4 / frequency, rel=1e-6)


def test_up_pulse_charge(params):
    # a divider that never wraps keeps the phase detector out of it
    loop = plant.Plant(params, band=1, trim=8, n=10**9, vc=0.65)
    loop.up = True
    loop.advance(5e-9)
    loop.up = False
    loop.advance(400e-9)
    step = params.icp_a[8] * 5e-9 / (params.c1_f + params.c2_f)
    assert loop.vc - 0.65 == pytest.approx(step, rel=1e-3)


def test_hold_droops_down(params):
    loop = plant.Plant(params, band=1, n=12, vc=0.65)
    loop.hold = True
    loop.advance(2e-6)
    total = params.c1_f + params.c2_f
    droop = params.hold_leak_a * (2e-6 + params.r_ohm * params.c1_f) / total
    assert 0.65 - loop.vc == pytest.approx(droop, rel=1e-2)


def test_preset_settles(params):
    loop = plant.Plant(params, band=1, n=12, vc=0.55)
    loop.preset, loop.psel, loop.hold = True, 3, True
    loop.advance(5 * params.preset_r_ohm * (params.c1_f + params.c2_f))
    assert loop.vc == pytest.approx(params.preset_v[3], abs=0.01 * 0.25)


def test_tuning_extrapolates_and_stops(params):
    low, high = params.band_vc_v[0], params.band_vc_v[-1]
    slope = (params.band_f_hz[0][-1] - params.band_f_hz[0][-2]) / (high - params.band_vc_v[-2])
    assert params.frequency(0, high + 0.1) == pytest.approx(params.band_f_hz[0][-1] + 0.1 * slope)
    assert params.frequency(0, low - 1.0) == 0.0


def test_phase_step_settles_from_both_sides(params):
    vc = 0.65 + (600e6 / params.frequency(1, 0.65) - 1) / 3.6
    for first, lead in ((10e-9, 2.5e-9), (10e-9, -1.5e-9), (95e-9, 2.5e-9)):
        references, errors = plant.phase_step(params, 12, 1, 8, vc, first, first + lead, 100)
        # a reference edge ahead of fb speeds the ring before fb's first edge
        assert errors[0] == pytest.approx(-lead, abs=10e-12)
        assert abs(errors[-1]) < 0.05 * abs(lead)


def test_garbled_parameters_fail(tmp_path):
    path = tmp_path / "plant.toml"
    path.write_text((CASES / "plant_nominal.toml").read_text().replace("[pump]", "[pumps]"))
    with pytest.raises(ValueError):
        plant.load_params(path)
    path.write_text("f_ref_hz = = 5")
    with pytest.raises(Exception):
        plant.load_params(path)


def free_running(params, n):
    loop = plant.Plant(params, band=1, n=n, vc=0.65)
    loop.hold = True
    loop.params.hold_leak_a = 0.0
    return loop, 1 / params.frequency(1, 0.65)


def to_fb_rise(loop, count=1):
    """Runs edge by edge to the count-th fb rise from now and returns its time."""
    for _ in range(count):
        while True:
            events = loop.advance(loop.next_edge_time() + 1e-15)
            if rising(events, "fb").size:
                break
    return rising(events, "fb")[-1]


def counts_after_change(params, old, new, delay_cycles):
    """Ring cycles in the fb periods that follow a change of n made delay_cycles after an fb rise."""
    loop, period = free_running(params, old)
    first = to_fb_rise(loop, 3)
    events = loop.advance(first + delay_cycles * period)
    loop.n = new
    events += loop.advance(first + 60 * period)
    rises = np.concatenate([[first], rising(events, "fb")])
    return [int(round(gap / period)) for gap in np.diff(rises)[:3]]


@pytest.mark.parametrize("old, new", [(12, 6), (6, 12), (12, 10), (10, 12)])
def test_divider_takes_n_at_its_load(params, old, new):
    # before the load, one ring cycle after fb rises, the new n counts at once
    assert counts_after_change(params, old, new, 0.5) == [new, new, new]
    # after it the count in progress keeps the old n, whole, and the next one takes the new
    assert counts_after_change(params, old, new, 1.5) == [old, new, new]
    assert counts_after_change(params, old, new, old - 0.5) == [old, new, new]


def test_next_edge_time_follows_the_loaded_count(params):
    loop, period = free_running(params, 12)
    first = to_fb_rise(loop, 3)
    loop.advance(first + 2.5 * period)
    loop.n = 6
    # the count loaded with 12 has its fb fall at 6 and its rise at 12 cycles from the last rise
    assert loop.next_edge_time() <= first + 6 * period * (1 + 1e-9)
    loop.advance(first + 6.5 * period)
    assert loop.next_edge_time() <= first + 8 * period * (1 + 1e-9)
    assert to_fb_rise(loop) == pytest.approx(first + 12 * period, rel=1e-9)
    assert to_fb_rise(loop) == pytest.approx(first + 18 * period, rel=1e-9)

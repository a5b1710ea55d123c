import copy
from pathlib import Path

import pytest

from benches.ctrl_tb.loop import Loop
from clorail.plant import load_params

CASES = Path(__file__).parent / "cases"


def params(f_ref_hz=50e6):
    nominal = copy.deepcopy(load_params(CASES / "plant_nominal.toml"))
    nominal.f_ref_hz = f_ref_hz
    return nominal


def edges(loop, count):
    times = []
    for _ in range(count):
        times.append(loop.next_ref)
        loop.now = loop.next_ref
        loop._schedule_reference()
    return times


@pytest.mark.parametrize("f_ref_hz", [50e6, 47.5e6, 52.5e6])
def test_reference_edges_stay_on_their_grid(f_ref_hz):
    times = edges(Loop(None, params(f_ref_hz)), 10_000)
    half = 0.5e12 / f_ref_hz
    assert times[0] == round(2 * half)
    assert times[-1] == round(10_001 * half)


@pytest.mark.parametrize("jitter_s", [2e-12, 100e-12])
def test_reference_jitter_has_its_rms(jitter_s):
    loop = Loop(None, params(), jitter_s=jitter_s, seed=5)
    times = edges(loop, 20_000)
    offsets = [time - round((index + 2) * 10_000) for index, time in enumerate(times)]
    rms = (sum(offset * offset for offset in offsets) / len(offsets)) ** 0.5
    assert rms == pytest.approx(jitter_s * 1e12, rel=0.05)
    assert loop.applied_jitter_ps() == pytest.approx(jitter_s * 1e12, rel=0.05)


def test_reference_jitter_follows_its_seed():
    first = edges(Loop(None, params(), jitter_s=100e-12, seed=1), 50)
    again = edges(Loop(None, params(), jitter_s=100e-12, seed=1), 50)
    other = edges(Loop(None, params(), jitter_s=100e-12, seed=2), 50)
    assert first == again != other


def test_reference_returns_a_period_after_its_restart():
    loop = Loop(None, params())
    edges(loop, 7)
    loop.stop_reference()
    loop.now += 1_234_567
    loop.start_reference()
    assert loop.next_ref == loop.now + 20_000

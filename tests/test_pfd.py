import numpy as np
import pytest

from benches import pfd
from clorail import edges

PS = 1e-12
VDD = 1.2
RAMP = 20e-12
OFFSETS = [0.0, 5e-12, -5e-12, 50e-12, -50e-12, 200e-12, -200e-12]


def measured(law, offsets=OFFSETS):
    return [(offset, law(offset)) for offset in offsets]


def test_gain_error_and_static_offset():
    worst, at, zero = pfd.linearity(OFFSETS, measured(lambda offset: 1.02 * offset + 3 * PS))
    assert zero == pytest.approx(3 * PS)
    assert worst == pytest.approx(4 * PS)
    assert abs(at) == pytest.approx(200 * PS)


def test_a_dead_zone_shows_near_zero():
    worst, at, _ = pfd.linearity(OFFSETS, measured(lambda offset: offset if abs(offset) > 10 * PS else 0.0))
    assert worst == pytest.approx(5 * PS)
    assert abs(at) == pytest.approx(5 * PS)


def test_swapped_outputs_and_double_gain_read_large():
    swapped, *_ = pfd.linearity(OFFSETS, measured(lambda offset: -offset))
    doubled, *_ = pfd.linearity(OFFSETS, measured(lambda offset: 2 * offset))
    assert swapped == pytest.approx(400 * PS)
    assert doubled == pytest.approx(200 * PS)


def test_worst_found_in_either_order():
    errors = {0.0: 0.0, 5e-12: 0.5 * PS, -5e-12: -1 * PS, 50e-12: 2 * PS, -50e-12: -3.5 * PS, 200e-12: 1 * PS,
              -200e-12: 0.2 * PS}
    law = [(offset, offset + errors[offset]) for offset in OFFSETS]
    forward = pfd.linearity(OFFSETS, law)
    backward = pfd.linearity(OFFSETS[::-1], law[::-1])
    assert forward == backward
    assert forward[0] == pytest.approx(3.5 * PS)
    assert forward[1] == pytest.approx(-50 * PS)

    mirrored = [(offset, offset - errors[-offset]) for offset in OFFSETS]
    worst, at, _ = pfd.linearity(OFFSETS, mirrored)
    assert worst == pytest.approx(3.5 * PS)
    assert at == pytest.approx(50 * PS)


def test_offsets_outside_the_range_are_not_judged():
    offsets = OFFSETS + [400e-12, -2e-12]
    worst, *_ = pfd.linearity(offsets, measured(lambda offset: offset + (9 * PS if offset in (400e-12, -2e-12) else 0.0),
                                                offsets))
    assert worst == pytest.approx(0.0)


def test_missing_or_garbled_input_fails():
    with pytest.raises(edges.MeasurementError):
        pfd.linearity(OFFSETS[1:], measured(lambda offset: offset, OFFSETS[1:]))
    with pytest.raises(edges.MeasurementError):
        pfd.linearity([0.0, 5e-12, 50e-12], measured(lambda offset: offset, [0.0, 5e-12, 50e-12]))
    with pytest.raises(edges.MeasurementError):
        pfd.linearity(OFFSETS, measured(lambda offset: offset)[:-1])
    with pytest.raises(edges.MeasurementError):
        pfd.linearity(OFFSETS, [(offset, np.nan) for offset in OFFSETS])


def waves(offsets, up_extra=0.0, drop_dn=None, reset=400e-12):
    """ref, fb, up and dn of a detector that raises up at ref and dn at fb, and resets both after the later."""
    time = np.arange(0.0, pfd.FIRST + len(offsets) * pfd.PERIOD, 1e-12)
    lines = {name: [] for name in ("ref", "fb", "up", "dn")}
    for index, offset in enumerate(offsets):
        ref = pfd.FIRST + index * pfd.PERIOD
        fb = ref + offset
        end = max(ref, fb) + reset
        lines["ref"].append((ref, ref + pfd.PERIOD / 2))
        lines["fb"].append((fb, fb + pfd.PERIOD / 2))
        lines["up"].append((ref, end + up_extra))
        if index != drop_dn:
            lines["dn"].append((fb, end))
    found = []
    for name in ("ref", "fb", "up", "dn"):
        points = [(0.0, 0.0)]
        for start, stop in lines[name]:
            points += [(start - RAMP / 2, 0.0), (start + RAMP / 2, VDD), (stop - RAMP / 2, VDD), (stop + RAMP / 2, 0.0)]
        points.append((time[-1], 0.0))
        t, v = zip(*points)
        found.append(np.interp(time, t, v))
    return time, found


def test_cycles_read_offset_and_difference():
    offsets = [0.0, 50e-12, -120e-12]
    time, (ref, fb, up, dn) = waves(offsets, up_extra=7e-12)
    found = pfd.cycles(time, ref, fb, up, dn, VDD / 2, offsets)
    for meant, (offset, difference, up_width, dn_width) in zip(offsets, found):
        assert offset == pytest.approx(meant, abs=0.01 * PS)
        assert difference == pytest.approx(meant + 7 * PS, abs=0.01 * PS)
        assert min(up_width, dn_width) == pytest.approx(400 * PS + (7 * PS if meant < 0 else 0.0), abs=0.01 * PS)


def test_swapped_inputs_or_a_missing_pulse_fail():
    offsets = [0.0, 50e-12, -120e-12]
    time, (ref, fb, up, dn) = waves(offsets)
    with pytest.raises(edges.MeasurementError):
        pfd.cycles(time, fb, ref, up, dn, VDD / 2, offsets)
    time, (ref, fb, up, dn) = waves(offsets, drop_dn=1)
    with pytest.raises(edges.MeasurementError):
        pfd.cycles(time, ref, fb, up, dn, VDD / 2, offsets)

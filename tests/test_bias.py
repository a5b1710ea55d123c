import math

import numpy as np
import pytest

from benches import bias
from clorail import edges

TIME = np.linspace(0.0, 4e-6, 40001)
START = 0.5e-6
FINAL = 10e-6
TAU = 50e-9


def rising(start=START, tau=TAU, final=FINAL):
    """A current that is off until start, then rises to final with one time constant."""
    current = np.zeros(TIME.size)
    on = TIME >= start
    current[on] = final * (1 - np.exp(-(TIME[on] - start) / tau))
    return current


def test_settling_of_a_first_order_rise():
    seconds, final = bias.settle_time(TIME, rising(), START)
    assert seconds == pytest.approx(TAU * math.log(1 / bias.TOLERANCE), rel=0.01)
    assert final == pytest.approx(FINAL, rel=1e-6)


def test_time_counts_from_the_start_given():
    later = bias.settle_time(TIME, rising(start=1e-6), 1e-6)[0]
    assert later == pytest.approx(TAU * math.log(1 / bias.TOLERANCE), rel=0.01)


def test_an_overshoot_is_timed_to_its_return_into_the_band():
    current = rising(tau=10e-9)
    bump = (TIME > 0.8e-6) & (TIME < 1.0e-6)
    current[bump] = 1.2 * FINAL
    seconds, _ = bias.settle_time(TIME, current, START)
    assert seconds == pytest.approx(0.5e-6, abs=1e-9)


def test_a_current_inside_the_band_from_the_start_reads_zero():
    current = rising(start=0.1e-6, tau=10e-9)
    assert bias.settle_time(TIME, current, 1e-6)[0] == 0.0


def test_a_dead_bias_fails():
    with pytest.raises(edges.MeasurementError):
        bias.settle_time(TIME, rising(final=20e-12), START)


def test_a_runaway_current_fails():
    with pytest.raises(edges.MeasurementError):
        bias.settle_time(TIME, rising(final=60e-6), START)


def test_a_current_still_moving_at_the_end_fails():
    with pytest.raises(edges.MeasurementError):
        bias.settle_time(TIME, rising(tau=1.5e-6), START)


def test_a_start_outside_the_run_fails():
    with pytest.raises(edges.MeasurementError):
        bias.settle_time(TIME, rising(), 3.8e-6)


def test_a_garbled_current_fails():
    current = rising()
    current[20000] = np.nan
    with pytest.raises(edges.MeasurementError):
        bias.settle_time(TIME, current, START)


@pytest.mark.parametrize("order", [("en_ib_cp", "ramp_ib_reg"), ("ramp_ib_reg", "en_ib_cp")])
def test_slowest_takes_the_longest_in_either_order(order):
    times = {"en_ib_cp": 0.2e-6, "ramp_ib_reg": 0.35e-6}
    assert bias.slowest({name: times[name] for name in order}) == (0.35e-6, "ramp_ib_reg")


def test_slowest_of_nothing_fails():
    with pytest.raises(edges.MeasurementError):
        bias.slowest({})


def test_slowest_refuses_a_garbled_time():
    with pytest.raises(edges.MeasurementError):
        bias.slowest({"en_ib_cp": 0.2e-6, "en_ib_buf": "nan"})


def test_a_missing_run_fails(tmp_path):
    with pytest.raises(edges.MeasurementError):
        bias.read_start(tmp_path, "bias_en", START)


def test_a_short_file_fails(tmp_path):
    (tmp_path / "bias_en.txt").write_text("0 0 0 0 0 0\n1e-9 1e-5 1e-9 1e-5 1e-9 1e-5\n")
    with pytest.raises(edges.MeasurementError):
        bias.read_start(tmp_path, "bias_en", START)


def test_a_run_is_read_for_every_output(tmp_path):
    columns = []
    for final in (10e-6, 11e-6, 12e-6):
        columns += [TIME, rising(final=final)]
    np.savetxt(tmp_path / "bias_en.txt", np.column_stack(columns))
    results = bias.read_start(tmp_path, "bias_en", START)
    assert list(results) == list(bias.OUTPUTS)
    assert [round(final * 1e6, 3) for _, final in results.values()] == [10.0, 11.0, 12.0]


def test_every_user_loads_its_output_with_a_diode():
    text = bias.loads()
    for output, devices in bias.USERS.items():
        width, length, fingers = devices[0]
        assert (f"xm_{output}_0 {output}_load {output}_load 0 0 sg13_lv_nmos w={width} l={length} ng={fingers}"
                in text)

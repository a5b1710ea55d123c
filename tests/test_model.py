import tomllib

import numpy as np
import pytest

from benches import model as bench
from clorail import edges, looptop, model


def second_order(icp=17e-6, r=6.5e3, c1=80e-12, kvco=1.4e9, n=12):
    """Loop with C2, the regulator and the sampling delay taken out, and its textbook bandwidth."""
    loop = model.Loop(icp=icp, r=r, c1=c1, c2=1e-18, kvco=kvco, n=n, f_ref=1e15, reg_poles=())
    omega = np.sqrt(icp * kvco / (n * c1))
    zeta = r * c1 * omega / 2
    a = 1 + 2 * zeta**2
    return loop, omega * np.sqrt(a + np.sqrt(a**2 + 1)) / (2 * np.pi)


def test_bandwidth_of_second_order_loop():
    loop, expected = second_order()
    assert loop.figures()["bw_mhz"] * 1e6 == pytest.approx(expected, rel=0.01)


def test_bandwidth_follows_pump_current():
    low, expected_low = second_order(icp=8e-6)
    high, expected_high = second_order(icp=24e-6)
    assert low.figures()["bw_mhz"] * 1e6 == pytest.approx(expected_low, rel=0.01)
    assert high.figures()["bw_mhz"] * 1e6 == pytest.approx(expected_high, rel=0.01)
    assert high.figures()["bw_mhz"] > 2 * low.figures()["bw_mhz"]


def test_delay_and_regulator_add_peaking():
    plain = model.Loop(f_ref=1e15, reg_poles=()).figures()
    full = model.Loop(reg_poles=(40e6, 80e6)).figures()
    assert full["peaking_db"] > plain["peaking_db"]
    assert full["margin_deg"] < plain["margin_deg"] - 5


def test_loop_without_crossing_fails():
    with pytest.raises(model.ModelError):
        model.Loop(icp=1e-15).figures(np.logspace(4, 5, 100))


def test_fit_poles_recovers_unequal_poles():
    f = np.logspace(5, np.log10(50e6), 60)
    for poles in ((30e6, 120e6), (120e6, 30e6)):
        response = 1.33 * model.regulator(f, poles)
        fitted = model.fit_poles(f, response, 2)
        assert fitted == pytest.approx(sorted(poles), rel=0.02)


def test_fit_poles_refuses_garbled_response():
    f = np.logspace(5, 7, 10)
    response = model.regulator(f, (50e6,))
    response[3] = np.nan
    with pytest.raises(model.ModelError):
        model.fit_poles(f, response)
    with pytest.raises(model.ModelError):
        model.fit_poles(f, response[:5])


def test_fit_filter_recovers_values():
    f = np.logspace(4, 10, 61)
    z = model.filter_impedance(f, 6.5e3, 80e-12, 1.5e-12)
    r, c1, c2 = model.fit_filter(f, z)
    assert (r, c1, c2) == pytest.approx((6.5e3, 80e-12, 1.5e-12), rel=1e-3)


def test_fit_filter_refuses_an_inductor_and_missing_points():
    f = np.logspace(4, 10, 61)
    with pytest.raises(model.ModelError):
        model.fit_filter(f, 1e3 + 2j * np.pi * f * 1e-6)
    with pytest.raises(model.ModelError):
        model.fit_filter(f, model.filter_impedance(f, 6.5e3, 80e-12, 1.5e-12)[:-1])


def test_tuning_interpolates_and_extrapolates():
    tuning = model.Tuning([0.5, 0.6, 0.7], [[300e6, 500e6, 600e6], [200e6, 250e6, 350e6]])
    assert tuning.gain(0, 0.55) == pytest.approx(2e9)
    assert tuning.gain(0, 0.65) == pytest.approx(1e9)
    assert tuning.gain(1, 0.65) == pytest.approx(1e9)
    assert tuning.gain(1, 0.55) == pytest.approx(0.5e9)
    assert tuning.frequency(0, 0.8) == pytest.approx(700e6)
    assert tuning.frequency(1, 0.4) == pytest.approx(150e6)
    assert tuning.control(0, 550e6) == pytest.approx(0.65)
    assert tuning.control(1, 225e6) == pytest.approx(0.55)


def test_tuning_refuses_falling_or_short_rows():
    with pytest.raises(model.ModelError):
        model.Tuning([0.5, 0.6], [[300e6, 290e6]])
    with pytest.raises(model.ModelError):
        model.Tuning([0.5, 0.6, 0.7], [[300e6, 400e6]])
    with pytest.raises(model.ModelError):
        model.Tuning([0.5, 0.6], [[300e6, np.nan]])


def test_tone_jitter_outside_the_loop():
    # a loop with almost no gain leaves the free-running ring's phase
    loop = model.Loop(icp=1e-15)
    tones = np.array([1e6, 4e6])
    kpsr = np.array([30e6, 10e6])
    jitter = model.tone_jitter(loop, kpsr, tones, 1e-3, 600e6)
    expected = 2 * kpsr * 1e-3 / tones / (2 * np.pi * 600e6)
    assert jitter == pytest.approx(expected, rel=1e-6)


def test_tone_jitter_is_suppressed_inside_the_loop():
    tones = np.array([100e3])
    free = model.tone_jitter(model.Loop(icp=1e-15), np.array([30e6]), tones, 1e-3, 600e6)
    locked = model.tone_jitter(model.Loop(), np.array([30e6]), tones, 1e-3, 600e6)
    assert locked[0] < 0.05 * free[0]


def test_step_error_of_equal_and_offset_traces():
    times = np.arange(20) * 20e-9 + 1e-9
    errors = -2.5e-9 * np.exp(-np.arange(20) / 5)
    assert model.step_error(times, errors, times, errors) == pytest.approx(0)
    shifted = errors.copy()
    shifted[3] += 0.25e-9
    assert model.step_error(times, shifted, times, errors) == pytest.approx(10)
    shifted = errors.copy()
    shifted[-1] += 0.5e-9
    assert model.step_error(times + 1e-12, shifted, times, errors) == pytest.approx(20)


def test_step_error_of_a_flipped_step():
    times = np.arange(20) * 20e-9
    errors = -2.5e-9 * np.exp(-np.arange(20) / 5)
    assert model.step_error(times, -errors, times, errors) == pytest.approx(200)


def test_step_error_refuses_misaligned_or_missing_traces():
    times = np.arange(20) * 20e-9
    errors = -2.5e-9 * np.exp(-np.arange(20) / 5)
    with pytest.raises(model.ModelError):
        model.step_error(times + 10e-9, errors, times, errors)
    with pytest.raises(model.ModelError):
        model.step_error(times, errors[:-1], times, errors)
    with pytest.raises(model.ModelError):
        model.step_error(times, errors, times, np.zeros(20))
    with pytest.raises(model.ModelError):
        model.step_error([], [], times, errors)


def test_params_file_reads_back(tmp_path):
    table = {"f_ref_hz": 50e6, "prescale": 4, "filter": {"r_ohm": 6.5e3},
             "bands": {"vc_v": [0.5, 0.6], "f_hz": [[1e8, 2e8], [float("nan"), float("nan")]]}}
    path = tmp_path / "plant.toml"
    model.write_params(path, table, "from a test")
    read = tomllib.loads(path.read_text())
    assert read["prescale"] == 4
    assert read["filter"]["r_ohm"] == 6.5e3
    assert read["bands"]["f_hz"][0] == [1e8, 2e8]
    assert np.isnan(read["bands"]["f_hz"][1][0])


def test_settling_time_of_an_exponential():
    t = np.linspace(0, 300e-9, 3001)
    for tau, sign in ((30e-9, 1), (12e-9, -1)):
        wave = 0.5 + sign * 0.3 * (t > 10e-9) * (1 - np.exp(-(t - 10e-9) / tau))
        assert bench.settling_time(t, wave, 10e-9) == pytest.approx(tau, rel=0.01)


def test_settling_time_refuses_no_step_or_no_settling():
    t = np.linspace(0, 300e-9, 3001)
    with pytest.raises(edges.MeasurementError):
        bench.settling_time(t, np.full(t.size, 0.5), 10e-9)
    with pytest.raises(edges.MeasurementError):
        bench.settling_time(t, 0.5 + 0.3 * (t > 10e-9) * (1 - np.exp(-(t - 10e-9) / 200e-9)), 10e-9)


def test_load_line_of_a_linear_load():
    vreg = np.array([0.66, 0.80, 0.94, 1.06])
    current = (vreg - 0.4) / 100
    ohm, volts = bench.load_line(vreg, current, [0.5, 0.6, 0.7, 0.8], 0.65)
    assert (ohm, volts) == pytest.approx((100, 0.4))
    with pytest.raises(edges.MeasurementError):
        bench.load_line(vreg, current[::-1], [0.5, 0.6, 0.7, 0.8], 0.65)


def test_pump_currents_refuse_a_dead_code_or_wrong_sign():
    up = np.linspace(8e-6, 24e-6, 16)
    assert looptop.pump_currents(up, up * 1.1) == pytest.approx(up * 1.05)
    dead = up.copy()
    dead[5] = 0
    with pytest.raises(edges.MeasurementError):
        looptop.pump_currents(dead, up)
    with pytest.raises(edges.MeasurementError):
        looptop.pump_currents(up, -up)
    with pytest.raises(edges.MeasurementError):
        looptop.pump_currents(up[:15], up[:15])


def test_trim_follows_measured_current():
    currents = np.linspace(6e-6, 16e-6, 16)
    target = 17e-6 * 1.4e9 / 12
    assert looptop.trim_by_product(currents, 2.2e9, 12) == int(np.argmin(np.abs(currents * 2.2e9 / 12 - target)))
    assert looptop.trim_by_product(currents, 2.2e9, 12) > looptop.trim_by_product(currents, 3.0e9, 12)
    assert looptop.trim_by_product(currents[::-1], 2.2e9, 12) == 15 - looptop.trim_by_product(currents, 2.2e9, 12)


def test_pass_lines_keep_the_pass_device_and_decoupling():
    cells = """.subckt clorail_osc vdd vss gate vreg band0 band1 band2 osc oscb
XMPASS vreg gate vdd vdd sg13_lv_pmos w=320u l=0.13u ng=64 m=1
XCDEC1 vreg vss cap_cmim w=130u l=130u m=1
XMPR1 ring2 ring1 vreg vreg sg13_lv_pmos w=80u l=0.26u ng=16 m=1
.ends
"""
    assert [line.split()[0] for line in bench.pass_lines(cells)] == ["XMPASS", "XCDEC1"]
    with pytest.raises(Exception):
        bench.pass_lines(".subckt other a b\n.ends\n")


def test_staircase_steps_before_each_window():
    spans = bench.windows(3)
    text = bench.staircase([0.8, 0.7, 0.6])
    values = [float(word) for word in text[4:-1].split()]
    points = list(zip(values[::2], values[1::2]))
    steps = [time for (time, level), (_, following) in zip(points, points[1:]) if following != level]
    assert steps == pytest.approx([start - bench.STEP_SETTLE for start, _ in spans[1:]], abs=1e-12)


def test_loop_top_codes_tie_each_code_to_its_value():
    ties = looptop.codes(5, 9, 12)
    assert [ties[f"band{index}"] for index in range(3)] == ["tie_hi", "tie_lo", "tie_hi"]
    assert [ties[f"trim{index}"] for index in range(4)] == ["tie_hi", "tie_lo", "tie_lo", "tie_hi"]
    assert [ties[f"n{index}"] for index in range(4)] == ["tie_lo", "tie_lo", "tie_hi", "tie_hi"]
    assert ties["en"] == "tie_hi" and ties["hold"] == "tie_lo" and ties["preset"] == "tie_lo"
    assert looptop.connect("vdd 0 band0 n3 fb", ties) == "vdd 0 tie_hi tie_hi fb"


def test_benches_import_without_a_circle():
    import importlib
    import sys

    for name in ("benches.noise", "benches.model", "benches.loop"):
        for loaded in [key for key in sys.modules if key.startswith("benches.")]:
            del sys.modules[loaded]
        importlib.import_module(name)

import numpy as np
import pytest

from benches import regamp
from clorail import edges, spice

FREQUENCY = np.logspace(3, 10, 7 * 40 + 1)


def poles(gain, *pole_hz):
    loop = np.full(FREQUENCY.shape, gain, dtype=complex)
    for pole in pole_hz:
        loop /= 1 + 1j * FREQUENCY / pole
    return loop


def test_margin_of_a_known_second_order_loop():
    gain, p1, p2 = 1000.0, 1e5, 5e7
    # |T| = 1 solved as a quadratic in f squared
    a, b, c = 1 / (p1 * p2) ** 2, 1 / p1**2 + 1 / p2**2, 1 - gain**2
    unity = np.sqrt((-b + np.sqrt(b * b - 4 * a * c)) / (2 * a))
    margin = 180 - np.degrees(np.arctan(unity / p1) + np.arctan(unity / p2))
    found = regamp.loop_margins(FREQUENCY, poles(gain, p1, p2))
    assert found["unity_hz"] == pytest.approx(unity, rel=5e-3)
    assert found["margin_deg"] == pytest.approx(margin, abs=0.2)
    assert found["dc_db"] == pytest.approx(60.0, abs=0.01)
    assert found["gain_margin_db"] is None


def test_gain_margin_of_a_known_third_order_loop():
    # three equal poles turn by 180 degrees at sqrt(3) times the pole, where the gain is a eighth
    found = regamp.loop_margins(FREQUENCY, poles(4.0, 1e7, 1e7, 1e7))
    assert found["gain_margin_db"] == pytest.approx(20 * np.log10(2.0), abs=0.05)
    unity = np.sqrt(4.0 ** (2 / 3) - 1)
    assert found["margin_deg"] == pytest.approx(180 - 3 * np.degrees(np.arctan(unity)), abs=0.2)


@pytest.mark.parametrize("later_is_worse", [True, False])
def test_the_least_margin_of_two_crossings_is_kept(later_is_worse):
    magnitude_db = np.interp(np.log10(FREQUENCY), [3, 5, 6, 7, 10], [20, -5, 5, -5, -40])
    first, last = (80.0, 50.0) if later_is_worse else (50.0, 80.0)
    phase = np.interp(np.log10(FREQUENCY), [3, 4.4, 4.8, 5.3, 5.7, 6.3, 6.7, 10],
                      [0, first - 180, first - 180, -90, -90, last - 180, last - 180, -170])
    loop = 10 ** (magnitude_db / 20) * np.exp(1j * np.radians(phase))
    found = regamp.loop_margins(FREQUENCY, loop)
    assert found["margin_deg"] == pytest.approx(50.0, abs=0.5)
    assert found["unity_hz"] == pytest.approx(10 ** 6.5 if later_is_worse else 10 ** 4.6, rel=0.02)


@pytest.mark.parametrize("order", [("cancel", "fallback"), ("fallback", "cancel")])
def test_worst_mode_in_either_order(order):
    found = {"cancel": {"margin_deg": 63.7}, "fallback": {"margin_deg": 61.2}}
    assert regamp.worst_mode({mode: found[mode] for mode in order}) == "fallback"


def test_worst_mode_of_nothing_fails():
    with pytest.raises(edges.MeasurementError):
        regamp.worst_mode({})


def test_a_loop_that_never_crosses_unity_fails():
    with pytest.raises(edges.MeasurementError):
        regamp.loop_margins(FREQUENCY[:80], poles(1000.0, 1e5, 5e7)[:80])


def test_a_loop_under_unity_at_dc_fails():
    with pytest.raises(edges.MeasurementError):
        regamp.loop_margins(FREQUENCY, poles(0.5, 1e5))


def test_a_swapped_sign_fails():
    with pytest.raises(edges.MeasurementError):
        regamp.loop_margins(FREQUENCY, -poles(1000.0, 1e5, 5e7))


def test_a_garbled_loop_fails():
    loop = poles(1000.0, 1e5, 5e7)
    loop[100] = np.nan
    with pytest.raises(edges.MeasurementError):
        regamp.loop_margins(FREQUENCY, loop)


KNOWN_LOOP = """known loop: an inverting transconductor, loaded on both sides of the cut, and an RC in the return
gamp gate 0 fb 0 {gm}
ra gate 0 {ra}
ca gate 0 {ca}
vinj gate_pass gate dc 0 ac 0
iinj 0 gate_pass dc 0 ac 0
rb gate_pass 0 {rb}
cb gate_pass 0 {cb}
ebuffer middle 0 gate_pass 0 1
rf middle fb {rf}
cf fb 0 {cf}
.control
{runs}
.endc
.end
"""


def test_double_injection_gives_the_loop_gain_of_a_known_loop(tmp_path):
    values = {"gm": 1e-3, "ra": 100e3, "ca": 1e-12, "rb": 20e3, "cb": 2e-12, "rf": 10e3, "cf": 1e-12}
    spice.run(KNOWN_LOOP.format(runs=regamp.injection_runs("known"), **values), tmp_path, "known")
    frequency, loop = regamp.read_injection(tmp_path, "known")
    s = 2j * np.pi * frequency
    side_a = values["ra"] / (1 + s * values["ra"] * values["ca"])
    side_b = values["rb"] / (1 + s * values["rb"] * values["cb"])
    expected = values["gm"] * side_a * side_b / (side_a + side_b) / (1 + s * values["rf"] * values["cf"])
    assert np.allclose(loop, expected, rtol=1e-4)

    # the voltage ratio alone leaves the cut's loading out and reads a different loop
    _, (returned, forward) = regamp.read_ac(tmp_path / "known_voltage.txt", 2)
    assert not np.allclose(-returned / forward, expected, rtol=0.05)


def write_ac(path, frequency, *vectors):
    columns = [frequency]
    for vector in vectors:
        columns += [frequency, np.real(vector), np.imag(vector)]
    np.savetxt(path, np.column_stack(columns)[:, 1:])


def test_read_injection_combines_the_two_runs(tmp_path):
    # a loop of Tv = 9 and Ti = 4 has T = (36 - 1) / (9 + 4 + 2)
    frequency = np.array([1e3, 1e4, 1e5])
    write_ac(tmp_path / "probe_voltage.txt", frequency, np.full(3, -9.0), np.ones(3))
    write_ac(tmp_path / "probe_current.txt", frequency, np.full(3, 0.8))
    found, loop = regamp.read_injection(tmp_path, "probe")
    assert found == pytest.approx(frequency)
    assert loop == pytest.approx(np.full(3, 35 / 15))


def test_read_injection_refuses_runs_of_different_frequencies(tmp_path):
    write_ac(tmp_path / "probe_voltage.txt", np.array([1e3, 1e4, 1e5]), np.full(3, -9.0), np.ones(3))
    write_ac(tmp_path / "probe_current.txt", np.array([1e3, 1e4, 1e6]), np.full(3, 0.8))
    with pytest.raises(edges.MeasurementError):
        regamp.read_injection(tmp_path, "probe")


def test_read_injection_refuses_a_missing_run(tmp_path):
    write_ac(tmp_path / "probe_voltage.txt", np.array([1e3, 1e4, 1e5]), np.full(3, -9.0), np.ones(3))
    with pytest.raises(edges.MeasurementError):
        regamp.read_injection(tmp_path, "probe")


@pytest.mark.parametrize("text", ["", "1e3 1 0\n1e4 1 nan\n1e5 1 0\n", "1 2\n3 4\n5 6\n"])
def test_read_ac_refuses_a_garbled_file(tmp_path, text):
    path = tmp_path / "ac.txt"
    path.write_text(text)
    with pytest.raises((edges.MeasurementError, ValueError)):
        regamp.read_ac(path, 1)


def test_lock_point_reads_the_corner_row():
    point = regamp.lock_point("slow")
    assert point == {"vc": 0.66002, "rload": 171.722, "vload": 0.552164, "ib_ua": 12.2966}


def test_lock_point_refuses_an_unknown_corner():
    with pytest.raises(edges.MeasurementError):
        regamp.lock_point("cold")


def test_lock_point_refuses_a_missing_value(tmp_path):
    path = tmp_path / "points.toml"
    path.write_text("[typ]\nvc = 0.63\nrload = 117.6\nvload = 0.6\n")
    with pytest.raises(edges.MeasurementError):
        regamp.lock_point("typ", path)


OSC = """.subckt clorail_osc vdd vss gate vreg band0 band1 band2 osc oscb
XMPASS vreg gate vdd vdd sg13_lv_pmos w=320u l=0.13u ng=64 m=1
{decoupling}
XMPR1 ring2 ring1 vreg vreg sg13_lv_pmos w=80u l=0.26u ng=16 m=1
XMNG pass vreg tap vss sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1
.ends
"""


def test_supply_devices_take_mim_decoupling():
    decoupling = "XCDEC1 vreg vss cap_cmim w=65u l=65u m=1\nXCDEC2 vreg vss cap_cmim w=65u l=65u m=1"
    pass_device, found = regamp.supply_devices(OSC.format(decoupling=decoupling))
    assert pass_device.startswith("XMPASS vreg gate vdd vdd")
    assert found == decoupling.splitlines()


def test_supply_devices_take_mos_decoupling():
    decoupling = "XMDEC1 vss vreg vss vss sg13_lv_nmos w=20u l=5u ng=4 m=1"
    _, found = regamp.supply_devices(OSC.format(decoupling=decoupling))
    assert found == [decoupling]


def test_supply_devices_refuse_an_oscillator_without_decoupling():
    with pytest.raises(spice.SimulationError):
        regamp.supply_devices(OSC.format(decoupling=""))


def test_supply_devices_refuse_an_oscillator_without_pass_device():
    text = OSC.format(decoupling="XCDEC1 vreg vss cap_cmim w=65u l=65u m=1").replace("XMPASS", "XMOTHER")
    with pytest.raises(spice.SimulationError):
        regamp.supply_devices(text)

import numpy as np
import pytest

from benches import regamp
from clorail import edges, ring, spice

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



OSC = """.subckt clorail_osc vdd vss gate vreg band0 band1 band2 osc oscb
XMPASS vreg gate vdd vdd sg13_lv_pmos w=320u l=0.13u ng=64 m=1
{decoupling}
XMPR1 ring2 ring1 vreg vreg sg13_lv_pmos w=80u l=0.26u ng=16 m=1
XMNG pass vreg tap vss sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1
.ends
"""

EXTRACTED_OSC = """* clorail_osc, extracted by Magic
.subckt clorail_osc vdd vss gate vreg band0 band1 band2 osc oscb
X1 vss vreg vss vss sg13_lv_nmos w=7128u l=3u ng=648
X8 vreg ring2 ring3 vreg sg13_lv_pmos w=80u l=0.26u ng=16
X13 vreg gate vdd vdd sg13_lv_pmos w=320u l=0.13u ng=64
+ ad=60.8p as=62.3p
Cw52 gate vdd 1.33663e-14
Cw60 gate ring1 2.1e-16
Cw117 vreg vss 4.08252e-12
.ends
"""


def test_supply_devices_take_mim_decoupling():
    decoupling = "XCDEC1 vreg vss cap_cmim w=65u l=65u m=1\nXCDEC2 vreg vss cap_cmim w=65u l=65u m=1"
    pass_devices, found, _ = regamp.supply_devices(OSC.format(decoupling=decoupling))
    assert pass_devices == ["XMPASS vreg gate vdd vdd sg13_lv_pmos w=320u l=0.13u ng=64 m=1"]
    assert found == decoupling.splitlines()


def test_supply_devices_take_mos_decoupling():
    decoupling = "XMDEC1 vss vreg vss vss sg13_lv_nmos w=20u l=5u ng=4 m=1"
    _, found, _ = regamp.supply_devices(OSC.format(decoupling=decoupling))
    assert found == [decoupling]


def test_supply_devices_find_the_renamed_pass_device_and_its_wiring_in_an_extraction():
    pass_devices, decoupling, kept = regamp.supply_devices(EXTRACTED_OSC)
    assert pass_devices == ["X13 vreg gate vdd vdd sg13_lv_pmos w=320u l=0.13u ng=64 ad=60.8p as=62.3p"]
    assert [line.split()[0] for line in decoupling] == ["X1"]
    # wiring among the four nets is kept, wiring to the ring is not, nor the ring itself
    assert [line.split()[0] for line in kept] == ["X1", "X13", "Cw52", "Cw117"]


def test_supply_devices_refuse_an_oscillator_without_decoupling():
    with pytest.raises(spice.SimulationError):
        regamp.supply_devices(OSC.format(decoupling=""))


def test_supply_devices_refuse_an_oscillator_without_pass_device():
    text = OSC.format(decoupling="XCDEC1 vreg vss cap_cmim w=65u l=65u m=1").replace("vreg gate vdd", "vreg nets vdd")
    with pytest.raises(spice.SimulationError):
        regamp.supply_devices(text)


def test_supply_devices_refuse_cells_without_the_oscillator():
    with pytest.raises(spice.SimulationError):
        regamp.supply_devices(".subckt clorail_regamp vdd vss\n.ends\n")


EXTRACTED_REGAMP = """* clorail_regamp, extracted by the project
.subckt clorail_regamp vdd vss vc vreg gate ff_en en ib
X22 vfb vreg vss rppd l=15u w=2u b=0
X86 lag gate cap_cmim l=56.55u w=56.55u
Cw3 div2 vfb 1.76594e-15
Cw118 gate vdd 1.74849e-15
Cw121 gate vss 5.99162e-14
Cw221 vss vfb 30f
Cw222 vfb vss 4.4e-15
.ends
"""


def test_substrate_capacitance_sums_each_net_to_vss_in_either_order():
    found = regamp.substrate_capacitance(EXTRACTED_REGAMP)
    assert found["vfb"] == pytest.approx(34.4e-15)
    assert found["gate"] == pytest.approx(59.9162e-15)


def test_substrate_capacitance_is_none_on_a_schematic():
    assert regamp.substrate_capacitance(EXTRACTED_REGAMP.replace("extracted by the project", "schematic")) is None


def test_substrate_capacitance_refuses_an_extraction_that_lost_a_net():
    with pytest.raises(edges.MeasurementError):
        regamp.substrate_capacitance(EXTRACTED_REGAMP.replace("vfb", "net_12"))


def test_substrate_capacitance_refuses_a_garbled_value():
    with pytest.raises(edges.MeasurementError):
        regamp.substrate_capacitance(EXTRACTED_REGAMP.replace("30f", "30 fF"))


@pytest.mark.parametrize("frequency, passes", [(611e6, True), (588.5e6, True), (613e6, False),
                                               (587e6, False), (300e6, False), (1200e6, False)])
def test_check_frequency_holds_the_ring_within_two_percent(frequency, passes):
    if passes:
        regamp.check_frequency(frequency)
    else:
        with pytest.raises(edges.MeasurementError):
            regamp.check_frequency(frequency)


def load_row(vreg, load_ohm=120.0, load_v=0.6):
    return {"vreg": vreg, "load_a": (vreg - load_v) / load_ohm}


@pytest.mark.parametrize("order", [1, -1])
def test_load_line_of_a_known_load_in_either_order(order):
    tuning = [load_row(0.80), load_row(0.93)][::order]
    load_ohm, load_v = regamp.load_line(tuning, load_row(0.88))
    assert load_ohm == pytest.approx(120.0)
    assert load_v == pytest.approx(0.6)


def test_load_line_passes_through_the_run_at_the_vc_used():
    # the tuning runs give the slope; the point used sets the line's offset
    found = {"vreg": 0.88, "load_a": 2.0e-3}
    load_ohm, load_v = regamp.load_line([load_row(0.80), load_row(0.93)], found)
    assert load_ohm == pytest.approx(120.0)
    assert load_v == pytest.approx(0.88 - 2.0e-3 * 120.0)


def test_load_line_refuses_a_current_that_falls_with_vreg():
    with pytest.raises(edges.MeasurementError):
        regamp.load_line([load_row(0.80, load_ohm=-120.0), load_row(0.93, load_ohm=-120.0)], load_row(0.88))


def test_load_line_refuses_runs_at_one_vreg():
    with pytest.raises(edges.MeasurementError):
        regamp.load_line([load_row(0.80), load_row(0.80)], load_row(0.80))


CASES = {("wcs", "cancel"): {"margin_deg": 66.06, "dc_db": 49.83},
         ("wcs", "fallback"): {"margin_deg": 66.02, "dc_db": 49.81},
         ("bcs", "cancel"): {"margin_deg": 59.67, "dc_db": 46.45},
         ("bcs", "fallback"): {"margin_deg": 59.63, "dc_db": 46.47}}


@pytest.mark.parametrize("order", [1, -1])
def test_worst_takes_each_figure_from_its_own_case_in_either_order(order):
    results = dict(list(CASES.items())[::order])
    assert regamp.worst(results, "margin_deg") == ("bcs", "fallback")
    assert regamp.worst(results, "dc_db") == ("bcs", "cancel")


def test_worst_of_nothing_fails():
    with pytest.raises(edges.MeasurementError):
        regamp.worst({}, "margin_deg")


def tuning_rows(band=4, low=(0.60, 450e6), high=(0.70, 590.6e6)):
    return [{"band": band, "vc": vc, "f_hz": frequency} for vc, frequency in (low, high)]


@pytest.mark.parametrize("order", [1, -1])
def test_control_for_interpolates_as_pick_band_does(order):
    rows = tuning_rows(low=(0.60, 520e6), high=(0.70, 740e6))[::order]
    vc, gain = ring.control_for(rows, 600e6)
    assert vc == pytest.approx(ring.pick_band(rows, 600e6)[1])
    assert vc == pytest.approx(0.60 + 80 / 2200)
    assert gain == pytest.approx(2.2e9)


def test_control_for_follows_the_line_past_the_tuning_runs():
    vc, _ = ring.control_for(tuning_rows(), 600e6)
    assert vc == pytest.approx(0.70 + 9.4e6 / 1.406e9)


@pytest.mark.parametrize("rows", [tuning_rows(high=(0.70, 500e6)),
                                  tuning_rows(low=(0.60, 700e6), high=(0.70, 800e6)),
                                  tuning_rows(low=(0.60, 600e6), high=(0.70, 500e6))])
def test_control_for_refuses_a_target_outside_the_window_or_a_falling_curve(rows):
    with pytest.raises(edges.MeasurementError):
        ring.control_for(rows, 600e6)


def test_control_for_refuses_runs_of_two_bands():
    rows = tuning_rows()
    rows[1]["band"] = 3
    with pytest.raises(edges.MeasurementError):
        ring.control_for(rows, 600e6)


def square_wave(frequency, span=ring.SHORT_SPAN, step=5e-12, vdd=1.2):
    time = np.arange(0, span, step)
    return time, np.where((time * frequency) % 1 < 0.5, vdd, 0.0)


def fake_run(frequencies, vreg=0.88, passed=1.9e-3, divider=0.1e-3):
    """A stand-in for spice.run that writes each run's waves as load_sweep asks for them."""
    def run(deck, folder, name):
        for index, frequency in enumerate(frequencies.pop(0)):
            time, clock = square_wave(frequency)
            columns = [clock, np.full_like(time, vreg), np.full_like(time, passed), np.full_like(time, divider)]
            data = np.column_stack([column for wave in columns for column in (time, wave)])
            np.savetxt(folder / f"{name}_{index}.txt", data)
        return ""
    return run


class FakeSetting:
    vdd = 1.2

    def __init__(self, folder):
        self.folder = folder

    def includes(self):
        return "* models and cells\n"


def test_load_sweep_reads_frequency_vreg_and_the_load_less_the_divider(tmp_path, monkeypatch):
    monkeypatch.setattr(ring.spice, "run", fake_run([[600e6, 450e6]]))
    rows = ring.load_sweep(FakeSetting(tmp_path), [(4, 0.60), (4, 0.70)])
    assert [row["f_hz"] for row in rows] == pytest.approx([600e6, 450e6], rel=1e-3)
    assert rows[0]["vreg"] == pytest.approx(0.88)
    assert rows[0]["load_a"] == pytest.approx(1.8e-3)


def test_load_sweep_refuses_a_missing_run(tmp_path, monkeypatch):
    monkeypatch.setattr(ring.spice, "run", fake_run([[600e6]]))
    with pytest.raises(edges.MeasurementError):
        ring.load_sweep(FakeSetting(tmp_path), [(4, 0.60), (4, 0.70)])


@pytest.mark.parametrize("first, runs", [(601e6, 3), (612e6, 4)])
def test_tuned_load_tunes_once_more_only_when_the_first_try_is_off(tmp_path, monkeypatch, first, runs):
    decks = []
    frequencies = [[520e6, 740e6], [first], [600.5e6]]
    run = fake_run(frequencies)
    monkeypatch.setattr(ring.spice, "run", lambda deck, folder, name: decks.append(deck) or run(deck, folder, name))
    tuning, found = ring.tuned_load(FakeSetting(tmp_path), 600e6, 4)
    assert len(decks) == runs - 1
    assert len(tuning) == 2
    assert found["f_hz"] == pytest.approx(first if runs == 3 else 600.5e6, rel=1e-3)
    if runs == 4:
        # one gain step back from the first try
        assert found["vc"] == pytest.approx(0.60 + 80 / 2200 - 12e6 / 2.2e9, abs=1e-5)


def test_metered_bench_meters_the_pass_device_and_the_divider_once_each(tmp_path):
    text = ring.metered_bench(FakeSetting(tmp_path))
    assert text.count("vpass vdd vdd_osc 0") == 1
    assert text.count("vdiv vreg vreg_div 0") == 1
    assert "xosc vdd_osc 0 gate vreg" in text
    assert "xreg vdd 0 vc vreg_div gate" in text


HEADER = """* slow
.lib /kit/models/cornerMOSlv.lib mos_ss
.lib /kit/models/cornerRES.lib res_wcs
.lib /kit/models/cornerCAP.lib cap_wcs
.lib /kit/models/cornerHBT.lib hbt_wcs
.lib /kit/models/cornerDIO.lib dio_ss
.temp 125
"""


def test_with_passives_moves_only_the_passive_corners():
    moved = spice.with_passives(HEADER, "bcs")
    assert moved == HEADER.replace("_wcs", "_bcs")
    assert spice.with_passives(moved, "wcs") == HEADER


def test_with_passives_refuses_a_header_without_resistors():
    with pytest.raises(spice.SimulationError):
        spice.with_passives(HEADER.replace("cornerRES.lib res_wcs\n", "cornerRES.lib\n"), "bcs")


def test_with_passives_refuses_an_unknown_corner():
    with pytest.raises(ValueError):
        spice.with_passives(HEADER, "nokit")

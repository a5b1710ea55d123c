from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from benches import noise as noise_bench
from clorail import loopgain, noise
from clorail.edges import MeasurementError

F0 = 600e6
CHARGE = 20e-15


def kicked_edges(isf, kicks=24, spacing=9.618, delay=0.3e-9, drift=0.0):
    """Clock and ring-node edges of a clock that jumps by isf(phase) * CHARGE at each kick.

    drift stretches the period by that fraction over the whole train."""
    period = 1 / F0
    kick_times = 40e-9 + period * spacing * np.arange(1, kicks + 1)
    total = int((kick_times[-1] + spacing * period) / period)
    ring, steps = [], []
    shift = 0.0
    index = 0
    for k in range(total):
        cycles = k + 0.5 * drift * k**2 / total
        t = (cycles - shift) * period
        while index < kicks and kick_times[index] < t:
            local = period * (1 + drift * k / total)
            phase = ((kick_times[index] - (ring[-1] if ring else 0.0)) / local) % 1.0
            step = isf(phase) * CHARGE / (2 * np.pi)
            steps.append((phase, step))
            shift += step
            index += 1
            t = (cycles - shift) * period
        ring.append(t)
    ring = np.array(ring)
    return ring + delay, ring, kick_times, np.array(steps)


@pytest.mark.parametrize("sign", [1, -1])
def test_impulse_sensitivity_recovers_a_known_shape(sign):
    def shape(x):
        return sign * (2e12 * np.sin(2 * np.pi * x) + 0.5e12)

    clock, ring, kicks, _ = kicked_edges(shape)
    phases, values = noise.impulse_sensitivity(clock, ring, kicks, CHARGE)
    assert phases.size == kicks.size
    assert np.all(np.diff(phases) >= 0)
    np.testing.assert_allclose(values, shape(phases), atol=1e9)


def test_impulse_sensitivity_follows_a_drifting_period():
    def shape(x):
        return 2e12 * np.sin(2 * np.pi * x) + 0.5e12

    clock, ring, kicks, truth = kicked_edges(shape, drift=0.01)
    phases, values = noise.impulse_sensitivity(clock, ring, kicks, CHARGE)
    np.testing.assert_allclose(phases, np.sort(truth[:, 0]), atol=0.01)
    np.testing.assert_allclose(values, shape(phases), atol=5e10)


def test_impulse_sensitivity_sign_follows_the_charge():
    clock, ring, kicks, _ = kicked_edges(lambda x: 1e12 + 0 * x)
    _, positive = noise.impulse_sensitivity(clock, ring, kicks, CHARGE)
    _, negative = noise.impulse_sensitivity(clock, ring, kicks, -CHARGE)
    np.testing.assert_allclose(positive, 1e12, rtol=0.02)
    np.testing.assert_allclose(negative, -1e12, rtol=0.02)


def test_impulse_sensitivity_refuses_bad_input():
    clock, ring, kicks, _ = kicked_edges(lambda x: 1e12 + 0 * x)
    with pytest.raises(MeasurementError):
        noise.impulse_sensitivity(clock, ring, kicks, 0.0)
    with pytest.raises(MeasurementError):
        noise.impulse_sensitivity(clock[::-1], ring, kicks, CHARGE)
    with pytest.raises(MeasurementError):
        noise.impulse_sensitivity(clock, ring, kicks + 1e-6, CHARGE)
    garbled = clock.copy()
    garbled[40] = np.nan
    with pytest.raises(MeasurementError):
        noise.impulse_sensitivity(garbled, ring, kicks, CHARGE)
    with pytest.raises(MeasurementError):
        noise.impulse_sensitivity(clock, ring, np.repeat(kicks, 2), CHARGE)
    with pytest.raises(MeasurementError):
        noise.impulse_sensitivity(clock, ring[ring > kicks[0]], kicks, CHARGE)


def test_at_phases_wraps_the_cycle():
    phases = np.array([0.1, 0.4, 0.6, 0.9])
    values = np.array([1.0, 4.0, 6.0, 9.0])
    assert noise.at_phases(phases, values, [0.0])[0] == pytest.approx(5.0)
    assert noise.at_phases(phases, values, [0.5])[0] == pytest.approx(5.0)
    with pytest.raises(MeasurementError):
        noise.at_phases(phases + 0.5, values, [0.0])
    with pytest.raises(MeasurementError):
        noise.at_phases(phases[:3], values[:3], [0.0])


OFFSETS = np.logspace(3, 8, 11)


def flat(level, points=16, devices=1):
    current = np.full((devices, points, OFFSETS.size), level)
    return current, current[:, :, 0].copy()


@pytest.mark.parametrize("sign", [1, -1])
def test_cyclostationary_phase_constant_isf_and_white_noise(sign):
    current, white = flat(1e-22)
    h = np.full(16, sign * 3e12)
    phase = noise.cyclostationary_phase(OFFSETS, h, current, white)
    np.testing.assert_allclose(phase, 9e24 * 1e-22 / (2 * np.pi * OFFSETS) ** 2, rtol=1e-12)


def test_cyclostationary_phase_sine_isf_folds_half_its_peak_square():
    points = np.arange(16) / 16
    current, white = flat(1e-22)
    h = 3e12 * np.sin(2 * np.pi * points)
    phase = noise.cyclostationary_phase(OFFSETS, h, current, white)
    np.testing.assert_allclose(phase, 0.5 * 9e24 * 1e-22 / (2 * np.pi * OFFSETS) ** 2, rtol=1e-9)


def test_cyclostationary_phase_flicker_needs_a_mean_isf():
    points = np.arange(16) / 16
    flicker = 1e-22 * (1 + 1e6 / OFFSETS)
    current = np.broadcast_to(flicker, (1, 16, OFFSETS.size)).copy()
    white = np.full((1, 16), 1e-22)
    sine = noise.cyclostationary_phase(OFFSETS, 3e12 * np.sin(2 * np.pi * points), current, white)
    offset = noise.cyclostationary_phase(OFFSETS, 3e12 * (np.sin(2 * np.pi * points) + 0.5), current, white)
    omega2 = (2 * np.pi * OFFSETS) ** 2
    np.testing.assert_allclose(sine * omega2, 0.5 * 9e24 * 1e-22, rtol=1e-9)
    np.testing.assert_allclose(offset * omega2, 9e24 * (0.25 * flicker + 0.5 * 1e-22), rtol=1e-9)


def test_cyclostationary_phase_adds_devices_and_refuses_bad_input():
    current, white = flat(1e-22, devices=2)
    h = np.full(16, 3e12)
    both = noise.cyclostationary_phase(OFFSETS, h, current, white)
    one = noise.cyclostationary_phase(OFFSETS, h, current[:1], white[:1])
    np.testing.assert_allclose(both, 2 * one)
    with pytest.raises(MeasurementError):
        noise.cyclostationary_phase(OFFSETS, h[:8], current, white)
    with pytest.raises(MeasurementError):
        noise.cyclostationary_phase(OFFSETS, h, -current, white)
    bad = current.copy()
    bad[0, 3, 4] = np.nan
    with pytest.raises(MeasurementError):
        noise.cyclostationary_phase(OFFSETS, h, bad, white)


def test_dbc_is_half_the_phase_noise():
    assert noise.dbc(2e-10) == pytest.approx(-100.0)


class FlatLoop:
    """A loop whose error transfer is exactly 1, with the attributes jitter needs."""

    icp, r, c1, c2, kvco, n, f_ref, reg_poles = 17e-6, 6.5e3, 80e-12, 1.5e-12, 1.4e9, 12, 50e6, ()

    def open_loop(self, f):
        return np.zeros_like(np.asarray(f, dtype=float))


def white_sources(ring=0.0, regulator=0.0, pump=0.0, resistor=0.0, pfd=0.0, divider=0.0, lvlbuf=0.0, floor=1e-60):
    f = np.logspace(3, 9, 61)
    shape = np.ones_like(f)
    return {
        "offset_hz": f,
        "f_hz": 600e6,
        "kvreg_hz_per_v": 1e9,
        "ring": (ring + floor) * shape,
        "regulator": (regulator + floor) * shape,
        "pump": (pump + floor) * shape,
        "resistor": (resistor + floor) * shape,
        "pfd": (pfd + floor) * shape,
        "divider": (divider + floor) * shape,
        "lvlbuf": (lvlbuf + floor) * shape,
    }


def test_jitter_of_white_phase_noise_through_a_flat_transfer():
    # 1e-16 rad^2/Hz over 25 MHz less 10 kHz
    result = noise.jitter(FlatLoop(), white_sources(ring=1e-16))
    expected = np.sqrt(1e-16 * (25e6 - 1e4)) / (2 * np.pi * 600e6) * 1e12
    assert result["jitter_ps"] == pytest.approx(expected, rel=1e-3)
    assert result["sources"]["ring"]["share"] == pytest.approx(1.0)


def test_jitter_of_regulator_noise_goes_as_kvreg_over_f():
    # kvreg^2 S / f^2 integrates to kvreg^2 S (1/f_low - 1/f_high)
    result = noise.jitter(FlatLoop(), white_sources(regulator=1e-16))
    variance = 1e18 * 1e-16 * (1 / 1e4 - 1 / 25e6)
    assert result["sources"]["regulator"]["jitter_ps"] == pytest.approx(
        np.sqrt(variance) / (2 * np.pi * 600e6) * 1e12, rel=1e-3)


def test_jitter_of_resistor_noise_goes_as_kvco_over_f_with_the_loop_open():
    result = noise.jitter(FlatLoop(), white_sources(resistor=1e-16))
    variance = FlatLoop.kvco**2 * 1e-16 * (1 / 1e4 - 1 / 25e6)
    assert result["sources"]["resistor"]["jitter_ps"] == pytest.approx(
        np.sqrt(variance) / (2 * np.pi * 600e6) * 1e12, rel=1e-3)


def test_jitter_through_the_closed_loop_rejects_ring_noise_in_band():
    # a free-running ring at -100 dBc/Hz at 1 MHz, falling 20 dB a decade
    sources = white_sources()
    sources["ring"] = 2e-10 * (1e6 / sources["offset_hz"]) ** 2
    open_result = noise.jitter(FlatLoop(), sources)
    closed = noise.jitter(loopgain.Loop(), sources)
    assert closed["jitter_ps"] < 0.2 * open_result["jitter_ps"]
    assert closed["jitter_ps"] > 0.05 * open_result["jitter_ps"]


def test_jitter_shares_add_up_and_follow_the_larger_source_in_either_order():
    loop = loopgain.Loop()
    for big, small in (("pump", "resistor"), ("resistor", "pump")):
        levels = {"pump": 1e-24, "resistor": 1e-18}
        levels[big] *= 100
        result = noise.jitter(loop, white_sources(**levels))
        shares = {name: entry["share"] for name, entry in result["sources"].items()}
        assert sum(shares.values()) == pytest.approx(1.0)
        assert shares[big] > shares[small]


def test_pump_noise_through_the_forward_path_matches_its_transfer():
    # deep inside the band the output follows the pump's noise times (2 pi N / Icp)^2
    loop = loopgain.Loop()
    result = noise.jitter(loop, white_sources(pump=1e-24), f_low=1e4, f_high=2e4)
    expected = 1e-24 * (2 * np.pi * loop.n / loop.icp) ** 2 * 1e4
    variance = (result["jitter_ps"] * 2 * np.pi * 600e6 / 1e12) ** 2
    assert variance == pytest.approx(expected, rel=0.02)


def test_jitter_refuses_missing_or_garbled_sources():
    loop = loopgain.Loop()
    sources = white_sources(ring=1e-16)
    for key in ("offset_hz", "ring", "pump", "f_hz", "kvreg_hz_per_v"):
        broken = dict(sources)
        del broken[key]
        with pytest.raises(MeasurementError):
            noise.jitter(loop, broken)
    garbled = dict(sources, ring=sources["ring"].copy())
    garbled["ring"][5] = np.nan
    with pytest.raises(MeasurementError):
        noise.jitter(loop, garbled)
    with pytest.raises(MeasurementError):
        noise.jitter(loop, dict(sources, ring=-sources["ring"]))
    with pytest.raises(MeasurementError):
        noise.jitter(loop, dict(sources, ring=sources["ring"][:10]))
    with pytest.raises(MeasurementError):
        noise.jitter(loop, dict(sources, f_hz=300e6))
    with pytest.raises(MeasurementError):
        noise.jitter(loop, sources, f_low=1e2)
    with pytest.raises(MeasurementError):
        noise.jitter(loop, sources, f_low=1e6, f_high=1e5)


NOISE_NAMES = ["frequency", "inoise_spectrum", "onoise_n.xreg.xmin1.nsg13_lv_nmos",
               "onoise_n.xreg.xmin1.nsg13_lv_nmos_flicker", "onoise_n.xreg.xmin1.nsg13_lv_nmos_idid",
               "onoise_r.xlf.xrf1.r1", "onoise_r.xlf.xrf1.r1_thermal", "onoise_rctl", "onoise_rctl_thermal",
               "onoise_spectrum"]


def noise_file(path, names=NOISE_NAMES, total=None, points=None):
    """A noise1 plot as ngspice writes it in an ASCII raw file."""
    f = np.array([1e3, 1e4, 1e5])
    mos = np.array([3e-8, 1e-8, 4e-9])
    res = np.array([1e-8, 1e-8, 1e-8])
    bench = np.array([2e-9, 2e-9, 2e-9])
    spectrum = np.sqrt(mos**2 + res**2 + bench**2) if total is None else total
    columns = {"frequency": f, "inoise_spectrum": spectrum,
               "onoise_n.xreg.xmin1.nsg13_lv_nmos": mos,
               "onoise_n.xreg.xmin1.nsg13_lv_nmos_flicker": 0.9 * mos,
               "onoise_n.xreg.xmin1.nsg13_lv_nmos_idid": 0.4 * mos,
               "onoise_r.xlf.xrf1.r1": res, "onoise_r.xlf.xrf1.r1_thermal": res,
               "onoise_rctl": bench, "onoise_rctl_thermal": bench, "onoise_spectrum": spectrum}
    lines = ["Title: test", "Date: none", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {points or 3}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    lines.append("Values:")
    for point in range(3):
        lines.append(f" {point}\t{columns[names[0]][point]:.15e}")
        lines += [f"\t{columns[name][point]:.15e}" for name in names[1:]]
    path.write_text("\n".join(lines) + "\n")
    return mos, res


def test_read_noise_takes_device_totals_squared(tmp_path):
    mos, res = noise_file(tmp_path / "n.txt")
    frequency, devices, total = noise.read_noise(tmp_path / "n.txt")
    np.testing.assert_allclose(frequency, [1e3, 1e4, 1e5])
    assert sorted(devices) == ["n.xreg.xmin1.nsg13_lv_nmos", "r.xlf.xrf1.r1", "rctl"]
    np.testing.assert_allclose(devices["n.xreg.xmin1.nsg13_lv_nmos"], mos**2)
    np.testing.assert_allclose(noise.select(devices, ("xlf.xrf",)), res**2)
    np.testing.assert_allclose(noise.select(devices, ("xreg.", "xlf.")), mos**2 + res**2)
    with pytest.raises(MeasurementError):
        noise.select(devices, ("xcp.",))
    assert noise.inside("n.xosc.xmpr3.nsg13_lv_pmos", ("xosc.",))
    assert not noise.inside("rb2", ("xosc.",))
    assert not noise.inside("n.xoscx.xm1.nsg13_lv_nmos", ("xosc.",))


def test_read_noise_refuses_missing_or_garbled_files(tmp_path):
    with pytest.raises(MeasurementError):
        noise.read_noise(tmp_path / "absent.txt")
    noise_file(tmp_path / "short.txt", names=NOISE_NAMES[:-1])
    with pytest.raises(MeasurementError):
        noise.read_noise(tmp_path / "short.txt")
    noise_file(tmp_path / "count.txt", points=4)
    with pytest.raises(MeasurementError):
        noise.read_noise(tmp_path / "count.txt")
    noise_file(tmp_path / "sum.txt", total=np.array([1e-7, 1e-7, 1e-7]))
    with pytest.raises(MeasurementError):
        noise.read_noise(tmp_path / "sum.txt")
    text = (tmp_path / "sum.txt").read_text().splitlines()
    (tmp_path / "cut.txt").write_text("\n".join(text[:-1]) + "\n")
    with pytest.raises(MeasurementError):
        noise.read_noise(tmp_path / "cut.txt")
    (tmp_path / "word.txt").write_text("\n".join(text[:-1] + ["\tnan"]) + "\n")
    with pytest.raises(MeasurementError):
        noise.read_noise(tmp_path / "word.txt")
    (tmp_path / "empty.txt").write_text("")
    with pytest.raises(MeasurementError):
        noise.read_noise(tmp_path / "empty.txt")


def test_kick_source_puts_the_set_charge_in_every_kick():
    from benches import noise as bench

    times = bench.kick_times(600e6)
    assert times.size == bench.KICKS
    line = bench.kick_source(times)
    assert line.startswith(f"ikick 0 {bench.RING_NODES[0]} pwl(")
    values = np.array(line[line.index("(") + 1:-1].split(), dtype=float).reshape(-1, 2)
    assert np.all(np.diff(values[:, 0]) > 0)
    charge = np.trapezoid(values[:, 1], values[:, 0])
    assert charge == pytest.approx(bench.KICKS * bench.KICK_CHARGE, rel=1e-6)

    # the kicks walk through the cycle by 1/KICKS a step
    phases = np.mod((times - times[0]) * 600e6, 1.0)
    np.testing.assert_allclose(np.sort(phases), np.arange(bench.KICKS) / bench.KICKS, atol=1e-9)


CASES = Path(__file__).resolve().parent / "cases"


def test_pass_device_is_found_by_its_connections_in_either_netlist():
    assert noise.pass_devices((CASES / "noise_osc_schematic.spice").read_text()) == ["xmpass"]
    # the extracted cell lists the pass device as x2, with its drain on vdd
    assert noise.pass_devices((CASES / "noise_osc_extracted.spice").read_text()) == ["x2"]


def test_pass_device_prefix_takes_its_own_device_only():
    names = ["n.xosc.x2.nsg13_lv_pmos", "n.xosc.x20.nsg13_lv_nmos", "n.xosc.x1.nsg13_lv_pmos"]
    chosen = [name for name in names if noise.inside(name, ("xosc.x2.",))]
    assert chosen == ["n.xosc.x2.nsg13_lv_pmos"]


def test_pass_device_missing_fails():
    text = (CASES / "noise_osc_schematic.spice").read_text()
    with pytest.raises(MeasurementError):
        noise.pass_devices(text.replace("XMPASS vreg gate vdd", "XMPASS vreg band0 vdd"))
    with pytest.raises(MeasurementError):
        noise.pass_devices(text, cell="nokit_osc")
    with pytest.raises(MeasurementError):
        noise.pass_devices("+ w=1u\n")


def stage_devices():
    cells = noise.subcircuits((CASES / "noise_stages.spice").read_text())
    return noise.flat_devices(cells, "latch", "x1", ["q", "d", "clk", "vdd", "0"])


def test_flat_devices_names_nets_as_ngspice_does():
    devices = {device[0]: device[1:] for device in stage_devices()}
    assert devices["x1.xclk.xn"] == ("sg13_lv_nmos", "x1.clkb", "clk", "0", "0")
    assert devices["x1.xout.xp"] == ("sg13_lv_pmos", "q", "x1.store", "vdd", "vdd")
    assert devices["x1.xnk"] == ("sg13_lv_nmos", "x1.store", "x1.clkb", "x1.mid", "0")
    assert len(devices) == 8


def test_flat_devices_refuses_unknown_cells_and_wrong_port_counts():
    cells = noise.subcircuits((CASES / "noise_stages.spice").read_text())
    with pytest.raises(MeasurementError):
        noise.flat_devices(cells, "latch", "x1", ["q", "d", "clk", "vdd"])
    with pytest.raises(MeasurementError):
        noise.flat_devices(cells, "nokit_latch", "x1", ["q", "d", "clk", "vdd", "0"])
    broken = noise.subcircuits((CASES / "noise_stages.spice").read_text().replace(" inverter\n", " nokit_inv\n", 1))
    with pytest.raises(MeasurementError):
        noise.flat_devices(broken, "latch", "x1", ["q", "d", "clk", "vdd", "0"])


def test_channel_stage_of_a_gate_with_its_keeper():
    members, inputs = noise.channel_stage(stage_devices(), "x1.store", "clk")
    assert sorted(members) == ["x1.xnf", "x1.xnk", "x1.xnt", "x1.xpt"]
    assert inputs == ["clk", "q", "x1.clkb"]
    members, inputs = noise.channel_stage(stage_devices(), "q", "x1.store")
    assert sorted(members) == ["x1.xout.xn", "x1.xout.xp"]
    assert inputs == ["x1.store"]


def test_channel_stage_refuses_an_input_that_does_not_drive_the_output():
    with pytest.raises(MeasurementError):
        noise.channel_stage(stage_devices(), "q", "clk")
    with pytest.raises(MeasurementError):
        noise.channel_stage(stage_devices(), "nowhere", "clk")


def test_stage_noise_refuses_a_hold_past_the_edge_run(tmp_path):
    setting = SimpleNamespace(vdd=1.2, folder=tmp_path)
    time = np.linspace(0, 1e-9, 101)
    holds = {"time": time, "clk": time, "q": time, "x1.clkb": time}
    with pytest.raises(MeasurementError, match="ends before"):
        noise_bench.stage_noise(setting, "short", "", stage_devices(), ["clk", "x1.store"], [0.5e-9, 0.99e-9],
                                holds, [1e9, 1e9])
    assert not list(tmp_path.iterdir())


def ramp(time, at, slope, rising=True, vdd=1.2):
    wave = np.clip(0.6 + slope * (time - at), 0, vdd)
    return wave if rising else vdd - wave


def test_edge_path_follows_the_edge_through_inverting_stages():
    time = np.arange(0, 2e-9, 1e-12)
    waves = [ramp(time, 1.0e-9, 2e10), ramp(time, 1.05e-9, 4e10, rising=False), ramp(time, 1.12e-9, 1e10)]
    times, slopes = noise.edge_path(time, waves, 0.6, 0.5e-9)
    assert times == pytest.approx([1.0e-9, 1.05e-9, 1.12e-9], abs=1e-14)
    assert slopes == pytest.approx([2e10, -4e10, 1e10], rel=1e-6)


def test_edge_path_takes_the_first_edge_after_start_and_per_node_levels():
    time = np.arange(0, 4e-9, 1e-12)
    first = ramp(time, 1e-9, 2e10) * (time < 2e-9) + ramp(time, 3e-9, 2e10) * (time >= 2e-9)
    second = 0.3 + 0.5 * ramp(time, 3.1e-9, 1e10, rising=False)
    times, _ = noise.edge_path(time, [first, second], [0.6, 0.6], 2.5e-9)
    assert times == pytest.approx([3e-9, 3.1e-9], abs=1e-14)


def test_edge_path_refuses_a_missing_or_late_edge():
    time = np.arange(0, 4e-9, 1e-12)
    with pytest.raises(MeasurementError):
        noise.edge_path(time, [ramp(time, 1e-9, 2e10), np.zeros_like(time)], 0.6, 0.5e-9)
    with pytest.raises(MeasurementError):
        noise.edge_path(time, [ramp(time, 1e-9, 2e10), ramp(time, 3e-9, 2e10)], 0.6, 0.5e-9)
    with pytest.raises(MeasurementError):
        noise.edge_path(time, [ramp(time, 1e-9, 2e10)], 0.6, 0.5e-9)
    with pytest.raises(MeasurementError):
        noise.edge_path(time, [ramp(time, 1e-9, 2e10)] * 2, [0.6, 0.6, 0.6], 0.5e-9)


def test_stage_jitter_of_white_noise_and_a_known_slope():
    # 1e-12 V^2/Hz over 1e10 Hz is 0.1 V rms, at 1e10 V/s that is 10 ps
    f = np.logspace(4, 10, 61)
    assert noise.stage_jitter(f, 1e-12 * np.ones_like(f), 1e10) == pytest.approx(10e-12, rel=1e-3)
    assert noise.stage_jitter(f, 4e-12 * np.ones_like(f), -1e10) == pytest.approx(20e-12, rel=1e-3)
    assert noise.stage_jitter(f, 1e-12 * np.ones_like(f), 2e10) == pytest.approx(5e-12, rel=1e-3)


def test_stage_jitter_refuses_bad_input():
    f = np.logspace(4, 10, 61)
    white = np.ones_like(f) * 1e-12
    with pytest.raises(MeasurementError):
        noise.stage_jitter(f, white, 0)
    with pytest.raises(MeasurementError):
        noise.stage_jitter(f, white[:10], 1e10)
    with pytest.raises(MeasurementError):
        noise.stage_jitter(f, -white, 1e10)
    with pytest.raises(MeasurementError):
        noise.stage_jitter(f, white, 1e10, f_low=1e3)
    with pytest.raises(MeasurementError):
        noise.stage_jitter(f[::-1], white, 1e10)


def test_edge_phase_noise_integrates_back_to_the_edge_jitter():
    # over the band up to half the edge rate the phase noise gives back sigma in rad
    density = noise.edge_phase_noise(1e-12, 50e6)
    assert density * 25e6 == pytest.approx((2 * np.pi * 50e6 * 1e-12) ** 2, rel=1e-9)
    assert noise.edge_phase_noise(2e-12, 50e6) == pytest.approx(4 * density)
    with pytest.raises(MeasurementError):
        noise.edge_phase_noise(-1e-12, 50e6)
    with pytest.raises(MeasurementError):
        noise.edge_phase_noise(1e-12, 0)


class TightLoop(FlatLoop):
    """A loop whose closed-loop transfer is exactly 1."""

    def open_loop(self, f):
        return 1e12 * np.ones_like(np.asarray(f, dtype=float))


def test_input_referred_noise_is_multiplied_by_n_inside_the_loop():
    density = noise.edge_phase_noise(1e-12, 50e6)
    for name in ("pfd", "divider"):
        result = noise.jitter(TightLoop(), white_sources(**{name: density}))
        variance = FlatLoop.n**2 * density * (25e6 - 1e4)
        assert result["sources"][name]["jitter_ps"] == pytest.approx(
            np.sqrt(variance) / (2 * np.pi * 600e6) * 1e12, rel=1e-3)
        # with no loop gain the reference's noise never reaches the output
        outside = noise.jitter(FlatLoop(), white_sources(**{name: density}))["sources"][name]["jitter_ps"]
        assert outside < 1e-3 * result["sources"][name]["jitter_ps"]


def test_output_referred_buffer_noise_passes_above_the_loop_only():
    density = noise.edge_phase_noise(1e-12, 600e6)
    result = noise.jitter(FlatLoop(), white_sources(lvlbuf=density))
    assert result["sources"]["lvlbuf"]["jitter_ps"] == pytest.approx(
        np.sqrt(density * (25e6 - 1e4)) / (2 * np.pi * 600e6) * 1e12, rel=1e-3)
    inside = noise.jitter(TightLoop(), white_sources(lvlbuf=density))["sources"]["lvlbuf"]["jitter_ps"]
    assert inside < 1e-3 * result["sources"]["lvlbuf"]["jitter_ps"]


def test_digital_shares_follow_the_larger_source_in_either_order():
    loop = loopgain.Loop()
    for big, small in (("pfd", "lvlbuf"), ("lvlbuf", "pfd")):
        levels = {"pfd": noise.edge_phase_noise(1e-12, 50e6), "lvlbuf": noise.edge_phase_noise(1e-12, 600e6)}
        levels[big] *= 1e4
        shares = {name: entry["share"] for name, entry in noise.jitter(loop, white_sources(**levels))["sources"].items()}
        assert shares[big] > shares[small]


def test_jitter_refuses_a_missing_digital_source():
    sources = white_sources(ring=1e-16)
    for key in ("pfd", "divider", "lvlbuf"):
        broken = dict(sources)
        del broken[key]
        with pytest.raises(MeasurementError):
            noise.jitter(loopgain.Loop(), broken)

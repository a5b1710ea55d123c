import re
from pathlib import Path

import numpy as np
import pytest

from benches import cosim
from benches.ctrl_tb.package import constants
from clorail import edges, spice

CASES = Path(__file__).parent / "cases"
WRAPPER = cosim.WRAPPER.read_text()


def declared_widths(text):
    widths = {}
    for high, names in re.findall(r"(?m)^\s*logic\s*(?:\[(\d+):0\])?\s*([\w, ]+);", text):
        for name in names.split(","):
            widths[name.strip()] = int(high) + 1 if high else 1
    return widths


def bits(names, widths):
    expanded = []
    for name in names:
        width = widths.get(name, 1)
        expanded += [f"{name}{index}" for index in reversed(range(width))] if width > 1 else [name]
    return expanded


def port_width(direction, name):
    match = re.search(rf"{direction}\s+logic\s+\[(\d+):0\]\s+{name}\b", WRAPPER)
    assert match, f"no {direction} {name} in the wrapper"
    return int(match.group(1)) + 1


def test_output_vector_is_the_benchs_order():
    concatenation = re.search(r"assign to_tile = \{([^}]*)\};", WRAPPER).group(1)
    names = [name.strip() for name in concatenation.split(",")]
    widths = declared_widths(WRAPPER)
    widths.update({"psel": 2, "band": 3, "trim": 4, "n": 4})
    assert bits(names, widths) == list(cosim.OUTPUTS)
    assert port_width("output", "to_tile") == len(cosim.OUTPUTS)


def test_input_vector_is_the_benchs_order():
    unpacked = re.search(r"assign \{([^}]*)\} = from_tile;", WRAPPER).group(1)
    names = [name.strip() for name in unpacked.split(",")]
    assert names == ["clk_ref", "rstb", "fb", "clk_pre"]
    assert port_width("input", "from_tile") == len(cosim.INPUTS) == 4
    assert cosim.INPUTS[2:] == ("fb", "clk_pre")


def test_every_port_of_the_tile_top_is_connected_in_order():
    text = spice.TILE_TOP.read_text()
    header = re.search(r"(?m)^\.subckt clorail_top\b((?:.*\n\+)*.*)$", text).group(1)
    ports = header.replace("\n+", " ").split()
    assert ports == cosim.TOP_PORTS.split()
    nets = cosim.top_line().split()[1:-1]
    assert len(nets) == len(ports)
    assert not any("[" in net for net in nets)
    assert nets[ports.index("band[2]")] == "band2"


def test_every_logic_output_reaches_a_port_of_the_top():
    nets = set(cosim.top_line().split()[1:-1])
    for name in cosim.OUTPUTS:
        assert name in nets, name
    lines = cosim.logic_lines(1.2).splitlines()
    drive = next(line for line in lines if line.startswith("adrive"))
    digital, analog = re.findall(r"\[([^\]]*)\]", drive)
    assert len(digital.split()) == len(analog.split()) == len(cosim.OUTPUTS)
    for name in cosim.BUFFERED:
        assert f"{name}_in" in analog.split()
        assert f"x{name}_buf {name} {name}_in vdd 0 sg13g2_buf_1" in lines


def test_logic_model_loads_icarus_with_the_flip_flops_delay():
    model = next(line for line in cosim.logic_lines(1.2).splitlines() if "d_cosim" in line)
    assert 'simulation="ivlng"' in model
    assert 'sim_args=["ctrl.vvp"]' in model
    assert f"delay={cosim.LOGIC_DELAY}" in model


def test_run_covers_the_cold_start_of_the_logic():
    values = constants()
    # the logic bench's cold_n12 case: 150 cycles of band search and 100 of calibration
    assert 5 * (values["SETTLE_CYCLES"] + values["WINDOW_CYCLES"]) == 150 + 100
    assert cosim.CYCLES == cosim.cold_start_cycles(values)
    assert cosim.CYCLES == 618
    assert cosim.cold_start_cycles(values, spare_windows=0) == cosim.CYCLES - 2 * values["WINDOW_CYCLES"]
    assert cosim.stop_time(cosim.CYCLES) == pytest.approx(5e-9 + 618 * 20e-9)


def test_reset_is_released_between_reference_edges():
    release = cosim.reset_release()
    phase = (release - cosim.REFERENCE_DELAY) * cosim.F_REF % 1
    assert 0.1 < phase < 0.4


def test_deck_holds_the_tile_top_the_logic_and_a_count_of_cycles(tmp_path):
    class Setting:
        vdd = 1.2
        folder = tmp_path

        def includes(self, top=False, tile=False):
            assert tile
            return "* includes\n"

    text = cosim.deck(Setting(), 100)
    assert text.splitlines()[0] == "clorail_top cold start with clorail_ctrl co-simulated"
    assert f"tran 20p {cosim.stop_time(100):.6g} 0 30p" in text
    assert "rref ref_src ref_in 50" in text
    assert ".ic v(xtop.vc)=0 v(xtop.xpll.xlf.mid)=0 v(xtop.vreg)=0" in text
    assert cosim.top_line() in text


def test_events_give_the_steps():
    rows = cosim.read_events(CASES / "cosim_events.txt")
    assert rows[0]["time"] == 0.0 and rows[0]["rstb"] == 0
    released, entries, lengths = cosim.step_times(rows)
    assert released == pytest.approx(110.05e-9)
    assert entries["acquire"] == pytest.approx(6545e-9)
    assert lengths == {"start": 0.995, "search": 3.0, "calibration": 2.02, "tap_move": 0.42, "acquire": 3.92}


def test_events_without_release_fail(tmp_path):
    lines = (CASES / "cosim_events.txt").read_text().splitlines()[:4]
    path = tmp_path / "ctrl_events.txt"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(edges.MeasurementError):
        cosim.step_times(cosim.read_events(path))


def test_step_never_reached_reads_none(tmp_path):
    lines = (CASES / "cosim_events.txt").read_text().splitlines()[:12]
    path = tmp_path / "ctrl_events.txt"
    path.write_text("\n".join(lines) + "\n")
    _, _, lengths = cosim.step_times(cosim.read_events(path))
    assert lengths["search"] == 3.0
    assert lengths["calibration"] is None and lengths["acquire"] is None


@pytest.mark.parametrize("text", ["", "time_ns state\n0.0 1\n", None])
def test_missing_or_garbled_events_fail(tmp_path, text):
    path = tmp_path / "ctrl_events.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(edges.MeasurementError):
        cosim.read_events(path)


def test_short_event_line_fails(tmp_path):
    path = tmp_path / "ctrl_events.txt"
    path.write_text(" ".join(cosim.EVENT_FIELDS) + "\n1.0 1 3 8\n")
    with pytest.raises(edges.MeasurementError):
        cosim.read_events(path)


def test_settle_time_and_end_frequency():
    period = cosim.N / 600e6
    rises = 1e-6 + period * np.arange(40)
    rises[:5] += np.array([5, 4, 3, 2, 1]) * 1e-10
    settled = cosim.settle_time(rises, 600e6, 0.0)
    assert settled == pytest.approx(rises[5])
    assert cosim.settle_time(rises[:12], 600e6, 0.0) is None

    time = np.arange(0, 2e-6, 1e-11)
    clock = 0.6 + 0.6 * np.sin(2 * np.pi * 600e6 * time)
    assert cosim.end_frequency(time, clock, 0.6, 2e-6) == pytest.approx(600e6, rel=1e-6)
    with pytest.raises(edges.MeasurementError):
        cosim.end_frequency(time, np.zeros_like(time), 0.6, 2e-6)


def write_run(folder, cycles, frequency=600e6, events="cosim_events.txt"):
    stop = cosim.stop_time(cycles)
    time = np.arange(0, stop + 1e-10, 1e-10)
    pll = 0.6 + 0.6 * np.sin(2 * np.pi * frequency * time)
    fb = 0.6 + 0.6 * np.sin(2 * np.pi * frequency / cosim.N * time)
    ref = 0.6 + 0.6 * np.sin(2 * np.pi * cosim.F_REF * time)
    columns = [time, ref, fb, pll, pll, np.full_like(time, 0.64), np.full_like(time, 0.9)]
    np.savetxt(folder / "cosim.txt", np.column_stack(columns))
    (folder / "ctrl_events.txt").write_text((CASES / events).read_text())


def test_measure_reads_a_locked_run(tmp_path):
    write_run(tmp_path, 600)
    figures, failed = cosim.measure(tmp_path, 600, 1.2)
    assert failed == []
    assert (figures["band"], figures["trim"], figures["lock"], figures["sel"], figures["errors"]) == (1, 5, 1, 1, 0)
    assert figures["state"] == "run"
    assert figures["clk_pll_mhz"] == pytest.approx(600, rel=1e-5)
    assert figures["sel_us"] == pytest.approx(10.355)
    assert figures["vc_end_v"] == 0.64


def test_measure_fails_a_run_off_frequency_or_cut_short(tmp_path):
    write_run(tmp_path, 600, frequency=601e6)
    _, failed = cosim.measure(tmp_path, 600, 1.2)
    assert any("clk_pll" in reason for reason in failed)
    with pytest.raises(edges.MeasurementError):
        cosim.measure(tmp_path, 700, 1.2)


def test_measure_fails_without_lock(tmp_path):
    lines = (CASES / "cosim_events.txt").read_text().splitlines()[:14]
    (tmp_path / "short.txt").write_text("\n".join(lines) + "\n")
    write_run(tmp_path, 600)
    (tmp_path / "ctrl_events.txt").write_text((tmp_path / "short.txt").read_text())
    _, failed = cosim.measure(tmp_path, 600, 1.2)
    assert "lock flag low at the end" in failed
    assert "tile not on clk_pll at the end" in failed
    assert "a step of the cold start was not reached" in failed


def test_wrapper_builds_for_vvp(tmp_path):
    target = cosim.build(tmp_path)
    assert target == tmp_path / "ctrl.vvp"
    text = target.read_text(errors="replace")
    assert '.scope module, "clorail_ctrl_cosim"' in text
    value = re.search(r'\.param/l "N" .*C4<([01]+)>', text).group(1)
    assert int(value, 2) == cosim.N


def test_missing_extracted_netlist_fails(tmp_path):
    with pytest.raises(cosim.BenchError):
        cosim.extracted_cells(folder=tmp_path)

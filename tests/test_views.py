import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import views  # noqa: E402

CASES = Path(__file__).parent / "cases"
MODEL = ROOT / "rtl" / "model" / "clorail_top_model.sv"
LIBERTIES = [ROOT / "views" / f"clorail_top_{corner}.lib" for corner in ("slow", "fast")]


def subckt_pins():
    return views.read_pins(views.SCHEMATIC)


def shape(pins):
    return [(pin.name, pin.direction, pin.msb, pin.lsb) for pin in pins]


def liberty_pins(text):
    """Pins of clorail_top in a Liberty library: pg_pin, bus and pin groups at the cell's top level."""
    cell = re.search(r"cell \(clorail_top\) \{(.*)\}\s*\}\s*$", text, re.S)
    assert cell, "no cell clorail_top"
    body, depth, found = cell.group(1), 0, []
    widths = {name: int(width) for name, width in re.findall(r"type \((\w+)\) \{[^}]*bit_width : (\d+);", text)}
    for match in re.finditer(r"(\{|\}|(pg_pin|bus|pin) \(([^)]+)\) \{)", body):
        if match.group(2) and depth == 0:
            kind, name = match.group(2), match.group(3)
            end = body.index("\n    }", match.end())
            group = body[match.end():end]
            if kind == "pg_pin":
                found.append((name, "inout", None, None))
            else:
                direction = re.search(r"direction : (\w+);", group).group(1)
                if kind == "bus":
                    width = widths[re.search(r"bus_type : (\w+);", group).group(1)]
                    found.append((name, direction, width - 1, 0))
                else:
                    found.append((name, direction, None, None))
        depth += 1 if match.group(0).endswith("{") else -1
    return found


# pins from the .subckt line

def test_pins_group_buses_in_port_order():
    pins = views.pins(["vdd", "vss", "a", "band[0]", "band[1]", "band[2]", "clk_tile"])
    assert shape(pins) == [("vdd", "inout", None, None), ("vss", "inout", None, None), ("a", "input", None, None),
                           ("band", "input", 2, 0), ("clk_tile", "output", None, None)]


@pytest.mark.parametrize("ports", [
    ["band[0]", "band[2]"],
    ["band[0]", "x", "band[1]"],
    ["band[1]", "band[2]"],
    ["a", "a"],
    ["band", "band[0]"],
    ["bad-name"],
])
def test_pins_refuse_a_broken_port_list(ports):
    with pytest.raises(views.ViewError):
        views.pins(ports)


def test_subckt_ports_read_continuation_lines():
    text = "* top\n.subckt clorail_top vdd vss a\n+ b[0] b[1]\n+ c\nr1 a c 1k\n.ends\n"
    assert views.subckt_ports(text) == ["vdd", "vss", "a", "b[0]", "b[1]", "c"]
    with pytest.raises(views.ViewError):
        views.subckt_ports("* no cell\n")


def test_tile_top_pins_follow_the_logic():
    pins = {pin.name: pin for pin in subckt_pins()}
    assert (pins["band"].msb, pins["trim"].msb, pins["n"].msb, pins["psel"].msb) == (2, 3, 3, 1)
    assert [name for name, pin in pins.items() if pin.direction == "output"] == ["clk_tile", "clk_pll", "clk_pre", "fb"]
    assert pins["vdd"].direction == pins["vss"].direction == "inout"
    assert "vc" not in pins and "vreg" not in pins


# behavioural model

def test_model_ports_file_is_the_generated_one():
    assert views.PORTS_FILE.read_text() == views.ports_text(subckt_pins())


def test_model_ports_file_matches_the_subckt_line():
    assert shape(views.read_ports_file(views.PORTS_FILE.read_text())) == shape(subckt_pins())


def test_model_ports_file_compiles_as_a_port_list(tmp_path):
    shutil.copy(views.PORTS_FILE, tmp_path)
    (tmp_path / "stub.sv").write_text('module clorail_top (\n`include "clorail_top_ports.svh"\n);\nendmodule\n')
    result = subprocess.run(["iverilog", "-g2012", "-o", str(tmp_path / "stub.vvp"), str(tmp_path / "stub.sv")],
                            cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0 and not result.stderr, result.stderr


def test_model_takes_its_ports_from_the_ports_file():
    if not MODEL.exists():
        pytest.skip("rtl/model/clorail_top_model.sv is not in this tree")
    text = MODEL.read_text()
    assert re.search(r'(?m)^module clorail_top \(\n`include "clorail_top_ports\.svh"\n\);', text)
    assert len(re.findall(r"(?m)^module ", text)) == 1


def test_ports_file_reader_refuses_a_stray_line():
    with pytest.raises(views.ViewError):
        views.read_ports_file("  input wire a,\n  parameter int B = 1,\n")


# abstract

def drawing(path, labels, extra_metal=(), off_edge=None, stray_label=False):
    """A small top with a subcell, edge pins on Metal2 and Metal3 and an inner label."""
    import klayout.db as db

    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("clorail_top")
    inner = layout.create_cell("inner")
    metal = {name: layout.layer(number, 0) for name, number, _ in views.METALS}
    pin_layer = {name: layout.layer(number, views.PIN_DATATYPE) for name, number, _ in views.METALS}
    text_layer = {name: layout.layer(number, views.TEXT_DATATYPE) for name, number, _ in views.METALS}
    top.shapes(layout.layer(189, 4)).insert(db.Box(0, 0, 40000, 30000))
    inner.shapes(metal["Metal1"]).insert(db.Box(0, 0, 5000, 300))
    inner.shapes(metal["Metal2"]).insert(db.Box(0, 1000, 300, 6000))
    top.insert(db.CellInstArray(inner.cell_index(), db.Trans(db.Trans.R90, 20000, 10000)))
    top.shapes(metal["Metal3"]).insert(db.Box(10000, 10000, 30000, 10500))
    top.shapes(text_layer["Metal3"]).insert(db.Text("vc", 15000, 10200))
    for index, (name, layer_name) in enumerate(labels):
        y = 2000 + index * 1000
        x = 0 if name != off_edge else 3000
        box = db.Box(x, y, x + 600, y + 400)
        top.shapes(metal[layer_name]).insert(box)
        top.shapes(pin_layer[layer_name]).insert(box)
        top.shapes(text_layer[layer_name]).insert(db.Text(name, x + 300, y + 200))
        # the pin's wire into the block
        top.shapes(metal[layer_name]).insert(db.Box(x + 600, y + 100, 8000, y + 300))
    for layer_name, box in extra_metal:
        top.shapes(metal[layer_name]).insert(box)
    if stray_label:
        top.shapes(text_layer["Metal2"]).insert(db.Text(labels[0][0], 39000, 29000))
    layout.write(str(path))
    return path


PINS = views.pins(["vdd", "vss", "ref_in", "band[0]", "band[1]", "clk_tile"])
LABELS = [("vdd", "Metal3"), ("vss", "Metal3"), ("ref_in", "Metal2"), ("band[0]", "Metal2"), ("band[1]", "Metal2"),
          ("clk_tile", "Metal2")]


def lef_geometry(text):
    """Rectangles by (PIN name or OBS, layer) of a LEF written by views.lef_text."""
    shapes, owner, layer = {}, None, None
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "PIN":
            owner = words[1]
        elif words[0] == "OBS":
            owner = "OBS"
        elif words[0] == "LAYER":
            layer = words[1]
        elif words[0] == "RECT":
            shapes.setdefault((owner, layer), []).append(tuple(round(float(value) * 1000) for value in words[1:5]))
    return shapes


def test_lef_has_the_outline_edge_pins_and_covers_every_metal(tmp_path):
    import klayout.db as db

    path = drawing(tmp_path / "top.gds", LABELS, extra_metal=[("TopMetal1", db.Box(5000, 5000, 38000, 9000))])
    text = views.lef_text(PINS, path)
    assert "CLASS BLOCK ;" in text
    assert re.search(r"SIZE 40 BY 30 ;", text)
    assert shape(views.read_lef_pins(text)) == shape(PINS)
    shapes = lef_geometry(text)
    for name, layer_name in LABELS:
        assert shapes[(name, layer_name)], name
        assert all(rect[0] == 0 for rect in shapes[(name, layer_name)])
    layout = db.Layout()
    layout.read(str(path))
    top = layout.cell("clorail_top")
    for layer_name, number, _ in views.METALS:
        metal = db.Region(top.begin_shapes_rec(layout.find_layer(number, 0))) if layout.find_layer(number, 0) is not None else db.Region()
        covered = db.Region([db.Box(*rect) for (owner, layer), rects in shapes.items() if layer == layer_name for rect in rects])
        assert (metal - covered).is_empty(), layer_name
        pins_here = db.Region([db.Box(*rect) for (owner, layer), rects in shapes.items()
                               if layer == layer_name and owner != "OBS" for rect in rects])
        blocked = db.Region([db.Box(*rect) for rect in shapes.get(("OBS", layer_name), [])])
        assert (blocked & pins_here).is_empty(), layer_name
    assert ("OBS", "Metal4") not in shapes


def test_lef_refuses_a_port_without_a_label(tmp_path):
    path = drawing(tmp_path / "top.gds", LABELS[:-1])
    with pytest.raises(views.ViewError, match="clk_tile"):
        views.lef_text(PINS, path)


def test_lef_refuses_a_pin_off_the_edge(tmp_path):
    path = drawing(tmp_path / "top.gds", LABELS, off_edge="ref_in")
    with pytest.raises(views.ViewError, match="not on the outline's edge: ref_in"):
        views.lef_text(PINS, path)


def test_lef_refuses_a_label_on_no_pin(tmp_path):
    path = drawing(tmp_path / "top.gds", LABELS, stray_label=True)
    with pytest.raises(views.ViewError, match="stands on no pin box"):
        views.lef_text(PINS, path)


def test_lef_refuses_a_drawing_without_the_cell(tmp_path):
    import klayout.db as db

    layout = db.Layout()
    layout.create_cell("other").shapes(layout.layer(8, 0)).insert(db.Box(0, 0, 100, 100))
    layout.write(str(tmp_path / "other.gds"))
    with pytest.raises(views.ViewError, match="no cell clorail_top"):
        views.lef_text(PINS, tmp_path / "other.gds")


def test_committed_lef_matches_the_subckt_line():
    assert views.LEF.exists(), "views/clorail_top.lef is missing (make lef)"
    assert shape(views.read_lef_pins(views.LEF.read_text())) == shape(subckt_pins())


def test_committed_lef_pins_lie_on_its_edge():
    text = views.LEF.read_text()
    width, height = (float(value) for value in re.search(r"SIZE (\S+) BY (\S+) ;", text).groups())
    shapes = lef_geometry(text)
    for pin in subckt_pins():
        for bit in pin.bits:
            rects = [rect for (owner, _), found in shapes.items() if owner == bit for rect in found]
            assert rects, bit
            assert any(rect[0] == 0 or rect[1] == 0 or rect[2] == round(width * 1000) or rect[3] == round(height * 1000)
                       for rect in rects), bit


# Liberty view

def test_committed_liberty_matches_the_subckt_line():
    for path in LIBERTIES:
        assert path.exists(), f"{path.name} is missing (make liberty)"
        assert liberty_pins(path.read_text()) == shape(subckt_pins()), path.name


def test_liberty_reader_sees_a_missing_pin():
    text = LIBERTIES[0].read_text()
    cut = re.sub(r"(?ms)^    pin \(fb\) \{.*?^    \}\n", "", text)
    assert cut != text
    assert liberty_pins(cut) != shape(subckt_pins())


def write_tile(path):
    """A tile of one clorail_top instance, every pin on a port of its own."""
    ports, connections = [], []
    declarations = []
    for pin in subckt_pins():
        if pin.name in views.SUPPLIES:
            continue
        ports.append(pin.name)
        vector = f"[{pin.msb}:{pin.lsb}] " if pin.bus else ""
        declarations.append(f"  {pin.direction} {vector}{pin.name};")
        connections.append(f".{pin.name}({pin.name})")
    path.write_text("module tile (" + ", ".join(ports) + ");\n" + "\n".join(declarations) + "\n"
                    f"  clorail_top clorail_top ({', '.join(connections)});\nendmodule\n")
    return path


def run_sta(tmp_path, library, sdc):
    tile = write_tile(tmp_path / "tile.v")
    script = tmp_path / "check.tcl"
    script.write_text(f"""read_liberty {library}
read_verilog {tile}
link_design tile
read_sdc {sdc}
report_clock_properties
set_input_delay 12 -clock clk_ref [get_ports {{en band* hold}}]
report_checks -path_delay min_max -format end
report_dcalc -from clorail_top/ref_in -to clorail_top/clk_tile
""")
    result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)],
                            cwd=tmp_path, capture_output=True, text=True)
    return result.returncode, result.stdout + result.stderr


@pytest.mark.parametrize("library", LIBERTIES, ids=lambda path: path.stem)
def test_liberty_and_sdc_read_in_opensta_without_a_message(tmp_path, library):
    status, log = run_sta(tmp_path, library, views.SDC)
    assert status == 0, log
    messages = [line for line in log.splitlines() if re.search(r"warning|error", line, re.I)]
    assert not messages, "\n".join(messages)
    for clock in ("clk_ref", "clk_pll", "clk_pre", "fb", "clk_tile_ref", "clk_tile_pll"):
        assert re.search(rf"(?m)^{clock}\s", log), clock
    assert "(generated)" not in "".join(line for line in log.splitlines() if line.split()[:1] in (["clk_pll"], ["clk_pre"], ["fb"]))
    assert "ref_in ^ -> clk_tile ^" in log and "ref_in v -> clk_tile v" in log


def test_opensta_check_sees_a_broken_sdc(tmp_path):
    broken = tmp_path / "broken.sdc"
    broken.write_text(views.SDC.read_text().replace("get_pins $top/clk_pre", "get_pins $top/clk_prescaled"))
    _, log = run_sta(tmp_path, LIBERTIES[0], broken)
    assert re.search(r"warning|error", log, re.I)


def test_sdc_clocks_are_the_logic_flows_own():
    periods = views.sdc_clocks()
    text = views.SDC.read_text()
    assert f"create_clock -name clk_pre -period {views.lib_number(periods['clk_pre'])} " in text
    assert f"create_clock -name fb -period {views.lib_number(periods['fb'])} " in text
    assert f"create_clock -name clk_pll -period {views.lib_number(periods['clk_pre'] / 4)} " in text
    assert "create_generated_clock -name clk_pll" not in text and "-source [get_pins $top/ref_in] -divide" not in text


def test_tile_uncertainty_covers_overshoot_and_jitter():
    period = 1e9 / 600e6
    assert views.tile_uncertainty(period) == pytest.approx(0.01 * period + 7 * 0.014)


# inputs of the Liberty view

def test_flow_slacks_read_the_flows_report():
    found = views.flow_slacks(CASES / "top_flow_report.txt")
    assert found["setup_slack_slow"] == pytest.approx(0.363)
    assert found["hold_slack_fast"] == pytest.approx(0.089)


@pytest.mark.parametrize("case", ["flow_report.txt", "flow_report_garbled.txt", "flow_report_short.txt",
                                  "flow_report_unconstrained.txt", "missing.txt"])
def test_flow_slacks_refuse_a_missed_budget_or_a_bad_report(case):
    with pytest.raises(views.ViewError):
        views.flow_slacks(CASES / case)


def test_bench_figures_are_read_and_checked(tmp_path):
    (tmp_path / "run").mkdir()
    (tmp_path / "run" / "top.json").write_text((CASES / "top_bench_slow.json").read_text())
    figures = views.read_bench(tmp_path)
    assert figures["corner"] == "slow"
    (tmp_path / "run" / "top.json").write_text('{"corner": "slow"}')
    with pytest.raises(views.ViewError, match="no "):
        views.read_bench(tmp_path)
    (tmp_path / "run" / "top.json").write_text("{")
    with pytest.raises(views.ViewError):
        views.read_bench(tmp_path)
    with pytest.raises(views.ViewError, match="0 top.json"):
        views.read_bench(tmp_path / "empty")


def test_liberty_refuses_a_port_without_capacitance(tmp_path):
    import json

    figures = json.loads((CASES / "top_bench_slow.json").read_text())
    del figures["caps_ff"]["trim2"]
    corner = views.corner_of(views.TOP_LIMITS, "slow")
    with pytest.raises(views.ViewError, match=r"trim\[2\]"):
        views.liberty_text(subckt_pins(), figures, corner, 4.0, 0.0, {})

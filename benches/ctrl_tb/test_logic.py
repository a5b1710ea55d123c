import json
import os
from pathlib import Path

import cocotb

from benches.ctrl_tb.cases import CASES
from benches.ctrl_tb import loop
from benches.ctrl_tb.loop import OUTPUTS, hold_in_reset, unknown
from benches.ctrl_tb.retarget import CASES as RETARGET_CASES
from clorail.plant import load_params
from cocotb.triggers import Timer


@cocotb.test()
async def run_case(dut):
    name = os.environ["CLORAIL_CASE"]
    options = json.loads(os.environ.get("CLORAIL_OPTIONS", "{}"))
    params = load_params(os.environ["CLORAIL_PARAMS"])
    function, defaults = {**CASES, **RETARGET_CASES}[name]
    record = await function(dut, params, {**defaults, **options})
    result = {"case": name, "checks": record.checks, "figures": record.figures, "finished": True}
    if os.environ.get("CLORAIL_TRACE"):
        Path("trace.json").write_text(json.dumps([trace(made) for made in loop.made]))
    Path("case.json").write_text(json.dumps(result, indent=1))


# outputs that the model bench compares
TRACED = ("sel", "lock", "errors", "band", "trim", "state")


def trace(made):
    """Changes of the traced outputs and the window counts of one loop."""
    changes = [[time, name, value] for time, name, value in made.changes if name in TRACED]
    record = {"changes": changes, "counts": [list(entry) for entry in made.counts], "end": made.time}
    if made.dut._name == loop.MODEL_BENCH:
        record["tile_pulse_share"] = float(made.dut.shortest_share.value)
    return record


async def clock(signal, half_ps, cycles):
    for _ in range(cycles):
        signal.value = 1
        await Timer(half_ps, unit="ps")
        signal.value = 0
        await Timer(half_ps, unit="ps")


def unknown_outputs(dut):
    names = OUTPUTS + ("rdata", "ff_en")
    return sorted(name for name in names if unknown(getattr(dut, name).value))


@cocotb.test()
async def reset_test(dut):
    """Every output known after reset, with and without fb and clk_pre running."""
    hold_in_reset(dut)
    await Timer(1, unit="ns")
    seen = set(unknown_outputs(dut))
    await clock(dut.clk_ref, 10_000, 3)
    seen |= set(unknown_outputs(dut))
    dut.rstb.value = 1
    for _ in range(8):
        await clock(dut.clk_ref, 10_000, 1)
        seen |= set(unknown_outputs(dut))
    cocotb.start_soon(clock(dut.fb, 10_000, 200))
    cocotb.start_soon(clock(dut.clk_pre, 3_333, 600))
    for address in range(32):
        dut.addr.value = address
        await clock(dut.clk_ref, 10_000, 1)
        seen |= set(unknown_outputs(dut))
    Path("reset.json").write_text(json.dumps({"unknown": sorted(seen), "finished": True}))

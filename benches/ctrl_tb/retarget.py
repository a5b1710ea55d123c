import csv
from pathlib import Path

from benches.ctrl_tb.cases import (
    MODE_FF, MODE_SLEW, TOLERANCE, Record, best_trim, calibrate_both, check_lock, check_steps, cold_start, n_steps,
    retarget_fields, wait_for,
)
from benches.ctrl_tb.loop import (
    REG_COUNT_HIGH, REG_COUNT_LOW, REG_MODE, REG_N, REG_RETARGET, REG_SLEW_RATE, REG_SUPPLY, STATES, new_loop,
)
from benches.ctrl_tb.measure import (
    MeasurementError, cycle_frequencies, cycle_settle_time, elapsed_us, largest_phase_error, overshoot_pct,
)
from clorail import edges
from clorail.ring import CONTROL_WINDOW

# 10 to 12 at 3/256 of one N a reference cycle takes 3.4 us
SLEW_LIMIT_S = 10e-6
CHUNK_S = 0.25e-6
LOCK_LIMIT_S = 4e-6
# time given to a ramp to end, for each N that it moves, and to the trim to follow it, before the
# state is read; the slowest rate, 1/256 of one N a reference cycle, takes 5.12 us
STEP_LIMIT_S = 6e-6
STEP_REST_S = 0.5e-6
TRACE = "slew_trace.csv"


def reachable(params, band, n):
    """True when the band runs at N times the reference inside the control window."""
    target = n * params.f_ref_hz
    low, high = CONTROL_WINDOW
    return params.frequency(band, low) <= target <= params.frequency(band, high)


async def slew(loop, record, n, label):
    """Write N with the slew mode on and run until clk_pll has settled on it, at most SLEW_LIMIT_S."""
    band, before = loop.outputs["band"], loop.outputs["n"]
    record.check(f"{label}: tile on clk_pll at the write", loop.outputs["sel"] == 1, loop.outputs["sel"])
    target = n * loop.params.f_ref_hz
    await loop.write(REG_N, n)
    written = loop.n_written
    settled = None
    for _ in range(round(SLEW_LIMIT_S / CHUNK_S)):
        await loop.run_for(CHUNK_S)
        if loop.outputs["n"] != n or loop.state_name() == "slew":
            continue
        settled = cycle_settle_time(cycle_frequencies(loop.ref_rises), target, written, TOLERANCE)
        if settled is not None:
            break

    # lock is judged again after the ramp, which can take longer than clk_pll takes to settle
    if loop.outputs["lock"] != 1:
        await wait_for(loop, "lock", 1, LOCK_LIMIT_S)
    figures = {"ramp_end": retarget_fields(await loop.read(REG_RETARGET))["end"]}
    record.check(f"{label}: ramp ended at its target", figures["ramp_end"] == "done", figures["ramp_end"])
    record.check(f"{label}: tile kept on clk_pll", loop.first_change("sel", 0, written) is None,
                 loop.first_change("sel", 0, written))
    record.check(f"{label}: band kept", loop.outputs["band"] == band, loop.outputs["band"])
    visited = {STATES.get(value) for time, name, value in loop.changes if name == "state" and time >= written}
    record.check(f"{label}: no relock", visited <= {"slew", "acquire", "run"}, sorted(map(str, visited)))
    record.check(f"{label}: lock at the end", loop.outputs["lock"] == 1, loop.outputs["lock"])
    record.check(f"{label}: no error", loop.outputs["errors"] == 0, loop.outputs["errors"])
    moves = [move for move in loop.n_changes if move[0] >= written]
    record.check(f"{label}: n reached", bool(moves) and moves[-1][1] == n, moves[-1][1] if moves else None)
    check_steps(record, label, n_steps(loop, written, loop.time), min(before, n), max(before, n))
    ramp_end = moves[-1][0] if moves else written
    figures["ramp_us"] = round((ramp_end - written) * 1e6, 3)
    figures["n_moves"] = len(moves)

    cycles = cycle_frequencies(loop.ref_rises)
    figures["settle_us"] = elapsed_us(settled, written)
    record.check(f"{label}: settled within 0.1%", settled is not None, figures["settle_us"])
    overshoot, peak = overshoot_pct(cycles, max(before, n) * loop.params.f_ref_hz, written, loop.time)
    figures["overshoot_pct"] = round(overshoot, 4)
    figures["peak_mhz"] = round(peak / 1e6, 3)
    period = 1 / loop.params.f_ref_hz
    try:
        error, at = largest_phase_error([time for time, _ in loop.ref_rises], loop.fb_rises, written,
                                        ramp_end + period)
    except MeasurementError as reason:
        record.check(f"{label}: phase error during the ramp", False, str(reason))
        figures["phase_error_ps"] = None
    else:
        figures["phase_error_ps"] = round(error * 1e12, 1)
        figures["phase_error_share"] = round(abs(error) / period, 4)
        figures["phase_error_at_us"] = round((at - written) * 1e6, 3)
    return written, figures


def write_trace(loop, path, writes, start):
    """clk_pll averaged over each reference cycle, the phase error at the cycle's end and n there."""
    cycles = cycle_frequencies(loop.ref_rises)
    references, errors = edges.phase_errors([time for time, _ in loop.ref_rises],
                                            [time for time, _ in loop.fb_rises])
    error_at = dict(zip(references.tolist(), errors.tolist()))
    n_at = [(time, value) for time, name, value in loop.changes if name == "n"]
    with open(path, "w", newline="") as handle:
        handle.write(f"# clk_pll over each reference cycle, written by benches/ctrl_tb/retarget.py; "
                     f"writes of N: {' '.join(f'{n}@{time:.9e}' for time, n in writes)}\n")
        table = csv.writer(handle)
        table.writerow(["time_s", "frequency_hz", "phase_error_s", "n"])
        for _, stop, frequency in cycles:
            if stop < start:
                continue
            n = [value for time, value in n_at if time <= stop][-1]
            table.writerow([f"{stop:.9e}", f"{frequency:.6f}", f"{error_at.get(stop, float('nan')):.6e}", n])


async def write_supply(loop, record, supply):
    """SUPPLY written and read back when a code is given."""
    if supply is None:
        return
    await loop.write(REG_SUPPLY, supply)
    record.check(f"supply: reads back {supply}", await loop.read(REG_SUPPLY) == supply)
    record.figures["supply"] = supply


async def case_slew(dut, params, options):
    """Slews of N between low and high and back inside the band of a cold start at start: the tile stays on
    clk_pll, n moves by one at clk_ref's falling edges, and clk_pll settles on each target."""
    record = Record()
    loop = new_loop(dut, params)
    start, low, high = options["start"], options["low"], options["high"]
    if not await cold_start(loop, record, start, "cold", judge_times=False):
        return record
    band = loop.outputs["band"]
    record.figures["band"] = band
    record.check(f"band {band} holds N = {low} and {high} inside the window",
                 reachable(params, band, low) and reachable(params, band, high), band)
    await write_supply(loop, record, options.get("supply"))
    if options.get("rate") is not None:
        await loop.write(REG_SLEW_RATE, options["rate"])
    await loop.write(REG_MODE, MODE_FF | MODE_SLEW)
    began = loop.time
    writes, results = [], {}
    for n in ([low, high] if start == high else [high, low]):
        label = "up" if n == high else "down"
        written, figures = await slew(loop, record, n, f"slew {label}")
        writes.append((written, n))
        results[label] = figures
        for name, value in figures.items():
            record.figures[f"{label}_{name}"] = value
        record.figures[f"{label}_trim"] = loop.outputs["trim"]
    settles = [figures["settle_us"] for figures in results.values()]
    record.figures["slew_settle_us"] = None if None in settles else max(settles)
    record.figures["slew_overshoot_pct"] = max(figures["overshoot_pct"] for figures in results.values())
    write_trace(loop, Path(options.get("trace", TRACE)), writes, began - 1e-6)
    return record


async def case_warm(dut, params, options):
    """Warm relocks from 600 to 300 MHz and back, once a cold start at 300 and a cold relock to 600 have
    stored both: no band search and no calibration, the stored band, and clk_pll within 0.1% of each target.
    The cold relock's time, band and trim are given too."""
    record = Record()
    loop = new_loop(dut, params)
    if not await calibrate_both(loop, record):
        return record

    # the cold relock to 600 MHz that stored 12 is the model's relock row, as a run of its own would give it
    record.figures["relock_us"] = elapsed_us(loop.settled(12 * params.f_ref_hz, loop.n_written, TOLERANCE),
                                             loop.n_written)
    record.figures["relock_band"] = loop.outputs["band"]
    record.figures["relock_trim"] = loop.outputs["trim"]

    stored = {12: loop.outputs["band"]}
    stored[6] = [value for time, name, value in loop.changes if name == "band" and time < loop.n_written][-1]
    times = []
    for n, label in ((6, "600 to 300"), (12, "300 to 600")):
        await loop.write(REG_N, n)
        written = loop.n_written
        await check_lock(loop, record, n, label)
        status = retarget_fields(await loop.read(REG_RETARGET))
        record.check(f"{label}: warm relock reported", status["warm"] == 1 and status["warm_miss"] == 0, status)
        relock = elapsed_us(loop.settled(n * params.f_ref_hz, written, TOLERANCE), written)
        record.figures[f"{label}_warm_us"] = relock
        times.append(relock)
        record.check(f"{label}: settled within 0.1%", relock is not None, relock)
        record.check(f"{label}: no band search", not loop.state_entries("search_move", written))
        record.check(f"{label}: no calibration", not loop.state_entries("low_move", written))
        band = loop.outputs["band"]
        record.check(f"{label}: stored band {stored[n]}", band == stored[n], band)
        record.figures[f"{label}_band"] = band
        record.figures[f"{label}_trim"] = loop.outputs["trim"]
    record.figures["warm_relock_us"] = None if None in times else max(times)
    return record


async def case_slew_states(dut, params, options):
    """Band and trim of clorail_ctrl at each N of a list, reached one N at a time by slews from a cold start at
    start and read once each ramp has ended; the run ends at the first N that the RTL relocks to instead."""
    record = Record()
    loop = new_loop(dut, params)
    if not await cold_start(loop, record, options["start"], "cold", judge_times=False):
        return record
    band = loop.outputs["band"]
    span = await loop.read(REG_COUNT_HIGH) - await loop.read(REG_COUNT_LOW)
    record.figures["span"] = span
    states = [[options["start"], band, loop.outputs["trim"], best_trim(span, options["start"])]]
    record.figures["refused"] = None
    await write_supply(loop, record, options.get("supply"))
    await loop.write(REG_MODE, MODE_FF | MODE_SLEW)
    for n in options["targets"]:
        before = loop.outputs["n"]
        await loop.write(REG_N, n)
        written = loop.n_written
        for _ in range(round(STEP_LIMIT_S * abs(n - before) / CHUNK_S)):
            await loop.run_for(CHUNK_S)
            if loop.outputs["n"] == n and loop.state_name() != "slew":
                break
        await loop.run_for(STEP_REST_S)
        visited = {STATES.get(value) for time, name, value in loop.changes if name == "state" and time >= written}
        if loop.first_change("sel", 0, written) is not None or not visited <= {"slew", "acquire", "run"}:
            record.figures["refused"] = n
            break
        record.check(f"N = {n}: reached by a slew in band {band}",
                     loop.outputs["n"] == n and loop.outputs["band"] == band and loop.state_name() != "slew",
                     [loop.outputs["n"], loop.outputs["band"], loop.state_name()])
        check_steps(record, f"N = {n}", n_steps(loop, written, loop.time), min(before, n), max(before, n))
        states.append([n, band, loop.outputs["trim"], best_trim(span, n)])
    record.figures["states"] = states
    return record


CASES = {
    "model_slew": (case_slew, {"start": 12, "low": 10, "high": 12}),
    "model_warm": (case_warm, {}),
    "model_slew_states": (case_slew_states, {"start": 12, "targets": []}),
}

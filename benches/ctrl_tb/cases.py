import copy
import math

from benches.ctrl_tb.loop import (
    ERROR_BAND, ERROR_FEEDBACK, ERROR_GAIN, ERROR_LOCK, ERROR_N, ERROR_REFERENCE, RAMP_ENDS, REG_COUNT_HIGH,
    REG_COUNT_LOW, REG_ERROR, REG_LAST_GOOD, REG_MODE, REG_N, REG_OVERRIDE, REG_RETARGET, REG_SLEW_RATE, REG_STATUS,
    REG_SUPPLY, REG_WARM, STATES, Loop,
)
from benches.ctrl_tb.measure import elapsed_us, reference_offsets, step_faults
from benches.ctrl_tb.package import constants, slew_limits

START_US = 1.0
SEARCH_US = 3.0
CALIBRATE_US = 2.0
ACQUIRE_US = 2.0
RELOCK_US = 7.4
KVCO_TOLERANCE = 0.05
TOLERANCE = 1e-3
DROOP_V = 0.05
# hold must follow a lost reference within the detector's 4 fb cycles and its synchroniser
HOLD_DELAY_S = 200e-9
# the tile must not wait longer than this for the reference once clk_pll has stopped
ESCAPE_CYCLES = 16
DROPOUT_S = 1e-6
MODE_FF = 1
MODE_BAND = 2
MODE_TRIM = 4
MODE_TAP = 8
MODE_SLEW = 16
# lock after a ramp: the fill, up to three windows to clear the total and one judged window are 132
# reference cycles
LOCK_AFTER_RAMP_US = 2.64
# the model's warm relock row, from the write to 0.1% of the target
WARM_RELOCK_US = 2.5
STATES_BY_NAME = {name: code for code, name in STATES.items()}


class Record:
    def __init__(self):
        self.checks = []
        self.figures = {}

    def check(self, name, ok, value=None, limit=None):
        self.checks.append({"name": name, "ok": bool(ok), "value": value, "limit": limit})
        return ok

    def at_most(self, name, value, limit):
        return self.check(name, value is not None and value <= limit, value, f"at most {limit}")

    def at_least(self, name, value, limit):
        return self.check(name, value is not None and value >= limit, value, f"at least {limit}")


async def wait_for(loop, name, value, limit_s, after=None):
    """Run until an output changes to a value after a time, at most limit_s; returns the time or None."""
    after = loop.time if after is None else after
    stop = loop.time + limit_s
    while loop.time < stop:
        changed = loop.first_change(name, value, after)
        if changed is not None:
            return changed
        await loop.run_for(0.2e-6)
    return None


def expected_calibration(params, band, n):
    """Counts between the end taps, and the trim code nearest the gain target, from the plant's own curves."""
    package = constants()
    window = package["WINDOW_CYCLES"] / params.f_ref_hz
    low = params.frequency(band, params.preset_v[0]) * window / params.prescale
    high = params.frequency(band, params.preset_v[3]) * window / params.prescale
    span = high - low
    target = package["GAIN_TARGET"] * n
    errors = [abs(relative * span - target) for relative in package["TRIM_TABLE"]]
    code = min(range(16), key=errors.__getitem__)
    return {"low": low, "high": high, "span": span, "trim": code, "off": errors[code] / target}


def brackets(params, band, n):
    target = n * params.f_ref_hz
    return params.frequency(band, params.preset_v[0]) <= target <= params.frequency(band, params.preset_v[3])


async def check_lock(loop, record, n, label, limit_s=20e-6, errors=0):
    """Run to the mux moving to clk_pll, then judge lock, flags and frequency."""
    sel = await wait_for(loop, "sel", 1, limit_s)
    record.check(f"{label}: mux on clk_pll", sel is not None, sel)
    await loop.run_for(1.5e-6)
    record.check(f"{label}: lock", loop.outputs["lock"] == 1, loop.outputs["lock"])
    if errors:
        record.check(f"{label}: flags {errors}", loop.outputs["errors"] == errors, loop.outputs["errors"])
    else:
        record.check(f"{label}: no error", loop.outputs["errors"] == 0, loop.outputs["errors"])
    frequency = loop.frequency(1.0e-6)
    error = abs(frequency / (n * loop.params.f_ref_hz) - 1)
    record.at_most(f"{label}: frequency error", error, TOLERANCE)
    return sel


async def check_calibration(loop, record, n, label):
    params = loop.params
    band = loop.outputs["band"]
    trim = loop.outputs["trim"]
    record.figures[f"{label}_band"] = band
    record.figures[f"{label}_trim"] = trim
    record.check(f"{label}: band {band} brackets the target", brackets(params, band, n), band)
    low = await loop.read(REG_COUNT_LOW)
    high = await loop.read(REG_COUNT_HIGH)
    expected = expected_calibration(params, band, n)
    kvco_error = abs((high - low) / expected["span"] - 1)
    record.at_most(f"{label}: Kvco from counts", kvco_error, KVCO_TOLERANCE)
    record.check(f"{label}: trim {trim} within a code of {expected['trim']}", abs(trim - expected["trim"]) <= 1, trim)


def step_times(loop, record, label, start, settled_at):
    """Durations of search, calibration and acquire from the sequencer's state changes."""
    search = loop.state_entries("search_move", start)
    calibrate = loop.state_entries("low_move", start)
    acquire = loop.state_entries("tap_move", start)
    if not (search and calibrate and acquire and settled_at):
        record.check(f"{label}: every step seen", False)
        return
    times = {
        "search": (round((calibrate[0] - search[0]) * 1e6, 3), SEARCH_US),
        "calibration": (round((acquire[0] - calibrate[0]) * 1e6, 3), CALIBRATE_US),
        "acquire": (round((settled_at - acquire[0]) * 1e6, 3), ACQUIRE_US),
    }
    for step, (value, limit) in times.items():
        record.figures[f"{label}_{step}_us"] = value
        record.at_most(f"{label}: {step} us", value, limit)
    release(loop, record, label, acquire[0])


def lock_voltage(params, band, target_hz):
    low, high = 0.0, params.vdd
    if not params.frequency(band, low) <= target_hz <= params.frequency(band, high):
        raise ValueError(f"band {band} does not reach {target_hz:.4g} Hz between 0 and vdd")
    for _ in range(60):
        middle = 0.5 * (low + high)
        if params.frequency(band, middle) < target_hz:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def release(loop, record, label, after):
    """C1 at the release against the band's lock voltage, and the first fb edge against the next reference edge."""
    released = [(time, v1) for time, v1 in loop.releases if time >= after]
    if not released:
        record.check(f"{label}: release seen", False)
        return
    time, v1 = released[0]
    n = loop.plant.n
    band = loop.outputs["band"]
    try:
        error = v1 - lock_voltage(loop.params, band, n * loop.params.f_ref_hz)
    except ValueError as reason:
        record.check(f"{label}: lock voltage of the band", False, str(reason))
        return
    record.figures[f"{label}_release_mv"] = round(error * 1e3, 1)
    first = [when for when, _ in loop.fb_rises if when > time]
    if first:
        record.figures[f"{label}_release_phase_ns"] = round((first[0] - time - 1 / loop.params.f_ref_hz) * 1e9, 2)


async def cold_start(loop, record, n, label="cold", judge_times=True):
    await loop.reset()
    if n != 12:
        await loop.write(REG_N, n)
    sel = await check_lock(loop, record, n, label)
    if sel is None:
        return False
    await check_calibration(loop, record, n, label)
    search = loop.state_entries("search_move")
    start_us = (search[0] - loop.reset_released) * 1e6 if search else None
    # the start step is a count of reference cycles, so its time follows the reference
    start_limit = round(START_US * 50e6 / loop.params.f_ref_hz, 3)
    record.at_most(f"{label}: start us", None if start_us is None else round(start_us, 3), start_limit)
    settled = loop.settled(n * loop.params.f_ref_hz, loop.reset_released, TOLERANCE)
    if judge_times:
        step_times(loop, record, label, loop.reset_released, settled)
    return True


async def retarget(loop, record, n, label):
    """Write N and measure the relock, band search included, to 0.1% of the new frequency."""
    await loop.write(REG_N, n)
    written = loop.n_written
    sel = await check_lock(loop, record, n, label)
    target = n * loop.params.f_ref_hz
    settled = loop.settled(target, written, TOLERANCE)
    relock = elapsed_us(settled, written)
    record.figures[f"{label}_relock_us"] = relock
    record.at_most(f"{label}: relock us", relock, RELOCK_US)
    if sel is not None:
        step_times(loop, record, label, written, settled)
        await check_calibration(loop, record, n, label)
    late = [time for time, value, falling in loop.n_changes if time >= written and not falling]
    record.check(f"{label}: n moves only at a falling edge of clk_ref", not late and loop.n_changes, late[:1])
    return relock


def check_mux_reset(loop, record):
    """mux_rstb low through the reset, high from the reference domain's release on."""
    during = [value for time, name, value in loop.changes if name == "mux_rstb" and time < loop.reset_released]
    record.check("mux reset: low in reset", during == [0], during)
    released = loop.first_change("mux_rstb", 1, loop.reset_released)
    cycles = None if released is None else round((released - loop.reset_released) * loop.params.f_ref_hz, 2)
    record.figures["mux_release_cycles"] = cycles
    record.at_most("mux reset: released within two reference cycles", cycles, 2)
    dropped = None if released is None else loop.first_change("mux_rstb", 0, released)
    record.check("mux reset: held high after the release", released is not None and dropped is None, dropped)


# cases

async def case_cold(dut, params, options):
    record = Record()
    loop = Loop(dut, params)
    await cold_start(loop, record, options["n"])
    check_mux_reset(loop, record)
    return record


async def case_retarget(dut, params, options):
    record = Record()
    loop = Loop(dut, params)
    if not await cold_start(loop, record, 6, "300"):
        return record
    relock = await retarget(loop, record, 12, "600")
    record.figures["relock_us"] = relock
    record.figures["band"] = loop.outputs["band"]
    record.figures["trim"] = loop.outputs["trim"]
    if options.get("back", True):
        # 300 MHz is stored by now, so the table is cleared to judge a cold relock back
        await loop.write(REG_WARM, 0)
        await retarget(loop, record, 6, "back to 300")
    return record


async def case_calibrate(dut, params, options):
    """Cold start at one N, reporting the band, trim and error flags it ends with."""
    record = Record()
    loop = Loop(dut, params)
    n = options["n"]
    await loop.reset()
    if n != 12:
        await loop.write(REG_N, n)
    stop = loop.time + 20e-6
    while loop.time < stop and loop.outputs.get("sel") != 1 and loop.state_name() != "fail":
        await loop.run_for(0.2e-6)
    record.figures["band"] = loop.outputs["band"]
    record.figures["trim"] = loop.outputs["trim"]
    record.figures["errors"] = loop.outputs["errors"]
    record.figures["state"] = loop.state_name()
    record.check("calibration ended", loop.outputs.get("sel") == 1 or loop.state_name() == "fail", loop.state_name())
    return record


async def case_release(dut, params, options):
    """Release from an end preset forced by the tap override: lock must still be found."""
    record = Record()
    loop = Loop(dut, params)
    tap = options["tap"]
    await loop.reset()
    await loop.write(REG_OVERRIDE, tap << 8)
    await loop.write(REG_MODE, MODE_FF | MODE_TAP)
    sel = await check_lock(loop, record, 12, f"tap {tap}", limit_s=25e-6)
    acquire = loop.state_entries("acquire")
    record.check(f"tap {tap}: released once", len(acquire) == 1, len(acquire))
    if acquire:
        released = acquire[0]
        vc = [value for time, value in loop.vc_samples if abs(time - released) < 30e-9]
        record.figures["release_vc"] = round(vc[0], 4) if vc else None
        settled = loop.settled(12 * params.f_ref_hz, released, TOLERANCE)
        record.figures["settle_us"] = elapsed_us(settled, released)
        if sel is not None:
            record.figures["lock_us"] = round((sel - released) * 1e6, 3)
    return record


async def case_miss(dut, params, options):
    """Bands that reach 300 MHz but not 600 MHz: calibration at N = 12 fails and keeps the last good band."""
    record = Record()
    loop = Loop(dut, params)
    if not await cold_start(loop, record, 6, "300", judge_times=False):
        return record
    good_band, good_trim = loop.outputs["band"], loop.outputs["trim"]
    await loop.write(REG_N, 12)
    await loop.run_for(8e-6)
    await expect_failure(loop, record, ERROR_BAND, good_band, good_trim)
    return record


async def case_gain(dut, params, options):
    """A ring whose gain at N = 6 needs a trim more than 15% beyond code 0: calibration fails."""
    record = Record()
    loop = Loop(dut, params)
    if not await cold_start(loop, record, 12, "600", judge_times=False):
        return record
    good_band, good_trim = loop.outputs["band"], loop.outputs["trim"]
    await loop.write(REG_N, 6)
    await loop.run_for(8e-6)
    failed = loop.state_entries("fail")
    if failed:
        band = [value for time, name, value in loop.changes if name == "band" and time < failed[0]][-1]
        expected = expected_calibration(params, band, 6)
        record.figures["gain_off"] = round(expected["off"], 4)
        record.check("gain: product off by more than 15% at the end code", expected["off"] > 0.15, round(expected["off"], 4))
    await expect_failure(loop, record, ERROR_GAIN, good_band, good_trim)
    return record


async def expect_failure(loop, record, flag, good_band, good_trim):
    errors = loop.outputs["errors"]
    record.check("failure: state", loop.state_name() == "fail", loop.state_name())
    record.check("failure: error flag", errors is not None and errors & flag, errors)
    record.check("failure: only that flag", errors == flag, errors)
    record.check("failure: last good band kept", loop.outputs["band"] == good_band, loop.outputs["band"])
    record.check("failure: last good trim kept", loop.outputs["trim"] == good_trim, loop.outputs["trim"])
    record.check("failure: tile on the reference", loop.outputs["sel"] == 0, loop.outputs["sel"])
    record.check("failure: no lock", loop.outputs["lock"] == 0, loop.outputs["lock"])
    last_good = await loop.read(REG_LAST_GOOD)
    record.check("failure: last good register", last_good == good_band | good_trim << 4, last_good)
    record.check("failure: error register", await loop.read(REG_ERROR) == flag)
    status = await loop.read(REG_STATUS)
    record.check("failure: status register", status == (12 << 4 | 1 << 2 | good_band << 8 | good_trim << 12), status)


async def case_trim_end(dut, params, options):
    """A ring whose gain needs a trim just beyond its end code: clamped, within 15%, so it locks."""
    record = Record()
    loop = Loop(dut, params)
    n = options["n"]
    if not await cold_start(loop, record, n, "end", judge_times=False):
        return record
    expected = expected_calibration(params, loop.outputs["band"], n)
    record.figures["gain_off"] = round(expected["off"], 4)
    record.check("end: trim at an end code", loop.outputs["trim"] in (0, 15), loop.outputs["trim"])
    record.check("end: gain off by less than 15%", expected["off"] < 0.15, round(expected["off"], 4))
    return record


async def case_reference_loss(dut, params, options):
    """The reference stops for a while in lock, then returns."""
    record = Record()
    loop = Loop(dut, params)
    if not await cold_start(loop, record, 12, "600", judge_times=False):
        return record
    band = loop.outputs["band"]
    await loop.run_for(0.37e-6)
    loop.stop_reference()
    stopped = loop.time
    vc_before = loop.plant.vc
    await loop.run_for(options.get("gap", 2e-6))
    held = loop.first_change("hold", 1, stopped)
    record.check("loss: hold asserted", held is not None, held)
    if held is not None:
        record.figures["hold_ns"] = round((held - stopped) * 1e9, 1)
        record.at_most("loss: hold delay s", held - stopped, HOLD_DELAY_S)
    # the pump's step across R recovers once hold is on; the droop is what C1 keeps at the end
    samples = [vc for time, vc in loop.vc_samples if time >= stopped]
    settled = [vc for time, vc in loop.vc_samples if time >= loop.time - 0.5e-6]
    dip = vc_before - min(samples) if samples else math.inf
    droop = vc_before - min(settled) if settled else math.inf
    record.figures["dip_mv"] = round(dip * 1e3, 2)
    record.figures["droop_mv"] = round(droop * 1e3, 2)
    record.at_most("loss: vc droop V", round(droop, 4), DROOP_V)
    record.check("loss: band kept", loop.outputs["band"] == band, loop.outputs["band"])
    loop.start_reference()
    returned = loop.time
    await loop.run_for(0.2e-6)
    record.check("return: mux on the reference", loop.outputs["sel"] == 0, loop.outputs["sel"])
    record.check("return: pfd reset", loop.first_change("pfd_rst", 1, returned) is not None)
    sel = await check_lock_after(loop, record, 12, "return", returned)
    record.check("return: band kept", loop.outputs["band"] == band, loop.outputs["band"])
    record.check("return: no band search", not loop.state_entries("search_move", returned))
    if sel is not None:
        relock = round((sel - returned) * 1e6, 3)
        record.figures["return_us"] = relock
        record.at_most("return: clk_pll back on the tile, us", relock, RELOCK_US)
    await loop.write(REG_ERROR, ERROR_REFERENCE)
    record.check("return: flag cleared by a write", await loop.read(REG_ERROR) == 0)
    return record


async def check_lock_after(loop, record, n, label, after, errors=ERROR_REFERENCE):
    sel = await wait_for(loop, "sel", 1, 15e-6, after)
    record.check(f"{label}: mux on clk_pll", sel is not None, sel)
    await loop.run_for(1.0e-6)
    record.check(f"{label}: lock", loop.outputs["lock"] == 1, loop.outputs["lock"])
    frequency = loop.frequency(1.0e-6)
    record.at_most(f"{label}: frequency error", abs(frequency / (n * loop.params.f_ref_hz) - 1), TOLERANCE)
    if errors is not None:
        record.check(f"{label}: flag", loop.outputs["errors"] == errors, loop.outputs["errors"])
    return sel


async def case_feedback_stop(dut, params, options):
    """The reference stops, then the divider sticks: on the return the sequencer starts again."""
    record = Record()
    loop = Loop(dut, params)
    if not await cold_start(loop, record, 12, "600", judge_times=False):
        return record
    await loop.run_for(0.37e-6)
    loop.stop_reference()
    stopped = loop.time
    await loop.run_for(0.5e-6)
    record.check("loss: hold asserted", loop.first_change("hold", 1, stopped) is not None)
    loop.fb_stuck = True
    await loop.run_for(1.5e-6)
    loop.start_reference()
    returned = loop.time
    sel = await wait_for(loop, "sel", 1, 20e-6, returned)
    if sel is not None:
        record.figures["return_us"] = round((sel - returned) * 1e6, 3)
    record.check("return: sequencer started again", bool(loop.state_entries("start", returned)))
    record.check("return: divider reset", loop.first_change("div_rstb", 0, returned) is not None)
    record.check("return: band search", bool(loop.state_entries("search_move", returned)))
    record.check("return: mux on clk_pll", sel is not None, sel)
    await loop.run_for(1.0e-6)
    frequency = loop.frequency(1.0e-6)
    record.at_most("return: frequency error", abs(frequency / (12 * params.f_ref_hz) - 1), TOLERANCE)
    errors = loop.outputs["errors"]
    record.check("return: flags", errors == ERROR_REFERENCE | ERROR_FEEDBACK, errors)
    return record


async def case_small_error(dut, params, options):
    """Band and trim forced where the ring tops out under the target: the running total must catch it."""
    record = Record()
    loop = Loop(dut, params)
    await loop.reset()
    await loop.write(REG_OVERRIDE, options["band"] | options["trim"] << 4 | 1 << 8)
    await loop.write(REG_MODE, MODE_FF | MODE_BAND | MODE_TRIM)
    released = await wait_for(loop, "preset", 0, 12e-6)
    record.check("released", released is not None, released)
    flagged = await wait_for(loop, "errors", ERROR_LOCK, 15e-6)
    record.check("loss of lock flagged", flagged is not None, flagged)
    frequency = loop.frequency(1.0e-6, flagged)
    error = 1 - frequency / (12 * params.f_ref_hz)
    record.figures["frequency_error"] = round(error, 5)
    record.check("error below 1/32", 0 < error < 1 / 32, round(error, 5))
    windows = [difference for time, difference in loop.window_differences if flagged is None or time <= flagged]
    largest = max((abs(difference) for difference in windows), default=None)
    record.figures["largest_window_difference"] = largest
    record.check("no single window differs by 2", largest is not None and largest < 2, largest)
    record.check("tile kept on the reference", loop.first_change("sel", 1) is None)
    return record


async def case_drift(dut, params, options):
    """In run, the locked band flattens 2% under the target above the lock voltage: the running total,
    which is not cleared in run, must flag it although no window differs by 2."""
    record = Record()
    loop = Loop(dut, params)
    n = options["n"]
    if not await cold_start(loop, record, n, "locked", judge_times=False):
        return record
    band = loop.outputs["band"]
    target = n * params.f_ref_hz
    await loop.run_for(0.5e-6)
    vc = round(loop.plant.vc, 4)
    points = sorted(set(params.band_vc_v) | {vc})
    rows = [[params.frequency(row, point) for point in points] for row in range(8)]
    rows[band] = [min(value, 0.98 * target) if point >= vc else value for point, value in zip(points, rows[band])]
    params.band_vc_v, params.band_f_hz = points, rows
    drifted = loop.time
    flagged = await wait_for(loop, "errors", ERROR_LOCK, 15e-6, drifted)
    record.check("drift: loss of lock flagged", flagged is not None, flagged)
    record.check("drift: flagged in run", flagged is not None and loop.state_at(flagged - 1e-9) == STATES_BY_NAME["run"])
    if flagged is not None:
        record.figures["flag_us"] = round((flagged - drifted) * 1e6, 3)
        error = 1 - loop.frequency(1.0e-6, flagged) / target
        record.figures["frequency_error"] = round(error, 5)
        record.check("drift: error below 1/32", 0 < error < 1 / 32, round(error, 5))
    windows = [difference for time, difference in loop.window_differences if drifted <= time <= (flagged or loop.time)]
    largest = max((abs(difference) for difference in windows), default=None)
    record.figures["largest_window_difference"] = largest
    record.check("drift: no single window differs by 2", largest is not None and largest < 2, largest)
    await loop.run_for(0.2e-6)
    record.check("drift: tile moved to the reference", loop.outputs["sel"] == 0, loop.outputs["sel"])
    return record


async def case_jitter(dut, params, options):
    """Reference jitter: the tile keeps clk_pll for 10 us in lock, with no hold and no relock."""
    record = Record()
    loop = Loop(dut, params, jitter_s=options["jitter"], seed=options["seed"])
    if not await cold_start(loop, record, 12, "jitter", judge_times=False):
        return record
    await keeps_lock(loop, record, "jitter", 10e-6)
    record.figures["jitter_ps"] = round(loop.applied_jitter_ps(), 2)
    return record


async def case_offset(dut, params, options):
    """The reference off 50 MHz: the loop locks at N times it and stays locked, and no loss is detected."""
    record = Record()
    params = copy.deepcopy(params)
    params.f_ref_hz *= options["scale"]
    loop = Loop(dut, params)
    if not await cold_start(loop, record, 12, "offset", judge_times=False):
        return record
    await keeps_lock(loop, record, "offset", 5e-6)
    return record


async def keeps_lock(loop, record, label, span_s):
    locked = loop.time
    await loop.run_for(span_s)
    record.check(f"{label}: tile kept on clk_pll", loop.first_change("sel", 0, locked) is None)
    record.check(f"{label}: pump never held", loop.first_change("hold", 1, locked) is None)
    states = [new for time, name, new in loop.changes if name == "state" and time >= locked]
    record.check(f"{label}: no relock", not states, states[:3])
    record.check(f"{label}: no error", loop.outputs["errors"] == 0, loop.outputs["errors"])
    error = abs(loop.frequency(span_s) / (12 * loop.params.f_ref_hz) - 1)
    record.figures[f"{label}_frequency_error"] = round(error, 6)
    record.at_most(f"{label}: frequency error over the span", error, TOLERANCE)


async def wait_state(loop, name, limit_s):
    code = STATES_BY_NAME[name]
    stop = loop.time + limit_s
    while loop.time < stop:
        if loop.outputs.get("state") == code:
            return loop.time
        await loop.run_for(20e-9)
    return None


async def case_dropout(dut, params, options):
    """A 1 us reference dropout inside one of calibration's two counts: the count is taken again, error[3]
    is set, and the loop locks as if nothing had happened, with no calibration failure."""
    record = Record()
    loop = Loop(dut, params)
    step = options["step"]
    await loop.reset()
    entered = await wait_state(loop, step, 12e-6)
    record.check(f"dropout: {step} reached", entered is not None, entered)
    if entered is None:
        return record
    await loop.run_for(0.2e-6)
    loop.stop_reference()
    await loop.run_for(DROPOUT_S)
    loop.start_reference()
    returned = loop.time
    sel = await check_lock(loop, record, 12, "dropout", errors=ERROR_REFERENCE)
    record.check("dropout: no calibration failure", not loop.state_entries("fail"))
    counts = loop.state_entries(step)
    record.check(f"dropout: {step} taken again", len(counts) == 2, len(counts))
    record.check("dropout: no band search again", not loop.state_entries("search_move", returned))
    if sel is not None:
        record.figures["return_to_lock_us"] = round((sel - returned) * 1e6, 3)
        await check_calibration(loop, record, 12, "dropout")
    return record


async def case_n_range(dut, params, options):
    """Writes of N outside 6 to 12 are refused: N keeps its value, error[5] says why, and the loop stays locked."""
    record = Record()
    loop = Loop(dut, params)
    if not await cold_start(loop, record, 12, "locked", judge_times=False):
        return record
    for value in (15, 3):
        written = loop.time
        await loop.write(REG_N, value)
        await loop.run_for(1.0e-6)
        record.check(f"N = {value}: register keeps 12", await loop.read(REG_N) == 12)
        record.check(f"N = {value}: divider keeps 12", loop.first_change("n", value, written) is None, loop.outputs["n"])
        record.check(f"N = {value}: error[5]", await loop.read(REG_ERROR) == ERROR_N)
        record.check(f"N = {value}: tile kept on clk_pll", loop.first_change("sel", 0, written) is None)
        states = [new for time, name, new in loop.changes if name == "state" and time >= written]
        record.check(f"N = {value}: no relock", not states, states[:3])
        record.check(f"N = {value}: lock", loop.outputs["lock"] == 1, loop.outputs["lock"])
        await loop.write(REG_ERROR, ERROR_N)
        record.check(f"N = {value}: error[5] cleared by a write", await loop.read(REG_ERROR) == 0)
    return record


async def case_same_n(dut, params, options):
    """A write of the N already locked changes nothing: no relock, and the tile stays on clk_pll."""
    record = Record()
    loop = Loop(dut, params)
    if not await cold_start(loop, record, 12, "locked", judge_times=False):
        return record
    written = loop.time
    await loop.write(REG_N, 12)
    await loop.run_for(8e-6)
    record.check("same N: tile kept on clk_pll", loop.first_change("sel", 0, written) is None)
    states = [new for time, name, new in loop.changes if name == "state" and time >= written]
    record.check("same N: no relock", not states, states[:3])
    record.check("same N: pump never held", loop.first_change("hold", 1, written) is None)
    record.check("same N: no error", loop.outputs["errors"] == 0, loop.outputs["errors"])
    return record


async def case_dead_ring(dut, params, options):
    """A ring that never starts is reported as fb stopped (error[4]), never as a band miss (error[0]);
    once it runs, the loop locks."""
    record = Record()
    loop = Loop(dut, params)
    loop.ring_stopped = True
    await loop.reset()
    await loop.run_for(10e-6)
    errors = loop.outputs["errors"]
    record.check("dead ring: error[4]", errors is not None and errors & ERROR_FEEDBACK, errors)
    record.check("dead ring: no band miss", errors is not None and not errors & ERROR_BAND, errors)
    record.check("dead ring: no calibration failure", not loop.state_entries("fail"))
    record.check("dead ring: tile on the reference", loop.first_change("sel", 1) is None)
    record.figures["escape"] = loop.outputs["mux_escape"]
    loop.ring_stopped = False
    started = loop.time
    await check_lock(loop, record, 12, "ring started", errors=ERROR_FEEDBACK)
    released = loop.first_change("mux_escape", 0, started)
    sel = loop.first_change("sel", 1, started)
    record.check("ring started: escape low before clk_pll returns to the tile",
                 loop.outputs["mux_escape"] == 0 and (released is None or sel is None or released < sel))
    return record


async def case_ring_stop(dut, params, options):
    """clk_pll stops while the tile is on it: mux_escape follows clk_pre's last edge within 16 reference
    cycles, with sel low, and is released once clk_pll runs again; the loop then locks again."""
    record = Record()
    loop = Loop(dut, params)
    if not await cold_start(loop, record, 12, "locked", judge_times=False):
        return record
    record.check("locked: escape never asserted", loop.first_change("mux_escape", 1) is None)
    await loop.run_for(0.33e-6)
    loop.ring_stopped = True
    stopped = loop.time
    await loop.run_for(2e-6)
    escaped = loop.first_change("mux_escape", 1, stopped)
    record.check("stop: escape asserted", escaped is not None, escaped)
    if escaped is not None and loop.last_pre_edge is not None:
        cycles = (escaped - loop.last_pre_edge) * loop.params.f_ref_hz
        record.figures["escape_cycles"] = round(cycles, 2)
        record.at_most("stop: reference cycles from clk_pre's last edge to the escape", round(cycles, 2),
                       ESCAPE_CYCLES)
        record.at_least("stop: no escape before 8 cycles without a clk_pre edge", round(cycles, 2), 8)
        dropped = loop.first_change("sel", 0, stopped)
        record.check("stop: sel low no later than the escape", dropped is not None and dropped <= escaped, dropped)
    errors = loop.outputs["errors"]
    record.check("stop: error[4]", errors is not None and errors & ERROR_FEEDBACK, errors)
    record.check("stop: escape held while clk_pll is stopped", loop.outputs["mux_escape"] == 1)
    loop.ring_stopped = False
    restarted = loop.time
    sel = await check_lock_after(loop, record, 12, "restart", restarted, errors=ERROR_FEEDBACK)
    released = loop.first_change("mux_escape", 0, restarted)
    record.check("restart: escape released", released is not None, released)
    if released is not None:
        record.figures["release_us"] = round((released - restarted) * 1e6, 3)
        record.check("restart: escape released with sel low, before clk_pll returns to the tile",
                     sel is None or released < sel)
    record.check("restart: band search", bool(loop.state_entries("search_move", restarted)))
    return record


async def case_divider_stuck(dut, params, options):
    """fb stops while clk_pll runs: the escape stays low, and the normal handshake (sel falls) moves the
    tile to the reference; the sequencer starts again and locks."""
    record = Record()
    loop = Loop(dut, params)
    if not await cold_start(loop, record, 12, "locked", judge_times=False):
        return record
    await loop.run_for(0.37e-6)
    loop.fb_stuck = True
    stuck = loop.time
    dropped = await wait_for(loop, "sel", 0, 3e-6, stuck)
    record.check("stuck: sel falls", dropped is not None, dropped)
    if dropped is not None:
        record.figures["sel_us"] = round((dropped - stuck) * 1e6, 3)
    await check_lock_after(loop, record, 12, "restart", stuck, errors=None)
    record.check("stuck: sequencer started again", bool(loop.state_entries("start", stuck)))
    # the window that fb stopped in also reads as a loss of lock, so error[2] may be set beside error[4]
    errors = loop.outputs["errors"]
    record.check("restart: fb stopped flagged", errors is not None and errors & ERROR_FEEDBACK, errors)
    record.check("restart: no other flag than lock lost", errors is not None and not errors & ~(ERROR_FEEDBACK | ERROR_LOCK),
                 errors)
    record.check("stuck: escape never asserted", loop.first_change("mux_escape", 1) is None)
    return record


def fb_peak_hz(loop, start, stop):
    """Highest fb frequency over one fb cycle between two times."""
    rises = [time for time, _ in loop.fb_rises if start <= time <= stop]
    return max((1 / (later - earlier) for earlier, later in zip(rises, rises[1:])), default=0.0)


async def case_detector_fast(dut, params, options):
    """fb near 255 MHz in calibration and acquire (band 0 forced at N = 6 and tap 3 on the fast-like plant,
    with 100 ps of reference jitter): a present reference is never taken for lost."""
    record = Record()
    loop = Loop(dut, params, jitter_s=100e-12, seed=7)
    await loop.reset()
    await loop.write(REG_OVERRIDE, 0 | 8 << 4 | 3 << 8)
    await loop.write(REG_MODE, MODE_FF | MODE_BAND | MODE_TRIM | MODE_TAP)
    await loop.write(REG_N, 6)
    began = loop.time
    await loop.run_for(8e-6)
    record.figures["fb_peak_mhz"] = round(fb_peak_hz(loop, began, loop.time) / 1e6, 1)
    record.at_least("fast fb: fb peak MHz", record.figures["fb_peak_mhz"], 200)
    record.check("fast fb: calibration done", bool(loop.state_entries("acquire", began)))
    errors = loop.outputs["errors"]
    record.check("fast fb: no loss of reference", errors is not None and not errors & ERROR_REFERENCE, errors)
    record.check("fast fb: no return", not loop.state_entries("return", began))
    return record


async def case_detector_slow(dut, params, options):
    """fb near 10 MHz in calibration (band 7 forced at N = 12 on the slow-like plant): no trip with the
    reference present, and a 1 us dropout in the count at tap 0 is still seen, so that count is taken again."""
    record = Record()
    loop = Loop(dut, params)
    await loop.reset()
    await loop.write(REG_OVERRIDE, 7 | 8 << 4)
    await loop.write(REG_MODE, MODE_FF | MODE_BAND | MODE_TRIM)
    entered = await wait_state(loop, "low_count", 4e-6)
    record.check("slow fb: count at tap 0 reached", entered is not None, entered)
    if entered is None:
        return record
    await loop.run_for(0.4e-6)
    rises = [time for time, _ in loop.fb_rises if time >= entered]
    fb_hz = (len(rises) - 1) / (rises[-1] - rises[0]) if len(rises) >= 3 else None
    record.figures["fb_mhz"] = None if fb_hz is None else round(fb_hz / 1e6, 2)
    record.at_most("slow fb: fb MHz", record.figures["fb_mhz"], 12)
    errors = loop.outputs["errors"]
    record.check("slow fb: no trip before the dropout", errors == 0, errors)
    loop.stop_reference()
    await loop.run_for(DROPOUT_S)
    loop.start_reference()
    moved = await wait_state(loop, "tap_move", 4e-6)
    record.check("slow fb: calibration ended", moved is not None, moved)
    errors = loop.outputs["errors"]
    record.check("slow fb: error[3]", errors is not None and errors & ERROR_REFERENCE, errors)
    record.check("slow fb: count at tap 0 taken again", len(loop.state_entries("low_count")) == 2,
                 len(loop.state_entries("low_count")))
    low = await loop.read(REG_COUNT_LOW)
    high = await loop.read(REG_COUNT_HIGH)
    expected = expected_calibration(params, 7, 12)
    record.figures["count_low"] = low
    record.at_most("slow fb: count at tap 0 against the plant's", abs(low / expected["low"] - 1), KVCO_TOLERANCE)
    record.at_most("slow fb: Kvco from counts", abs((high - low) / expected["span"] - 1), KVCO_TOLERANCE)
    return record


# slew and warm relock

def best_trim(span, n):
    """Trim code that the RTL's search picks for a span of counts at N: the first code of least error."""
    package = constants()
    errors = [abs(relative * span - package["GAIN_TARGET"] * n) for relative in package["TRIM_TABLE"]]
    return min(range(16), key=errors.__getitem__)


def ramp_cycles(start, stop):
    """Reference cycles of a ramp at the clamped rate."""
    limits = slew_limits()
    position, target, cycles = start * 256, stop * 256, 0
    while position != target:
        step = limits[position // 256]
        position = min(position + step, target) if position < target else max(position - step, target)
        cycles += 1
    return cycles


def retarget_fields(value):
    return {"ramping": value & 1, "warm": value >> 1 & 1, "warm_miss": value >> 2 & 1,
            "end": RAMP_ENDS.get(value >> 4 & 7, "unknown"), "n": value >> 8 & 15}


def n_steps(loop, after, before):
    """(time, old n, new n, at a falling edge) of every change of n between two times."""
    steps = []
    previous = None
    for time, name, value in loop.changes:
        if name != "n":
            continue
        if time >= after and previous is not None and time <= before:
            falling = [entry[2] for entry in loop.n_changes if entry[0] == time]
            steps.append((time, previous, value, bool(falling) and falling[0]))
        previous = value
    return steps


def check_steps(record, label, steps, low, high):
    jumps, late, outside = step_faults(steps, low, high)
    record.check(f"{label}: n moves by one at most", not jumps, jumps[:3])
    record.check(f"{label}: n moves only at a falling edge of clk_ref", not late, late[:3])
    record.check(f"{label}: n stays within {low} to {high}", not outside, outside[:3])


async def locked_with_slew(loop, record, n, label):
    """Cold start at N with the slew bit set once locked; the band's span of counts, or None."""
    if not await cold_start(loop, record, n, label, judge_times=False):
        return None
    await loop.write(REG_MODE, MODE_FF | MODE_SLEW)
    low = await loop.read(REG_COUNT_LOW)
    high = await loop.read(REG_COUNT_HIGH)
    record.figures[f"{label}_counts"] = f"{low}..{high}"
    return high - low


def window_bounds(supply):
    """The slew window's bounds in 1/256 of the tap span for a SUPPLY code, from the package."""
    package = constants()
    if supply == 0:
        return package["WINDOW_LOW_256"], package["WINDOW_HIGH_256"]
    return package[f"WINDOW_LOW_256_SUPPLY_{supply}"], package[f"WINDOW_HIGH_256_SUPPLY_{supply}"]


async def write_supply(loop, record, supply, n):
    """Write SUPPLY and read it back; the figure target_256 is N's place in the band's span of counts."""
    await loop.write(REG_SUPPLY, supply)
    record.check(f"supply: reads back {supply}", await loop.read(REG_SUPPLY) == supply)
    low = await loop.read(REG_COUNT_LOW)
    high = await loop.read(REG_COUNT_HIGH)
    window = constants()["WINDOW_CYCLES"] // constants()["PRESCALE"]
    record.figures["supply"] = supply
    record.figures["target_256"] = round(256 * (window * n - low) / (high - low), 1)
    record.figures["window_256"] = "{}..{}".format(*window_bounds(supply))


async def wait_ramp(loop, after, limit_s):
    """Run until the sequencer, in the slew state at or after a time, leaves it; returns the time or None."""
    code = STATES_BY_NAME["slew"]
    stop = loop.time + limit_s
    while loop.time < stop:
        await loop.run_for(0.1e-6)
        ramped = loop.state_at(after) == code or loop.state_entries("slew", after)
        if ramped and loop.outputs["state"] != code:
            return [time for time, name, value in loop.changes if name == "state" and value != code][-1]
    return None


async def wait_n(loop, value, after, limit_s):
    stop = loop.time + limit_s
    while loop.time < stop:
        if loop.first_change("n", value, after) is not None:
            return loop.first_change("n", value, after)
        await loop.run_for(20e-9)
    return None


async def case_slew(dut, params, options):
    """A slew in the locked band: the tile stays on clk_pll, n moves by one at most a reference cycle and
    only at clk_ref's falling edge, fb stays within a quarter reference period of the reference, the trim
    follows Kvco/N at every N of the ramp, and lock is asserted again within 2 us of the ramp's end."""
    record = Record()
    loop = Loop(dut, params)
    start, stop = options["start"], options["stop"]
    span = await locked_with_slew(loop, record, start, "locked")
    if span is None:
        return record
    if options.get("supply") is not None:
        await write_supply(loop, record, options["supply"], stop)
    await loop.run_for(0.3e-6)
    await loop.write(REG_N, stop)
    written = loop.n_written
    ended = await wait_ramp(loop, written, 12e-6)
    record.check("slew: ramp ended", ended is not None, ended)
    if ended is None:
        return record
    ramp_us = round((ended - written) * 1e6, 3)
    limit_us = round((ramp_cycles(start, stop) + 40) / params.f_ref_hz * 1e6, 3)
    record.figures["ramp_us"] = ramp_us
    record.at_most("slew: ramp us at the clamped rate", ramp_us, limit_us)
    locked = await wait_for(loop, "lock", 1, 4e-6, ended)
    record.check("slew: lock asserted again", locked is not None, locked)
    if locked is not None:
        record.figures["lock_after_ramp_us"] = round((locked - ended) * 1e6, 3)
        record.at_most("slew: lock after the ramp us", record.figures["lock_after_ramp_us"], LOCK_AFTER_RAMP_US)
    await loop.run_for(1.5e-6)

    record.check("slew: tile kept on clk_pll", loop.first_change("sel", 0, written) is None)
    visited = {STATES[value] for time, name, value in loop.changes if name == "state" and time >= written}
    record.check("slew: no relock", visited <= {"slew", "acquire", "run"}, sorted(visited))
    check_steps(record, "slew", n_steps(loop, written, ended), min(start, stop), max(start, stop))
    # the reference runs unbroken from the start in these cases
    errors = reference_offsets(loop.fb_rises, loop.ref_origin * 1e-12, 1 / params.f_ref_hz, written, ended)
    largest = max((abs(error) for error in errors), default=None)
    record.figures["phase_error_ns"] = None if largest is None else round(largest * 1e9, 3)
    record.at_most("slew: fb within a quarter reference period, ns", record.figures["phase_error_ns"],
                   round(0.25e9 / params.f_ref_hz, 3))

    expected = {n: best_trim(span, n) for n in range(min(start, stop), max(start, stop) + 1)}
    trims = [value for time, name, value in loop.changes if name == "trim" and written <= time <= ended]
    record.figures["trims"] = " ".join(str(value) for value in trims)
    record.check("slew: every trim of the ramp is the best code of one of its N", set(trims) <= set(expected.values()),
                 trims)
    ordered = trims == sorted(trims, reverse=stop < start)
    record.check("slew: trim moves with N", ordered, trims)
    record.check(f"slew: trim {expected[stop]} at N = {stop}", loop.outputs["trim"] == expected[stop], loop.outputs["trim"])
    record.check("slew: band kept", not [time for time, name, _ in loop.changes if name == "band" and time >= written])

    # figures of the model's slew rows, for comparison only: the plant here follows n at once
    target = stop * params.f_ref_hz
    rises = [(time, n) for time, n in loop.fb_rises if time >= written]
    highest = max((n / (later - earlier) for (earlier, _), (later, n) in zip(rises, rises[1:])), default=None)
    record.figures["overshoot_pct"] = None if highest is None else round((highest / (max(start, stop) * params.f_ref_hz) - 1) * 100, 3)
    settled = loop.settled(target, written, TOLERANCE)
    record.figures["settle_us"] = elapsed_us(settled, written)

    frequency = loop.frequency(1.0e-6)
    record.at_most("slew: frequency error", abs(frequency / target - 1), TOLERANCE)
    record.check("slew: lock", loop.outputs["lock"] == 1, loop.outputs["lock"])
    record.check("slew: no error", loop.outputs["errors"] == 0, loop.outputs["errors"])
    status = retarget_fields(await loop.read(REG_RETARGET))
    record.check("slew: retarget register", status == {"ramping": 0, "warm": 0, "warm_miss": 0, "end": "done", "n": stop},
                 status)
    record.check("slew: N register", await loop.read(REG_N) == stop)
    return record


async def case_slew_supply(dut, params, options):
    """The slew from 10 to 12 on the slow-like plant (1.14 V) with SUPPLY written as 1: N = 12 lies beyond the
    bound of an unknown supply but inside that of 1.14 to 1.18 V, and the tile needs it slewed as in slew_up,
    on clk_pll throughout, n moved by one at most at clk_ref's falling edge and lock judged again."""
    return await case_slew(dut, params, options)


async def case_slew_supply_bound(dut, params, options):
    """With SUPPLY written as 3 (1.22 to 1.26 V), a slewed write of N = 12 on the slow-like plant, which lies
    beyond that range's high bound, where vc could pass 0.75 V: the tile needs it taken as a cold relock, with
    the tile moved to the reference, no ramp, band search made and lock at 12."""
    record = Record()
    loop = Loop(dut, params)
    start, stop = options["start"], options["stop"]
    if await locked_with_slew(loop, record, start, "locked") is None:
        return record
    await write_supply(loop, record, options["supply"], stop)
    high = window_bounds(options["supply"])[1]
    record.check(f"supply: N = {stop} beyond {high}/256 of the span", record.figures["target_256"] > high,
                 record.figures["target_256"])
    written = loop.time
    await loop.write(REG_N, stop)
    sel = await check_lock_after(loop, record, stop, "relock", written, errors=0)
    record.check("relock: tile moved to the reference", loop.first_change("sel", 0, written) is not None)
    record.check("relock: no ramp", not loop.state_entries("slew", written))
    record.check("relock: band search made", bool(loop.state_entries("search_move", written)))
    status = retarget_fields(await loop.read(REG_RETARGET))
    record.check("relock: retarget register", status["ramping"] == 0 and status["end"] == "none", status)
    if sel is not None:
        record.figures["relock_us"] = round((sel - written) * 1e6, 3)
    return record


async def case_slew_outside(dut, params, options):
    """A slewed write whose frequency the locked band does not cover: a cold relock when the table does not
    hold the N, a warm relock when it does, each with the tile moved to the reference."""
    record = Record()
    loop = Loop(dut, params)
    if await locked_with_slew(loop, record, 12, "600") is None:
        return record
    for n, label, warm in ((6, "cold to 300", False), (12, "warm to 600", True)):
        written = loop.time
        await loop.write(REG_N, n)
        sel = await check_lock_after(loop, record, n, label, written, errors=0)
        record.check(f"{label}: tile moved to the reference", loop.first_change("sel", 0, written) is not None)
        record.check(f"{label}: no ramp", not loop.state_entries("slew", written))
        searched = bool(loop.state_entries("search_move", written))
        record.check(f"{label}: band search {'skipped' if warm else 'made'}", searched != warm, searched)
        status = retarget_fields(await loop.read(REG_RETARGET))
        record.check(f"{label}: warm bit", status["warm"] == warm, status)
        if sel is not None:
            record.figures[f"{label.replace(' ', '_')}_us"] = round((sel - written) * 1e6, 3)
    return record


async def ramp_to_middle(loop, record, start, stop):
    """Slew from start to stop and run until n first reaches the N between them; the write's time or None."""
    if await locked_with_slew(loop, record, start, "locked") is None:
        return None
    await loop.run_for(0.3e-6)
    await loop.write(REG_N, stop)
    written = loop.n_written
    middle = await wait_n(loop, (start + stop) // 2, written, 6e-6)
    record.check("ramp: middle N reached", middle is not None, middle)
    await loop.run_for(0.3e-6)
    record.check("ramp: still ramping", loop.state_name() == "slew", loop.state_name())
    return written if middle is not None else None


async def case_slew_write(dut, params, options):
    """A write of N during a ramp retargets it from the present n: no relock, the tile stays on clk_pll, n
    never jumps, and the ramp ends at the new N with lock."""
    record = Record()
    loop = Loop(dut, params)
    written = await ramp_to_middle(loop, record, 10, 12)
    if written is None:
        return record
    rewritten = loop.time
    reached = max(value for time, name, value in loop.changes if name == "n" and time >= written)
    await loop.write(REG_N, 10)
    status = retarget_fields(await loop.read(REG_RETARGET))
    record.check("retarget: ramp goes on", status["ramping"] == 1 and status["end"] == "retarget", status)
    ended = await wait_ramp(loop, rewritten, 10e-6)
    record.check("retarget: ramp ended", ended is not None, ended)
    if ended is None:
        return record
    await wait_for(loop, "lock", 1, 4e-6, ended)
    await loop.run_for(1.5e-6)
    record.check("retarget: tile kept on clk_pll", loop.first_change("sel", 0, written) is None)
    visited = {STATES[value] for time, name, value in loop.changes if name == "state" and time >= written}
    record.check("retarget: no relock", visited <= {"slew", "acquire", "run"}, sorted(visited))
    check_steps(record, "retarget", n_steps(loop, written, ended), 10, reached)
    record.figures["highest_n"] = reached
    record.check("retarget: lock", loop.outputs["lock"] == 1, loop.outputs["lock"])
    record.at_most("retarget: frequency error", abs(loop.frequency(1.0e-6) / (10 * params.f_ref_hz) - 1), TOLERANCE)
    status = retarget_fields(await loop.read(REG_RETARGET))
    record.check("retarget: retarget register at the end", status["ramping"] == 0 and status["end"] == "done"
                 and status["n"] == 10, status)
    return record


async def case_slew_reference(dut, params, options):
    """The reference is lost for 1 us during a ramp: the pump is held, error[3] is set, the ramp ends at the
    present n, which N then reads, and the loop relocks there in the same band before the tile is given
    clk_pll again."""
    record = Record()
    loop = Loop(dut, params)
    written = await ramp_to_middle(loop, record, 10, 12)
    if written is None:
        return record
    band = loop.outputs["band"]
    loop.stop_reference()
    stopped = loop.time
    await loop.run_for(DROPOUT_S)
    record.check("loss: hold asserted", loop.first_change("hold", 1, stopped) is not None)
    record.check("loss: ramp frozen while the reference is away",
                 not [time for time, name, _ in loop.changes if name == "n" and time > stopped])
    loop.start_reference()
    returned = loop.time
    ended = await wait_ramp(loop, stopped, 2e-6)
    record.check("return: ramp ended", ended is not None, ended)
    present = loop.outputs["n"]
    record.figures["n_at_end"] = present
    record.check("return: ramp ended within the ramp's N", 10 <= present <= 12, present)
    await check_lock_after(loop, record, present, "return", returned)
    record.check("return: band kept", loop.outputs["band"] == band, loop.outputs["band"])
    record.check("return: no band search", not loop.state_entries("search_move", returned))
    record.check("return: n held", not [time for time, name, _ in loop.changes if name == "n" and ended is not None
                                        and time > ended], loop.outputs["n"])
    check_steps(record, "loss", n_steps(loop, written, loop.time), 10, 12)
    record.check("return: N register reads the present n", await loop.read(REG_N) == present)
    status = retarget_fields(await loop.read(REG_RETARGET))
    record.check("return: retarget register", status["ramping"] == 0 and status["end"] == "reference"
                 and status["n"] == present, status)
    return record


async def case_slew_mode(dut, params, options):
    """The slew bit is cleared during a ramp: the ramp stops at the present n, which N then reads, the tile
    stays on clk_pll and lock is asserted again there."""
    record = Record()
    loop = Loop(dut, params)
    written = await ramp_to_middle(loop, record, 10, 12)
    if written is None:
        return record
    changed = loop.time
    await loop.write(REG_MODE, MODE_FF)
    ended = await wait_ramp(loop, changed, 1e-6)
    record.check("mode: ramp ended", ended is not None, ended)
    present = loop.outputs["n"]
    record.figures["n_at_end"] = present
    locked = await wait_for(loop, "lock", 1, 4e-6, changed)
    record.check("mode: lock asserted again", locked is not None, locked)
    if locked is not None and ended is not None:
        record.figures["lock_us"] = round((locked - ended) * 1e6, 3)
        record.at_most("mode: lock after the ramp's end us", record.figures["lock_us"], LOCK_AFTER_RAMP_US)
    await loop.run_for(1.5e-6)
    record.check("mode: tile kept on clk_pll", loop.first_change("sel", 0, written) is None)
    record.check("mode: n held", loop.outputs["n"] == present, loop.outputs["n"])
    check_steps(record, "mode", n_steps(loop, written, loop.time), 10, 12)
    record.at_most("mode: frequency error", abs(loop.frequency(1.0e-6) / (present * params.f_ref_hz) - 1), TOLERANCE)
    record.check("mode: no error", loop.outputs["errors"] == 0, loop.outputs["errors"])
    record.check("mode: N register reads the present n", await loop.read(REG_N) == present)
    status = retarget_fields(await loop.read(REG_RETARGET))
    record.check("mode: retarget register", status["ramping"] == 0 and status["end"] == "mode", status)
    return record


async def calibrate_both(loop, record):
    """Cold locks at 300 and then 600 MHz, which store both N; False if either failed."""
    if not await cold_start(loop, record, 6, "300", judge_times=False):
        return False
    written = loop.time
    await loop.write(REG_N, 12)
    if await check_lock_after(loop, record, 12, "600", written, errors=0) is None:
        return False
    stored = await loop.read(REG_WARM)
    record.check("table: 6 and 12 stored", stored == (1 << 6 | 1 << 12), hex(stored))
    return True


async def warm_relock(loop, record, n, label):
    """Write a stored N and judge the relock: no band search or calibration, within the warm budget."""
    before = loop.time
    await loop.write(REG_N, n)
    written = loop.n_written
    sel = await check_lock_after(loop, record, n, label, written, errors=0)
    record.check(f"{label}: band search and calibration skipped",
                 not loop.state_entries("search_move", before) and not loop.state_entries("low_move", before))
    record.check(f"{label}: tile moved to the reference", loop.first_change("sel", 0, before) is not None)
    settled = loop.settled(n * loop.params.f_ref_hz, written, TOLERANCE)
    relock = elapsed_us(settled, written)
    record.figures[f"{label}_relock_us"] = relock
    record.at_most(f"{label}: relock us", relock, WARM_RELOCK_US)
    acquire = loop.state_entries("tap_move", written)
    if acquire and settled is not None:
        record.figures[f"{label}_acquire_us"] = round((settled - acquire[0]) * 1e6, 3)
        record.at_most(f"{label}: acquire us", record.figures[f"{label}_acquire_us"], ACQUIRE_US)
    if sel is not None:
        await check_calibration(loop, record, n, label)
    status = retarget_fields(await loop.read(REG_RETARGET))
    record.check(f"{label}: warm bit", status["warm"] == 1 and status["warm_miss"] == 0, status)
    return relock


async def case_warm(dut, params, options):
    """Relocks to stored N, 300 to 600 MHz and back, skip band search and calibration and settle to 0.1%
    within 2.5 us; a write to the table's register clears it, and the next relock is cold."""
    record = Record()
    loop = Loop(dut, params)
    if not await calibrate_both(loop, record):
        return record
    await warm_relock(loop, record, 6, "warm 300")
    await warm_relock(loop, record, 12, "warm 600")
    await loop.write(REG_WARM, 0)
    record.check("table cleared by a write", await loop.read(REG_WARM) == 0)
    written = loop.time
    await loop.write(REG_N, 6)
    await check_lock_after(loop, record, 6, "cold 300", written, errors=0)
    record.check("cold 300: band search", bool(loop.state_entries("search_move", written)))
    return record


async def case_warm_stale(dut, params, options):
    """The band stored for 600 MHz has moved 0.6 V along vc, so that it runs above 750 MHz wherever the pump
    can hold vc: the warm relock to it finds no lock within the acquire budget, its entry is cleared, and a
    cold relock follows in another band."""
    record = Record()
    loop = Loop(dut, params)
    if not await calibrate_both(loop, record):
        return record
    band = loop.outputs["band"]
    record.figures["stored_band"] = band
    await warm_relock(loop, record, 6, "warm 300")
    moved = [params.frequency(band, vc + options["shift"]) for vc in params.band_vc_v]
    params.band_f_hz[band] = moved
    record.figures["moved_band_mhz_at_0v1"] = round(params.frequency(band, 0.1) / 1e6, 1)
    written = loop.time
    await loop.write(REG_N, 12)
    search = None
    stop = loop.time + 16e-6
    while search is None and loop.time < stop:
        await loop.run_for(0.2e-6)
        entries = loop.state_entries("search_move", written)
        search = entries[0] if entries else None
    record.check("stale: cold relock follows", search is not None, search)
    record.check("stale: warm relock tried first", bool(loop.state_entries("tap_move", written))
                 and (search is None or loop.state_entries("tap_move", written)[0] < search))
    record.check("stale: tile on the reference", loop.first_change("sel", 0, written) is not None
                 and loop.first_change("sel", 1, written) is None)
    if search is not None:
        record.figures["warm_attempt_us"] = round((search - written) * 1e6, 3)
        stored = await loop.read(REG_WARM)
        record.check("stale: entry cleared", stored & 1 << 6 and not stored & 1 << 12, hex(stored))
        status = retarget_fields(await loop.read(REG_RETARGET))
        record.check("stale: warm miss reported", status["warm_miss"] == 1 and status["warm"] == 0, status)
    await check_lock_after(loop, record, 12, "cold 600", written, errors=0)
    record.check("cold 600: another band", loop.outputs["band"] != band, loop.outputs["band"])
    stored = await loop.read(REG_WARM)
    record.check("cold 600: stored again", stored == (1 << 6 | 1 << 12), hex(stored))
    return record


CASES = {
    "cold_n12": (case_cold, {"n": 12}),
    "cold_n6": (case_cold, {"n": 6}),
    "retarget": (case_retarget, {}),
    "release_low": (case_release, {"tap": 0}),
    "release_high": (case_release, {"tap": 3}),
    "slow_n12": (case_cold, {"n": 12}),
    "fast_n6": (case_trim_end, {"n": 6}),
    "miss": (case_miss, {}),
    "gain": (case_gain, {}),
    "reference_loss": (case_reference_loss, {}),
    "small_error": (case_small_error, {"band": 1, "trim": 8}),
    "drift": (case_drift, {"n": 11}),
    "feedback_stop": (case_feedback_stop, {}),
    "relock": (case_retarget, {"back": False}),
    "calibrate": (case_calibrate, {}),
    "jitter_2ps": (case_jitter, {"jitter": 2e-12, "seed": 2}),
    "jitter_100ps": (case_jitter, {"jitter": 100e-12, "seed": 100}),
    "reference_high": (case_offset, {"scale": 1.05}),
    "reference_low": (case_offset, {"scale": 0.95}),
    "dropout_low": (case_dropout, {"step": "low_count"}),
    "dropout_high": (case_dropout, {"step": "high_count"}),
    "n_range": (case_n_range, {}),
    "same_n": (case_same_n, {}),
    "dead_ring": (case_dead_ring, {}),
    "ring_stop": (case_ring_stop, {}),
    "divider_stuck": (case_divider_stuck, {}),
    "detector_fast": (case_detector_fast, {}),
    "detector_slow": (case_detector_slow, {}),
    "slew_up": (case_slew, {"start": 10, "stop": 12}),
    "slew_down": (case_slew, {"start": 12, "stop": 10}),
    "slew_up_slow_supply": (case_slew_supply, {"start": 10, "stop": 12, "supply": 1}),
    "slew_supply_bound": (case_slew_supply_bound, {"start": 10, "stop": 12, "supply": 3}),
    "slew_outside": (case_slew_outside, {}),
    "slew_write": (case_slew_write, {}),
    "slew_reference": (case_slew_reference, {}),
    "slew_mode": (case_slew_mode, {}),
    "warm": (case_warm, {}),
    "warm_stale": (case_warm_stale, {"shift": 0.6}),
}

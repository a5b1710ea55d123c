import math

from benches.ctrl_tb.loop import (
    ERROR_BAND, ERROR_FEEDBACK, ERROR_GAIN, ERROR_LOCK, ERROR_REFERENCE, REG_COUNT_HIGH, REG_COUNT_LOW,
    REG_ERROR, REG_LAST_GOOD, REG_MODE, REG_N, REG_OVERRIDE, REG_STATUS, STATES, Loop,
)
from benches.ctrl_tb.package import constants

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
MODE_FF = 1
MODE_BAND = 2
MODE_TRIM = 4
MODE_TAP = 8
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


async def check_lock(loop, record, n, label, limit_s=20e-6):
    """Run to the mux moving to clk_pll, then judge lock, flags and frequency."""
    sel = await wait_for(loop, "sel", 1, limit_s)
    record.check(f"{label}: mux on clk_pll", sel is not None, sel)
    await loop.run_for(1.5e-6)
    record.check(f"{label}: lock", loop.outputs["lock"] == 1, loop.outputs["lock"])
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
    record.at_most(f"{label}: start us", None if start_us is None else round(start_us, 3), START_US)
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
    relock = None if settled is None else round((settled - written) * 1e6, 3)
    record.figures[f"{label}_relock_us"] = relock
    record.at_most(f"{label}: relock us", relock, RELOCK_US)
    if sel is not None:
        step_times(loop, record, label, written, settled)
        await check_calibration(loop, record, n, label)
    return relock


# cases

async def case_cold(dut, params, options):
    record = Record()
    loop = Loop(dut, params)
    await cold_start(loop, record, options["n"])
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
        record.figures["settle_us"] = None if settled is None else round((settled - released) * 1e6, 3)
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


async def check_lock_after(loop, record, n, label, after):
    sel = await wait_for(loop, "sel", 1, 15e-6, after)
    record.check(f"{label}: mux on clk_pll", sel is not None, sel)
    await loop.run_for(1.0e-6)
    record.check(f"{label}: lock", loop.outputs["lock"] == 1, loop.outputs["lock"])
    frequency = loop.frequency(1.0e-6)
    record.at_most(f"{label}: frequency error", abs(frequency / (n * loop.params.f_ref_hz) - 1), TOLERANCE)
    record.check(f"{label}: flag", loop.outputs["errors"] == ERROR_REFERENCE, loop.outputs["errors"])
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
}

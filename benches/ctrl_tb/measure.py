import math

from clorail import edges


class MeasurementError(ValueError):
    pass


def _rises(rises):
    """(time, n) pairs of fb rising edges, checked for order and values."""
    checked = []
    for item in rises:
        try:
            time, n = item
            time, n = float(time), int(n)
        except (TypeError, ValueError):
            raise MeasurementError(f"not a (time, n) pair: {item!r}") from None
        if not math.isfinite(time) or n < 1:
            raise MeasurementError(f"bad edge {item!r}")
        if checked and time <= checked[-1][0]:
            raise MeasurementError(f"fb edges out of order at {time}")
        checked.append((time, n))
    return checked


def elapsed_us(time, since):
    """Microseconds from since to time, to the nanosecond, or None when time is None."""
    return None if time is None else round((time - since) * 1e6, 3)


def settle_time(rises, target_hz, after, tolerance, cycles=10):
    """End of the last fb cycle after `after` whose clk_pll frequency (n over the cycle) is off target by
    more than tolerance, or `after` if none is; None unless at least `cycles` good cycles follow it."""
    if not target_hz > 0 or not tolerance > 0:
        raise MeasurementError("target and tolerance must be positive")
    edges = [(time, n) for time, n in _rises(rises) if time >= after]
    last_bad = after
    good = 0
    for (start, _), (stop, n) in zip(edges, edges[1:]):
        if abs(n / (stop - start) / target_hz - 1) > tolerance:
            last_bad = stop
            good = 0
        else:
            good += 1
    return last_bad if good >= cycles else None


def mean_frequency(rises, start, stop):
    """clk_pll frequency from the fb edges between start and stop, with the divide ratio of the last edge."""
    edges = [(time, n) for time, n in _rises(rises) if start <= time <= stop]
    if len(edges) < 3:
        raise MeasurementError(f"{len(edges)} fb edges between {start} and {stop}, 3 at least needed")
    return edges[-1][1] * (len(edges) - 1) / (edges[-1][0] - edges[0][0])


def cycle_frequencies(samples):
    """clk_pll frequency averaged over each reference cycle, from (time, ring cycles) at the reference's
    rising edges: (start, stop, frequency) of each cycle."""
    checked = []
    for item in samples:
        try:
            time, cycles = item
            time, cycles = float(time), float(cycles)
        except (TypeError, ValueError):
            raise MeasurementError(f"not a (time, cycles) pair: {item!r}") from None
        if not (math.isfinite(time) and math.isfinite(cycles)):
            raise MeasurementError(f"bad sample {item!r}")
        if checked and (time <= checked[-1][0] or cycles < checked[-1][1]):
            raise MeasurementError(f"samples out of order at {time}")
        checked.append((time, cycles))
    if len(checked) < 2:
        raise MeasurementError(f"{len(checked)} reference edges, 2 at least needed")
    return [(start, stop, (after - before) / (stop - start))
            for (start, before), (stop, after) in zip(checked, checked[1:])]


def overshoot_pct(cycles, target_hz, start, stop):
    """How far the fastest reference cycle inside start to stop runs above target, in % of it (0 when
    none is above), and that cycle's frequency."""
    if not target_hz > 0:
        raise MeasurementError("target must be positive")
    inside = [frequency for begin, end, frequency in cycles if begin >= start and end <= stop]
    if not inside:
        raise MeasurementError(f"no reference cycle between {start} and {stop}")
    peak = max(inside)
    return max(0.0, 100 * (peak / target_hz - 1)), peak


def cycle_settle_time(cycles, target_hz, after, tolerance, count=10):
    """End of the last reference cycle after `after` whose frequency is off target by more than
    tolerance, or `after` if none is; None unless at least `count` good cycles follow it."""
    if not target_hz > 0 or not tolerance > 0:
        raise MeasurementError("target and tolerance must be positive")
    last_bad = after
    good = 0
    for start, stop, frequency in cycles:
        if start < after:
            continue
        if abs(frequency / target_hz - 1) > tolerance:
            last_bad = stop
            good = 0
        else:
            good += 1
    return last_bad if good >= count else None


def largest_phase_error(ref_rises, fb_rises, start, stop):
    """fb minus the reference at the rising edge where it is largest in size, over the reference's edges
    from start to stop; every one of them must have an fb edge within half a reference period."""
    try:
        ref = [float(time) for time in ref_rises]
    except (TypeError, ValueError):
        raise MeasurementError("reference edges are not times") from None
    ref = [time for time in ref if start <= time <= stop]
    if len(ref) < 2:
        raise MeasurementError(f"{len(ref)} reference edges between {start} and {stop}, 2 at least needed")
    fb = [time for time, _ in _rises(fb_rises)]
    try:
        paired, errors = edges.phase_errors(ref, fb)
    except edges.MeasurementError as error:
        raise MeasurementError(str(error)) from None
    if len(paired) != len(ref):
        raise MeasurementError(f"{len(ref) - len(paired)} reference edges between {start} and {stop} have no fb "
                               "edge within half a period")
    worst = max(range(len(errors)), key=lambda index: abs(errors[index]))
    return float(errors[worst]), float(paired[worst])


def reference_offsets(rises, origin, period, start, stop):
    """Each fb rising edge between start and stop against the nearest rising edge of a reference at
    origin + k period, in seconds, positive when fb is late."""
    if not period > 0 or not math.isfinite(origin):
        raise MeasurementError("the reference needs a finite origin and a positive period")
    offsets = []
    for time, _ in _rises(rises):
        if start <= time <= stop:
            offset = (time - origin) % period
            offsets.append(offset - period if offset > period / 2 else offset)
    return offsets


def step_faults(steps, low, high):
    """Changes of n, each (time, old, new, at a falling edge of clk_ref), that jump by more than one, come
    at a rising edge, or leave low to high: three lists of times."""
    jumps, late, outside = [], [], []
    for item in steps:
        try:
            time, old, new, falling = item
            time, old, new = float(time), int(old), int(new)
        except (TypeError, ValueError):
            raise MeasurementError(f"not a (time, old, new, falling) step: {item!r}") from None
        if not isinstance(falling, bool):
            raise MeasurementError(f"edge of a step must be True or False: {item!r}")
        if abs(new - old) > 1:
            jumps.append(time)
        if not falling:
            late.append(time)
        if not low <= new <= high:
            outside.append(time)
    return jumps, late, outside

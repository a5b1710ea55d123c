"""Feedback divider alone: n changed between neighbouring N at the reference's falling edge, a start in the lock-up state and n changed across fb's period."""
import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from time import monotonic

import numpy as np

from clorail import edges, looptop, ring, spice, wires

F_PLL = 600e6
PERIOD = 1 / F_PLL
CLOCK_EDGE = 80e-12
N_EDGE = 100e-12
SLOTS = 12

# nominal delays from the sources to the divider's pins and to fb, used only to place n's edges
CLOCK_DELAY = 60e-12
N_DELAY = 60e-12
FB_DELAY = 300e-12

# n moving inside this window around a load, in clock periods, leaves the count it starts unjudged
SETUP = 0.5
HOLD = 0.25

# no seed gives a longer count, so a longer gap between fb's edges is a stop
LONGEST = 16
LAUNCH_LIMIT = 0.6
GROUP = 0.3

TERMINAL = (0, 1, 1, 1)
LOCKUP = (1, 1, 1, 1)
RETARGET = (6, 7, 8, 9, 10, 11, 12, 11, 10, 9, 8, 7, 6)
LOCKUP_N = 6

# n swapped within COARSE_PAIR at these clock periods after fb's edge, with fb and at 70% of a count of 7
COARSE_PAIR = (6, 7)
COARSE_OFFSETS = (0.1, 5.0)

# the seeds of 9 and 10 differ in every bit, so a load that takes some bits of each can give the lock-up state
LOAD_PAIR = (9, 10)

# n reaching the pins this long before the load edge upsets the load at typ and slow, and at fast
LOAD_OFFSETS = (-300e-12, -200e-12)

SAVED = ("clk_pll", "fb", "n0", "n1", "n2", "n3", "xdiv.q3", "xdiv.q2", "xdiv.q1", "xdiv.q0")


def clock_edge(index):
    """Source time at half swing of clk_pll's rising edge index, the first being 1."""
    return PERIOD / 2 + (index - 1) * PERIOD + CLOCK_EDGE / 2


class Case:
    """One run: the divider's state (q3 to q0) at the start, n at the start and n's changes at the pins."""

    def __init__(self, name, start, first_n, changes, stop, skip=0, schedule=None, on_load=False):
        self.name = name
        self.start = tuple(start)
        self.first_n = first_n
        self.changes = sorted(changes)
        self.stop = stop
        self.skip = skip
        self.schedule = schedule
        self.on_load = on_load
        if len(self.changes) > SLOTS:
            raise ValueError(f"{name}: {len(self.changes)} changes of n, {SLOTS} slots")


def retarget_case(schedule=RETARGET, name="retarget"):
    """Each N of schedule for one fb period, n moved at the falling edge of a reference whose rising edges are fb's."""
    changes = []
    edge = 1
    for index, n in enumerate(schedule):
        rise = clock_edge(edge) + FB_DELAY
        if index + 1 < len(schedule):
            changes.append((rise + n * PERIOD / 2, schedule[index + 1]))
        edge += n
    return Case(name, TERMINAL, schedule[0], changes, clock_edge(edge + 1), schedule=schedule)


def retarget_halves():
    """RETARGET split at its highest N into a rising and a falling run, which share that N."""
    top = RETARGET.index(max(RETARGET))
    return [retarget_case(RETARGET[:top + 1], "retarget_up"), retarget_case(RETARGET[top:], "retarget_down")]


def lockup_case():
    return Case("lockup", LOCKUP, LOCKUP_N, [], clock_edge(LONGEST + 2), skip=1)


def coarse_case():
    """n swapped once a period at COARSE_OFFSETS, and then on a load edge."""
    low, high = COARSE_PAIR
    changes = []
    edge = 1
    n = low
    for offset in COARSE_OFFSETS:
        new = high if n == low else low
        changes.append((clock_edge(edge) + FB_DELAY + offset * PERIOD, new))
        count = new if offset * PERIOD + FB_DELAY < PERIOD else n
        n = new
        edge += count
    load = clock_edge(edge + 1) + CLOCK_DELAY
    changes.append((load, high if n == low else low))
    return Case("coarse", TERMINAL, low, changes, load + LONGEST * PERIOD, on_load=True)


def on_load_cases():
    load = clock_edge(2) + CLOCK_DELAY
    low, high = LOAD_PAIR
    return [Case(f"load{index}", TERMINAL, low, [(load + offset, high)], load + LONGEST * PERIOD, on_load=True)
            for index, offset in enumerate(LOAD_OFFSETS)]


def cases():
    return retarget_halves() + [lockup_case(), coarse_case()] + on_load_cases()


def n_sources():
    """PWL sources of n's bits, with each run's change times and levels as parameters."""
    lines = []
    for bit in range(4):
        points = [f"0 {{b{bit}_0}}"]
        for slot in range(1, SLOTS + 1):
            points.append(f"{{t{slot}}} {{b{bit}_{slot - 1}}} {{t{slot}+{N_EDGE}}} {{b{bit}_{slot}}}")
        lines.append(f"vn{bit} n{bit}_src 0 pwl({' '.join(points)})")
        lines.append(f"rn{bit} n{bit}_src n{bit}_in 50")
        lines.append(f"xnbuf{bit} n{bit} n{bit}_in vdd 0 sg13g2_buf_1")
        lines.append(wires.load(f"n{bit}"))
    return "\n".join(lines)


def parameters(case, vdd):
    q3, q2, q1, q0 = case.start
    values = {"q3": q3 * vdd, "q2": q2 * vdd, "q1n": (1 - q1) * vdd, "q0": q0 * vdd}
    levels = [case.first_n] + [n for _, n in case.changes]
    times = [time - N_DELAY - N_EDGE / 2 for time, _ in case.changes]
    times += [case.stop + slot * 1e-9 for slot in range(1, SLOTS + 1 - len(times))]
    levels += [levels[-1]] * (SLOTS + 1 - len(levels))
    for slot, time in enumerate(times, 1):
        values[f"t{slot}"] = time
    for slot, n in enumerate(levels):
        for bit, level in enumerate(ring.bits(n, 4)):
            values[f"b{bit}_{slot}"] = level * vdd
    return values


def deck(setting, runs):
    """One deck that runs every case in turn, each from its own initial state."""
    vdd = setting.vdd
    declared = " ".join(f"{name}={value:.9g}" for name, value in parameters(runs[0], vdd).items())

    # the clock starts low, so each flop holds the level set on its slave latch, q1's inverted
    state = {"xstate0": "{q0}", "xstate1": "{q1n}", "xstate2": "{q2}", "xstate3": "{q3}",
             "xload": "0", "xout": "0", "xsync0": f"{vdd}", "xsync1": f"{vdd}"}
    initial = " ".join(f"v({setting.inner('clorail_div', 'xdiv', flop + '.net5')})={level}"
                       for flop, level in state.items())

    saved = " ".join(f"v({name})" for name in SAVED)
    step = PERIOD / 50
    control = []
    for index, case in enumerate(runs):
        if index:
            control += [f"alterparam {name} = {value:.9g}" for name, value in parameters(case, vdd).items()]
            control.append("reset")
        control.append(f"tran {step:.6g} {case.stop:.9g} 0 {step:.6g}")
        control.append(f"wrdata {case.name}.txt {saved}")
        control.append("destroy all")
    newline = "\n"
    return f"""div: feedback divider alone
{setting.includes()}
.param {declared}
vsup vdd 0 {vdd}
vclk clk_src 0 pulse(0 {vdd} {PERIOD / 2:.9g} {CLOCK_EDGE} {CLOCK_EDGE} {PERIOD / 2 - CLOCK_EDGE:.9g} {PERIOD:.9g})
xclkbuf clk_pll clk_src vdd 0 sg13g2_buf_4
{wires.load("clk_pll")}
{n_sources()}
xtie rstb vdd 0 sg13g2_tiehi
xdiv {looptop.DIVIDER_PORTS} clorail_div
xdetector detector_q detector_qn fb vdd vdd vdd 0 sg13g2_dfrbp_1
{wires.load("fb")}
xcounter counter_q counter_qn clk_pre counter_qn vdd vdd 0 sg13g2_dfrbp_1
{wires.load("clk_pre")}
.ic {initial}
.option method=trap klu
.save {saved}
.control
{newline.join(control)}
.endc
.end
"""


def launches(clock_rises, fb_rises):
    """Index of the clock edge that launched each rising edge of fb."""
    clock = edges._increasing(clock_rises, "clock rises", 2)
    fb = edges._vector(fb_rises, "fb rises")
    period = np.median(np.diff(clock))
    index = np.searchsorted(clock, fb) - 1
    if np.any(index < 0):
        raise edges.MeasurementError("fb rose before the first clock edge")
    delay = fb - clock[index]
    if np.any(delay > LAUNCH_LIMIT * period):
        late = delay[delay > LAUNCH_LIMIT * period][0]
        raise edges.MeasurementError(f"fb rose {late * 1e12:.0f} ps after a clock edge, no edge launched it")
    if np.any(np.diff(index) <= 0):
        raise edges.MeasurementError("two rising edges of fb after one clock edge")
    return index


def n_changes(time, n_waves, level):
    """Times of n's changes: crossings of its bits, those within GROUP clock periods of each other taken as one."""
    crossings = []
    for wave in n_waves:
        crossings += [edges.crossings(time, wave, level, True), edges.crossings(time, wave, level, False)]
    crossings = np.sort(np.concatenate(crossings))
    if crossings.size == 0:
        return crossings, crossings
    groups = np.split(crossings, np.flatnonzero(np.diff(crossings) > GROUP * PERIOD) + 1)
    return crossings, np.array([group.mean() for group in groups])


def n_at(time, n_waves, level, moments, crossings, period):
    """n at each moment, or None where one of its bits crosses inside the load's window."""
    values = []
    for moment in moments:
        if np.any((crossings > moment - SETUP * period) & (crossings < moment + HOLD * period)):
            values.append(None)
            continue
        values.append(sum(int(np.interp(moment, time, wave) > level) << bit for bit, wave in enumerate(n_waves)))
    return values


def stopped(fb_rises, start, stop, period):
    """True when fb shows a gap longer than the longest count anywhere from start to stop."""
    fb = edges._vector(fb_rises, "fb rises")
    if stop - start <= LONGEST * period:
        raise edges.MeasurementError(f"a run of {(stop - start) / period:.1f} clock periods cannot show a stop")
    marks = np.concatenate([[start], fb[(fb > start) & (fb < stop)], [stop]])
    return bool(np.any(np.diff(marks) > (LONGEST + 0.5) * period))


def judge(counts, forced, skip=0, schedule=None):
    """Wrong counts and counts checked: each count against the N in force at its load.

    A count whose load saw n move is not checked. With a schedule every period of it must be
    there with n steady at its load and equal to its N, and a period that isn't is an error."""
    if len(counts) != len(forced):
        raise edges.MeasurementError(f"{len(counts)} counts against {len(forced)} loads")
    errors = checked = 0
    for count, n in list(zip(counts, forced))[skip:]:
        if n is None:
            continue
        checked += 1
        errors += int(count != n)
    if schedule is not None:
        seen = forced[skip:]
        errors += sum(int(n != wanted) for n, wanted in zip(seen, schedule))
        errors += max(0, len(schedule) - len(seen))
    return errors, checked


def read_run(path, vdd):
    time, waves = edges.read_waves(path, len(SAVED))
    named = dict(zip(SAVED, waves))
    level = vdd / 2
    start = tuple(int(named[f"xdiv.q{bit}"][0] > level) for bit in (3, 2, 1, 0))
    return time, named, level, start


def measure(case, time, named, level, start):
    """Counts, loads, stop and change times of one run."""
    if start != case.start:
        raise edges.MeasurementError(f"{case.name}: the divider started in {start}, not {case.start}")
    clock = edges.crossings(time, named["clk_pll"], level)
    fb = edges.crossings(time, named["fb"], level)
    period = np.median(np.diff(clock))
    if abs(period - PERIOD) > 0.01 * PERIOD:
        raise edges.MeasurementError(f"{case.name}: clk_pll period {period * 1e12:.1f} ps")
    n_waves = [named[f"n{bit}"] for bit in range(4)]
    crossings, changes = n_changes(time, n_waves, level)
    if changes.size != len(case.changes):
        raise edges.MeasurementError(f"{case.name}: n changed {changes.size} times, {len(case.changes)} were sent")

    launch = launches(clock, fb)
    whole = launch[:-1]
    if np.any(whole + 1 >= clock.size):
        raise edges.MeasurementError(f"{case.name}: a load edge lies past the run")
    loads = clock[whole + 1]
    forced = n_at(time, n_waves, level, loads, crossings, period)
    counts = [int(count) for count in np.diff(launch)]
    errors, checked = judge(counts, forced, case.skip, case.schedule)

    # where each change sits: its share of the fb period around it and its offset from the nearest load
    all_loads = clock[np.minimum(launch + 1, clock.size - 1)]
    phases, offsets = [], []
    for change in changes:
        before = fb[fb <= change]
        after = fb[fb > change]
        phases.append((change - before[-1]) / (after[0] - before[-1]) if before.size and after.size else np.nan)
        offsets.append(change - all_loads[np.argmin(np.abs(all_loads - change))] if all_loads.size else np.nan)
    return {
        "counts": counts, "forced": forced, "errors": errors, "checked": checked,
        "stopped": stopped(fb, time[0], time[-1], period),
        "phases": np.array(phases), "offsets": np.array(offsets),
    }


def main():
    began = monotonic()
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", help="run outside signoff at this corner")
    args = parser.parse_args()
    setting = spice.Setting(args.corner, spice.ROOT / "build" / "runs" / f"div-{args.corner}" if args.corner else None)

    # the cases run in four decks side by side: each half of the retarget, and two of the others
    runs = cases()
    named = {case.name: case for case in runs}
    groups = {"div_up": ["retarget_up"], "div_down": ["retarget_down"], "div_start": ["lockup", "coarse"],
              "div_load": [case.name for case in runs if case.name.startswith("load")]}
    if sorted(sum(groups.values(), [])) != sorted(named):
        raise edges.MeasurementError("the decks do not run every case once")
    with ThreadPoolExecutor(len(groups)) as pool:
        list(pool.map(lambda item: spice.run(deck(setting, [named[name] for name in item[1]]), setting.folder, item[0]),
                      groups.items()))
    found = {case.name: measure(case, *read_run(setting.folder / f"{case.name}.txt", setting.vdd)) for case in runs}

    halves = [found[case.name] for case in runs if case.schedule is not None]
    retarget = {"checked": sum(half["checked"] for half in halves),
                "phases": np.concatenate([half["phases"] for half in halves])}
    watched = [case.name for case in runs if case.schedule is None]
    print(f"count_errors = {sum(result['errors'] for result in found.values())}")
    print(f"counts_checked = {sum(result['checked'] for result in found.values())}")
    print(f"stops = {sum(int(found[name]['stopped']) for name in watched)}")
    print(f"stop_runs = {len(watched)}")
    print(f"retarget_counts = {retarget['checked']}")

    # where n moved: shares of fb's period, offsets from the load, and the count an upset load gave
    shown = {"retarget_change_min_pct": 100 * np.min(retarget["phases"]),
             "retarget_change_max_pct": 100 * np.max(retarget["phases"])}
    if found["lockup"]["counts"]:
        shown["lockup_first_count"] = found["lockup"]["counts"][0]
    for index, phase in enumerate(found["coarse"]["phases"][:len(COARSE_OFFSETS)]):
        shown[f"sweep_phase_{index}_pct"] = 100 * phase
    for index, case in enumerate(case for case in runs if case.on_load):
        result = found[case.name]
        shown[f"sweep_load_offset_{index}_ps"] = result["offsets"][-1] * 1e12
        upset = [count for count, n in zip(result["counts"], result["forced"]) if n is None]
        if upset:
            shown[f"sweep_load_count_{index}"] = upset[0]
    for name, value in shown.items():
        if np.isfinite(value):
            print(f"{name} = {value:.4g}")
    print(f"bench_s = {monotonic() - began:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

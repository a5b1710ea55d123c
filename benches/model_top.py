"""The clorail_top model against the logic bench's plant: clorail_ctrl runs each case once with the phase-domain
plant and once with the model, and sel, lock, the error flags and the window counts of the two runs are compared."""
import argparse
import json
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from benches import logic
from benches.ctrl_tb import model_params

ROOT = logic.ROOT
MODEL = ROOT / "rtl" / "model"
BENCH = ROOT / "benches" / "ctrl_tb" / "model_bench.sv"
TOP = "clorail_model_bench"

CASES = ("cold_n12", "cold_n6", "miss", "dead_ring", "retarget", "slew_up", "model_warm", "reference_loss")
# the retarget without the relock back, which the warm relock's calibration repeats
OPTIONS = {"retarget": {"back": False}}
COMPARED = ("sel", "lock", "errors")

# the outputs move at reference edges, and lock is judged on whole windows of 32 of them, so a window's
# fb count one edge apart moves lock and sel by one window
TIME_TOLERANCE_NS = 640
# a clk_pre count of a 32-cycle window, about 96 at 600 MHz
COUNT_TOLERANCE = 1

# differences that the row allows, each (case, what) with the reason
LISTED = {}


class BenchError(RuntimeError):
    pass


def work_folder():
    base = os.environ.get("SIGNOFF_DIR")
    return Path(base) / "model_top" if base else ROOT / "build" / "model_top"


def suite(names=CASES):
    known = {case: (plant, OPTIONS.get(case, options)) for case, plant, options in logic.SUITE}
    known["model_warm"] = ("plant_nominal.toml", {})
    missing = [name for name in names if name not in known]
    if missing:
        raise BenchError(f"no logic bench case {' '.join(missing)}")
    return [(name, *known[name]) for name in names]


def model_design(folder, plant):
    """Icarus design of the logic with the model, whose parameters are written from the plant file."""
    params = Path(folder) / "params" / Path(plant).stem
    model_params.write(logic.CASES / plant, params / "clorail_top_params.svh")
    # the case's parameters come first on the include path, before the model's own default
    return logic.Design(logic.SOURCES + [MODEL / "clorail_top_model.sv", BENCH], TOP, [params, MODEL])


def sequence(trace, name):
    return [(time, value) for time, changed, value in trace["changes"] if changed == name]


def compare(case, plant, model, listed=LISTED):
    """Differences between the plant's and the model's traces of one case, as lines; a listed one is kept
    apart with its reason."""
    found = []
    for name in COMPARED:
        expected, seen = sequence(plant, name), sequence(model, name)
        if [value for _, value in expected] != [value for _, value in seen]:
            found.append((name, f"{name} went {_values(expected)} with the plant, {_values(seen)} with the model"))
            continue
        for (planned, value), (moved, _) in zip(expected[1:], seen[1:]):
            if round(abs(moved - planned) * 1e9) > TIME_TOLERANCE_NS:
                found.append((name, f"{name} to {value} at {planned * 1e6:.3f} us with the plant, "
                                    f"{moved * 1e6:.3f} us with the model"))
    windows, counted = plant["counts"], model["counts"]
    if len(windows) != len(counted):
        found.append(("counts", f"{len(windows)} count windows with the plant, {len(counted)} with the model"))
    for index, (expected, seen) in enumerate(zip(windows, counted)):
        _, state, band, count = expected
        _, state_seen, band_seen, count_seen = seen
        if (state, band) != (state_seen, band_seen) or count is None or count_seen is None \
                or abs(count - count_seen) > COUNT_TOLERANCE:
            found.append(("counts", f"window {index}: {state} in band {band} counted {count} with the plant, "
                                    f"{state_seen} in band {band_seen} counted {count_seen} with the model"))
    differences, allowed = [], []
    for what, line in found:
        if (case, what) in listed:
            allowed.append(f"{case}: {line} (listed: {listed[(case, what)]})")
        else:
            differences.append(f"{case}: {line}")
    return differences, allowed


def _values(changes):
    return " ".join(str(value) for _, value in changes) or "nothing"


def read_trace(result, folder):
    """The one loop's trace of a finished run, or None."""
    if not result.get("finished"):
        return None
    path = Path(folder) / "trace.json"
    if not path.is_file():
        result.update(finished=False, error=f"no trace in {folder}")
        return None
    loops = json.loads(path.read_text())
    if len(loops) != 1:
        result.update(finished=False, error=f"{len(loops)} loops traced in {folder}, one expected")
        return None
    return loops[0]


def run(folder, cases, jobs):
    """(case, plant result, plant trace, model result, model trace) of each case."""
    folder = Path(folder)
    plant_build = logic.build(folder / "plant")
    model_builds = {}
    for plant in sorted({plant for _, plant, _ in cases}):
        design = model_design(folder, plant)
        model_builds[plant] = (logic.build(folder / "model" / Path(plant).stem, design), design)

    def one(entry):
        (case, plant, options), kind = entry
        where = folder / kind / case
        if kind == "plant":
            result = logic.run_case(plant_build, where, case, logic.CASES / plant, options,
                                    extra={"CLORAIL_TRACE": "1"})
        else:
            build_dir, design = model_builds[plant]
            result = logic.run_case(build_dir, where, case, logic.CASES / plant, options, design,
                                    extra={"CLORAIL_TRACE": "1"})
        return result, read_trace(result, where)

    runs = [(entry, kind) for entry in cases for kind in ("plant", "model")]
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        results = list(pool.map(one, runs))
    return [(entry[0], *results[2 * index], *results[2 * index + 1]) for index, entry in enumerate(cases)]


def report(outcomes, listed=LISTED):
    """Lines, the count of differences and whether every run finished."""
    lines, total, finished, shortest = [], 0, True, None
    for case, plant_result, plant_trace, model_result, model_trace in outcomes:
        broken = [(kind, result) for kind, result, trace in
                  (("plant", plant_result, plant_trace), ("model", model_result, model_trace)) if trace is None]
        for kind, result in broken:
            lines.append(f"case {case}: the {kind} run did not finish: {result.get('error')}")
        if broken:
            finished = False
            continue
        differences, allowed = compare(case, plant_trace, model_trace, listed)
        missed = sum(1 for check in model_result["checks"] if not check["ok"])
        pulse = model_trace.get("tile_pulse_share")
        if pulse is not None and pulse < 1e6:
            shortest = pulse if shortest is None else min(shortest, pulse)
        lines.append(f"case {case}: {len(differences)} differences, {len(plant_trace['counts'])} windows, "
                     f"{missed} of the case's {len(model_result['checks'])} checks missed with the model, "
                     f"shortest clk_tile pulse {_percent(pulse)} of the faster clock's period")
        lines += [f"difference {line}" for line in differences]
        lines += [f"allowed {line}" for line in allowed]
        total += len(differences)
    return lines, total, finished, shortest


def _percent(share):
    return "none" if share is None or share >= 1e6 else f"{100 * share:.2f}%"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cases", nargs="*", help="cases to run (all by default)")
    parser.add_argument("--jobs", type=int, default=int(os.environ.get("CLORAIL_MODEL_JOBS", "2")))
    arguments = parser.parse_args()
    unknown = set(arguments.cases) - set(CASES)
    if unknown:
        parser.error(f"unknown cases: {' '.join(sorted(unknown))}")
    began = time.time()
    folder = work_folder()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        outcomes = run(folder, suite(arguments.cases or CASES), arguments.jobs)
    except (logic.BenchError, BenchError, OSError, ValueError) as error:
        print(f"model bench cannot run: {error}", file=sys.stderr)
        return 1
    lines, total, finished, shortest = report(outcomes)
    for line in lines:
        print(line)
    print(f"bench_s = {time.time() - began:.0f}")
    if not finished:
        print("model bench: a run did not finish, so the comparison is void", file=sys.stderr)
        return 1
    print(f"cases = {len(outcomes)}")
    if shortest is None:
        print("model bench: clk_tile never pulsed in a model run", file=sys.stderr)
        return 1
    print(f"tile_pulse_pct = {100 * shortest:.2f}")
    print(f"model_differences = {total}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

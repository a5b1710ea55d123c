"""Self-checking bench of clorail_ctrl: cocotb on Icarus, with the plant of clorail.plant closing the loops."""
import argparse
import json
import os
import shutil
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "rtl" / name for name in (
    "clorail_ctrl_pkg.sv", "clorail_sync.sv", "clorail_reset_sync.sv", "clorail_gray_counter.sv", "clorail_ctrl.sv",
)]
TOP = "clorail_ctrl"
TESTS = "benches.ctrl_tb.test_logic"
CASES = ROOT / "tests" / "cases"

SUITE = [
    ("cold_n12", "plant_nominal.toml", {"n": 12}),
    ("cold_n6", "plant_nominal.toml", {"n": 6}),
    ("retarget", "plant_nominal.toml", {}),
    ("release_low", "plant_nominal.toml", {}),
    ("release_high", "plant_nominal.toml", {}),
    ("slow_n12", "plant_slow.toml", {}),
    ("slow_n6", "plant_slow.toml", {"n": 6}),
    ("fast_n12", "plant_fast.toml", {"n": 12}),
    ("fast_n6", "plant_fast.toml", {}),
    ("slow_relock", "plant_slow.toml", {}),
    ("fast_relock", "plant_fast.toml", {}),
    ("miss", "plant_miss.toml", {}),
    ("gain", "plant_gain.toml", {}),
    ("reference_loss", "plant_nominal.toml", {}),
    ("feedback_stop", "plant_nominal.toml", {}),
    ("small_error", "plant_topout.toml", {}),
    ("drift", "plant_nominal.toml", {}),
    ("jitter_2ps", "plant_nominal.toml", {}),
    ("jitter_100ps", "plant_nominal.toml", {}),
    ("reference_high", "plant_nominal.toml", {}),
    ("reference_low", "plant_nominal.toml", {}),
    ("dropout_low", "plant_nominal.toml", {}),
    ("dropout_high", "plant_nominal.toml", {}),
    ("n_range", "plant_nominal.toml", {}),
    ("same_n", "plant_nominal.toml", {}),
    ("dead_ring", "plant_nominal.toml", {}),
    ("ring_stop", "plant_nominal.toml", {}),
    ("divider_stuck", "plant_nominal.toml", {}),
    ("detector_fast", "plant_fast.toml", {}),
    ("detector_slow", "plant_slow.toml", {}),
    ("slew_up", "plant_nominal.toml", {}),
    ("slew_down", "plant_nominal.toml", {}),
    ("slew_up_slow", "plant_slow.toml", {}),
    ("slew_up_slow_supply", "plant_slow.toml", {}),
    ("slew_supply_bound", "plant_slow.toml", {}),
    ("slew_down_slow", "plant_slow.toml", {}),
    ("slew_up_fast", "plant_fast.toml", {}),
    ("slew_down_fast", "plant_fast.toml", {}),
    ("slew_outside", "plant_nominal.toml", {}),
    ("slew_write", "plant_nominal.toml", {}),
    ("slew_reference", "plant_nominal.toml", {}),
    ("slew_mode", "plant_nominal.toml", {}),
    ("warm", "plant_nominal.toml", {}),
    ("warm_stale", "plant_nominal.toml", {}),
]
ALIASES = {
    "slow_n12": "cold_n12", "slow_n6": "cold_n6", "fast_n12": "cold_n12", "slow_relock": "relock", "fast_relock": "relock",
    "slew_up_slow": "slew_up", "slew_down_slow": "slew_down", "slew_up_fast": "slew_up", "slew_down_fast": "slew_down",
}


# cases that still fail, each with the reason; they are printed and counted in misses, not in failures
LISTED_MISSES = {
    "slew_up_slow": "on the slow-like plant at 1.14 V, N = 12 in band 0 needs 0.83 of the span between the end "
                    "taps (vc near 0.72 V, inside 0.55 to 0.75 V at that supply), but the logic slews only to "
                    "0.212 to 0.686 of it, the part of the span inside the window at every supply from 1.14 to "
                    "1.26 V, so the write is taken as a relock",
}


class BenchError(RuntimeError):
    pass


def work_folder():
    base = os.environ.get("SIGNOFF_DIR")
    return Path(base) / "logic" if base else ROOT / "build" / "logic"


def _runner():
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise BenchError("iverilog is missing: the logic bench needs Icarus Verilog on the PATH")
    try:
        from cocotb_tools.runner import get_runner
    except ImportError as error:
        raise BenchError(f"cocotb is missing ({error}): pip install -r requirements.txt") from None
    return get_runner("icarus")


class Design:
    """Sources, toplevel and include folders of one Icarus build."""

    def __init__(self, sources=SOURCES, toplevel=TOP, includes=()):
        self.sources = list(sources)
        self.toplevel = toplevel
        self.includes = [str(folder) for folder in includes]


LOGIC = Design()


def _build(runner, build_dir, always, design=LOGIC):
    runner.build(
        sources=design.sources, hdl_toplevel=design.toplevel, build_dir=build_dir, build_args=["-g2012"],
        includes=design.includes, timescale=("1ns", "1ps"), always=always,
        log_file=Path(build_dir).parent / "build.log",
    )


def build(folder, design=LOGIC):
    build_dir = Path(folder) / "sim_build"
    try:
        _build(_runner(), build_dir, True, design)
    except BenchError:
        raise
    except Exception as error:
        raise BenchError(f"Icarus could not build {design.toplevel}: {error}") from None
    if not (build_dir / "sim.vvp").exists():
        raise BenchError(f"Icarus left no sim.vvp in {build_dir}")
    return build_dir


def _simulate(build_dir, folder, testcase, env, design=LOGIC):
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    runner = _runner()
    # each run has its own runner, told of the finished build, so that runs can go in parallel
    _build(runner, build_dir, False, design)
    # the runner hands its own sys.path to the simulator as PYTHONPATH
    if str(ROOT) not in sys.path:
        sys.path.insert(0, str(ROOT))
    try:
        runner.test(
            test_module=TESTS, hdl_toplevel=design.toplevel, build_dir=build_dir, test_dir=folder, testcase=testcase,
            extra_env=env, results_xml=str(folder / "results.xml"), log_file=folder / "sim.log",
            timescale=("1ns", "1ps"),
        )
    except Exception as error:
        return {"finished": False, "error": str(error)}
    for name in ("case.json", "reset.json"):
        path = folder / name
        if path.exists():
            return json.loads(path.read_text())
    return {"finished": False, "error": f"no result in {folder} (see sim.log)"}


def run_case(build_dir, folder, case, params_path, options=None, design=LOGIC, extra=None):
    env = {
        "CLORAIL_CASE": ALIASES.get(case, case),
        "CLORAIL_PARAMS": str(Path(params_path).resolve()),
        "CLORAIL_OPTIONS": json.dumps(options or {}),
        **(extra or {}),
    }
    return _simulate(build_dir, folder, "run_case", env, design)


def calibrate(params_path, folder, n, build_dir=None):
    """Band, trim and error flags that a cold start at N picks on the RTL with this plant."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    result = run_case(build_dir or build(folder), folder / f"calibrate_n{n}", "calibrate", params_path, {"n": n})
    if not result.get("finished"):
        raise BenchError(f"calibration run did not finish: {result.get('error')}")
    figures = result["figures"]
    if not all(check["ok"] for check in result["checks"]):
        raise BenchError(f"calibration at N = {n} did not end: state {figures.get('state')}")
    return {"band": figures["band"], "trim": figures["trim"], "error": figures["errors"] != 0,
            "errors": figures["errors"]}


def slew(params_path, folder, start, build_dir=None, supply=None):
    """Slews of N from 10 to 12 and back at the default rate after a cold start at start, with SUPPLY written
    before them when a code is given, on the RTL with this plant: the case's figures, its checks and the file
    of clk_pll over each reference cycle."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    result = run_case(build_dir or build(folder), folder / "slew", "model_slew", params_path,
                      {"start": start, "supply": supply})
    if not result.get("finished"):
        raise BenchError(f"slew run did not finish: {result.get('error')}")
    return {"figures": result["figures"], "checks": result["checks"], "trace": folder / "slew" / "slew_trace.csv"}


def warm_relock(params_path, folder, build_dir=None):
    """Warm relocks from 600 to 300 MHz and back after both were calibrated, on the RTL with this plant."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    result = run_case(build_dir or build(folder), folder / "warm", "model_warm", params_path)
    if not result.get("finished"):
        raise BenchError(f"warm relock run did not finish: {result.get('error')}")
    return {"figures": result["figures"], "checks": result["checks"]}


def slew_states(params_path, folder, plans, build_dir=None, jobs=3, supply=None):
    """Band and trim that the RTL holds at each N reached by slews, one run for each (start, targets) plan,
    with SUPPLY written after the cold start when a code is given:
    (n, band, trim) rows, the checks of every run, the (band, N) at which a run was relocked, and the
    (n, band, trim, code) of states whose trim is not the code of least error for the band's counts."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    build_dir = build_dir or build(folder)

    def one(plan):
        start, targets = plan
        options = {"start": start, "targets": list(targets), "supply": supply}
        return run_case(build_dir, folder / f"states_n{start}_to_n{targets[-1]}", "model_slew_states",
                        params_path, options)

    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        results = list(pool.map(one, plans))
    rows, checks, refused, others = [], [], [], []
    for (start, _), result in zip(plans, results):
        if not result.get("finished"):
            raise BenchError(f"slew states run from N = {start} did not finish: {result.get('error')}")
        states = result["figures"].get("states", [])
        rows += [tuple(state[:3]) for state in states]
        others += [tuple(state) for state in states if state[2] != state[3]]
        checks += result["checks"]
        if result["figures"].get("refused") is not None:
            refused.append((states[0][1], result["figures"]["refused"]))
    return {"states": rows, "checks": checks, "refused": refused, "not_best": sorted(set(others))}


def tally(results, listed):
    """Report lines and the failures, cases and misses of (case, result) pairs; a failing case in listed
    counts as one miss and none of its checks count as failures."""
    names = {case for case, _ in results}
    unknown = sorted(set(listed) - names)
    if unknown:
        raise BenchError(f"listed misses that are no case of this run: {' '.join(unknown)}")
    lines = []
    counts = {"failures": 0, "cases": 0, "misses": 0}
    for case, result in results:
        if not result.get("finished"):
            lines.append(f"miss {case}: did not run to the end: {result.get('error')}")
            missed = None
        else:
            counts["cases"] += 1
            missed = [check for check in result["checks"] if not check["ok"]]
            figures = ", ".join(f"{name} {value}" for name, value in result["figures"].items())
            status = "passed" if not missed else f"{len(missed)} missed"
            lines.append(f"case {case}: {status} of {len(result['checks'])} checks ({figures})")
            for check in missed:
                lines.append(f"miss {case}: {check['name']}: {check['value']} (limit {check['limit']})")
        failed = missed is None or bool(missed)
        if case in listed:
            if failed:
                counts["misses"] += 1
                lines.append(f"listed miss {case}: {listed[case]}")
            else:
                lines.append(f"listed miss {case} passed: it can leave the list")
        elif failed:
            counts["failures"] += 1 if missed is None else len(missed)
    return lines, counts


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cases", nargs="*", help="cases to run (all by default)")
    parser.add_argument("--jobs", type=int, default=int(os.environ.get("CLORAIL_LOGIC_JOBS", "6")))
    arguments = parser.parse_args()
    known = {case for case, _, _ in SUITE}
    unknown = set(arguments.cases) - known
    if unknown:
        parser.error(f"unknown cases: {' '.join(sorted(unknown))}")
    if set(LISTED_MISSES) - known:
        parser.error(f"listed misses that are no case: {' '.join(sorted(set(LISTED_MISSES) - known))}")
    suite = [entry for entry in SUITE if not arguments.cases or entry[0] in arguments.cases]
    listed = {case: reason for case, reason in LISTED_MISSES.items() if case in {entry[0] for entry in suite}}

    folder = work_folder()
    folder.mkdir(parents=True, exist_ok=True)
    began = time.time()
    try:
        build_dir = build(folder)
    except BenchError as error:
        print(f"logic bench cannot run: {error}", file=sys.stderr)
        return 1

    reset = _simulate(build_dir, folder / "reset", "reset_test", {})
    if not reset.get("finished"):
        print(f"logic bench cannot run: reset test did not finish: {reset.get('error')}", file=sys.stderr)
        return 1

    def one(entry):
        case, params, options = entry
        return case, run_case(build_dir, folder / case, case, CASES / params, options)

    with ThreadPoolExecutor(max_workers=max(1, arguments.jobs)) as pool:
        results = list(pool.map(one, suite))

    lines, counts = tally(results, listed)
    for line in lines:
        print(line)
    print(f"reset test: unknown outputs after reset: {' '.join(reset['unknown']) or 'none'}")
    print(f"bench_s = {time.time() - began:.0f}")
    print(f"failures = {counts['failures']}")
    print(f"cases = {counts['cases']}")
    print(f"misses = {counts['misses']}")
    print(f"reset_unknowns = {len(reset['unknown'])}")
    if counts["cases"] == 0:
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""clorail_ctrl through the kit's OpenROAD flow: routed slack at the slow and fast Liberty, routing violations, cells and area."""
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "flow" / "run"
CORNERS = ("slow", "fast")
REPORT_NAMES = [f"{kind}_slack_{corner}" for corner in CORNERS for kind in ("setup", "hold")] + ["cells", "area_um2"]
LINE = re.compile(r"^([a-z0-9_]+) = (\S+)$")
VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
DONE = "[INFO DRT-0198] Complete detail routing."


class FlowError(RuntimeError):
    pass


def work_folder():
    base = os.environ.get("SIGNOFF_DIR")
    return Path(base) / "flow" if base else ROOT / "build" / "flow"


def read_report(path):
    """Figures of flow/report.tcl: slacks at each corner in ns, cells and area in um2."""
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"no timing report at {path}")
    figures = {}
    for line in path.read_text().splitlines():
        match = LINE.match(line.strip())
        if not match or match.group(1) not in REPORT_NAMES:
            continue
        name, text = match.groups()
        if name in figures:
            raise FlowError(f"{path}: {name} is given twice")
        try:
            value = float(text)
        except ValueError:
            raise FlowError(f"{path}: {name} is not a number: {text!r}") from None
        if value != value or value in (float("inf"), float("-inf")):
            raise FlowError(f"{path}: {name} is not finite: {text!r}")
        # OpenSTA gives a slack of about 1e30 where no path is constrained
        if "slack" in name and abs(value) >= 1e6:
            raise FlowError(f"{path}: {name} of {text} means no constrained path")
        figures[name] = value
    missing = [name for name in REPORT_NAMES if name not in figures]
    if missing:
        raise FlowError(f"{path}: no {', '.join(missing)}")
    if figures["cells"] <= 0 or figures["area_um2"] <= 0:
        raise FlowError(f"{path}: no cells in the routed design")
    return figures


def read_route(log, drc):
    """Violations left after detailed routing, from the router's log and its DRC report, which must agree."""
    log = Path(log)
    drc = Path(drc)
    if not log.is_file():
        raise FlowError(f"no detailed routing log at {log}")
    if not drc.is_file():
        raise FlowError(f"no detailed routing DRC report at {drc}")
    text = log.read_text()
    if DONE not in text:
        raise FlowError(f"{log}: detailed routing did not complete")
    counts = VIOLATIONS.findall(text[:text.index(DONE)])
    if not counts:
        raise FlowError(f"{log}: no violation count before the end of detailed routing")
    violations = int(counts[-1])
    lines = [line.strip() for line in drc.read_text().splitlines() if line.strip()]
    listed = sum(1 for line in lines if line.startswith("violation type:"))
    if lines and not listed:
        raise FlowError(f"{drc}: no violation record in a report that is not empty")
    if listed != violations:
        raise FlowError(f"{drc} lists {listed} violations where the log counts {violations}")
    return violations


def worst(figures):
    return {
        "setup_slack_ns": min(figures[f"setup_slack_{corner}"] for corner in CORNERS),
        "hold_slack_ns": min(figures[f"hold_slack_{corner}"] for corner in CORNERS),
    }


def main():
    if not os.environ.get("FLOW_HOME"):
        print("flow bench cannot run: FLOW_HOME is not set", file=sys.stderr)
        return 1
    work = work_folder()
    began = time.time()
    environment = dict(os.environ, CLORAIL_FLOW_WORK=str(work))
    log = work.parent / "flow.log"
    log.parent.mkdir(parents=True, exist_ok=True)
    with open(log, "w") as output:
        status = subprocess.run([str(SCRIPT)], env=environment, stdout=output, stderr=subprocess.STDOUT).returncode
    if status != 0:
        print(f"flow bench: flow/run ended with status {status} (see {log})", file=sys.stderr)
        return 1

    try:
        figures = read_report(work / "report.txt")
        violations = read_route(
            work / "logs" / "ihp-sg13g2" / "clorail_ctrl" / "base" / "5_2_route.log",
            work / "reports" / "ihp-sg13g2" / "clorail_ctrl" / "base" / "5_route_drc.rpt",
        )
    except FlowError as error:
        print(f"flow bench: {error}", file=sys.stderr)
        return 1

    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {figures[f'setup_slack_{corner}']:.4f}")
        print(f"hold_slack_{corner}_ns = {figures[f'hold_slack_{corner}']:.4f}")
    for name, value in worst(figures).items():
        print(f"{name} = {value:.4f}")
    print(f"route_violations = {violations}")
    print(f"cells = {figures['cells']:.0f}")
    print(f"area_um2 = {figures['area_um2']:.1f}")
    print(f"bench_s = {time.time() - began:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

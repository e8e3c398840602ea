#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# flow.py    figmar_bist through the stock OpenROAD flow
# ----------------------------------------------------------------------------
"""Controller flow of figmar, run by signoff as a command bench."""

import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "ctrl_flow"
DESIGN = "figmar_bist"
PLATFORM = "ihp-sg13g2"
CORNERS = ("slow", "fast")
CORES = 2

# One run takes about 2 min wall on two cores, so this only catches a hung tool.
FLOW_LIMIT_S = 1800


class FlowError(Exception):
    pass


# ----------------------------------------------------------------------------
# Reports
# ----------------------------------------------------------------------------

def corner_slacks(text):
    """Worst setup and hold slack over the corners of flow/corner_slack.tcl's report."""
    slacks = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*(\w+)\s+(setup|hold)\s+(-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)\s*", line)
        if not match:
            raise FlowError(f"corner slack report, line {number} unparsed: {line!r}")
        corner, check, value = match.groups()
        if (corner, check) in slacks:
            raise FlowError(f"corner slack report holds {corner} {check} twice")
        slacks[corner, check] = float(value)

    missing = [f"{corner} {check}" for corner in CORNERS for check in ("setup", "hold")
               if (corner, check) not in slacks]
    if missing:
        raise FlowError(f"corner slack report lacks {', '.join(missing)}")
    return slacks


def route_violations(text):
    """Violations left by detailed routing, from the route step's metrics."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"route metrics unreadable: {error}")
    value = metrics.get("detailedroute__route__drc_errors")
    if not isinstance(value, int) or isinstance(value, bool):
        raise FlowError("route metrics lack detailedroute__route__drc_errors")
    return value


# ----------------------------------------------------------------------------
# Flow
# ----------------------------------------------------------------------------

def run_flow():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold OpenROAD-flow-scripts")
    for tool in ("make", "yosys", "openroad"):
        if shutil.which(tool) is None:
            raise FlowError(f"missing tool: {tool}")

    # work on a copy, so that the tracked files are never read mid-run
    if WORK.exists():
        shutil.rmtree(WORK)
    source = WORK / "src"
    shutil.copytree(ROOT / "rtl", source / "rtl")
    shutil.copytree(ROOT / "flow", source / "flow", ignore=shutil.ignore_patterns("__pycache__"))

    command = ["make", "-C", flow_home,
               f"DESIGN_CONFIG={source / 'flow' / 'config.mk'}",
               f"FLOW_SOURCE={source}", f"WORK_HOME={WORK}", f"NUM_CORES={CORES}", "finish"]
    start = time.monotonic()
    with open(WORK / "flow.log", "w") as log:
        try:
            result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, timeout=FLOW_LIMIT_S)
        except subprocess.TimeoutExpired:
            raise FlowError(f"flow timed out after {FLOW_LIMIT_S} s, log in {WORK / 'flow.log'}")
    if result.returncode != 0:
        raise FlowError(f"flow exited with {result.returncode}, log in {WORK / 'flow.log'}")
    return time.monotonic() - start


def read(path):
    if not path.is_file():
        raise FlowError(f"missing report: {path.relative_to(WORK)}")
    return path.read_text()


def main():
    seconds = run_flow()

    reports = WORK / "reports" / PLATFORM / DESIGN / "base"
    logs = WORK / "logs" / PLATFORM / DESIGN / "base"
    results = WORK / "results" / PLATFORM / DESIGN / "base"
    if not (results / "6_final.odb").is_file():
        raise FlowError("flow left no 6_final.odb")

    slacks = corner_slacks(read(reports / "6_corner_slack.rpt"))
    violations = route_violations(read(logs / "5_2_route.json"))

    print(f"setup_slack_ns = {min(slacks[corner, 'setup'] for corner in CORNERS):.4f}")
    print(f"hold_slack_ns = {min(slacks[corner, 'hold'] for corner in CORNERS):.4f}")
    print(f"route_violations = {violations}")
    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {slacks[corner, 'setup']:.4f}")
        print(f"hold_slack_{corner}_ns = {slacks[corner, 'hold']:.4f}")
    print(f"flow_wall_s = {seconds:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)

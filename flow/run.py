#!/usr/bin/env python3
"""cal_sar through the stock OpenROAD flow: routed violations and worst slack over both corners."""

import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
WORK = ROOT / "build" / "flow"
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
PLACE = "ihp-sg13g2/cal_sar/base"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")


class FlowError(Exception):
    pass


def route_violations(path):
    try:
        metrics = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise FlowError(f"cannot read routing metrics {path}: {error}")
    count = metrics.get("detailedroute__route__drc_errors")
    if not isinstance(count, int) or isinstance(count, bool) or count < 0:
        raise FlowError(f"{path} has no count under detailedroute__route__drc_errors")
    return count


def corner_slacks(text):
    """Worst slack of each (corner, check) section of the report that corner_slack.tcl writes."""
    slacks = {}
    section = None
    for line in text.splitlines():
        line = line.strip()
        if not line or line.startswith("Group") or set(line) == {"-"}:
            continue
        heading = re.fullmatch(r"#\s*(\w+)\s+(\w+)", line)
        if heading:
            section = heading.groups()
            if section in slacks:
                raise FlowError(f"section {' '.join(section)} appears twice")
            slacks[section] = None
            continue
        row = re.fullmatch(r"(\S+)\s+(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)", line)
        if section is None or not row:
            raise FlowError(f"unparsed line in the slack report: {line!r}")
        value = float(row.group(2))
        slacks[section] = value if slacks[section] is None else min(slacks[section], value)
    for corner in CORNERS:
        for check in CHECKS:
            if slacks.get((corner, check)) is None:
                raise FlowError(f"the slack report has no {check} slack for corner {corner}")
    return slacks


def worst(slacks, check):
    return min(slacks[(corner, check)] for corner in CORNERS)


def run_flow():
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)
    log = WORK / "flow.log"
    env = dict(os.environ, PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk"), PDK="ihp-sg13g2")
    command = ["make", "-f", str(FLOW_HOME / "Makefile"), f"FLOW_HOME={FLOW_HOME}",
               f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={WORK}", "NUM_CORES=2", "finish"]

    # make runs in the work folder, because some steps write scratch files where they start
    start = time.monotonic()
    with open(log, "w") as output:
        result = subprocess.run(command, cwd=WORK, env=env, stdout=output, stderr=subprocess.STDOUT)
    minutes = (time.monotonic() - start) / 60
    if result.returncode != 0:
        tail = log.read_text(errors="replace").splitlines()[-20:]
        raise FlowError(f"the flow stopped with exit code {result.returncode} (log {log}):\n"
                        + "\n".join(tail))
    final = WORK / "results" / PLACE / "6_final.gds"
    if not final.is_file():
        raise FlowError(f"the flow ended without {final}")
    return minutes


def main():
    try:
        minutes = run_flow()
        violations = route_violations(WORK / "logs" / PLACE / "5_2_route.json")
        report = WORK / "reports" / PLACE / "6_corner_slack.rpt"
        if not report.is_file():
            raise FlowError(f"the flow wrote no slack report {report}")
        slacks = corner_slacks(report.read_text())
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    for corner in CORNERS:
        print(f"# {corner}: setup {slacks[(corner, 'setup')]:.3f} ns, "
              f"hold {slacks[(corner, 'hold')]:.3f} ns")
    print(f"# flow wall time {minutes:.1f} min")
    print(f"drc_violations = {violations}")
    print(f"setup_slack_ns = {worst(slacks, 'setup'):.3f}")
    print(f"hold_slack_ns = {worst(slacks, 'hold'):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""The sequencer through the kit's stock OpenROAD flow, and the routed design's figures.

Slack is the worst over the slow and the fast library corner, with the flow's own extracted
parasitics and a 5% derate, early and late. Violations are the detailed router's DRC markers plus
the nets that break the antenna rule.
"""

import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
MEASURE = ROOT / "flow" / "measure.tcl"
CORNERS = ("slow", "fast")
STAGE = Path("sky130hd") / "seq" / "base"

SLACK = re.compile(r"^\s*(-?\d+\.\d+)\s+slack \((MET|VIOLATED)\)\s*$")
PATH_TYPE = re.compile(r"^Path Type: (\w+)\s*$")
MARKER = (re.compile(r"^violation type: \S.*$"),
          re.compile(r"^\tsrcs:( \S+)*\s*$"),
          re.compile(r"^\tbbox = \(-?\d+\.\d+, -?\d+\.\d+\) - \(-?\d+\.\d+, -?\d+\.\d+\) on Layer \S+\s*$"))
ROUTE_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ANTENNA_NETS = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")


class FlowFailed(Exception):
    pass


def worst_slack(report, path_type):
    """The least slack in one report_checks report, whose every path must be of path_type."""
    types = []
    slacks = []
    for line in report.splitlines():
        match = PATH_TYPE.match(line)
        if match:
            types.append(match.group(1))
        elif "slack" in line:
            match = SLACK.match(line)
            if not match:
                raise FlowFailed(f"unread slack line: {line.strip()}")
            slacks.append(float(match.group(1)))
    if not slacks:
        raise FlowFailed("no path in the timing report")
    if len(types) != len(slacks) or set(types) != {path_type}:
        raise FlowFailed(f"expected {len(slacks)} paths of type {path_type}, found {types}")
    return min(slacks)


def drc_markers(report):
    """The number of markers in the detailed router's DRC report, three lines each."""
    lines = [line for line in report.splitlines() if line.strip()]
    if len(lines) % len(MARKER):
        raise FlowFailed("DRC report cut short")
    for index, line in enumerate(lines):
        if not MARKER[index % len(MARKER)].match(line):
            raise FlowFailed(f"unread DRC report line: {line.strip()}")
    return len(lines) // len(MARKER)


def last_count(pattern, log, what):
    counts = pattern.findall(log)
    if not counts:
        raise FlowFailed(f"no {what} count in the log")
    return int(counts[-1])


def figures(setup_reports, hold_reports, drc_report, route_log, measure_log):
    setup = min(worst_slack(report, "max") for report in setup_reports)
    hold = min(worst_slack(report, "min") for report in hold_reports)

    # an empty DRC report is also what a router that never finished would leave
    markers = drc_markers(drc_report)
    routed = last_count(ROUTE_COUNT, route_log, "detailed route violation")
    if markers != routed:
        raise FlowFailed(f"{markers} DRC markers against {routed} violations in the route log")

    antennas = last_count(ANTENNA_NETS, measure_log, "antenna net")
    return setup, hold, markers + antennas


def read(path):
    if not path.is_file():
        raise FlowFailed(f"missing {path}")
    return path.read_text()


def orfs(work, log, *targets):
    # variables of an outer make would reach the flow's own make through MAKEFLAGS
    env = {key: value for key, value in os.environ.items() if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    env.setdefault("PDK_ROOT", "/opt/pdk")
    command = ["make", "-C", env["FLOW_HOME"], f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", *targets]
    with open(log, "w") as stream:
        if subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, env=env).returncode:
            raise FlowFailed(f"{' '.join(targets)} failed, see {log}")


def main():
    if not os.environ.get("FLOW_HOME"):
        raise FlowFailed("FLOW_HOME is not set")
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    work.mkdir(parents=True, exist_ok=True)
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / folder, ignore_errors=True)

    start = time.monotonic()
    orfs(work, work / "flow.log", "finish")
    orfs(work, work / "measure.make.log", "run", f"RUN_SCRIPT={MEASURE}", "RUN_LOG_NAME_STEM=measure")
    print(f"flow and measurement: {time.monotonic() - start:.0f} s", file=sys.stderr)

    reports = work / "reports" / STAGE
    logs = work / "logs" / STAGE
    measure_log = read(logs / "measure.log")
    errors = [line for line in measure_log.splitlines() if line.startswith(("[ERROR", "Error"))]
    if errors:
        raise FlowFailed(errors[0])
    setup, hold, violations = figures(
        [read(reports / f"measure_setup_{corner}.rpt") for corner in CORNERS],
        [read(reports / f"measure_hold_{corner}.rpt") for corner in CORNERS],
        read(reports / "5_route_drc.rpt"), read(logs / "5_2_route.log"), measure_log)
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"violations = {violations}")


if __name__ == "__main__":
    try:
        main()
    except FlowFailed as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)

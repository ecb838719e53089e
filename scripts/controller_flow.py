#!/usr/bin/env python3
"""Controller place and route"""

import argparse
import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "controller" / "config.mk"
WORK = ROOT / "build" / "flow"
STAGE_FOLDERS = ("logs", "objects", "reports", "results")
PLATFORM = "sky130hd"
DESIGN = "controller"
VARIANT = "base"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
ELECTRICAL = ("max_slew", "max_cap", "max_fanout")

# Worst slack of a corner with no timed path
UNTIMED_NS = 1e29

# Agreement of the corner report with the flow's own worst slack
SLACK_TOLERANCE_NS = 0.001


class ReportError(Exception):
    pass


def progress(message):
    print(f"flow: {message}", file=sys.stderr, flush=True)


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"{path}: cannot be read ({error.strerror})") from None


def read_metrics(path):
    try:
        metrics = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise ReportError(f"{path}: not JSON ({error.msg}, line {error.lineno})") from None
    if not isinstance(metrics, dict):
        raise ReportError(f"{path}: not a table of metrics")
    return metrics


def metric(metrics, name, path):
    if name not in metrics:
        raise ReportError(f"{path}: no metric {name}")
    value = metrics[name]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ReportError(f"{path}: metric {name} is {value!r}, not a number")
    return value


def count(metrics, name, path):
    value = metric(metrics, name, path)
    if value < 0 or value != int(value):
        raise ReportError(f"{path}: metric {name} is {value!r}, not a count")
    return int(value)


def corner_slacks(text, path):
    """Slack by (corner, check) from the lines 'CORNER CHECK SLACK' of the final report hook."""
    slacks = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 3 or fields[0] not in CORNERS or fields[1] not in CHECKS:
            raise ReportError(f"{path}:{number}: unexpected line {line!r}")
        try:
            slack = float(fields[2])
        except ValueError:
            raise ReportError(f"{path}:{number}: slack {fields[2]!r} is not a number") from None
        if not math.isfinite(slack) or abs(slack) >= UNTIMED_NS:
            raise ReportError(f"{path}:{number}: no path timed for {fields[1]} at {fields[0]}")
        key = (fields[0], fields[1])
        if key in slacks:
            raise ReportError(f"{path}:{number}: {fields[1]} at {fields[0]} given twice")
        slacks[key] = slack
    missing = [f"{check} at {corner}" for corner in CORNERS for check in CHECKS if (corner, check) not in slacks]
    if missing:
        raise ReportError(f"{path}: no slack for {', '.join(missing)}")
    return slacks


def worst(slacks, check):
    return min(slacks[corner, check] for corner in CORNERS)


def route_violations(text, path):
    """Records of the detailed router's DRC report, each opened by its violation type."""
    lines = [line for line in text.splitlines() if line.strip()]
    if lines and not re.match(r"\s*violation type:", lines[0]):
        raise ReportError(f"{path}: does not open with a violation record")
    return sum(1 for line in lines if re.match(r"\s*violation type:", line))


def layout_violations(path):
    """Items of the KLayout DRC report database."""
    try:
        database = ElementTree.fromstring(read_text(path))
    except ElementTree.ParseError as error:
        raise ReportError(f"{path}: not a report database ({error})") from None
    items = database.find("items")
    if database.tag != "report-database" or items is None:
        raise ReportError(f"{path}: no item list")
    return len(items.findall("item"))


def read_figures(reports, logs):
    """Figures and their parts from the reports and logs of one flow run."""
    reports, logs = Path(reports), Path(logs)

    # Take the slack of each corner and compare it with the flow's own worst
    slack_path = reports / "6_corner_slack.rpt"
    slacks = corner_slacks(read_text(slack_path), slack_path)
    final_path = logs / "6_report.json"
    final = read_metrics(final_path)
    for check in CHECKS:
        flow_worst = metric(final, f"finish__timing__{check}__ws", final_path)
        if abs(flow_worst - worst(slacks, check)) > SLACK_TOLERANCE_NS:
            raise ReportError(
                f"{slack_path}: worst {check} slack {worst(slacks, check)} ns differs from "
                f"{flow_worst} ns in {final_path}")

    # Count routing and antenna violations
    route_path = logs / "5_2_route.json"
    route = read_metrics(route_path)
    route_drc = count(route, "detailedroute__route__drc_errors", route_path)
    drc_path = reports / "5_route_drc.rpt"
    listed = route_violations(read_text(drc_path), drc_path)
    if listed != route_drc:
        raise ReportError(f"{drc_path}: lists {listed} violations, {route_path} counts {route_drc}")
    antenna = count(route, "detailedroute__antenna__violating__nets", route_path)

    # Count layout and electrical rule violations
    layout = layout_violations(reports / "6_drc.lyrdb")
    electrical = sum(count(final, f"finish__timing__drv__{name}", final_path) for name in ELECTRICAL)

    violations = {"route": route_drc, "antenna": antenna, "layout": layout, "electrical": electrical}
    return {
        "slacks": slacks,
        "setup_slack_ns": worst(slacks, "setup"),
        "hold_slack_ns": worst(slacks, "hold"),
        "violations": violations,
        "violation_count": sum(violations.values()),
    }


def run_flow(cores):
    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    WORK.mkdir(parents=True, exist_ok=True)

    # Start from an empty run, so that no report of an earlier one is read
    for folder in STAGE_FOLDERS:
        shutil.rmtree(WORK / folder / PLATFORM / DESIGN, ignore_errors=True)

    # Run the flow through routing, final reports and KLayout DRC
    command = ["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={WORK}",
               f"NUM_CORES={cores}", "finish", "drc"]
    environment = dict(os.environ, TMPDIR="/tmp")
    log_path = WORK / "flow.log"
    progress(f"running ORFS on {cores} core(s), log in {log_path.relative_to(ROOT)}")
    with open(log_path, "w") as log:
        process = subprocess.Popen(command, cwd=WORK, env=environment, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True)
        for line in process.stdout:
            log.write(line)
            stage = re.search(r"scripts/flow\.sh (\S+)", line)
            if stage:
                progress(f"stage {stage.group(1)}")
        status = process.wait()
    if status != 0:
        raise ReportError(f"ORFS stopped with status {status}, see {log_path}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cores", type=int, default=1, help="cores for ORFS")
    parser.add_argument("--reports-only", action="store_true", help="read the reports of the last run")
    arguments = parser.parse_args()

    start = time.monotonic()
    try:
        if not arguments.reports_only:
            run_flow(arguments.cores)
        part = Path(PLATFORM) / DESIGN / VARIANT
        figures = read_figures(WORK / "reports" / part, WORK / "logs" / part)
    except ReportError as error:
        print(f"controller_flow: {error}", file=sys.stderr)
        return 1

    # Report the parts, then the figures
    for (corner, check), slack in sorted(figures["slacks"].items()):
        progress(f"{check} slack at {corner}: {slack:.4f} ns")
    for kind, number in figures["violations"].items():
        progress(f"{kind} violations: {number}")
    cpu = sum(usage.ru_utime + usage.ru_stime
              for usage in (resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)))
    progress(f"CPU time {cpu:.1f} s, wall time {time.monotonic() - start:.1f} s")
    print(f"setup_slack_ns = {figures['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {figures['hold_slack_ns']:.4f}")
    print(f"violations = {figures['violation_count']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
REPORT_STEP = ROOT / "flow" / "report.tcl"
CORNERS = ("slow", "fast")

SLACK = re.compile(r"^worst slack (max|min) (\S+)$", re.MULTILINE)
ANTENNAS = re.compile(r"^\[INFO ANT-0002\] Found (\d+) net violations\.$", re.MULTILINE)
UNROUTED = re.compile(r"^unrouted nets (\d+)$", re.MULTILINE)
DRC_ENTRY = re.compile(r"^\s*violation type:", re.MULTILINE)


class FlowError(RuntimeError):
    pass


def only_match(pattern, text, what):
    found = pattern.findall(text)
    if len(found) != 1:
        raise FlowError(f"expected one {what} line, found {len(found)}")
    return found[0]


def corner_figures(text, corner):
    """Worst setup and hold slack, antenna violations and unrouted nets from one corner's report."""
    if not re.search(rf"^corner {corner}$", text, re.MULTILINE):
        raise FlowError(f"the report of corner {corner} does not name it")
    slacks = {}
    for kind, value in SLACK.findall(text):
        if kind in slacks:
            raise FlowError(f"corner {corner} reports its worst {kind} slack twice")
        try:
            slacks[kind] = float(value)
        except ValueError:
            raise FlowError(f"corner {corner} has an unreadable {kind} slack '{value}'") from None
        if not math.isfinite(slacks[kind]):
            raise FlowError(f"corner {corner} has no constrained {kind} path")
    for kind in ("max", "min"):
        if kind not in slacks:
            raise FlowError(f"corner {corner} reports no worst {kind} slack")
    return {
        "setup": slacks["max"],
        "hold": slacks["min"],
        "antennas": int(only_match(ANTENNAS, text, f"antenna count of corner {corner}")),
        "unrouted": int(only_match(UNROUTED, text, f"unrouted count of corner {corner}")),
    }


def drc_count(text):
    """Entries of the detailed router's DRC report, which it leaves empty when clean."""
    count = len(DRC_ENTRY.findall(text))
    if count == 0 and text.strip():
        raise FlowError("the DRC report holds text but no violation entry")
    return count


def summary(reports, drc_report):
    """Worst slack over the corners and the routing violations, summed."""
    if sorted(reports) != sorted(CORNERS):
        raise FlowError(f"expected reports of {', '.join(CORNERS)}, got {', '.join(reports) or 'none'}")
    figures = [corner_figures(text, corner) for corner, text in reports.items()]
    violations = (drc_count(drc_report) + max(f["antennas"] for f in figures)
                  + max(f["unrouted"] for f in figures))
    return {
        "setup_slack_ns": min(f["setup"] for f in figures),
        "hold_slack_ns": min(f["hold"] for f in figures),
        "violations": violations,
    }


def make(work, log, *targets):
    command = ["make", "-C", os.environ["FLOW_HOME"], "--no-print-directory",
               f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", "NUM_CORES=1", *targets]
    # abc hangs under a long TMPDIR
    environment = dict(os.environ, TMPDIR="/tmp")
    with log.open("a") as out:
        return subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, text=True,
                              env=environment).returncode


def flow_variable(work, name):
    log = work / "variables.log"
    if make(work, log, f"print-{name}") != 0:
        raise FlowError(f"the flow does not give {name}, see {log}")
    found = re.findall(rf"^{name}: (.*)$", log.read_text(), re.MULTILINE)
    if not found or not found[-1].strip():
        raise FlowError(f"the flow gives no value for {name}, see {log}")
    return found[-1].strip()


def run_report(work, corner, results):
    log = work / f"report_{corner}.log"
    environment = dict(os.environ, FLOW_CORNER=corner, RESULTS_DIR=results,
                       FLOW_LIBERTY=flow_variable(work, f"{corner.upper()}_LIB_FILES"))
    with log.open("w") as out:
        done = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(REPORT_STEP)],
                              stdout=out, stderr=subprocess.STDOUT, text=True, env=environment)
    if done.returncode != 0:
        raise FlowError(f"the report step of corner {corner} stopped, see {log}")
    return log.read_text()


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow")).resolve() / "orfs"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    if "FLOW_HOME" not in os.environ:
        raise FlowError("FLOW_HOME is not set")

    results = flow_variable(work, "RESULTS_DIR")
    targets = [f"{flow_variable(work, 'LOG_DIR')}/6_report.log", f"{results}/6_final.sdc"]
    log = work / "flow.log"
    start = time.monotonic()
    if make(work, log, *targets) != 0:
        raise FlowError(f"the flow stopped, see {log}")
    wall = time.monotonic() - start

    reports = {corner: run_report(work, corner, results) for corner in CORNERS}
    drc_report = Path(flow_variable(work, "REPORTS_DIR")) / "5_route_drc.rpt"
    if not drc_report.is_file():
        raise FlowError(f"the flow wrote no {drc_report}")
    figures = summary(reports, drc_report.read_text())

    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"flow_wall_s = {wall:.1f}")
    print(f"cpu_s = {children.ru_utime + children.ru_stime:.1f}")
    print(f"setup_slack_ns = {figures['setup_slack_ns']:.3f}")
    print(f"hold_slack_ns = {figures['hold_slack_ns']:.3f}")
    print(f"violations = {figures['violations']}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)

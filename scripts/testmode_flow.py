#!/usr/bin/env python3
# Test logic flow on sky130hd
import math
import os
import re
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

from spice_deck import SimulationError

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
CONFIG = FLOW / "config.mk"
SDC = FLOW / "aldwake_testmode.sdc"
TIMING_SCRIPT = FLOW / "timing.tcl"
CORNERS = ("slow", "fast")
NUM_CORES = "2"

FlowError = SimulationError

ROUTE_VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
NET_ANTENNA = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")
PIN_ANTENNA = re.compile(r"\[INFO ANT-0001\] Found (\d+) pin violations\.")


def read_single(text, pattern, what):
    """The one group of a line that must appear exactly once."""
    found = [match.group(1) for match in (pattern.search(line) for line in text.splitlines()) if match]
    if not found:
        raise FlowError(f"no {what} in the report")
    if len(found) > 1:
        raise FlowError(f"{what} reported {len(found)} times")
    return found[0]


def read_slack(text, kind):
    raw = read_single(text, re.compile(rf"^worst slack {kind} (\S+)$"), f"worst {kind} slack")
    try:
        value = float(raw)
    except ValueError:
        raise FlowError(f"worst {kind} slack is not a number: {raw!r}") from None
    if not math.isfinite(value):
        raise FlowError(f"worst {kind} slack is not finite: {raw!r}")
    return value


def read_corner_timing(text):
    """Corner, setup and hold slack in ns, and antenna violations from one timing session."""
    corner = read_single(text, re.compile(r"^timing corner (\S+)$"), "corner name")
    if corner not in CORNERS:
        raise FlowError(f"unknown corner {corner}")
    return {
        "corner": corner,
        "setup_ns": read_slack(text, "max"),
        "hold_ns": read_slack(text, "min"),
        "antenna": int(read_single(text, NET_ANTENNA, "antenna net count"))
        + int(read_single(text, PIN_ANTENNA, "antenna pin count")),
    }


def worst_timing(reports):
    """Worst setup and hold slack over the corners, each corner exactly once."""
    corners = [report["corner"] for report in reports]
    for corner in CORNERS:
        if corners.count(corner) != 1:
            raise FlowError(f"corner {corner} timed {corners.count(corner)} times")
    if len(corners) != len(CORNERS):
        raise FlowError(f"timed corners {corners} are not {list(CORNERS)}")
    return {
        "setup_ns": min(report["setup_ns"] for report in reports),
        "hold_ns": min(report["hold_ns"] for report in reports),
        "antenna": max(report["antenna"] for report in reports),
    }


def read_route_violations(log_text, drc_text):
    """Violations left by the detailed router: its last count, or the report's entries if more."""
    counts = [int(match.group(1)) for match in ROUTE_VIOLATIONS.finditer(log_text)]
    if not counts:
        raise FlowError("the route log has no violation count")
    entries = len(re.findall(r"(?m)^violation type: ", drc_text))
    return max(counts[-1], entries)


def read_layout_violations(text):
    """Items of a KLayout report database, which must hold its rules and its item list."""
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise FlowError(f"the DRC report is not readable: {error}") from None
    if root.tag != "report-database":
        raise FlowError(f"the DRC report is a {root.tag}, not a report database")
    categories = root.find("categories")
    items = root.find("items")
    if categories is None or not categories.findall("category"):
        raise FlowError("the DRC report lists no rules")
    if items is None:
        raise FlowError("the DRC report has no item list")
    return len(items.findall("item"))


def one_thread_deck(deck, copy):
    """Copy the kit's DRC deck with its four threads cut to one."""
    text = Path(deck).read_text()
    if text.count("threads(4)") != 1:
        raise FlowError(f"the DRC deck {deck} does not set four threads once")
    copy.write_text(text.replace("threads(4)", "threads(1)"))
    return copy


def flow_command(work_home, *targets):
    return ["make", "-f", str(Path(os.environ["FLOW_HOME"]) / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
            f"WORK_HOME={work_home}", f"NUM_CORES={NUM_CORES}", *targets]


def flow_variables(work_home, names):
    result = subprocess.run(flow_command(work_home, *(f"print-{name}" for name in names)),
                            capture_output=True, text=True, cwd=ROOT, check=False)
    if result.returncode != 0:
        raise FlowError(f"the flow could not print its variables: {result.stderr.strip()}")
    values = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(": ")
        if name in names:
            values[name] = value.strip()
    missing = [name for name in names if not values.get(name)]
    if missing:
        raise FlowError("the flow printed no " + ", ".join(missing))
    return values


def run_logged(command, log, environment=None):
    with open(log, "w") as handle:
        result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, cwd=ROOT,
                                env=environment, check=False)
    if result.returncode != 0:
        raise FlowError(f"{command[0]} exited {result.returncode}; see {log}")
    return log.read_text(errors="replace")


def require(path):
    if not path.is_file():
        raise FlowError(f"the flow wrote no {path}")
    return path


def main():
    if not os.environ.get("FLOW_HOME"):
        print("testmode_flow: FLOW_HOME is not set", file=sys.stderr)
        return 2
    workdir = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "testmode_flow")).resolve()
    work_home = workdir / "orfs"
    shutil.rmtree(work_home, ignore_errors=True)
    work_home.mkdir(parents=True)
    try:
        # Run the stock flow to the routed design
        print(f"testmode_flow: stock flow on {NUM_CORES} cores in {work_home}", flush=True)
        start = time.monotonic()
        run_logged(flow_command(work_home), workdir / "flow.log")
        print(f"testmode_flow: flow took {time.monotonic() - start:.0f} s", flush=True)

        names = ["RESULTS_DIR", "REPORTS_DIR", "LOG_DIR", "KLAYOUT_DRC_FILE"]
        names += [f"{corner.upper()}_LIB_FILES" for corner in CORNERS]
        variables = flow_variables(work_home, names)
        results = Path(variables["RESULTS_DIR"])
        reports = Path(variables["REPORTS_DIR"])
        logs = Path(variables["LOG_DIR"])
        odb = require(results / "6_final.odb")
        spef = require(results / "6_final.spef")
        require(results / "6_final.gds")

        # Time the routed design one corner at a time
        timings = []
        for corner in CORNERS:
            print(f"testmode_flow: timing at the {corner} corner", flush=True)
            environment = dict(os.environ, TIMING_CORNER=corner, TIMING_ODB=str(odb), TIMING_SPEF=str(spef),
                               TIMING_SDC=str(SDC), TIMING_LIBERTY=variables[f"{corner.upper()}_LIB_FILES"])
            text = run_logged(["openroad", "-no_init", "-exit", str(TIMING_SCRIPT)],
                              workdir / f"timing_{corner}.log", environment)
            timing = read_corner_timing(text)
            if timing["corner"] != corner:
                raise FlowError(f"the {corner} session reported corner {timing['corner']}")
            print(f"testmode_flow: {corner} setup slack {timing['setup_ns']:.3f} ns, "
                  f"hold slack {timing['hold_ns']:.3f} ns", flush=True)
            timings.append(timing)
        worst = worst_timing(timings)

        # Count what the router and the antenna check left
        route_log = require(logs / "5_2_route.log").read_text(errors="replace")
        drc_report = require(reports / "5_route_drc.rpt").read_text(errors="replace")
        routing = read_route_violations(route_log, drc_report)
        print(f"testmode_flow: {routing} routing and {worst['antenna']} antenna violations", flush=True)

        # Check the final layout with the kit's DRC deck on one thread
        print("testmode_flow: layout DRC", flush=True)
        deck = one_thread_deck(variables["KLAYOUT_DRC_FILE"], workdir / "drc_one_thread.lydrc")
        run_logged(flow_command(work_home, f"KLAYOUT_DRC_FILE={deck}", "drc"), workdir / "drc.log")
        layout = read_layout_violations(require(reports / "6_drc.lyrdb").read_text(errors="replace"))
        print(f"testmode_flow: {layout} layout DRC violations", flush=True)

        for timing in timings:
            print(f"setup_slack_{timing['corner']}_ns = {timing['setup_ns']:.4f}")
            print(f"hold_slack_{timing['corner']}_ns = {timing['hold_ns']:.4f}")
        print(f"setup_slack_ns = {worst['setup_ns']:.4f}")
        print(f"hold_slack_ns = {worst['hold_ns']:.4f}")
        print(f"violations = {routing + worst['antenna'] + layout}", flush=True)
    except (FlowError, OSError) as error:
        print(f"testmode_flow: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

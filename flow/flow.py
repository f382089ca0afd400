#!/usr/bin/env python3
#==============================================================================
# flow.py -- sequencer through the stock flow, routed timing
#==============================================================================

import json
import math
import os
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

FLOW_DIR = Path(__file__).resolve().parent
ROOT = FLOW_DIR.parent

sys.path.insert(0, str(ROOT))

from seclift import worst                                # noqa: E402
from seclift.gain import MeasurementError                # noqa: E402

CONFIG = FLOW_DIR / "config.mk"
TIMING_TCL = FLOW_DIR / "timing.tcl"
DESIGN = "seclift_seq"
PLATFORM = "sky130hd"
NUM_CORES = 2

# A slack this large means that no path was constrained
SLACK_LIMIT_NS = 1e6

# Inputs released in the clock domain, and the register pins that time them
RELEASE_PORTS = ("rst_n", "pd")
ASYNC_PINS = ("RESET_B", "SET_B")


#------------------------------------------------------------------------------
# Report parsing
#------------------------------------------------------------------------------

def make_variables(text, names):
    """Values of the flow's print-NAME targets, one 'NAME: value' a line."""
    values = {}
    for line in text.splitlines():
        match = re.match(r"^([A-Z_][A-Z0-9_]*): (.*)$", line)
        if match:
            values[match.group(1)] = match.group(2).split()
    for name in names:
        if not values.get(name):
            raise MeasurementError(f"the flow gives no value for {name}")
    return {name: values[name] for name in names}


def route_violations(report, log):
    """Detailed routing violations, counted in the report and checked
    against the router's last total in its log."""
    count = 0
    for line in report.splitlines():
        if not line.strip() or line[0].isspace():
            continue
        if not line.startswith("violation type:"):
            raise MeasurementError(f"unexpected line in the routing report: {line!r}")
        count += 1
    totals = re.findall(r"Number of violations = (\d+)\.", log)
    if not totals:
        raise MeasurementError("the routing log holds no violation total")
    if int(totals[-1]) != count:
        raise MeasurementError(
            f"the routing report lists {count} violations, its log {totals[-1]}")
    return count


def antenna_violations(log):
    """Nets that break the antenna rule at the router's last check."""
    counts = re.findall(r"Found (\d+) net violations\.", log)
    if not counts:
        raise MeasurementError("the routing log holds no antenna check")
    return int(counts[-1])


def drc_violations(lyrdb):
    """Items in a KLayout report database."""
    try:
        root = ElementTree.fromstring(lyrdb)
    except ElementTree.ParseError as error:
        raise MeasurementError(f"DRC report unreadable: {error}") from None
    items = root.find("items")
    if root.tag != "report-database" or items is None:
        raise MeasurementError("DRC report has no item list")
    return len(items.findall("item"))


def worst_slack(text, path_delay):
    """The 'worst slack max|min' figure of one timing session, in ns."""
    values = re.findall(rf"^worst slack {path_delay} (\S+)\s*$", text, re.MULTILINE)
    if len(values) != 1:
        raise MeasurementError(
            f"expected one worst {path_delay} slack, found {len(values)}")
    try:
        slack = float(values[0])
    except ValueError:
        raise MeasurementError(f"worst {path_delay} slack reads {values[0]!r}") from None
    if not math.isfinite(slack) or abs(slack) > SLACK_LIMIT_NS:
        raise MeasurementError(f"worst {path_delay} slack is {values[0]}, no path timed")
    return slack


def release_slacks(text):
    """Recovery (max) and removal (min) slack of each released input, from
    the 'release slack PORT max|min SLACK PIN' lines of one session. Each
    must end at an asynchronous set or reset pin."""
    slacks = {}
    pattern = r"^release slack (\S+) (max|min) (\S+) (\S+)\s*$"
    for port, delay, value, pin in re.findall(pattern, text, re.MULTILINE):
        if (port, delay) in slacks:
            raise MeasurementError(f"{port} has two {delay} release slacks")
        if pin.rsplit("/", 1)[-1] not in ASYNC_PINS:
            raise MeasurementError(f"{port} is timed at {pin}, not at a set or reset pin")
        try:
            slack = float(value)
        except ValueError:
            raise MeasurementError(f"{port} {delay} release slack reads {value!r}") from None
        if not math.isfinite(slack) or abs(slack) > SLACK_LIMIT_NS:
            raise MeasurementError(f"{port} {delay} release slack is {value}, no path timed")
        slacks[(port, delay)] = slack
    for port in RELEASE_PORTS:
        for delay in ("max", "min"):
            if (port, delay) not in slacks:
                raise MeasurementError(f"no {delay} release slack for {port}")
    return slacks


def worst_release(texts):
    """Worst recovery and removal slack of each released input over the
    corners, as {(port, 'max'|'min'): slack}."""
    worst_slacks = {}
    for text in texts.values():
        for key, slack in release_slacks(text).items():
            worst_slacks[key] = min(slack, worst_slacks.get(key, slack))
    return worst_slacks


def corner_slacks(texts):
    """Setup and hold slack of each corner's timing session, and the worst
    of each over the corners."""
    setup = {corner: worst_slack(text, "max") for corner, text in texts.items()}
    hold = {corner: worst_slack(text, "min") for corner, text in texts.items()}
    return setup, hold, worst.least(setup)[1], worst.least(hold)[1]


def flow_metric(metrics, key):
    value = metrics.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) \
            or not math.isfinite(value):
        raise MeasurementError(f"flow metric {key} is missing or not a number")
    return value


#------------------------------------------------------------------------------
# Tool runs
#------------------------------------------------------------------------------

def two_cpus():
    os.sched_setaffinity(0, sorted(os.sched_getaffinity(0))[:NUM_CORES])


def run(command, log, cwd, env, preexec_fn=None):
    with open(log, "w") as stream:
        result = subprocess.run(command, cwd=cwd, env=env, stdout=stream,
                                stderr=subprocess.STDOUT, preexec_fn=preexec_fn)
    if result.returncode != 0:
        tail = Path(log).read_text(errors="replace").splitlines()[-20:]
        print("\n".join(tail), file=sys.stderr)
        raise RuntimeError(f"{command[0]} exited with {result.returncode}, see {log}")


def read(path):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"missing report {path}")
    return path.read_text(errors="replace")


#------------------------------------------------------------------------------
# Bench
#------------------------------------------------------------------------------

def main():
    run_dir = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow")).resolve()
    work = run_dir / "orfs"
    flow_home = os.environ.get("FLOW_HOME", "/opt/orfs/flow")

    # Every run starts from an empty work folder, because the flow's make
    # rules do not see a change in config.mk or the SDC
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    # abc can hang on a long TMPDIR
    env = dict(os.environ, TMPDIR="/tmp", NUM_CORES=str(NUM_CORES),
               FLOW_HOME=flow_home)
    env.setdefault("PDK_ROOT", "/opt/pdk")
    make = ["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={CONFIG}",
            f"WORK_HOME={work}"]

    # Stock flow
    run(make + ["finish"], run_dir / "flow.log", work, env)

    # The kit's DRC deck asks KLayout for four threads, so the step is held
    # to two CPUs
    run(make + ["drc"], run_dir / "drc.log", work, env, preexec_fn=two_cpus)

    # Views of each corner, as the flow was given them
    run(make + ["-s", "print-CORNERS"], run_dir / "corners.log", work, env)
    corners = make_variables(read(run_dir / "corners.log"), ["CORNERS"])["CORNERS"]
    names = [f"{corner.upper()}_LIB_FILES" for corner in corners]
    run(make + ["-s"] + [f"print-{name}" for name in names],
        run_dir / "views.log", work, env)
    views = make_variables(read(run_dir / "views.log"), names)

    results = work / "results" / PLATFORM / DESIGN / "base"
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"

    # Violations
    route_log = read(logs / "5_2_route.log")
    route = route_violations(read(reports / "5_route_drc.rpt"), route_log)
    antenna = antenna_violations(route_log)
    drc = drc_violations(read(reports / "6_drc.lyrdb"))

    # Routed timing, one corner a session
    texts = {}
    for corner, name in zip(corners, names):
        log = run_dir / f"timing_{corner}.log"
        corner_env = dict(env,
                          TIMING_LIBS=" ".join(views[name]),
                          TIMING_ODB=str(results / "6_final.odb"),
                          TIMING_SDC=str(FLOW_DIR / f"{DESIGN}.sdc"),
                          TIMING_SPEF=str(results / "6_final.spef"))
        run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit",
             str(TIMING_TCL)], log, run_dir, corner_env)
        texts[corner] = read(log)
    setup, hold, worst_setup, worst_hold = corner_slacks(texts)
    release = worst_release(texts)

    # Flow's own figures
    try:
        metrics = json.loads(read(logs / "6_report.json"))
    except json.JSONDecodeError as error:
        raise MeasurementError(f"flow metrics unreadable: {error}") from None
    prefix = "finish__design__instance__"
    cells = flow_metric(metrics, prefix + "count__stdcell") \
        - flow_metric(metrics, prefix + "count__class:tap_cell")
    area = flow_metric(metrics, prefix + "area__stdcell") \
        - flow_metric(metrics, prefix + "area__class:tap_cell")

    print(f"violations = {route + antenna + drc}")
    print(f"setup_slack_ns = {worst_setup:.4f}")
    print(f"hold_slack_ns = {worst_hold:.4f}")
    print(f"route_violations = {route}")
    print(f"antenna_violations = {antenna}")
    print(f"drc_violations = {drc}")
    for corner in corners:
        print(f"setup_slack_{corner}_ns = {setup[corner]:.4f}")
        print(f"hold_slack_{corner}_ns = {hold[corner]:.4f}")
    for port in RELEASE_PORTS:
        print(f"{port}_recovery_slack_ns = {release[(port, 'max')]:.4f}")
        print(f"{port}_removal_slack_ns = {release[(port, 'min')]:.4f}")
    print(f"cells = {cells}")
    print(f"cell_area_um2 = {area:.2f}")
    print(f"flow_setup_slack_ns = {flow_metric(metrics, 'finish__timing__setup__ws'):.4f}")
    print(f"flow_hold_slack_ns = {flow_metric(metrics, 'finish__timing__hold__ws'):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, RuntimeError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)

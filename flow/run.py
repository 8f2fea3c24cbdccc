#!/usr/bin/env python3
# Control logic through the stock OpenROAD flow

import itertools
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
WORK = ROOT / "build" / "flow"
INSTALLED_FLOW_HOME = Path("/opt/orfs/flow")
PLATFORM = "sky130hd"
DESIGN = "bearclk_ctrl"
CORNERS = ("slow", "fast")
STAGES = ("synth", "floorplan", "place", "cts", "route")
THREADS = "1"

# Preload jemalloc where it is installed. The router spends about half its time in glibc's
# malloc, and jemalloc cut pin access by a third.
JEMALLOC = Path("/lib/x86_64-linux-gnu/libjemalloc.so.2")

# An unconstrained corner reports an infinite slack
NO_PATH_NS = 1e6


class FlowError(Exception):
    pass


def route_violations(route_log, drc_report):
    """Violations left by the last detailed-route iteration, and antenna nets"""
    counts = re.findall(r"Number of violations = (\d+)\.", route_log)
    if not counts:
        raise FlowError("no violation count in the detailed-route log")
    count = int(counts[-1])
    listed = len(re.findall(r"^\s*violation type:", drc_report, re.MULTILINE))
    if listed != count:
        raise FlowError(f"the detailed-route log gives {count} violations but its report lists {listed}")
    antennas = re.findall(r"\[(?:INFO|WARNING) ANT-0002\] Found (\d+) net violations\.", route_log)
    if not antennas:
        raise FlowError("no antenna check in the detailed-route log")
    return count + int(antennas[-1])


def corner_slacks(report):
    """Worst setup and hold slack in ns at each corner"""
    slacks = {}
    corner = None
    for line in report.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "corner" and len(words) == 2:
            corner = words[1]
            continue
        match = re.fullmatch(r"worst (setup|hold) slack (\S+)", line.strip())
        if not match or corner is None:
            raise FlowError(f"unreadable line in the corner report: {line!r}")
        try:
            value = float(match.group(2))
        except ValueError:
            raise FlowError(f"unreadable slack in the corner report: {line!r}") from None
        if not abs(value) < NO_PATH_NS:
            raise FlowError(f"no constrained path at the {corner} corner: {line!r}")
        key = (corner, match.group(1))
        slacks[key] = min(value, slacks.get(key, value))
    for corner, check in itertools.product(CORNERS, ("setup", "hold")):
        if (corner, check) not in slacks:
            raise FlowError(f"no {check} slack for the {corner} corner in the corner report")
    return slacks


def covered(flags, *options):
    named = [option for option in options if f"-{option}" in flags]
    return named or list(options)


def derate_pct(sdc):
    """Smallest derate in percent over early and late, cell and net, clock and data, rise and fall"""
    lines = [line for line in sdc.replace("\\\n", " ").splitlines() if line.startswith("set_timing_derate")]
    if not lines:
        raise FlowError("no set_timing_derate in the flow's SDC")
    applied = {}
    margins = []
    for line in lines:
        words = line.split()[1:]
        flags = {word for word in words if word.startswith("-")}
        values = [word for word in words if not word.startswith("-")]
        try:
            value = float(values[0])
        except (IndexError, ValueError):
            raise FlowError(f"unreadable derate: {line!r}") from None
        if "-cell_check" in flags:
            continue
        if ("-early" in flags) == ("-late" in flags):
            raise FlowError(f"derate without exactly one of -early and -late: {line!r}")
        margin = round(100 * (1 - value) if "-early" in flags else 100 * (value - 1), 6)

        # Apply a design-wide line to every case it names, replacing an earlier value as OpenSTA does
        if len(values) > 1:
            margins.append(margin)
            continue
        for case in itertools.product(covered(flags, "early", "late"), covered(flags, "cell_delay", "net_delay"),
                                      covered(flags, "clock", "data"), covered(flags, "rise", "fall")):
            applied[case] = margin
    cases = itertools.product(["early", "late"], ["cell_delay", "net_delay"], ["clock", "data"], ["rise", "fall"])
    return min([applied.get(case, 0.0) for case in cases] + margins)


def read(path, what):
    if not path.is_file():
        raise FlowError(f"missing {what}: {path}")
    return path.read_text(errors="replace")


def figures(work):
    """Flow figures from one work folder"""
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    results = work / "results" / PLATFORM / DESIGN / "base"
    violations = route_violations(read(logs / "5_2_route.log", "detailed-route log"),
                                  read(reports / "5_route_drc.rpt", "detailed-route DRC report"))
    slacks = corner_slacks(read(reports / "6_corners.rpt", "corner report"))
    derate = derate_pct(read(results / "6_1_fill.sdc", "final SDC"))
    return {
        "route_violations": violations,
        "setup_slack_slow_ns": slacks["slow", "setup"],
        "hold_slack_slow_ns": slacks["slow", "hold"],
        "setup_slack_fast_ns": slacks["fast", "setup"],
        "hold_slack_fast_ns": slacks["fast", "hold"],
        "derate_pct": derate,
    }


def flow_environment():
    flow_home = Path(os.environ.get("FLOW_HOME") or INSTALLED_FLOW_HOME)
    if not (flow_home / "Makefile").is_file():
        raise FlowError(f"no OpenROAD flow at {flow_home}: set FLOW_HOME")
    if not os.environ.get("PDK_ROOT"):
        raise FlowError("PDK_ROOT is not set")
    environment = dict(os.environ, FLOW_HOME=str(flow_home))
    for tool, variable in (("openroad", "OPENROAD_EXE"), ("yosys", "YOSYS_EXE")):
        path = shutil.which(tool)
        if path is None:
            raise FlowError(f"{tool} is not installed")
        environment[variable] = path
    if JEMALLOC.is_file():
        environment["LD_PRELOAD"] = str(JEMALLOC)
    return flow_home, environment


def run_flow(flow_home, environment, log):
    make = ["make", "-C", str(flow_home), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={WORK}",
            f"NUM_CORES={THREADS}"]
    report = WORK / "logs" / PLATFORM / DESIGN / "base" / "6_report.log"
    for stage, target in [(stage, stage) for stage in STAGES] + [("final report", str(report))]:
        print(f"flow: {stage}", flush=True)
        status = subprocess.run(make + [target], env=environment, stdout=log, stderr=subprocess.STDOUT)
        if status.returncode != 0:
            raise FlowError(f"the flow stopped in {stage} (exit {status.returncode}), see {log.name}")


def main():
    try:
        flow_home, environment = flow_environment()

        # Clear the last run so that no old report is read
        for folder in ("logs", "objects", "reports", "results"):
            shutil.rmtree(WORK / folder / PLATFORM / DESIGN, ignore_errors=True)
        WORK.mkdir(parents=True, exist_ok=True)

        print(f"flow: {flow_home}, {THREADS} thread, log in {WORK / 'flow.log'}", flush=True)
        with open(WORK / "flow.log", "w") as log:
            run_flow(flow_home, environment, log)
        results = figures(WORK)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

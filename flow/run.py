#!/usr/bin/env python3
# Control logic through the stock OpenROAD flow

import itertools
import os
import re
import resource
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

# Glitch check of the routed netlist in Icarus, with the slow corner's late delays and the
# fast corner's early ones
GLITCH_TB = ROOT / "tb" / "glitch_tb.sv"
KIT_VERILOG = Path("sky130A") / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
DELAY_SELECTION = {"slow": "max", "fast": "min"}
TRANSITIONS = 5

# The kit's timing model of lpflow_bleeder_1 names a VPWR that it never declares, and Icarus
# stops on it. The design has no such cell, so its include guard is set to skip the model.
KIT_SKIP = "SKY130_FD_SC_HD__LPFLOW_BLEEDER_1_TIMING_V"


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


def glitch_figures(log, transitions=TRANSITIONS):
    """Glitch count and lock delay from one gate-level run, which must have annotated and finished"""
    for line in log.splitlines():
        if line.startswith("SDF WARNING") and line.endswith(": TIMINGCHECK not supported."):
            continue
        if line.startswith(("ERROR", "SDF ERROR", "SDF WARNING", "VVP error")):
            raise FlowError(f"the gate-level run reported: {line!r}")
    values = {}
    for name in ("transitions", "glitches", "lock_delay_ns"):
        found = re.findall(rf"^{name} = (\S+)$", log, re.MULTILINE)
        if len(found) != 1:
            raise FlowError(f"expected one '{name}' line in the gate-level log, found {len(found)}")
        try:
            values[name] = float(found[0])
        except ValueError:
            raise FlowError(f"unreadable {name} in the gate-level log: {found[0]!r}") from None
    if values["transitions"] != transitions:
        raise FlowError(f"the gate-level run checked {values['transitions']:g} transitions, not {transitions}")
    if not 0 < values["lock_delay_ns"] < 10:
        raise FlowError(f"LOCK rose {values['lock_delay_ns']:g} ns after a REF edge, so the delays were not applied")
    if values["glitches"] < 0 or values["glitches"] != int(values["glitches"]):
        raise FlowError(f"unreadable glitch count {values['glitches']:g}")
    return int(values["glitches"]), values["lock_delay_ns"]


def glitch_check(work):
    """Glitches on the outputs into the core, summed over the gate-level runs at both corners"""
    results = work / "results" / PLATFORM / DESIGN / "base"
    netlist = results / "6_gate.v"
    if not netlist.is_file():
        raise FlowError(f"missing routed netlist: {netlist}")
    for corner in CORNERS:
        if not (results / f"6_gate_{corner}.sdf").is_file():
            raise FlowError(f"missing SDF for the {corner} corner: {results / f'6_gate_{corner}.sdf'}")
    models = Path(os.environ.get("PDK_ROOT", "")) / KIT_VERILOG
    for name in ("primitives.v", "sky130_fd_sc_hd.v"):
        if not (models / name).is_file():
            raise FlowError(f"missing kit Verilog model: {models / name}")
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise FlowError("Icarus Verilog is not installed")

    total = 0
    for corner in CORNERS:
        sdf = results / f"6_gate_{corner}.sdf"
        start = resource.getrusage(resource.RUSAGE_CHILDREN)
        vvp = work / f"glitch_{corner}.vvp"
        compile_log = work / f"glitch_{corner}_compile.log"
        command = ["iverilog", "-g2012", "-gspecify", "-ginterconnect", "-T", DELAY_SELECTION[corner],
                   f"-D{KIT_SKIP}", "-o", str(vvp), str(GLITCH_TB), str(netlist),
                   str(models / "primitives.v"), str(models / "sky130_fd_sc_hd.v")]
        with open(compile_log, "w") as log:
            status = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT)
        if status.returncode != 0:
            raise FlowError(f"iverilog failed on the routed netlist (exit {status.returncode}), see {compile_log}")
        print(f"glitch check: {corner} corner, {DELAY_SELECTION[corner]} delays", flush=True)
        run = subprocess.run(["vvp", "-n", str(vvp), f"+sdf={sdf}"], capture_output=True, text=True)
        (work / f"glitch_{corner}.log").write_text(run.stdout + run.stderr)
        if run.returncode != 0:
            raise FlowError(f"vvp exited with {run.returncode} at the {corner} corner")
        glitches, lock_delay = glitch_figures(run.stdout + run.stderr)
        end = resource.getrusage(resource.RUSAGE_CHILDREN)
        seconds = end.ru_utime + end.ru_stime - start.ru_utime - start.ru_stime
        print(f"glitch check: {corner} corner, {glitches} glitches, LOCK {lock_delay:.3f} ns after a REF edge, "
              f"{seconds:.0f} CPU-seconds", flush=True)
        total += glitches
    return total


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
        results["glitches"] = glitch_check(WORK)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

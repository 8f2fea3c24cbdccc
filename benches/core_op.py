#!/usr/bin/env python3
# Core operating point and solver check

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
REF_PERIOD = 20e-9
MODULUS = 20
BAND = 3
VI_START = 1.0
PUMP_CODES = {"ip": 8, "ii": 8}
TRIM_CODE = 64
RUN_TIME = 20e-9
MAX_STEP = 20e-12
RELEASE_AT = 1e-9
ENABLE_AT = 8e-9
REF_AT = 18e-9
IC_TOLERANCE = 1e-3
SOLVERS = ("sparse", "klu")
PORTS = ("vdda vssa vddd vssd ref_clk clk_out en pfd_en preset div_reset band3 band2 band1 band0 ip3 ip2 ip1 ip0 "
         "ii3 ii2 ii1 ii0 trim6 trim5 trim4 trim3 trim2 trim1 trim0 trial p4 p3 p2 p1 p0 sample sampleb phase_flag")
PROBES = ("v(xcore.vi)", "v(xcore.vp)", "v(xcore.fb)", "v(clk_out)", "v(xcore.clk_div)", "v(ref_clk)")

# Go straight to gmin stepping and turn the hidden transient operating point off.
# Plain Newton from the flat start fails on this core at every corner, and with KLU its
# excursions overflow a kit resistor expression. A failed operating point then stops the run.
NO_FALLBACK = "optran 0 1 1 0 1u 0"
FAILURE = re.compile(r"(?im)^.*(\berror\b|simulation interrupted|timestep too small|aborted|transient op started|"
                     r"gmin stepping failed|source stepping failed).*$")


def log(message):
    print(f"core_op: {message}", flush=True)


def bits(name, value, width):
    return {f"{name}{bit}": (value >> bit) & 1 for bit in range(width)}


def top_subcircuit():
    text = (ROOT / "circuits" / "bearclk.sp").read_text()
    return "\n".join(line for line in text.splitlines() if not line.lower().startswith(".include"))


def deck(environment, solver, shunt, run_time=RUN_TIME, tag=None, preset=0):
    tag = tag or solver
    options = ["num_threads=1", "method=trap"]
    if solver == "klu":
        options.append("klu")
    if shunt:
        options.append(f"rshunt={shunt:g}")
    levels = {
        "en": 1, "preset": preset, "trial": 0,
        **bits("band", BAND, 4), **bits("ip", PUMP_CODES["ip"], 4), **bits("ii", PUMP_CODES["ii"], 4),
        **bits("trim", TRIM_CODE, 7), **bits("p", MODULUS, 5),
    }
    lines = [
        "* bearclk core operating point",
        f".include {environment['SIGNOFF_HEADER']}",
        f".include {environment['SIGNOFF_NETLIST']}",
        ".include " + str(Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"),
        ".option " + " ".join(options),
        top_subcircuit(),
        "vvdda vdda 0 {vdd}",
        "vvddd vddd 0 {vdd}",
        "vvssa vssa 0 0",
        "vvssd vssd 0 0",
        "vvclk vclk 0 {vdd}",
    ]
    for name, level in levels.items():
        lines.append(f"vctl_{name} ctl_{name} 0 {{{level}*vdd}}")
        lines.append(f"rctl_{name} ctl_{name} {name} 1k")
    lines += [
        "* divider reset, released after the operating point",
        f"vdiv_reset ctl_div_reset 0 pwl(0 {{vdd}} {RELEASE_AT:.4e} {{vdd}} {RELEASE_AT + 100e-12:.4e} 0)",
        "rdiv_reset ctl_div_reset div_reset 1k",
        "* reference through a kit clock buffer",
        f"vref ref_src 0 pulse(0 {{vdd}} {REF_AT:.4e} 100p 100p {REF_PERIOD / 2 - 100e-12:.4e} {REF_PERIOD:.4e})",
        "xrefbuf ref_src vssd vssd vclk vclk ref_clk sky130_fd_sc_hd__clkbuf_4",
        f"vpfd_en pfd_en_src 0 pwl(0 0 {ENABLE_AT:.4e} 0 {ENABLE_AT + 100e-12:.4e} {{vdd}})",
        "rpfd_en pfd_en_src pfd_en 1k",
        f"xcore {PORTS} bearclk",
        "cload clk_out vssd 50f",
        "cload_sample sample vssd 5f",
        "cload_sampleb sampleb vssd 5f",
        "cload_phase_flag phase_flag vssd 5f",
        f".ic v(xcore.vi)={VI_START:.4f}",
        ".save " + " ".join(PROBES),
        ".control",
        NO_FALLBACK,
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran 10p {run_time:.4e} 0 {MAX_STEP:.4e}",
        "rusage all",
        f"wrdata core_{tag}.txt " + " ".join(PROBES),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def statistic(text, name):
    """One figure of ngspice's rusage listing."""
    found = re.search(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
    if not found:
        raise RuntimeError(f"no '{name}' in the ngspice statistics")
    try:
        return float(found.group(1))
    except ValueError:
        raise RuntimeError(f"'{name}' is not a number: {found.group(1)}") from None


def start(folder, environment, solver, shunt):
    path = folder / f"core_{solver}.sp"
    path.write_text(deck(environment, solver, shunt))
    with open(folder / f"core_{solver}.log", "w") as output:
        return subprocess.Popen(["ngspice", "-b", path.name], cwd=folder, stdout=output, stderr=subprocess.STDOUT)


def failure_line(text):
    """The first log line that shows an error or a hidden transient operating point."""
    found = FAILURE.search(text)
    return found.group(0).strip() if found else None


def result(folder, solver, process):
    code = process.wait()
    text = (folder / f"core_{solver}.log").read_text()
    failure = failure_line(text)
    if code != 0 or failure:
        reason = failure or f"exit {code}"
        raise RuntimeError(f"{solver} run failed: {reason}; see {folder / f'core_{solver}.log'}")
    total = statistic(text, "Total analysis time (seconds)")
    transient = statistic(text, "Transient analysis time")
    iterations = statistic(text, "Total iterations") - statistic(text, "Transient iterations")
    wave = measure.read_table(folder / f"core_{solver}.txt")
    return {"op_s": total - transient, "op_iterations": iterations, "tran_s": transient, "wave": wave}


def edges(wave, level):
    time = wave["time"]
    return {name: measure.crossings(time, wave[name], level) for name in ("v(clk_out)", "v(xcore.fb)")}


def edge_shift(first, second):
    """Largest time difference between matching edges of two runs, over every signal."""
    shift = 0.0
    for name in first:
        if name not in second or len(first[name]) != len(second[name]):
            count = len(second.get(name, []))
            raise RuntimeError(f"{name}: {len(first[name])} edges in one run, {count} in the other")
        if len(first[name]):
            shift = max(shift, float(np.max(np.abs(np.asarray(first[name]) - np.asarray(second[name])))))
    return shift


def main():
    environment = os.environ
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER"):
        if key not in environment:
            raise SystemExit(f"core_op: {key} is not set; run this bench through signoff")
    folder = Path(environment["SIGNOFF_DIR"])
    level = float(environment["SIGNOFF_VDD"]) / 2
    shunt = float(environment.get("CORE_OP_RSHUNT", "0"))

    # Run both solvers side by side
    log(f"{environment['SIGNOFF_CORNER']}: operating point and {RUN_TIME * 1e9:.0f} ns with div_reset high at the start"
        + (f", rshunt {shunt:g}" if shunt else ", no shunt"))
    running = {solver: start(folder, environment, solver, shunt) for solver in SOLVERS}
    for process in running.values():
        process.wait()
    results = {solver: result(folder, solver, process) for solver, process in running.items()}
    for solver, found in results.items():
        wave = found["wave"]
        # A hidden transient operating point drops the .ic on vi, so check that it held.
        if abs(wave["v(xcore.vi)"][0] - VI_START) > IC_TOLERANCE:
            raise RuntimeError(f"{solver}: vi is {wave['v(xcore.vi)'][0]:.4f} V at the operating point, not {VI_START} V")
        log(f"{solver}: operating point {found['op_s']:.2f} s in {found['op_iterations']:.0f} iterations, "
            f"transient {found['tran_s']:.1f} s, vi {wave['v(xcore.vi)'][0]:.4f} V, "
            f"fb {wave['v(xcore.fb)'][0]:.3f} V, clk_div {wave['v(xcore.clk_div)'][0]:.3f} V")

    # Compare the edges and the loop filter of the two solvers
    sparse, klu = (edges(results[solver]["wave"], level) for solver in SOLVERS)
    shift = edge_shift(sparse, klu)
    if len(sparse["v(clk_out)"]) < 5:
        raise RuntimeError(f"the oscillator gave only {len(sparse['v(clk_out)'])} clk_out edges")
    drift = max(abs(results["sparse"]["wave"][name][-1] - results["klu"]["wave"][name][-1])
                for name in ("v(xcore.vi)", "v(xcore.vp)"))
    log(f"{len(sparse['v(clk_out)'])} clk_out edges from {sparse['v(clk_out)'][0] * 1e9:.2f} ns, "
        f"{len(sparse['v(xcore.fb)'])} fb edges")

    print(f"vi_op_v = {results['sparse']['wave']['v(xcore.vi)'][0]:.4f}")
    print(f"op_cpu_s = {results['sparse']['op_s']:.2f}")
    print(f"op_klu_cpu_s = {results['klu']['op_s']:.2f}")
    print(f"tran_cpu_s = {results['sparse']['tran_s']:.1f}")
    print(f"tran_klu_cpu_s = {results['klu']['tran_s']:.1f}")
    print(f"klu_speedup = {results['sparse']['tran_s'] / results['klu']['tran_s']:.3f}")
    print(f"klu_edge_shift_ps = {shift * 1e12:.3f}")
    print(f"klu_filter_shift_mv = {drift * 1e3:.3f}")
    print(f"ring_start_ns = {sparse['v(clk_out)'][0] * 1e9:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, measure.MeasurementError) as error:
        print(f"core_op: {error}", file=sys.stderr)
        sys.exit(1)

#!/usr/bin/env python3
# Jitter estimate at one corner

import concurrent.futures
import os
import re
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
import fit  # noqa: E402
import jitter  # noqa: E402
import loop_gain  # noqa: E402
import measure  # noqa: E402

TARGET_HZ = 1.0e9
MODULUS = 20
REF_HZ = 50e6
RING_NODES = ("s1p", "s1n", "s2p", "s2n", "outp", "outn")
PROBED_NODES = ("s1p", "s1n", "s2p", "s2n", "tail1")
STAGE_NODES = ("s1p", "s1n", "tail1", "added1", "extra1")
OTHER_STAGES = re.compile(r"(s[23][pn]|out[pn]|tail[23]|added[23]|extra[23]|b[pn][23]\d)")

# band search and lock point
SEARCH_STARTUP = 3e-9
SEARCH_WINDOW = 2.5e-9
SEARCH_STEP = 20e-12
VI_PROBE = 0.1
VI_STEP = 0.02
VP_PROBE = 0.05
VI_LOW, VI_HIGH = 0.75, 1.25
FREQUENCY_TOLERANCE = 0.03

# kicks
KICKS = 24
KICK_CHARGE = 2e-15
KICK_WIDTH = 20e-12
KICK_GAP = 2
FIRST_KICK = 8.5e-9
FIT_START = 5e-9
QUIET_TAIL = 4
TAIL_STEP = 20e-6
TAIL_SETTLE = 2
TAIL_WINDOW = 5
SETTLE_PERIODS = 1.0
ISF_STEPS_PER_PERIOD = 100

# device noise
PHASES = 12
NOISE_POINTS_PER_DECADE = 10
NOISE_START = 1e4
NOISE_STOP = 3e7

# kit resistor body
# The body of the kit's xhigh_po resistor is an expression of its own voltage, which ngspice
# gives no noise. A 10 GOhm probe across each one carries the same transfer, and its noise is
# scaled up to the body's 4kT/R.
PROBE_OHM = 1e10
XHIGH_PO_TC1 = -1.47e-3
XHIGH_PO_TC2 = 2.7e-6

SOURCES = ("vco", "tail_bias", "vpref", "resistor", "pumps", "replica", "dac", "bias_vi")
PLOT_TABLE = "phase_noise.txt"


def log(message):
    print(f"noise: {message}", flush=True)


class BenchError(RuntimeError):
    pass


# netlist pieces

def subcircuit(netlist_text, name):
    """The ports and body of one subcircuit of a netlist."""
    found = re.search(rf"(?ims)^\.subckt\s+{name}\s+([^\n]*)\n(.*?)^\.ends\b[^\n]*", netlist_text)
    if not found:
        raise BenchError(f"the sign-off netlist holds no .subckt {name}")
    return found.group(1).split(), found.group(2)


def probe_subcircuit(netlist_text):
    """The VCO with its inner ring nodes brought out as ports, so the bench can kick and hold them."""
    ports, body = subcircuit(netlist_text, "vco")
    extra = [node for node in PROBED_NODES if node not in ports]
    missing = [node for node in extra if not re.search(rf"(?m)\s{node}(\s|$)", body)]
    if missing:
        raise BenchError("the VCO netlist has no node " + ", ".join(missing))
    return f".subckt vco_probe {' '.join(ports + extra)}\n{body}.ends vco_probe\n"


def joined_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def instance(line):
    """(name, nodes, model, parameters) of a kit device line, or None."""
    fields = line.split()
    if not fields or not fields[0].lower().startswith("x"):
        return None
    plain = [field for field in fields[1:] if "=" not in field]
    models = [index for index, field in enumerate(plain) if field.startswith("sky130_fd_pr__")]
    if not models:
        return None
    parameters = {}
    for field in fields[1:]:
        if "=" in field:
            key, _, value = field.partition("=")
            parameters[key.lower()] = value
    return fields[0].lower(), [node.lower() for node in plain[:models[0]]], plain[models[0]], parameters


def devices(body):
    """Instance name -> (model, nodes) for the transistors and resistors of a subcircuit body."""
    found = {}
    for line in joined_lines(body):
        parsed = instance(line)
        if parsed:
            name, nodes, model, _ = parsed
            found[name] = (model, nodes)
    return found


def with_resistor_probes(netlist_text):
    """The netlist with a noise probe across every kit xhigh_po resistor, and the probes' bodies.

    Returns the text and a map from probe path inside its subcircuit (subcircuit, probe name) to
    the resistor's (length, width)."""
    lines, probes, current = [], {}, None
    for line in joined_lines(netlist_text):
        lines.append(line)
        opened = re.match(r"(?i)^\.subckt\s+(\S+)", line)
        if opened:
            current = opened.group(1).lower()
        parsed = instance(line)
        if not parsed or "res_xhigh_po" not in parsed[2]:
            continue
        name, nodes, model, parameters = parsed
        width = re.search(r"res_xhigh_po_(\d+)p(\d+)", model)
        if not width or "l" not in parameters:
            raise BenchError(f"cannot size the kit resistor {name}: {line.strip()}")
        lines.append(f"rnz_{name} {nodes[0]} {nodes[1]} {PROBE_OHM:g}")
        probes[(current, f"rnz_{name}")] = (float(parameters["l"]), float(f"{width.group(1)}.{width.group(2)}"))
    return "\n".join(lines) + "\n", probes


def body_ohm(length, width, sheet, polycd, temperature):
    """Body resistance of a kit xhigh_po resistor at small signal, from the kit's own equation."""
    effective_length = length - 0.0592
    effective_width = width - 0.056 + 2 * polycd - 0.0672 * max(0.69 - width, 0)
    delta = temperature - 25
    return sheet * effective_length / effective_width * (1 + XHIGH_PO_TC1 * delta + XHIGH_PO_TC2 * delta ** 2)


def classify(model, nodes):
    """(role, opposite) of a VCO device for the stage-1 noise.

    The role is local (a device on the stage's nodes), tail (a device of the stage's tail
    current), shared (a device that sets every stage's tail) or skip."""
    if "fet" in model:
        channel = {nodes[0], nodes[2]}
    elif "res" in model:
        channel = {nodes[0], nodes[1]}
    else:
        return "skip", False
    plates = {node for node in channel if re.fullmatch(r"b[pn]1\d", node)}
    if channel & {"s1p", "s1n"} or plates:
        pair = bool(channel & {"s1p", "s1n"}) and "tail1" in channel
        return "local", pair or len(plates) == 2
    if channel & set(STAGE_NODES):
        return "tail", False
    if any(OTHER_STAGES.fullmatch(node) for node in channel):
        return "skip", False
    return "shared", False


# ngspice raw files

def read_raw(path):
    """Vectors of an ASCII raw file written by ngspice."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no such raw file")
    text = path.read_text()
    variables = re.search(r"(?m)^No\. Variables:\s*(\d+)", text)
    points = re.search(r"(?m)^No\. Points:\s*(\d+)", text)
    if not variables or not points or "\nValues:\n" not in text or "\nVariables:\n" not in text:
        raise BenchError(f"{path}: not an ASCII raw file")
    count, length = int(variables.group(1)), int(points.group(1))
    head, values = text.split("\nValues:\n", 1)
    names = [line.split()[1] for line in head.split("\nVariables:\n", 1)[1].splitlines() if line.strip()]
    numbers = values.split()
    if len(names) != count or len(numbers) != length * (count + 1):
        raise BenchError(f"{path}: {len(numbers)} values for {count} vectors of {length} points")
    try:
        table = np.array(numbers, dtype=float).reshape(length, count + 1)[:, 1:]
    except ValueError:
        raise BenchError(f"{path}: a value is not a number") from None
    return {name: table[:, index] for index, name in enumerate(names)}


MOS_NOISE = re.compile(r"^onoise\.m\.(.+?)\.msky130_fd_pr__[0-9a-z_]+?(?:\.([0-9a-z_]+))?$")
KIT_RESISTOR_NOISE = re.compile(r"^onoise_r\.(.+?)\.x0\.rend\d(?:_([a-z0-9]+))?$")
PROBE_NOISE = re.compile(r"^onoise_r\.(.+?)\.rnz_(x\w+?)(?:_(thermal|1overf))?$")


def contributions(raw, probe_scale):
    """Device path -> (thermal, flicker) output PSD from the noise vectors of one run.

    probe_scale(path) gives the body-to-probe conductance ratio of a kit resistor's probe."""
    frequency = raw.get("frequency")
    if frequency is None:
        raise BenchError("a noise run holds no frequency vector")
    totals = {}
    for name, values in raw.items():
        for pattern, kind in ((MOS_NOISE, "mos"), (KIT_RESISTOR_NOISE, "head"), (PROBE_NOISE, "probe")):
            match = pattern.match(name)
            if match:
                break
        else:
            continue
        if np.any(values < 0) or not np.all(np.isfinite(values)):
            raise BenchError(f"noise of {name} is negative or not finite")
        path = match.group(1) if kind != "probe" else f"{match.group(1)}.{match.group(2)}"
        component = match.group(2) if kind != "probe" else match.group(3)
        entry = totals.setdefault(path, {"all": 0.0, "flicker": 0.0})
        scale = probe_scale(path) if kind == "probe" else 1.0
        if component is None:
            entry["all"] = entry["all"] + scale * values
        elif component.endswith("1overf"):
            entry["flicker"] = entry["flicker"] + scale * values
    if not totals:
        raise BenchError("a noise run gave no device contributions")
    result = {}
    for path, entry in totals.items():
        total = np.broadcast_to(entry["all"], frequency.shape)
        flicker = np.broadcast_to(entry["flicker"], frequency.shape)
        result[path] = (np.maximum(total - flicker, 0.0), np.array(flicker))
    return frequency, result


def noise_command(output):
    # The trailing 1 asks for every device's contribution at every point.
    return f"noise v({output}) vnin dec {NOISE_POINTS_PER_DECADE} {NOISE_START:g} {NOISE_STOP:g} 1"


class Bench:
    def __init__(self, environment, folder):
        self.environment = environment
        self.folder = Path(folder)
        self.vdd = float(environment["SIGNOFF_VDD"])
        self.temperature = float(environment["SIGNOFF_TEMP"])
        text = Path(environment["SIGNOFF_NETLIST"]).read_text()
        probed, self.probes = with_resistor_probes(text)
        (self.folder / "cells_noise.sp").write_text(probed)
        (self.folder / "vco_probe.sp").write_text(probe_subcircuit(probed))
        self.vco_devices = devices(subcircuit(probed, "vco")[1])
        self.sheet = None
        self.polycd = None

    def noise_header(self):
        """The sign-off header and netlist with the resistor probes, and the kit's sheet parameters."""
        return "\n".join([
            f".include {self.environment['SIGNOFF_HEADER']}",
            ".include cells_noise.sp",
            ".option rshunt=1e12",
            "rsheet psheet 0 {sw_sky130_fd_pr__res_xhigh_po_rs}",
            "rpolycd ppolycd 0 {1+sw_polycd}",
            "vnin nin 0 dc 0 ac 1",
            "rnin nin 0 1k",
        ])

    def read_sheet(self, output):
        self.sheet = fit.printed(output, "sheet_ohm")
        self.polycd = fit.printed(output, "polycd_plus_one") - 1

    def probe_scale(self, path):
        """Body-to-probe conductance ratio for the probe at path (instance path.xresistor)."""
        parts = path.split(".")
        subckt_of = {"xvco": "vco_probe", "xbias": "bias", "xpp": "proportional_pump", "xip": "integral_pump",
                     "xrep": "leak_replica", "xdac": "trim_dac", "xbuf": "output_buffer"}
        if len(parts) != 2 or parts[0] not in subckt_of:
            raise BenchError(f"resistor probe {path} is not inside a known block")
        owner = "vco" if parts[0] == "xvco" else subckt_of[parts[0]]
        key = (owner, f"rnz_{parts[1]}")
        if key not in self.probes:
            raise BenchError(f"no resistor behind probe {path}")
        length, width = self.probes[key]
        return PROBE_OHM / body_ohm(length, width, self.sheet, self.polycd, self.temperature)


SHEET_LINES = ["let sheet = @rsheet[resistance]", "echo \"sheet_ohm = $&sheet\"",
               "let cd = @rpolycd[resistance]", "echo \"polycd_plus_one = $&cd\""]


# oscillator runs

def ring_lines(band, vp_line, vi_line, subcircuit_name="vco"):
    ports = "vp vi band3 band2 band1 band0 ib_vco outp outn vdda vssa"
    if subcircuit_name == "vco_probe":
        ports += " " + " ".join(PROBED_NODES)
    return [
        fit.static_bits({"en": 1, **fit.bits("band", band, 4)}),
        "xbias en ib_pp ib_ip ib_rep ib_vco ib_buf v_pref v_preset vdda vssa bias",
        "rpp ib_pp vdda 60k",
        "rip ib_ip vdda 60k",
        "rrep ib_rep vdda 60k",
        vi_line,
        vp_line,
        f"xvco {ports} {subcircuit_name}",
        "xbuf outp outn ib_buf clk_out clk_div vdda vssa vddd vssd output_buffer",
        "cload clk_out vssd 50f",
        f"cdiv clk_div vssd {fit.DIVIDER_CLOCK_LOAD:.3g}",
    ]


START_KICK = ["ikickp 0 outp pwl(0.1n 0 0.15n 50u 0.3n 50u 0.35n 0)",
              "ikickn outn 0 pwl(0.1n 0 0.15n 50u 0.3n 50u 0.35n 0)"]


def search_deck(runner, band):
    scale = fit.band_scale(band)
    stop = scale * (SEARCH_STARTUP + SEARCH_WINDOW)
    body = [
        f"* noise search band {band}",
        runner.header(),
        fit.supplies(),
        *ring_lines(band, "evp vp v_pref v_pref v_pref 0", "bvi vi 0 v = v(v_preset)"),
        *START_KICK,
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option method=trap",
        f"tran 10p {stop:.4e} 0 {SEARCH_STEP * scale:.4e}",
        f"wrdata fit_search_{band}.txt v(outp)-v(outn)",
        "let level = v(v_preset)[length(v_preset)-1]",
        "echo \"v_preset_end = $&level\"",
        ".endc",
        ".end",
    ]
    return "\n".join(body), (stop - scale * SEARCH_WINDOW, stop)


def band_frequency(runner, band):
    deck, (start, stop) = search_deck(runner, band)
    output = runner.run(f"search_{band}", deck)
    wave = measure.read_table(runner.folder / f"fit_search_{band}.txt")
    column = [key for key in wave if key != "time"]
    return fit.segment_frequency(wave["time"], wave[column[0]], start, stop), fit.printed(output, "v_preset_end")


def band_search(runner, target):
    """The band the logic's search keeps (binary search at v_preset, then the nearer neighbour)."""
    measured = {}

    def frequency(band):
        if band not in measured:
            measured[band] = band_frequency(runner, band)
            log(f"band {band:2d} at v_preset: {measured[band][0] / 1e9:.4f} GHz")
        return measured[band][0]

    band = 0
    for bit in (3, 2, 1, 0):
        trial = band | (1 << bit)
        if frequency(trial) > target:
            band = trial
    neighbour = band + 1 if frequency(band) > target else band - 1
    if 0 <= neighbour <= 15 and abs(frequency(neighbour) - target) < abs(frequency(band) - target):
        band = neighbour
    return band, measured[band][0], measured[band][1]


def lock_point(runner, band, preset_frequency, v_preset, target):
    """vi for the target in the kept band, with Ki and Kp measured around it.

    A probe 100 mV from v_preset towards the target gives a first vi, and the model fit's
    three segments around that vi (20 mV either side, then vp raised) give the gains."""
    step = VI_PROBE if target > preset_frequency else -VI_PROBE
    probe = v_preset + step
    (frequencies, _, _), = fit.run_tuning(runner, [(band, fit.band_scale(band), [(probe, 0.0)])], "probe")
    slope = (frequencies[0] - preset_frequency) / step
    if not slope > 0:
        raise BenchError(f"band {band} does not speed up with vi ({slope:g} Hz/V)")
    estimate = min(max(probe + (target - frequencies[0]) / slope, VI_LOW + VI_STEP), VI_HIGH - VI_STEP)
    runs = [(band, fit.band_scale(band), [(estimate - VI_STEP, 0.0), (estimate + VI_STEP, 0.0),
                                          (estimate + VI_STEP, VP_PROBE)])]
    (frequencies, _, _), = fit.run_tuning(runner, runs, "lock")
    ki, kp, vi = fit.ki_kp(frequencies, estimate - VI_STEP, VI_STEP, VP_PROBE, target)
    if not VI_LOW <= vi <= VI_HIGH:
        raise BenchError(f"band {band} needs vi = {vi:.3f} V for {target / 1e9:g} GHz, outside its window")
    return vi, ki, kp


# kicked ring

def kick_schedule(period):
    """(node, time) of every kick, the two nodes of stage 1 in turn, each 1/KICKS of a period later."""
    return [("s1p" if index % 2 == 0 else "s1n", FIRST_KICK + index * (KICK_GAP + 1 / KICKS) * period)
            for index in range(KICKS)]


def kick_sources(schedule):
    peak = 2 * KICK_CHARGE / KICK_WIDTH
    lines = []
    for node in ("s1p", "s1n"):
        points = ["0 0"]
        for kicked, start in schedule:
            if kicked == node:
                points.append(f"{start:.6e} 0 {start + KICK_WIDTH / 2:.6e} {peak:.6e} {start + KICK_WIDTH:.6e} 0")
        lines.append(f"ikick_{node} 0 {node} pwl({' '.join(points)})")
    return lines


def kick_deck(bench, band, vi, period):
    schedule = kick_schedule(period)
    step_at = schedule[-1][1] + (KICK_GAP + QUIET_TAIL) * period
    stop = step_at + (TAIL_SETTLE + TAIL_WINDOW) * period
    step = period / ISF_STEPS_PER_PERIOD
    body = [
        "* noise kicks",
        bench.noise_header(),
        ".include vco_probe.sp",
        fit.supplies(),
        *ring_lines(band, "evp vp v_pref v_pref v_pref 0", f"vvi vi 0 {vi:.6f}", "vco_probe"),
        "* charge kicks on the two nodes of the first stage, a test stimulus and no part of the IP",
        *kick_sources(schedule),
        "* steady current step into the first stage's tail, also a test stimulus",
        f"itail 0 tail1 pwl(0 0 {step_at:.6e} 0 {step_at + 50e-12:.6e} {TAIL_STEP:g})",
        *START_KICK,
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option method=trap",
        f"tran {step:.4e} {stop:.6e} 0 {step:.4e}",
        "wrdata fit_kicks.txt v(outp)-v(outn) " + " ".join(f"v({node})" for node in RING_NODES),
        "let level = v(v_pref)[length(v_pref)-1]",
        "echo \"v_pref_end = $&level\"",
        *SHEET_LINES,
        ".endc",
        ".end",
    ]
    return "\n".join(body), schedule, step_at


def fitted_period(rises):
    if len(rises) < 3:
        raise BenchError("fewer than three periods to time")
    return float(np.polyfit(np.arange(len(rises)), rises, 1)[0])


def tail_sensitivity(wave, schedule, step_at, period):
    """Rate error per ampere added to the first stage's tail, from the periods around the step."""
    rises = measure.crossings(wave["time"], wave["v(outp)-v(outn)"], 0.0, rising=True)
    before = rises[(rises > schedule[-1][1] + (1 + SETTLE_PERIODS) * period) & (rises < step_at)]
    after = rises[rises > step_at + TAIL_SETTLE * period]
    period_before, period_after = fitted_period(before), fitted_period(after)
    return (period_after - period_before) / period_before / TAIL_STEP


def sensitivities(wave, schedule, step_at, period):
    """ISF of s1p and s1n (s/C) at PHASES phases, the measured period, the states there and the fit's residual."""
    difference = wave["v(outp)-v(outn)"]
    rises = measure.crossings(wave["time"], difference, 0.0, rising=True)
    falls = measure.crossings(wave["time"], difference, 0.0, rising=False)
    first_kick = schedule[0][1]
    quiet = rises[(rises > FIT_START) & (rises < first_kick)]
    if len(quiet) < 3:
        raise BenchError("fewer than three periods before the first kick")
    measured_period = float(np.mean(np.diff(quiet[-3:])))
    edges = np.concatenate([rises, falls])
    edges = edges[edges < step_at]
    order = np.argsort(edges)
    kick_times = np.array([moment + KICK_WIDTH / 2 for _, moment in schedule])
    phases, shifts, residual = jitter.kick_shifts(edges[order], np.isin(edges[order], rises), kick_times,
                                                  measured_period, SETTLE_PERIODS, FIT_START)
    nodes = np.array([node for node, _ in schedule])
    wanted = np.arange(PHASES) / PHASES
    curves = {node: jitter.periodic_interpolation(phases[nodes == node], shifts[nodes == node] / KICK_CHARGE, wanted)
              for node in ("s1p", "s1n")}

    # sample the ring states over the last whole period before the first kick
    start = quiet[quiet + measured_period < first_kick - 0.1 * measured_period][-1]
    moments = start + wanted * measured_period
    states = [{node: float(np.interp(moment, wave["time"], wave[f"v({node})"])) for node in RING_NODES}
              for moment in moments]
    return curves, measured_period, states, residual, (phases, shifts, nodes)


def frozen_deck(bench, band, vi, vp, states):
    """The ring held at each sampled state, with a .noise run into each node of stage 1."""
    body = [
        "* noise frozen ring",
        bench.noise_header(),
        ".include vco_probe.sp",
        fit.supplies(),
        *ring_lines(band, f"vvp vp 0 {vp:.6f}", f"vvi vi 0 {vi:.6f}", "vco_probe"),
        "* ring nodes held at a sampled state, with their currents sensed",
        *[f"vh_{node} {node} 0 dc {states[0][node]:.6f}" for node in RING_NODES],
        "hs1p os1p 0 vh_s1p 1",
        "hs1n os1n 0 vh_s1n 1",
        ".control",
        "set num_threads=1",
        "set sqrnoise",
        "set filetype=ascii",
    ]
    for index, state in enumerate(states):
        body += [f"alter vh_{node} dc = {state[node]:.6f}" for node in RING_NODES]
        for node in ("s1p", "s1n"):
            body += [noise_command(f"o{node}"), "setplot noise1", f"write fit_frozen_{index}_{node}.raw",
                     "destroy all"]
    return "\n".join(body + [".endc", ".end"])


def ring_rate_psd(bench, curves, tail):
    """PSD of the ring's rate error (1/Hz) by source, from the frozen runs, the ISF and the tail step.

    Slow noise in the tail current counts through the steady tail sensitivity, because the
    ISF's mean weighted by the pair's steering is a small difference of large terms."""
    frequency, per_phase = None, []
    for index in range(PHASES):
        pair = {}
        for node in ("s1p", "s1n"):
            frequency, pair[node] = contributions(read_raw(bench.folder / f"fit_frozen_{index}_{node}.raw"),
                                                  bench.probe_scale)
        per_phase.append(pair)
    paths = sorted(set().union(*[set(pair["s1p"]) | set(pair["s1n"]) for pair in per_phase]))
    zero = (np.zeros_like(frequency), np.zeros_like(frequency))
    sources = {"vco": np.zeros_like(frequency), "tail_bias": np.zeros_like(frequency)}
    counted = 0
    for path in paths:
        parts = path.split(".")
        if parts[0] == "xvco":
            model, nodes = bench.vco_devices.get(parts[1], (None, None))
            if model is None:
                raise BenchError(f"no VCO device behind {path}")
            role, opposite = classify(model, nodes)
            source = "vco"
        elif parts[0] == "xbias":
            role, opposite, source = "shared", False, "tail_bias"
        else:
            continue
        if role == "skip":
            continue
        stacks = {}
        for kind, position in (("thermal", 0), ("flicker", 1)):
            for node in ("s1p", "s1n"):
                stacks[(kind, node)] = np.array([pair[node].get(path, zero)[position] for pair in per_phase])
        if role == "local":
            rate = jitter.rate_psd(curves["s1p"], curves["s1n"], stacks[("thermal", "s1p")],
                                   stacks[("thermal", "s1n")], stacks[("flicker", "s1p")],
                                   stacks[("flicker", "s1n")], opposite)
        elif role == "tail":
            rate = (jitter.rate_psd(curves["s1p"], curves["s1n"], stacks[("thermal", "s1p")],
                                    stacks[("thermal", "s1n")], 0 * stacks[("flicker", "s1p")],
                                    0 * stacks[("flicker", "s1n")], False)
                    + jitter.common_mode_psd(tail, stacks[("flicker", "s1p")], stacks[("flicker", "s1n")], False))
        else:
            rate = (jitter.common_mode_psd(tail, stacks[("thermal", "s1p")], stacks[("thermal", "s1n")], True)
                    + jitter.common_mode_psd(tail, stacks[("flicker", "s1p")], stacks[("flicker", "s1n")], True))
        sources[source] = sources[source] + rate
        counted += 1
    if counted == 0:
        raise BenchError("no ring device was counted")
    return frequency, sources


# loop filter, pumps and compensation

def filter_deck(bench, ip_code, ii_code):
    """Pumps, filter, replica and DAC on the bias block: currents, admittances and .noise.

    vp returns to v_pref through a resistor that is 1 mOhm while vp is held and 1 TOhm while it
    is free, so one circuit gives the pump currents and the free filter's noise."""
    vdd = bench.vdd
    levels = {"en": 1, "preset": 0, "trial": 0, "up": 0, "upb": 1, "dn": 0, "dnb": 1,
              **fit.bits("ip", ip_code, 4), **fit.bits("ii", ii_code, 4), **fit.bits("trim", fit.TRIM_ZERO, 7)}
    body = [
        "* noise filter",
        bench.noise_header(),
        fit.supplies(),
        fit.static_bits(levels),
        "xbias en ib_pp ib_ip ib_rep ib_vco ib_buf v_pref v_preset vdda vssa bias",
        "rvco ib_vco vdda 60k",
        "rbuf ib_buf vdda 60k",
        "xpp up upb dn dnb ip3 ip2 ip1 ip0 ib_pp v_pref vp vdda vssa proportional_pump",
        "xip up upb dn dnb ii3 ii2 ii1 ii0 ib_ip preset v_preset vi i_trim vdda vssa integral_pump",
        "xrep vi ib_rep en vdda vssa leak_replica",
        "xdac vi trim6 trim5 trim4 trim3 trim2 trim1 trim0 trial i_trim en vdda vssa trim_dac",
        "cw_vp vp vssa 4f",
        "cw_vi vi vssa 6f",
        "rhold vp vp_held 1e-3",
        "vvp vp_held v_pref 0",
        "iacvp 0 vp dc 0 ac 0",
        "vvi vi vi_held dc 0 ac 0",
        "vvi_held vi_held 0 1.0",
        "hvi ovi 0 vvi 1",
        ".control",
        "set num_threads=1",
        "set sqrnoise",
        "set filetype=ascii",
        "set wr_singlescale",
        "set wr_vecnames",
        *SHEET_LINES,
        "op",
        "let level = v(v_preset)",
        "alter vvi_held dc = $&level",
        "echo \"v_preset = $&level\"",
        "let bias_ref = v(v_pref)",
        "echo \"v_pref = $&bias_ref\"",
    ]

    def requests(up, dn):
        return [f"alter vctl_up dc = {up * vdd:.4g}", f"alter vctl_upb dc = {(1 - up) * vdd:.4g}",
                f"alter vctl_dn dc = {dn * vdd:.4g}", f"alter vctl_dnb dc = {(1 - dn) * vdd:.4g}"]

    # measure the pump currents with vp and vi held
    for name, up, dn in (("idle", 0, 0), ("up", 1, 0), ("dn", 0, 1)):
        body += requests(up, dn)
        body += ["op", "let ip = i(vvp)", "let ii = i(vvi)",
                 f"echo \"ip_{name} = $&ip\"", f"echo \"ii_{name} = $&ii\""]

    # measure the admittances of the free filter and of vi, pumps idle
    body += requests(0, 0)
    body += ["alter rhold 1e12", "alter iacvp ac = 1", "alter vvi ac = 1",
             "ac lin 10 2e6 20e6",
             "wrdata fit_filter_ac.txt -imag(i(vvi)) real(1/v(vp)) imag(1/v(vp))",
             "alter iacvp ac = 0", "alter vvi ac = 0", "destroy all"]

    # take the noise of the free vp and of the current into vi, idle and with both pumps on
    for name, up, dn in (("idle", 0, 0), ("on", 1, 1)):
        body += requests(up, dn)
        for output in ("vp", "ovi"):
            body += [noise_command(output), "setplot noise1", f"write fit_filter_{output}_{name}.raw",
                     "destroy all"]
    return "\n".join(body + [".endc", ".end"])


def filter_values(bench, output):
    ip_up = fit.printed(output, "ip_up") - fit.printed(output, "ip_idle")
    ip_dn = fit.printed(output, "ip_idle") - fit.printed(output, "ip_dn")
    ii_up = fit.printed(output, "ii_up") - fit.printed(output, "ii_idle")
    ii_dn = fit.printed(output, "ii_idle") - fit.printed(output, "ii_dn")
    if min(ip_up, ip_dn, ii_up, ii_dn) <= 0:
        raise BenchError(f"a pump current has the wrong sign (Ip {ip_up:g}, {ip_dn:g}; Ii {ii_up:g}, {ii_dn:g} A)")
    table = np.loadtxt(bench.folder / "fit_filter_ac.txt", skiprows=1, ndmin=2)
    if table.shape != (10, 4):
        raise BenchError(f"fit_filter_ac.txt holds {table.shape} values")
    frequency = table[:, 0]
    low, high = fit.ac_index(frequency, 2e6), fit.ac_index(frequency, 20e6)
    r_ohm, cr_f = fit.filter_values(frequency, table[:, 2], table[:, 3], high, low)
    cint_f = fit.capacitance(table[low, 1], frequency[low])
    return {"ip": 0.5 * (ip_up + ip_dn), "ii": 0.5 * (ii_up + ii_dn), "r": r_ohm, "cr": cr_f, "cint": cint_f}


def filter_sources(bench, duty):
    """Open-loop noise at vp (V^2/Hz) and into vi (A^2/Hz) by source."""
    frequency, sources = None, {}

    def add(source, node, values):
        key = (source, node)
        sources[key] = sources.get(key, 0.0) + values

    for state in ("idle", "on"):
        for output, node in (("vp", "vp"), ("ovi", "vi")):
            frequency, parts = contributions(read_raw(bench.folder / f"fit_filter_{output}_{state}.raw"),
                                             bench.probe_scale)
            for path, (thermal, flicker) in parts.items():
                block = path.split(".")[0]
                if state == "on":
                    # Only the pump that switches counts its on-state noise, for the overlap of each cycle.
                    if (node, block) not in (("vp", "xpp"), ("vi", "xip")) or re.search(r"\.xr\d", path):
                        continue
                    add("pumps", node, jitter.switched_psd(thermal, flicker, duty))
                    continue
                if node == "vp":
                    if block == "xbias":
                        add("vpref", node, thermal + flicker)
                    elif block == "xpp" and re.fullmatch(r"xpp\.(xr\d|rnz_xr\d|xr\d\.\w+)", path):
                        add("resistor", node, thermal + flicker)
                    elif block == "xpp":
                        add("pumps", node, (1 - duty) * (thermal + flicker))
                else:
                    name = {"xrep": "replica", "xdac": "dac", "xip": "pumps", "xbias": "bias_vi"}.get(block)
                    if name:
                        add(name, node, (1 - duty) * (thermal + flicker) if name == "pumps" else thermal + flicker)
    return frequency, sources


# closed loop

def phase_noise(frequency, ring, filtered, loop, carrier, kp, ki, cint):
    """Closed-loop phase PSD (rad^2/Hz) of each source at the output."""
    shaping = jitter.suppression(loop, frequency)
    result = {}
    for source, rate in ring.items():
        result[source] = jitter.vco_phase_noise(frequency, rate, carrier) * shaping
    for (source, node), values in filtered.items():
        if node == "vp":
            free = jitter.control_phase_noise(frequency, values, kp)
        else:
            free = jitter.integrating_phase_noise(frequency, values, ki, cint)
        result[source] = result.get(source, 0.0) + free * shaping
    return result


def write_table(path, frequency, spectra):
    names = [name for name in SOURCES if name in spectra]
    lines = ["frequency " + " ".join(names) + " total"]
    total = sum(spectra[name] for name in names)
    for index, value in enumerate(frequency):
        row = [jitter.single_sideband_dbc(spectra[name][index:index + 1])[0] for name in names]
        row.append(jitter.single_sideband_dbc(total[index:index + 1])[0])
        lines.append(f"{value:.6e} " + " ".join(f"{item:.3f}" for item in row))
    Path(path).write_text("\n".join(lines) + "\n")


# bench

def oscillator_chain(bench, runner):
    log(f"band search at v_preset for {TARGET_HZ / 1e9:g} GHz")
    band, preset_frequency, v_preset = band_search(runner, TARGET_HZ)
    vi, ki, kp = lock_point(runner, band, preset_frequency, v_preset, TARGET_HZ)
    log(f"band {band}, vi {vi:.4f} V, Ki {ki / 1e9:.3f} GHz/V, Kp {kp / 1e9:.3f} GHz/V")

    period = 1 / TARGET_HZ
    log(f"kicking stage 1 {KICKS} times, {KICK_CHARGE * 1e15:g} fC each, {ISF_STEPS_PER_PERIOD} steps a period")
    deck, schedule, step_at = kick_deck(bench, band, vi, period)
    output = runner.run("kicks", deck)
    bench.read_sheet(output)
    vp = fit.printed(output, "v_pref_end")
    wave = measure.read_table(bench.folder / "fit_kicks.txt")
    curves, measured_period, states, residual, raw_kicks = sensitivities(wave, schedule, step_at, period)
    tail = tail_sensitivity(wave, schedule, step_at, measured_period)
    frequency = 1 / measured_period
    if abs(frequency / TARGET_HZ - 1) > FREQUENCY_TOLERANCE:
        raise BenchError(f"the kicked ring runs at {frequency / 1e9:.4f} GHz, not {TARGET_HZ / 1e9:g} GHz")

    log(f"freezing the ring at {PHASES} phases for .noise")
    runner.run("frozen", frozen_deck(bench, band, vi, vp, states))
    noise_frequency, ring = ring_rate_psd(bench, curves, tail)
    return {"tail": tail, "band": band, "vi": vi, "ki": ki, "kp": kp, "frequency": frequency, "curves": curves,
            "residual": residual, "kicks": raw_kicks, "noise_frequency": noise_frequency, "ring": ring}


def filter_chain(bench, runner, codes):
    ip_code, ii_code = codes
    log(f"pumps at codes {ip_code} and {ii_code}, filter, replica and DAC")
    output = runner.run("filter", filter_deck(bench, ip_code, ii_code))
    if bench.sheet is None:
        bench.read_sheet(output)
    values = filter_values(bench, output)
    runner.run("skew", fit.skew_deck(runner, bench.vdd, ip_code, ii_code, fit.printed(output, "v_preset"),
                                     fit.printed(output, "v_pref")))
    pfd = measure.read_table(bench.folder / "fit_skew.txt")
    overlap, _ = fit.pfd_figures(pfd["time"], pfd["v(ref_clk)"], pfd["v(fb)"], pfd["v(up)"], pfd["v(dn)"],
                                 bench.vdd / 2, *fit.cycle_window(fit.SKEWS.index(0.0)))
    values["overlap"] = overlap

    # take the loop's gains from the charge per unit skew near zero, as the fit does
    skews, charges_vp, charges_vi = fit.skew_charges(pfd, bench.vdd / 2)
    values["ip_static"], values["ii_static"] = values["ip"], values["ii"]
    values["ip"] = fit.skew_gain(skews, charges_vp)
    values["ii"] = fit.skew_gain(skews, charges_vi)
    return values


def run(environment):
    folder = Path(environment["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    bench = Bench(environment, folder)
    oscillator_runner = fit.Runner(environment, folder, log)
    filter_runner = fit.Runner(environment, folder, log)
    codes = fit.read_pump_codes()[MODULUS]

    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        oscillating = pool.submit(oscillator_chain, bench, oscillator_runner)
        filtering = pool.submit(filter_chain, bench, filter_runner, codes)
        ring = oscillating.result()
        values = filtering.result()
    if bench.sheet is None:
        raise BenchError("the kit's sheet resistance was not read")

    duty = values["overlap"] * REF_HZ
    frequency, filtered = filter_sources(bench, duty)
    if not np.allclose(frequency, ring["noise_frequency"]):
        raise BenchError("the ring and filter noise runs differ in frequency")
    loop = loop_gain.LoopParameters(ip=values["ip"], ii=values["ii"], r=values["r"], cr=values["cr"],
                                    cint=values["cint"], kp_per_hz=ring["kp"] / TARGET_HZ,
                                    ki_per_hz=ring["ki"] / TARGET_HZ, fref=REF_HZ, n=MODULUS)
    bandwidth, margin = loop_gain.bandwidth_and_margin(loop)
    spectra = phase_noise(frequency, ring["ring"], filtered, loop, TARGET_HZ, ring["kp"], ring["ki"], values["cint"])
    total, shares = jitter.budget(frequency, spectra, TARGET_HZ)
    free_ring = jitter.vco_phase_noise(frequency, ring["ring"]["vco"] + ring["ring"]["tail_bias"], TARGET_HZ)
    write_table(folder / PLOT_TABLE, frequency, spectra)
    cpu = {**{f"vco_{name}": value for name, value in oscillator_runner.cpu.items()},
           **{f"filter_{name}": value for name, value in filter_runner.cpu.items()}}
    return {"ring": ring, "values": values, "duty": duty, "bandwidth": bandwidth, "margin": margin,
            "total": total, "shares": shares, "free_ring": free_ring, "frequency": frequency, "cpu": cpu,
            "codes": codes}


def report(result):
    ring, values = result["ring"], result["values"]
    curves = ring["curves"]
    print(f"band = {ring['band']}")
    print(f"vi_v = {ring['vi']:.4f}")
    print(f"kicked_ghz = {ring['frequency'] / 1e9:.4f}")
    print(f"kp_ghz_per_v = {ring['kp'] / 1e9:.4f}")
    print(f"ki_ghz_per_v = {ring['ki'] / 1e9:.4f}")
    print(f"ip_ua = {values['ip'] * 1e6:.3f}")
    print(f"ii_ua = {values['ii'] * 1e6:.3f}")
    print(f"ip_static_ua = {values['ip_static'] * 1e6:.3f}")
    print(f"ii_static_ua = {values['ii_static'] * 1e6:.3f}")
    print(f"r_kohm = {values['r'] / 1e3:.4f}")
    print(f"cr_pf = {values['cr'] * 1e12:.4f}")
    print(f"cint_pf = {values['cint'] * 1e12:.4f}")
    print(f"overlap_ps = {values['overlap'] * 1e12:.1f}")
    print(f"bw_mhz = {result['bandwidth']:.4f}")
    print(f"pm_deg = {result['margin']:.2f}")
    print(f"isf_s1p_rms_ps_per_fc = {np.sqrt(np.mean(curves['s1p'] ** 2)) * 1e-3:.4f}")
    print(f"isf_s1n_rms_ps_per_fc = {np.sqrt(np.mean(curves['s1n'] ** 2)) * 1e-3:.4f}")
    print(f"isf_s1p_mean_ps_per_fc = {np.mean(curves['s1p']) * 1e-3:.4f}")
    print(f"kick_fit_residual_ps = {ring['residual'] * 1e12:.4f}")
    print(f"tail_sensitivity_ppm_per_ua = {ring['tail']:.4f}")
    index = int(np.argmin(np.abs(result["frequency"] - 1e6)))
    print(f"vco_free_l_1mhz_dbc = {jitter.single_sideband_dbc(result['free_ring'][index:index + 1])[0]:.2f}")
    for name in SOURCES:
        if name in result["shares"]:
            print(f"jitter_{name}_ps = {result['shares'][name] * 1e12:.4f}")
    for name, seconds in result["cpu"].items():
        print(f"cpu_{name}_s = {seconds:.1f}")
    print(f"cpu_s = {sum(result['cpu'].values()):.1f}")
    print(f"jitter_ps = {result['total'] * 1e12:.4f}")


def main():
    environment = os.environ
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        if key not in environment:
            print(f"noise: {key} is not set; run this bench through signoff", file=sys.stderr)
            return 1
    started = time.time()
    log(f"jitter estimate at {environment['SIGNOFF_CORNER']} (extracted VCO, other blocks schematic); "
        "random jitter here is an estimate from simulated sensitivities and device noise")
    try:
        result = run(environment)
    except (BenchError, fit.FitError, jitter.JitterError, measure.MeasurementError, loop_gain.ModelError,
            OSError, ValueError) as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    report(result)
    log(f"done in {time.time() - started:.0f} s; every jitter figure above is an estimate")
    return 0


if __name__ == "__main__":
    sys.exit(main())

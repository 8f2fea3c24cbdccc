#!/usr/bin/env python3
# Behavioural loop fitted from a corner's Fit

import argparse
import dataclasses
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

MODEL_DIR = Path(__file__).resolve().parent
ROOT = MODEL_DIR.parent
OSCILLATOR = MODEL_DIR / "divided_oscillator.va"
COSIM_TOP = MODEL_DIR / "bearclk_cosim.sv"

sys.path.insert(0, str(MODEL_DIR))
sys.path.insert(0, str(ROOT / "benches"))
import params  # noqa: E402
from params import Fit  # noqa: E402
import measure  # noqa: E402

FREF = 50e6
TREF = 1 / FREF
FIRST_EDGE_S = 10e-9
EDGE_S = 100e-12
PRESET_OHM = 1.5e3
LOCKED_RUN_S = 4e-6
PHASE_WINDOW_S = 200e-12
SHARPNESS = 5
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class SimulationError(RuntimeError):
    pass


@dataclasses.dataclass
class StartState:
    vi: float                        # V
    vp: float                        # V
    error_s: float                   # first fb edge minus first ref edge
    freq_offset_hz: float = None     # oscillator minus N fref; None takes the band curve
    trim_code: int = 64
    cycle_charges: bool = False      # the pumps' net charge on vi of a cycle in phase, as a DC current


@dataclasses.dataclass
class LoopResult:
    errors_s: list                   # fb edge minus ref edge at the PFD, one a reference cycle
    ref_edges_s: list
    locked_cycles: int
    static_error_s: float            # mean of the last ten errors
    vi: float                        # end state
    vp: float
    fb_error_s: float                # last fb edge minus its ref edge
    fb_freq_hz: float                # over the last ten fb cycles
    vi_mean: float                   # over the last ten reference cycles
    vp_mean: float
    cpu_s: float


@dataclasses.dataclass
class LockResult:
    lock_time_us: float
    trim_code: int
    trial: int                       # the logic may track in half steps with it
    band: int
    pump_codes: tuple                # Ip and Ii codes the logic drove
    static_error_ps: float           # lag node, mean over 3 to 4 us after LOCK
    cpu_s: float
    modulus: int                     # p the logic drove at the end


# pump codes of the logic's reset table
def pump_codes(n, rtl_dir=None):
    path = Path(rtl_dir or os.environ.get("BEARCLK_RTL", ROOT / "rtl")) / "pump_codes.svh"
    try:
        codes = params.read_pump_codes(path)
    except params.TableError as error:
        raise SimulationError(str(error)) from error
    if n not in codes:
        raise SimulationError(f"{path}: no pump codes for N = {n}")
    return codes[n]


# band curve as a cubic in vi about the middle of its points
def band_polynomial(curve):
    vi = np.asarray(curve.vi, dtype=float)
    freq = np.asarray(curve.freq_hz, dtype=float)
    if len(vi) < 2 or len(vi) != len(freq) or np.any(np.diff(vi) <= 0):
        raise SimulationError(f"band {curve.band}: its curve needs two or more rising vi points")
    centre = 0.5 * (vi[0] + vi[-1])
    degree = min(3, len(vi) - 1)
    coefficients = np.polyfit(vi - centre, freq, degree)[::-1]
    worst = np.max(np.abs(np.polyval(coefficients[::-1], vi - centre) / freq - 1))
    if worst > 0.01:
        raise SimulationError(f"band {curve.band}: the cubic misses a point by {100 * worst:.2f}%")
    return centre, list(coefficients)


def polynomial_text(centre, coefficients, node="v(vi)"):
    x = f"({node}-{centre:.6g})"
    text = f"{coefficients[-1]:.9g}"
    for value in reversed(coefficients[:-1]):
        text = f"({value:.9g}+{x}*{text})"
    return text


def band_frequency(fit, band, vi):
    centre, coefficients = band_polynomial(fit.bands[band])
    return float(np.polyval(coefficients[::-1], vi - centre))


# lock band's curve through the fit's own lock point
def lock_polynomial(fit, n):
    """The lock band's cubic, moved to give N fref at the fit's lock vi with the fitted Ki there.

    The band curve comes from three short tuning segments, while the lock vi and Ki come from
    the fit's own runs at the lock point. They differ by up to 25 mV, and the loop settles
    where the tuning law gives N fref, so the law is corrected by a line through that point."""
    centre, coefficients = band_polynomial(fit.bands[fit.lock_band[n]])
    vi = fit.lock_vi[n] - centre
    frequency = np.polynomial.polynomial.polyval(vi, coefficients)
    slope = np.polynomial.polynomial.polyval(vi, np.polynomial.polynomial.polyder(coefficients))
    moved = list(coefficients)
    moved[1] += fit.ki_hz_per_v[n] - slope
    moved[0] += n * FREF - frequency - (fit.ki_hz_per_v[n] - slope) * vi
    return centre, [float(value) for value in moved]


def compile_oscillator(folder):
    osdi = folder / "divided_oscillator.osdi"
    if osdi.exists() and osdi.stat().st_mtime >= OSCILLATOR.stat().st_mtime:
        return osdi
    print(f"compiling {OSCILLATOR.name}", flush=True)
    result = subprocess.run(["openvaf", str(OSCILLATOR), "-o", str(osdi)],
                            capture_output=True, text=True)
    if result.returncode != 0 or not osdi.exists():
        raise SimulationError("openvaf failed:\n" + result.stdout + result.stderr)
    return osdi


def run_ngspice(deck, folder, name):
    path = folder / f"{name}.sp"
    path.write_text(deck)
    print(f"running ngspice on {path}", flush=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder,
                            capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    failures = ("couldn't be loaded", "Error", "error:", "unknown model", "singular matrix",
                "Timestep too small", "simulation(s) aborted")
    failed = [word for word in failures if word in log]
    if result.returncode != 0 or failed:
        tail = "\n".join(log.splitlines()[-20:])
        raise SimulationError(f"ngspice failed ({result.returncode}, {failed}) in {folder}:\n{tail}")
    print(f"ngspice took {cpu:.1f} CPU-s", flush=True)
    return log, cpu


def parse_figures(log, names):
    figures = {}
    for line in log.splitlines():
        head = line.split("=")[0].strip()
        if head not in names:
            continue
        match = re.fullmatch(rf"\s*(\w+)\s*=\s*({NUMBER})\s*", line)
        if not match:
            raise SimulationError(f"garbled figure line: {line!r}")
        value = float(match.group(2))
        if not math.isfinite(value):
            raise SimulationError(f"non-finite figure: {line!r}")
        if head in figures:
            raise SimulationError(f"figure {head} printed twice")
        figures[head] = value
    missing = [name for name in names if name not in figures]
    if missing:
        raise SimulationError("figures missing from the ngspice log: " + ", ".join(missing))
    return figures


# reference clock as a PWL with 50% crossings at the given times
def reference_source(edges, stop_s, vdd):
    points = ["0 0"]
    for rise in edges:
        fall = rise + TREF / 2
        points += [f"{rise - EDGE_S / 2:.12g} 0", f"{rise + EDGE_S / 2:.12g} {vdd}",
                   f"{fall - EDGE_S / 2:.12g} {vdd}", f"{fall + EDGE_S / 2:.12g} 0"]
    points.append(f"{stop_s:.12g} 0")
    lines = ["vref ref 0 pwl("]
    lines += [f"+ {point}" for point in points]
    lines.append("+ )")
    return "\n".join(lines)


def pfd_lines(fit, enable=None):
    vdd = fit.vdd
    reset_delay = 10e-12
    clock_delay = max(fit.pfd_delay_s - 10e-12, 1e-12)
    gate_delay = max(fit.pfd_overlap_s - reset_delay, 1e-12)

    # Both inputs pass an equal RC. Its truncation error makes ngspice take
    # short steps at every edge, so the bridges see each crossing within a few
    # picoseconds even when the maximum step is 1 ns.
    lines = [
        "* phase detector",
        "rref ref ref_pfd 1k",
        "cref ref_pfd 0 20f",
        "rfb fb fb_pfd 1k",
        "cfb fb_pfd 0 20f",
        "abridge_pfd [ref_pfd fb_pfd] [refd fbd] pfd_in",
        "ahigh high logic_one",
        "aff_up high refd null reset up null pfd_flop",
        "aff_dn high fbd null reset dn null pfd_flop",
        "aboth [up dn] both pfd_gate",
    ]
    if enable:
        lines += [f"aoff {enable} pfd_off pfd_not",
                  "areset [both pfd_off] reset pfd_or"]
    else:
        lines.append("abuffer both reset pfd_buffer")
    lines += [
        "abridge_pump [up dn] [up_a dn_a] pump_drive",
        f".model pfd_in adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=1e-12 fall_delay=1e-12)",
        f".model pump_drive dac_bridge(out_low=0 out_high={vdd} t_rise=20e-12 t_fall=20e-12)",
        ".model logic_one d_pullup(load=0)",
        f".model pfd_flop d_dff(clk_delay={clock_delay:.4g} set_delay={reset_delay} "
        f"reset_delay={reset_delay} ic=0 rise_delay=1e-12 fall_delay=1e-12)",
        f".model pfd_gate d_and(rise_delay={gate_delay:.4g} fall_delay=1e-12)",
        ".model pfd_buffer d_buffer(rise_delay=1e-12 fall_delay=1e-12)",
        ".model pfd_not d_inverter(rise_delay=1e-12 fall_delay=1e-12)",
        ".model pfd_or d_or(rise_delay=1e-12 fall_delay=1e-12)",
    ]
    return lines


# pump sources, up and dn split by the fitted mismatch
def pump_lines(fit, ip, ii, gate=""):
    vdd = fit.vdd
    ip_up, ip_dn = 1 + fit.ip_mismatch / 2, 1 - fit.ip_mismatch / 2
    ii_up, ii_dn = 1 + fit.ii_mismatch / 2, 1 - fit.ii_mismatch / 2
    return [
        "* proportional path",
        f"vpref pref 0 {fit.v_pref}",
        f"bup_p 0 vp i={ip_up:.9g}*{ip}*v(up_a)/{vdd}",
        f"bdn_p vp 0 i={ip_dn:.9g}*{ip}*v(dn_a)/{vdd}",
        f"rp vp pref {fit.r_ohm}",
        f"cr vp 0 {fit.cr_f}",
        "* integral path",
        f"bup_i 0 vi i={ii_up:.9g}*{ii}*v(up_a)/{vdd}{gate}",
        f"bdn_i vi 0 i={ii_dn:.9g}*{ii}*v(dn_a)/{vdd}{gate}",
        f"cint vi 0 {fit.cint_f}",
        f"ileak vi 0 {fit.leak_a}",
    ]


def oscillator_lines(fit, n, phase0, reset="0"):
    return [
        "* oscillator",
        f"nosc tune {reset} fb lag divosc",
        f".model divosc divided_oscillator n={n} vdd={fit.vdd} phase0={phase0:.12g} "
        f"sharpness={SHARPNESS} fref={FREF} ref_edge={FIRST_EDGE_S}",
    ]


def control_lines(osdi, body):
    return [
        ".option method=trap",
        ".option seed=1",
        ".option num_threads=1",
        ".control",
        f"pre_osdi {osdi}",
        "set num_threads=1",
        *body,
        ".endc",
        ".end",
    ]


def charge_lines(fit, enabled):
    # Spread the cycle's charge over the reference period, because the loop filters it far below fref.
    # The fit's charge on vp is left out. With vp held by a source, it counts current that circulates
    # through the source while both pumps switch (236 fC at ff_cold), which the core's vp never sees.
    if not enabled:
        return []
    return [
        "* net charge of the pumps on vi in a cycle in phase",
        f"icharge_vi 0 vi {fit.cycle_charge_vi_c * FREF:.9g}",
    ]


# settling and step runs on one band
def fixed_band_run(fit, n, folder, start, ref_edges, stop_s, max_step, name):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    osdi = compile_oscillator(folder)
    ip_code, ii_code = pump_codes(n)
    band = fit.lock_band[n]
    centre, coefficients = lock_polynomial(fit, n)
    kp = fit.kp_hz_per_v[n]

    # start frequency and the matching oscillator phase
    model_hz = float(np.polyval(coefficients[::-1], start.vi - centre)) + kp * (start.vp - fit.v_pref)
    offset_hz = 0.0
    if start.freq_offset_hz is not None:
        offset_hz = n * FREF + start.freq_offset_hz - model_hz
    start_hz = model_hz + offset_hz
    phase0 = n - start_hz * (ref_edges[0] + start.error_s)

    # Average the last ten whole cycles, ending half a period after the last ref edge.
    window_end = ref_edges[-1] + TREF / 2
    if window_end > stop_s * (1 + 1e-9) or window_end - 10 * TREF < 0:
        raise SimulationError(f"{name}: the run holds no ten whole cycles before {stop_s * 1e9:.1f} ns")

    tune = (f"btune tune 0 v=1e-9*({polynomial_text(centre, coefficients)}"
            f"+{kp:.9g}*(v(vp)-{fit.v_pref})+{offset_hz:.9g})")
    deck = [
        f"* bearclk behavioural loop, {fit.corner}, N = {n}, band {band}",
        reference_source(ref_edges, stop_s, fit.vdd),
        *pfd_lines(fit),
        *pump_lines(fit, f"{fit.ip_a[ip_code]:.9g}", f"{fit.ii_a[ii_code]:.9g}"),
        f"itrim 0 vi {(start.trim_code - 64) * fit.trim_lsb_a:.9g}",
        *charge_lines(fit, start.cycle_charges),
        f".ic v(vi)={start.vi} v(vp)={start.vp}",
        tune,
        *oscillator_lines(fit, n, phase0),
        *control_lines(osdi, [
            "save ref_pfd fb_pfd vi vp",
            f"tran 10p {stop_s:.6g} 0 {max_step:.4g}",
            "set wr_singlescale",
            "set wr_vecnames",
            # Print every digit, because ngspice can place time points closer than 12 digits show.
            "option numdgt=16",
            "wrdata edges.txt v(ref_pfd) v(fb_pfd)",
            "let final_vi = v(vi)[length(v(vi)) - 1]",
            "let final_vp = v(vp)[length(v(vp)) - 1]",
            'echo "final_vi = $&final_vi"',
            'echo "final_vp = $&final_vp"',
            f"meas tran mean_vi avg v(vi) from={window_end - 10 * TREF:.9g} to={window_end:.9g}",
            f"meas tran mean_vp avg v(vp) from={window_end - 10 * TREF:.9g} to={window_end:.9g}",
            'echo "cycle_vi = $&mean_vi"',
            'echo "cycle_vp = $&mean_vp"',
        ]),
    ]
    print(f"{name}: N = {n}, band {band}, Ip code {ip_code}, Ii code {ii_code}, "
          f"trim code {start.trim_code}, start {start_hz / 1e9:.5f} GHz", flush=True)
    log, cpu = run_ngspice("\n".join(deck) + "\n", folder, name)
    figures = parse_figures(log, ("final_vi", "final_vp", "cycle_vi", "cycle_vp"))
    errors = cycle_errors(folder / "edges.txt", fit.vdd / 2)
    return errors, figures, cpu


# per-cycle errors at the PFD from the written waveforms
def cycle_errors(path, level):
    table = measure.read_table(path)
    for name in ("v(ref_pfd)", "v(fb_pfd)"):
        if name not in table:
            raise SimulationError(f"{path}: no column {name}")
    time = table[next(iter(table))]
    ref = measure.crossings(time, table["v(ref_pfd)"], level)
    fb = measure.crossings(time, table["v(fb_pfd)"], level)
    pairs = measure.edge_errors(ref, fb, TREF)
    if len(pairs) < len(ref) - 1:
        raise SimulationError(f"{path}: {len(ref) - len(pairs)} reference edges have no fb edge")
    fb_freq = measure.frequency(time, table["v(fb_pfd)"], level, fb[max(0, len(fb) - 11)])
    return pairs, fb_freq


def loop_result(errors, figures, cpu):
    pairs, fb_freq = errors
    values = pairs[:, 1]
    return LoopResult(
        errors_s=[float(value) for value in values],
        ref_edges_s=[float(value) for value in pairs[:, 0]],
        locked_cycles=measure.locked_cycles(values),
        static_error_s=float(np.mean(values[-10:])),
        vi=figures["final_vi"], vp=figures["final_vp"],
        fb_error_s=float(values[-1]), fb_freq_hz=float(fb_freq),
        vi_mean=figures["cycle_vi"], vp_mean=figures["cycle_vp"], cpu_s=cpu)


def settle(fit, n, folder, initial_error_s=1e-9, stop_s=4e-6, max_step=10e-12, trim_code=64,
           cycle_charges=False):
    """Run from preset codes and voltages with a phase error until stop_s."""
    start = StartState(vi=fit.v_preset, vp=fit.v_pref, error_s=initial_error_s,
                       trim_code=trim_code, cycle_charges=cycle_charges)
    # Give ref edges up to the stop, so that the run never ends inside a dn pulse.
    cycles = int((stop_s - FIRST_EDGE_S) / TREF) + 1
    edges = [FIRST_EDGE_S + k * TREF for k in range(cycles)]
    errors, figures, cpu = fixed_band_run(fit, n, folder, start, edges, stop_s, max_step, "settle")
    result = loop_result(errors, figures, cpu)
    print(f"settle: {result.locked_cycles} locked cycles, static error "
          f"{1e12 * result.static_error_s:.2f} ps", flush=True)
    return result


def step_response(fit, n, folder, start, step_s=200e-12, step_after_cycles=2, cycles=20,
                  max_step=10e-12):
    """Delay every ref edge after the first step_after_cycles by step_s."""
    edges = [FIRST_EDGE_S + k * TREF + (step_s if k >= step_after_cycles else 0.0)
             for k in range(cycles + 1)]
    stop_s = edges[-1] + TREF / 2
    errors, figures, cpu = fixed_band_run(fit, n, folder, start, edges, stop_s, max_step, "step")
    result = loop_result(errors, figures, cpu)
    if len(result.errors_s) != len(edges):
        raise SimulationError(f"step run gave {len(result.errors_s)} errors for {len(edges)} edges")
    return result


CONTROL_OUTPUTS = ("en pfd_en preset div_reset p4 p3 p2 p1 p0 band3 band2 band1 band0 "
                   "ip3 ip2 ip1 ip0 ii3 ii2 ii1 ii0 trim6 trim5 trim4 trim3 trim2 trim1 trim0 "
                   "trial lock").split()
ANALOG_CONTROLS = ("preset div_reset p4 p3 p2 p1 p0 band3 band2 band1 band0 ip3 ip2 ip1 ip0 "
                   "ii3 ii2 ii1 ii0 trim6 trim5 trim4 trim3 trim2 trim1 trim0 trial lock").split()


def rtl_folder():
    folder = Path(os.environ.get("BEARCLK_RTL", ROOT / "rtl"))
    if not (folder / "bearclk_ctrl.sv").is_file():
        raise SimulationError(f"{folder}: no bearclk_ctrl.sv")
    return folder


def compile_logic(folder, n=20):
    rtl = rtl_folder()
    sources = sorted(rtl.glob("*.sv"))
    vvp = folder / "bearclk_cosim.vvp"
    print(f"compiling the logic from {rtl} to write N = {n}", flush=True)
    result = subprocess.run(["iverilog", "-g2012", "-I", str(rtl), "-o", str(vvp),
                             f"-Pbearclk_cosim.N={n}", str(COSIM_TOP), *map(str, sources)],
                            capture_output=True, text=True)
    if result.returncode != 0 or not vvp.exists():
        raise SimulationError("iverilog failed:\n" + result.stdout + result.stderr)
    return vvp


def detector_lines():
    """Lock detector on the oscillator's lag, taken on REF_CLK's rising edge and held low while the PFD is off."""
    return [
        "* lock detector",
        "blag_size lag_size 0 v=abs(v(lag))",
        "abridge_window [lag_size] [outside] window",
        "aflag_off pfd_en flag_off flag_not",
        "aflag outside refd null flag_off phase_flag null flag_flop",
        f".model window adc_bridge(in_low={PHASE_WINDOW_S * 1e9:.4g} in_high={PHASE_WINDOW_S * 1e9:.4g} "
        "rise_delay=1e-12 fall_delay=1e-12)",
        ".model flag_not d_inverter(rise_delay=1e-12 fall_delay=1e-12)",
        ".model flag_flop d_dff(clk_delay=300e-12 set_delay=1e-12 reset_delay=1e-12 ic=0 "
        "rise_delay=1e-12 fall_delay=1e-12)",
    ]


def logic_lines(fit, vvp, outputs, analog, detector=False):
    """PFD, sampler and the logic through d_cosim, with the outputs in analog bridged to NAME_a.

    With detector the logic's phase_flag comes from detector_lines, for a wrapper with five inputs."""
    inputs = "refd rstd fbd sample phase_flag" if detector else "refd rstd fbd sample"
    return [
        "abridge_rst [rst] [rstd] pfd_in",
        *pfd_lines(fit, enable="pfd_en"),
        *(detector_lines() if detector else []),
        "* sampler and logic",
        "abridge_lag [lag] [lagd] sign",
        # The inverted output is the saff's q, 1 when the fb edge came first.
        "asampler lagd refd null null null sample sampler_flop",
        f"actrl [{inputs}] [{' '.join(outputs)}] ctrl",
        f"abridge_ctrl [{' '.join(analog)}] [{' '.join(name + '_a' for name in analog)}] control_level",
        ".model sign adc_bridge(in_low=0 in_high=0 rise_delay=1e-12 fall_delay=1e-12)",
        ".model sampler_flop d_dff(clk_delay=50e-12 set_delay=1e-12 reset_delay=1e-12 ic=0 "
        "rise_delay=1e-12 fall_delay=1e-12)",
        f'.model ctrl d_cosim simulation="ivlng" sim_args=["{vvp.name}"]',
        f".model control_level dac_bridge(out_low=0 out_high={fit.vdd} t_rise=100e-12 t_fall=100e-12)",
    ]


def lookup_text(node, values):
    text = f"{values[-1]:.9g}"
    for index in range(len(values) - 2, -1, -1):
        text = f"(v({node})<{index + 0.5}?{values[index]:.9g}:{text})"
    return text


def bit_sum(prefix, width, vdd):
    return "+".join(f"{1 << bit}*u(v({prefix}{bit}_a)-{vdd / 2})" for bit in range(width))


def lock_time(fit, folder, n=20, release_s=1e-6, stop_s=300e-6, max_step=1e-9):
    """Reset release to LOCK with the logic through d_cosim, which writes N after reset; fails without lock."""
    if n not in fit.kp_hz_per_v or n not in fit.lock_band:
        raise SimulationError(f"the fit of {fit.corner} has no lock point for N = {n}")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    osdi = compile_oscillator(folder)
    vvp = compile_logic(folder, n)
    vdd = fit.vdd
    half = vdd / 2
    kp = fit.kp_hz_per_v[n]

    # one cubic a band, chosen by the logic's band code
    bands = [polynomial_text(*band_polynomial(curve)) for curve in fit.bands]
    select = bands[-1]
    for index in range(len(bands) - 2, -1, -1):
        select = f"(v(bandc)<{index + 0.5}?{bands[index]}:\n+ {select})"
    preset = f"u(v(preset_a)-{half})"

    deck = [
        f"* bearclk behavioural lock from reset, {fit.corner}, N = {n}",
        f"vref ref 0 pulse(0 {vdd} {FIRST_EDGE_S - EDGE_S / 2} {EDGE_S} {EDGE_S} "
        f"{TREF / 2 - EDGE_S} {TREF})",
        f"vrst rst 0 pwl(0 0 {release_s} 0 {release_s + 1e-9} {vdd})",
        *logic_lines(fit, vvp, CONTROL_OUTPUTS, ANALOG_CONTROLS, detector=True),
        "* codes",
        f"bbandc bandc 0 v={' + '.join(f'{1 << b}*u(v(band{b}_a)-{half})' for b in range(4))}",
        f"bpc pc 0 v={bit_sum('p', 5, vdd)}",
        f"btrimc trimc 0 v={bit_sum('trim', 7, vdd)}",
        f"bipc ipc 0 v={bit_sum('ip', 4, vdd)}",
        f"biic iic 0 v={bit_sum('ii', 4, vdd)}",
        "* pump currents in uA",
        f"bipv ipv 0 v={lookup_text('ipc', [1e6 * value for value in fit.ip_a])}",
        f"biiv iiv 0 v={lookup_text('iic', [1e6 * value for value in fit.ii_a])}",
        *pump_lines(fit, "1e-6*v(ipv)", "1e-6*v(iiv)", gate=f"*(1-{preset})"),
        "* preset and trim",
        f"bpreset 0 vi i={preset}*({fit.v_preset}-v(vi))/{PRESET_OHM}",
        f"btrim 0 vi i=((v(trimc)-64)-0.5*u(v(trial_a)-{half}))*{fit.trim_lsb_a}",
        f".ic v(vi)={fit.v_preset} v(vp)={fit.v_pref}",
        "* oscillator",
        f"btune tune 0 v=1e-9*({select}\n+ +{kp:.9g}*(v(vp)-{fit.v_pref}))",
        *oscillator_lines(fit, n, 0.0, reset="div_reset_a"),
        *control_lines(osdi, [
            "save lock_a trial_a trimc bandc ipc iic pc lag vi vp",
            f"stop when v(lock_a) > {half}",
            f"tran 100p {stop_s:.6g} 0 {max_step:.4g}",
            "let lock_at = time[length(time) - 1]",
            "* run on to average the static error after the last trial",
            f"let settled_from = lock_at + {LOCKED_RUN_S - 1e-6}",
            f"let settled_until = lock_at + {LOCKED_RUN_S}",
            "delete all",
            "stop when time > $&settled_until",
            "resume",
            "meas tran mean_lag avg v(lag) from=$&settled_from to=$&settled_until",
            "let last = length(time) - 1",
            "let final_time = lock_at",
            "let static_lag = mean_lag",
            "let final_lock = v(lock_a)[last]",
            "let final_trim = v(trimc)[last]",
            "let final_band = v(bandc)[last]",
            "let final_trial = v(trial_a)[last]",
            "let final_ip = v(ipc)[last]",
            "let final_ii = v(iic)[last]",
            "let final_p = v(pc)[last]",
            'echo "final_time = $&final_time"',
            'echo "final_lock = $&final_lock"',
            'echo "final_trim = $&final_trim"',
            'echo "final_band = $&final_band"',
            'echo "final_trial = $&final_trial"',
            'echo "static_lag = $&static_lag"',
            'echo "final_ip = $&final_ip"',
            'echo "final_ii = $&final_ii"',
            'echo "final_p = $&final_p"',
        ]),
    ]
    log, cpu = run_ngspice("\n".join(deck) + "\n", folder, "lock")
    figures = parse_figures(log, ("final_time", "final_lock", "final_trim", "final_band",
                                  "final_trial", "static_lag", "final_ip", "final_ii", "final_p"))
    if figures["final_time"] >= stop_s * (1 - 1e-9):
        raise SimulationError(f"LOCK never rose within {stop_s * 1e6:.0f} us")
    if figures["final_lock"] < half:
        raise SimulationError("LOCK fell again after it rose")
    if figures["final_time"] + LOCKED_RUN_S > stop_s:
        raise SimulationError("the run stopped before the locked stretch was over")
    if round(figures["final_p"]) != n:
        raise SimulationError(f"the logic drove p = {round(figures['final_p'])} and the divider ran at N = {n}")
    result = LockResult(
        lock_time_us=1e6 * (figures["final_time"] - release_s),
        trim_code=round(figures["final_trim"]), trial=int(figures["final_trial"] > half),
        band=round(figures["final_band"]),
        pump_codes=(round(figures["final_ip"]), round(figures["final_ii"])),
        static_error_ps=1e3 * figures["static_lag"], cpu_s=cpu, modulus=round(figures["final_p"]))
    print(f"lock: N = {n}, {result.lock_time_us:.2f} us, band {result.band}, trim {result.trim_code}",
          flush=True)
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description="Behavioural bearclk loop from a fit")
    parser.add_argument("fit", type=Path)
    parser.add_argument("run", choices=["settle", "step", "lock"])
    parser.add_argument("--n", type=int, default=20)
    parser.add_argument("--folder", type=Path, default=ROOT / "build" / "behavioural")
    args = parser.parse_args(argv)
    # Resolve the folder, because ngspice runs inside it and loads the model by its path
    args.folder = args.folder.resolve()
    fit = Fit.from_json(args.fit)
    try:
        if args.run == "settle":
            result = settle(fit, args.n, args.folder)
            for index, value in enumerate(result.errors_s):
                print(f"cycle {index}: {1e12 * value:.2f} ps")
        elif args.run == "step":
            start = StartState(vi=fit.lock_vi[args.n], vp=fit.v_pref, error_s=0.0)
            result = step_response(fit, args.n, args.folder, start)
            for index, value in enumerate(result.errors_s):
                print(f"cycle {index}: {1e12 * value:.2f} ps")
        else:
            print(lock_time(fit, args.folder, args.n))
    except (SimulationError, measure.MeasurementError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

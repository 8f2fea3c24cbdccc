#!/usr/bin/env python3
# Loop bench at one corner

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))
import measure  # noqa: E402
import pump_measure  # noqa: E402
from model import behavioural, fit  # noqa: E402

REF_PERIOD = 20e-9
TARGET_HZ = 1.0e9
MODULUS = 20
TRIM_ZERO = 64
TRIM_TOP = 127
MAX_STEP = 20e-12
RELEASE_AT = 10e-9
PRE_RUN = 60e-9
EDGE = 100e-12
INITIAL_ERROR = 1e-9
LOCKED_BEFORE_STEP = 2
STEP = 200e-12
STEP_RUN_CYCLES = 12
AGREEMENT_CYCLES = 6
TUNING_TOLERANCE_HZ = 1e6
TAIL_TOLERANCE = 0.3e-3
TUNING_TRIES = 5
TAIL_NODE = "v(xcore.xvco.tailbias)"
DIODE_NODE = "v(xcore.ib_vco)"
PROGRESS_EVERY = 50e-9
REFERENCE_VALUE = r"Reference value\s*:\s*([-+]?\d[\d.]*(?:[eE][-+]?\d+)?)\s"
CPU_SECONDS = []


def log(message):
    print(f"loop: {message}", flush=True)


def bits(name, value, width):
    return {f"{name}{bit}": (value >> bit) & 1 for bit in range(width)}


def core_text():
    return (ROOT / "circuits" / "bearclk.sp").read_text()


def top_subcircuit():
    """The top wiring without its block includes, which the sign-off netlist replaces."""
    return "\n".join(line for line in core_text().splitlines() if not line.lower().startswith(".include"))


def core_ports():
    found = re.search(r"(?im)^\.subckt\s+bearclk\s+(.*(?:\n\+.*)*)", core_text())
    if not found:
        raise RuntimeError("circuits/bearclk.sp holds no .subckt bearclk")
    return found.group(1).replace("\n+", " ").split()


def run_ngspice(folder, name, body, every=PROGRESS_EVERY):
    """Run one deck in its own ngspice process, logging the simulated time where ngspice reports it."""
    deck = folder / f"{name}.sp"
    deck.write_text(body)
    logged = folder / f"{name}.log"
    before = resource.getrusage(resource.RUSAGE_CHILDREN)

    # Run ngspice interactively and unbuffered, because only then does it report the simulated time as it goes.
    shown, pending = 0.0, ""
    with open(logged, "w") as output:
        process = subprocess.Popen(["stdbuf", "-o0", "ngspice", deck.name], cwd=folder, stdin=subprocess.DEVNULL,
                                   stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, errors="replace")
        while chunk := process.stdout.read(256):
            pending += chunk
            for value in re.findall(REFERENCE_VALUE, pending):
                if every and float(value) >= shown + every:
                    shown = float(value) - float(value) % every
                    log(f"{name}: {float(value) * 1e9:.0f} ns simulated")
            # Hold back a tail that may be the start of the next report.
            kept = re.sub(REFERENCE_VALUE, "", pending)
            output.write(kept[:-40])
            pending = kept[-40:]
        output.write(pending)
        returncode = process.wait()

    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    spent = after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime
    CPU_SECONDS.append(spent)
    text = logged.read_text(errors="replace")
    # A singular-matrix warning during source stepping is not fatal, so only errors and aborts count.
    failure = re.search(r"(?im)^.*(\berror\b|simulation interrupted|timestep too small|aborted|transient op started|"
                        r"gmin stepping failed|source stepping failed).*$", text)
    if returncode != 0 or failure:
        reason = failure.group(0).strip() if failure else f"exit {returncode}"
        raise RuntimeError(f"ngspice run {name} failed: {reason}; see {logged}")
    log(f"{name}: done in {spent:.0f} CPU-s")
    return spent


def header(environment):
    return "\n".join([
        f".include {environment['SIGNOFF_HEADER']}",
        f".include {environment['SIGNOFF_NETLIST']}",
        ".include " + str(Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"),
        ".option num_threads=1 method=trap klu",
    ])


def control_block(stop, vectors, table):
    """Transient from gmin stepping, with the hidden transient operating point off."""
    # Plain Newton from the flat start fails on this core, and with KLU its excursions overflow a
    # kit resistor expression, so the operating point goes straight to gmin stepping. A failed one
    # then stops the run instead of falling back to a 10 us transient.
    return [
        ".control",
        "set noaskquit",
        "set wr_singlescale",
        "set wr_vecnames",
        "optran 0 1 1 0 1u 0",
        f"tran 10p {stop:.4e} 0 {MAX_STEP}",
        f"wrdata {table} {' '.join(vectors)}",
        "quit",
        ".endc",
        ".end",
    ]


def supplies():
    return fit.supplies() + "\nvvclk vclk 0 {vdd}"


control_sources = fit.static_bits


def control_edge(name, rising_at=None, falling_at=None):
    """A control bit from the logic that changes once, through the same 1 kOhm."""
    if rising_at is not None:
        wave = f"pwl(0 0 {rising_at:.12e} 0 {rising_at + EDGE:.12e} {{vdd}})"
    elif falling_at is not None:
        wave = f"pwl(0 {{vdd}} {falling_at:.12e} {{vdd}} {falling_at + EDGE:.12e} 0)"
    else:
        wave = "0"
    return f"vctl_{name} ctl_{name} 0 {wave}\nrctl_{name} ctl_{name} {name} 1k"


def reference(rises):
    """REF_CLK source with 100 ps edges rising at the given times, through a kit clock buffer."""
    points = ["0 0"]
    for rise in rises:
        high_end = rise + REF_PERIOD / 2
        points += [f"{rise:.12e} 0", f"{rise + EDGE:.12e} {{vdd}}", f"{high_end:.12e} {{vdd}}", f"{high_end + EDGE:.12e} 0"]
    return "\n".join([
        "* reference through a kit clock buffer",
        "vref ref_src 0 pwl(" + " ".join(points) + ")",
        "xrefbuf ref_src vssd vssd vclk vclk ref_clk sky130_fd_sc_hd__clkbuf_4",
    ])


def pump_codes():
    """Ip and Ii codes of the logic's reset table for N = 20, as the model uses them."""
    return behavioural.pump_codes(MODULUS)


def balancing_code(fitted):
    """Trim code that returns the fitted leakage and the pumps' net charge of a cycle in phase.

    This is the code the SAR settles near, so both runs compare the trimmed loop."""
    current = fitted.leak_a - fitted.cycle_charge_vi_c / REF_PERIOD
    return int(min(TRIM_TOP, max(0, TRIM_ZERO + round(current / fitted.trim_lsb_a))))


def core_deck(environment, band, vi_start, rises, enable_at, trim_code, tail_level=None):
    """The whole core with its control bits and vi preset, the divider released from reset.

    tail_level, when given, starts the VCO's tail gates there instead of at their diode's level."""
    ip_code, ii_code = pump_codes()
    levels = {
        "en": 1, "preset": 0, "trial": 0,
        **bits("band", band, 4), **bits("ip", ip_code, 4), **bits("ii", ii_code, 4),
        **bits("trim", trim_code, 7), **bits("p", MODULUS, 5),
    }
    body = [
        "* bearclk core",
        header(environment),
        top_subcircuit(),
        supplies(),
        control_sources(levels),
        control_edge("div_reset", falling_at=RELEASE_AT),
        control_edge("pfd_en", rising_at=enable_at),
        reference(rises),
        f"xcore {' '.join(core_ports())} bearclk",
        "cload clk_out vssd 50f",
        "cload_sample sample vssd 5f",
        "cload_sampleb sampleb vssd 5f",
        f".ic v(xcore.vi)={vi_start:.5f}",
        fit.ring_start("xcore."),
    ]
    if tail_level is not None:
        body.append(f".ic v(xcore.xvco.tailbias)={tail_level:.6f}")
    return body


def edges(wave, name, level):
    return measure.crossings(wave["time"], wave[name], level)


def tail_offset(wave, start, stop):
    """Mean of the tail gates less their diode from start to stop."""
    missing = [name for name in ("time", TAIL_NODE, DIODE_NODE) if name not in wave]
    if missing:
        raise RuntimeError("the run wrote no " + ", ".join(missing))
    window = (wave["time"] >= start) & (wave["time"] <= stop)
    if np.count_nonzero(window) < 2:
        raise RuntimeError(f"no samples of the tail bias from {start * 1e9:.1f} to {stop * 1e9:.1f} ns")
    difference = wave[TAIL_NODE][window] - wave[DIODE_NODE][window]
    if not np.all(np.isfinite(difference)):
        raise RuntimeError("the tail bias holds values that are not finite")
    time = wave["time"][window]
    return float(np.trapezoid(difference, time) / (time[-1] - time[0]))


def pre_run(environment, folder, name, band, vi_start, trim_code, tail_level=None):
    """Open loop with the PFD off: fb edges after the reset, clock frequency, reference buffer delay and tail bias."""
    level = 0.5 * float(environment["SIGNOFF_VDD"])
    rises = 10e-9 + REF_PERIOD * np.arange(int((PRE_RUN - 10e-9) / REF_PERIOD))
    vectors = ["v(ref_src)", "v(ref_clk)", "v(xcore.fb)", "v(xcore.clk_div)", TAIL_NODE, DIODE_NODE]
    body = core_deck(environment, band, vi_start, rises, None, trim_code, tail_level)
    run_ngspice(folder, name, "\n".join(body + control_block(PRE_RUN, vectors, f"{name}.txt")), every=0)

    wave = measure.read_table(folder / f"{name}.txt")
    tail = tail_offset(wave, PRE_RUN / 2, PRE_RUN)
    fb = edges(wave, "v(xcore.fb)", level)
    fb = fb[fb > RELEASE_AT]
    clock = edges(wave, "v(xcore.clk_div)", level)
    frequency = measure.frequency(wave["time"], wave["v(xcore.clk_div)"], level, PRE_RUN / 2)
    source = edges(wave, "v(ref_src)", level)
    buffered = edges(wave, "v(ref_clk)", level)
    if len(fb) < 2 or len(source) == 0 or len(buffered) != len(source):
        raise RuntimeError(f"{name}: {len(fb)} fb edges after the reset and {len(buffered)} buffered reference "
                           f"edges for {len(source)}")
    counts = measure.cycles_between(fb, clock)
    delay = float(np.mean(buffered - source))
    log(f"{name}: clk_div {frequency / 1e9:.4f} GHz at vi {vi_start:.4f} V, fb edges at "
        + ", ".join(f"{edge * 1e9:.2f}" for edge in fb) + f" ns, {counts.tolist()} clock cycles between them, "
        f"reference buffer {delay * 1e12:.0f} ps, tail gates {tail * 1e3:+.3f} mV off their diode over the second half")
    return fb, frequency, delay + EDGE / 2, tail, float(wave[TAIL_NODE][0])


def tuned_start(environment, folder, band, vi_start, ki_hz_per_v, trim_code):
    """Pre-runs at the model's vi, then until the oscillator is within 1 MHz of the target and its tail gates settled.

    The ring's start kicks its tail gates, which then relax through the tail bias filter for microseconds.
    Each pre-run after the first starts the tail gates where the run before started them, less the offset
    that run left over its second half, so that the kick brings them to their diode's level."""
    tried = []
    volts, tail_level = vi_start, None
    for attempt in range(TUNING_TRIES):
        fb, frequency, delay, tail, tail_at_start = pre_run(environment, folder, f"pre_{attempt}", band, volts,
                                                            trim_code, tail_level)
        tried.append((volts, tail_level, frequency))
        if abs(frequency - TARGET_HZ) <= TUNING_TOLERANCE_HZ and abs(tail) <= TAIL_TOLERANCE:
            return volts, fb, delay, tried, tail_level

        # Move vi on a secant when the last two runs started their tail gates alike, otherwise by the fitted Ki.
        if len(tried) > 1 and tried[-2][1] == tail_level and tried[-2][2] != frequency:
            (v0, _, f0), (v1, _, f1) = tried[-2:]
            volts = v1 + (TARGET_HZ - f1) * (v1 - v0) / (f1 - f0)
        else:
            volts += (TARGET_HZ - frequency) / ki_hz_per_v
        if abs(tail) > TAIL_TOLERANCE:
            tail_level = tail_at_start - tail
        log(f"oscillator {(frequency - TARGET_HZ) / 1e6:+.1f} MHz off the target and tail gates {tail * 1e3:+.3f} mV "
            f"off, vi moved to {volts:.4f} V and the tail start to {tail_level:.4f} V")
    raise RuntimeError(f"after {TUNING_TRIES} pre-runs the oscillator stays {(frequency - TARGET_HZ) / 1e6:+.1f} MHz "
                       f"off the target, its tail gates {tail * 1e3:+.3f} mV off their diode")


def step_rises(align, delay):
    """Reference source edges that put REF_CLK on fb at align, and 200 ps later from the third edge on."""
    first = -1 if align - REF_PERIOD - delay > 1e-9 else 0
    cycles = np.arange(first, STEP_RUN_CYCLES + 1)
    return align - delay + REF_PERIOD * cycles + STEP * (cycles >= LOCKED_BEFORE_STEP)


def transistor_run(environment, folder, band, vi_start, ki_hz_per_v, trim_code):
    """Run b: twelve reference cycles on transistors, started in lock, with a reference phase step."""
    level = 0.5 * float(environment["SIGNOFF_VDD"])
    vi_start, fb, delay, tried, tail_level = tuned_start(environment, folder, band, vi_start, ki_hz_per_v, trim_code)

    # Place REF_CLK on the second fb edge after the reset, and enable the PFD half a period ahead.
    align = fb[1]
    enable_at = align - REF_PERIOD / 2
    step_time = align + (LOCKED_BEFORE_STEP - 0.5) * REF_PERIOD
    stop = align + STEP_RUN_CYCLES * REF_PERIOD + 2e-9
    vectors = ["v(ref_clk)", "v(xcore.fb)", "v(xcore.clk_div)", "v(clk_out)", "v(xcore.vi)", "v(xcore.vp)",
               "v(sample)", "i(vvdda)", "i(vvddd)"]
    vectors += [TAIL_NODE, DIODE_NODE]
    body = core_deck(environment, band, vi_start, step_rises(align, delay), enable_at, trim_code, tail_level)
    body.insert(-1, ".save " + " ".join(vectors))
    tail_text = "at its diode" if tail_level is None else f"at {tail_level:.4f} V"
    log(f"step run: band {band}, vi {vi_start:.4f} V, tail gates {tail_text}, REF_CLK on fb at {align * 1e9:.3f} ns, "
        f"{STEP * 1e12:.0f} ps step at {step_time * 1e9:.1f} ns, {stop * 1e9:.0f} ns in all")
    run_ngspice(folder, "step", "\n".join(body + control_block(stop, vectors, "step.txt")))

    wave = measure.read_table(folder / "step.txt")
    time = wave["time"]
    ref = edges(wave, "v(ref_clk)", level)
    errors = measure.edge_errors(ref[ref > enable_at], edges(wave, "v(xcore.fb)", level), REF_PERIOD)
    fb = edges(wave, "v(xcore.fb)", level)
    counts = measure.cycles_between(fb[fb > enable_at], edges(wave, "v(xcore.clk_div)", level))
    response = measure.step_response(errors, step_time)
    sign = measure.correction_sign(errors, step_time, time, wave["v(xcore.vp)"], REF_PERIOD)
    duty = measure.duty_cycle(time, wave["v(clk_out)"], level, stop - 100e-9)
    fout = measure.frequency(time, wave["v(clk_out)"], level, stop - 100e-9)
    current = -(wave["i(vvdda)"] + wave["i(vvddd)"])
    power = measure.average_power(time, current, float(environment["SIGNOFF_VDD"]), align, stop)
    tally = pump_measure.sampler_decisions(time, wave["v(ref_clk)"], wave["v(xcore.fb)"], wave["v(sample)"], level,
                                           enable_at, REF_PERIOD, pump_measure.SAMPLER_RESOLUTION)
    agreement = pump_measure.sampler_agreement([tally], AGREEMENT_CYCLES)

    index = measure.step_index(errors, step_time)
    tail = [tail_offset(wave, align, align + REF_PERIOD), tail_offset(wave, stop - REF_PERIOD, stop)]
    log(f"tail gates {tail[0] * 1e3:+.3f} mV off their diode in the first reference cycle and {tail[1] * 1e3:+.3f} mV "
        f"in the last")
    for cycle, ((edge, error), count) in enumerate(zip(errors, counts)):
        vp = np.mean(wave["v(xcore.vp)"][(time >= edge) & (time < edge + REF_PERIOD)])
        marker = " step" if cycle == index else ""
        log(f"cycle {cycle - index:+3d} at {edge * 1e9:7.2f} ns: {count} clock cycles, error {error * 1e12:8.2f} ps, "
            f"vp {vp:.4f} V{marker}")
    return {
        "band": band, "vi_start": vi_start, "tried": tried, "align": align,
        "errors": errors, "counts": counts, "response": response, "sign": sign, "index": index,
        "duty": duty, "fout": fout, "power": power, "vi_end": float(wave["v(xcore.vi)"][-1]),
        "baseline": float(np.mean(errors[:index, 1])), "tail": tail,
        "agreement": agreement,
    }


def settling_run(environment, folder):
    """Run a: the behavioural loop fitted at this corner, from preset codes with a 1 ns phase error."""
    log("fitting the model at this corner")
    fitted = fit.fit_corner(environment, folder / "fit")
    trim_code = balancing_code(fitted)
    log(f"trim code {trim_code} returns the fitted leakage ({fitted.leak_a * 1e9:.2f} nA out of vi) and the pumps' "
        f"charge of a cycle in phase ({fitted.cycle_charge_vi_c * 1e15:.3f} fC into vi)")
    log("settling the behavioural loop")
    settled = behavioural.settle(fitted, MODULUS, folder / "model", initial_error_s=INITIAL_ERROR,
                                 trim_code=trim_code, cycle_charges=True)
    return fitted, settled, trim_code


def model_step(fitted, folder, run, trim_code):
    """The fitted model's response to the same step, started from the transistor run's state."""
    offset = run["tried"][-1][2] - TARGET_HZ
    start = behavioural.StartState(vi=run["vi_start"], vp=fitted.v_pref, error_s=float(run["errors"][0, 1]),
                                   freq_offset_hz=offset, trim_code=trim_code, cycle_charges=True)
    log(f"model step run from vi {start.vi:.4f} V, vp {start.vp:.4f} V, error {start.error_s * 1e12:.1f} ps, "
        f"oscillator {offset / 1e6:+.2f} MHz")
    result = behavioural.step_response(fitted, MODULUS, folder / "model", start, step_s=STEP,
                                       step_after_cycles=LOCKED_BEFORE_STEP, cycles=STEP_RUN_CYCLES)
    errors = np.asarray(result.errors_s)
    return errors[LOCKED_BEFORE_STEP:] - np.mean(errors[:LOCKED_BEFORE_STEP]), result.cpu_s


def main():
    environment = os.environ
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER"):
        if key not in environment:
            raise SystemExit(f"loop: {key} is not set; run this bench through signoff")
    folder = Path(environment["SIGNOFF_DIR"])
    corner = environment["SIGNOFF_CORNER"]

    # Settle on the model
    fitted, settled, trim_code = settling_run(environment, folder)
    band = fitted.lock_band[MODULUS]
    vi_offset = settled.vi_mean - fitted.lock_vi[MODULUS]
    vp_offset = settled.vp_mean - fitted.v_pref
    log(f"run a: {settled.locked_cycles} locked cycles, band {band}, over the last ten cycles vi {settled.vi_mean:.4f} V "
        f"({vi_offset * 1e3:+.2f} mV off the fit's lock point) and vp {vp_offset * 1e3:+.3f} mV off v_pref")

    # Step on transistors
    # vp starts at its DC level, because the end sample of run a can fall inside a pump pulse
    # and vp's mean in lock is v_pref to within a microvolt.
    run = transistor_run(environment, folder, band, settled.vi_mean, fitted.ki_hz_per_v[MODULUS], trim_code)
    if run["index"] != LOCKED_BEFORE_STEP or len(run["errors"]) != STEP_RUN_CYCLES + 1:
        raise RuntimeError(f"run b paired {len(run['errors'])} reference edges with fb, the step at edge {run['index']}")

    # Compare with the model
    model, step_cpu = model_step(fitted, folder, run, trim_code)
    mismatch = measure.step_mismatch(model, run["response"], -STEP)
    for cycle, (transistors, behaviour) in enumerate(zip(run["response"], model)):
        log(f"after the step, cycle {cycle:2d}: transistors {transistors * 1e12:8.2f} ps, model {behaviour * 1e12:8.2f} ps")

    counted = bool(np.all(run["counts"] == MODULUS)) and len(run["counts"]) >= STEP_RUN_CYCLES
    held = counted and run["sign"] == 1
    log(f"run b: {'every' if counted else 'not every'} reference cycle holds {MODULUS} clock cycles, "
        f"correction sign {run['sign']:+d}")
    log(f"locked_cycles: run a, the behavioural loop fitted at {corner}, kept only when run b holds the count and the sign")
    log("vi_offset_mv: the vi run b tuned on the transistors for 1.0 GHz, less the fit's lock point (R20)")
    log("model_vi_offset_mv, model_vp_offset_mv: run a's means over its last ten cycles, less the fit's lock vi and v_pref")
    log("tail_start_mv, tail_end_mv: run b's tail gates less their diode over its first and last reference cycle")
    log(f"duty_pct, power_mw, fb_cycles_min, fb_cycles_max, correction_sign: run b, schematic transistors at {corner}")
    log(f"sampler_agree_pct: run b, the sampler's q at each falling REF_CLK edge against the sign of the edge error, "
        f"in cycles beyond {pump_measure.SAMPLER_RESOLUTION * 1e12:.0f} ps")
    log("fit_cpu_s, model_cpu_s, transistor_cpu_s: the fit, run a with the model's step run, and run b")
    log(f"step_mismatch_pct: run b against the fitted model started from run b's state, on the same {STEP * 1e12:.0f} ps step")

    print(f"model_locked_cycles = {settled.locked_cycles}")
    print(f"locked_cycles = {settled.locked_cycles if held else 0}")
    print(f"band = {band}")
    print(f"trim_code = {trim_code}")
    print(f"vi_start_v = {run['vi_start']:.4f}")
    print(f"vi_fit_v = {fitted.lock_vi[MODULUS]:.4f}")
    print(f"vi_offset_mv = {(run['vi_start'] - fitted.lock_vi[MODULUS]) * 1e3:.1f}")
    print(f"vi_end_v = {run['vi_end']:.4f}")
    print(f"model_vi_offset_mv = {vi_offset * 1e3:.2f}")
    print(f"model_vp_offset_mv = {vp_offset * 1e3:.3f}")
    print(f"tail_start_mv = {run['tail'][0] * 1e3:.3f}")
    print(f"tail_end_mv = {run['tail'][1] * 1e3:.3f}")
    print(f"fb_cycles_min = {int(np.min(run['counts']))}")
    print(f"fb_cycles_max = {int(np.max(run['counts']))}")
    print(f"correction_sign = {run['sign']}")
    print(f"static_error_ps = {run['baseline'] * 1e12:.2f}")
    print(f"fout_ghz = {run['fout'] / 1e9:.5f}")
    print(f"duty_pct = {run['duty']:.2f}")
    print(f"power_mw = {run['power'] * 1e3:.3f}")
    print(f"sampler_agree_pct = {run['agreement'][0]:.1f}")
    print(f"sampler_cycles = {run['agreement'][1]}")
    print(f"step_mismatch_pct = {mismatch:.1f}")
    print(f"fit_cpu_s = {sum(getattr(fit.fit_corner, 'cpu', {}).values()):.0f}")
    print(f"model_cpu_s = {settled.cpu_s + step_cpu:.1f}")
    print(f"transistor_cpu_s = {sum(CPU_SECONDS):.0f}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, measure.MeasurementError) as error:
        print(f"loop: {error}", file=sys.stderr)
        sys.exit(1)

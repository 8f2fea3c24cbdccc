#!/usr/bin/env python3
# Closed loop on transistors

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
REF_PERIOD = 20e-9
TARGET_HZ = 1.0e9
MODULUS = 20
PUMP_CODES = {"ip": 8, "ii": 8}
TRIM_CODE = 64
BANDS = range(16)
TUNE_TIME = 40e-9
TUNE_SKIP = 15e-9
VI_WINDOW = (0.75, 1.25)
ENABLE_AT = 60e-9
INITIAL_ERROR = 1e-9
SETTLE = 1.5e-6
MAX_STEP = 20e-12
REF_BUFFER_DELAY = 180e-12
TRANSISTOR_CORNERS = ("tt",)


def log(message):
    print(f"loop: {message}", flush=True)


def bits(name, value, width):
    return {f"{name}{bit}": (value >> bit) & 1 for bit in range(width)}


def top_subcircuit():
    """The top wiring without its block includes, which the sign-off netlist replaces."""
    text = (ROOT / "circuits" / "bearclk.sp").read_text()
    return "\n".join(line for line in text.splitlines() if not line.lower().startswith(".include"))


CPU_SECONDS = []


def run_ngspice(folder, name, body):
    deck = folder / f"{name}.sp"
    deck.write_text(body)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    spent = after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime
    CPU_SECONDS.append(spent)
    # A singular-matrix warning during source stepping is not fatal, so only errors and aborts count.
    failure = re.search(r"(?im)^.*(\berror\b|simulation interrupted|timestep too small|aborted).*$", done.stdout + done.stderr)
    if done.returncode != 0 or failure:
        reason = failure.group(0).strip() if failure else f"exit {done.returncode}"
        raise RuntimeError(f"ngspice run {name} failed: {reason}; see {folder / (name + '.log')}")


def header(environment):
    return "\n".join([
        f".include {environment['SIGNOFF_HEADER']}",
        f".include {environment['SIGNOFF_NETLIST']}",
        ".include " + str(Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"),
        # A 1 TOhm shunt on every node lets the operating point converge at ff_cold, and adds 1 pA at vi.
        ".option num_threads=1 method=trap rshunt=1e12",
    ])


def supplies():
    return "\n".join([
        "vvdda vdda 0 {vdd}",
        "vvddd vddd 0 {vdd}",
        "vvssa vssa 0 0",
        "vvssd vssd 0 0",
        "vvclk vclk 0 {vdd}",
    ])


def control_sources(levels):
    """Static control bits from the logic, each a source with a 1 kOhm output resistance."""
    lines = []
    for name, level in levels.items():
        lines.append(f"vctl_{name} ctl_{name} 0 {{{level}*vdd}}")
        lines.append(f"rctl_{name} ctl_{name} {name} 1k")
    return "\n".join(lines)


def tuning_deck(environment, band, volts):
    """Oscillator, bias and output stage open loop, with vi forced by a source."""
    levels = {"en": 1, **bits("band", band, 4), **bits("p", MODULUS, 5)}
    body = [
        "* loop tuning",
        header(environment),
        supplies(),
        control_sources(levels),
        "xbias en ib_pp ib_ip ib_rep ib_vco ib_buf v_pref v_preset vdda vssa bias",
        f"vvi vi 0 {volts}",
        "xvco v_pref vi band3 band2 band1 band0 ib_vco outp outn vdda vssa vco",
        "xbuf outp outn ib_buf clk_out clk_div vdda vssa vddd vssd output_buffer",
        "xdiv clk_div p4 p3 p2 p1 p0 fb vddd vssd divider",
        "cload clk_out 0 50f",
        "* idle bias outputs",
        "rpp ib_pp vdda 60k",
        "rip ib_ip vdda 60k",
        "rrep ib_rep vdda 60k",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran 10p {TUNE_TIME:.3e} 0 {MAX_STEP}",
        f"wrdata tune_{band}_{volts}.txt v(clk_out)",
        ".endc",
        ".end",
    ]
    return "\n".join(body)


def tuning_point(environment, folder):
    """Choose the band and vi that give the target, as the band search does."""
    level = 0.5 * float(environment["SIGNOFF_VDD"])
    found = {}

    def measured(points):
        fresh = [point for point in points if point not in found]
        # Run each point in a fresh process, because an altered deck can stall in its next operating point.
        for band, volts in fresh:
            run_ngspice(folder, f"tune_{band}_{volts}", tuning_deck(environment, band, volts))
        for band, volts in fresh:
            wave = measure.read_table(folder / f"tune_{band}_{volts}.txt")
            found[band, volts] = measure.frequency(wave["time"], wave["v(clk_out)"], level, TUNE_SKIP)
            log(f"band {band} at vi {volts} V: {found[band, volts] / 1e9:.3f} GHz")
        return [found[point] for point in points]

    # Search bands at v_preset
    low, high = BANDS[0], BANDS[-1]
    while low < high:
        middle = (low + high) // 2
        if measured([(middle, 1.0)])[0] > TARGET_HZ:
            low = middle + 1
        else:
            high = middle

    # Keep the nearer neighbour
    candidates = [band for band in (low - 1, low) if band in BANDS]
    measured([(band, 1.0) for band in candidates])
    band = min(candidates, key=lambda b: abs(found[b, 1.0] - TARGET_HZ))

    # Interpolate vi in the band
    slow, fast = measured([(band, VI_WINDOW[0]), (band, VI_WINDOW[1])])
    curve = [slow, found[band, 1.0], fast]
    if not curve[0] <= TARGET_HZ <= curve[2]:
        raise RuntimeError(f"band {band} does not reach the target inside the vi window")
    guess = float(np.interp(TARGET_HZ, curve, (VI_WINDOW[0], 1.0, VI_WINDOW[1])))

    # Refine on a secant, because the tuning curve bends
    low_v, high_v = round(guess - 0.01, 4), round(guess + 0.01, 4)
    low_f, high_f = measured([(band, low_v), (band, high_v)])
    return band, low_v + (TARGET_HZ - low_f) * (high_v - low_v) / (high_f - low_f)


def loop_deck(environment, band, vi_start, ref_delay, enable_at):
    levels = {
        "en": 1, "preset": 0, "trial": 0,
        **bits("band", band, 4), **bits("ip", PUMP_CODES["ip"], 4), **bits("ii", PUMP_CODES["ii"], 4),
        **bits("trim", TRIM_CODE, 7), **bits("p", MODULUS, 5),
    }
    ports = ("vdda vssa vddd vssd ref_clk clk_out en pfd_en preset band3 band2 band1 band0 ip3 ip2 ip1 ip0 "
             "ii3 ii2 ii1 ii0 trim6 trim5 trim4 trim3 trim2 trim1 trim0 trial p4 p3 p2 p1 p0 sample sampleb")
    body = [
        "* bearclk closed loop",
        header(environment),
        top_subcircuit(),
        supplies(),
        control_sources(levels),
        "* reference through a kit clock buffer",
        f"vref ref_src 0 pulse(0 {{vdd}} {ref_delay:.12e} 100p 100p {REF_PERIOD / 2 - 100e-12:.4e} {REF_PERIOD:.4e})",
        "xrefbuf ref_src vssd vssd vclk vclk ref_clk sky130_fd_sc_hd__clkbuf_4",
        "* phase detector enable",
        f"vpfd_en pfd_en_src 0 pwl(0 0 {enable_at:.12e} 0 {enable_at + 100e-12:.12e} {{vdd}})",
        "rpfd_en pfd_en_src pfd_en 1k",
        f"xcore vdda vssa vddd vssd ref_clk clk_out en pfd_en preset {ports.split(' ', 9)[9]} bearclk",
        "cload clk_out vssd 50f",
        "cload_sample sample vssd 5f",
        "cload_sampleb sampleb vssd 5f",
        f".ic v(xcore.vi)={vi_start:.4f}",
    ]
    return body


def open_deck(environment, band, vi_start):
    body = loop_deck(environment, band, vi_start, 1.0, 1.0)
    body += [
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran 10p {ENABLE_AT + 25e-9:.4e} 0 {MAX_STEP}",
        "wrdata open.txt v(xcore.fb)",
        ".endc",
        ".end",
    ]
    return "\n".join(body)


def closed_deck(environment, band, vi_start, ref_delay, enable_at):
    body = loop_deck(environment, band, vi_start, ref_delay, enable_at)
    stop = enable_at + SETTLE
    body += [
        ".save v(ref_clk) v(xcore.fb) v(clk_out) v(xcore.vi) v(xcore.vp) i(vvdda) i(vvddd)",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran 10p {stop:.4e} 0 {MAX_STEP}",
        "wrdata closed.txt v(ref_clk) v(xcore.fb) v(clk_out) v(xcore.vi) v(xcore.vp) i(vvdda) i(vvddd)",
        ".endc",
        ".end",
    ]
    return "\n".join(body)


def plot(folder, wave, errors, corner):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True)
    top.plot(errors[:, 0] * 1e6, errors[:, 1] * 1e12, ".-", markersize=3)
    top.axhspan(-100, 100, color="0.9")
    top.set_ylabel("fb - ref (ps)")
    top.set_title(f"bearclk closed loop on transistors, N = {MODULUS}, {corner}")
    bottom.plot(wave["time"] * 1e6, wave["v(xcore.vi)"], label="vi")
    bottom.plot(wave["time"] * 1e6, wave["v(xcore.vp)"], label="vp", alpha=0.6)
    bottom.set_ylabel("V")
    bottom.set_xlabel("time (us)")
    bottom.legend()
    figure.tight_layout()
    figure.savefig(folder / "lock_transient.png", dpi=80)


def main():
    environment = os.environ
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER"):
        if key not in environment:
            raise SystemExit(f"loop: {key} is not set; run this bench through signoff")
    # Run the transistor loop at tt only, because a corner costs over 40 CPU-minutes and
    # the two-run method that stands in for it at the other corners is not built yet.
    if environment["SIGNOFF_CORNER"] not in TRANSISTOR_CORNERS:
        raise SystemExit(f"loop: the transistor loop is not run at {environment['SIGNOFF_CORNER']}; "
                         "it runs at tt only until the two-run method for the other corners is built")
    folder = Path(environment["SIGNOFF_DIR"])
    vdd = float(environment["SIGNOFF_VDD"])
    level = vdd / 2

    # Find band and vi
    log("searching the band for 1.0 GHz")
    band, vi_start = tuning_point(environment, folder)
    log(f"band {band}, vi {vi_start:.3f} V")

    # Run open loop to place the reference
    run_ngspice(folder, "open", open_deck(environment, band, vi_start))
    wave = measure.read_table(folder / "open.txt")
    fb_edges = measure.crossings(wave["time"], wave["v(xcore.fb)"], level)
    after = fb_edges[fb_edges > ENABLE_AT]
    if len(after) == 0:
        raise RuntimeError("the divider gave no edge after the enable time")
    # The enable leads the chosen fb edge by half a period, so the fb edge before it falls outside.
    enable_at = after[0] - REF_PERIOD / 2
    ref_delay = after[0] - INITIAL_ERROR - REF_BUFFER_DELAY
    log(f"first fb edge after {ENABLE_AT * 1e9:.0f} ns at {after[0] * 1e9:.3f} ns, reference placed {INITIAL_ERROR * 1e9:.1f} ns ahead")

    # Close the loop
    log(f"closing the loop for {SETTLE * 1e6:.1f} us")
    run_ngspice(folder, "closed", closed_deck(environment, band, vi_start, ref_delay, enable_at))
    wave = measure.read_table(folder / "closed.txt")
    time_axis = wave["time"]
    ref_edges = measure.crossings(time_axis, wave["v(ref_clk)"], level)
    fb_edges = measure.crossings(time_axis, wave["v(xcore.fb)"], level)
    errors = measure.edge_errors(ref_edges[ref_edges > enable_at], fb_edges, REF_PERIOD)
    locked = measure.locked_cycles(errors[:, 1])
    stop = time_axis[-1]
    duty = measure.duty_cycle(time_axis, wave["v(clk_out)"], level, stop - 100e-9)
    fout = measure.frequency(time_axis, wave["v(clk_out)"], level, stop - 100e-9)
    current = -(wave["i(vvdda)"] + wave["i(vvddd)"])
    power = measure.average_power(time_axis, current, vdd, stop - 500e-9, stop)
    plot(folder, wave, errors, environment["SIGNOFF_CORNER"])

    print(f"band = {band}")
    print(f"vi_start_v = {vi_start:.4f}")
    print(f"first_error_ps = {errors[0, 1] * 1e12:.1f}")
    print(f"static_error_ps = {errors[-1, 1] * 1e12:.2f}")
    print(f"vi_end_v = {wave['v(xcore.vi)'][-1]:.4f}")
    print(f"fout_ghz = {fout / 1e9:.5f}")
    print(f"locked_cycles = {locked}")
    print(f"duty_pct = {duty:.2f}")
    print(f"power_mw = {power * 1e3:.3f}")
    print(f"loop_cpu_s = {sum(CPU_SECONDS):.0f}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, measure.MeasurementError) as error:
        print(f"loop: {error}", file=sys.stderr)
        sys.exit(1)

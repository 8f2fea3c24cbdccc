#!/usr/bin/env python3
# Model fit at one corner

import concurrent.futures
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.append(str(ROOT / "benches"))
import params  # noqa: E402
from params import MODULI, BandCurve, Fit  # noqa: E402
import behavioural  # noqa: E402
import loop_gain  # noqa: E402
import measure  # noqa: E402


REF_HZ = 50e6
MEASURED_MODULI = (10, 20)
BANDS = range(16)
CODES = range(16)
VI_LOW, VI_HIGH = 0.75, 1.25
VI_STEP = 0.02
VP_STEP = 0.05
STARTUP = 3.5e-9
SETTLE = 2.0e-9
WINDOW = 3.0e-9
EDGE = 20e-12
MAX_STEP = 20e-12
TRIM_ZERO = 64
CODE_MAX_STEP = 10e-9
COARSE_STEP = 0.25
COARSE_START = 1e-6
COARSE_TIME = 30e-6
CODE_SETTLE = 150e-9
REQUEST_HOLD = 60e-9
MEASURE_HOLD = 20e-9
AC_STEP = 0.4e6
AC_POINTS = 50
PFD_FIRST = 2e-9
PFD_IDLE = 0.8e-9
CYCLE_LEAD = 1.5e-9
SKEWS = tuple(value * 1e-12 for value in (-200, -100, -50, -20, -10, -5, -2, 0, 2, 5, 10, 20, 50, 100, 200))
GAIN_WINDOW = 10e-12
LEAD_CYCLES = 3
IDLE_LIMIT = 1e-6
SKEW_MAX_STEP = 50e-12
DIVIDER_CLOCK_LOAD = 20e-15
PUMP_CODES_HEADER = ROOT / "rtl" / "pump_codes.svh"
RECORDS = ROOT / "model" / "fits"
RECORD_MODULUS = 20


class FitError(RuntimeError):
    pass


# waveform measurements

def segment_frequency(time_axis, wave, start, stop):
    """Frequency of a differential wave between start and stop, from its zero crossings."""
    edges = np.concatenate([measure.crossings(time_axis, wave, 0.0, rising=True),
                            measure.crossings(time_axis, wave, 0.0, rising=False)])
    edges = np.sort(edges[(edges >= start) & (edges <= stop)])
    if len(edges) < 3:
        raise FitError(f"fewer than three crossings between {start * 1e9:.2f} and {stop * 1e9:.2f} ns")
    # Use whole periods where there are enough, so a duty error of the half cycles cancels.
    if len(edges) >= 5:
        count = (len(edges) - 1) // 2 * 2
        return count / 2 / (edges[count] - edges[0])
    return (len(edges) - 1) / 2 / (edges[-1] - edges[0])


def pulse_widths(time_axis, wave, level, start, stop):
    """Widths of the high pulses of wave that both start and end between start and stop."""
    rises = measure.crossings(time_axis, wave, level, rising=True)
    falls = measure.crossings(time_axis, wave, level, rising=False)
    widths = []
    for rise in rises[(rises >= start) & (rises <= stop)]:
        after = falls[falls > rise]
        if len(after) and after[0] <= stop:
            widths.append(after[0] - rise)
    return np.array(widths)


def settling_time(time_axis, current, start, tolerance):
    """Time after start from which current stays within tolerance of its final value."""
    inside = time_axis >= start
    if np.count_nonzero(inside) < 3:
        raise FitError("no samples after the step")
    times = time_axis[inside]
    error = np.abs(current[inside] - current[inside][-1])
    outside = np.nonzero(error > tolerance)[0]
    if len(outside) == 0:
        return 0.0
    settled = times[outside[-1] + 1] - start if outside[-1] < len(times) - 1 else math.inf
    # Demand the last fifth of the run inside the band, because a slow tail is always near its own end value.
    if settled > 0.8 * (times[-1] - start):
        raise FitError("the current has not settled by the end of the run")
    return settled


def cycle_charge(time_axis, current, start, stop, idle=PFD_IDLE):
    """Charge of current between start and stop, less its mean over the idle stretch after start."""
    time_axis, current = np.asarray(time_axis, dtype=float), np.asarray(current, dtype=float)
    if len(time_axis) != len(current) or not np.all(np.isfinite(current)):
        raise FitError("the pump current is garbled")
    if len(time_axis) < 2 or time_axis[0] > start or time_axis[-1] < stop - 1e-13:
        raise FitError(f"the pump current does not cover {start * 1e9:.2f} to {stop * 1e9:.2f} ns")
    inside = (time_axis >= start) & (time_axis <= stop)
    baseline = idle_current(time_axis, current, start, idle)
    return float(np.trapezoid(current[inside] - baseline, time_axis[inside]))


def idle_current(time_axis, current, start, idle=PFD_IDLE):
    """Mean of current over the idle stretch after start."""
    quiet = (time_axis >= start) & (time_axis <= start + idle)
    if np.count_nonzero(quiet) < 2:
        raise FitError("no samples in the idle stretch before the pulses")
    return float(np.trapezoid(current[quiet], time_axis[quiet]) / (time_axis[quiet][-1] - time_axis[quiet][0]))


def capacitance(admittance_imag, frequency):
    """Capacitance from the imaginary part of an admittance at frequency."""
    value = admittance_imag / (2 * math.pi * frequency)
    if not value > 0:
        raise FitError(f"admittance at {frequency:g} Hz is not capacitive ({value:g} F)")
    return value


def lock_point(curves, target):
    """The band the search keeps for target, and the vi that gives target in it.

    The search compares the bands at v_preset and keeps the one nearest the target,
    as the band search with its neighbour check does. vi comes from a quadratic
    through the band's own points."""
    band = min(curves, key=lambda b: abs(curves[b].freq_hz[curves[b].preset_index] - target))
    curve = curves[band]
    vi, freq = np.asarray(curve.vi), np.asarray(curve.freq_hz)
    if np.any(np.diff(freq) <= 0):
        raise FitError(f"band {band} does not rise with vi")
    if not freq[0] <= target <= freq[-1]:
        raise FitError(f"band {band} does not reach {target / 1e9:.3f} GHz inside the vi window "
                       f"({freq[0] / 1e9:.3f} to {freq[-1] / 1e9:.3f} GHz)")
    coefficients = np.polyfit(vi, freq, min(2, len(vi) - 1))
    roots = np.roots(coefficients - np.array([0] * (len(coefficients) - 1) + [target]))
    roots = [root.real for root in roots if abs(root.imag) < 1e-12 and vi[0] - 1e-6 <= root.real <= vi[-1] + 1e-6]
    if len(roots) != 1:
        raise FitError(f"band {band}: no single vi for {target / 1e9:.3f} GHz")
    return band, float(roots[0])


class Curve:
    def __init__(self, vi, freq_hz, preset_index):
        self.vi = list(vi)
        self.freq_hz = list(freq_hz)
        self.preset_index = preset_index


# pump codes in use

def read_pump_codes(path=PUMP_CODES_HEADER):
    try:
        return params.read_pump_codes(path)
    except params.TableError as error:
        raise FitError(str(error)) from error


# ngspice runs

class Runner:
    def __init__(self, environment, folder, log):
        self.environment = environment
        self.folder = Path(folder)
        self.log = log
        self.cpu = {}

    def header(self, cells=False):
        lines = [
            f".include {self.environment['SIGNOFF_HEADER']}",
            f".include {self.environment['SIGNOFF_NETLIST']}",
        ]
        if cells:
            lines.append(".include " + str(Path(self.environment.get("PDK_ROOT", "/opt/pdk"))
                                           / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"))
        # A 1 TOhm shunt on every node helps the operating point at ff_cold, and adds 1 pA on vi.
        lines.append(".option rshunt=1e12")
        return "\n".join(lines)

    def run(self, name, body):
        deck = self.folder / f"fit_{name}.sp"
        deck.write_text(body)
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=self.folder,
                                   stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        output = process.stdout.read()
        process.stdout.close()
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = status = os.waitstatus_to_exitcode(status)
        self.cpu[name] = usage.ru_utime + usage.ru_stime
        (self.folder / f"fit_{name}.log").write_text(output)
        failure = re.search(r"(?im)^.*(\berror\b|simulation interrupted|timestep too small|aborted"
                            r"|no such|can't find|not found).*$", output)
        if status != 0 or failure:
            reason = failure.group(0).strip() if failure else f"exit {status}"
            raise FitError(f"ngspice run {name} failed: {reason}; see {deck.with_suffix('.log')}")
        return output


def supplies():
    return "\n".join([
        "vvdda vdda 0 {vdd}",
        "vvddd vddd 0 {vdd}",
        "vvssa vssa 0 0",
        "vvssd vssd 0 0",
    ])


def static_bits(levels):
    """Static control bits from the logic, each a source with a 1 kOhm output resistance."""
    lines = []
    for name, level in levels.items():
        lines.append(f"vctl_{name} ctl_{name} 0 {{{level}*vdd}}")
        lines.append(f"rctl_{name} ctl_{name} {name} 1k")
    return "\n".join(lines)


def bits(name, value, width):
    return {f"{name}{bit}": (value >> bit) & 1 for bit in range(width)}


def printed(output, name):
    """The value ngspice printed as 'name = value', exactly once."""
    values = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)\s*$", output)
    if len(values) != 1:
        raise FitError(f"ngspice printed {name} {len(values)} times")
    try:
        value = float(values[0])
    except ValueError:
        raise FitError(f"garbled value for {name}: {values[0]}") from None
    if not math.isfinite(value):
        raise FitError(f"{name} is not finite")
    return value


# oscillator tuning

def pwl(points):
    return " ".join(f"{t:.6e} {v:.6g}" for t, v in points)


def ring_start(prefix=""):
    """Initial conditions that hold the ring nodes near their balance while the operating point is found.

    Without them the solver can place the ring above the supply, where it never starts.
    The 80 mV offsets start the ring; offsets of 0.3 V left it static at ff_hot."""
    levels = (("outp", 0.49), ("outn", 0.41), ("xvco.s1p", 0.41), ("xvco.s1n", 0.49),
              ("xvco.s2p", 0.45), ("xvco.s2n", 0.45))
    return ".ic " + " ".join(f"v({prefix}{node})={volts}" for node, volts in levels)


def tuning_deck(runner, runs, name):
    """Oscillator with bias and output buffer, one transient for each run.

    A run is (band, scale, segments), each segment (vi, vp offset). vi is absolute, or
    for None the bias block's own v_preset. Every run starts from its own operating
    point, so the band bank's plates start at their DC levels."""
    count = max(len(segments) for _, _, segments in runs)
    kicks = " ".join(f"{{ts*{segment_start(index):.4e}+{offset:.3e}}} {level}"
                     for index in range(count)
                     for offset, level in ((0.1e-9, 0), (0.15e-9, 50e-6), (0.3e-9, 50e-6), (0.35e-9, 0)))
    parameters = [f"b{bit}=0" for bit in range(4)] + ["ts=1"]
    parameters += [f"{kind}{index}=0" for index in range(count) for kind in ("fix", "rel", "off")]
    body = [
        f"* fit {name}",
        runner.header(),
        ".param " + " ".join(parameters),
        supplies(),
        static_bits({"en": 1, **{f"band{bit}": f"b{bit}" for bit in range(4)}}),
        "xbias en ib_pp ib_ip ib_rep ib_vco ib_buf v_pref v_preset vdda vssa bias",
        "rpp ib_pp vdda 60k",
        "rip ib_ip vdda 60k",
        "rrep ib_rep vdda 60k",
    ]

    # stepped levels
    for kind in ("fix", "rel", "off"):
        points = []
        for index in range(count):
            begin = f"{{ts*{segment_start(index):.4e}+{EDGE if index else 0:.1e}}}"
            end = f"{{ts*{segment_start(index + 1):.4e}}}"
            points.append(f"{begin} {{{kind}{index}}} {end} {{{kind}{index}}}")
        body.append(f"v{kind} w{kind} 0 pwl({' '.join(points)})")
    body += [
        "bvi vi 0 v = v(wfix) + v(wrel)*v(v_preset)",
        "evp vp v_pref woff 0 1",
        "xvco vp vi band3 band2 band1 band0 ib_vco outp outn vdda vssa vco",
        "xbuf outp outn ib_buf clk_out clk_div vdda vssa vddd vssd output_buffer",
        "cload clk_out vssd 50f",
        f"cdiv clk_div vssd {DIVIDER_CLOCK_LOAD:.3g}",
        "* start kicks, because the ring is symmetric and a stalled ring has nothing to grow from",
        f"ikickp 0 outp pwl({kicks})",
        f"ikickn outn 0 pwl({kicks})",
        ring_start(),
        ".save v(outp) v(outn) v(v_pref) v(v_preset)",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option method=trap",
    ]
    windows = []
    for number, (band, scale, segments) in enumerate(runs):
        body += [f"alterparam b{bit} = {(band >> bit) & 1}" for bit in range(4)]
        body.append(f"alterparam ts = {scale:.4g}")
        for index in range(count):
            volts, offset = segments[min(index, len(segments) - 1)]
            body.append(f"alterparam fix{index} = {0.0 if volts is None else volts:.6g}")
            body.append(f"alterparam rel{index} = {1 if volts is None else 0}")
            body.append(f"alterparam off{index} = {offset:.6g}")
        stop = scale * segment_start(len(segments))
        body += [
            "reset",
            f"tran 10p {stop:.6e} 0 {MAX_STEP * scale:.4e}",
            f"wrdata fit_{name}_{number}.txt v(outp)-v(outn)",
            "let vpref_end = v(v_pref)[length(v_pref)-1]",
            "let vpreset_end = v(v_preset)[length(v_preset)-1]",
            f"echo \"v_pref_{number} = $&vpref_end\"",
            f"echo \"v_preset_{number} = $&vpreset_end\"",
            "destroy all",
        ]
        windows.append([(scale * (segment_start(index + 1) - WINDOW), scale * segment_start(index + 1))
                        for index in range(len(segments))])
    body += [".endc", ".end"]
    return "\n".join(body), windows


def segment_start(index):
    """Start of segment index in a run at unit scale. The first segment also holds the ring's start-up."""
    return 0.0 if index == 0 else STARTUP + index * (SETTLE + WINDOW)


def run_tuning(runner, runs, name):
    deck, windows = tuning_deck(runner, runs, name)
    output = runner.run(name, deck)
    results = []
    for number, run_windows in enumerate(windows):
        wave = measure.read_table(runner.folder / f"fit_{name}_{number}.txt")
        columns = [key for key in wave if key != "time"]
        if len(columns) != 1:
            raise FitError(f"fit_{name}_{number}.txt holds {len(columns)} waves")
        try:
            frequencies = [segment_frequency(wave["time"], wave[columns[0]], start, stop)
                           for start, stop in run_windows]
        except FitError as error:
            raise FitError(f"run {number} of {name}: {error}") from None
        results.append((frequencies, printed(output, f"v_pref_{number}"), printed(output, f"v_preset_{number}")))
    return results


# pumps, filter, integrating node and leakage

def blocks_schedule(ip_code, ii_code):
    """Held states of the blocks transient: (name, length, levels) with the codes and pump requests."""
    rest = {"ip": ip_code, "up": 0, "dn": 0}
    steps = [("rest", CODE_SETTLE, rest)]
    for code in CODES:
        held = {**rest, "ip": code}
        steps += [(f"idle_{code}", CODE_SETTLE, held),
                  (f"up_{code}", REQUEST_HOLD, {**held, "up": 1}),
                  (f"dn_{code}", REQUEST_HOLD, {**held, "dn": 1})]
    return steps


def integral_codes(ii_code):
    return (ii_code, 15 if ii_code < 12 else 5)


def integral_currents(output, ii_code):
    """Up and dn currents of every code, from two measured codes and the pump's linear code."""
    measured = {}
    for code in integral_codes(ii_code):
        idle = printed(output, f"ii_idle_{code}")
        measured[code] = (printed(output, f"ii_up_{code}") - idle, idle - printed(output, f"ii_dn_{code}"))
    (low, low_currents), (high, high_currents) = sorted(measured.items())
    up, dn = [], []
    for current_low, current_high, currents in ((low_currents[0], high_currents[0], up),
                                                (low_currents[1], high_currents[1], dn)):
        unit = (current_high - current_low) / (high - low)
        if not unit > 0 or not current_low > 0:
            raise FitError("integral pump current has the wrong sign or does not rise with the code")
        offset = current_low - unit * low
        currents += [max(0.0, offset + unit * code) if code else 0.0 for code in CODES]
        currents[low], currents[high] = current_low, current_high
    return np.array(up), np.array(dn)


def blocks_deck(runner, vdd, ip_code, ii_code):
    """Pumps, compensation paths and filter on the bias block, with AC runs and one transient.

    The transient steps the codes and pump requests. DC sweeps are avoided, because
    every sweep point of this circuit falls back to gmin stepping and costs 3 s."""
    steps = blocks_schedule(ip_code, ii_code)
    signals = {f"ip{bit}": [] for bit in range(4)}
    signals.update({name: [] for name in ("up", "upb", "dn", "dnb")})
    windows, now = {}, 0.0
    for name, length, levels in steps:
        values = {"up": levels["up"], "upb": 1 - levels["up"], "dn": levels["dn"], "dnb": 1 - levels["dn"]}
        values.update(bits("ip", levels["ip"], 4))
        for signal, level in values.items():
            signals[signal] += [(now + (1e-9 if now else 0.0), level * vdd), (now + length, level * vdd)]
        windows[name] = (now + length - MEASURE_HOLD, now + length)
        now += length
    stop = now
    sources = []
    for signal, points in signals.items():
        sources.append(f"vctl_{signal} ctl_{signal} 0 pwl({pwl(points)})")
        sources.append(f"rctl_{signal} ctl_{signal} {signal} 1k")
    body = [
        "* fit blocks",
        runner.header(),
        supplies(),
        static_bits({"en": 1, "preset": 0, "trial": 0, "idle_up": 0, "idle_upb": 1, **bits("ipb", ip_code, 4),
                     **bits("trim", TRIM_ZERO, 7), **bits("ii", ii_code, 4),
                     "up_i": 0, "upb_i": 1, "dn_i": 0, "dnb_i": 1}),
        *sources,
        "xbias en ib_pp ib_ip ib_rep ib_vco ib_buf v_pref v_preset vdda vssa bias",
        "rvco ib_vco vdda 60k",
        "rbuf ib_buf vdda 60k",
        "* proportional pump into vp held at v_pref",
        "vib_pp ib_pp ib_pp_pump 0",
        "xpp up upb dn dnb ip3 ip2 ip1 ip0 ib_pp_pump v_pref vp vdda vssa proportional_pump",
        "vvp vp v_pref 0",
        "* integral pump, replica and trim DAC on vi held at v_preset",
        "xip up_i upb_i dn_i dnb_i ii3 ii2 ii1 ii0 ib_ip preset v_preset vi i_trim vdda vssa integral_pump",
        "xrep vi ib_rep en vdda vssa leak_replica",
        "xdac vi trim6 trim5 trim4 trim3 trim2 trim1 trim0 trial i_trim en vdda vssa trim_dac",
        "evi vi_held 0 v_preset 0 1",
        "vvi vi vi_held dc 0 ac 1",
        "cw_vi vi vssa 6f",
        "* free filter on a second bias block, for R, Cr and v_pref's impedance",
        "xbias2 en ib_pp2 ib_ip2 ib_rep2 ib_vco2 ib_buf2 v_pref2 v_preset2 vdda vssa bias",
        "rip2 ib_ip2 vdda 60k",
        "rrep2 ib_rep2 vdda 60k",
        "rvco2 ib_vco2 vdda 60k",
        "rbuf2 ib_buf2 vdda 60k",
        "xpp2 idle_up idle_upb idle_up idle_upb ipb3 ipb2 ipb1 ipb0 ib_pp2 v_pref2 vp2 vdda vssa proportional_pump",
        "iacvp 0 vp2 dc 0 ac 1",
        "iacpref 0 v_pref2 dc 0 ac 0",
        "cw_vp2 vp2 vssa 4f",
    ]
    control = [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option method=trap",

        "* admittances at the codes in use",
        f"ac lin {AC_POINTS} {AC_STEP:g} {AC_STEP * AC_POINTS:g}",
        "wrdata fit_admittance.txt -imag(i(vvi)) real(1/v(vp2)) imag(1/v(vp2))",
        "alter iacvp ac = 0",
        "alter iacpref ac = 1",
        f"ac lin {AC_POINTS} {AC_STEP:g} {AC_STEP * AC_POINTS:g}",
        "wrdata fit_vpref.txt abs(v(v_pref2))",

        "* codes and requests",
        "option method=gear",
        f"tran 1n {stop:.6e} 0 {CODE_MAX_STEP:.4e}",
        "wrdata fit_blocks.txt i(vvp) i(vvi) v(v_pref) v(v_preset) i(vib_pp)",
        "destroy all",
    ]
    for code in (TRIM_ZERO - 32, TRIM_ZERO + 32):
        control += [f"alter vctl_trim{bit} dc = {((code >> bit) & 1) * vdd:.4g}" for bit in range(7)]
        control += ["op", "let value = i(vvi)", f"echo \"trim_current_{code} = $&value\""]
    control += [f"alter vctl_trim{bit} dc = {((TRIM_ZERO >> bit) & 1) * vdd:.4g}" for bit in range(7)]

    # integral pump at two codes, by operating points
    # Its current takes over 200 ns to settle after a code step, so a stepped transient reads it wrong.
    for code in integral_codes(ii_code):
        control += [f"alter vctl_ii{bit} dc = {((code >> bit) & 1) * vdd:.4g}" for bit in range(4)]
        for state, (up, dn) in (("idle", (0, 0)), ("up", (1, 0)), ("dn", (0, 1))):
            control += [f"alter vctl_up_i dc = {up * vdd:.4g}", f"alter vctl_upb_i dc = {(1 - up) * vdd:.4g}",
                        f"alter vctl_dn_i dc = {dn * vdd:.4g}", f"alter vctl_dnb_i dc = {(1 - dn) * vdd:.4g}",
                        "op", "let value = i(vvi)", f"echo \"ii_{state}_{code} = $&value\""]
    control += [
        ".endc",
        ".end",
    ]
    return "\n".join(body + control), windows


def coarse_deck(runner, ii_code):
    """Integral pump, replica and trim DAC with vi stepped by COARSE_STEP from v_preset."""
    levels = {"en": 1, "preset": 0, "trial": 0, "up": 0, "upb": 1, "dn": 0, "dnb": 1,
              **bits("ii", ii_code, 4), **bits("trim", TRIM_ZERO, 7)}
    body = [
        "* fit coarse",
        runner.header(),
        supplies(),
        static_bits(levels),
        "xbias en ib_pp ib_ip ib_rep ib_vco ib_buf v_pref v_preset vdda vssa bias",
        "rpp ib_pp vdda 60k",
        "rvco ib_vco vdda 60k",
        "rbuf ib_buf vdda 60k",
        "xip up upb dn dnb ii3 ii2 ii1 ii0 ib_ip preset v_preset vi i_trim vdda vssa integral_pump",
        "xrep vi ib_rep en vdda vssa leak_replica",
        "xdac vi trim6 trim5 trim4 trim3 trim2 trim1 trim0 trial i_trim en vdda vssa trim_dac",
        "evi vi_held 0 v_preset 0 1",
        f"vramp vi_ramp vi_held pwl(0 0 {COARSE_START:.4e} 0 {COARSE_START + 10e-9:.4e} {COARSE_STEP})",
        "vvi vi vi_ramp 0",
        "cw_vi vi vssa 6f",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        # Trap rings on the forced node at long steps and showed a false microamp tail, so gear is used.
        "option method=gear",
        f"tran 10n {COARSE_START + COARSE_TIME:.4e} 0 10n",
        "wrdata fit_coarse.txt i(vvi)",
        ".endc",
        ".end",
    ]
    return "\n".join(body)


def skew_stop():
    return PFD_FIRST + (len(SKEWS) + LEAD_CYCLES) / REF_HZ - 1e-9


def skew_deck(runner, vdd, ip_code, ii_code, vi_level, v_pref):
    """PFD driving both pumps through kit clock buffers, fb placed at each of SKEWS from ref in turn.

    The first LEAD_CYCLES cycles are in phase and are not measured. vp is held at v_pref and vi at
    the lock point, so each cycle's charge into them is the pumps' own. v_pref is the level the
    tuning runs gave."""
    levels = {"en": 1, "pfd_en": 1, "preset": 0, **bits("ip", ip_code, 4), **bits("ii", ii_code, 4)}
    period = 1 / REF_HZ
    ref_source = f"pulse(0 {{vdd}} {PFD_FIRST:.4e} 100p 100p {period / 2 - 100e-12:.4e} {period:.4e})"
    points = []
    for index, skew in enumerate((0.0,) * LEAD_CYCLES + SKEWS):
        rise = PFD_FIRST + index * period + skew
        points += [(rise, 0), (rise + 100e-12, vdd), (rise + period / 2, vdd), (rise + period / 2 + 100e-12, 0)]
    body = [
        "* fit skew",
        runner.header(cells=True),
        supplies(),
        "vvclk vclk 0 {vdd}",
        static_bits(levels),
        f"vref ref_src 0 {ref_source}",
        f"vfb fb_src 0 pwl({pwl(points)})",
        "xrefbuf ref_src vssd vssd vclk vclk ref_clk sky130_fd_sc_hd__clkbuf_4",
        "xfbbuf fb_src vssd vssd vclk vclk fb sky130_fd_sc_hd__clkbuf_4",
        "cw_ref ref_clk vssd 12f",
        "cw_fb fb vssd 12f",
        "xpfd ref_clk fb pfd_en up upb dn dnb vddd vssd pfd",
        "cw_up up vssa 6f",
        "cw_upb upb vssa 6f",
        "cw_dn dn vssa 6f",
        "cw_dnb dnb vssa 6f",
        "xbias en ib_pp ib_ip ib_rep ib_vco ib_buf v_pref v_preset vdda vssa bias",
        "rrep ib_rep vdda 60k",
        "rvco ib_vco vdda 60k",
        "rbuf ib_buf vdda 60k",
        "xpp up upb dn dnb ip3 ip2 ip1 ip0 ib_pp v_pref vp vdda vssa proportional_pump",
        "xip up upb dn dnb ii3 ii2 ii1 ii0 ib_ip preset v_preset vi i_trim vdda vssa integral_pump",
        "ri_trim i_trim vdda 100k",
        "* vp and vi held, vi at the lock point",
        "vvp vp v_pref 0",
        "vvi vi vi_hold 0",
        f"vvi_hold vi_hold 0 {vi_level:.5f}",
        "* v_pref is held through the operating point, because gmin stepping found a state near -1 V at",
        "* ff_cold, which .nodeset did not avoid. The bias takes about 40 ns to settle after the release.",
        f".ic v(v_pref)={v_pref:.4f}",
        ".save v(ref_clk) v(fb) v(up) v(dn) i(vvp) i(vvi)",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        # The default truncation tolerance let a 50 ps step misplace the pulse charges by up to 0.5 fC.
        "option method=trap trtol=1",
        f"tran 20p {skew_stop():.4e} 0 {SKEW_MAX_STEP:.4e}",
        "wrdata fit_skew.txt v(ref_clk) v(fb) v(up) v(dn) i(vvp) i(vvi)",
        ".endc",
        ".end",
    ]
    return "\n".join(body)


def cycle_window(index):
    """The reference cycle of SKEWS[index], from CYCLE_LEAD before its ref edge."""
    start = PFD_FIRST + (index + LEAD_CYCLES) / REF_HZ - CYCLE_LEAD
    return start, start + 1 / REF_HZ


def skew_charges(wave, level):
    """Skew at the PFD and the charge into vp and vi of every cycle of the skew run.

    The skew is the fb edge less the ref edge, both after their buffers, so fb late is positive."""
    for name in ("time", "v(ref_clk)", "v(fb)", "i(vvp)", "i(vvi)"):
        if name not in wave:
            raise FitError(f"the skew run wrote no {name}")
    for name in ("i(vvp)", "i(vvi)"):
        held = idle_current(wave["time"], wave[name], cycle_window(0)[0])
        if abs(held) > IDLE_LIMIT:
            raise FitError(f"{held * 1e6:.1f} uA flows in {name} with the pumps idle, a false operating point")
    ref_edges = measure.crossings(wave["time"], wave["v(ref_clk)"], level)
    fb_edges = measure.crossings(wave["time"], wave["v(fb)"], level)
    skews, charge_vp, charge_vi = [], [], []
    for index in range(len(SKEWS)):
        start, stop = cycle_window(index)
        ref = ref_edges[(ref_edges > start) & (ref_edges < stop)]
        fb = fb_edges[(fb_edges > start) & (fb_edges < stop)]
        if len(ref) != 1 or len(fb) != 1:
            raise FitError(f"the cycle of skew {SKEWS[index] * 1e12:+.0f} ps holds {len(ref)} ref and {len(fb)} fb edges")
        skews.append(float(fb[0] - ref[0]))
        charge_vp.append(cycle_charge(wave["time"], wave["i(vvp)"], start, stop))
        charge_vi.append(cycle_charge(wave["time"], wave["i(vvi)"], start, stop))
    return np.array(skews), np.array(charge_vp), np.array(charge_vi)


def skew_gain(skews, charges, window=GAIN_WINDOW):
    """Charge per unit skew near zero skew, the slope of a line through the points within window."""
    skews, charges = np.asarray(skews, dtype=float), np.asarray(charges, dtype=float)
    if len(skews) != len(charges) or not np.all(np.isfinite(charges)) or not np.all(np.isfinite(skews)):
        raise FitError("the pump charges are garbled")
    near = np.abs(skews) <= window * (1 + 1e-3)
    if np.count_nonzero(near) < 3 or np.ptp(skews[near]) <= 0:
        raise FitError(f"fewer than three skews within {window * 1e12:.0f} ps of zero")
    slope = float(np.polyfit(skews[near], charges[near], 1)[0])
    # A later fb must give more up charge, or the pump, the PFD or the skew is reversed.
    if not slope > 0:
        raise FitError(f"the pump charge falls as fb gets later ({slope:.3g} A)")
    return slope


# figures from the runs

def held_value(time_axis, wave, end):
    """Value at the last time point at or before end, which a PWL corner puts exactly there."""
    index = int(np.searchsorted(time_axis, end + 1e-13, side="right")) - 1
    if index < 0 or end - time_axis[index] > 1e-12:
        raise FitError(f"no time point at {end * 1e9:.3f} ns")
    return float(wave[index])


def pump_currents(held, kind):
    """Up and dn currents of every code from held values of the current into the forcing source."""
    up, dn = [], []
    for code in CODES:
        idle = held[f"idle_{code}"][kind]
        up.append(held[f"up_{code}"][kind] - idle)
        dn.append(idle - held[f"dn_{code}"][kind])
    up, dn = np.array(up), np.array(dn)
    if np.any(up[1:] <= 0) or np.any(dn[1:] <= 0):
        raise FitError(f"{kind} pump current has the wrong sign at some code")
    if np.any(np.diff(up + dn) <= 0):
        raise FitError(f"{kind} pump current does not rise with the code")
    return up, dn


def pfd_figures(time_axis, ref, fb, up, dn, level, start, stop):
    """Overlap of up and dn and the delay from the ref edge to the up edge, for the cycle in [start, stop]."""
    up_widths = pulse_widths(time_axis, up, level, start, stop)
    dn_widths = pulse_widths(time_axis, dn, level, start, stop)
    if len(up_widths) != 1 or len(dn_widths) != 1:
        raise FitError(f"expected one up and one dn pulse, found {len(up_widths)} and {len(dn_widths)}")
    ref_edges = measure.crossings(time_axis, ref, level)
    up_edges = measure.crossings(time_axis, up, level)
    ref_edges = ref_edges[(ref_edges >= start) & (ref_edges <= stop)]
    up_edges = up_edges[(up_edges >= start) & (up_edges <= stop)]
    if len(ref_edges) != 1 or len(up_edges) != 1:
        raise FitError("expected one ref edge and one up edge in the cycle")
    delay = up_edges[0] - ref_edges[0]
    if not 0 < delay < 2e-9:
        raise FitError(f"up follows ref by {delay * 1e12:.0f} ps")
    return 0.5 * (up_widths[0] + dn_widths[0]), delay


def filter_values(frequency, conductance, susceptance, high_index, low_index):
    """Cr from the susceptance at the high frequency, and the series resistance at the low one.

    vp sees Cr to ground in parallel with R in series with v_pref's impedance, so the resistance
    includes v_pref's own resistance near the loop's crossover."""
    omega_high = 2 * math.pi * frequency[high_index]
    cr = capacitance(susceptance[high_index], frequency[high_index])
    omega_low = 2 * math.pi * frequency[low_index]
    branch = complex(conductance[low_index], susceptance[low_index] - omega_low * cr)
    resistance = (1 / branch).real
    if not resistance > 0 or omega_high <= omega_low:
        raise FitError(f"filter resistance {resistance:g} Ohm is not positive")
    return resistance, cr


def ki_kp(frequencies, vi_low, vi_step, vp_step, target):
    """Ki, Kp and the vi for target from (vi - d, vi + d, vi + d with vp stepped)."""
    low, high, pushed = frequencies
    ki = (high - low) / (2 * vi_step)
    kp = (pushed - high) / vp_step
    if not ki > 0 or not kp > 0:
        raise FitError(f"oscillator gain is not positive (Ki {ki:g}, Kp {kp:g} Hz/V)")
    return ki, kp, vi_low + (target - low) / ki


def curve_slope(curve, vi):
    """Slope of the quadratic through a band's points at vi."""
    coefficients = np.polyfit(curve.vi, curve.freq_hz, min(2, len(curve.vi) - 1))
    return float(np.polyval(np.polyder(coefficients), vi))


def spread_gains(curves, estimates, measured):
    """Ki, Kp and lock vi for every N from the gains measured at the ends of the range.

    Ki follows the slope of each band's own curve, scaled by the measured-to-curve ratio,
    which is interpolated in N. Kp over fout is interpolated in N. Measured N keep their
    measured values."""
    ends = sorted(measured)
    ratio = {n: measured[n][0] / curve_slope(curves[estimates[n][0]], measured[n][2]) for n in ends}
    relative_kp = {n: measured[n][1] / (n * REF_HZ) for n in ends}
    ki, kp, lock_vi = {}, {}, {}
    for n, (band, vi) in estimates.items():
        if n in measured:
            ki[n], kp[n], lock_vi[n] = measured[n]
            continue
        scale = float(np.interp(n, ends, [ratio[end] for end in ends]))
        ki[n] = scale * curve_slope(curves[band], vi)
        kp[n] = float(np.interp(n, ends, [relative_kp[end] for end in ends])) * n * REF_HZ
        lock_vi[n] = vi
    return ki, kp, lock_vi


# fit at one corner

def fit_corner(environment, folder, log=print):
    """Measure every block at the corner through the sign-off netlist and return its Fit."""
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_CORNER", "SIGNOFF_TEMP"):
        if key not in environment:
            raise FitError(f"{key} is not set; run the fit through signoff")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    runner = Runner(environment, folder, log)
    vdd = float(environment["SIGNOFF_VDD"])
    codes = read_pump_codes()
    ip_code, ii_code = codes[max(MODULI)]

    # tune every band, and step the blocks
    runs = [(band, band_scale(band), [(VI_LOW, 0.0), (None, 0.0), (VI_HIGH, 0.0)]) for band in BANDS]
    blocks, windows = blocks_deck(runner, vdd, ip_code, ii_code)
    log(f"fit: tuning 16 bands and stepping the pumps at {environment['SIGNOFF_CORNER']}")
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        tuning = pool.submit(run_tuning, runner, runs, "tune")
        stepped = pool.submit(runner.run, "blocks", blocks)
        tuned = tuning.result()
        blocks_output = stepped.result()

    curves = {}
    for (band, _, _), (frequencies, _, v_preset) in zip(runs, tuned):
        curves[band] = Curve([VI_LOW, v_preset, VI_HIGH], frequencies, 1)
        log(f"fit: band {band:2d}: " + ", ".join(f"{f / 1e9:.3f}" for f in frequencies)
            + f" GHz at vi {VI_LOW}, {v_preset:.3f}, {VI_HIGH} V")
    estimates = {n: lock_point(curves, n * REF_HZ) for n in MODULI}

    # measure the gains at the ends of the range, and the pumps against skew
    lock_runs = [(estimates[n][0], band_scale(estimates[n][0]),
                  [(estimates[n][1] - VI_STEP, 0.0), (estimates[n][1] + VI_STEP, 0.0),
                   (estimates[n][1] + VI_STEP, VP_STEP)]) for n in MEASURED_MODULI]
    log("fit: measuring Kp and Ki at the lock points of N = "
        + " and ".join(str(n) for n in MEASURED_MODULI) + ", the pumps against skew and the coarse path")
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        locking = pool.submit(run_tuning, runner, lock_runs, "lock")
        detecting = pool.submit(runner.run, "skew", skew_deck(runner, vdd, ip_code, ii_code,
                                                            estimates[max(MODULI)][1], tuned[0][1]))
        stepping = pool.submit(runner.run, "coarse", coarse_deck(runner, ii_code))
        locked = locking.result()
        detecting.result()
        stepping.result()
    measured = {}
    for n, (frequencies, _, _) in zip(MEASURED_MODULI, locked):
        measured[n] = ki_kp(frequencies, estimates[n][1] - VI_STEP, VI_STEP, VP_STEP, n * REF_HZ)
    lock_band = {n: estimates[n][0] for n in MODULI}
    ki, kp, lock_vi = spread_gains(curves, estimates, measured)

    # pumps, trim and leakage
    wave = measure.read_table(folder / "fit_blocks.txt")
    held = {name: {kind: held_value(wave["time"], wave[column], end)
                   for kind, column in (("ip", "i(vvp)"), ("ii", "i(vvi)"), ("v_pref", "v(v_pref)"),
                                        ("v_preset", "v(v_preset)"), ("ib", "i(vib_pp)"))}
            for name, (_, end) in windows.items()}
    ip_up, ip_dn = pump_currents(held, "ip")
    ii_up, ii_dn = integral_currents(blocks_output, ii_code)
    trim_lsb = (printed(blocks_output, f"trim_current_{TRIM_ZERO + 32}")
                - printed(blocks_output, f"trim_current_{TRIM_ZERO - 32}")) / 64
    if not trim_lsb > 0:
        raise FitError(f"the trim DAC's step is not positive ({trim_lsb:g} A)")

    # capacitance on vi and the filter
    table = np.loadtxt(folder / "fit_admittance.txt", skiprows=1, ndmin=2)
    if table.shape != (AC_POINTS, 4):
        raise FitError(f"fit_admittance.txt holds {table.shape} values")
    frequency = table[:, 0]
    low_index, high_index = ac_index(frequency, 0.4e6), ac_index(frequency, 2e6)
    r_ohm, cr_f = filter_values(frequency, table[:, 2], table[:, 3], ac_index(frequency, 20e6), high_index)

    # PFD, from the cycle in phase
    pfd = measure.read_table(folder / "fit_skew.txt")
    overlap, delay = pfd_figures(pfd["time"], pfd["v(ref_clk)"], pfd["v(fb)"], pfd["v(up)"], pfd["v(dn)"],
                                 vdd / 2, *cycle_window(SKEWS.index(0.0)))

    # pump gains at the lock point
    # A short pulse carries more than the static current, so the loop's gain is the charge per unit
    # skew near zero. Other codes take the ratio measured at the code in use.
    skews, charges_vp, charges_vi = skew_charges(pfd, vdd / 2)
    ip_static, ii_static = 0.5 * (ip_up + ip_dn), 0.5 * (ii_up + ii_dn)
    ip_gain = skew_gain(skews, charges_vp) / ip_static[ip_code] * ip_static
    ii_gain = skew_gain(skews, charges_vi) / ii_static[ii_code] * ii_static
    ip_mismatch = float((ip_up[ip_code] - ip_dn[ip_code]) / ip_static[ip_code])
    ii_mismatch = float((ii_up[ii_code] - ii_dn[ii_code]) / ii_static[ii_code])

    # charge of a cycle in phase, beyond what the model's pumps give over the overlap
    # Both pumps switch every cycle and leave a net charge on vp and vi that the
    # currents miss, so the loop settles to the error that cancels it on vi.
    in_phase = SKEWS.index(0.0)
    charge_vp = charges_vp[in_phase] - ip_gain[ip_code] * ip_mismatch * overlap
    charge_vi = charges_vi[in_phase] - ii_gain[ii_code] * ii_mismatch * overlap

    rest = held["rest"]
    fit = Fit(
        corner=environment["SIGNOFF_CORNER"], vdd=vdd, temp=float(environment["SIGNOFF_TEMP"]),
        v_pref=rest["v_pref"], v_preset=rest["v_preset"], ib_a=abs(rest["ib"]),
        bands=[BandCurve(band, curves[band].vi, curves[band].freq_hz) for band in BANDS],
        lock_band=lock_band, lock_vi=lock_vi, kp_hz_per_v=kp, ki_hz_per_v=ki,
        ip_a=[float(value) for value in ip_gain], ii_a=[float(value) for value in ii_gain],
        ip_mismatch=ip_mismatch, ii_mismatch=ii_mismatch,
        r_ohm=r_ohm, cr_f=cr_f,
        cint_f=capacitance(table[high_index, 1], frequency[high_index]),
        cint_low_f=capacitance(table[low_index, 1], frequency[low_index]),
        pfd_overlap_s=overlap, pfd_delay_s=delay,
        cycle_charge_vp_c=float(charge_vp), cycle_charge_vi_c=float(charge_vi),
        leak_a=-rest["ii"], trim_lsb_a=trim_lsb,
        coarse_settle_s=coarse_settling(folder / "fit_coarse.txt", trim_lsb),
        ip_static_a=[float(value) for value in ip_static], ii_static_a=[float(value) for value in ii_static],
        pump_skew_s=[float(value) for value in skews], pump_charge_vp_c=[float(value) for value in charges_vp],
        pump_charge_vi_c=[float(value) for value in charges_vi],
    )
    runner.vpref_impedance = vpref_impedance(folder)
    fit_corner.cpu = dict(runner.cpu)
    fit_corner.vpref_impedance = runner.vpref_impedance
    return fit


def coarse_settling(path, tolerance):
    """Time after the vi step from which the current into vi stays within tolerance of its end value."""
    wave = measure.read_table(path)
    if "i(vvi)" not in wave:
        raise FitError(f"{path} holds no i(vvi)")
    return settling_time(wave["time"], wave["i(vvi)"], COARSE_START, tolerance)


def ac_index(frequency, wanted):
    index = int(np.argmin(np.abs(frequency - wanted)))
    if abs(frequency[index] / wanted - 1) > 1e-6:
        raise FitError(f"the AC run has no point at {wanted:g} Hz")
    return index


def vpref_impedance(folder):
    table = np.loadtxt(Path(folder) / "fit_vpref.txt", skiprows=1, ndmin=2)
    return {f: float(table[ac_index(table[:, 0], f), 1]) for f in (0.4e6, 2e6, 10e6)}


def band_scale(band):
    # Give slower bands longer segments, so every window holds about three periods.
    return 1 + 0.15 * band


# kept record against the fresh fit

def record_fields(fit, ip_code, n=RECORD_MODULUS):
    """What the trim and spur benches read from a kept fit: gains, currents, filter and PFD
    timing (compared in percent), levels (in mV) and the band."""
    relative = {"Kp": fit.kp_hz_per_v[n], "Ki": fit.ki_hz_per_v[n], "Ip": fit.ip_a[ip_code], "R": fit.r_ohm,
                "Cr": fit.cr_f, "Cint": fit.cint_f, "overlap": fit.pfd_overlap_s, "delay": fit.pfd_delay_s}
    levels = {"lock vi": fit.lock_vi[n], "v_pref": fit.v_pref, "v_preset": fit.v_preset}
    return relative, levels, fit.lock_band[n]


def record_drift(fresh, kept, ip_code):
    """Largest difference of the kept record from the fresh fit: (percent, field), (mV, field), band changes.

    The Ip mismatch counts in percent of Ip, as the up and dn currents move by it."""
    fresh_relative, fresh_levels, fresh_band = record_fields(fresh, ip_code)
    kept_relative, kept_levels, kept_band = record_fields(kept, ip_code)
    percent = {name: 100 * abs(kept_relative[name] / value - 1) for name, value in fresh_relative.items()}
    percent["Ip mismatch"] = 100 * abs(kept.ip_mismatch - fresh.ip_mismatch)
    millivolts = {name: 1e3 * abs(kept_levels[name] - value) for name, value in fresh_levels.items()}
    for name, value in (*percent.items(), *millivolts.items()):
        if not math.isfinite(value):
            raise FitError(f"the kept record's {name} is not finite")
    worst_percent = max(percent.items(), key=lambda item: item[1])
    worst_millivolts = max(millivolts.items(), key=lambda item: item[1])
    return (worst_percent[1], worst_percent[0]), (worst_millivolts[1], worst_millivolts[0]), int(kept_band != fresh_band)


def kept_record(corner, folder=RECORDS):
    path = Path(folder) / f"{corner}.json"
    if not path.is_file():
        raise FitError(f"{path}: no kept fit for corner {corner}; run make fits")
    try:
        return Fit.from_json(path)
    except (ValueError, TypeError, KeyError) as error:
        raise FitError(f"{path}: not a fit record ({error})") from None


# linear loop

def loop_parameters(fit, n, codes):
    """Linear loop at N with the pump codes in use, Kp and Ki from that N's lock point."""
    ip_code, ii_code = codes[n]
    fout = n * REF_HZ
    return loop_gain.LoopParameters(ip=fit.ip_a[ip_code], ii=fit.ii_a[ii_code], r=fit.r_ohm, cr=fit.cr_f,
                                    cint=fit.cint_f, kp_per_hz=fit.kp_hz_per_v[n] / fout,
                                    ki_per_hz=fit.ki_hz_per_v[n] / fout, fref=REF_HZ, n=n)


def linear_figures(fit, codes, moduli=(10, 20)):
    figures = {}
    for n in moduli:
        bandwidth, margin = loop_gain.bandwidth_and_margin(loop_parameters(fit, n, codes))
        figures[f"bw_n{n}_mhz"] = bandwidth
        figures[f"pm_n{n}_deg"] = margin
    return figures


def report(fit, log=print):
    log(f"fit_v_pref_v = {fit.v_pref:.4f}")
    log(f"fit_v_preset_v = {fit.v_preset:.4f}")
    log(f"fit_ib_ua = {fit.ib_a * 1e6:.3f}")
    for n in (10, 20):
        log(f"fit_band_n{n} = {fit.lock_band[n]}")
        log(f"fit_vi_n{n}_v = {fit.lock_vi[n]:.4f}")
        log(f"fit_kp_n{n}_ghz_per_v = {fit.kp_hz_per_v[n] / 1e9:.4f}")
        log(f"fit_ki_n{n}_ghz_per_v = {fit.ki_hz_per_v[n] / 1e9:.4f}")
    log(f"fit_ip_code8_ua = {(fit.ip_static_a or fit.ip_a)[8] * 1e6:.3f}")
    log(f"fit_ii_code8_ua = {(fit.ii_static_a or fit.ii_a)[8] * 1e6:.4f}")
    log(f"fit_ip_mismatch_pct = {fit.ip_mismatch * 100:.3f}")
    log(f"fit_ii_mismatch_pct = {fit.ii_mismatch * 100:.3f}")
    log(f"fit_r_kohm = {fit.r_ohm / 1e3:.4f}")
    log(f"fit_cr_pf = {fit.cr_f * 1e12:.4f}")
    log(f"fit_cint_pf = {fit.cint_f * 1e12:.4f}")
    log(f"fit_cint_low_pf = {fit.cint_low_f * 1e12:.4f}")
    log(f"fit_overlap_ps = {fit.pfd_overlap_s * 1e12:.2f}")
    log(f"fit_pfd_delay_ps = {fit.pfd_delay_s * 1e12:.2f}")
    log(f"fit_cycle_charge_vp_fc = {fit.cycle_charge_vp_c * 1e15:.4f}")
    log(f"fit_cycle_charge_vi_fc = {fit.cycle_charge_vi_c * 1e15:.4f}")
    log(f"fit_leak_na = {fit.leak_a * 1e9:.4f}")
    log(f"fit_trim_lsb_na = {fit.trim_lsb_a * 1e9:.4f}")
    log(f"fit_coarse_settle_us = {fit.coarse_settle_s * 1e6:.3f}")


def main():
    environment = os.environ
    if "SIGNOFF_DIR" not in environment:
        print("fit: SIGNOFF_DIR is not set; run this bench through signoff", file=sys.stderr)
        return 1
    folder = Path(environment["SIGNOFF_DIR"])
    started = time.time()
    try:
        fit = fit_corner(environment, folder, log=lambda text: print(text, flush=True))
        fit.to_json(folder / f"fit_{fit.corner}.json", generated_by=f"model/fit.py, model bench at {fit.corner} (make fits or make fit-crossing)")
        report(fit)
        codes = read_pump_codes()
        ip_code, ii_code = codes[RECORD_MODULUS]
        print(f"fit_ip_gain_ua = {fit.ip_a[ip_code] * 1e6:.3f}")
        print(f"fit_ip_static_ua = {fit.ip_static_a[ip_code] * 1e6:.3f}")
        print(f"fit_ii_gain_ua = {fit.ii_a[ii_code] * 1e6:.4f}")
        print(f"fit_ii_static_ua = {fit.ii_static_a[ii_code] * 1e6:.4f}")

        # Compare the kept record with this fit
        (percent, worst), (millivolts, level), band_changes = record_drift(fit, kept_record(fit.corner), ip_code)
        print(f"fit: model/fits/{fit.corner}.json differs most in {worst} and {level}", flush=True)
        print(f"record_drift_pct = {percent:.3f}")
        print(f"record_drift_mv = {millivolts:.3f}")
        print(f"record_band_changes = {band_changes}")
        for frequency, value in fit_corner.vpref_impedance.items():
            print(f"fit_vpref_impedance_{frequency / 1e6:g}mhz_ohm = {value:.1f}")
        for n in (10, 20):
            print(f"fit_codes_n{n} = {codes[n][0] * 16 + codes[n][1]}")
        for name, seconds in fit_corner.cpu.items():
            print(f"fit_cpu_{name}_s = {seconds:.1f}")
        print(f"fit_cpu_s = {sum(fit_corner.cpu.values()):.1f}")
        for name, value in linear_figures(fit, codes).items():
            print(f"{name} = {value:.4f}")

        # Run reset to trimmed lock with the logic
        print("fit: running the behavioural loop from reset release with the logic", flush=True)
        locked = behavioural.lock_time(fit, folder / "lock")
        print(f"lock_band = {locked.band}")
        print(f"lock_trim_code = {locked.trim_code}")
        print(f"lock_trial = {locked.trial}")
        print(f"lock_static_error_ps = {locked.static_error_ps:.2f}")
        print(f"lock_cpu_s = {locked.cpu_s:.1f}")
        print(f"lock_time_us = {locked.lock_time_us:.3f}")
    except (FitError, behavioural.SimulationError, measure.MeasurementError, OSError, ValueError) as error:
        print(f"fit: {error}", file=sys.stderr)
        return 1
    print(f"fit: done in {time.time() - started:.0f} s", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())

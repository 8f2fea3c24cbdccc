#!/usr/bin/env python3
# Loop margin on transistors

import cmath
import concurrent.futures
import math
import os
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import fit  # noqa: E402
import loop_gain  # noqa: E402
import measure  # noqa: E402
import noise  # noqa: E402
import pump_deck  # noqa: E402

REF_HZ = 50e6
REF_PERIOD = 1 / REF_HZ
MODULI = (10, 20)
TRIM_ZERO = 64
TRIM_TOP = 127

# oscillator levels
VI_STEP = 0.02
VP_STEP = 0.02
START_HOLD = 8e-9
PRE_HOLD = 40e-9
LEVEL_SETTLE = 6e-9
WINDOW_PERIODS = 8
LEVEL_EDGE = 20e-12
TAIL_TOLERANCE = 1e-3
CENTRE_TOLERANCE = 1.5e-3
TUNING_TRIES = 4

# pump skews at the PFD's inputs
SKEWS = tuple(value * 1e-12 for value in (-10, -5, 0, 5, 10))
LEAD_CYCLES = 2
CODE_SPAN = 8
CYCLE_LEAD = 1.5e-9
PUMP_MAX_STEP = 50e-12

# admittance of vp and vi
AC_START = 1e5
AC_STOP = 1e7
AC_POINTS_PER_DECADE = 20
HOLD_HENRY = 1e6


class BenchError(RuntimeError):
    pass


def log(message):
    print(f"margin: {message}", flush=True)


# oscillator gains at the transistors' own lock point

def timing(n, first_hold=None):
    """Holds and measuring window for N: the window spans WINDOW_PERIODS periods, and the first level
    is held longer for the ring's start."""
    window = WINDOW_PERIODS / (n * REF_HZ)
    hold = window + LEVEL_SETTLE
    return (first_hold or hold + START_HOLD), hold, window


def level_points(levels, holds):
    """PWL points of each held level."""
    first_hold, hold, _ = holds
    points, start = [], 0.0
    for index, level in enumerate(levels):
        stop = start + (first_hold if index == 0 else hold)
        points += [(start + (LEVEL_EDGE if index else 0.0), level), (stop, level)]
        start = stop
    return points, start


def oscillator_deck(runner, band, levels, tail_level, name, holds):
    """Bias block, drawn VCO and output buffer with vi and vp held at each (vi, vp offset) in turn.

    tail_level, when given, starts the VCO's tail gates there instead of at their diode's level."""
    vi_points, stop = level_points([vi for vi, _ in levels], holds)
    vp_points, _ = level_points([offset for _, offset in levels], holds)
    scale = fit.band_scale(band)
    body = [
        f"* margin oscillator {name}",
        runner.header(),
        fit.supplies(),
        *noise.ring_lines(band, "evp vp v_pref wvp 0 1", f"vvi vi 0 pwl({fit.pwl(vi_points)})"),
        "* the core's wire loads on the clock path",
        "cw_outp outp vssa 3f",
        "cw_outn outn vssa 3f",
        "cw_clk_div clk_div vssd 4f",
        "cw_clk_out clk_out vssd 10f",
        f"vwvp wvp 0 pwl({fit.pwl(vp_points)})",
        *noise.START_KICK,
        fit.ring_start(),
        *([f".ic v(xvco.tailbias)={tail_level:.6f}"] if tail_level is not None else []),
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option method=trap",
        f"tran 10p {stop:.6e} 0 {fit.MAX_STEP * scale:.4e}",
        f"wrdata margin_{name}.txt v(outp)-v(outn) v(xvco.tailbias)-v(ib_vco) v(xvco.tailbias)",
        ".endc",
        ".end",
    ]
    return "\n".join(body), stop


def level_windows(count, holds):
    """Measuring window at the end of each held level."""
    first_hold, hold, window = holds
    ends = [first_hold + index * hold for index in range(count)]
    return [(end - window, end) for end in ends]


def tail_offset(time_axis, offset, start, stop):
    """Mean of the tail gates less their diode from start to stop."""
    inside = (time_axis >= start) & (time_axis <= stop)
    if np.count_nonzero(inside) < 2 or not np.all(np.isfinite(offset[inside])):
        raise BenchError(f"no finite tail bias from {start * 1e9:.1f} to {stop * 1e9:.1f} ns")
    return float(np.trapezoid(offset[inside], time_axis[inside]) / (time_axis[inside][-1] - time_axis[inside][0]))


def run_levels(runner, band, levels, tail_level, name, holds):
    """Frequencies of the held levels, the tail offset after the first half level, and the tail gates' start."""
    deck, stop = oscillator_deck(runner, band, levels, tail_level, name, holds)
    runner.run(name, deck)
    wave = measure.read_table(runner.folder / f"margin_{name}.txt")
    columns = ["v(outp)-v(outn)", "v(xvco.tailbias)-v(ib_vco)", "v(xvco.tailbias)"]
    missing = [column for column in columns if column not in wave]
    if missing:
        raise BenchError(f"margin_{name}.txt holds no " + ", ".join(missing))
    frequencies = [fit.segment_frequency(wave["time"], wave[columns[0]], start, end)
                   for start, end in level_windows(len(levels), holds)]
    tail = tail_offset(wave["time"], wave[columns[1]], holds[0] / 2, stop)
    return frequencies, tail, float(wave[columns[2]][0])


def interleaved(vi):
    """Levels with the centre before and after each step, so that a slow drift cancels in each step."""
    steps = [(vi - VI_STEP, 0.0), (vi + VI_STEP, 0.0), (vi, -VP_STEP), (vi, VP_STEP)]
    return [(vi, 0.0)] + [level for step in steps for level in (step, (vi, 0.0))]


def step_gains(frequencies):
    """Ki, Kp and the centre frequency from the interleaved levels, the first centre left out."""
    centres = frequencies[0::2]
    moved = [frequencies[index] - 0.5 * (frequencies[index - 1] + frequencies[index + 1])
             for index in range(1, len(frequencies), 2)]
    ki = (moved[1] - moved[0]) / (2 * VI_STEP)
    kp = (moved[3] - moved[2]) / (2 * VP_STEP)
    return ki, kp, float(np.mean(centres[1:]))


def oscillator_gains(runner, fitted, n):
    """Kp and Ki about the vi where the drawn ring runs at N x 50 MHz with its tail gates settled.

    The ring's start kicks its tail gates, which relax through their filter for microseconds. Two short
    runs give the kick and the frequency's share of it, and the tail gates start on their secant."""
    target = n * REF_HZ
    band = fitted.lock_band[n]
    ki_guess = fitted.ki_hz_per_v[n]

    # Start the tail gates at their diode, then less the kick
    tried = []
    vi, tail_level = fitted.lock_vi[n], None
    for attempt in range(2):
        (frequency,), tail, tail_start = run_levels(runner, band, [(vi, 0.0)], tail_level, f"n{n}_pre{attempt}",
                                                    timing(n, PRE_HOLD))
        tried.append((vi, tail_start, tail, frequency))
        log(f"N = {n}, band {band}: {frequency / 1e9:.4f} GHz at vi {vi:.4f} V, tail gates started at "
            f"{tail_start:.4f} V and {tail * 1e3:+.3f} mV off their diode")
        vi += (target - frequency) / ki_guess
        tail_level = tail_start - tail

    # Take the tail's share out of the frequency
    (vi0, start0, tail0, f0), (vi1, start1, tail1, f1) = tried
    share = (f1 - f0 - ki_guess * (vi1 - vi0)) / (tail1 - tail0) if tail1 != tail0 else 0.0
    vi = vi1 + (target - f1 + share * tail1) / ki_guess
    tail_level = start1 - tail1 * (start1 - start0) / (tail1 - tail0) if tail1 != tail0 else start1 - tail1

    for attempt in range(TUNING_TRIES):
        frequencies, tail, tail_start = run_levels(runner, band, interleaved(vi), tail_level, f"n{n}_{attempt}",
                                                     timing(n))
        ki, kp, centre = step_gains(frequencies)
        if not ki > 0 or not kp > 0:
            raise BenchError(f"N = {n}: the oscillator's gain is not positive (Ki {ki:g}, Kp {kp:g} Hz/V)")
        lock_vi = vi + (target - centre) / ki
        log(f"N = {n}, run {attempt}: {centre / 1e9:.5f} GHz at vi {vi:.4f} V, Ki {ki / 1e9:.4f} GHz/V, "
            f"Kp {kp / 1e9:.4f} GHz/V, tail gates {tail * 1e3:+.3f} mV off their diode, lock vi {lock_vi:.4f} V")
        off = lock_vi - vi
        if abs(off) <= CENTRE_TOLERANCE and abs(tail) <= TAIL_TOLERANCE:
            return {"band": band, "vi": lock_vi, "ki": ki, "kp": kp, "tail_mv": tail * 1e3}
        vi = lock_vi
        if abs(tail) > TAIL_TOLERANCE:
            tail_level = tail_start - tail
    raise BenchError(f"N = {n}: after {TUNING_TRIES} runs the ring is still {off * 1e3:+.1f} mV from its "
                     f"lock vi, with its tail gates {tail * 1e3:+.3f} mV off their diode")


# pump gains at the trimmed code

def fb_points(skews, vdd, high):
    """fb source edges, each skew from its REF_CLK source edge, held high for high."""
    points = []
    for index, skew in enumerate(skews):
        rise = pump_deck.FIRST_EDGE + index * REF_PERIOD + skew - pump_deck.EDGE / 2
        points += [(rise, 0), (rise + pump_deck.EDGE, vdd), (rise + high, vdd), (rise + high + pump_deck.EDGE, 0)]
    return points


def pump_deck_text(environment, fitted, n, codes, trim_code, vi_level, skews, name):
    """PFD, sampler, phase-window detector, both pumps, replica and trim DAC on the bias block.

    vp is held at v_pref and vi at vi_level, and fb is placed each skew from REF_CLK in turn. Without
    skews the deck prints the static current into vi at its operating point instead."""
    vdd = float(environment["SIGNOFF_VDD"])
    core, ports = pump_deck.core_lines(detector=True, exposed=("v_pref",))
    ip_code, ii_code = codes
    levels = {"en": 1, "preset": 0, "div_reset": 0, "trial": 0, **pump_deck.bits("band", fitted.lock_band[n], 4),
              **pump_deck.bits("ip", ip_code, 4), **pump_deck.bits("ii", ii_code, 4),
              **pump_deck.bits("p", n, 5), **pump_deck.bits("trim", trim_code, 7)}
    stop = pump_deck.FIRST_EDGE + len(skews) * REF_PERIOD - CYCLE_LEAD + 0.5e-9
    body = [
        f"* margin pumps {name}",
        *pump_deck.header(environment),
        *core,
        *pump_deck.supply_lines(),
        *pump_deck.control_sources(levels),
        *pump_deck.pfd_enable(),
        *pump_deck.reference(),
        f"vfb fb_src 0 pwl({fit.pwl(fb_points(skews or (0.0,), vdd, 4 / (n * REF_HZ)))})",
        "xfbbuf fb_src vssd vssd vclk vclk fb sky130_fd_sc_hd__clkbuf_4",
        f"xcore {' '.join(ports)} fb vp vi ib_vco ib_buf v_pref pump_core",
        *pump_deck.bias_loads(),
        "* the logic's inputs",
        "cload_sample sample vssd 5f",
        "cload_sampleb sampleb vssd 5f",
        "cload_flag phase_flag vssd 2f",
        "* vp held at v_pref and vi at its lock point",
        "vvp vp v_pref 0",
        "vvi vi vi_hold 0",
        f"vvi_hold vi_hold 0 {vi_level:.5f}",
        "* v_pref is held through the operating point, because gmin stepping can find a state near -1 V",
        f".ic v(v_pref)={fitted.v_pref:.4f}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        pump_deck.OPERATING_POINT,
    ]
    if skews:
        # The default truncation tolerance lets a 50 ps step misplace the pulse charges.
        body += ["option trtol=1", f"tran 20p {stop:.6e} 0 {PUMP_MAX_STEP:.4e}",
                 f"wrdata margin_{name}.txt v(ref_clk) v(fb) i(vvp) i(vvi)"]
    else:
        body += ["op", "let current = i(vvi)", 'echo "static_current = $&current"']
    return "\n".join(body + ["quit", ".endc", ".end"])


def cycle_figures(wave, skews, vdd):
    """Skew at the PFD's inputs, pulse charge into vp and vi, and the whole charge into vi of every cycle."""
    for column in ("time", "v(ref_clk)", "v(fb)", "i(vvp)", "i(vvi)"):
        if column not in wave:
            raise BenchError(f"the pump run wrote no {column}")
    held = fit.idle_current(wave["time"], wave["i(vvp)"], pump_deck.FIRST_EDGE - CYCLE_LEAD)
    if abs(held) > fit.IDLE_LIMIT:
        raise BenchError(f"{held * 1e6:.1f} uA flows into the held vp with the pumps idle, a false operating point")
    ref_edges = measure.crossings(wave["time"], wave["v(ref_clk)"], vdd / 2)
    fb_edges = measure.crossings(wave["time"], wave["v(fb)"], vdd / 2)
    figures = []
    for index in range(LEAD_CYCLES, len(skews)):
        start = pump_deck.FIRST_EDGE + index * REF_PERIOD - CYCLE_LEAD
        stop = start + REF_PERIOD
        ref = ref_edges[(ref_edges > start) & (ref_edges < stop)]
        fb = fb_edges[(fb_edges > start) & (fb_edges < stop)]
        if len(ref) != 1 or len(fb) != 1:
            raise BenchError(f"cycle {index} holds {len(ref)} REF_CLK and {len(fb)} fb edges")
        inside = (wave["time"] >= start) & (wave["time"] <= stop)
        whole = float(np.trapezoid(wave["i(vvi)"][inside], wave["time"][inside]))
        figures.append((float(fb[0] - ref[0]), fit.cycle_charge(wave["time"], wave["i(vvp)"], start, stop),
                        fit.cycle_charge(wave["time"], wave["i(vvi)"], start, stop), whole))
    return np.array(figures)


def pump_gains(environment, runner, fitted, n, codes, vi_level):
    """Trimmed code, and each pump's charge per unit skew within 10 ps of zero skew near it.

    The trimmed code leaves no net charge on vi in a cycle in phase, where the SAR ends. The sweep runs at
    the code that balances the static current at code 64 against the kept fit's pulse charge in phase,
    and its own cycle in phase gives the trimmed code. The trim DAC only adds a steady current to the
    held vi, so the gains hold over a few codes (at ff_hot and N = 10, codes 71 and 67 gave the same Gi
    to 0.01%). The sweep runs again at the trimmed code when the two lie more than CODE_SPAN apart."""
    vdd = float(environment["SIGNOFF_VDD"])
    skews = (0.0,) * LEAD_CYCLES + SKEWS
    in_phase = SKEWS.index(0.0)

    # Balance the static current at code 64 against the kept fit's pulse charge
    name = f"n{n}_static"
    output = runner.run(name, pump_deck_text(environment, fitted, n, codes, TRIM_ZERO, vi_level, (), name))
    static = fit.printed(output, "static_current")
    pulse = float(np.interp(0.0, fitted.pump_skew_s, fitted.pump_charge_vi_c))
    steps = (static * REF_PERIOD + pulse) / (fitted.trim_lsb_a * REF_PERIOD)
    swept = int(min(TRIM_TOP, max(0, TRIM_ZERO - round(steps))))
    log(f"N = {n}: {static * 1e9:+.3f} nA into vi at code {TRIM_ZERO} and {pulse * 1e15:+.4f} fC of pulse charge in "
        f"phase, {steps:+.2f} trim steps")

    # Step fb about REF_CLK, and again at the trimmed code when it lies far off
    for attempt in range(2):
        name = f"n{n}_code{swept}"
        runner.run(name, pump_deck_text(environment, fitted, n, codes, swept, vi_level, skews, name))
        figures = cycle_figures(measure.read_table(runner.folder / f"margin_{name}.txt"), skews, vdd)
        residual = figures[in_phase, 3] / (fitted.trim_lsb_a * REF_PERIOD)
        trimmed = int(min(TRIM_TOP, max(0, swept - round(residual))))
        log(f"N = {n}, code {swept}: skews " + " ".join(f"{value * 1e12:+.2f}" for value in figures[:, 0])
            + f" ps, {residual:+.2f} trim steps on vi in phase, trimmed code {trimmed}")
        if abs(trimmed - swept) <= CODE_SPAN:
            break
        swept = trimmed
    try:
        gain_vp = fit.skew_gain(figures[:, 0], figures[:, 1])
        gain_vi = fit.skew_gain(figures[:, 0], figures[:, 2])
    except fit.FitError as error:
        raise BenchError(f"N = {n}: {error}") from None
    log(f"N = {n}, code {swept}: Gp {gain_vp * 1e6:.2f} uA, Gi {gain_vi * 1e6:.3f} uA")
    return {"trim_code": trimmed, "swept_code": swept, "gp": gain_vp, "gi": gain_vi}


# impedances of vp and vi

def impedance_deck(runner, fitted, n, codes, vi):
    """Bias block, idle pumps, replica, trim DAC at code 64, drawn VCO and output buffer on vp and vi.

    vi is held at its lock point through a large inductor, open at the frequencies of interest, and a
    unit AC current goes into vp, then into vi. v_pref and vp are held at the fit's v_pref the same way,
    because gmin stepping finds a state with v_pref near -1 V and vp 4 V above it at ff_cold."""
    ip_code, ii_code = codes
    levels = {"en": 1, "preset": 0, "trial": 0, "up": 0, "upb": 1, "dn": 0, "dnb": 1,
              **fit.bits("ip", ip_code, 4), **fit.bits("ii", ii_code, 4), **fit.bits("band", fitted.lock_band[n], 4),
              **fit.bits("trim", TRIM_ZERO, 7)}
    body = [
        f"* margin impedances at N = {n}",
        runner.header(),
        fit.supplies(),
        fit.static_bits(levels),
        "xbias en ib_pp ib_ip ib_rep ib_vco ib_buf v_pref v_preset vdda vssa bias",
        "xpp up upb dn dnb ip3 ip2 ip1 ip0 ib_pp v_pref vp vdda vssa proportional_pump",
        "xip up upb dn dnb ii3 ii2 ii1 ii0 ib_ip preset v_preset vi i_trim vdda vssa integral_pump",
        "xrep vi ib_rep en vdda vssa leak_replica",
        "xdac vi trim6 trim5 trim4 trim3 trim2 trim1 trim0 trial i_trim en vdda vssa trim_dac",
        "xvco vp vi band3 band2 band1 band0 ib_vco outp outn vdda vssa vco",
        "xbuf outp outn ib_buf clk_out clk_div vdda vssa vddd vssd output_buffer",
        "cload clk_out vssd 50f",
        f"cdiv clk_div vssd {fit.DIVIDER_CLOCK_LOAD:.3g}",
        "* the core's wire loads on these nets",
        "cw_vp vp vssa 4f",
        "cw_vi vi vssa 6f",
        "cw_v_pref v_pref vssa 4f",
        "cw_i_trim i_trim vssa 3f",
        f"lhold vi vi_hold {HOLD_HENRY:g}",
        f"vvi_hold vi_hold 0 dc {vi:.5f}",
        f"lhold_pref v_pref pref_hold {HOLD_HENRY:g}",
        f"lhold_vp vp pref_hold {HOLD_HENRY:g}",
        f"vpref_hold pref_hold 0 dc {fitted.v_pref:.5f}",
        "iacvp 0 vp dc 0 ac 0",
        "iacvi 0 vi dc 0 ac 0",
        f".nodeset v(v_pref)={fitted.v_pref:.4f} v(vp)={fitted.v_pref:.4f}",
        fit.ring_start().replace(".ic", ".nodeset", 1),
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        pump_deck.OPERATING_POINT,
        "op",
        "let level = v(v_pref)", 'echo "v_pref = $&level"',
        "let level = v(vp) - v(v_pref)", 'echo "vp_offset = $&level"',
    ]
    for node in ("vp", "vi"):
        body += [f"alter iac{node} ac = 1",
                 f"ac dec {AC_POINTS_PER_DECADE} {AC_START:g} {AC_STOP:g}",
                 f"wrdata margin_z{node}_n{n}.txt real(v({node})) imag(v({node}))",
                 f"alter iac{node} ac = 0", "destroy all"]
    return "\n".join(body + ["quit", ".endc", ".end"])


def impedances(runner, fitted, settings):
    """Zp and Zi on the AC runs' frequencies for each (N, codes, vi), failing on a false operating point."""
    decades = math.log10(AC_STOP / AC_START)
    points = int(round(decades * AC_POINTS_PER_DECADE)) + 1
    tables = {}
    for n, codes, vi in settings:
        output = runner.run(f"impedance_n{n}", impedance_deck(runner, fitted, n, codes, vi))
        v_pref, offset = fit.printed(output, "v_pref"), fit.printed(output, "vp_offset")
        if abs(v_pref - fitted.v_pref) > pump_deck.OP_WINDOW or abs(offset) > pump_deck.OP_SPLIT:
            raise BenchError(f"N = {n}: the AC run's operating point is false, v_pref {v_pref:.3f} V and vp "
                             f"{offset:+.3f} V from it")
        frequency, zp = read_impedance(runner.folder / f"margin_zvp_n{n}.txt", points)
        frequency_vi, zi = read_impedance(runner.folder / f"margin_zvi_n{n}.txt", points)
        if not np.allclose(frequency, frequency_vi):
            raise BenchError(f"N = {n}: the two AC runs differ in frequency")
        tables[n] = (frequency, zp, zi)
    return tables


def read_impedance(path, points):
    """Frequency and complex impedance from an AC table of real and imaginary parts."""
    table = np.loadtxt(path, skiprows=1, ndmin=2)
    if table.shape != (points, 3) or not np.all(np.isfinite(table)):
        raise BenchError(f"{path} holds {table.shape} values, not {points} finite rows")
    frequency = table[:, 0]
    if not np.all(np.diff(frequency) > 0):
        raise BenchError(f"{path}: the frequencies do not rise")
    return frequency, table[:, 1] + 1j * table[:, 2]


# loop gain from the measured figures

def impedance_at(frequency, table_frequency, impedance):
    """Impedance at frequency, interpolated in log frequency on log magnitude and phase."""
    if not table_frequency[0] <= frequency <= table_frequency[-1]:
        raise BenchError(f"{frequency / 1e6:.3f} MHz lies outside the AC run")
    logf = np.log(table_frequency)
    magnitude = np.interp(math.log(frequency), logf, np.log(np.abs(impedance)))
    phase = np.interp(math.log(frequency), logf, np.unwrap(np.angle(impedance)))
    return cmath.rect(math.exp(magnitude), phase)


def drive(figures, frequency):
    """Gp Kp Zp + Gi Ki Zi, the filter's part of the loop gain, K in Hz/V."""
    zp = impedance_at(frequency, figures["frequency"], figures["zp"])
    zi = impedance_at(frequency, figures["frequency"], figures["zi"])
    return figures["gp"] * figures["kp"] * zp + figures["gi"] * figures["ki"] * zi


def open_loop(figures, frequency):
    """L(j 2 pi f) = (Gp Kp Zp + Gi Ki Zi) exp(-s Tref/2) / (s N)."""
    s = 2j * math.pi * frequency
    return drive(figures, frequency) * cmath.exp(-s * REF_PERIOD / 2) / (s * figures["n"])


def crossover_and_margin(figures):
    """Unity-gain frequency (Hz) and phase margin (deg) of the measured loop."""
    low, high = float(figures["frequency"][0]), float(figures["frequency"][-1])
    if not abs(open_loop(figures, low)) > 1 > abs(open_loop(figures, high)):
        raise BenchError(f"N = {figures['n']}: no unity-gain crossing between {low / 1e6:g} and {high / 1e6:g} MHz")
    for _ in range(100):
        middle = math.sqrt(low * high)
        if abs(open_loop(figures, middle)) > 1:
            low = middle
        else:
            high = middle
    crossover = math.sqrt(low * high)
    # Take the filter's phase apart from the delay, which passes -180 degrees above a few MHz.
    filtered = drive(figures, crossover)
    margin = 180 + math.degrees(cmath.phase(filtered)) - 90 - math.degrees(2 * math.pi * crossover * REF_PERIOD / 2)
    if not filtered.real > 0:
        raise BenchError(f"N = {figures['n']}: the loop's drive has the wrong sign at the crossover")
    return crossover, margin


# bench

def oscillator_chain(runner, fitted):
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        running = {n: pool.submit(oscillator_gains, runner, fitted, n) for n in MODULI}
        return {n: running[n].result() for n in MODULI}


def run(environment):
    folder = Path(environment["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    corner = environment["SIGNOFF_CORNER"]
    fitted = pump_deck.corner_fit(corner)
    codes = fit.read_pump_codes()
    runners = {name: fit.Runner(environment, folder, log) for name in ("oscillator", "pumps", "impedance")}
    log(f"corner {corner}: the drawn VCO's gains at its own lock vi, and the pumps' gains at the trimmed code")

    # Measure the oscillator, then the pumps and the impedances at the vi where it locks
    ring = oscillator_chain(runners["oscillator"], fitted)
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        settings = [(n, codes[n], ring[n]["vi"]) for n in MODULI]
        measuring = pool.submit(impedances, runners["impedance"], fitted, settings)
        running = {n: pool.submit(pump_gains, environment, runners["pumps"], fitted, n, codes[n], ring[n]["vi"])
                   for n in MODULI}
        pumps = {n: running[n].result() for n in MODULI}
        tables = measuring.result()

    results = {}
    for n in MODULI:
        frequency, zp, zi = tables[n]
        figures = {"n": n, "frequency": frequency, "zp": zp, "zi": zi, "kp": ring[n]["kp"], "ki": ring[n]["ki"],
                   "gp": pumps[n]["gp"], "gi": pumps[n]["gi"]}
        crossover, margin = crossover_and_margin(figures)
        model = loop_gain.bandwidth_and_margin(fit.loop_parameters(fitted, n, codes))
        results[n] = {**ring[n], **pumps[n], "crossover": crossover, "margin": margin, "model": model,
                      "zp": impedance_at(crossover, frequency, zp), "zi": impedance_at(crossover, frequency, zi),
                      "codes": codes[n]}
    cpu = {name: value for runner in runners.values() for name, value in runner.cpu.items()}
    return results, cpu, fitted


def report(results, cpu, fitted):
    for n, result in results.items():
        omega = 2 * math.pi * result["crossover"]
        model_bandwidth, model_margin = result["model"]
        log(f"N = {n}: codes {result['codes'][0]} and {result['codes'][1]}, band {result['band']}, "
            f"lock vi {result['vi']:.4f} V against the fit's {fitted.lock_vi[n]:.4f} V, trim code {result['trim_code']}")
        log(f"N = {n}: {result['crossover'] / 1e6:.3f} MHz and {result['margin']:.2f} deg on transistors, "
            f"{model_bandwidth:.3f} MHz and {model_margin:.2f} deg on the kept fit")
        print(f"band_n{n} = {result['band']}")
        print(f"vi_n{n}_v = {result['vi']:.4f}")
        print(f"vi_offset_n{n}_mv = {(result['vi'] - fitted.lock_vi[n]) * 1e3:.2f}")
        print(f"tail_n{n}_mv = {result['tail_mv']:.3f}")
        print(f"kp_n{n}_ghz_per_v = {result['kp'] / 1e9:.4f}")
        print(f"ki_n{n}_ghz_per_v = {result['ki'] / 1e9:.4f}")
        print(f"trim_code_n{n} = {result['trim_code']}")
        print(f"swept_code_n{n} = {result['swept_code']}")
        print(f"gp_n{n}_ua = {result['gp'] * 1e6:.3f}")
        print(f"gi_n{n}_ua = {result['gi'] * 1e6:.4f}")
        print(f"zp_n{n}_kohm = {abs(result['zp']) / 1e3:.4f}")
        print(f"zp_n{n}_deg = {math.degrees(cmath.phase(result['zp'])):.3f}")
        print(f"ci_n{n}_pf = {-1 / (omega * result['zi'].imag) * 1e12:.4f}")
        print(f"model_bw_n{n}_mhz = {model_bandwidth:.4f}")
        print(f"model_pm_n{n}_deg = {model_margin:.3f}")
        print(f"bw_n{n}_mhz = {result['crossover'] / 1e6:.4f}")
        print(f"pm_n{n}_deg = {result['margin']:.3f}")
    for name, seconds in cpu.items():
        print(f"cpu_{name}_s = {seconds:.1f}")
    print(f"cpu_s = {sum(cpu.values()):.1f}")


def main():
    environment = os.environ
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        if key not in environment:
            print(f"margin: {key} is not set; run this bench through signoff", file=sys.stderr)
            return 1
    started = time.time()
    try:
        results, cpu, fitted = run(environment)
    except (BenchError, fit.FitError, pump_deck.BenchError, measure.MeasurementError, loop_gain.ModelError,
            OSError, ValueError) as error:
        print(f"margin: {error}", file=sys.stderr)
        return 1
    report(results, cpu, fitted)
    log(f"done in {time.time() - started:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())

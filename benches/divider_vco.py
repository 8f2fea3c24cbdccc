#!/usr/bin/env python3
# Divider on the fastest VCO

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402

# Step the moduli with p4 set first, so the only change across 16 is the clean one from 31 down to 10.
MODULI = tuple(range(16, 32)) + tuple(range(10, 16))

# Release the reset once for each of these. They stop the release ripple at every cell, or skip it (p0 high),
# and the first one is the start of the stepped run.
FIRST_MODULI = (16, 10, 13, 15, 20, 24, 31)
RESET_HOLD = 1e-9
FULL_SWING = 0.9
VI_FAST = 1.25
RELEASE_AT = 4e-9
RING_CHECK = 6e-9
EDGE = 100e-12
STEPS_PER_PERIOD = 20

# p changes this many clk periods after an fb rise, inside the cycle whose end loads it.
CHANGE_LAG = 2.5

# The modulus latches are open for about one clk period, ending one to two clk periods before
# the fb rise that starts the cycle they set, so p must be steady for five clk periods before it.
LOAD_LEAD = 5

# A wrong count moves an fb period by a whole clk period, while a right one differs from
# N clk periods only by the change in clk-to-fb delay, a few ps.
TOLERANCE = 0.25

SETTLED = 0.1

# Keep the hidden transient operating point off, so a failed one stops the run.
OPERATING_POINT = "optran 0 1 1 0 1u 0"
PROBES = "v(outp) v(outn) v(fb) v(clk_div) v(p4) v(p3) v(p2) v(p1) v(p0)"

# Count on the divider's own clock and fb flip-flop, whose clk-to-Q is a small part of a clk period.
RELEASE_PROBES = "v(outp) v(outn) v(fb) v(div_reset) v(xdiv.clk0) v(xdiv.fb_q)"
FAILURE = re.compile(r"(?im)^.*(\berror\b|simulation interrupted|timestep too small|aborted|transient op started|"
                     r"gmin stepping failed|source stepping failed|\bfailed\b).*$")


class BenchError(Exception):
    pass


def log(message):
    print(f"divider: {message}", flush=True)


def cycle_lengths(moduli):
    """Length in clk periods of each fb cycle the schedule gives, from the first fb rise."""
    return [moduli[0], moduli[0], *moduli[1:]]


def change_offsets(moduli, lag=CHANGE_LAG):
    """Clk periods from the first fb rise to each change of p."""
    lengths = cycle_lengths(moduli)
    return [sum(lengths[:index]) + lag for index in range(1, len(moduli))]


def run_length(moduli):
    """Clk periods from the first fb rise to the end of the last scheduled cycle."""
    return sum(cycle_lengths(moduli))


def bit_sources(moduli, lag=CHANGE_LAG):
    """PWL sources for p4..p0, each through the logic's 1 kOhm, timed by the parameters tfirst and ts."""
    lines = []
    offsets = change_offsets(moduli, lag)
    for bit in range(5):
        levels = [(modulus >> bit) & 1 for modulus in moduli]
        points = [f"0 {{{levels[0]}*vdd}}"]
        for index, offset in enumerate(offsets, start=1):
            if levels[index] != levels[index - 1]:
                points.append(f"{{tfirst+ts*{offset:g}}} {{{levels[index - 1]}*vdd}}")
                points.append(f"{{tfirst+ts*{offset:g}+{EDGE:g}}} {{{levels[index]}*vdd}}")
        lines.append(f"vctl_p{bit} ctl_p{bit} 0 pwl({' '.join(points)})")
        lines.append(f"rctl_p{bit} ctl_p{bit} p{bit} 1k")
    return "\n".join(lines)


def stepped_controls(moduli, release):
    """div_reset released once, then p stepped after the fb rises, timed by the parameters tfirst and ts."""
    return f"""* divider reset, released once the ring runs
vctl_div_reset ctl_div_reset 0 pwl(0 {{vdd}} {release:.6e} {{vdd}} {release + EDGE:.6e} 0)
rctl_div_reset ctl_div_reset div_reset 1k

* modulus steps
{bit_sources(moduli)}
"""


def release_schedule(guess, moduli=FIRST_MODULI, release=RELEASE_AT):
    """(modulus, release, stop) for each release of the reset, the first one run to its second fb rise."""
    schedule = []
    for index, modulus in enumerate(moduli):
        cycles = 2 * modulus + 4 if index == 0 else modulus + 3
        stop = release + cycles * guess + 0.5e-9
        schedule.append((modulus, release, stop))
        release = stop + RESET_HOLD
    return schedule


def release_controls(schedule):
    """div_reset set again after each first fb rise, and p changed while it is set."""
    reset = [f"0 {{vdd}}"]
    bits = [[f"0 {{{(schedule[0][0] >> bit) & 1}*vdd}}"] for bit in range(5)]
    for index, (modulus, release, stop) in enumerate(schedule):
        reset += [f"{release:.6e} {{vdd}}", f"{release + EDGE:.6e} 0", f"{stop:.6e} 0", f"{stop + EDGE:.6e} {{vdd}}"]
        if index + 1 < len(schedule):
            change = stop + 2 * EDGE
            following = schedule[index + 1][0]
            for bit in range(5):
                bits[bit] += [f"{change:.6e} {{{(modulus >> bit) & 1}*vdd}}",
                              f"{change + EDGE:.6e} {{{(following >> bit) & 1}*vdd}}"]
    lines = ["* divider reset, set again after each first fb rise",
             f"vctl_div_reset ctl_div_reset 0 pwl({' '.join(reset)})",
             "rctl_div_reset ctl_div_reset div_reset 1k", "", "* modulus for each release"]
    for bit in range(5):
        lines.append(f"vctl_p{bit} ctl_p{bit} 0 pwl({' '.join(bits[bit])})")
        lines.append(f"rctl_p{bit} ctl_p{bit} p{bit} 1k")
    return "\n".join(lines) + "\n"


def circuit(environment, controls, first=1.0, period=1e-9):
    """The blocks, their supplies and the logic's bits, with the reset and p sources given."""
    return f"""* divider on the fastest vco
.include {environment['SIGNOFF_HEADER']}
.include {environment['SIGNOFF_NETLIST']}
.option num_threads=1 method=trap klu
.param tfirst={first:.6e} ts={period:.6e}

* supplies
vvdda vdda 0 {{vdd}}
vvddd vddd 0 {{vdd}}
vvssa vssa 0 0
vvssd vssd 0 0

* static bits from the logic
vctl_en ctl_en 0 {{vdd}}
rctl_en ctl_en en 1k
vctl_band ctl_band 0 0
rctl_band3 ctl_band band3 1k
rctl_band2 ctl_band band2 1k
rctl_band1 ctl_band band1 1k
rctl_band0 ctl_band band0 1k

{controls}
* bias and the input devices of its other consumers
xbias en ib_pp ib_ip ib_rep ib_vco ib_buf v_pref v_preset vdda vssa bias
xdpp ib_pp ib_pp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ proportional pump unit source
xdip ib_ip ib_ip vdda vdda sky130_fd_pr__pfet_01v8 w=80 l=2.5 nf=10 ad=11.6 as=13.92 pd=82.9 ps=99.48 $ integral pump diode
xdrep ib_rep ib_rep vdda vdda sky130_fd_pr__pfet_01v8 w=40 l=2.5 nf=1 ad=11.6 as=11.6 pd=80.6 ps=80.6 $ leakage replica diode

* vp at v_pref through the proportional filter
xr1 v_pref r1 vssa sky130_fd_pr__res_xhigh_po_1p41 l=1.32
xr2 r1 r2 vssa sky130_fd_pr__res_xhigh_po_1p41 l=1.32
xr3 r2 r3 vssa sky130_fd_pr__res_xhigh_po_1p41 l=1.32
xr4 r3 vp vssa sky130_fd_pr__res_xhigh_po_1p41 l=1.32
xcr vp vssa sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

* vi held at the fast end of its window on a copy of Cint
vvi viset 0 {VI_FAST}
xrvi viset vi vssa sky130_fd_pr__res_xhigh_po_0p35 l=1.75
xcint vssa vi vssa vssa sky130_fd_pr__nfet_01v8 w=66 l=15 nf=4 ad=9.57 as=14.36 pd=67.16 ps=100.7

* oscillator, output buffer and divider as the core wires them
xvco vp vi band3 band2 band1 band0 ib_vco outp outn vdda vssa vco
xbuf outp outn ib_buf clk_out clk_div vdda vssa vddd vssd output_buffer
xdiv clk_div p4 p3 p2 p1 p0 div_reset fb vddd vssd divider
cload clk_out vssd 50f

* fb load of the phase detector and the sampler
* Copy only the devices whose gates fb drives in the two blocks, drain and source on their own rail,
* because the rest of the blocks would add a fifth to the cost of every step.
xpfd_p vddd fb vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpfd_n vssd fb vssd vssd sky130_fd_pr__nfet_01v8 w=4.5 l=0.225 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58
xsaff_p1 vddd fb vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsaff_n1 vssd fb vssd vssd sky130_fd_pr__nfet_01v8 w=2 l=0.3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsaff_p2 vddd fb vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsaff_p3 vddd fb vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsaff_n2 vssd fb vssd vssd sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xsaff_n3 vssd fb vssd vssd sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88

* wire loads of the core
cw_div_reset div_reset vssd 3f
cw_fb fb vssd 12f
cw_vp vp vssa 4f
cw_vi vi vssa 6f
cw_outp outp vssa 3f
cw_outn outn vssa 3f
cw_clk_div clk_div vssd 4f
cw_clk_out clk_out vssd 10f
cw_v_pref v_pref vssa 4f
cw_v_preset v_preset vssa 4f
cw_ib_pp ib_pp vssa 3f
cw_ib_ip ib_ip vssa 3f
cw_ib_rep ib_rep vssa 3f
cw_ib_vco ib_vco vssa 3f
cw_ib_buf ib_buf vssa 3f

* start kick
* A 10 fC differential pulse stands in for device noise, because the ring is perfectly symmetric.
ikickp 0 outp pulse(0 50u 0.1n 50p 50p 150p 1)
ikickn outn 0 pulse(0 50u 0.1n 50p 50p 150p 1)

"""


def ring_deck(environment, moduli=MODULI):
    """The ring with the divider held in reset, to size the release run."""
    return circuit(environment, stepped_controls(moduli, 1.0)) + f""".save {PROBES}
.control
set noaskquit
set wr_singlescale
set wr_vecnames
{OPERATING_POINT}
echo "divider: timing the ring with the divider in reset"
tran 20p {RING_CHECK:g} 0 20p
wrdata divider_ring.txt {PROBES}
quit
.endc
.end
"""


def release_deck(environment, guess, moduli=FIRST_MODULI):
    """The divider released once for each modulus, up to its first fb rise, the first up to its second."""
    schedule = release_schedule(guess, moduli)
    stop = schedule[-1][2]
    return circuit(environment, release_controls(schedule)) + f""".save {RELEASE_PROBES}
.control
set noaskquit
set wr_singlescale
set wr_vecnames
{OPERATING_POINT}
echo "divider: releasing the reset {len(schedule)} times, run to {stop * 1e9:.1f} ns"
tran 10p {stop:.6e} 0 {guess / STEPS_PER_PERIOD:.4e}
wrdata divider_release.txt {RELEASE_PROBES}
quit
.endc
.end
"""


def steps_deck(environment, first, period, moduli=MODULI):
    """From reset through every modulus, p stepped after the fb rises the release run predicts."""
    stop = first + (run_length(moduli) + 1.5) * period
    return circuit(environment, stepped_controls(moduli, RELEASE_AT), first, period) + f""".save {PROBES}
.control
set noaskquit
set wr_singlescale
set wr_vecnames
{OPERATING_POINT}
echo "divider: stepping the moduli to {stop * 1e9:.1f} ns"
tran 10p {stop:.6e} 0 {period / STEPS_PER_PERIOD:.4e}
rusage all
wrdata divider_run.txt {PROBES}
quit
.endc
.end
"""


def run_ngspice(folder, name, body):
    """Run one deck, passing its own progress lines on, and return its output and CPU seconds."""
    path = folder / f"{name}.sp"
    path.write_text(body)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    lines = []
    with subprocess.Popen(["stdbuf", "-oL", "ngspice", "-b", path.name], cwd=folder, stdin=subprocess.DEVNULL,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, errors="replace") as process:
        for line in process.stdout:
            lines.append(line)
            if line.startswith("divider: "):
                print(line.rstrip(), flush=True)
        code = process.wait()

    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime
    text = "".join(lines)
    (folder / f"{name}.log").write_text(text)
    failure = FAILURE.search(text)
    if code != 0 or failure:
        reason = failure.group(0).strip() if failure else f"exit {code}"
        raise BenchError(f"ngspice failed: {reason}; see {folder / (name + '.log')}")
    return text, seconds


def modulus_segments(time, bits, supply):
    """Spans (start, end, modulus) over which every p bit sits within 10% of a rail.

    bits holds the p4..p0 waveforms, most significant first."""
    bits = np.asarray(bits)
    if bits.shape != (5, len(time)):
        raise measure.MeasurementError("five p waveforms are needed, each as long as time")
    high = bits > supply / 2
    settled = np.all((bits < SETTLED * supply) | (bits > (1 - SETTLED) * supply), axis=0)
    code = np.zeros(len(time), dtype=int)
    for row in high:
        code = 2 * code + row
    code[~settled] = -1

    segments = []
    start = 0
    for index in range(1, len(time) + 1):
        if index == len(time) or code[index] != code[start]:
            if code[start] >= 0:
                segments.append((float(time[start]), float(time[index - 1]), int(code[start])))
            start = index
    return segments


def judge_periods(fb_rises, ring_rises, segments, lead=LOAD_LEAD):
    """Each whole fb period whose modulus was steady over its load, as (start, modulus, clk periods)."""
    fb_rises = np.asarray(fb_rises)
    ring_rises = np.asarray(ring_rises)
    if np.any(np.diff(fb_rises) <= 0) or np.any(np.diff(ring_rises) <= 0):
        raise measure.MeasurementError("edges are not in time order")
    if len(ring_rises) < 3:
        raise measure.MeasurementError("fewer than three ring edges")
    typical = float(np.median(np.diff(ring_rises)))
    periods = []
    for begin, end in zip(fb_rises[:-1], fb_rises[1:]):
        # Time a short fb period, such as a glitch, on the ring edges just after it starts.
        inside = ring_rises[(ring_rises >= begin) & (ring_rises <= max(end, begin + 3 * typical))]
        if len(inside) < 3:
            raise measure.MeasurementError(f"fewer than three ring edges after the fb rise at {begin * 1e9:.3f} ns")
        ring_period = (inside[-1] - inside[0]) / (len(inside) - 1)
        for start, stop, modulus in segments:
            if start <= begin - lead * ring_period and stop >= begin:
                periods.append((float(begin), modulus, float((end - begin) / ring_period)))
                break
    return periods


def moduli_right(periods, moduli=MODULI, tolerance=TOLERANCE):
    """For each modulus, whether it has a judged period and every one is N clk periods."""
    verdict = {}
    for modulus in moduli:
        ratios = [ratio for _, held, ratio in periods if held == modulus]
        verdict[modulus] = bool(ratios) and all(abs(ratio - modulus) <= tolerance for ratio in ratios)
    return verdict


def first_cycle(table, supply, release=RELEASE_AT):
    """The first fb rise after release and the mean ring period up to the second, or None without two rises."""
    time = table["time"]
    fb_rises = measure.crossings(time, table["v(fb)"], supply / 2)
    fb_rises = fb_rises[fb_rises > release]
    if len(fb_rises) < 2:
        return None
    ring_rises = measure.crossings(time, table["v(outp)"] - table["v(outn)"], 0.0)
    inside = ring_rises[(ring_rises >= fb_rises[0]) & (ring_rises <= fb_rises[1])]
    if len(inside) < 3:
        raise measure.MeasurementError("fewer than three ring edges in the first fb cycle")
    return float(fb_rises[0]), float((inside[-1] - inside[0]) / (len(inside) - 1))


def require(table, names):
    """Stop on a waveform the run did not write."""
    missing = [name for name in names if name not in table]
    if missing:
        raise measure.MeasurementError(f"no {', '.join(missing)} in the run's waveforms")


def first_period_right(modulus, count, runts):
    """Whether the first fb rise came on the Nth edge, a clk0 runt counted or not."""
    return count is not None and count <= modulus <= count + runts


def first_edges(table, schedule, supply):
    """(modulus, counted edges, clk periods, runts) from each release to its first fb rise.

    The count is of clk0 pulses from the release up to the fb flip-flop's rise, so the edge that raised fb is
    the last one counted. A pulse that does not reach FULL_SWING of the supply, which a release just before a
    clk_div rise can leave, is not counted but reported, because the divider may or may not count it. None
    stands for a release with no fb rise in time."""
    require(table, ("time", "v(div_reset)", "v(xdiv.clk0)", "v(xdiv.fb_q)", "v(fb)", "v(outp)", "v(outn)"))
    time = table["time"]
    releases = measure.crossings(time, table["v(div_reset)"], supply / 2, rising=False)
    clock = measure.crossings(time, table["v(xdiv.clk0)"], supply / 2)
    clock_falls = measure.crossings(time, table["v(xdiv.clk0)"], supply / 2, rising=False)
    flip_flop = measure.crossings(time, table["v(xdiv.fb_q)"], supply / 2)
    fb_rises = measure.crossings(time, table["v(fb)"], supply / 2)
    ring_rises = measure.crossings(time, table["v(outp)"] - table["v(outn)"], 0.0)
    if len(releases) != len(schedule):
        raise measure.MeasurementError(f"{len(releases)} releases of the reset where the schedule has {len(schedule)}")
    if len(ring_rises) < 3:
        raise measure.MeasurementError("fewer than three ring edges")
    period = float(np.median(np.diff(ring_rises)))

    # Find the peak of each clk0 pulse
    wave = table["v(xdiv.clk0)"]
    starts = np.searchsorted(time, clock)
    ends = np.searchsorted(time, np.append(clock_falls, np.inf)[np.searchsorted(clock_falls, clock)])
    full = np.array([wave[start:max(end, start + 1)].max() >= FULL_SWING * supply for start, end in zip(starts, ends)],
                    dtype=bool)

    found = []
    for (modulus, _, stop), release in zip(schedule, releases):
        set_at = flip_flop[(flip_flop > release) & (flip_flop < stop)]
        rises = fb_rises[(fb_rises > release) & (fb_rises < stop)]
        if len(set_at) == 0 or len(rises) == 0:
            found.append((modulus, None, None, 0))
            continue
        inside = (clock > release) & (clock < set_at[0])
        count = int(np.count_nonzero(inside & full))
        runts = int(np.count_nonzero(inside & ~full))
        found.append((modulus, count, float((rises[0] - release) / period), runts))
    return found


def fb_pulses(table, supply, start):
    """Width of each whole fb pulse after start in clk periods, and the median delay from a clk_div fall to fb."""
    require(table, ("time", "v(fb)", "v(clk_div)", "v(outp)", "v(outn)"))
    time = table["time"]
    rises = measure.crossings(time, table["v(fb)"], supply / 2)
    falls = measure.crossings(time, table["v(fb)"], supply / 2, rising=False)
    clock_falls = measure.crossings(time, table["v(clk_div)"], supply / 2, rising=False)
    ring_rises = measure.crossings(time, table["v(outp)"] - table["v(outn)"], 0.0)
    rises = rises[rises > start]
    if len(rises) < 2 or len(ring_rises) < 3:
        raise measure.MeasurementError("fewer than two fb rises or three ring edges to time fb by")
    period = float(np.median(np.diff(ring_rises)))
    widths = []
    delays = []
    for rise in rises:
        ends = falls[falls > rise]
        before = clock_falls[clock_falls < rise]
        if len(ends) == 0 or len(before) == 0:
            continue
        widths.append(float((ends[0] - rise) / period))
        delays.append(float(rise - before[-1]))
    if not widths:
        raise measure.MeasurementError("no whole fb pulse")
    return widths, float(np.median(delays))


def ring_frequency(table, start):
    """Mean ring frequency from its rising zero crossings after start."""
    return measure.frequency(table["time"], table["v(outp)"] - table["v(outn)"], 0.0, start)


def evaluate(table, supply, release=RELEASE_AT):
    """Judged periods, the verdict per modulus and the ring frequency from a run's waveforms."""
    time = table["time"]
    ring = table["v(outp)"] - table["v(outn)"]
    ring_rises = measure.crossings(time, ring, 0.0)
    fb_rises = measure.crossings(time, table["v(fb)"], supply / 2)
    fb_rises = fb_rises[fb_rises > release]
    if len(fb_rises) < 2:
        raise measure.MeasurementError("fewer than two fb rises after release")
    bits = [table[f"v(p{bit})"] for bit in (4, 3, 2, 1, 0)]
    periods = judge_periods(fb_rises, ring_rises, modulus_segments(time, bits, supply))
    return periods, moduli_right(periods), ring_frequency(table, fb_rises[0])


def main():
    environment = os.environ
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER"):
        if key not in environment:
            raise SystemExit(f"divider: {key} is not set; run this bench through signoff")
    folder = Path(environment["SIGNOFF_DIR"])
    supply = float(environment["SIGNOFF_VDD"])
    log(f"{environment['SIGNOFF_CORNER']}: band 0, vi {VI_FAST} V, moduli {' '.join(map(str, MODULI))}, one fb cycle each")

    # Time the ring
    _, ring_seconds = run_ngspice(folder, "divider_ring", ring_deck(environment))
    guess = 1 / ring_frequency(measure.read_table(folder / "divider_ring.txt"), RING_CHECK / 2)
    log(f"ring at {1e-9 / guess:.3f} GHz with the divider in reset")

    # Release the reset for each first-edge modulus
    _, release_seconds = run_ngspice(folder, "divider_release", release_deck(environment, guess))
    release_seconds += ring_seconds
    start = measure.read_table(folder / "divider_release.txt")
    edges = first_edges(start, release_schedule(guess), supply)
    for modulus, count, periods, runts in edges:
        if count is None:
            log(f"N {modulus}: fb did not rise after release, WRONG")
            continue
        runt = f", {runts} clk0 runt not counted" if runts else ""
        log(f"N {modulus}: first fb rise on counted edge {count}, {periods:.2f} clk periods after release{runt}, "
            f"{'right' if first_period_right(modulus, count, runts) else 'WRONG'}")
    print(f"first_period_ok = {sum(first_period_right(*edge[:2], edge[3]) for edge in edges)}")
    print(f"first_period_tried = {len(edges)}")

    # Take the first cycle of the first release
    found = first_cycle(start, supply)
    if found is None or found[0] > release_schedule(guess)[0][2]:
        frequency = ring_frequency(start, RELEASE_AT)
        log(f"fb did not rise twice after release with the ring at {frequency / 1e9:.3f} GHz, so no modulus divides")
        print("moduli_ok = 0")
        print(f"fvco_ghz = {frequency / 1e9:.4f}")
        print(f"cpu_s = {release_seconds:.0f}")
        return
    first, period = found
    log(f"first fb rise at {first * 1e9:.3f} ns, ring at {1e-9 / period:.3f} GHz, {release_seconds:.0f} CPU-s")

    # Step through every modulus
    _, steps_seconds = run_ngspice(folder, "divider_run", steps_deck(environment, first, period))
    run = measure.read_table(folder / "divider_run.txt")
    periods, verdict, frequency = evaluate(run, supply)
    for modulus in MODULI:
        ratios = [ratio for _, held, ratio in periods if held == modulus]
        shown = ", ".join(f"{ratio:.3f}" for ratio in ratios) or "none"
        log(f"N {modulus}: fb periods of {shown} clk periods, {'right' if verdict[modulus] else 'WRONG'}")
    widths, delay = fb_pulses(run, supply, first)
    log(f"steps run {steps_seconds:.0f} CPU-s")

    print(f"moduli_ok = {sum(verdict.values())}")
    print(f"fvco_ghz = {frequency / 1e9:.4f}")
    if periods:
        print(f"period_error_max = {max(abs(ratio - held) for _, held, ratio in periods):.4f}")
    print(f"fb_width_min = {min(widths):.3f}")
    print(f"fb_delay_ps = {delay * 1e12:.1f}")
    print(f"cpu_s = {release_seconds + steps_seconds:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasurementError) as error:
        print(f"divider: {error}", file=sys.stderr)
        sys.exit(1)

# Pump bench decks with a behavioural oscillator

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT))
import measure  # noqa: E402
import pump_measure  # noqa: E402
from model import behavioural, fit  # noqa: E402

REF_HZ = 50e6
REF_PERIOD = 1 / REF_HZ
MODULUS = 20
EDGE = 100e-12
SKEW = 20e-12
# Follow the divider's fb pulse, 4 clk periods at N = 20 (3.93 to 3.96 ns on transistors at 1.0 GHz).
FB_HIGH = 4 / (MODULUS * REF_HZ)
AGREEMENT_CYCLES = 3
OPEN_VECTORS = "v(ref_clk) v(fb) v(sample) i(vvi_hold) v(vp) v(xcore.v_pref)"
OPEN_CYCLES = 3
SETTLED_CYCLES = 6
HOLD_CYCLES = 8
LONG_HOLD = 3
DRIFT_LIMIT = 0.5e-12
SLOPE_CODE = 96
TRANSIENT_STEP = "200p"
FIRST_EDGE = 25e-9
ENABLE_AT = 15e-9
OSCILLATOR_BLOCKS = ("xvco", "xbuf", "xdiv")
OSCILLATOR_NETS = ("outp", "outn", "clk_div", "clk_out")
# The phase-window detector only loads up and dn by a few fF and drives the logic, so the pump decks leave it out.
DETECTOR_BLOCKS = ("xlock",)
DETECTOR_NETS = ("phase_flag",)
# A failed gmin or source step is not fatal while a later method converges, and a final failure prints an error.
FAILURE = re.compile(r"(?im)^.*(\berror\b|simulation interrupted|timestep too small|aborted|transient op started|"
                     r"no such|can't find|not found).*$")
# An expression overflow in a dynamic gmin step is harmless when ngspice drops that method and true gmin
# stepping then converges, which the filter resistor's model does in some mismatch samples.
RECOVERED = re.compile(r"(?m)^Error: .* out of range for \^\n\s+in line .*\n\s*\nWarning: Dynamic gmin stepping failed\n"
                       r"Note: Starting true gmin stepping\nNote: True gmin stepping completed$")
CPU_SECONDS = []
DECISIONS = []
OPERATING_POINT = "optran 0 1 1 0 1u 0"
# A seeded op starts with plain Newton, because gmin stepping keeps the nodesets only for its first step.
SEEDED_POINT = "optran 1 1 1 0 1u 0"
# A true operating point keeps v_pref near the fit's level, vp on v_pref and the static current below this
OP_WINDOW = 0.3
OP_SPLIT = 0.1
OP_CURRENT = 1e-6
SEED_STOP = 10e-9


class BenchError(RuntimeError):
    pass


class FalseStart(BenchError):
    """An operating point that left vp far from v_pref."""


class FalsePoint(FalseStart):
    """A printed operating point off the true state, which holding the transient's start does not move."""


def corner_fit(corner):
    """The committed fit of the corner, for the oscillator's gains and the pump codes' currents."""
    try:
        return fit.kept_record(corner)
    except fit.FitError as error:
        raise BenchError(str(error)) from None


def environment_of(bench):
    environment = os.environ
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER"):
        if key not in environment:
            raise SystemExit(f"{bench}: {key} is not set; run this bench through signoff")
    return environment


def bits(name, value, width):
    return {f"{name}{bit}": (value >> bit) & 1 for bit in range(width)}


def core_lines(detector=False, exposed=()):
    """The top wiring less the oscillator, output buffer, divider and phase-window detector, as subcircuit pump_core.

    With detector the phase-window detector stays in. exposed names more inner nets to bring out as ports."""
    text = (ROOT / "circuits" / "bearclk.sp").read_text()
    found = re.search(r"(?ims)^\.subckt\s+bearclk\s+(.*?)^\.ends", text)
    if not found:
        raise BenchError("circuits/bearclk.sp holds no .subckt bearclk")
    dropped_blocks = OSCILLATOR_BLOCKS + (() if detector else DETECTOR_BLOCKS)
    dropped_nets = OSCILLATOR_NETS + (() if detector else DETECTOR_NETS)
    lines = found.group(1).replace("\n+", " ").splitlines()
    ports = [port for port in lines[0].split() if port not in dropped_nets]
    body = []
    for line in lines[1:]:
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        name = fields[0].lower()
        if name in dropped_blocks:
            continue
        if name.startswith("c") and fields[1] in dropped_nets:
            continue
        body.append(line)
    inner = " ".join(("fb", "vp", "vi", "ib_vco", "ib_buf", *exposed))
    return [f".subckt pump_core {' '.join(ports)} {inner}", *body, ".ends pump_core"], ports


def header(environment):
    return [
        f".include {environment['SIGNOFF_HEADER']}",
        f".include {environment['SIGNOFF_NETLIST']}",
        ".include " + str(Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
                          / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"),
        ".option num_threads=1 method=trap klu reltol=1e-4",
    ]


def control_sources(levels):
    """Control bits from the logic, each through 1 kOhm, set by parameters bit_NAME."""
    lines = [".param " + " ".join(f"bit_{name}={level}" for name, level in levels.items())]
    for name in levels:
        lines.append(f"vctl_{name} ctl_{name} 0 dc {{bit_{name}*vdd}}")
        lines.append(f"rctl_{name} ctl_{name} {name} 1k")
    return lines


def set_code(name, value, width):
    """alterparam lines for a code; they take effect at the next reset, because reset undoes alter."""
    return [f"alterparam bit_{name}{bit}={(value >> bit) & 1}" for bit in range(width)]


def reference():
    """REF_CLK from a 100 ps edge source through a kit clock buffer."""
    high = REF_PERIOD / 2 - EDGE
    return [
        f"vref ref_src 0 pulse(0 {{vdd}} {FIRST_EDGE - EDGE / 2:.12e} {EDGE:g} {EDGE:g} {high:.12e} {REF_PERIOD:.12e})",
        "xrefbuf ref_src vssd vssd vclk vclk ref_clk sky130_fd_sc_hd__clkbuf_4",
    ]


def oscillator(fitted):
    """Behavioural oscillator on vp and vi, divided by N, driving fb through a kit clock buffer.

    The tuning law is linear about the fit's lock point, so the loop locks with vi at lock_vi and vp
    at v_pref. With open_loop at 1 the frequency stays at N x 50 MHz, and skew places the first
    fb edge against the first REF_CLK edge."""
    kp = fitted.kp_hz_per_v[MODULUS]
    ki = fitted.ki_hz_per_v[MODULUS]
    target = MODULUS * REF_HZ
    vi_lock = fitted.lock_vi[MODULUS]
    # The first fb edge must fall at skew from REF_CLK, so phase0 takes the start frequency that vi_start
    # and the sample's own v_pref (vp_level) set.
    start = (f"({target:.9g}+(1-open_loop)*({kp:.9g}*(vp_level-{fitted.v_pref:.9g})"
             f"+{ki:.9g}*(vi_start-{vi_lock:.9g})))")
    return [
        f"btune tune 0 v=1e-9*({target:.9g}+(1-{{open_loop}})*({kp:.9g}*(v(vp)-{fitted.v_pref:.9g})"
        f"+{ki:.9g}*(v(vi)-{vi_lock:.9g})))",
        "nosc tune 0 div lag divosc",
        f".model divosc divided_oscillator n={MODULUS} vdd={fitted.vdd} "
        f"phase0={{{MODULUS}-{start}*({FIRST_EDGE:.6g}+skew)}} "
        f"sharpness={behavioural.SHARPNESS} high={FB_HIGH * REF_HZ:.6g} fref={REF_HZ} ref_edge={FIRST_EDGE}",
        "xfbbuf div vssd vssd vclk vclk fb sky130_fd_sc_hd__clkbuf_4",
    ]


def supply_lines():
    return ["vvdda vdda 0 {vdd}", "vvddd vddd 0 {vdd}", "vvssa vssa 0 0", "vvssd vssd 0 0", "vvclk vclk 0 {vdd}"]


def pfd_enable():
    """pfd_en from the logic through 1 kOhm, low through the operating point."""
    return ["* the PFD starts in reset through the operating point, and is enabled between fb edges",
            f"vctl_pfd_en ctl_pfd_en 0 pwl(0 0 {ENABLE_AT:.6e} 0 {ENABLE_AT + EDGE:.6e} {{vdd}})",
            "rctl_pfd_en ctl_pfd_en pfd_en 1k"]


def bias_loads():
    """The oscillator's and output buffer's bias diodes on the bias block's outputs."""
    return ["* the oscillator's and output buffer's bias diodes",
            "xload_vco ib_vco ib_vco vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58",
            "xload_buf ib_buf ib_buf vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 "
            "ps=17.16"]


def bench_deck(environment, fitted, title, hold_vi, ii_code=None, logic_trim=False):
    """Pumps, PFD, sampler, replica and trim DAC on transistors at code 64, fed by the bias block.

    With hold_vi, vi is held at the lock point through 1 Ohm and vvi_hold reads the current into it.
    With logic_trim, the caller drives the trim and trial inputs."""
    core, ports = core_lines()
    ip_code, table_ii_code = behavioural.pump_codes(MODULUS)
    ii_code = table_ii_code if ii_code is None else ii_code
    levels = {"en": 1, "preset": 0, "div_reset": 0, **bits("band", fitted.lock_band[MODULUS], 4),
              **bits("ip", ip_code, 4), **bits("ii", ii_code, 4), **bits("p", MODULUS, 5)}
    if not logic_trim:
        levels.update({"trial": 0, **bits("trim", 64, 7)})
    return [
        f"* {title}",
        *header(environment),
        *core,
        *supply_lines(),
        f".param open_loop=0 skew=0 vi_start={fitted.lock_vi[MODULUS]:.6f} vp_level={fitted.v_pref:.6f}",
        *control_sources(levels),
        *pfd_enable(),
        *reference(),
        *oscillator(fitted),
        f"xcore {' '.join(ports)} fb vp vi ib_vco ib_buf pump_core",
        *bias_loads(),
        "* the oscillator's control inputs and the logic's sampler input",
        "cload_vp vp vssa 30f",
        "cload_vi vi vssa 30f",
        "cload_sample sample vssd 5f",
        "cload_sampleb sampleb vssd 5f",
        *(["rhold vi vi_held 1", f"vvi_hold vi_held 0 dc {fitted.lock_vi[MODULUS]:.6f}"] if hold_vi else []),
        ".ic v(vi)={vi_start}",
        "* v_pref and vp have false operating points near -0.9 V and 2.9 V, which gmin stepping found with mismatch",
        f".nodeset v(xcore.v_pref)={fitted.v_pref:.4f} v(vp)={fitted.v_pref:.4f}",
    ]


def failure_in(text):
    """The first line of an ngspice log that shows a failed run, or None."""
    return FAILURE.search(RECOVERED.sub("", text))


def run_ngspice(folder, name, body, log=print, expected=None):
    """One deck in its own ngspice process, failing on any error line.

    expected is a pattern of log lines that the deck's own commands make, which the check leaves out."""
    deck = Path(folder) / f"{name}.sp"
    deck.write_text(body)
    logged = deck.with_suffix(".log")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(logged, "w") as output:
        returncode = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=output,
                                    stderr=subprocess.STDOUT).returncode
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    spent = after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime
    CPU_SECONDS.append(spent)
    text = logged.read_text(errors="replace")
    failure = failure_in(expected.sub("", text) if expected else text)
    if returncode != 0 or failure:
        reason = failure.group(0).strip() if failure else f"exit {returncode}"
        raise BenchError(f"ngspice run {name} failed: {reason}; see {logged}")
    log(f"{name}: done in {spent:.0f} CPU-s")
    return text


def osdi_line(folder):
    return f"pre_osdi {behavioural.compile_oscillator(Path(folder))}"


def printed(text, name):
    """A value ngspice printed once as 'name = value'."""
    values = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)\s*$", text)
    if len(values) != 1:
        raise BenchError(f"ngspice printed {name} {len(values)} times")
    return measure.finite(float(values[0]), name)


def control(folder, commands):
    """Control block that skips plain Newton and the transient operating point after every reset."""
    # reset brings back the default operating point steps, and plain Newton from the flat start
    # overflows a kit resistor expression, so optran is repeated.
    steps = []
    for command in commands:
        steps.append(command)
        if command == "reset":
            steps.append(OPERATING_POINT)
    return [".control", osdi_line(folder), "set wr_singlescale", "set wr_vecnames", OPERATING_POINT, *steps,
            "quit", ".endc", ".end"]


def checked_run(folder, name, deck, commands, starts, log=print, settle=True, points=None):
    """Run the deck, and on a false start again with v_pref and vp held through the operating point, first at
    vp_level and then, where settle is set, at the level where v_pref settled in that run.

    starts pairs each wave file the commands write with the name its check reports. Commands that set
    vp_level themselves before each transient pass settle=False, because a third run would repeat the
    second. points, where given, checks the operating points that the commands print, and a false start
    whose points are false too raises FalsePoint at once, as the hold acts on the transients alone."""
    # Gmin stepping can settle on the false states above with mismatch or a slip in the pumps, and
    # source stepping alone does not converge. Hold the nodes only in the retry, because v_pref starts
    # at vp_level and relaxes from it over several cycles where vp_level is not the sample's own level.
    hold = [".ic v(xcore.v_pref)={vp_level} v(vp)={vp_level}"]
    for retry in (False, True):
        text = run_ngspice(folder, name, "\n".join(deck + (hold if retry else []) + control(folder, commands)), log)
        try:
            for path, label in starts:
                check_start(measure.read_table(Path(folder) / path), label)
        except FalseStart as error:
            if retry:
                raise
            if points is not None:
                points(text)
            log(f"{error}; running {name} again with v_pref and vp held at vp_level through the operating point")
            continue
        if not retry or not settle:
            return text

        # Hold again at the settled level
        # Released from a level tens of millivolts off, v_pref and vp swing by over 0.1 V in the first
        # cycle, which biases every mean that a short run takes. A run that sets vp_level itself keeps it.
        settled = float(measure.read_table(Path(folder) / starts[-1][0])["v(xcore.v_pref)"][-1])
        log(f"running {name} a third time, held at the settled v_pref of {settled:.5f} V")
        text = run_ngspice(folder, name, "\n".join(deck + hold + control(
            folder, [f"alterparam vp_level={settled:.7f}", "reset", *commands])), log)
        for path, label in starts:
            check_start(measure.read_table(Path(folder) / path), label)
        return text


def point_commands(label):
    """Commands after an op that print the static current and the levels its check reads."""
    return ["let current = i(vvi_hold)", f'echo "dc_{label} = $&current"',
            "let level = v(xcore.v_pref)", f'echo "v_pref_{label} = $&level"',
            "let level = v(vp)", f'echo "vp_{label} = $&level"']


def check_points(text, labels, v_pref):
    """Fail with FalsePoint on an operating point that left v_pref off the fit's level, vp off v_pref or the
    current far out."""
    for label in labels:
        level = printed(text, f"v_pref_{label}")
        vp = printed(text, f"vp_{label}")
        current = printed(text, f"dc_{label}")
        if abs(level - v_pref) > OP_WINDOW or abs(vp - level) > OP_SPLIT or abs(current) > OP_CURRENT:
            raise FalsePoint(f"operating point at code {label}: false state, v_pref {level:.3f} V, vp {vp:.3f} V "
                             f"and {current * 1e9:+.1f} nA into vi")


def seeded_commands(commands):
    """The commands with each op solved by plain Newton first, and the transients as before."""
    seeded = []
    for command in commands:
        seeded += [SEEDED_POINT, "op", OPERATING_POINT] if command == "op" else [command]
    return seeded


def seed_lines(folder, name, deck, log=print):
    """Nodesets for every node inside the pump core, from the end of a short held transient."""
    # The transient starts with v_pref and vp held and the PFD in reset, so it ends near the true state.
    # KLU rejects a nodeset on some top-level nets, so only the core's own nodes are seeded.
    commands = [f"tran 10p {SEED_STOP:.4e} {SEED_STOP * 0.9:.4e} {TRANSIENT_STEP}", "wrdata seed.txt all"]
    hold = [".ic v(xcore.v_pref)={vp_level} v(vp)={vp_level}"]
    run_ngspice(folder, f"{name}_seed", "\n".join(deck + hold + control(folder, commands)), log)
    wave = measure.read_table(Path(folder) / "seed.txt")
    if "vp" not in wave or "xcore.v_pref" not in wave:
        raise BenchError(f"{name}: the seed transient wrote no vp or v_pref")
    check_start({"v(vp)": wave["vp"][-1:], "v(xcore.v_pref)": wave["xcore.v_pref"][-1:]}, f"{name} seed")
    nodes = [node for node in wave if node.startswith("xcore.") and "#" not in node and node != "xcore.v_pref"]
    log(f"{name}: seeding {len(nodes)} nodes from the held transient")
    return [f".nodeset v({node})={float(wave[node][-1]):.5f}" for node in nodes]


def check_start(wave, name):
    """Fail on a false operating point, which leaves vp far from v_pref."""
    if abs(wave["v(vp)"][0] - wave["v(xcore.v_pref)"][0]) > 0.1:
        raise FalseStart(f"{name}: false operating point, vp {wave['v(vp)'][0]:.3f} V and "
                         f"v_pref {wave['v(xcore.v_pref)'][0]:.3f} V at the start")


def transient_stop(cycles):
    return FIRST_EDGE + (cycles + 0.5) * REF_PERIOD


def open_loop_run(environment, fitted, folder, vdd, ii_code, log=print):
    """Run a: vi held at the lock point, the static current at two codes and the pumps' charge at two skews."""
    commands = ["op", *point_commands(64)]
    commands += set_code("trim", SLOPE_CODE, 7)
    commands += ["reset", "op", *point_commands(SLOPE_CODE)]
    commands += set_code("trim", 64, 7)
    commands += ["alterparam open_loop=1", f"alterparam skew={-SKEW:.4g}", "reset",
                 f"tran 10p {transient_stop(OPEN_CYCLES):.6e} 0 {TRANSIENT_STEP}",
                 f"wrdata open_0.txt {OPEN_VECTORS}",
                 # The kit buffers on REF_CLK and fb differ by up to tens of ps in a mismatch sample, so the
                 # second skew is placed from the first one's, on the other side of zero at the PFD.
                 f"meas tran ref_edge when v(ref_clk)={vdd / 2:.4g} rise=1 td={FIRST_EDGE + REF_PERIOD / 2:.4e}",
                 f"meas tran fb_edge when v(fb)={vdd / 2:.4g} rise=1 td={FIRST_EDGE + REF_PERIOD / 2:.4e}",
                 "let measured = fb_edge - ref_edge",
                 f"let second = {SKEW:.4g} - (measured + {SKEW:.4g})",
                 "if measured gt 0",
                 f"  let second = {-SKEW:.4g} - (measured + {SKEW:.4g})",
                 "end",
                 "alterparam skew = $&second", "reset",
                 f"tran 10p {transient_stop(OPEN_CYCLES):.6e} 0 {TRANSIENT_STEP}",
                 f"wrdata open_1.txt {OPEN_VECTORS}"]
    deck = bench_deck(environment, fitted, "pump bench, run a", True, ii_code)
    starts = [(f"open_{index}.txt", f"run a, skew {index}") for index in range(2)]
    # Solve a false operating point again from seeded nodes
    # With mismatch, gmin stepping can land the op on a state with v_pref below ground and vp above
    # the supply, which neither .ic nor the transient operating point leaves. A second false state fails.
    def points(text):
        check_points(text, (64, SLOPE_CODE), fitted.v_pref)

    try:
        text = checked_run(folder, "run_a", deck, commands, starts, log, points=points)
        points(text)
    except FalsePoint as error:
        log(f"{error}; running run a again with nodesets from a held transient and plain Newton first")
        deck = deck + seed_lines(folder, "run_a", deck, log)
        text = checked_run(folder, "run_a", deck, seeded_commands(commands), starts, log, points=points)
        points(text)

    static = printed(text, "dc_64")
    lsb = (printed(text, f"dc_{SLOPE_CODE}") - static) / (SLOPE_CODE - 64)
    skews, charges, offsets, levels = [], [], [], []
    for index in range(2):
        wave = measure.read_table(Path(folder) / f"open_{index}.txt")
        tally_decisions(wave, vdd, f"run a, skew {index}", log)
        pairs = pump_measure.pfd_errors(wave["time"], wave["v(ref_clk)"], wave["v(fb)"], vdd / 2,
                                        ENABLE_AT, REF_PERIOD)
        if len(pairs) < OPEN_CYCLES:
            raise BenchError(f"run a, skew {index}: {len(pairs)} reference edges paired with fb")
        # The first cycle after the enable is left out, because the pumps start from idle.
        starts = pairs[1:OPEN_CYCLES, 0] - 1e-9
        cycle = pump_measure.cycle_integrals(wave["time"], wave["i(vvi_hold)"], starts, REF_PERIOD)
        skews.append(float(np.mean(pairs[1:OPEN_CYCLES, 1])))
        charges.append(float(np.mean(cycle)) - static * REF_PERIOD)
        offsets.append(float(np.mean(pump_measure.cycle_integrals(wave["time"], wave["v(vp)"] - wave["v(xcore.v_pref)"],
                                                                 starts, REF_PERIOD))) / REF_PERIOD)
        levels.append(float(np.mean(pump_measure.cycle_integrals(wave["time"], wave["v(xcore.v_pref)"], starts,
                                                                REF_PERIOD))) / REF_PERIOD)
        log(f"run a: skew {skews[-1] * 1e12:+.2f} ps at the PFD, pump charge {charges[-1] * 1e15:+.4f} fC a cycle, "
            f"vp {offsets[-1] * 1e3:+.4f} mV from v_pref")
    error, offset, slope = pump_measure.balance_error(skews, charges, static, REF_PERIOD)
    log(f"run a: static current {static * 1e9:+.3f} nA at code 64, trim LSB {lsb * 1e9:.3f} nA, "
        f"pump charge {offset * 1e15:+.4f} fC at zero skew, slope {slope * 1e6:.3f} uA, "
        f"balance at {error * 1e12:+.2f} ps")
    if lsb <= 0:
        raise BenchError(f"the trim DAC's current falls as the code rises ({lsb * 1e9:.3f} nA a code)")
    vp_slope, vp_offset = np.polyfit(skews, offsets, 1)
    return {"static": static, "lsb": lsb, "offset": offset, "slope": slope, "error": error,
            "vp_offset": float(vp_offset), "vp_slope": float(vp_slope),
            "buffer_skew": skews[0] + SKEW, "v_pref": float(np.mean(levels))}


def tally_decisions(wave, vdd, name, log=print):
    """Count the sampler's decisions beyond its resolution, and those that agree with the PFD's edge error."""
    if "v(sample)" not in wave:
        raise BenchError(f"{name}: the sampler's q was not written")
    agreeing, counted = pump_measure.sampler_decisions(wave["time"], wave["v(ref_clk)"], wave["v(fb)"],
                                                       wave["v(sample)"], vdd / 2, ENABLE_AT, REF_PERIOD,
                                                       pump_measure.SAMPLER_RESOLUTION)
    DECISIONS.append((agreeing, counted))
    log(f"{name}: the sampler agrees in {agreeing} of {counted} cycles beyond "
        f"{pump_measure.SAMPLER_RESOLUTION * 1e12:.0f} ps")
    return agreeing, counted


def start_state(fitted, figures, error):
    """vi at which the mean frequency in lock is exact, and the skew of the first fb edge.

    The sample's own v_pref moves vp, so vi starts where it makes up for vp's mean against the fit's
    v_pref. vp starts at v_pref, where the operating point puts it, and settles to its mean in lock
    with the filter's time constant, so the fb edges gain that much phase while it does."""
    kp = fitted.kp_hz_per_v[MODULUS]
    vp_offset = figures["vp_offset"] + figures["vp_slope"] * error
    vp_mean = figures["v_pref"] + vp_offset
    vi = fitted.lock_vi[MODULUS] - kp / fitted.ki_hz_per_v[MODULUS] * (vp_mean - fitted.v_pref)
    gained = -kp * vp_offset * fitted.r_ohm * fitted.cr_f / (MODULUS * REF_HZ)
    return vi, error - figures["buffer_skew"] + gained


def predicted_error(figures, code, trial):
    current = figures["static"] + ((code - 64) - 0.5 * trial) * figures["lsb"]
    return -(figures["offset"] + current * REF_PERIOD) / figures["slope"]


def hold(environment, fitted, folder, vdd, ii_code, figures, settings, cycles, name, indices, log=print):
    """One ngspice run that holds the free loop at each setting in turn, each started in lock.

    Writes locked_INDEX.txt for each index and returns the mean error and its drift a cycle for each."""
    commands = []
    for index, (code, trial, error) in zip(indices, settings):
        commands += set_code("trim", code, 7)
        vi, skew = start_state(fitted, figures, error)
        commands += [f"alterparam bit_trial={trial}", f"alterparam skew={skew:.4g}", f"alterparam vi_start={vi:.7f}",
                     f"alterparam vp_level={figures['v_pref']:.7f}", "reset",
                     f"tran 10p {transient_stop(cycles):.6e} 0 {TRANSIENT_STEP}",
                     f"wrdata locked_{index}.txt v(ref_clk) v(fb) v(sample) v(vi) v(vp) v(xcore.v_pref)"]
    deck = bench_deck(environment, fitted, f"pump bench, {name.replace('_', ' ')}", False, ii_code)
    # Each setting sets vp_level to run a's v_pref before its transient, so a false start needs one held run only.
    checked_run(folder, name, deck, commands,
                [(f"locked_{index}.txt", f"run b, code {code}") for index, (code, _, _) in zip(indices, settings)], log,
                settle=False)

    results = []
    for index, (code, trial, error) in zip(indices, settings):
        wave = measure.read_table(Path(folder) / f"locked_{index}.txt")
        tally_decisions(wave, vdd, f"run b, code {code} trial {trial}", log)
        pairs = pump_measure.pfd_errors(wave["time"], wave["v(ref_clk)"], wave["v(fb)"], vdd / 2,
                                        ENABLE_AT, REF_PERIOD)
        log(f"run b, code {code} trial {trial}, started at {error * 1e12:+.2f} ps, {cycles} cycles: errors "
            + " ".join(f"{value * 1e12:+.2f}" for value in pairs[:, 1]) + " ps")
        results.append(pump_measure.settled_error(pairs[:, 1], SETTLED_CYCLES, float("inf")))
    return results


def locked_run(environment, fitted, folder, vdd, ii_code, figures, settings, log=print, strict=(),
               cycles=HOLD_CYCLES, drift_limit=DRIFT_LIMIT):
    """Run b: the free loop started in lock at each (code, trial, predicted error), one after the other.

    Returns the mean error and its drift a cycle for each. A setting whose index is in strict and whose
    error still moves by more than drift_limit a cycle is held again, LONG_HOLD times as long, and fails
    when it still moves. The others are returned as they are."""
    results = hold(environment, fitted, folder, vdd, ii_code, figures, settings, cycles, "run_b",
                   range(len(settings)), log)
    for index, (code, trial, _) in enumerate(settings):
        if abs(results[index][1]) > drift_limit:
            log(f"run b, code {code} trial {trial}: the error still moves by {results[index][1] * 1e12:+.2f} ps a cycle")

    # Hold a strict setting that is still settling for longer
    # A start far from the balance (a sample's own charge offset, or a pump slip) can leave a slow tail.
    unsettled = [index for index in strict if abs(results[index][1]) > drift_limit]
    if unsettled:
        longer = cycles * LONG_HOLD
        log(f"run b: holding code {', '.join(str(settings[index][0]) for index in unsettled)} again "
            f"for {longer} cycles")
        again = hold(environment, fitted, folder, vdd, ii_code, figures, [settings[index] for index in unsettled],
                     longer, "run_b_long", unsettled, log)
        for index, result in zip(unsettled, again):
            results[index] = result

    # Fail on a strict setting that still moves
    for index in strict:
        code, trial, _ = settings[index]
        if abs(results[index][1]) > drift_limit:
            raise BenchError(f"run b, code {code} trial {trial}: the loop is not in steady lock, the error still "
                             f"moves by {results[index][1] * 1e12:+.2f} ps a cycle")
    return results

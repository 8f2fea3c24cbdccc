#!/usr/bin/env python3
# LOCK cleared by the phase-window detector through the logic

import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import lock_clear_measure  # noqa: E402
import measure  # noqa: E402
import pump_deck  # noqa: E402
import trim  # noqa: E402
from pump_deck import BenchError, EDGE, FB_HIGH, FIRST_EDGE, MODULUS, REF_PERIOD  # noqa: E402
from model import behavioural  # noqa: E402

COSIM_TOP = ROOT / "benches" / "lock_clear_cosim.sv"
TOP = "bearclk_lock_clear_cosim"
RELEASE = 2e-9
PLACED_CYCLE = 9
ERROR_CYCLE = 14
PHASE_WINDOW = 64
PHASE_FLAGS = 16
CLEAR_LIMIT = 64
STANDING_CYCLES = 80
AFTER_SINGLE = 8
SKEW_TOLERANCE = 20e-12
# The stop at the clear prints an interrupted run, at some corners with an iteration limit named.
STOPPED = re.compile(r"(?m)^\d+\s*: condition met: stop +when .*\n"
                     r"doAnalyses: (?:pause requested|Too many iterations without convergence)\n\s*\n"
                     r"(?:tran )?simulation interrupted$")
PLACED = re.compile(r"^lock_clear: placed in LOCKED at window cycle (\d+), ([0-9.]+) us")

# The error starts at the latest window cycle that leaves its 17th flag in the next window.
WORST_WINDOW_CYCLE = PHASE_WINDOW - PHASE_FLAGS
# A cycle c from the first cycle in LOCKED on is counted at window cycle WINDOW_CYCLE + c - PLACED_CYCLE - 1.
WINDOW_CYCLE = (WORST_WINDOW_CYCLE - (ERROR_CYCLE - PLACED_CYCLE - 1)) % PHASE_WINDOW


def log(message):
    print(f"lock_clear: {message}", flush=True)


def cases():
    """Each run's fb skew in every reference cycle."""
    past = CLEAR_LIMIT + 2
    inside = [-60e-12] * STANDING_CYCLES + [400e-12] + [-60e-12] * AFTER_SINGLE
    return {
        "late": [0.0] * ERROR_CYCLE + [1e-9] * past,
        "early": [0.0] * ERROR_CYCLE + [-1e-9] * past,
        "inside": [0.0] * ERROR_CYCLE + inside,
    }


def fb_source(skews, vdd):
    """fb's source, rising skew after each REF_CLK edge and high for as long as the divider's fb."""
    points = ["0 0"]
    for cycle, skew in enumerate(skews):
        rise = FIRST_EDGE + cycle * REF_PERIOD + skew
        for at, level in ((rise - EDGE / 2, 0), (rise + EDGE / 2, vdd),
                          (rise + FB_HIGH - EDGE / 2, vdd), (rise + FB_HIGH + EDGE / 2, 0)):
            points.append(f"{at:.6e} {level:g}")
    return "vfb fb_src 0 pwl(" + " ".join(points) + ")"


def deck(environment, vvp, skews, title, wave, stop_at_clear):
    vdd = float(environment["SIGNOFF_VDD"])
    half = vdd / 2
    stop = FIRST_EDGE + (len(skews) + 0.5) * REF_PERIOD
    return [
        f"* {title}",
        *pump_deck.header(environment),
        "vvddd vddd 0 {vdd}",
        "vvssd vssd 0 0",
        "vvclk vclk 0 {vdd}",
        "* clocks through kit buffers",
        *pump_deck.reference(),
        fb_source(skews, vdd),
        "xfbbuf fb_src vssd vssd vclk vclk fb sky130_fd_sc_hd__clkbuf_4",
        "cw_ref ref_clk vssd 12f",
        "cw_fb fb vssd 12f",
        "* pfd and detector as in the core",
        "xpfd ref_clk fb pfd_en up upb dn dnb vddd vssd pfd",
        "xlock up dn pfd_en phase_flag vddd vssd lock_detect",
        "* pump switch gates and wires",
        *(f"cgate_{net} {net} vssd 20f" for net in ("up", "upb", "dn", "dnb")),
        *(f"cw_{net} {net} vssd 6f" for net in ("up", "upb", "dn", "dnb")),
        "cw_phase_flag phase_flag vssd 5f",
        "* control logic",
        f"vrst rst 0 pwl(0 0 {RELEASE:.4e} 0 {RELEASE + 1e-9:.4e} {vdd})",
        "abridge_in [ref_clk rst fb phase_flag] [ref_d rst_d fb_d flag_d] logic_in",
        "actrl [ref_d rst_d fb_d flag_d] [pfd_en_d lock_d loss_d standing_d] ctrl",
        "abridge_out [pfd_en_d lock_d loss_d standing_d] [ctl_pfd_en ctl_lock ctl_loss ctl_standing] logic_out",
        "rctl_pfd_en ctl_pfd_en pfd_en 1k",
        f".model logic_in adc_bridge(in_low={half} in_high={half} rise_delay=1e-12 fall_delay=1e-12)",
        f".model logic_out dac_bridge(out_low=0 out_high={vdd} t_rise=100e-12 t_fall=100e-12)",
        f'.model ctrl d_cosim simulation="ivlng" sim_args=["{vvp.name}"]',
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "save ref_clk fb phase_flag pfd_en ctl_lock ctl_loss ctl_standing",
        *([f"stop when v(ctl_loss) > {half} when v(ctl_lock) < {half}"] if stop_at_clear else []),
        f"tran 10p {stop:.6e} 0 {pump_deck.TRANSIENT_STEP}",
        f"wrdata {wave} " + " ".join(lock_clear_measure.VECTORS) + " v(pfd_en)",
        "quit",
        ".endc",
        ".end",
    ]


def placement(text):
    """Check that the wrapper placed the sequencer once, on the falling edge of PLACED_CYCLE."""
    found = [PLACED.match(line) for line in text.splitlines()]
    found = [match for match in found if match]
    if len(found) != 1:
        raise BenchError(f"the wrapper placed the sequencer {len(found)} times")
    at = float(found[0].group(2)) * 1e-6
    expected = FIRST_EDGE + (PLACED_CYCLE + 0.5) * REF_PERIOD
    if abs(at - expected) > 1e-9 or int(found[0].group(1)) != WINDOW_CYCLE:
        raise BenchError(f"the sequencer was placed at {at * 1e9:.1f} ns, window cycle {found[0].group(1)}, "
                         f"where the cases need {expected * 1e9:.1f} ns and {WINDOW_CYCLE}")


def check_skews(wave, half, skews):
    """The fb skews at the pfd, which must be the cases' own."""
    edges, measured = lock_clear_measure.edge_skews(wave, half, len(skews))
    worst = np.max(np.abs(measured - np.array(skews)))
    if worst > SKEW_TOLERANCE:
        raise BenchError(f"fb skew at the pfd is {worst * 1e12:.1f} ps off the case's")
    return edges, measured


def main():
    environment = pump_deck.environment_of("lock_clear")
    folder = Path(environment["SIGNOFF_DIR"])
    corner = environment["SIGNOFF_CORNER"]
    half = float(environment["SIGNOFF_VDD"]) / 2
    fitted = pump_deck.corner_fit(corner)
    _, ii_code = behavioural.pump_codes(MODULUS)
    log(f"corner {corner}, placed in LOCKED at cycle {PLACED_CYCLE}, error from cycle {ERROR_CYCLE} "
        f"at window cycle {WORST_WINDOW_CYCLE}")
    # Compile the logic under its wrapper
    vvp = trim.compile_logic(folder, fitted, ii_code, TOP, (COSIM_TOP, trim.COSIM_TOP),
                             {"WINDOW_CYCLE": WINDOW_CYCLE})

    # Run each case
    results = {}
    for name, skews in cases().items():
        log(f"run {name}: {len(skews)} reference cycles")
        body = deck(environment, vvp, skews, f"phase check, fb {name}", f"{name}.txt", name != "inside")
        text = pump_deck.run_ngspice(folder, name, "\n".join(body), log, expected=STOPPED)
        placement(text)
        wave = lock_clear_measure.load(folder / f"{name}.txt")

        # Check the cycles before the last edge, because a run stopped at the clear ends in a cycle
        cycles = min(len(skews), len(measure.crossings(wave["time"], wave["v(ref_clk)"], half)) - 1)
        if cycles <= ERROR_CYCLE:
            raise BenchError(f"run {name} ended after {cycles} reference cycles, before the error")
        edges, measured = check_skews(wave, half, skews[:cycles])
        flagged = lock_clear_measure.flags(wave, half, cycles)
        error_at = edges[ERROR_CYCLE]

        # Judge the case
        log(f"run {name}: skew {measured[ERROR_CYCLE] * 1e12:+.1f} ps at cycle {ERROR_CYCLE}, "
            f"{int(flagged[ERROR_CYCLE:].sum())} flagged cycles from it, {pump_deck.CPU_SECONDS[-1]:.1f} CPU-s")
        if flagged[:ERROR_CYCLE].any():
            raise BenchError(f"run {name}: the flag was set before the error, in cycles "
                             f"{np.nonzero(flagged[:ERROR_CYCLE])[0].tolist()}")
        if name == "inside":
            single = ERROR_CYCLE + STANDING_CYCLES
            standing = int(flagged[ERROR_CYCLE:single].sum()) + int(flagged[single + 1:].sum())
            # The single cycle tests nothing unless the detector flagged it.
            if not flagged[single]:
                raise BenchError(f"run inside: the detector did not flag the {skews[single] * 1e12:.0f} ps cycle")
            results["inside_flags"] = standing
            results["lock_kept"] = lock_clear_measure.kept(wave, half, error_at)
            log(f"run inside: {standing} flags in the {skews[ERROR_CYCLE] * 1e12:.0f} ps cycles, single cycle "
                f"flagged, LOCK {'kept' if results['lock_kept'] else 'lost'}")
        else:
            cleared = lock_clear_measure.clear_cycles(wave, half, error_at, REF_PERIOD)
            results[f"clear_{name}_cycles"] = cleared
            log(f"run {name}: LOCK fell {cleared:.1f} reference cycles after the error's first edge")

    # Print the figures
    print(f"clear_late_cycles = {results['clear_late_cycles']:.1f}")
    print(f"clear_early_cycles = {results['clear_early_cycles']:.1f}")
    print(f"lock_clear_cycles = "
          f"{lock_clear_measure.worst_clear(results['clear_late_cycles'], results['clear_early_cycles']):.1f}")
    print(f"inside_flags = {results['inside_flags']}")
    print(f"lock_kept = {results['lock_kept']}")
    print(f"cpu_s = {sum(pump_deck.CPU_SECONDS):.0f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, behavioural.SimulationError, measure.MeasurementError) as error:
        print(f"lock_clear: {error}", file=sys.stderr)
        sys.exit(1)

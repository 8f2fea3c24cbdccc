#!/usr/bin/env python3
# Whole SAR on transistors at one corner

import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402
import pump_deck  # noqa: E402
import pump_measure  # noqa: E402
import trim  # noqa: E402
from pump_deck import BenchError, MODULUS, REF_PERIOD  # noqa: E402
from model import behavioural  # noqa: E402

COSIM_TOP = ROOT / "benches" / "trim_sar_cosim.sv"
RELEASE = 2e-9
STOP_CYCLES = 1500
AFTER_LOCK_CYCLES = 60
# Each stop prints an interrupted run. At the LOCK stop ngspice also names an iteration limit, and the run
# still resumes from that point to the second stop.
STOPPED = re.compile(r"(?m)^\d+: condition met: stop +when .*\n"
                     r"doAnalyses: (?:pause requested|Too many iterations without convergence)\n\s*\n"
                     r"(?:tran )?simulation interrupted$")
LOGIC_OUTPUTS = ["lock", "sar_done", "trial", *(f"trim{bit}" for bit in range(6, -1, -1)),
                 *(f"sar{bit}" for bit in range(6, -1, -1))]


def log(message):
    print(f"trim_sar: {message}", flush=True)


def logic_lines(vvp, vdd):
    """The logic through d_cosim, fed from REF_CLK, fb and the sampler, driving the trim DAC through 1 kOhm."""
    half = vdd / 2
    outputs = " ".join(f"{name}_d" for name in ["pfd_en_d", "preset_d", "div_reset_d"]) + " " + \
        " ".join(f"{name}_d" for name in LOGIC_OUTPUTS)
    lines = [
        "* control logic",
        f"vrst rst 0 pwl(0 0 {RELEASE:.4e} 0 {RELEASE + 1e-9:.4e} {vdd})",
        "abridge_in [ref_clk rst fb sample] [ref_d rst_d fb_d sample_d] logic_in",
        f"actrl [ref_d rst_d fb_d sample_d] [{outputs}] ctrl",
        f"abridge_out [{' '.join(name + '_d' for name in LOGIC_OUTPUTS)}] "
        f"[{' '.join('ctl_' + name for name in LOGIC_OUTPUTS)}] logic_out",
        f".model logic_in adc_bridge(in_low={half} in_high={half} rise_delay=1e-12 fall_delay=1e-12)",
        f".model logic_out dac_bridge(out_low=0 out_high={vdd} t_rise=100e-12 t_fall=100e-12)",
        f'.model ctrl d_cosim simulation="ivlng" sim_args=["{vvp.name}"]',
    ]
    for name in ["trial", *(f"trim{bit}" for bit in range(7))]:
        lines.append(f"rctl_{name} ctl_{name} {name} 1k")
    return lines


def main():
    environment = pump_deck.environment_of("trim_sar")
    folder = Path(environment["SIGNOFF_DIR"])
    corner = environment["SIGNOFF_CORNER"]
    vdd = float(environment["SIGNOFF_VDD"])
    fitted = pump_deck.corner_fit(corner)
    _, ii_code = behavioural.pump_codes(MODULUS)
    log(f"corner {corner}, mismatch seed {environment.get('SIGNOFF_SEED') or 'none'}")

    # Measure as the trim bench does
    figures = pump_deck.open_loop_run(environment, fitted, folder, vdd, ii_code, log)
    sar = trim.sar_run(fitted, folder / "sar", figures, ii_code)

    # Run the logic on transistors from lock at code 64
    error = pump_deck.predicted_error(figures, 64, 0)
    vi, skew = pump_deck.start_state(fitted, figures, error)
    vvp = trim.compile_logic(folder, fitted, ii_code, "bearclk_trim_sar_cosim", (COSIM_TOP, trim.COSIM_TOP))
    half = vdd / 2
    deck = pump_deck.bench_deck(environment, fitted, "whole SAR on transistors", False, ii_code, logic_trim=True)
    deck += logic_lines(vvp, vdd)
    stop = pump_deck.transient_stop(STOP_CYCLES)
    commands = [
        f"alterparam skew={skew:.4g}", f"alterparam vi_start={vi:.7f}", "reset",
        "save ref_clk fb sample vi vp ctl_lock ctl_sar_done ctl_trial " + " ".join(f"ctl_trim{bit} ctl_sar{bit}" for bit in range(7)),
        f"stop when v(ctl_lock) > {half}",
        f"tran 10p {stop:.6e} 0 {pump_deck.TRANSIENT_STEP}",
        "let lock_at = time[length(time) - 1]",
        'echo "lock_at = $&lock_at"',
        f"let until = lock_at + {AFTER_LOCK_CYCLES * REF_PERIOD:.6e}",
        # Drop the LOCK stop first, or resume halts at once on the same condition.
        "delete all",
        "stop when time > $&until",
        "resume",
        "wrdata sar_run.txt v(ref_clk) v(fb) v(sample) v(vi) v(vp) v(ctl_lock) v(ctl_sar_done) v(ctl_trial) "
        + " ".join(f"v(ctl_trim{bit})" for bit in range(7)) + " " + " ".join(f"v(ctl_sar{bit})" for bit in range(7)),
    ]
    log(f"run from lock at code 64 (predicted {error * 1e12:+.2f} ps), logic released at {RELEASE * 1e9:.0f} ns, "
        f"up to {STOP_CYCLES} reference cycles and {AFTER_LOCK_CYCLES} after LOCK")
    text = pump_deck.run_ngspice(folder, "sar_run", "\n".join(deck + pump_deck.control(folder, commands)), log,
                                 expected=STOPPED)
    if len(STOPPED.findall(text)) != 2:
        raise BenchError(f"the run met {len(STOPPED.findall(text))} of its two stops")
    trim.report(results(folder, vdd, pump_deck.printed(text, "lock_at"), sar))


def results(folder, vdd, lock_at, sar):
    """Figures of the whole SAR run from its waveform, beside the SAR model's."""
    half = vdd / 2
    wave = measure.read_table(Path(folder) / "sar_run.txt")
    time = wave["time"]
    if time[-1] < lock_at + (AFTER_LOCK_CYCLES - 1) * REF_PERIOD or wave["v(ctl_lock)"][-1] < half:
        raise BenchError("LOCK did not rise, or fell again, on transistors")

    # Read the codes at LOCK and at the end
    at_lock = int(np.searchsorted(time, lock_at))
    code = sum((wave[f"v(ctl_trim{bit})"][-1] > half) << bit for bit in range(7))
    trial = int(wave["v(ctl_trial)"][-1] > half)
    lock_code = sum((wave[f"v(ctl_trim{bit})"][at_lock] > half) << bit for bit in range(7))
    lock_trial = int(wave["v(ctl_trial)"][at_lock] > half)
    sar_code = sum((wave[f"v(ctl_sar{bit})"][-1] > half) << bit for bit in range(7))

    # Measure the error and the sampler's decisions
    pairs = pump_measure.pfd_errors(time, wave["v(ref_clk)"], wave["v(fb)"], vdd / 2, pump_deck.ENABLE_AT, REF_PERIOD)
    before = pairs[(pairs[:, 0] > 40 * REF_PERIOD) & (pairs[:, 0] < 80 * REF_PERIOD), 1]
    after = pairs[pairs[:, 0] > lock_at, 1]
    static_after, drift = pump_measure.settled_error(after, 20, pump_deck.DRIFT_LIMIT)
    tally = pump_deck.tally_decisions(wave, vdd, "whole SAR", log)
    agreement, decisions = pump_measure.sampler_agreement([tally], pump_deck.AGREEMENT_CYCLES)
    for start in range(0, len(pairs), 50):
        chunk = pairs[start:start + 50]
        log(f"cycles {start} to {start + len(chunk) - 1}: mean error {np.mean(chunk[:, 1]) * 1e12:+.2f} ps")
    log(f"transistors: SAR result {sar_code}, code {lock_code} trial {lock_trial} at LOCK ({lock_at * 1e6:.2f} us), "
        f"code {code} trial {trial} at the end; model: SAR result {sar['sar_code']}, code {sar['code']} "
        f"trial {sar['trial']} at LOCK")

    return [("sar_code", sar_code),
            ("lock_code", lock_code),
            ("lock_trial", lock_trial),
            ("final_code", code),
            ("final_trial", trial),
            ("model_sar_code", sar["sar_code"]),
            ("model_final_code", sar["code"]),
            ("model_final_trial", sar["trial"]),
            ("lock_us", f"{lock_at * 1e6:.2f}"),
            ("error_before_ps", f"{abs(np.mean(before)) * 1e12:.2f}"),
            ("error_after_ps", f"{abs(static_after) * 1e12:.2f}"),
            ("drift_after_ps", f"{drift * 1e12:.3f}"),
            ("sampler_agree_pct", f"{agreement:.1f}"),
            ("sampler_cycles", decisions)]


if __name__ == "__main__":
    try:
        main()
    except (BenchError, behavioural.SimulationError, measure.MeasurementError) as error:
        print(f"trim_sar: {error}", file=sys.stderr)
        sys.exit(1)

#!/usr/bin/env python3
# Trim bench at one corner and mismatch sample

import argparse
import dataclasses
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402
import pump_deck  # noqa: E402
import pump_measure  # noqa: E402
from pump_deck import BenchError, MODULUS, REF_PERIOD  # noqa: E402
from model import behavioural  # noqa: E402

SAR_SETTLE = 1
SAR_RELEASE = 1e-6
SAR_STOP = 80e-6
SAR_MAX_STEP = 1e-9
COSIM_TOP = ROOT / "benches" / "trim_cosim.sv"
COSIM_OUTPUTS = ["pfd_en", "preset", "div_reset", "lock", "sar_done", "trial",
                 *(f"trim{bit}" for bit in range(6, -1, -1)), *(f"sar{bit}" for bit in range(6, -1, -1))]


def log(message):
    print(f"trim: {message}", flush=True)


def report(figures):
    """Print each (name, value) as name = value, and the CPU of the ngspice runs last."""
    for name, value in figures:
        print(f"{name} = {value}")
    print(f"cpu_s = {sum(pump_deck.CPU_SECONDS):.0f}")


def compile_logic(folder, fitted, ii_code, top="bearclk_trim_cosim", sources=(COSIM_TOP,), parameters=None):
    """The logic under a d_cosim wrapper, with the band, settle wait and pump register of the bench.

    parameters adds the wrapper's own parameters by name."""
    ip_code, _ = behavioural.pump_codes(MODULUS)
    rtl = behavioural.rtl_folder()
    vvp = Path(folder) / f"{top}.vvp"
    command = ["iverilog", "-g2012", "-I", str(rtl), "-o", str(vvp),
               f"-P{top}.BAND={fitted.lock_band[MODULUS]}",
               f"-P{top}.SETTLE={SAR_SETTLE}",
               f"-P{top}.PUMP={(ip_code << 4) | ii_code}",
               *(f"-P{top}.{name}={value}" for name, value in (parameters or {}).items()),
               *map(str, sources), *map(str, sorted(rtl.glob("*.sv")))]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0 or not vvp.exists():
        raise BenchError("iverilog failed:\n" + result.stdout + result.stderr)
    return vvp


def sar_run(fitted, folder, figures, ii_code):
    """The logic's SAR through d_cosim around a behavioural loop that carries run a's figures."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    osdi = behavioural.compile_oscillator(folder)
    vvp = compile_logic(folder, fitted, ii_code)
    vdd = fitted.vdd
    half = vdd / 2
    ip_code, _ = behavioural.pump_codes(MODULUS)
    model = dataclasses.replace(fitted, leak_a=0.0, ii_mismatch=0.0)
    base = figures["static"] + figures["offset"] / REF_PERIOD
    analog = [name for name in COSIM_OUTPUTS if name != "pfd_en"]
    first = behavioural.FIRST_EDGE_S
    deck = [
        f"* bearclk SAR on run a's figures, {fitted.corner}",
        f"vref ref 0 pulse(0 {vdd} {first - behavioural.EDGE_S / 2} {behavioural.EDGE_S} {behavioural.EDGE_S} "
        f"{REF_PERIOD / 2 - behavioural.EDGE_S} {REF_PERIOD})",
        f"vrst rst 0 pwl(0 0 {SAR_RELEASE} 0 {SAR_RELEASE + 1e-9} {vdd})",
        *behavioural.logic_lines(model, vvp, COSIM_OUTPUTS, analog),
        "* codes",
        f"btrimc trimc 0 v={behavioural.bit_sum('trim', 7, vdd)}",
        f"bsarc sarc 0 v={behavioural.bit_sum('sar', 7, vdd)}",
        *behavioural.pump_lines(model, f"{fitted.ip_a[ip_code]:.9g}", f"{figures['slope']:.9g}",
                                gate=f"*(1-u(v(preset_a)-{half}))"),
        "* preset, and run a's static current with the trim",
        f"bpreset 0 vi i=u(v(preset_a)-{half})*({fitted.v_preset}-v(vi))/{behavioural.PRESET_OHM}",
        f"btrim 0 vi i={base:.9g}+((v(trimc)-64)-0.5*u(v(trial_a)-{half}))*{figures['lsb']:.9g}",
        f".ic v(vi)={fitted.v_preset} v(vp)={fitted.v_pref}",
        "* oscillator, linear about the lock point as in the transistor runs",
        f"btune tune 0 v=1e-9*({MODULUS / REF_PERIOD:.9g}+{fitted.kp_hz_per_v[MODULUS]:.9g}*(v(vp)-{fitted.v_pref:.9g})"
        f"+{fitted.ki_hz_per_v[MODULUS]:.9g}*(v(vi)-{fitted.lock_vi[MODULUS]:.9g}))",
        *behavioural.oscillator_lines(model, MODULUS, 0.0, reset="div_reset_a"),
        *behavioural.control_lines(osdi, [
            "save lock_a sar_done_a trial_a trimc sarc vi vp lag",
            f"stop when v(lock_a) > {half}",
            f"tran 100p {SAR_STOP:.6g} 0 {SAR_MAX_STEP:.4g}",
            "let last = length(time) - 1",
            "let final_time = time[last]",
            "let final_lock = v(lock_a)[last]",
            "let final_done = v(sar_done_a)[last]",
            "let final_trim = v(trimc)[last]",
            "let final_trial = v(trial_a)[last]",
            "let final_sar = v(sarc)[last]",
            *(f'echo "{name} = $&{name}"' for name in
              ("final_time", "final_lock", "final_done", "final_trim", "final_trial", "final_sar")),
        ]),
    ]
    text, cpu = behavioural.run_ngspice("\n".join(deck) + "\n", folder, "sar")
    pump_deck.CPU_SECONDS.append(cpu)
    values = behavioural.parse_figures(text, ("final_time", "final_lock", "final_done", "final_trim",
                                              "final_trial", "final_sar"))
    if values["final_lock"] < half or values["final_done"] < half:
        raise BenchError(f"the SAR model reached no LOCK within {SAR_STOP * 1e6:.0f} us")
    result = {"sar_code": round(values["final_sar"]), "code": round(values["final_trim"]),
              "trial": int(values["final_trial"] > half), "lock_us": 1e6 * (values["final_time"] - SAR_RELEASE)}
    log(f"SAR model: result code {result['sar_code']}, code {result['code']} trial {result['trial']} at LOCK, "
        f"{result['lock_us']:.1f} us after reset, {cpu:.1f} CPU-s")
    return result


def main():
    parser = argparse.ArgumentParser(description="Trim bench at one corner and sample")
    parser.add_argument("--ii-code", type=int, default=None, help="integral pump code, the N = 20 table's by default")
    args = parser.parse_args()

    environment = pump_deck.environment_of("trim")
    folder = Path(environment["SIGNOFF_DIR"])
    corner = environment["SIGNOFF_CORNER"]
    vdd = float(environment["SIGNOFF_VDD"])
    seed = environment.get("SIGNOFF_SEED") or "none"
    fitted = pump_deck.corner_fit(corner)
    ip_code, ii_code = behavioural.pump_codes(MODULUS)
    if args.ii_code is not None:
        ii_code = args.ii_code
    log(f"corner {corner}, mismatch seed {seed}, N = {MODULUS}, Ip code {ip_code}, Ii code {ii_code}, "
        f"Kp {fitted.kp_hz_per_v[MODULUS] / 1e9:.3f} GHz/V, Ki {fitted.ki_hz_per_v[MODULUS] / 1e9:.3f} GHz/V, "
        f"lock vi {fitted.lock_vi[MODULUS]:.4f} V")

    # Measure on transistors
    figures = pump_deck.open_loop_run(environment, fitted, folder, vdd, ii_code, log)

    # Run the SAR on the model
    sar = sar_run(fitted, folder / "sar", figures, ii_code)

    # Hold the loop on transistors
    settings = [(64, 0, pump_deck.predicted_error(figures, 64, 0)),
                (sar["code"], sar["trial"], pump_deck.predicted_error(figures, sar["code"], sar["trial"]))]
    (before, drift_before), (after, drift_after) = pump_deck.locked_run(environment, fitted, folder, vdd, ii_code,
                                                                        figures, settings, log, strict=[1])

    agreement, decisions = pump_measure.sampler_agreement(pump_deck.DECISIONS, pump_deck.AGREEMENT_CYCLES)

    log("error_before_ps, error_after_ps: run b, schematic transistors with the oscillator's gain, "
        "at code 64 and at the code and trial unit the SAR model left at LOCK")
    log("sar_code, final_code, final_trial: the logic in Icarus around the behavioural loop with run a's figures")
    log(f"sampler_agree_pct: the transistor sampler's q at each falling REF_CLK edge against the sign of the "
        f"edge error at the PFD, over run a's two transients and run b, in cycles beyond "
        f"{pump_measure.SAMPLER_RESOLUTION * 1e12:.0f} ps")
    report([("sar_code", sar["sar_code"]),
            ("final_code", sar["code"]),
            ("final_trial", sar["trial"]),
            ("balance_before_ps", f"{settings[0][2] * 1e12:.2f}"),
            ("balance_after_ps", f"{settings[1][2] * 1e12:.2f}"),
            ("drift_before_ps", f"{drift_before * 1e12:.3f}"),
            ("drift_after_ps", f"{drift_after * 1e12:.3f}"),
            ("static_current_na", f"{figures['static'] * 1e9:.3f}"),
            ("cycle_charge_fc", f"{figures['offset'] * 1e15:.4f}"),
            ("error_before_ps", f"{abs(before) * 1e12:.2f}"),
            ("error_after_ps", f"{abs(after) * 1e12:.2f}"),
            ("signed_error_before_ps", f"{before * 1e12:.2f}"),
            ("signed_error_after_ps", f"{after * 1e12:.2f}"),
            ("sampler_agree_pct", f"{agreement:.1f}"),
            ("sampler_cycles", decisions)])


if __name__ == "__main__":
    try:
        main()
    except (BenchError, behavioural.SimulationError, measure.MeasurementError) as error:
        print(f"trim: {error}", file=sys.stderr)
        sys.exit(1)

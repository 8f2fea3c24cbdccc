#!/usr/bin/env python3
# Reference spur bench at one corner

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402
import pump_deck  # noqa: E402
import pump_measure  # noqa: E402
from pump_deck import BenchError, MODULUS, REF_PERIOD  # noqa: E402

SPUR_CYCLES = 4
HOLD_CYCLES = 12
DRIFT_LIMIT = 2e-12
CODES = range(128)


def log(message):
    print(f"spur: {message}", flush=True)


def trimmed_setting(figures):
    """The code and trial unit that leave the smallest static error, as a rounding SAR ends."""
    settings = [(code, trial, pump_deck.predicted_error(figures, code, trial)) for code in CODES for trial in (0, 1)]
    return min(settings, key=lambda setting: abs(setting[2]))


def main():
    environment = pump_deck.environment_of("spur")
    folder = Path(environment["SIGNOFF_DIR"])
    corner = environment["SIGNOFF_CORNER"]
    vdd = float(environment["SIGNOFF_VDD"])
    fitted = pump_deck.corner_fit(corner)
    kp = fitted.kp_hz_per_v[MODULUS]
    ki = fitted.ki_hz_per_v[MODULUS]
    log(f"corner {corner}, N = {MODULUS}, Kp {kp / 1e9:.3f} GHz/V and Ki {ki / 1e9:.3f} GHz/V from the corner's fit")

    # Measure the balance on transistors
    figures = pump_deck.open_loop_run(environment, fitted, folder, vdd, None, log)
    code, trial, error = trimmed_setting(figures)
    log(f"trim at code {code}, trial unit {trial}, predicted static error {error * 1e12:+.2f} ps")

    # Hold the trimmed loop on transistors
    # A slow drift of the error hardly moves the ripple, so the lock is checked against a looser limit.
    ((static, drift),) = pump_deck.locked_run(environment, fitted, folder, vdd, None, figures,
                                             [(code, trial, error)], log, strict=[0], cycles=HOLD_CYCLES,
                                             drift_limit=DRIFT_LIMIT)
    wave = measure.read_table(folder / "locked_0.txt")
    ref = pump_measure.pfd_errors(wave["time"], wave["v(ref_clk)"], wave["v(fb)"], vdd / 2,
                                  pump_deck.ENABLE_AT, REF_PERIOD)[:, 0]
    start = ref[-SPUR_CYCLES - 1] - REF_PERIOD / 4
    dbc, deviation = pump_measure.spur_dbc(wave["time"], wave["v(vp)"], wave["v(vi)"], kp, ki,
                                           start, REF_PERIOD, SPUR_CYCLES)
    vp_alone, _ = pump_measure.spur_dbc(wave["time"], wave["v(vp)"], wave["v(vi)"], kp, 0.0,
                                        start, REF_PERIOD, SPUR_CYCLES)
    log(f"ripple over the last {SPUR_CYCLES} reference cycles: {deviation / 1e3:.1f} kHz of deviation at 50 MHz")
    log("spur_dbc: schematic transistors of the pumps, PFD, sampler, replica and trim DAC in lock, "
        "with the oscillator's gain from the corner's fit")

    print(f"trim_code = {code}")
    print(f"trim_trial = {trial}")
    print(f"static_error_ps = {static * 1e12:.2f}")
    print(f"drift_ps = {drift * 1e12:.3f}")
    print(f"deviation_khz = {deviation / 1e3:.2f}")
    print(f"spur_vp_alone_dbc = {vp_alone:.2f}")
    print(f"spur_dbc = {dbc:.2f}")
    print(f"cpu_s = {sum(pump_deck.CPU_SECONDS):.0f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasurementError) as error:
        print(f"spur: {error}", file=sys.stderr)
        sys.exit(1)

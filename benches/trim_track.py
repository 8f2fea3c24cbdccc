#!/usr/bin/env python3
# Trim tracking moves on transistors at one corner

import argparse
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402
import pump_deck  # noqa: E402
import track_measure  # noqa: E402
import trim  # noqa: E402
import trim_sar  # noqa: E402
from pump_deck import BenchError, MODULUS, REF_PERIOD  # noqa: E402
from model import behavioural  # noqa: E402

COSIM_TOP = ROOT / "benches" / "trim_track_cosim.sv"
TOP = "bearclk_trim_track_cosim"
STOP_CYCLES = 640
VOTE_CYCLES = 32
WINDOW_CYCLES = 2 * VOTE_CYCLES
SETTLE_CYCLES = VOTE_CYCLES
NEEDED_MOVES = 2
PLACED = re.compile(r"^track: placed in CONFIRM at code (\d+) trial (\d), ([0-9.]+) us")
VOTE = re.compile(r"^track: vote at ([0-9.]+) us, (\d+) of (\d+) early, run (\d+), code (\d+) trial (\d), (\w+)")


def log(message):
    print(f"trim_track: {message}", flush=True)


def run_streaming(folder, name, body):
    """One deck in its own ngspice process, echoing the wrapper's lines as they come."""
    deck = Path(folder) / f"{name}.sp"
    deck.write_text(body)
    logged = deck.with_suffix(".log")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(logged, "w") as output:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True, errors="replace")
        for line in process.stdout:
            output.write(line)
            output.flush()
            if line.startswith("track:"):
                print(line.rstrip(), flush=True)
        returncode = process.wait()
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    spent = after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime
    pump_deck.CPU_SECONDS.append(spent)
    text = logged.read_text(errors="replace")
    failure = pump_deck.FAILURE.search(text)
    if returncode != 0 or failure:
        reason = failure.group(0).strip() if failure else f"exit {returncode}"
        raise BenchError(f"ngspice run {name} failed: {reason}; see {logged}")
    log(f"{name}: done in {spent:.0f} CPU-s")
    return text


def main():
    parser = argparse.ArgumentParser(description="Trim tracking moves on transistors")
    parser.add_argument("--cycles", type=int, default=STOP_CYCLES, help="reference cycles to simulate")
    parser.add_argument("--start", default="auto",
                        help="start setting in half LSB from code 64 with the trial unit off, or auto for one LSB "
                             "from the balance")
    args = parser.parse_args()
    try:
        start = None if args.start == "auto" else int(args.start)
    except ValueError:
        parser.error(f"--start takes auto or a whole number of half LSB, not {args.start}")

    environment = pump_deck.environment_of("trim_track")
    folder = Path(environment["SIGNOFF_DIR"])
    corner = environment["SIGNOFF_CORNER"]
    vdd = float(environment["SIGNOFF_VDD"])
    half = vdd / 2
    fitted = pump_deck.corner_fit(corner)
    _, ii_code = behavioural.pump_codes(MODULUS)
    log(f"corner {corner}, mismatch seed {environment.get('SIGNOFF_SEED') or 'none'}, "
        f"Kp {fitted.kp_hz_per_v[MODULUS] / 1e9:.3f} GHz/V, Ki {fitted.ki_hz_per_v[MODULUS] / 1e9:.3f} GHz/V")

    # Measure as the trim bench does
    figures = pump_deck.open_loop_run(environment, fitted, folder, vdd, ii_code, log)
    sar = trim.sar_run(fitted, folder / "sar", figures, ii_code)

    # Start one LSB from the balance
    # Walk from the side that keeps every setting on one side of the carry from code 63 to 64,
    # because that carry kicked the loop by over 100 ps on transistors.
    balance = track_measure.balance_steps(figures["static"], figures["offset"], figures["lsb"], REF_PERIOD)
    nearest = int(round(balance))
    direction = 1 if nearest >= -1 else -1
    code, trial = track_measure.setting_of(nearest + NEEDED_MOVES * direction if start is None else start)
    log(f"run a balance {balance:+.2f} half LSB from code 64 with the trial unit off, nearest setting code "
        f"{' trial '.join(map(str, track_measure.setting_of(nearest)))}, start at code {code} trial {trial}")
    for steps in range(nearest, nearest + (NEEDED_MOVES + 1) * direction, direction):
        setting_code, setting_trial = track_measure.setting_of(steps)
        log(f"run a balance at code {setting_code} trial {setting_trial}: "
            f"{pump_deck.predicted_error(figures, setting_code, setting_trial) * 1e12:+.2f} ps")
    if not 0 < code < 127:
        raise BenchError(f"start code {code} is at or past the end of the trim range")
    error = pump_deck.predicted_error(figures, code, trial)
    vi, skew = pump_deck.start_state(fitted, figures, error)

    # Run the logic on transistors from lock at the start code
    # Place the logic in CONFIRM at the start code and trial through the tracking wrapper
    vvp = trim.compile_logic(folder, fitted, ii_code, TOP, (COSIM_TOP, trim.COSIM_TOP),
                             {"START_CODE": code, "START_TRIAL": trial})
    deck = pump_deck.bench_deck(environment, fitted, "trim tracking on transistors", False, ii_code, logic_trim=True)
    deck += trim_sar.logic_lines(vvp, vdd)
    vectors = ("v(ref_clk) v(fb) v(vi) v(vp) v(xcore.v_pref) v(ctl_lock) v(ctl_trial) "
               + " ".join(f"v(ctl_trim{bit})" for bit in range(7)))
    commands = [
        f"alterparam skew={skew:.4g}", f"alterparam vi_start={vi:.7f}",
        f"alterparam vp_level={figures['v_pref']:.7f}", "reset",
        "save ref_clk fb vi vp xcore.v_pref ctl_lock ctl_trial " + " ".join(f"ctl_trim{bit}" for bit in range(7)),
        f"tran 10p {pump_deck.transient_stop(args.cycles):.6e} 0 {pump_deck.TRANSIENT_STEP}",
        f"wrdata track_run.txt {vectors}",
    ]
    log(f"run from lock at code {code} trial {trial} (SAR model {sar['sar_code']}, then {sar['code']} trial "
        f"{sar['trial']} at LOCK), predicted {error * 1e12:+.2f} ps, {args.cycles} reference cycles")
    text = run_streaming(folder, "track_run", "\n".join(deck + pump_deck.control(folder, commands)))

    # Find where the wrapper placed the sequencer
    placed = [PLACED.match(line) for line in text.splitlines()]
    placed = [match for match in placed if match]
    if len(placed) != 1 or (int(placed[0].group(1)), int(placed[0].group(2))) != (code, trial):
        raise BenchError("the wrapper did not place the sequencer once at the start code")
    placed_at = float(placed[0].group(3)) * 1e-6
    votes = [VOTE.match(line) for line in text.splitlines()]
    votes = [match for match in votes if match]

    # Measure the moves
    wave = measure.read_table(folder / "track_run.txt")
    pump_deck.check_start(wave, "tracking run")
    found, pairs, _ = track_measure.moves(wave, half, max(placed_at, pump_deck.ENABLE_AT), REF_PERIOD,
                                              WINDOW_CYCLES, SETTLE_CYCLES)

    # Drop the placement
    # The code reaches the DAC pins a cycle after the wrapper places the sequencer, so the step from the
    # reset setting to the start setting can read as a move. Only a change after a vote is a tracking move.
    if not votes:
        raise BenchError("the wrapper printed no vote")
    first_vote = float(votes[0].group(1)) * 1e-6
    for move in [move for move in found if move["time"] <= first_vote]:
        log(f"placement at cycle {round((move['time'] - pump_deck.FIRST_EDGE) / REF_PERIOD)}: code "
            f"{move['from'][0]} trial {move['from'][1]} to code {move['to'][0]} trial {move['to'][1]}, not a move")
    found = [move for move in found if move["time"] > first_vote]
    first_edge = pump_deck.FIRST_EDGE
    for match in votes:
        at = float(match.group(1)) * 1e-6
        inside = pairs[(pairs[:, 0] > at - VOTE_CYCLES * REF_PERIOD) & (pairs[:, 0] <= at), 1]
        mean = np.mean(inside) * 1e12 if len(inside) else float("nan")
        log(f"vote at cycle {round((at - first_edge) / REF_PERIOD)}: {match.group(2)} of {match.group(3)} early, "
            f"run {match.group(4)}, code {match.group(5)} trial {match.group(6)}, {match.group(7)}, "
            f"mean error {mean:+.2f} ps")
    for number, move in enumerate(found, start=1):
        log(f"move {number} at cycle {round((move['time'] - first_edge) / REF_PERIOD)}: code {move['from'][0]} "
            f"trial {move['from'][1]} to code {move['to'][0]} trial {move['to'][1]}, error "
            f"{move['before'] * 1e12:+.2f} ps before and {move['after'] * 1e12:+.2f} ps after, "
            f"largest excursion {move['excursion'] * 1e12:+.2f} ps, {'right' if move['right_way'] else 'wrong'} way")
    if len(found) < NEEDED_MOVES or any(np.isnan(move["after"]) for move in found[:NEEDED_MOVES]):
        raise BenchError(f"{len(found)} tracking moves with their errors after, where the run needs {NEEDED_MOVES}")
    worst = track_measure.largest_excursion(found)
    carries = sum({move["from"][0], move["to"][0]} == {63, 64} for move in found)

    results = [("start_code", code), ("start_trial", trial), ("balance_half_lsb", f"{balance:.2f}"),
               ("model_final_code", sar["code"]),
               ("model_final_trial", sar["trial"]), ("moves", len(found))]
    for number, move in enumerate(found[:NEEDED_MOVES], start=1):
        results += [(f"move{number}_cycle", round((move["time"] - first_edge) / REF_PERIOD)),
                    (f"move{number}_code", move["to"][0]),
                    (f"move{number}_trial", move["to"][1]),
                    (f"move{number}_error_before_ps", f"{move['before'] * 1e12:.2f}"),
                    (f"move{number}_error_after_ps", f"{move['after'] * 1e12:.2f}"),
                    (f"move{number}_excursion_ps", f"{move['excursion'] * 1e12:.2f}")]
    results.append(("right_way_moves", sum(move["right_way"] for move in found[:NEEDED_MOVES])))
    results += [("carry_moves", carries), ("track_excursion_ps", f"{abs(worst['excursion']) * 1e12:.2f}"),
                ("track_excursion_cycle", round((worst["time"] - first_edge) / REF_PERIOD))]
    log("figures: schematic transistors with the oscillator's fitted gain, the logic in Icarus placed past the SAR")
    trim.report(results)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, behavioural.SimulationError, measure.MeasurementError) as error:
        print(f"trim_track: {error}", file=sys.stderr)
        sys.exit(1)

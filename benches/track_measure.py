# Trim tracking moves from a transistor run

import numpy as np

import pump_measure
from measure import MeasurementError, read_table

CODE_BITS = 7


def settings_at(time, wave, moments, level):
    """Trim code and trial unit on the logic's outputs at each moment."""
    code = np.zeros(len(moments), dtype=int)
    for bit in range(CODE_BITS):
        code += (np.interp(moments, time, wave[f"v(ctl_trim{bit})"]) > level).astype(int) << bit
    trial = (np.interp(moments, time, wave["v(ctl_trial)"]) > level).astype(int)
    return code, trial


def half_steps(code, trial):
    """DAC current in half LSB from code 64 with the trial unit off."""
    return 2 * (np.asarray(code) - 64) - np.asarray(trial)


def setting_of(steps):
    """Code and trial unit for a DAC current in half LSB from code 64 with the trial unit off."""
    code = 64 + (steps + 1) // 2
    return code, 2 * (code - 64) - steps


def balance_steps(static, charge, lsb, period):
    """DAC setting in half LSB from code 64 at which the static current and the pumps' charge at
    zero skew leave vi no net charge."""
    if lsb <= 0:
        raise MeasurementError(f"the trim LSB is {lsb * 1e9:.3f} nA")
    return 2 * (-charge / period - static) / lsb


def moves(wave, level, after, period, window, settle):
    """Each change of the trim after a time, with the mean PFD error before and after it.

    The error before is the mean over the window cycles that end at the move, and the error after
    the mean over the window cycles that start settle cycles after it (nan past the end of the run).
    The excursion is the error's signed largest departure from the error after, from the move to the
    end of that window or to the next move. A move goes the right way when it is one half LSB toward
    more current with fb late (a positive error), or toward less current with fb early."""
    for name in ("time", "v(ref_clk)", "v(fb)", "v(ctl_trial)", *(f"v(ctl_trim{bit})" for bit in range(CODE_BITS))):
        if name not in wave:
            raise MeasurementError(f"the waveform has no {name}")
    pairs = pump_measure.pfd_errors(wave["time"], wave["v(ref_clk)"], wave["v(fb)"], level, after, period)
    if len(pairs) < window + 1:
        raise MeasurementError(f"{len(pairs)} paired cycles where a move needs {window + 1}")
    errors = pairs[:, 1]
    code, trial = settings_at(wave["time"], wave, pairs[:, 0], level)
    steps = half_steps(code, trial)

    found = []
    changes = np.nonzero(np.diff(steps) != 0)[0] + 1
    for number, index in enumerate(changes):
        before = errors[max(index - window, 0):index]
        start = index + settle
        after_errors = errors[start:start + window] if start + window <= len(errors) else np.array([])
        step = int(steps[index] - steps[index - 1])
        mean_before = float(np.mean(before))
        right = abs(step) == 1 and np.sign(step) == np.sign(mean_before)
        excursion = float("nan")
        if len(after_errors):
            end = start + window if number + 1 == len(changes) else min(start + window, changes[number + 1])
            departures = errors[index:end] - np.mean(after_errors)
            excursion = float(departures[np.argmax(np.abs(departures))])
        found.append({
            "cycle": int(index),
            "time": float(pairs[index, 0]),
            "from": (int(code[index - 1]), int(trial[index - 1])),
            "to": (int(code[index]), int(trial[index])),
            "step": step,
            "before": mean_before,
            "before_cycles": len(before),
            "after": float(np.mean(after_errors)) if len(after_errors) else float("nan"),
            "excursion": excursion,
            "right_way": bool(right),
        })
    return found, pairs, steps


def largest_excursion(found):
    """The move whose excursion has the largest magnitude, of those with an error after."""
    settled = [move for move in found if not np.isnan(move["excursion"])]
    if not settled:
        raise MeasurementError("no move has an error after it")
    return max(settled, key=lambda move: abs(move["excursion"]))


def read_run(path, level, after, period, window, settle):
    """moves() on a wrdata file."""
    return moves(read_table(path), level, after, period, window, settle)

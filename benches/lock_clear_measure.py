# Phase check measurements from a lock_clear run

import numpy as np

from measure import MeasurementError, crossings, read_table

NOT_CLEARED = 1e6
VECTORS = ("v(ref_clk)", "v(fb)", "v(phase_flag)", "v(ctl_lock)", "v(ctl_loss)", "v(ctl_standing)")


def load(path):
    """A run's waveform, failing when a vector the checks read is missing."""
    wave = read_table(path)
    missing = [name for name in VECTORS if name not in wave]
    if missing:
        raise MeasurementError(f"{path}: no {', '.join(missing)}")
    return wave


def edge_skews(wave, level, count):
    """fb's rising edge less REF_CLK's in each of the first count reference cycles."""
    ref = crossings(wave["time"], wave["v(ref_clk)"], level)
    fb = crossings(wave["time"], wave["v(fb)"], level)
    if len(ref) < count:
        raise MeasurementError(f"{len(ref)} REF_CLK edges where the run needs {count}")
    skews = np.empty(count)
    for cycle in range(count):
        nearest = np.argmin(np.abs(fb - ref[cycle])) if len(fb) else None
        if nearest is None or abs(fb[nearest] - ref[cycle]) > 5e-9:
            raise MeasurementError(f"no fb edge within 5 ns of REF_CLK edge {cycle}")
        skews[cycle] = fb[nearest] - ref[cycle]
    return ref[:count], skews


def flags(wave, level, count):
    """The flag at REF_CLK's falling edge, where the logic takes it, in each of the first count cycles."""
    falls = crossings(wave["time"], wave["v(ref_clk)"], level, rising=False)
    if len(falls) < count:
        raise MeasurementError(f"{len(falls)} REF_CLK falling edges where the run needs {count}")
    return (np.interp(falls[:count], wave["time"], wave["v(phase_flag)"]) > level).astype(int)


def clear_cycles(wave, level, error_at, period):
    """Reference periods from the error's first REF_CLK edge to LOCK's fall, NOT_CLEARED if it stayed high.

    LOCK must be high at the error, and loss_of_lock and phase_standing set when it falls."""
    time = wave["time"]
    lock = wave["v(ctl_lock)"]
    if np.interp(error_at, time, lock) < level:
        raise MeasurementError(f"LOCK was low at the error's first edge, {error_at * 1e9:.1f} ns")
    falls = crossings(time, lock, level, rising=False)
    falls = falls[falls > error_at]
    if not len(falls):
        return NOT_CLEARED
    for name in ("v(ctl_loss)", "v(ctl_standing)"):
        if np.interp(falls[0], time, wave[name]) < level:
            raise MeasurementError(f"LOCK fell at {falls[0] * 1e9:.1f} ns with {name} low, not by the phase check")
    return (falls[0] - error_at) / period


def kept(wave, level, start):
    """1 when LOCK was high at start and stayed high with loss_of_lock low to the end of the run."""
    time = wave["time"]
    after = time >= start
    if not np.any(after):
        raise MeasurementError(f"the run ends before {start * 1e9:.1f} ns")
    return int(bool(np.all(wave["v(ctl_lock)"][after] > level) and np.all(wave["v(ctl_loss)"][after] < level)))


def worst_clear(*cycles):
    """The slowest clear of the cases."""
    if not cycles:
        raise MeasurementError("no case gave a clear")
    return max(cycles)

# Loop waveform measurements

import math
from pathlib import Path

import numpy as np


class MeasurementError(Exception):
    pass


def read_table(path):
    """Read an ngspice wrdata file written with wr_vecnames and wr_singlescale."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such waveform file")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise MeasurementError(f"{path}: fewer than two samples")

    names = lines[0].split()
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasurementError(f"{path}:{number}: {len(fields)} fields where the header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not a number: {line.strip()[:60]}") from None

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: a sample is not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise MeasurementError(f"{path}: time does not increase")
    return {name: data[:, column] for column, name in enumerate(names)}


def crossings(time, wave, level, rising=True):
    """Times at which wave crosses level, linearly interpolated."""
    above = wave >= level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def edge_errors(ref_edges, fb_edges, period):
    """For each reference edge with a feedback edge within half a period, return (t_ref, t_fb - t_ref)."""
    ref_edges = np.asarray(ref_edges)
    fb_edges = np.asarray(fb_edges)
    if len(ref_edges) == 0 or len(fb_edges) == 0:
        raise MeasurementError("no reference or feedback edges")

    pairs = []
    for t_ref in ref_edges:
        nearest = fb_edges[np.argmin(np.abs(fb_edges - t_ref))]
        if abs(nearest - t_ref) < period / 2:
            pairs.append((t_ref, nearest - t_ref))
    return np.array(pairs).reshape(-1, 2)


def locked_cycles(errors, window=100e-12, drift=5e-12):
    """Reference cycles at the end of the run whose error stays in window and moves less than drift."""
    count = 0
    for index in range(len(errors) - 1, 0, -1):
        if abs(errors[index]) > window or abs(errors[index] - errors[index - 1]) >= drift:
            break
        count += 1
    return count


def duty_cycle(time, wave, level, start):
    """Mean high share of the whole cycles of wave after start, in percent."""
    rises = crossings(time, wave, level, rising=True)
    falls = crossings(time, wave, level, rising=False)
    rises = rises[rises >= start]
    if len(rises) < 3:
        raise MeasurementError("fewer than two whole cycles to measure the duty cycle")

    periods = np.diff(rises)
    if np.any(np.abs(periods / np.median(periods) - 1) > 0.05):
        raise MeasurementError("the clock lost or gained an edge: its periods differ by over 5%")

    shares = []
    for begin, end in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > begin) & (falls < end)]
        shares.append((inside[0] - begin) / (end - begin))
    return 100 * float(np.mean(shares))


def average_power(time, current, volts, start, stop):
    """Mean of volts x current over [start, stop], current positive out of the supply."""
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasurementError("no samples in the power window")
    span = time[inside][-1] - time[inside][0]
    return volts * float(np.trapezoid(current[inside], time[inside])) / span


def frequency(time, wave, level, start):
    """Mean frequency from the rising edges after start."""
    rises = crossings(time, wave, level, rising=True)
    rises = rises[rises >= start]
    if len(rises) < 2:
        raise MeasurementError("fewer than two rising edges")
    return (len(rises) - 1) / (rises[-1] - rises[0])


def finite(value, name):
    if not math.isfinite(value):
        raise MeasurementError(f"{name} is not finite")
    return value

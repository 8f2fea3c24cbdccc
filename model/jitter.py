# Jitter arithmetic

import math

import numpy as np

import loop_gain

BAND_LOW = 10e3
BAND_HIGH = 25e6
STAGES = 3


class JitterError(RuntimeError):
    pass


def checked(values, name, positive=False):
    """A finite float array, non-negative (or positive) where asked."""
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise JitterError(f"{name} is not numeric") from None
    if array.size == 0:
        raise JitterError(f"{name} is empty")
    if not np.all(np.isfinite(array)):
        raise JitterError(f"{name} holds a value that is not finite")
    if positive and np.any(array <= 0):
        raise JitterError(f"{name} holds a value that is not positive")
    if np.any(array < 0):
        raise JitterError(f"{name} holds a negative value")
    return array


# kick response of the ring

def kick_shifts(edges, rising, kicks, period, settle=1.0, start=None):
    """Lasting shift of the output edges caused by each kick, and the kick's phase.

    edges are the zero crossings of the differential output, rising marks the rising ones,
    and kicks are the times of the kicks. The edges are fitted to a line in the half-period
    count with a duty term, a slow cubic drift and one step at each kick. Edges closer
    than settle periods after a kick are left out, because the ring has not settled there.
    The phase is measured from the last rising edge before the kick, in periods."""
    edges = np.asarray(edges, dtype=float)
    rising = np.asarray(rising, dtype=bool)
    kicks = np.asarray(kicks, dtype=float)
    if edges.ndim != 1 or len(edges) != len(rising) or len(kicks) == 0:
        raise JitterError("edges, their directions and the kicks do not match")
    if not (np.all(np.isfinite(edges)) and np.all(np.isfinite(kicks)) and period > 0):
        raise JitterError("an edge, a kick or the period is not finite")
    if np.any(np.diff(edges) <= 0) or np.any(np.diff(kicks) <= 0):
        raise JitterError("edges and kicks must rise in time")
    if start is not None:
        keep = edges >= start
        edges, rising = edges[keep], rising[keep]

    # drop the edges inside each kick's settling window
    used = []
    for index, edge in enumerate(edges):
        before = kicks[kicks < edge]
        if len(before) and edge - before[-1] < settle * period:
            continue
        used.append(index)
    used = np.array(used, dtype=int)
    times, directions = edges[used], rising[used].astype(float)
    if np.count_nonzero(times < kicks[0]) < 3:
        raise JitterError("fewer than three settled edges before the first kick")
    bounds = np.append(kicks, np.inf)
    for number in range(len(kicks)):
        inside = np.count_nonzero((times > bounds[number]) & (times < bounds[number + 1]))
        if inside == 0:
            raise JitterError(f"no settled edge between kick {number} and the next")

    # fit the staircase
    count = np.round((times - times[0]) / (period / 2))
    if np.any(np.diff(count) < 1):
        raise JitterError("two edges fall in one half period")
    span = count[-1] if count[-1] > 0 else 1.0
    drift = [np.ones_like(times), count, directions, (count / span) ** 2, (count / span) ** 3]
    columns = drift + [(times > kick).astype(float) for kick in kicks]
    matrix = np.array(columns).T
    solution, _, rank, _ = np.linalg.lstsq(matrix, times, rcond=None)
    if rank < matrix.shape[1]:
        raise JitterError("the kicks cannot be told apart from the edges")
    residual = times - matrix @ solution
    shifts = solution[len(drift):]

    rises = edges[rising]
    phases = []
    for kick in kicks:
        earlier = rises[rises < kick]
        if len(earlier) == 0:
            raise JitterError("a kick comes before the first rising edge")
        phases.append(((kick - earlier[-1]) / period) % 1.0)
    return np.array(phases), shifts, float(np.sqrt(np.mean(residual ** 2)))


def periodic_interpolation(phases, values, wanted):
    """Values of a periodic function of phase (period 1) at the wanted phases."""
    phases = np.asarray(phases, dtype=float) % 1.0
    values = np.asarray(values, dtype=float)
    if len(phases) < 4 or len(phases) != len(values):
        raise JitterError("too few points to interpolate a sensitivity")
    order = np.argsort(phases)
    phases, values = phases[order], values[order]
    if np.any(np.diff(phases) <= 0):
        raise JitterError("two kicks share a phase")
    extended_phases = np.concatenate([phases - 1, phases, phases + 1])
    extended_values = np.concatenate([values, values, values])
    return np.interp(np.asarray(wanted, dtype=float) % 1.0, extended_phases, extended_values)


# device noise through the sensitivity

def rate_psd(sensitivity_p, sensitivity_n, thermal_p, thermal_n, flicker_p, flicker_n, opposite, stages=STAGES):
    """One device's share of the PSD of the ring's rate error (1/Hz) at each frequency.

    The sensitivities (s/C) are those of the stage's two nodes at the sampled phases (one a
    phase, evenly spread over a period). The contributions (A^2/Hz, phase by frequency) are the
    device's noise current into each held node. A device whose current leaves one node as it
    enters the other (an input pair or a band switch) is opposite. Every stage holds its own copy
    of the device. White noise counts with the mean square of the weighted sensitivity, flicker
    with its mean."""
    sensitivity_p = np.asarray(sensitivity_p, dtype=float)[:, None]
    sensitivity_n = np.asarray(sensitivity_n, dtype=float)[:, None]
    sign = -1.0 if opposite else 1.0
    parts = {}
    for kind, (power_p, power_n) in (("thermal", (thermal_p, thermal_n)), ("flicker", (flicker_p, flicker_n))):
        power_p, power_n = paired(power_p, power_n, len(sensitivity_p), kind)
        parts[kind] = sensitivity_p * np.sqrt(power_p) + sign * sensitivity_n * np.sqrt(power_n)
    white = stages * np.mean(parts["thermal"] ** 2, axis=0)
    flicker = stages * np.mean(parts["flicker"], axis=0) ** 2
    return white + flicker


def common_mode_psd(sensitivity, power_p, power_n, coherent, stages=STAGES):
    """Rate error PSD (1/Hz) of slow noise in a stage's tail current.

    sensitivity is the rate error per ampere of a steady current added to one stage's tail, and
    the contributions (A^2/Hz, phase by frequency) are the device's noise into the stage's two
    held nodes, which together carry its tail noise. A coherent source (the bias block, the
    ring's current mirror) moves every stage's tail at once."""
    if not math.isfinite(sensitivity):
        raise JitterError("the tail sensitivity is not finite")
    power_p, power_n = paired(power_p, power_n, None, "tail")
    amplitude = sensitivity * np.mean(np.sqrt(power_p) + np.sqrt(power_n), axis=0)
    return (stages * amplitude) ** 2 if coherent else stages * amplitude ** 2


def paired(power_p, power_n, phases, kind):
    power_p = checked(power_p, f"{kind} contribution")
    power_n = checked(power_n, f"{kind} contribution")
    if power_p.ndim != 2 or power_p.shape != power_n.shape or (phases is not None and power_p.shape[0] != phases):
        raise JitterError(f"{kind} contributions do not match the sampled phases")
    return power_p, power_n


def switched_psd(thermal, flicker, duty):
    """Noise of a source that conducts a fraction duty of every reference cycle."""
    if not 0 < duty <= 1:
        raise JitterError(f"duty {duty} is outside (0, 1]")
    return duty * checked(thermal, "thermal noise") + duty ** 2 * checked(flicker, "flicker noise")


# phase noise at the output

def suppression(loop, frequencies):
    """|1 / (1 + L)|^2 of the closed loop at each frequency."""
    values = []
    for frequency in checked(frequencies, "frequency", positive=True):
        gain = loop_gain.open_loop_gain(loop, 2j * math.pi * frequency)
        values.append(abs(1 / (1 + gain)) ** 2)
    return np.array(values)


def vco_phase_noise(frequencies, rate_psd_values, carrier):
    """Single-sided phase PSD (rad^2/Hz) of a free ring from the PSD of its rate error."""
    frequencies = checked(frequencies, "frequency", positive=True)
    rate = checked(rate_psd_values, "rate error PSD")
    return (carrier / frequencies) ** 2 * rate


def control_phase_noise(frequencies, voltage_psd, gain):
    """Phase PSD of a free ring from voltage noise on a control input of gain Hz/V."""
    frequencies = checked(frequencies, "frequency", positive=True)
    return (gain / frequencies) ** 2 * checked(voltage_psd, "voltage PSD")


def integrating_phase_noise(frequencies, current_psd, gain, capacitance):
    """Phase PSD of a free ring from current noise into the integrating node."""
    frequencies = checked(frequencies, "frequency", positive=True)
    if not capacitance > 0:
        raise JitterError("the integrating capacitance is not positive")
    voltage = checked(current_psd, "current PSD") / (2 * math.pi * frequencies * capacitance) ** 2
    return control_phase_noise(frequencies, voltage, gain)


def single_sideband_dbc(phase_psd):
    """L(f) in dBc/Hz from the single-sided phase PSD."""
    return 10 * np.log10(checked(phase_psd, "phase PSD", positive=True) / 2)


# integration

def integrated_power(frequencies, psd, low=BAND_LOW, high=BAND_HIGH):
    """Integral of a PSD from low to high, each interval taken as a power law."""
    frequencies = checked(frequencies, "frequency", positive=True)
    psd = checked(psd, "PSD", positive=True)
    if frequencies.ndim != 1 or frequencies.shape != psd.shape:
        raise JitterError("frequencies and PSD differ in length")
    if np.any(np.diff(frequencies) <= 0):
        raise JitterError("frequencies must rise")
    if frequencies[0] > low * (1 + 1e-9) or frequencies[-1] < high * (1 - 1e-9):
        raise JitterError(f"the PSD covers {frequencies[0]:g} to {frequencies[-1]:g} Hz, "
                          f"not {low:g} to {high:g} Hz")
    total = 0.0
    for index in range(len(frequencies) - 1):
        start, stop = max(frequencies[index], low), min(frequencies[index + 1], high)
        if stop <= start:
            continue
        slope = (math.log(psd[index + 1] / psd[index])
                 / math.log(frequencies[index + 1] / frequencies[index]))
        level = psd[index] * (start / frequencies[index]) ** slope
        if abs(slope + 1) < 1e-9:
            total += level * start * math.log(stop / start)
        else:
            total += level * start / (slope + 1) * ((stop / start) ** (slope + 1) - 1)
    return total


def jitter_seconds(frequencies, phase_psd, carrier, low=BAND_LOW, high=BAND_HIGH):
    """rms jitter (s) of a carrier from its single-sided phase PSD (rad^2/Hz)."""
    if not carrier > 0:
        raise JitterError("the carrier frequency is not positive")
    return math.sqrt(integrated_power(frequencies, phase_psd, low, high)) / (2 * math.pi * carrier)


def budget(frequencies, sources, carrier, low=BAND_LOW, high=BAND_HIGH):
    """rms jitter of each source and of their sum, from their closed-loop phase PSDs."""
    if not sources:
        raise JitterError("no noise sources")
    shares = {name: jitter_seconds(frequencies, psd, carrier, low, high) for name, psd in sources.items()}
    total = math.sqrt(sum(value ** 2 for value in shares.values()))
    return total, shares


def largest_share(shares):
    """The source with the largest jitter."""
    if not shares:
        raise JitterError("no noise sources")
    return max(shares, key=lambda name: shares[name])

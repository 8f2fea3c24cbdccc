# Static error and reference spur measurements

import math

import numpy as np

from measure import MeasurementError, crossings, edge_errors, finite

SAMPLES_PER_CYCLE = 2048


def cycle_integrals(time, wave, starts, period):
    """Integral of wave over [start, start + period] for each start, a charge where wave is a current."""
    integrals = []
    for start in starts:
        stop = start + period
        if start < time[0] or stop > time[-1]:
            raise MeasurementError(f"the cycle from {start * 1e9:.3f} ns is outside the waveform")
        grid = np.linspace(start, stop, SAMPLES_PER_CYCLE + 1)
        integrals.append(float(np.trapezoid(np.interp(grid, time, wave), grid)))
    return np.array(integrals)


def balance_error(skews, charges, dc_current, period):
    """Skew at which the cycle charge and the static current leave vi with no net charge.

    charges are the pumps' charge into vi a cycle at each skew (fb later than REF_CLK is positive),
    and dc_current the static current into vi. Returns (error, charge at zero skew, slope)."""
    skews = np.asarray(skews, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if len(skews) < 2 or len(skews) != len(charges) or np.ptp(skews) <= 0:
        raise MeasurementError("the balance needs charges at two different skews or more")
    slope, offset = np.polyfit(skews, charges, 1)
    # A later fb must give more up charge into vi, or the pump or the skew is reversed.
    if slope <= 0:
        raise MeasurementError(f"the charge into vi falls as fb gets later ({slope:.3g} C/s)")
    error = -(offset + dc_current * period) / slope
    return finite(float(error), "balance error"), float(offset), float(slope)


def pfd_errors(time, ref, fb, level, after, period):
    """fb edge minus REF_CLK edge at the PFD for each reference edge after a time."""
    ref_edges = crossings(time, ref, level)
    pairs = edge_errors(ref_edges[ref_edges > after], crossings(time, fb, level), period)
    if len(pairs) == 0:
        raise MeasurementError("no reference edge has an fb edge within half a period")
    return pairs


def settled_error(errors, cycles, drift_limit):
    """Mean error of the last cycles, and its drift a cycle; fails when it still moves."""
    errors = np.asarray(errors, dtype=float)
    if len(errors) < cycles or cycles < 2:
        raise MeasurementError(f"{len(errors)} cycles where the mean needs {cycles}")
    last = errors[-cycles:]
    drift = float(np.polyfit(np.arange(cycles), last, 1)[0])
    if abs(drift) > drift_limit:
        raise MeasurementError(f"the error still moves by {drift * 1e12:.2f} ps a cycle")
    return float(np.mean(last)), drift


def first_harmonic(time, wave, start, period, cycles):
    """Complex amplitude of wave at 1/period over whole cycles from start, less the drift across them."""
    stop = start + cycles * period
    if cycles < 1 or start < time[0] or stop > time[-1] * (1 + 1e-12):
        raise MeasurementError("the harmonic window is outside the waveform")
    grid = np.linspace(start, stop, cycles * SAMPLES_PER_CYCLE, endpoint=False)
    # Take the drift from the window's ends, because a fitted line would take part of the tone too.
    drift = (np.interp(stop, time, wave) - np.interp(start, time, wave)) / (stop - start)
    values = np.interp(grid, time, wave) - drift * (grid - start)
    phase = 2 * math.pi * (grid - start) / period
    return 2 * complex(np.mean(values * np.exp(-1j * phase)))


def spur_dbc(time, vp, vi, kp, ki, start, period, cycles):
    """Sideband at the reference offset of the frequency deviation Kp vp + Ki vi, narrowband FM."""
    deviation = kp * first_harmonic(time, vp, start, period, cycles) + ki * first_harmonic(time, vi, start, period, cycles)
    beta = abs(deviation) * period
    if abs(deviation) < 1.0:
        raise MeasurementError("no ripple at the reference frequency")
    return finite(20 * math.log10(beta / 2), "spur"), abs(deviation)

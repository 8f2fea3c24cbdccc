# Static error and reference spur measurements

import math

import numpy as np

from measure import MeasurementError, crossings, edge_errors, finite

SAMPLES_PER_CYCLE = 2048
# Sampler zero against the PFD's, the limit of its own rows
SAMPLER_RESOLUTION = 5e-12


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


def sampler_decisions(time, ref, fb, sample, level, after, period, resolution):
    """Sampler decisions that agree in sign with the fb edge error at the PFD, and the decisions counted.

    Each decision is q at the falling REF_CLK edge after the rising edge it belongs to, where the logic
    takes it, and q high means that fb came first. Only cycles whose error lies beyond resolution count,
    and a q between the logic levels counts as a wrong decision."""
    # Reject garbled waves
    time, ref, fb, sample = (np.asarray(wave, dtype=float) for wave in (time, ref, fb, sample))
    if not len(time) == len(ref) == len(fb) == len(sample) or len(time) < 2:
        raise MeasurementError("the sampler's waveforms differ in length or hold fewer than two samples")
    if not all(np.all(np.isfinite(wave)) for wave in (time, ref, fb, sample)) or np.any(np.diff(time) <= 0):
        raise MeasurementError("the sampler's waveforms are not finite or their time does not increase")
    if np.min(sample) < -0.5 * level or np.max(sample) > 2.5 * level:
        raise MeasurementError(f"q runs from {np.min(sample):.3f} to {np.max(sample):.3f} V, outside the supply")

    # Find each cycle's sampling edge
    pairs = pfd_errors(time, ref, fb, level, after, period)
    falls = crossings(time, ref, level, rising=False)
    agreeing = counted = 0
    for rise, error in pairs:
        if abs(error) <= resolution:
            continue
        later = falls[(falls > rise) & (falls < rise + period)]
        if len(later) == 0:
            # A cycle cut off by the end of the run has not been sampled yet, so it is left out.
            if rise + period > time[-1]:
                continue
            raise MeasurementError(f"REF_CLK does not fall within a period of its edge at {rise * 1e9:.3f} ns")

        # Read q with a margin on each level
        q = float(np.interp(later[0], time, sample))
        agreeing += int((error < 0 and q > 1.6 * level) or (error > 0 and q < 0.4 * level))
        counted += 1
    return agreeing, counted


def sampler_agreement(tallies, least):
    """Agreeing share in percent over (agreeing, counted) tallies, and the decisions it rests on."""
    agreeing = sum(tally[0] for tally in tallies)
    counted = sum(tally[1] for tally in tallies)
    if least < 1:
        raise MeasurementError("the agreement needs at least one decision")
    if counted < least:
        raise MeasurementError(f"{counted} sampler decisions beyond the resolution where the agreement needs {least}")
    return 100.0 * agreeing / counted, counted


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

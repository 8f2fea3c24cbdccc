#!/usr/bin/env python3
# Datasheet tables from the kept fits

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
from params import MODULI, Fit  # noqa: E402

REF_HZ = 50e6
VI_LOW, VI_HIGH = 0.75, 1.25
CORNERS = ("tt", "ss_hot", "ff_cold", "ff_hot", "ss_cold")
# Fits of one process and supply at both ends of the temperature range
TEMPERATURE_PAIRS = (("ss_cold", "ss_hot"), ("ff_cold", "ff_hot"))
SEARCH_STEP_C = 0.5
# The band search counts fb over BAND_WINDOW reference cycles with vi at v_preset and keeps the
# band whose count lies nearest BAND_WINDOW. The fits are one simulated part at each corner
# without mismatch, and a part's bands stand off them by an amount not simulated here, so a
# neighbouring band is taken as one a part can keep when a common shift of every band by up to
# BAND_SPREAD makes the two counts equally far from BAND_WINDOW (about 8 counts).
BAND_WINDOW = 128
BAND_SPREAD = 0.03


class TableError(RuntimeError):
    pass


def band_frequency(curve, vi):
    """Frequency of a band at vi, from the quadratic through its measured points."""
    coefficients = np.polyfit(curve.vi, curve.freq_hz, min(2, len(curve.vi) - 1))
    return float(np.polyval(coefficients, vi))


def frequency_at(cold, hot, band, vi, temp):
    """Band frequency at vi and temp, linear in temperature between the two fits."""
    weight = (temp - cold.temp) / (hot.temp - cold.temp)
    return ((1 - weight) * band_frequency(cold.bands[band], vi)
            + weight * band_frequency(hot.bands[band], vi))


def search_count(fit, band, n):
    """The band search's count for N in band, from the band's measured point at v_preset."""
    curve = fit.bands[band]
    if len(curve.vi) != 3:
        raise TableError(f"{fit.corner}: band {band} has no single point between the window's ends")
    return curve.freq_hz[1] / (n * REF_HZ) * BAND_WINDOW


def keepable_bands(fit, n):
    """The band the fit keeps for N, and its neighbour across the target where a part can keep that instead."""
    kept = fit.lock_band[n]
    bands = [kept]
    neighbours = [band for band in (kept - 1, kept + 1) if 0 <= band < len(fit.bands)]
    for band in neighbours:
        here, there = search_count(fit, kept, n), search_count(fit, band, n)
        if (here - BAND_WINDOW) * (there - BAND_WINDOW) > 0:
            continue
        # equally far from the window when (here + there) (1 + shift) = 2 BAND_WINDOW
        shift = 2 * BAND_WINDOW / (here + there) - 1
        if abs(shift) <= BAND_SPREAD:
            bands.append(band)
    return bands


def drift_margin(cold, hot, n, calibrated_hot, band=None):
    """Temperature change after calibration at one end before vi for N leaves its window.

    The band stays the one kept at the calibration temperature, the fit's unless band is
    given. Returns the change in degrees and the window edge reached, or the full span and
    None."""
    if cold.vdd != hot.vdd or not cold.temp < hot.temp:
        raise TableError(f"{cold.corner} and {hot.corner} are not one supply at two temperatures")
    start = hot if calibrated_hot else cold
    if band is None:
        band = start.lock_band[n]
    target = n * REF_HZ
    span = hot.temp - cold.temp
    steps = np.arange(0, span + SEARCH_STEP_C / 2, SEARCH_STEP_C)
    for change in steps:
        temp = start.temp - change if calibrated_hot else start.temp + change
        low = frequency_at(cold, hot, band, VI_LOW, temp)
        high = frequency_at(cold, hot, band, VI_HIGH, temp)
        if target < low:
            return float(change), VI_LOW
        if target > high:
            return float(change), VI_HIGH
    return float(span), None


def band_rows(fits):
    """Each band's span from vi = 0.75 to 1.25 V at every corner, in GHz."""
    rows = []
    for band in range(16):
        cells = []
        for fit in fits.values():
            curve = fit.bands[band]
            if curve.band != band or curve.vi[0] != VI_LOW or curve.vi[-1] != VI_HIGH:
                raise TableError(f"{fit.corner}: band {band} does not span vi {VI_LOW} to {VI_HIGH} V")
            cells.append(f"{curve.freq_hz[0] / 1e9:.3f} to {curve.freq_hz[-1] / 1e9:.3f}")
        rows.append(f"| {band} | " + " | ".join(cells) + " |")
    return rows


def drift_rows(fits, pairs=TEMPERATURE_PAIRS, moduli=MODULI):
    rows = []
    for cold_name, hot_name in pairs:
        cold, hot = fits[cold_name], fits[hot_name]
        for calibrated_hot in (False, True):
            start = hot if calibrated_hot else cold
            either = {(n, band): drift_margin(cold, hot, n, calibrated_hot, band)
                      for n in moduli for band in keepable_bands(start, n)}
            kept = {(n, start.lock_band[n]): either[n, start.lock_band[n]] for n in moduli}
            direction = "cooling" if calibrated_hot else "warming"
            rows.append(f"| {start.process_name} at {start.vdd:.2f} V | {start.temp:.0f} C | {direction} "
                        f"| {drift_cell(kept)} | {drift_cell(either)} |")
    return rows


def drift_cell(margins):
    """The least drift over (N, band) and where it is reached."""
    (n, band), (change, edge) = min(margins.items(), key=lambda item: (item[1][0], item[0]))
    if edge is None:
        return f"whole range ({change:.0f} C) at every N"
    return f"{change:.1f} C, at N = {n} in band {band} (vi reaches {edge} V)"


def tables(fits):
    lines = [
        "<!-- Generated by model/datasheet_tables.py from model/fits (make datasheet-tables); do not edit. -->",
        "",
        "## Band table",
        "",
        "Frequency in GHz of each band from vi = 0.75 to 1.25 V, with vp at v_pref, from the model "
        "bench's band sweeps on the extracted VCO kept in model/fits.",
        "",
        "| Band | " + " | ".join(f"{fit.corner} ({fit.vdd:.2f} V, {fit.temp:.0f} C)" for fit in fits.values()) + " |",
        "|---|" + "---|" * len(fits),
        *band_rows(fits),
        "",
        "## Temperature drift after calibration",
        "",
        "How far the temperature may move after the band search and trim before vi for some N "
        "leaves its window, with the band held. Frequencies between the two temperatures of a "
        "process are interpolated linearly (model). The first figure holds for the band the "
        "search keeps on the fitted curves. Where a common shift of every band by up to "
        f"{BAND_SPREAD * 100:.0f}% would make the neighbour across the target as near in the "
        f"search's count of {BAND_WINDOW}, a part can keep that band instead, and the second "
        "figure is the smaller over both.",
        "",
        "| Process and supply | Calibrated at | Then | Drift, band kept on the fits | Drift, either band a part can keep |",
        "|---|---|---|---|---|",
        *drift_rows(fits),
        "",
    ]
    return "\n".join(lines)


def read_fits(folder, corners):
    fits = {}
    for corner in corners:
        path = Path(folder) / f"{corner}.json"
        print(f"reading {path}", flush=True)
        if not path.is_file():
            raise TableError(f"{path}: no such fit")
        fit = Fit.from_json(path)
        fit.process_name = corner.split("_")[0]
        fits[corner] = fit
    return fits


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the datasheet's band and drift tables from the kept fits")
    parser.add_argument("--fits", type=Path, default=ROOT / "model" / "fits")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "datasheet_tables.md")
    args = parser.parse_args(argv)
    try:
        text = tables(read_fits(args.fits, CORNERS))
    except (TableError, OSError, ValueError, KeyError) as error:
        print(f"datasheet tables: {error}", file=sys.stderr)
        return 1
    args.out.write_text(text)
    print(f"wrote {args.out}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())

# Datasheet table tests

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import datasheet_tables  # noqa: E402
from params import MODULI, BandCurve, Fit  # noqa: E402


def synthetic_fit(corner, temp, scale, vdd=1.89):
    """Every band the same straight line, 0.9 to 1.1 GHz over the window, times scale."""
    bands = [BandCurve(band, [0.75, 1.0, 1.25], [scale * 0.9e9, scale * 1.0e9, scale * 1.1e9]) for band in range(16)]
    per_n = {n: 0 for n in MODULI}
    return Fit(corner=corner, vdd=vdd, temp=temp, v_pref=1.0, v_preset=1.0, ib_a=10e-6, bands=bands,
               lock_band=per_n, lock_vi=dict(per_n), kp_hz_per_v=dict(per_n), ki_hz_per_v=dict(per_n),
               ip_a=[0.0] * 16, ii_a=[0.0] * 16, ip_mismatch=0.0, ii_mismatch=0.0, r_ohm=8e3, cr_f=2e-12,
               cint_f=8e-12, cint_low_f=8e-12, pfd_overlap_s=0.0, pfd_delay_s=0.0, leak_a=0.0,
               trim_lsb_a=5e-9, coarse_settle_s=1e-5)


def test_warming_reaches_the_top_of_the_window():
    # 1.0 GHz needs vi = 1.0 V cold; the band falls 20% by 125 C, so 1.25 V stops holding it
    # once 1.1 (1 - 0.2 w) < 1.0, at w = 0.4545 of the 165 C span.
    cold, hot = synthetic_fit("ff_cold", -40, 1.0), synthetic_fit("ff_hot", 125, 0.8)
    change, edge = datasheet_tables.drift_margin(cold, hot, 20, calibrated_hot=False)
    assert change == pytest.approx(75.0, abs=0.6)
    assert edge == 1.25


def test_cooling_reaches_the_bottom_of_the_window():
    # 0.8 GHz needs vi = 1.0 V hot; cooling lifts the band until 0.9 (1 - 0.2 w) > 0.8, at w = 0.5556.
    cold, hot = synthetic_fit("ff_cold", -40, 1.0), synthetic_fit("ff_hot", 125, 0.8)
    change, edge = datasheet_tables.drift_margin(cold, hot, 16, calibrated_hot=True)
    assert change == pytest.approx(73.3, abs=0.6)
    assert edge == 0.75


def test_a_flat_band_holds_over_the_whole_range():
    cold, hot = synthetic_fit("ff_cold", -40, 1.0), synthetic_fit("ff_hot", 125, 1.0)
    assert datasheet_tables.drift_margin(cold, hot, 20, calibrated_hot=False) == (165.0, None)


def test_swapped_temperatures_fail():
    cold, hot = synthetic_fit("ff_cold", -40, 1.0), synthetic_fit("ff_hot", 125, 0.8)
    with pytest.raises(datasheet_tables.TableError):
        datasheet_tables.drift_margin(hot, cold, 20, calibrated_hot=False)


def test_two_supplies_fail():
    cold, hot = synthetic_fit("ss_cold", -40, 1.0, vdd=1.71), synthetic_fit("ff_hot", 125, 0.8)
    with pytest.raises(datasheet_tables.TableError):
        datasheet_tables.drift_margin(cold, hot, 20, calibrated_hot=False)


def two_band_fit(corner, temp, lower_count, lower_low):
    """Band 0 counts 132 for N = 20 at v_preset and band 1 lower_count; the rest sit far below."""
    fit = synthetic_fit(corner, temp, 1.0)
    fit.bands[0] = BandCurve(0, [0.75, 1.0, 1.25], [0.85e9, 132 / 128 * 1.0e9, 1.15e9])
    fit.bands[1] = BandCurve(1, [0.75, 1.0, 1.25], [lower_low, lower_count / 128 * 1.0e9, 1.1e9])
    for band in range(2, 16):
        fit.bands[band] = BandCurve(band, [0.75, 1.0, 1.25], [0.3e9, 0.4e9, 0.5e9])
    fit.lock_band[20] = 0
    return fit


def test_a_near_tie_lets_a_part_keep_the_neighbour():
    # 132 and 120 counts: a common shift of 256 / 252 - 1 = 1.6% makes them equally far from 128
    fit = two_band_fit("ff_hot", 125, 120, 0.9e9)
    assert datasheet_tables.keepable_bands(fit, 20) == [0, 1]


def test_a_clear_choice_keeps_one_band():
    # 132 and 100 counts need a 10% shift to tie
    fit = two_band_fit("ff_hot", 125, 100, 0.7e9)
    assert datasheet_tables.keepable_bands(fit, 20) == [0]


def test_the_neighbour_band_sets_the_smaller_drift():
    # Cooling lifts every band by 20% over the 165 C span. Band 0 holds 1.0 GHz until
    # 0.85 (1 + 0.2 w) > 1.0, at w = 0.882, and band 1 until 0.9 (1 + 0.2 w) > 1.0, at w = 0.556.
    hot = two_band_fit("ff_hot", 125, 120, 0.9e9)
    cold = two_band_fit("ff_cold", -40, 120, 0.9e9)
    for band in (0, 1):
        cold.bands[band] = BandCurve(band, cold.bands[band].vi, [1.2 * f for f in hot.bands[band].freq_hz])
    own = datasheet_tables.drift_margin(cold, hot, 20, calibrated_hot=True)
    other = datasheet_tables.drift_margin(cold, hot, 20, calibrated_hot=True, band=1)
    assert own[0] == pytest.approx(145.6, abs=0.6) and own[1] == 0.75
    assert other[0] == pytest.approx(91.7, abs=0.6) and other[1] == 0.75
    for fit in (cold, hot):
        fit.process_name = "ff"
    rows = datasheet_tables.drift_rows({"ff_cold": cold, "ff_hot": hot}, pairs=(("ff_cold", "ff_hot"),), moduli=[20])
    assert rows[1] == (f"| ff at 1.89 V | 125 C | cooling | {own[0]:.1f} C, at N = 20 in band 0 (vi reaches 0.75 V) "
                       f"| {other[0]:.1f} C, at N = 20 in band 1 (vi reaches 0.75 V) |")


def test_missing_fit_fails(tmp_path):
    assert datasheet_tables.main(["--fits", str(tmp_path), "--out", str(tmp_path / "out.md")]) == 1
    assert not (tmp_path / "out.md").exists()


def test_garbled_fit_fails(tmp_path):
    for corner in datasheet_tables.CORNERS:
        (tmp_path / f"{corner}.json").write_text("{\"corner\": ")
    assert datasheet_tables.main(["--fits", str(tmp_path), "--out", str(tmp_path / "out.md")]) == 1


def test_committed_tables_follow_the_kept_fits(tmp_path):
    fresh = tmp_path / "tables.md"
    assert datasheet_tables.main(["--out", str(fresh)]) == 0
    committed = (ROOT / "doc" / "datasheet_tables.md").read_text()
    assert fresh.read_text() == committed, "doc/datasheet_tables.md is stale; run make datasheet-tables"

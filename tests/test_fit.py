# Model fit measurement tests

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import fit  # noqa: E402
import pump_codes  # noqa: E402


def differential(frequency, stop=20e-9, step=5e-12):
    time_axis = np.arange(0, stop, step)
    return time_axis, 0.4 * np.sin(2 * math.pi * frequency * time_axis + 0.3)


# oscillator frequency

@pytest.mark.parametrize("frequency", [0.3e9, 1.0e9, 2.1e9])
def test_segment_frequency_of_a_sine(frequency):
    time_axis, wave = differential(frequency)
    found = fit.segment_frequency(time_axis, wave, 6e-9, 6e-9 + 3.2 / frequency)
    print(f"{frequency / 1e9} GHz read as {found / 1e9:.5f} GHz")
    assert found == pytest.approx(frequency, rel=1e-3)


def test_segment_frequency_needs_three_crossings():
    time_axis, wave = differential(0.3e9)
    with pytest.raises(fit.FitError):
        fit.segment_frequency(time_axis, wave, 6e-9, 8e-9)


# pulse widths and the PFD

def pump_current(pulse_at, width, height, idle=-2e-9, stop=42e-9, step=1e-12):
    time_axis = np.arange(0, stop, step)
    current = idle + height * ((time_axis >= pulse_at) & (time_axis < pulse_at + width))
    return time_axis, current


def test_cycle_charge_of_a_known_pulse():
    time_axis, current = pump_current(22.1e-9, 300e-12, -3e-6)
    charge = fit.cycle_charge(time_axis, current, 21e-9, 41e-9)
    print(f"charge {charge * 1e15:.4f} fC")
    assert charge == pytest.approx(-0.9e-15, rel=0.01)
    time_axis, current = pump_current(22.1e-9, 150e-12, 4e-6)
    assert fit.cycle_charge(time_axis, current, 21e-9, 41e-9) == pytest.approx(0.6e-15, rel=0.01)


def test_cycle_charge_needs_the_whole_cycle():
    time_axis, current = pump_current(22.1e-9, 300e-12, -3e-6, stop=35e-9)
    with pytest.raises(fit.FitError):
        fit.cycle_charge(time_axis, current, 21e-9, 41e-9)


def test_cycle_charge_rejects_a_garbled_current():
    time_axis, current = pump_current(22.1e-9, 300e-12, -3e-6)
    current[500] = np.nan
    with pytest.raises(fit.FitError):
        fit.cycle_charge(time_axis, current, 21e-9, 41e-9)
    with pytest.raises(fit.FitError):
        fit.cycle_charge(time_axis, current[:-5], 21e-9, 41e-9)


def pfd_waves(ref_at, up_at, up_width, dn_width, stop=30e-9, step=1e-12):
    time_axis = np.arange(0, stop, step)

    def pulse(start, width):
        return np.where((time_axis >= start) & (time_axis < start + width), 1.8, 0.0)

    ref = np.where(time_axis >= ref_at, 1.8, 0.0)
    return time_axis, ref, ref.copy(), pulse(up_at, up_width), pulse(up_at, dn_width)


def test_pfd_figures_known_overlap_and_delay():
    time_axis, ref, fb, up, dn = pfd_waves(22e-9, 22.16e-9, 200e-12, 190e-12)
    overlap, delay = fit.pfd_figures(time_axis, ref, fb, up, dn, 0.9, 21e-9, 30e-9)
    assert overlap == pytest.approx(195e-12, abs=2e-12)
    assert delay == pytest.approx(160e-12, abs=2e-12)


def test_pfd_figures_up_before_ref_fails():
    time_axis, ref, fb, up, dn = pfd_waves(22.3e-9, 22.0e-9, 200e-12, 200e-12)
    with pytest.raises(fit.FitError):
        fit.pfd_figures(time_axis, ref, fb, up, dn, 0.9, 21e-9, 30e-9)


def test_pfd_figures_missing_pulse_fails():
    time_axis, ref, fb, up, dn = pfd_waves(22e-9, 22.16e-9, 200e-12, 200e-12)
    with pytest.raises(fit.FitError):
        fit.pfd_figures(time_axis, ref, fb, up, np.zeros_like(dn), 0.9, 21e-9, 30e-9)


# pump charge against skew

def skew_run(gain_up=9e-6, gain_dn=8.5e-6, static=5e-6, offset=0.05e-15, knee=30e-12, step=1e-12):
    """A written skew run whose charge a cycle rises with the given slopes near zero skew and
    falls back to the static current beyond the knee, into vi and at ten times that into vp."""
    period = 1 / fit.REF_HZ
    stop = fit.PFD_FIRST + (len(fit.SKEWS) + fit.LEAD_CYCLES) * period
    time_axis = np.arange(0, stop, step)
    ref = np.zeros_like(time_axis)
    fb = np.zeros_like(time_axis)
    current = np.zeros_like(time_axis)
    for index, skew in enumerate((0.0,) * fit.LEAD_CYCLES + fit.SKEWS):
        edge = fit.PFD_FIRST + index * period + 50e-12
        ref[(time_axis >= edge) & (time_axis < edge + period / 2)] = 1.8
        fb[(time_axis >= edge + skew) & (time_axis < edge + skew + period / 2)] = 1.8
        gain = gain_up if skew > 0 else gain_dn
        near = min(abs(skew), knee)
        charge = offset + math.copysign(gain * near + static * (abs(skew) - near), skew)
        # Spread the cycle's charge over 2 ns after the later edge.
        pulse = (time_axis >= edge + 0.4e-9) & (time_axis < edge + 2.4e-9)
        current[pulse] += charge / 2e-9
    return {"time": time_axis, "v(ref_clk)": ref, "v(fb)": fb, "i(vvp)": 10 * current, "i(vvi)": current}


def test_skew_charges_read_every_cycle():
    skews, charge_vp, charge_vi = fit.skew_charges(skew_run(), 0.9)
    assert skews == pytest.approx(np.array(fit.SKEWS), abs=2e-12)
    index = fit.SKEWS.index(100e-12)
    expected = 0.05e-15 + 9e-6 * 30e-12 + 5e-6 * 70e-12
    print(f"charge at +100 ps {charge_vi[index] * 1e15:.4f} fC, expected {expected * 1e15:.4f} fC")
    assert charge_vi[index] == pytest.approx(expected, rel=0.01)
    assert charge_vp[index] == pytest.approx(10 * expected, rel=0.01)


def test_skew_gain_is_the_slope_near_zero():
    skews, _, charge_vi = fit.skew_charges(skew_run(), 0.9)
    gain = fit.skew_gain(skews, charge_vi)
    print(f"gain {gain * 1e6:.3f} uA against 5 uA static")
    assert gain == pytest.approx(8.75e-6, rel=0.02)
    _, _, swapped = fit.skew_charges(skew_run(gain_up=8.5e-6, gain_dn=9e-6), 0.9)
    assert fit.skew_gain(skews, swapped) == pytest.approx(gain, rel=0.02)


def test_skew_gain_of_a_reversed_pump_fails():
    skews, _, charge_vi = fit.skew_charges(skew_run(), 0.9)
    with pytest.raises(fit.FitError):
        fit.skew_gain(skews, -charge_vi)


def test_skew_gain_needs_points_near_zero_and_finite_charges():
    skews, _, charge_vi = fit.skew_charges(skew_run(), 0.9)
    far = np.abs(skews) > 15e-12
    with pytest.raises(fit.FitError):
        fit.skew_gain(skews[far], charge_vi[far])
    charge_vi[3] = np.nan
    with pytest.raises(fit.FitError):
        fit.skew_gain(skews, charge_vi)


def test_skew_charges_missing_wave_edge_or_false_start_fails():
    wave = skew_run()
    del wave["i(vvi)"]
    with pytest.raises(fit.FitError):
        fit.skew_charges(wave, 0.9)
    wave = skew_run()
    wave["i(vvp)"] = wave["i(vvp)"] - 2.7e-3
    with pytest.raises(fit.FitError):
        fit.skew_charges(wave, 0.9)
    wave = skew_run()
    start, stop = fit.cycle_window(4)
    wave["v(fb)"][(wave["time"] > start) & (wave["time"] < stop)] = 0.0
    with pytest.raises(fit.FitError):
        fit.skew_charges(wave, 0.9)


# held values and pump currents

def test_held_value_takes_the_point_at_the_corner():
    time_axis = np.array([0.0, 1e-9, 2e-9, 5e-9])
    wave = np.array([1.0, 2.0, 3.0, 4.0])
    assert fit.held_value(time_axis, wave, 2e-9) == 3.0
    with pytest.raises(fit.FitError):
        fit.held_value(time_axis, wave, 3e-9)


def held_states(unit_up, unit_dn, idle=1e-9):
    held = {}
    for code in fit.CODES:
        held[f"idle_{code}"] = {"ip": idle}
        held[f"up_{code}"] = {"ip": idle + unit_up * code}
        held[f"dn_{code}"] = {"ip": idle - unit_dn * code}
    return held


def test_pump_currents_known_units():
    up, dn = fit.pump_currents(held_states(10e-6, 10.1e-6), "ip")
    assert up[8] == pytest.approx(80e-6)
    assert dn[8] == pytest.approx(80.8e-6)
    assert up[0] == pytest.approx(0, abs=1e-15)


def test_pump_currents_swapped_sign_fails():
    with pytest.raises(fit.FitError):
        fit.pump_currents(held_states(-10e-6, -10e-6), "ip")


def integral_log(unit_up, unit_dn, codes=(8, 15), idle=2e-9):
    lines = []
    for code in codes:
        lines += [f"ii_idle_{code} = {idle:.6e}", f"ii_up_{code} = {idle + unit_up * code:.6e}",
                  f"ii_dn_{code} = {idle - unit_dn * code:.6e}"]
    return "\n".join(lines)


def test_integral_currents_from_two_codes():
    up, dn = fit.integral_currents(integral_log(0.98e-6, 0.99e-6), 8)
    assert up[5] == pytest.approx(4.9e-6, rel=1e-4)
    assert dn[15] == pytest.approx(14.85e-6, rel=1e-4)
    assert up[0] == 0


def test_integral_currents_swapped_sign_fails():
    with pytest.raises(fit.FitError):
        fit.integral_currents(integral_log(-0.98e-6, -0.99e-6), 8)


def test_integral_currents_garbled_or_missing_fails():
    with pytest.raises(fit.FitError):
        fit.integral_currents(integral_log(1e-6, 1e-6).replace("ii_up_15 = ", "ii_up_15 = x"), 8)
    with pytest.raises(fit.FitError):
        fit.integral_currents(integral_log(1e-6, 1e-6, codes=(8,)), 8)


# filter and capacitance

def test_filter_values_recover_r_and_cr():
    frequency = np.array([2e6, 20e6])
    resistance, cr, pref = 8e3, 2e-12, 45.0
    admittance = 1 / (resistance + pref) + 2j * math.pi * frequency * cr
    found_r, found_cr = fit.filter_values(frequency, admittance.real, admittance.imag, 1, 0)
    assert found_r == pytest.approx(resistance + pref, rel=1e-3)
    assert found_cr == pytest.approx(cr, rel=0.02)


def test_capacitance_must_be_positive():
    assert fit.capacitance(2 * math.pi * 2e6 * 8e-12, 2e6) == pytest.approx(8e-12)
    with pytest.raises(fit.FitError):
        fit.capacitance(-1e-4, 2e6)


# lock point and gains

def curves_from(slopes, centres, v_preset=1.0):
    vi = [0.75, v_preset, 1.25]
    return {band: fit.Curve(vi, [centre + slope * (v - v_preset) for v in vi], 1)
            for band, (slope, centre) in enumerate(zip(slopes, centres))}


def test_lock_point_keeps_the_nearest_band():
    curves = curves_from([1e9, 1e9], [1.05e9, 0.97e9])
    band, vi = fit.lock_point(curves, 1.0e9)
    assert band == 1
    assert vi == pytest.approx(1.03, abs=1e-6)
    curves = curves_from([1e9, 1e9], [0.97e9, 1.05e9])
    assert fit.lock_point(curves, 1.0e9)[0] == 0


def test_lock_point_outside_the_window_fails():
    with pytest.raises(fit.FitError):
        fit.lock_point(curves_from([0.1e9], [0.5e9]), 1.0e9)


def test_ki_kp_known_gains():
    ki, kp, vi = fit.ki_kp((0.98e9, 1.02e9, 1.045e9), 0.96, 0.02, 0.05, 1.0e9)
    assert ki == pytest.approx(1.0e9)
    assert kp == pytest.approx(0.5e9)
    assert vi == pytest.approx(0.98)
    with pytest.raises(fit.FitError):
        fit.ki_kp((1.02e9, 0.98e9, 1.0e9), 0.96, 0.02, 0.05, 1.0e9)


def test_spread_gains_interpolates_between_the_ends():
    curves = curves_from([0.5e9, 1.0e9], [0.5e9, 1.0e9])
    estimates = {n: (0 if n < 15 else 1, 1.0) for n in range(10, 21)}
    measured = {10: (0.6e9, 0.3e9, 1.0), 20: (1.0e9, 0.8e9, 1.0)}
    ki, kp, vi = fit.spread_gains(curves, estimates, measured)
    assert ki[10] == 0.6e9 and kp[20] == 0.8e9
    assert ki[12] == pytest.approx(0.5e9 * (1.2 + 0.2 * (1.0 - 1.2)), rel=1e-9)
    # Kp over fout goes from 0.6 at N = 10 to 0.8 at N = 20
    assert kp[15] == pytest.approx(0.7 * 0.75e9, rel=1e-9)


# pump code table

def test_pump_codes_round_trip(tmp_path):
    codes = {n: (n - 5, 20 - n) for n in fit.MODULI}
    path = tmp_path / "pump_codes.svh"
    path.write_text(pump_codes.header_text(codes, "a test"))
    assert fit.read_pump_codes(path) == codes


def test_pump_codes_missing_or_garbled_file_fails(tmp_path):
    with pytest.raises(fit.FitError):
        fit.read_pump_codes(tmp_path / "none.svh")
    path = tmp_path / "pump_codes.svh"
    text = pump_codes.header_text({n: (8, 8) for n in fit.MODULI}, "a test")
    path.write_text(text.replace("PUMP_CODE_N14 = 8'h88", "PUMP_CODE_N14 = 8'hz8"))
    with pytest.raises(fit.FitError):
        fit.read_pump_codes(path)
    path.write_text(text.replace("localparam logic [7:0] PUMP_CODE_N20 = 8'h88;\n", ""))
    with pytest.raises(fit.FitError):
        fit.read_pump_codes(path)


def test_printed_value_must_appear_once_and_parse():
    assert fit.printed("a = 1.5\nb = 2", "a") == 1.5
    with pytest.raises(fit.FitError):
        fit.printed("a = 1.5\na = 2", "a")
    with pytest.raises(fit.FitError):
        fit.printed("a = nan", "a")
    with pytest.raises(fit.FitError):
        fit.printed("b = 1", "a")


# coarse-path settling

def decay(start=1e-6, amplitude=-150e-9, tau=3.3e-6, final=2e-9, stop=31e-6):
    time_axis = np.linspace(0, stop, 3101)
    current = np.where(time_axis < start, final, final + amplitude * np.exp(-(time_axis - start) / tau))
    return time_axis, current


def test_settling_time_of_a_known_decay():
    time_axis, current = decay()
    # |150 nA| e^(-t/3.3 us) falls to 5 nA at 3.3 us x ln 30
    expected = 3.3e-6 * math.log(150 / 5)
    assert fit.settling_time(time_axis, current, 1e-6, 5e-9) == pytest.approx(expected, abs=2e-8)


def test_settling_time_sign_of_the_tail_does_not_matter():
    time_axis, negative = decay(amplitude=-150e-9)
    _, positive = decay(amplitude=150e-9)
    assert fit.settling_time(time_axis, negative, 1e-6, 5e-9) == pytest.approx(
        fit.settling_time(time_axis, positive, 1e-6, 5e-9), abs=2e-8)


def test_settling_time_unsettled_run_fails():
    time_axis, current = decay(tau=30e-6)
    with pytest.raises(fit.FitError):
        fit.settling_time(time_axis, current, 1e-6, 5e-9)


def test_coarse_settling_missing_or_garbled_file_fails(tmp_path):
    with pytest.raises(fit.measure.MeasurementError):
        fit.coarse_settling(tmp_path / "none.txt", 5e-9)
    path = tmp_path / "fit_coarse.txt"
    path.write_text(" time i(vvi)\n 0 1e-9\n 1e-6 x\n 2e-6 1e-9\n")
    with pytest.raises(fit.measure.MeasurementError):
        fit.coarse_settling(path, 5e-9)
    path.write_text(" time v(vi)\n 0 1\n 1e-6 1\n 2e-6 1\n")
    with pytest.raises(fit.FitError):
        fit.coarse_settling(path, 5e-9)


# centring

def synthetic_fit(corner, gain):
    """A Fit whose oscillator gains are the tt-like values scaled by gain."""
    return fit.Fit(
        corner=corner, vdd=1.8, temp=27, v_pref=1.0, v_preset=1.0, ib_a=10e-6, bands=[],
        lock_band={n: 3 for n in fit.MODULI}, lock_vi={n: 1.0 for n in fit.MODULI},
        kp_hz_per_v={n: gain * 0.6 * n * 50e6 for n in fit.MODULI},
        ki_hz_per_v={n: gain * 1.15 * n * 50e6 for n in fit.MODULI},
        ip_a=[10e-6 * code for code in fit.CODES], ii_a=[1e-6 * code for code in fit.CODES],
        ip_mismatch=0, ii_mismatch=0, r_ohm=8e3, cr_f=2e-12, cint_f=8e-12, cint_low_f=8e-12,
        pfd_overlap_s=200e-12, pfd_delay_s=160e-12, leak_a=0, trim_lsb_a=5e-9, coarse_settle_s=12e-6)


def test_shortfall_counts_both_sides_of_the_window():
    assert pump_codes.shortfall(2.0, 60) == 0
    assert pump_codes.shortfall(1.0, 60) == pytest.approx(2.5)
    assert pump_codes.shortfall(4.0, 60) == pytest.approx(5.0)
    assert pump_codes.shortfall(2.0, 50) == pytest.approx(5.0)


def test_choose_holds_the_worst_corner_in_either_order():
    fits = {"fast": synthetic_fit("fast", 1.0), "slow": synthetic_fit("slow", 0.5)}
    codes, figures = pump_codes.choose(fits, 20)
    swapped, _ = pump_codes.choose(dict(reversed(list(fits.items()))), 20)
    assert codes == swapped
    low = min(bandwidth for bandwidth, _ in figures.values())
    high = max(bandwidth for bandwidth, _ in figures.values())
    print(f"codes {codes}: {figures}")
    assert low >= 1.05 and high <= 3.8
    assert min(margin for _, margin in figures.values()) >= 51


# kept record against the fresh fit

def test_record_drift_finds_the_largest_change_in_either_order():
    fresh = synthetic_fit("tt", 1.0)
    kept = synthetic_fit("tt", 1.0)
    kept.ki_hz_per_v = {n: 1.1 * value for n, value in kept.ki_hz_per_v.items()}
    kept.r_ohm = 1.04 * fresh.r_ohm
    kept.lock_vi = {n: value + 3e-3 for n, value in kept.lock_vi.items()}
    kept.v_pref = fresh.v_pref - 1e-3
    (percent, worst), (millivolts, level), bands = fit.record_drift(fresh, kept, 7)
    print(f"{percent:.2f}% in {worst}, {millivolts:.2f} mV in {level}, {bands} band changes")
    assert worst == "Ki" and percent == pytest.approx(10.0, rel=1e-6)
    assert level == "lock vi" and millivolts == pytest.approx(3.0, rel=1e-6)
    assert bands == 0
    (reverse, _), (reverse_mv, _), _ = fit.record_drift(kept, fresh, 7)
    assert reverse == pytest.approx(100 * (1 - 1 / 1.1), rel=1e-6)
    assert reverse_mv == pytest.approx(3.0, rel=1e-6)


def test_record_drift_counts_a_band_change_and_the_mismatch():
    fresh = synthetic_fit("tt", 1.0)
    kept = synthetic_fit("tt", 1.0)
    kept.lock_band = {n: 4 for n in fit.MODULI}
    kept.ip_mismatch = 0.02
    (percent, worst), _, bands = fit.record_drift(fresh, kept, 7)
    assert bands == 1
    assert worst == "Ip mismatch" and percent == pytest.approx(2.0)
    (same, _), (level, _), none = fit.record_drift(fresh, synthetic_fit("tt", 1.0), 7)
    assert same == 0 and level == 0 and none == 0


def test_kept_record_missing_or_garbled_fails(tmp_path):
    with pytest.raises(fit.FitError):
        fit.kept_record("tt", tmp_path)
    synthetic_fit("tt", 1.0).to_json(tmp_path / "tt.json")
    assert fit.kept_record("tt", tmp_path).r_ohm == 8e3
    (tmp_path / "tt.json").write_text((tmp_path / "tt.json").read_text().replace('"r_ohm"', '"resistance"'))
    with pytest.raises(fit.FitError):
        fit.kept_record("tt", tmp_path)
    (tmp_path / "tt.json").write_text("{")
    with pytest.raises(fit.FitError):
        fit.kept_record("tt", tmp_path)


def test_pump_table_check_counts_changed_moduli(tmp_path, monkeypatch, capsys):
    fits = {"fast": synthetic_fit("fast", 1.0), "slow": synthetic_fit("slow", 0.5)}
    for corner, value in fits.items():
        value.to_json(tmp_path / f"{corner}.json")
    chosen = {n: pump_codes.choose(fits, n)[0] for n in fit.MODULI}
    header = tmp_path / "pump_codes.svh"
    monkeypatch.setattr(pump_codes, "HEADER", header)
    monkeypatch.setattr(pump_codes, "FITS", tmp_path)
    header.write_text(pump_codes.header_text({**chosen, 12: (1, 15), 17: (2, 14)}, "a test"))
    assert pump_codes.main(["--check", "--corners", "fast", "slow"]) == 0
    assert "pump_table_changes = 2" in capsys.readouterr().out
    header.write_text(pump_codes.header_text(chosen, "a test"))
    assert pump_codes.main(["--check", "--corners", "fast", "slow"]) == 0
    assert "pump_table_changes = 0" in capsys.readouterr().out
    header.write_text("garbled")
    assert pump_codes.main(["--check", "--corners", "fast", "slow"]) == 1
    header.write_text(pump_codes.header_text(chosen, "a test"))
    with pytest.raises(SystemExit):
        pump_codes.main(["--check", "--corners", "fast", "slow", "none"])

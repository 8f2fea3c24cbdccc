# Behavioural loop tests

import dataclasses
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import behavioural  # noqa: E402
import lock_times  # noqa: E402
import measure  # noqa: E402
from params import BandCurve, Fit  # noqa: E402

FIRST_CUT = ROOT / "tests" / "cases" / "fit_tt_first_cut.json"
PUMP_CODES = "// pump register reset values\n" + "".join(
    f"localparam logic [7:0] PUMP_CODE_N{n} = 8'h{code};\n"
    for n, code in zip(range(10, 21), ("6a", "79", "79", "79", "79", "79", "79", "79", "79", "79", "88")))


@pytest.fixture
def fit():
    return Fit.from_json(FIRST_CUT)


@pytest.fixture
def rtl(tmp_path, monkeypatch):
    folder = tmp_path / "rtl"
    folder.mkdir()
    (folder / "pump_codes.svh").write_text(PUMP_CODES)
    monkeypatch.setenv("BEARCLK_RTL", str(folder))
    return folder


# ramp clocks with 100 ps edges, fb shifted by lag_s
def write_clocks(path, lag_s, cycles=6, step=5e-12):
    time = np.arange(0, (cycles + 0.5) * behavioural.TREF, step)

    def clock(shift):
        phase = ((time - 10e-9 - shift) / behavioural.TREF + 0.25) % 1 - 0.25
        rise = np.clip((phase + 0.0025) / 0.005, 0, 1)
        fall = np.clip((phase - 0.4975) / 0.005, 0, 1)
        return 1.8 * np.where(phase < 0.25, rise, 1 - fall) * (time > 10e-9 - 1e-9 + shift)

    rows = np.column_stack([time, clock(0.0), clock(lag_s)])
    lines = ["time v(ref_pfd) v(fb_pfd)"] + [" ".join(f"{value:.12e}" for value in row)
                                               for row in rows]
    path.write_text("\n".join(lines) + "\n")


def test_cycle_errors_of_a_late_fb(tmp_path):
    print("fb 37 ps late in every cycle")
    write_clocks(tmp_path / "edges.txt", 37e-12)
    pairs, freq = behavioural.cycle_errors(tmp_path / "edges.txt", 0.9)
    print(1e12 * pairs[:, 1])
    assert len(pairs) >= 5
    assert np.allclose(pairs[:, 1], 37e-12, atol=0.5e-12)
    assert freq == pytest.approx(50e6, rel=1e-4)


def test_cycle_errors_of_an_early_fb(tmp_path):
    print("fb 37 ps early in every cycle")
    write_clocks(tmp_path / "edges.txt", -37e-12)
    pairs, _ = behavioural.cycle_errors(tmp_path / "edges.txt", 0.9)
    assert np.allclose(pairs[:, 1], -37e-12, atol=0.5e-12)


def test_cycle_errors_need_both_columns(tmp_path):
    write_clocks(tmp_path / "edges.txt", 0.0)
    text = (tmp_path / "edges.txt").read_text().replace("v(fb_pfd)", "v(fb)", 1)
    (tmp_path / "edges.txt").write_text(text)
    with pytest.raises(behavioural.SimulationError):
        behavioural.cycle_errors(tmp_path / "edges.txt", 0.9)


def test_cycle_errors_reject_a_garbled_file(tmp_path):
    write_clocks(tmp_path / "edges.txt", 0.0)
    lines = (tmp_path / "edges.txt").read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    (tmp_path / "edges.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(measure.MeasurementError):
        behavioural.cycle_errors(tmp_path / "edges.txt", 0.9)


def test_cycle_errors_reject_a_missing_file(tmp_path):
    with pytest.raises(measure.MeasurementError):
        behavioural.cycle_errors(tmp_path / "edges.txt", 0.9)


def test_band_polynomial_returns_a_cubic():
    vi = [0.75, 0.85, 0.95, 1.05, 1.15, 1.25]
    freq = [1e9 + 1.2e9 * (v - 1) + 0.3e9 * (v - 1) ** 2 - 0.5e9 * (v - 1) ** 3 for v in vi]
    centre, coefficients = behavioural.band_polynomial(BandCurve(0, vi, freq))
    assert centre == pytest.approx(1.0)
    assert coefficients == pytest.approx([1e9, 1.2e9, 0.3e9, -0.5e9], rel=1e-6)


def test_band_polynomial_needs_rising_points():
    with pytest.raises(behavioural.SimulationError):
        behavioural.band_polynomial(BandCurve(0, [1.0, 0.9], [1e9, 0.9e9]))


def test_lock_polynomial_meets_the_fitted_lock_point(fit):
    print("lock vi moved 15 mV above the band curve's own point, Ki raised by a tenth")
    moved = dataclasses.replace(fit, lock_vi={**fit.lock_vi, 20: fit.lock_vi[20] + 0.015},
                                ki_hz_per_v={**fit.ki_hz_per_v, 20: 1.1 * fit.ki_hz_per_v[20]})
    centre, coefficients = behavioural.lock_polynomial(moved, 20)

    # Read the law at the lock point and 1 mV either side.
    def law(vi):
        return np.polynomial.polynomial.polyval(vi - centre, coefficients)

    vi = moved.lock_vi[20]
    slope = (law(vi + 1e-3) - law(vi - 1e-3)) / 2e-3
    print(f"{law(vi) / 1e9:.6f} GHz at {vi:.4f} V, slope {slope / 1e9:.4f} GHz/V")
    assert law(vi) == pytest.approx(1e9, rel=1e-9)
    assert slope == pytest.approx(moved.ki_hz_per_v[20], rel=1e-3)
    assert law(vi - 0.015) < 0.99e9


def test_lock_polynomial_keeps_a_curve_through_its_lock_point(fit):
    centre, coefficients = behavioural.lock_polynomial(fit, 20)
    print(f"the first cut's band 3 gives {behavioural.band_frequency(fit, 3, fit.lock_vi[20]) / 1e9:.5f} GHz "
          f"at its lock vi")
    for vi in (0.8, 1.0, 1.2):
        moved = np.polynomial.polynomial.polyval(vi - centre, coefficients)
        assert moved == pytest.approx(behavioural.band_frequency(fit, 3, vi), rel=2e-3)


def test_pump_codes_split_ip_and_ii(rtl):
    assert behavioural.pump_codes(10) == (6, 10)
    assert behavioural.pump_codes(15) == (7, 9)
    assert behavioural.pump_codes(20) == (8, 8)
    with pytest.raises(behavioural.SimulationError):
        behavioural.pump_codes(21)


def test_pump_codes_need_every_modulus(rtl):
    (rtl / "pump_codes.svh").write_text(PUMP_CODES.replace("localparam logic [7:0] PUMP_CODE_N15 = 8'h79;\n", ""))
    with pytest.raises(behavioural.SimulationError, match="N = 15"):
        behavioural.pump_codes(20)


def test_pump_codes_need_the_table(tmp_path, monkeypatch):
    monkeypatch.setenv("BEARCLK_RTL", str(tmp_path))
    with pytest.raises(behavioural.SimulationError):
        behavioural.pump_codes(20)


def test_parse_figures_rejects_garbled_and_missing_lines():
    with pytest.raises(behavioural.SimulationError):
        behavioural.parse_figures("final_vi = 0.98x\nfinal_vp = 1.0\n", ("final_vi", "final_vp"))
    with pytest.raises(behavioural.SimulationError):
        behavioural.parse_figures("final_vi = 0.98\n", ("final_vi", "final_vp"))
    with pytest.raises(behavioural.SimulationError):
        behavioural.parse_figures("final_vi = nan\nfinal_vp = 1.0\n", ("final_vi", "final_vp"))


def test_settle_locks_at_the_leakage_error(fit, rtl, tmp_path):
    result = behavioural.settle(fit, 20, tmp_path / "settle", stop_s=2e-6)

    # static error from the pump charge balance
    up = fit.ii_a[8] * (1 + fit.ii_mismatch / 2)
    down = fit.ii_a[8] * (1 - fit.ii_mismatch / 2)
    expected = (fit.leak_a * behavioural.TREF + (down - up) * fit.pfd_overlap_s) / up
    print(f"static error {1e12 * result.static_error_s:.2f} ps, expected {1e12 * expected:.2f} ps, "
          f"{result.locked_cycles} locked cycles, {result.cpu_s:.1f} CPU-s")
    assert result.errors_s[0] == pytest.approx(1e-9, abs=20e-12)
    assert result.locked_cycles > 30
    assert result.static_error_s == pytest.approx(expected, abs=5e-12)
    assert result.fb_freq_hz == pytest.approx(50e6, rel=1e-4)
    assert 0.9 < result.vi < 1.1


def test_settle_at_a_trim_code(fit, rtl, tmp_path):
    result = behavioural.settle(fit, 20, tmp_path / "settle", stop_s=2e-6, trim_code=72)

    # eight LSB into vi, against the leakage out of it
    up = fit.ii_a[8] * (1 + fit.ii_mismatch / 2)
    down = fit.ii_a[8] * (1 - fit.ii_mismatch / 2)
    net = fit.leak_a - 8 * fit.trim_lsb_a
    expected = (net * behavioural.TREF + (down - up) * fit.pfd_overlap_s) / up
    print(f"static error {1e12 * result.static_error_s:.2f} ps, expected {1e12 * expected:.2f} ps")
    assert expected < -20e-12
    assert result.static_error_s == pytest.approx(expected, abs=5e-12)


def test_settle_ends_at_the_fitted_lock_point(fit, rtl, tmp_path):
    print("lock vi 12 mV below the band curve's point, 236 fC of vp charge and 0.5 fC of vi charge a cycle")
    moved = dataclasses.replace(fit, lock_vi={**fit.lock_vi, 20: fit.lock_vi[20] - 0.012},
                                cycle_charge_vp_c=236e-15, cycle_charge_vi_c=0.5e-15)
    result = behavioural.settle(moved, 20, tmp_path / "settle", stop_s=2e-6, cycle_charges=True)
    vi_offset = result.vi_mean - moved.lock_vi[20]
    vp_offset = result.vp_mean - moved.v_pref
    print(f"vi {1e3 * vi_offset:+.3f} mV off the lock point, vp {1e3 * vp_offset:+.3f} mV off v_pref, "
          f"static error {1e12 * result.static_error_s:.2f} ps")
    assert abs(vi_offset) < 1e-3
    assert abs(vp_offset) < 1e-3
    assert result.vi == pytest.approx(result.vi_mean, abs=1e-3)

    # The vi charge must show as a static error of its own sign.
    up = fit.ii_a[8] * (1 + fit.ii_mismatch / 2)
    down = fit.ii_a[8] * (1 - fit.ii_mismatch / 2)
    net = fit.leak_a - moved.cycle_charge_vi_c / behavioural.TREF
    expected = (net * behavioural.TREF + (down - up) * fit.pfd_overlap_s) / up
    assert result.static_error_s == pytest.approx(expected, abs=5e-12)


def test_step_response_sign_and_decay(fit, rtl, tmp_path):
    start = behavioural.StartState(vi=fit.lock_vi[20], vp=fit.v_pref, error_s=54e-12,
                                   freq_offset_hz=0.0)
    result = behavioural.step_response(fit, 20, tmp_path / "step", start)
    errors = 1e12 * np.array(result.errors_s)
    print(np.round(errors, 2))
    assert len(errors) == 21
    assert errors[2] - errors[1] == pytest.approx(-200, abs=15)
    assert abs(errors[-1] - errors[1]) < 40
    assert np.all(errors[2:] > errors[2] - 1)


def test_a_failed_compile_raises(fit, rtl, tmp_path, monkeypatch):
    broken = tmp_path / "broken.va"
    broken.write_text("module broken(a); garbage\n")
    monkeypatch.setattr(behavioural, "OSCILLATOR", broken)
    with pytest.raises(behavioural.SimulationError):
        behavioural.settle(fit, 20, tmp_path / "settle", stop_s=1e-6)


def test_a_failed_simulation_raises(fit, rtl, tmp_path):
    broken = dataclasses.replace(fit, r_ohm="open")
    with pytest.raises(behavioural.SimulationError):
        behavioural.settle(broken, 20, tmp_path / "settle", stop_s=1e-6)


STANDIN = ROOT / "tests" / "cases" / "standin_rtl"


def test_lock_run_reads_the_stand_in_codes(fit, tmp_path, monkeypatch):
    monkeypatch.setenv("BEARCLK_RTL", str(STANDIN))
    result = behavioural.lock_time(fit, tmp_path / "lock", stop_s=10e-6)
    print(result)
    assert result.band == 3
    assert result.trim_code == 68
    assert result.pump_codes == (7, 11)
    assert result.lock_time_us == pytest.approx(1.99, abs=0.03)
    assert abs(result.static_error_ps) < 10


def test_lock_run_without_lock_raises(fit, tmp_path, monkeypatch):
    folder = tmp_path / "rtl"
    shutil.copytree(STANDIN, folder)
    source = folder / "bearclk_ctrl.sv"
    source.write_text(source.read_text().replace("cycles >= 8'd100", "1'b0"))
    monkeypatch.setenv("BEARCLK_RTL", str(folder))
    with pytest.raises(behavioural.SimulationError, match="never rose"):
        behavioural.lock_time(fit, tmp_path / "lock", stop_s=6e-6)


def test_sample_is_low_while_fb_lags(fit, tmp_path, monkeypatch):
    folder = tmp_path / "rtl"
    shutil.copytree(STANDIN, folder)
    source = folder / "bearclk_ctrl.sv"
    text = source.read_text().replace("assign trim = 7'd68;", "assign trim = sample_seen ? 7'd60 : 7'd70;")
    text = text.replace("    logic [7:0] cycles;\n", """    logic [7:0] cycles;
    logic       sample_seen;

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n)
            sample_seen <= 1'b0;
        else
            sample_seen <= sample;
    end
""")
    source.write_text(text)
    monkeypatch.setenv("BEARCLK_RTL", str(folder))

    # 100 nA of leakage leaves fb over 100 ps late
    leaky = dataclasses.replace(fit, leak_a=100e-9)
    result = behavioural.lock_time(leaky, tmp_path / "lock", stop_s=10e-6)
    print(result)
    assert result.static_error_ps > 50
    assert result.trim_code == 70


def standin_with_flag_seen(folder, first_cycle, last_cycle):
    """The stand-in with trim 60 once phase_flag was high on a falling edge from first_cycle to last_cycle."""
    shutil.copytree(STANDIN, folder)
    source = folder / "bearclk_ctrl.sv"
    text = source.read_text().replace("assign trim = 7'd68;", "assign trim = flag_seen ? 7'd60 : 7'd70;")
    text = text.replace("    logic [7:0] cycles;\n", f"""    logic [7:0] cycles;
    logic       flag_seen;

    always_ff @(negedge ref_clk or negedge rst_n) begin
        if (!rst_n)
            flag_seen <= 1'b0;
        else if (phase_flag && cycles >= 8'd{first_cycle} && cycles <= 8'd{last_cycle})
            flag_seen <= 1'b1;
    end
""")
    source.write_text(text)
    return folder


def test_phase_flag_is_low_inside_the_window(fit, tmp_path, monkeypatch):
    monkeypatch.setenv("BEARCLK_RTL", str(standin_with_flag_seen(tmp_path / "rtl", 150, 255)))

    # 100 nA of leakage leaves fb about 120 ps late
    leaky = dataclasses.replace(fit, leak_a=100e-9)
    result = behavioural.lock_time(leaky, tmp_path / "lock", stop_s=10e-6)
    print(result)
    assert 100 < result.static_error_ps < 200
    assert result.trim_code == 70


@pytest.mark.parametrize("leak_a", [210e-9, -210e-9])
def test_phase_flag_is_high_past_the_window(fit, tmp_path, monkeypatch, leak_a):
    monkeypatch.setenv("BEARCLK_RTL", str(standin_with_flag_seen(tmp_path / "rtl", 150, 255)))

    # 210 nA of leakage either way leaves fb about 280 ps from ref at code 70
    print(f"leakage {leak_a * 1e9:+.0f} nA")
    leaky = dataclasses.replace(fit, leak_a=leak_a)
    result = behavioural.lock_time(leaky, tmp_path / "lock", stop_s=10e-6)
    print(result)
    assert abs(result.static_error_ps) > 200
    assert result.trim_code == 60


def test_phase_flag_is_low_while_the_pfd_is_off(fit, tmp_path, monkeypatch):
    print("divider held in reset for the first 20 cycles, far from ref")
    monkeypatch.setenv("BEARCLK_RTL", str(standin_with_flag_seen(tmp_path / "rtl", 2, 19)))
    result = behavioural.lock_time(fit, tmp_path / "lock", stop_s=10e-6)
    print(result)
    assert result.trim_code == 70


def standin_with_modulus_register(folder):
    shutil.copytree(STANDIN, folder)
    source = folder / "bearclk_ctrl.sv"
    text = source.read_text().replace("    assign p = 5'd20;\n", "    assign p = modulus;\n")
    text = text.replace("    logic [7:0] cycles;\n", """    logic [7:0] cycles;
    logic [4:0] modulus;

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n)
            modulus <= 5'd20;
        else if (reg_write && reg_addr == 5'h01)
            modulus <= reg_wdata[4:0];
    end
""")
    source.write_text(text)
    return folder


def test_lock_run_writes_the_modulus(fit, tmp_path, monkeypatch):
    monkeypatch.setenv("BEARCLK_RTL", str(standin_with_modulus_register(tmp_path / "rtl")))
    result = behavioural.lock_time(fit, tmp_path / "lock", n=15, stop_s=10e-6)
    print(result)
    assert result.modulus == 15
    assert result.lock_time_us == pytest.approx(1.99, abs=0.03)


def test_lock_run_fails_when_the_logic_keeps_n_20(fit, tmp_path, monkeypatch):
    monkeypatch.setenv("BEARCLK_RTL", str(STANDIN))
    with pytest.raises(behavioural.SimulationError, match="p = 20"):
        behavioural.lock_time(fit, tmp_path / "lock", n=15, stop_s=10e-6)


def test_lock_run_needs_a_lock_point_for_n(fit, tmp_path, monkeypatch):
    monkeypatch.setenv("BEARCLK_RTL", str(STANDIN))
    with pytest.raises(behavioural.SimulationError, match="N = 21"):
        behavioural.lock_time(fit, tmp_path / "lock", n=21, stop_s=10e-6)


# lock-time table with a stand-in run
def fits_folder(tmp_path, corners=lock_times.CORNERS):
    folder = tmp_path / "fits"
    folder.mkdir()
    for corner in corners:
        shutil.copy(FIRST_CUT, folder / f"{corner}.json")
    return folder


def stand_in_run(times_us, calls=None):
    def run(fit, folder, n):
        key = (Path(folder).name.rsplit("_n", 1)[0], n)
        if calls is not None:
            calls.append(key)
        value = times_us.get(key, 100.0 + n)
        if isinstance(value, Exception):
            raise value
        return behavioural.LockResult(lock_time_us=value, trim_code=64 + n % 3, trial=1, band=n % 16,
                                      pump_codes=(7, 5), static_error_ps=1.5, cpu_s=2.0, modulus=n)
    return run


def test_lock_times_known_values(tmp_path, capsys):
    calls = []
    code = lock_times.main(["--fits", str(fits_folder(tmp_path)), "--folder", str(tmp_path / "runs")],
                           run=stand_in_run({}, calls))
    output = capsys.readouterr().out
    print(output)
    assert code == 0
    assert len(calls) == 12
    assert "| ss_hot | 15 | 115.0 | 15 | 64 | 1 | 1.5 | 2.0 |" in output
    assert "longest: 120.0 us at tt, N = 20" in output
    assert "ngspice CPU: 24 s" in output


def test_lock_times_fail_over_the_limit(tmp_path, capsys):
    run = stand_in_run({("ff_hot", 10): 250.4, ("tt", 20): 250.0})
    code = lock_times.main(["--fits", str(fits_folder(tmp_path)), "--folder", str(tmp_path / "runs")],
                           run=run)
    output = capsys.readouterr().out
    print(output)
    assert code == 1
    assert "FAIL ff_hot, N = 10: 250.4 us is over 250 us" in output
    assert "FAIL tt, N = 20" not in output


def test_lock_times_fail_on_a_non_finite_time(tmp_path):
    run = stand_in_run({("tt", 10): float("nan")})
    code = lock_times.main(["--fits", str(fits_folder(tmp_path)), "--corners", "tt",
                            "--folder", str(tmp_path / "runs")], run=run)
    assert code == 1


def test_lock_times_go_on_after_a_failed_run(tmp_path, capsys):
    calls = []
    run = stand_in_run({("ss_hot", 10): behavioural.SimulationError("LOCK never rose within 300 us")}, calls)
    code = lock_times.main(["--fits", str(fits_folder(tmp_path)), "--folder", str(tmp_path / "runs")],
                           run=run)
    output = capsys.readouterr().out
    print(output)
    assert code == 1
    assert len(calls) == 12
    assert "FAIL ss_hot, N = 10: LOCK never rose within 300 us" in output


def test_lock_times_fail_on_a_missing_fit(tmp_path, capsys):
    calls = []
    folder = fits_folder(tmp_path)
    (folder / "ff_cold.json").unlink()
    code = lock_times.main(["--fits", str(folder), "--folder", str(tmp_path / "runs")],
                           run=stand_in_run({}, calls))
    output = capsys.readouterr().out
    print(output)
    assert code == 1
    assert len(calls) == 9
    assert "FAIL ff_cold, N = 15: no fit (FileNotFoundError)" in output


def test_lock_times_fail_on_a_garbled_fit(tmp_path, capsys):
    folder = fits_folder(tmp_path)
    text = (folder / "tt.json").read_text()
    (folder / "tt.json").write_text(text[: len(text) // 2])
    code = lock_times.main(["--fits", str(folder), "--folder", str(tmp_path / "runs")], run=stand_in_run({}))
    output = capsys.readouterr().out
    print(output)
    assert code == 1
    assert "FAIL tt, N = 10: no fit (JSONDecodeError)" in output


@pytest.mark.parametrize("first, second", [(180.0, 95.0), (95.0, 180.0)])
def test_lock_times_name_the_longest_in_either_order(first, second):
    def row(corner, value):
        result = behavioural.LockResult(lock_time_us=value, trim_code=64, trial=0, band=2, pump_codes=(7, 5),
                                        static_error_ps=0.0, cpu_s=1.0, modulus=20)
        return lock_times.Row(corner, 20, result=result)

    rows = [row("tt", first), row("ff_hot", second), lock_times.Row("ss_hot", 20, error="no fit")]
    longest = lock_times.worst(rows)
    assert longest.result.lock_time_us == 180.0
    assert longest.corner == ("tt" if first > second else "ff_hot")

# Static error and spur measurements

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402
import pump_deck  # noqa: E402
import pump_measure  # noqa: E402
import trim_sar  # noqa: E402

PERIOD = 20e-9
VDD = 1.8


def clock(time, rises, width=PERIOD / 2, edge=100e-12):
    """A clock rising through half the supply at each given time, with linear edges."""
    wave = np.zeros_like(time)
    for rise in rises:
        up = np.clip((time - rise) / edge + 0.5, 0, 1)
        down = np.clip((time - rise - width) / edge + 0.5, 0, 1)
        wave = np.maximum(wave, VDD * (up - down))
    return wave


def edge_table(path, offset):
    time = np.arange(0, 10 * PERIOD, 5e-12)
    rises = 5e-9 + PERIOD * np.arange(9)
    columns = [time, clock(time, rises), clock(time, rises + offset)]
    lines = ["time v(ref_clk) v(fb)"] + [" ".join(f"{value:.12e}" for value in row) for row in zip(*columns)]
    path.write_text("\n".join(lines) + "\n")


# static error

def test_known_offset_read_from_a_file(tmp_path):
    print("fb 23 ps after REF_CLK in a written table")
    edge_table(tmp_path / "edges.txt", 23e-12)
    wave = measure.read_table(tmp_path / "edges.txt")
    pairs = pump_measure.pfd_errors(wave["time"], wave["v(ref_clk)"], wave["v(fb)"], VDD / 2, 0, PERIOD)
    error, drift = pump_measure.settled_error(pairs[:, 1], 6, 0.1e-12)
    assert len(pairs) == 9
    assert error == pytest.approx(23e-12, abs=0.05e-12)
    assert abs(drift) < 0.01e-12


def test_swapped_edges_give_the_opposite_sign(tmp_path):
    print("fb 23 ps before REF_CLK")
    edge_table(tmp_path / "edges.txt", -23e-12)
    wave = measure.read_table(tmp_path / "edges.txt")
    pairs = pump_measure.pfd_errors(wave["time"], wave["v(ref_clk)"], wave["v(fb)"], VDD / 2, 0, PERIOD)
    error, _ = pump_measure.settled_error(pairs[:, 1], 6, 0.1e-12)
    assert error == pytest.approx(-23e-12, abs=0.05e-12)


def test_moving_error_is_not_settled():
    print("an error that still moves 1 ps a cycle")
    with pytest.raises(measure.MeasurementError):
        pump_measure.settled_error(10e-12 + 1e-12 * np.arange(10), 6, 0.2e-12)


def test_too_few_cycles_fail():
    with pytest.raises(measure.MeasurementError):
        pump_measure.settled_error([1e-12, 2e-12], 6, 1e-12)


def test_missing_file_fails(tmp_path):
    print("no waveform file")
    with pytest.raises(measure.MeasurementError):
        measure.read_table(tmp_path / "absent.txt")


def test_garbled_file_fails(tmp_path):
    print("a waveform file with a broken row")
    edge_table(tmp_path / "edges.txt", 10e-12)
    lines = (tmp_path / "edges.txt").read_text().splitlines()
    lines[40] = lines[40][:25] + " nan?"
    (tmp_path / "edges.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(measure.MeasurementError):
        measure.read_table(tmp_path / "edges.txt")


def test_no_fb_edges_fail():
    time = np.arange(0, 5 * PERIOD, 10e-12)
    with pytest.raises(measure.MeasurementError):
        pump_measure.pfd_errors(time, clock(time, [5e-9, 25e-9]), np.zeros_like(time), VDD / 2, 0, PERIOD)


def test_cycle_charge_of_a_known_pulse():
    print("a 6 uA pulse of 2 ns and 1 nA of leakage in each cycle")
    time = np.arange(0, 4 * PERIOD, 2e-12)
    current = 1e-9 + 6e-6 * ((time % PERIOD) < 2e-9)
    charges = pump_measure.cycle_integrals(time, current, [PERIOD, 2 * PERIOD], PERIOD)
    assert charges == pytest.approx([12e-15 + 20e-18] * 2, rel=2e-3)


def test_balance_error_known_answer():
    print("-0.2 fC at zero skew and 5 nA of static current leave -0.1 fC, which 6 uA returns in 16.7 ps")
    slope, offset, static = 6e-6, -0.2e-15, 5e-9
    skews = [-30e-12, 30e-12]
    charges = [offset + slope * skew for skew in skews]
    error, found_offset, found_slope = pump_measure.balance_error(skews, charges, static, PERIOD)
    expected = -(offset + static * PERIOD) / slope
    assert error == pytest.approx(expected, rel=1e-9)
    assert error == pytest.approx(0.1e-15 / 6e-6, rel=1e-9)
    assert found_slope == pytest.approx(slope)
    assert found_offset == pytest.approx(offset)


def test_balance_error_sign_follows_static_current():
    print("current into vi must give fb earlier, so a negative error")
    error, _, _ = pump_measure.balance_error([-30e-12, 30e-12], [-0.18e-15, 0.18e-15], 10e-9, PERIOD)
    assert error == pytest.approx(-10e-9 * PERIOD / 6e-6, rel=1e-9)
    error, _, _ = pump_measure.balance_error([-30e-12, 30e-12], [-0.18e-15, 0.18e-15], -10e-9, PERIOD)
    assert error == pytest.approx(10e-9 * PERIOD / 6e-6, rel=1e-9)


def test_balance_with_a_reversed_pump_fails():
    with pytest.raises(measure.MeasurementError):
        pump_measure.balance_error([-30e-12, 30e-12], [0.18e-15, -0.18e-15], 0, PERIOD)


# sampler agreement

def sampler_waves(errors, decisions=None, width=0.88e-9):
    """REF_CLK, an fb pulse at each error, and q settling 1 ns after the later edge of each cycle."""
    time = np.arange(0, (len(errors) + 1) * PERIOD, 5e-12)
    rises = 5e-9 + PERIOD * np.arange(len(errors))
    errors = np.asarray(errors)
    decisions = errors < 0 if decisions is None else np.asarray(decisions)
    sample = np.zeros_like(time)
    for rise, error, decision in zip(rises, errors, decisions):
        settled = time > rise + max(error, 0) + 1e-9
        sample[settled] = VDD * decision
    return time, clock(time, rises), clock(time, rises + errors, width=width), sample


def test_sampler_agreement_of_a_known_signal():
    print("five cycles beyond 5 ps on both sides of zero, one inside, every decision right")
    time, ref, fb, sample = sampler_waves([20e-12, -20e-12, 3e-12, 200e-12, -8e-12, 6e-12])
    tally = pump_measure.sampler_decisions(time, ref, fb, sample, VDD / 2, 0, PERIOD, 5e-12)
    assert tally == (5, 5)
    share, counted = pump_measure.sampler_agreement([tally], 3)
    assert share == pytest.approx(100.0)
    assert counted == 5


def test_swapped_sampler_gives_no_agreement():
    print("q and qb swapped, so every decision beyond the resolution is wrong")
    errors = [20e-12, -20e-12, 3e-12, 200e-12, -8e-12, 6e-12]
    time, ref, fb, sample = sampler_waves(errors)
    tally = pump_measure.sampler_decisions(time, ref, fb, VDD - sample, VDD / 2, 0, PERIOD, 5e-12)
    assert tally == (0, 5)
    assert pump_measure.sampler_agreement([tally], 3) == (0.0, 5)


def test_one_wrong_decision_in_either_order():
    print("one wrong decision of four, first on a late fb and then on an early one")
    errors = [20e-12, -20e-12, 30e-12, -30e-12]
    late_wrong = [True, True, False, True]
    early_wrong = [False, False, False, True]
    for decisions in (late_wrong, early_wrong):
        time, ref, fb, sample = sampler_waves(errors, decisions)
        tally = pump_measure.sampler_decisions(time, ref, fb, sample, VDD / 2, 0, PERIOD, 5e-12)
        assert tally == (3, 4)
        assert pump_measure.sampler_agreement([tally], 3)[0] == pytest.approx(75.0)


def test_decision_read_at_the_falling_reference_edge():
    print("q right only until 8 ns after the edge, then wrong when the logic samples it at 10 ns")
    errors = [20e-12, -20e-12, 20e-12, -20e-12]
    time, ref, fb, sample = sampler_waves(errors)
    rises = 5e-9 + PERIOD * np.arange(len(errors))
    for rise, error in zip(rises, errors):
        sample[(time > rise + 8e-9) & (time < rise + 12e-9)] = VDD * (error > 0)
    tally = pump_measure.sampler_decisions(time, ref, fb, sample, VDD / 2, 0, PERIOD, 5e-12)
    assert tally == (0, 4)


def test_resolution_bounds_the_cycles_counted():
    print("errors of 4, 6 and -6 ps against resolutions of 5 and 7 ps")
    time, ref, fb, sample = sampler_waves([4e-12, 6e-12, -6e-12], [True, False, True])
    assert pump_measure.sampler_decisions(time, ref, fb, sample, VDD / 2, 0, PERIOD, 5e-12) == (2, 2)
    assert pump_measure.sampler_decisions(time, ref, fb, sample, VDD / 2, 0, PERIOD, 7e-12) == (0, 0)


def test_undecided_q_is_a_wrong_decision():
    print("q at half the supply when the logic samples it")
    time, ref, fb, sample = sampler_waves([20e-12, -20e-12, 20e-12])
    sample[time > 25e-9] = VDD / 2
    tally = pump_measure.sampler_decisions(time, ref, fb, sample, VDD / 2, 0, PERIOD, 5e-12)
    assert tally == (1, 3)


def test_tallies_add_up_across_runs():
    share, counted = pump_measure.sampler_agreement([(3, 3), (2, 3), (0, 0)], 3)
    assert counted == 6
    assert share == pytest.approx(500 / 6)


def test_too_few_decisions_fail():
    print("two cycles beyond the resolution where three are needed, and none at all")
    with pytest.raises(measure.MeasurementError):
        pump_measure.sampler_agreement([(2, 2)], 3)
    with pytest.raises(measure.MeasurementError):
        pump_measure.sampler_agreement([(0, 0), (0, 0)], 3)
    time, ref, fb, sample = sampler_waves([1e-12, -2e-12, 3e-12])
    tally = pump_measure.sampler_decisions(time, ref, fb, sample, VDD / 2, 0, PERIOD, 5e-12)
    with pytest.raises(measure.MeasurementError):
        pump_measure.sampler_agreement([tally], 3)


def test_missing_q_fails():
    print("no q written, and no fb edge near REF_CLK")
    time, ref, fb, sample = sampler_waves([20e-12, -20e-12, 20e-12])
    with pytest.raises(measure.MeasurementError):
        pump_measure.sampler_decisions(time, ref, fb, sample[:10], VDD / 2, 0, PERIOD, 5e-12)
    with pytest.raises(measure.MeasurementError):
        pump_measure.sampler_decisions(time, ref, np.zeros_like(time), sample, VDD / 2, 0, PERIOD, 5e-12)


def test_garbled_sampler_waves_fail(tmp_path):
    print("q beyond the supply, a q that is not a number, and a table with a broken row")
    time, ref, fb, sample = sampler_waves([20e-12, -20e-12, 20e-12])
    with pytest.raises(measure.MeasurementError):
        pump_measure.sampler_decisions(time, ref, fb, sample * 3, VDD / 2, 0, PERIOD, 5e-12)
    broken = sample.copy()
    broken[500] = np.nan
    with pytest.raises(measure.MeasurementError):
        pump_measure.sampler_decisions(time, ref, fb, broken, VDD / 2, 0, PERIOD, 5e-12)
    lines = ["time v(ref_clk) v(fb) v(sample)"] + [f"{t:.12e} {r:.6e} {f:.6e} {q:.6e}"
                                                   for t, r, f, q in zip(time, ref, fb, sample)]
    lines[300] = lines[300].rsplit(" ", 1)[0]
    (tmp_path / "open_0.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(measure.MeasurementError):
        measure.read_table(tmp_path / "open_0.txt")


def test_reference_that_stops_falling_fails():
    print("REF_CLK stuck high after its second edge while the run goes on")
    time, ref, fb, sample = sampler_waves([20e-12, -20e-12, 20e-12, -20e-12])
    ref[time > 25e-9] = VDD
    with pytest.raises(measure.MeasurementError):
        pump_measure.sampler_decisions(time, ref, fb, sample, VDD / 2, 0, PERIOD, 5e-12)


# spur

def modulated(kp_volts, ki_volts, cycles=4, phase=0.3):
    time = np.sort(np.concatenate([np.linspace(0, cycles * PERIOD, 3001), np.random.default_rng(1).uniform(0, cycles * PERIOD, 500)]))
    angle = 2 * math.pi * time / PERIOD + phase
    vp = 1.0 + kp_volts * np.cos(angle) + 0.2e-3 * np.cos(3 * angle)
    vi = 0.97 + 1e-4 * time / (cycles * PERIOD) + ki_volts * np.cos(angle)
    return time, vp, vi


def test_spur_of_a_known_tone():
    print("1 mV on vp at 0.6 GHz/V and 0.1 mV on vi at 1.1 GHz/V, in phase")
    kp, ki = 0.6e9, 1.1e9
    time, vp, vi = modulated(1e-3, 0.1e-3)
    dbc, deviation = pump_measure.spur_dbc(time, vp, vi, kp, ki, 0, PERIOD, 4)
    expected_deviation = kp * 1e-3 + ki * 0.1e-3
    assert deviation == pytest.approx(expected_deviation, rel=2e-3)
    assert dbc == pytest.approx(20 * math.log10(expected_deviation * PERIOD / 2), abs=0.02)


def test_spur_sign_of_the_integral_path():
    print("vi in antiphase with vp lowers the deviation")
    kp, ki = 0.6e9, 1.1e9
    time, vp, vi = modulated(1e-3, -0.1e-3)
    dbc, deviation = pump_measure.spur_dbc(time, vp, vi, kp, ki, 0, PERIOD, 4)
    assert deviation == pytest.approx(kp * 1e-3 - ki * 0.1e-3, rel=2e-3)
    assert dbc < 20 * math.log10((kp * 1e-3 + ki * 0.1e-3) * PERIOD / 2) - 1.5


def test_spur_factor_of_two():
    time, vp, vi = modulated(2e-3, 0.0)
    twice, _ = pump_measure.spur_dbc(time, vp, vi, 0.6e9, 1.1e9, 0, PERIOD, 4)
    time, vp, vi = modulated(1e-3, 0.0)
    once, _ = pump_measure.spur_dbc(time, vp, vi, 0.6e9, 1.1e9, 0, PERIOD, 4)
    assert twice - once == pytest.approx(20 * math.log10(2), abs=0.02)


def test_spur_window_outside_the_waveform_fails():
    time, vp, vi = modulated(1e-3, 0.0)
    with pytest.raises(measure.MeasurementError):
        pump_measure.spur_dbc(time, vp, vi, 0.6e9, 1.1e9, PERIOD, PERIOD, 4)


def test_spur_without_ripple_fails():
    time = np.linspace(0, 2 * PERIOD, 1001)
    flat = np.ones_like(time)
    with pytest.raises(measure.MeasurementError):
        pump_measure.spur_dbc(time, flat, flat, 0.6e9, 1.1e9, 0, PERIOD, 2)


def test_spur_table_garbled_fails(tmp_path):
    print("a vp and vi table cut off in the middle of a row")
    time, vp, vi = modulated(1e-3, 0.1e-3)
    lines = ["time v(vp) v(vi)"] + [f"{t:.12e} {p:.9e} {i:.9e}" for t, p, i in zip(time, vp, vi)]
    lines[200] = lines[200].split()[0] + " " + lines[200].split()[1]
    (tmp_path / "locked_0.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(measure.MeasurementError):
        measure.read_table(tmp_path / "locked_0.txt")


# whole SAR log

STOPS = ("23: condition met: stop  when v(ctl_lock) > 0.9\n"
         "doAnalyses: Too many iterations without convergence\n\n"
         "tran simulation interrupted\n"
         "24: condition met: stop  when time > 2.36462e-05\n"
         "doAnalyses: pause requested\n\n"
         "simulation interrupted\n"
         "lock_at = 2.24462E-05\n")


def test_both_stops_of_the_whole_sar_run_pass():
    print("the LOCK stop and the time stop, each with its interrupted run")
    assert len(trim_sar.STOPPED.findall(STOPS)) == 2
    assert pump_deck.failure_in(trim_sar.STOPPED.sub("", STOPS)) is None


def test_interruption_without_a_stop_fails():
    print("an interrupted run with no stop met, and a time step failure beside the stops")
    lone = "doAnalyses: Too many iterations without convergence\n\ntran simulation interrupted\n"
    assert "interrupted" in pump_deck.failure_in(trim_sar.STOPPED.sub("", lone)).group(0)
    late = STOPS + "doAnalyses: TRAN:  Timestep too small; time = 2.3e-05\n"
    assert "Timestep too small" in pump_deck.failure_in(trim_sar.STOPPED.sub("", late)).group(0)

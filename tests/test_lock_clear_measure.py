# Phase check measurements

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import lock_clear_measure  # noqa: E402
import measure  # noqa: E402

PERIOD = 20e-9
VDD = 1.8
HALF = VDD / 2
EDGE = 100e-12
FIRST = 25e-9
CYCLES = 12


def pulses(time, rises, width):
    """High for width from each rise, with linear edges centred on the times."""
    wave = np.zeros_like(time)
    for rise in rises:
        up = np.clip((time - rise) / EDGE + 0.5, 0, 1)
        down = np.clip((time - rise - width) / EDGE + 0.5, 0, 1)
        wave = np.maximum(wave, VDD * (up - down))
    return wave


def step(time, at, rising=True):
    """A level that changes at a time."""
    edge = np.clip((time - at) / EDGE + 0.5, 0, 1)
    return VDD * (edge if rising else 1 - edge)


def run(skews, lock_fall=None, lock_rise=5e-9, flagged=(), loss_at=None, standing_at=None):
    """A run's vectors with a given fb skew a cycle."""
    time = np.arange(0, FIRST + (CYCLES + 0.5) * PERIOD, 20e-12)
    rises = FIRST + np.arange(CYCLES) * PERIOD
    lock = step(time, lock_rise)
    if lock_fall is not None:
        lock = np.minimum(lock, step(time, lock_fall, rising=False))
    flag_rises = [rises[cycle] + 1e-9 for cycle in flagged]
    return {
        "time": time,
        "v(ref_clk)": pulses(time, rises, PERIOD / 2),
        "v(fb)": pulses(time, rises + np.asarray(skews), 4e-9),
        "v(phase_flag)": pulses(time, flag_rises, PERIOD),
        "v(ctl_lock)": lock,
        "v(ctl_loss)": np.zeros_like(time) if loss_at is None else step(time, loss_at),
        "v(ctl_standing)": np.zeros_like(time) if standing_at is None else step(time, standing_at),
    }


def test_skews_of_a_known_run():
    skews = [0.0] * 4 + [1e-9] * 4 + [-1e-9] * 4
    edges, measured = lock_clear_measure.edge_skews(run(skews), HALF, CYCLES)
    assert np.allclose(edges, FIRST + np.arange(CYCLES) * PERIOD, atol=1e-12)
    assert np.allclose(measured, skews, atol=2e-12)


def test_flags_taken_at_the_falling_edge():
    flagged = lock_clear_measure.flags(run([0.0] * CYCLES, flagged=(3, 7)), HALF, CYCLES)
    assert flagged.tolist() == [0, 0, 0, 1, 0, 0, 0, 1, 0, 0, 0, 0]


def test_clear_cycles_of_a_known_fall():
    error_at = FIRST + 4 * PERIOD
    fall = error_at + 6.5 * PERIOD
    wave = run([0.0] * CYCLES, lock_fall=fall, loss_at=fall - PERIOD / 2, standing_at=fall - PERIOD / 2)
    assert lock_clear_measure.clear_cycles(wave, HALF, error_at, PERIOD) == pytest.approx(6.5, abs=0.01)


def test_lock_that_stays_high_is_not_cleared():
    wave = run([0.0] * CYCLES)
    cycles = lock_clear_measure.clear_cycles(wave, HALF, FIRST + 4 * PERIOD, PERIOD)
    assert cycles == lock_clear_measure.NOT_CLEARED


def test_lock_that_fell_before_the_error_fails():
    error_at = FIRST + 6 * PERIOD
    fall = FIRST + 3.5 * PERIOD
    wave = run([0.0] * CYCLES, lock_fall=fall, loss_at=fall, standing_at=fall)
    with pytest.raises(measure.MeasurementError):
        lock_clear_measure.clear_cycles(wave, HALF, error_at, PERIOD)


def test_lock_rising_after_the_error_fails():
    error_at = FIRST + 4 * PERIOD
    wave = run([0.0] * CYCLES, lock_rise=error_at + 3 * PERIOD, loss_at=5e-9, standing_at=5e-9)
    with pytest.raises(measure.MeasurementError):
        lock_clear_measure.clear_cycles(wave, HALF, error_at, PERIOD)


def test_lock_cleared_by_something_else_fails():
    error_at = FIRST + 4 * PERIOD
    fall = error_at + 3.5 * PERIOD
    wave = run([0.0] * CYCLES, lock_fall=fall, loss_at=fall - PERIOD / 2)
    with pytest.raises(measure.MeasurementError):
        lock_clear_measure.clear_cycles(wave, HALF, error_at, PERIOD)


def test_lock_kept_through_the_run():
    assert lock_clear_measure.kept(run([0.0] * CYCLES), HALF, FIRST + 4 * PERIOD) == 1


def test_lock_that_falls_in_an_inside_case_is_not_kept():
    fall = FIRST + 9.5 * PERIOD
    wave = run([0.0] * CYCLES, lock_fall=fall, loss_at=fall, standing_at=fall)
    assert lock_clear_measure.kept(wave, HALF, FIRST + 4 * PERIOD) == 0


def test_loss_of_lock_set_is_not_kept():
    wave = run([0.0] * CYCLES, loss_at=FIRST + 8 * PERIOD)
    assert lock_clear_measure.kept(wave, HALF, FIRST + 4 * PERIOD) == 0


def test_worst_clear_in_both_orders():
    assert lock_clear_measure.worst_clear(17.5, 33.5) == 33.5
    assert lock_clear_measure.worst_clear(33.5, 17.5) == 33.5
    assert lock_clear_measure.worst_clear(33.5, lock_clear_measure.NOT_CLEARED) == lock_clear_measure.NOT_CLEARED


def test_missing_fb_edge_fails():
    wave = run([0.0] * CYCLES)
    wave["v(fb)"] = np.zeros_like(wave["time"])
    with pytest.raises(measure.MeasurementError):
        lock_clear_measure.edge_skews(wave, HALF, CYCLES)


def write(path, wave):
    names = list(wave)
    rows = np.column_stack([wave[name] for name in names])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.6e}" for value in row) for row in rows))


def test_written_run_reads_back(tmp_path):
    path = tmp_path / "late.txt"
    write(path, run([1e-9] * CYCLES))
    wave = lock_clear_measure.load(path)
    _, measured = lock_clear_measure.edge_skews(wave, HALF, CYCLES)
    assert np.allclose(measured, 1e-9, atol=2e-12)


def test_missing_file(tmp_path):
    with pytest.raises(measure.MeasurementError):
        lock_clear_measure.load(tmp_path / "late.txt")


def test_garbled_file(tmp_path):
    path = tmp_path / "late.txt"
    write(path, run([0.0] * CYCLES))
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    path.write_text("\n".join(lines))
    with pytest.raises(measure.MeasurementError):
        lock_clear_measure.load(path)


def test_missing_vector(tmp_path):
    path = tmp_path / "late.txt"
    wave = run([0.0] * CYCLES)
    del wave["v(ctl_standing)"]
    write(path, wave)
    with pytest.raises(measure.MeasurementError):
        lock_clear_measure.load(path)

# Loop measurement tests

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402


def square(time, period, delay, high=0.5, edge=50e-12, vdd=1.8):
    """Trapezoid clock with finite edges, rising at delay + k x period."""
    phase = np.mod(time - delay, period)
    rise = np.clip(phase / edge, 0, 1)
    fall = np.clip((phase - high * period) / edge, 0, 1)
    return vdd * (rise - fall)


def write_table(path, columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in data]
    path.write_text("\n".join(lines) + "\n")


@pytest.fixture
def clocks():
    time = np.arange(0, 400e-9, 1e-12)
    ref = square(time, 20e-9, 1e-9)
    fb = square(time, 20e-9, 1e-9 + 37e-12, high=0.25)
    return time, ref, fb


def test_known_phase_error(clocks):
    time, ref, fb = clocks
    print("checking a 37 ps lag over 20 reference cycles")
    errors = measure.edge_errors(measure.crossings(time, ref, 0.9), measure.crossings(time, fb, 0.9), 20e-9)
    assert len(errors) == 20
    assert np.allclose(errors[:, 1], 37e-12, atol=0.5e-12)


def test_swapped_edges_flip_sign(clocks):
    time, ref, fb = clocks
    errors = measure.edge_errors(measure.crossings(time, fb, 0.9), measure.crossings(time, ref, 0.9), 20e-9)
    assert np.allclose(errors[:, 1], -37e-12, atol=0.5e-12)


def test_locked_cycles_counts_the_settled_tail():
    errors = np.array([900, 400, 150, 120, 60, 40, 31, 30, 30, 29, 30, 30]) * 1e-12
    print("checking the tail of a settling sequence")
    assert measure.locked_cycles(errors) == 5


def test_locked_cycles_rejects_either_order_of_a_jump():
    calm = [30e-12] * 8
    assert measure.locked_cycles(np.array(calm + [30e-12, 80e-12] + calm)) == 7
    assert measure.locked_cycles(np.array(calm + [80e-12, 30e-12] + calm)) == 8
    assert measure.locked_cycles(np.array(calm + [30e-12, 150e-12])) == 0
    assert measure.locked_cycles(np.array(calm + [-150e-12, 30e-12])) == 0


def test_locked_cycles_window_is_symmetric():
    assert measure.locked_cycles(np.array([-90e-12] * 10)) == 9
    assert measure.locked_cycles(np.array([-110e-12] * 10)) == 0


def test_duty_cycle_and_its_complement(clocks):
    time, _, fb = clocks
    print("checking a 25% clock and its inverse")
    assert measure.duty_cycle(time, fb, 0.9, 0) == pytest.approx(25, abs=0.1)
    assert measure.duty_cycle(time, 1.8 - fb, 0.9, 0) == pytest.approx(75, abs=0.1)


def test_frequency_of_a_known_clock():
    time = np.arange(0, 50e-9, 0.5e-12)
    wave = square(time, 1e-9, 0.3e-9, edge=20e-12)
    assert measure.frequency(time, wave, 0.9, 5e-9) == pytest.approx(1e9, rel=1e-4)


def test_power_of_a_constant_current():
    time = np.linspace(0, 1e-6, 1001)
    current = np.full_like(time, 2e-3)
    current[time < 0.5e-6] = 9e-3
    assert measure.average_power(time, current, 1.8, 0.5e-6, 1e-6) == pytest.approx(3.6e-3, rel=1e-2)


def test_table_round_trip(tmp_path, clocks):
    time, ref, fb = clocks
    path = tmp_path / "wave.txt"
    write_table(path, {"time": time[::50], "v(ref)": ref[::50], "v(fb)": fb[::50]})
    table = measure.read_table(path)
    assert set(table) == {"time", "v(ref)", "v(fb)"}
    assert len(table["time"]) == len(time[::50])


def test_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasurementError):
        measure.read_table(tmp_path / "absent.txt")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("time v(ref)\n0 0\n1e-12 0.1\n2e-12 nan-ish\n")
    with pytest.raises(measure.MeasurementError):
        measure.read_table(path)


def test_short_row_fails(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("time v(ref) v(fb)\n0 0 0\n1e-12 0.1\n2e-12 0.2 0.3\n")
    with pytest.raises(measure.MeasurementError):
        measure.read_table(path)


def test_time_going_back_fails(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("time v(ref)\n0 0\n2e-12 0.1\n1e-12 0.2\n")
    with pytest.raises(measure.MeasurementError):
        measure.read_table(path)


def test_no_edges_fail():
    with pytest.raises(measure.MeasurementError):
        measure.edge_errors(np.array([]), np.array([1e-9]), 20e-9)


def test_cycle_with_a_lost_edge_fails(clocks):
    time, ref, _ = clocks
    broken = ref.copy()
    broken[(time > 41e-9) & (time < 75e-9)] = 1.8
    with pytest.raises(measure.MeasurementError):
        measure.duty_cycle(time, broken, 0.9, 0)

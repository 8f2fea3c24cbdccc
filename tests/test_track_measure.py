# Trim tracking move measurement

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402
import track_measure  # noqa: E402

PERIOD = 20e-9
VDD = 1.8
EDGE = 100e-12
STEP = 20e-12
CYCLES = 30
WINDOW = 4
SETTLE = 2


def clock(time, rises):
    """A clock rising through half the supply at each given time, with linear edges."""
    wave = np.zeros_like(time)
    for rise in rises:
        up = np.clip((time - rise) / EDGE + 0.5, 0, 1)
        down = np.clip((time - rise - PERIOD / 2) / EDGE + 0.5, 0, 1)
        wave = np.maximum(wave, VDD * (up - down))
    return wave


def write_run(path, errors, settings, change_cycles):
    """A run whose fb edge sits errors[cycle] after REF_CLK, with the trim stepping between cycles."""
    time = np.arange(0, (CYCLES + 1) * PERIOD, STEP)
    rises = 5e-9 + PERIOD * np.arange(CYCLES)
    columns = {"time": time, "v(ref_clk)": clock(time, rises), "v(fb)": clock(time, rises + np.asarray(errors))}
    code = np.full_like(time, settings[0][0])
    trial = np.full_like(time, settings[0][1])
    for cycle, (new_code, new_trial) in zip(change_cycles, settings[1:]):
        # change half way between two reference edges, as the logic does on its outputs
        after = time > rises[cycle] - PERIOD / 2
        code[after] = new_code
        trial[after] = new_trial
    columns["v(ctl_trial)"] = VDD * trial
    for bit in range(7):
        columns[f"v(ctl_trim{bit})"] = VDD * ((code.astype(int) >> bit) & 1)
    names = list(columns)
    lines = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in zip(*columns.values())]
    path.write_text("\n".join(lines) + "\n")


def staircase(levels):
    return np.repeat(levels, CYCLES // len(levels))


def test_settings_round_trip():
    print("code and trial from half steps and back, across the carry at code 64")
    for steps in range(-5, 6):
        code, trial = track_measure.setting_of(steps)
        assert track_measure.half_steps(code, trial) == steps
    assert track_measure.setting_of(-1) == (64, 1)
    assert track_measure.setting_of(-2) == (63, 0)


def test_balance_of_known_currents():
    print("balance of 1 nA static current and 1 fC a cycle with a 4 nA LSB")
    # -1 fC / 20 ns is -50 nA, so the DAC must give 51 nA less, 25.5 half steps down.
    assert track_measure.balance_steps(1e-9, 1e-15, 4e-9, PERIOD) == pytest.approx(-25.5)
    assert track_measure.balance_steps(-1e-9, -1e-15, 4e-9, PERIOD) == pytest.approx(25.5)
    with pytest.raises(measure.MeasurementError):
        track_measure.balance_steps(1e-9, 0, -4e-9, PERIOD)


def test_two_moves_up_with_fb_late(tmp_path):
    print("fb 8 ps late, then 4 ps and 0 ps after two half steps up across the carry")
    path = tmp_path / "run.txt"
    write_run(path, staircase([8e-12, 4e-12, 0.0]), [(63, 1), (63, 0), (64, 1)], [10, 20])
    found, pairs, steps = track_measure.read_run(path, VDD / 2, 0, PERIOD, WINDOW, SETTLE)
    assert len(pairs) == CYCLES
    assert [move["cycle"] for move in found] == [10, 20]
    assert [move["from"] for move in found] == [(63, 1), (63, 0)]
    assert [move["to"] for move in found] == [(63, 0), (64, 1)]
    assert [move["step"] for move in found] == [1, 1]
    assert found[0]["before"] == pytest.approx(8e-12, abs=0.05e-12)
    assert found[0]["after"] == pytest.approx(4e-12, abs=0.05e-12)
    assert found[1]["before"] == pytest.approx(4e-12, abs=0.05e-12)
    assert found[1]["after"] == pytest.approx(0.0, abs=0.05e-12)
    assert all(move["right_way"] for move in found)


def test_moves_up_with_fb_early_go_the_wrong_way(tmp_path):
    print("the same moves with fb early")
    path = tmp_path / "run.txt"
    write_run(path, staircase([-8e-12, -4e-12, 0.0]), [(63, 1), (63, 0), (64, 1)], [10, 20])
    found, _, _ = track_measure.read_run(path, VDD / 2, 0, PERIOD, WINDOW, SETTLE)
    assert found[0]["before"] == pytest.approx(-8e-12, abs=0.05e-12)
    assert not any(move["right_way"] for move in found)


def test_moves_down_with_fb_early(tmp_path):
    print("fb 6 ps early, then two half steps down")
    path = tmp_path / "run.txt"
    write_run(path, staircase([-6e-12, -3e-12, 0.0]), [(65, 1), (64, 0), (64, 1)], [10, 20])
    found, _, _ = track_measure.read_run(path, VDD / 2, 0, PERIOD, WINDOW, SETTLE)
    assert [move["step"] for move in found] == [-1, -1]
    assert all(move["right_way"] for move in found)


def test_a_whole_step_is_not_a_tracking_move(tmp_path):
    print("one move of a whole LSB")
    path = tmp_path / "run.txt"
    write_run(path, staircase([8e-12, 0.0]), [(63, 1), (64, 1)], [15])
    found, _, _ = track_measure.read_run(path, VDD / 2, 0, PERIOD, WINDOW, SETTLE)
    assert [move["step"] for move in found] == [2]
    assert not found[0]["right_way"]


def test_a_move_near_the_end_has_no_error_after(tmp_path):
    print("a move three cycles before the end")
    path = tmp_path / "run.txt"
    write_run(path, np.full(CYCLES, 5e-12), [(70, 0), (70, 1)], [CYCLES - 3])
    found, _, _ = track_measure.read_run(path, VDD / 2, 0, PERIOD, WINDOW, SETTLE)
    assert len(found) == 1
    assert np.isnan(found[0]["after"])


def test_kick_after_a_move(tmp_path):
    print("fb 8 ps late, a move up, then 40 ps for two cycles before it settles at 4 ps")
    path = tmp_path / "run.txt"
    errors = np.concatenate([np.full(15, 8e-12), [40e-12, 30e-12], np.full(13, 4e-12)])
    write_run(path, errors, [(63, 0), (64, 1)], [15])
    found, _, _ = track_measure.read_run(path, VDD / 2, 0, PERIOD, WINDOW, SETTLE)
    assert found[0]["after"] == pytest.approx(4e-12, abs=0.05e-12)
    assert found[0]["excursion"] == pytest.approx(36e-12, abs=0.05e-12)


def test_kick_down_keeps_its_sign(tmp_path):
    print("the same move with fb pulled 30 ps early")
    path = tmp_path / "run.txt"
    errors = np.concatenate([np.full(15, 8e-12), [-30e-12, -10e-12], np.full(13, 4e-12)])
    write_run(path, errors, [(63, 0), (64, 1)], [15])
    found, _, _ = track_measure.read_run(path, VDD / 2, 0, PERIOD, WINDOW, SETTLE)
    assert found[0]["excursion"] == pytest.approx(-34e-12, abs=0.05e-12)


def test_excursion_stops_at_the_next_move(tmp_path):
    print("a kick after a second move inside the first move's window counts for the second only")
    path = tmp_path / "run.txt"
    errors = np.concatenate([np.full(10, 8e-12), np.full(4, 4e-12), [50e-12], np.full(15, 4e-12)])
    write_run(path, errors, [(63, 0), (64, 1), (64, 0)], [10, 14])
    found, _, _ = track_measure.read_run(path, VDD / 2, 0, PERIOD, WINDOW, SETTLE)
    # The first move's error after is the mean of 4, 4, 50 and 4 ps.
    assert found[0]["excursion"] == pytest.approx(-11.5e-12, abs=0.05e-12)
    assert found[1]["excursion"] == pytest.approx(46e-12, abs=0.05e-12)


@pytest.mark.parametrize("first, second", [(20e-12, -35e-12), (-35e-12, 20e-12)])
def test_largest_excursion_in_either_order(tmp_path, first, second):
    print(f"two moves with excursions {first * 1e12:+.0f} and {second * 1e12:+.0f} ps")
    path = tmp_path / "run.txt"
    errors = np.concatenate([np.zeros(8), [first], np.zeros(11), [second], np.zeros(9)])
    write_run(path, errors, [(63, 0), (64, 1), (63, 0)], [8, 20])
    found, _, _ = track_measure.read_run(path, VDD / 2, 0, PERIOD, WINDOW, SETTLE)
    assert track_measure.largest_excursion(found)["excursion"] == pytest.approx(-35e-12, abs=0.05e-12)


def test_no_settled_move_has_no_largest_excursion(tmp_path):
    print("only a move three cycles before the end")
    path = tmp_path / "run.txt"
    write_run(path, np.full(CYCLES, 5e-12), [(70, 0), (70, 1)], [CYCLES - 3])
    found, _, _ = track_measure.read_run(path, VDD / 2, 0, PERIOD, WINDOW, SETTLE)
    with pytest.raises(measure.MeasurementError):
        track_measure.largest_excursion(found)


def test_missing_file(tmp_path):
    print("no waveform file")
    with pytest.raises(measure.MeasurementError):
        track_measure.read_run(tmp_path / "none.txt", VDD / 2, 0, PERIOD, WINDOW, SETTLE)


def test_garbled_file(tmp_path):
    print("a waveform file cut in the middle of a line")
    path = tmp_path / "run.txt"
    write_run(path, np.full(CYCLES, 5e-12), [(70, 0)], [])
    text = path.read_text()
    path.write_text(text[:len(text) // 2])
    with pytest.raises(measure.MeasurementError):
        track_measure.read_run(path, VDD / 2, 0, PERIOD, WINDOW, SETTLE)


def test_missing_trim_vector(tmp_path):
    print("a waveform file without the trial unit")
    path = tmp_path / "run.txt"
    write_run(path, np.full(CYCLES, 5e-12), [(70, 0)], [])
    lines = path.read_text().splitlines()
    kept = [" ".join(field for column, field in enumerate(line.split()) if column != 3) for line in lines]
    path.write_text("\n".join(kept) + "\n")
    with pytest.raises(measure.MeasurementError):
        track_measure.read_run(path, VDD / 2, 0, PERIOD, WINDOW, SETTLE)

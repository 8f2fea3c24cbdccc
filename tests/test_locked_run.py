# Longer hold of a still-settling locked run

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import pump_deck  # noqa: E402

SETTINGS = [(64, 0, 50e-12), (72, 1, -5e-12)]


def fake_hold(drifts):
    """A hold that returns the drift of each setting for each length of hold, and records its calls."""
    calls = []

    def hold(environment, fitted, folder, vdd, ii_code, figures, settings, cycles, name, indices, log=print):
        calls.append((name, cycles, list(indices)))
        return [(-10e-12, drifts[cycles][index]) for index in indices]

    return hold, calls


def run(monkeypatch, drifts, strict, limit=pump_deck.DRIFT_LIMIT):
    hold, calls = fake_hold(drifts)
    monkeypatch.setattr(pump_deck, "hold", hold)
    results = pump_deck.locked_run({}, None, "folder", 1.8, 5, {}, SETTINGS, log=print, strict=strict,
                                   drift_limit=limit)
    return results, calls


def test_settled_strict_setting_is_held_once(monkeypatch):
    print("both settings settle within the first hold")
    results, calls = run(monkeypatch, {8: [0.1e-12, -0.2e-12]}, strict=[1])
    assert calls == [("run_b", 8, [0, 1])]
    assert results[1][1] == pytest.approx(-0.2e-12)


def test_drifting_strict_setting_is_held_three_times_as_long(monkeypatch):
    print("the setting after trim still moves by 0.52 ps a cycle after 8 cycles")
    results, calls = run(monkeypatch, {8: [2.61e-12, -0.52e-12], 24: [None, -0.02e-12]}, strict=[1])
    assert calls == [("run_b", 8, [0, 1]), ("run_b_long", 24, [1])]
    assert results[0][1] == pytest.approx(2.61e-12)
    assert results[1][1] == pytest.approx(-0.02e-12)


def test_drifting_setting_that_is_not_strict_is_not_held_again(monkeypatch):
    print("the setting before trim moves by 2.61 ps a cycle and is returned as it is")
    results, calls = run(monkeypatch, {8: [2.61e-12, 0.1e-12]}, strict=[1])
    assert len(calls) == 1
    assert results[0][1] == pytest.approx(2.61e-12)


def test_still_drifting_after_the_long_hold_fails(monkeypatch):
    print("the long hold still moves by 0.8 ps a cycle")
    with pytest.raises(pump_deck.BenchError, match="not in steady lock"):
        run(monkeypatch, {8: [0.1e-12, -0.9e-12], 24: [None, -0.8e-12]}, strict=[1])


def test_looser_limit_of_the_spur_bench(monkeypatch):
    print("1.5 ps a cycle passes a 2 ps limit and fails the 0.5 ps one")
    _, calls = run(monkeypatch, {8: [1.5e-12, 0.0]}, strict=[0], limit=2e-12)
    assert len(calls) == 1
    with pytest.raises(pump_deck.BenchError):
        run(monkeypatch, {8: [1.5e-12, 0.0], 24: [1.5e-12, None]}, strict=[0])

# Loop margin from measured figures

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "benches"), str(ROOT / "model")]
import loop_gain  # noqa: E402
import margin  # noqa: E402

FREQUENCY = np.logspace(5, 7, 41)
LOOP = loop_gain.LoopParameters(ip=98e-6, ii=14e-6, r=6.8e3, cr=1.76e-12, cint=8.3e-12, kp_per_hz=0.26, ki_per_hz=0.59,
                                fref=50e6, n=20)


def measured(parameters, sign=1.0):
    s = 2j * math.pi * FREQUENCY
    return {"n": parameters.n, "frequency": FREQUENCY, "kp": parameters.kp, "ki": parameters.ki,
            "gp": parameters.ip, "gi": parameters.ii,
            "zp": sign * parameters.r / (1 + s * parameters.r * parameters.cr), "zi": sign / (s * parameters.cint)}


def test_margin_of_a_known_filter_matches_the_linear_loop():
    crossover, phase = margin.crossover_and_margin(measured(LOOP))
    bandwidth, expected = loop_gain.bandwidth_and_margin(LOOP)
    assert crossover / 1e6 == pytest.approx(bandwidth, rel=2e-3)
    assert phase == pytest.approx(expected, abs=0.05)


def test_margin_follows_the_integral_gain():
    _, phase = margin.crossover_and_margin(measured(LOOP))
    doubled = dict(measured(LOOP), gi=2 * LOOP.ii)
    _, lower = margin.crossover_and_margin(doubled)
    assert lower < phase - 5


def test_reversed_impedances_fail():
    with pytest.raises(margin.BenchError):
        margin.crossover_and_margin(measured(LOOP, sign=-1.0))


def test_no_crossing_in_the_run_fails():
    with pytest.raises(margin.BenchError):
        margin.crossover_and_margin(dict(measured(LOOP), gp=1e-3, gi=1e-3))


def test_step_gains_cancel_a_steady_drift():
    ki, kp, centre = 0.59e9, 0.26e9, 1.0e9
    levels = margin.interleaved(1.0)
    drift = -0.05e6
    frequencies = [centre + ki * (vi - 1.0) + kp * offset + drift * index
                   for index, (vi, offset) in enumerate(levels)]
    measured_ki, measured_kp, measured_centre = margin.step_gains(frequencies)
    assert measured_ki == pytest.approx(ki, rel=1e-9)
    assert measured_kp == pytest.approx(kp, rel=1e-9)
    assert measured_centre == pytest.approx(centre + drift * 5, rel=1e-9)


def test_step_gains_of_swapped_vi_levels_are_negative():
    levels = margin.interleaved(1.0)
    levels[1], levels[3] = levels[3], levels[1]
    frequencies = [1e9 + 0.59e9 * (vi - 1.0) + 0.26e9 * offset for vi, offset in levels]
    ki, _, _ = margin.step_gains(frequencies)
    assert ki < 0


def test_impedance_table_is_read(tmp_path):
    path = tmp_path / "z.txt"
    rows = ["frequency real imag"] + [f"{f:.6e} {1e3:.6e} {-2e3:.6e}" for f in FREQUENCY]
    path.write_text("\n".join(rows) + "\n")
    frequency, impedance = margin.read_impedance(path, len(FREQUENCY))
    assert np.allclose(frequency, FREQUENCY)
    assert np.allclose(impedance, 1e3 - 2e3j)


def test_garbled_impedance_table_fails(tmp_path):
    path = tmp_path / "z.txt"
    rows = ["frequency real imag"] + [f"{f:.6e} nan {-2e3:.6e}" for f in FREQUENCY]
    path.write_text("\n".join(rows) + "\n")
    with pytest.raises(margin.BenchError):
        margin.read_impedance(path, len(FREQUENCY))


def test_short_impedance_table_fails(tmp_path):
    path = tmp_path / "z.txt"
    path.write_text("frequency real imag\n1e5 1e3 -2e3\n")
    with pytest.raises(margin.BenchError):
        margin.read_impedance(path, len(FREQUENCY))

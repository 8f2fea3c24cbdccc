# Jitter arithmetic tests

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import jitter  # noqa: E402
import loop_gain  # noqa: E402

GRID = np.logspace(4, math.log10(3e7), 36)


def test_integral_of_a_twenty_db_slope():
    print("integrating A/f^2 from 10 kHz to 25 MHz")
    level = 1e-2
    expected = level * (1 / 10e3 - 1 / 25e6)
    assert jitter.integrated_power(GRID, level / GRID ** 2) == pytest.approx(expected, rel=1e-9)


def test_integral_of_a_flat_and_a_flicker_spectrum():
    print("integrating a flat and a 1/f spectrum")
    assert jitter.integrated_power(GRID, np.full_like(GRID, 3e-12)) == pytest.approx(3e-12 * (25e6 - 10e3), rel=1e-9)
    assert jitter.integrated_power(GRID, 5e-6 / GRID) == pytest.approx(5e-6 * math.log(2500), rel=1e-9)


def test_jitter_of_a_known_spectrum():
    print("jitter of -100 dBc/Hz flat at 1 GHz")
    phase_psd = np.full_like(GRID, 2 * 10 ** (-100 / 10))
    expected = math.sqrt(2e-10 * (25e6 - 10e3)) / (2 * math.pi * 1e9)
    assert jitter.jitter_seconds(GRID, phase_psd, 1e9) == pytest.approx(expected, rel=1e-9)
    assert jitter.single_sideband_dbc(phase_psd[:1])[0] == pytest.approx(-100, abs=1e-9)


def test_band_edges_are_honoured():
    print("integrating inside a wider grid")
    wide = np.logspace(3, 8, 51)
    expected = 1e-2 * (1 / 10e3 - 1 / 25e6)
    assert jitter.integrated_power(wide, 1e-2 / wide ** 2) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("frequencies, psd", [
    (GRID[5:], 1 / GRID[5:] ** 2),
    (GRID[:-3], 1 / GRID[:-3] ** 2),
    (GRID, np.where(GRID > 1e6, np.nan, 1.0)),
    (GRID, -np.ones_like(GRID)),
    (GRID[::-1], np.ones_like(GRID)),
    (GRID, np.ones(10)),
    ([], []),
    (GRID, ["x"] * len(GRID)),
])
def test_missing_or_garbled_spectrum_fails(frequencies, psd):
    print("rejecting a spectrum that does not cover the band or is garbled")
    with pytest.raises(jitter.JitterError):
        jitter.integrated_power(frequencies, psd)


def test_budget_adds_in_quadrature():
    print("adding two sources")
    flat = np.full_like(GRID, 1e-12)
    total, shares = jitter.budget(GRID, {"a": flat, "b": 3 * flat}, 1e9)
    assert shares["b"] == pytest.approx(math.sqrt(3) * shares["a"], rel=1e-9)
    assert total == pytest.approx(2 * shares["a"], rel=1e-9)
    with pytest.raises(jitter.JitterError):
        jitter.budget(GRID, {}, 1e9)


def test_largest_share_in_both_orders():
    print("picking the largest share")
    assert jitter.largest_share({"vco": 3e-12, "pumps": 1e-12}) == "vco"
    assert jitter.largest_share({"pumps": 1e-12, "vco": 3e-12}) == "vco"
    with pytest.raises(jitter.JitterError):
        jitter.largest_share({})


def test_phase_noise_of_each_input():
    print("free-running phase noise from rate, control voltage and integrating current")
    frequency = np.array([1e6])
    assert jitter.vco_phase_noise(frequency, [1e-16], 1e9)[0] == pytest.approx(1e-16 * 1e6, rel=1e-12)
    assert jitter.control_phase_noise(frequency, [1e-16], 0.5e9)[0] == pytest.approx(1e-16 * 2.5e5, rel=1e-12)
    current = jitter.integrating_phase_noise(frequency, [1e-24], 1e9, 8e-12)[0]
    assert current == pytest.approx(1e-24 / (2 * math.pi * 1e6 * 8e-12) ** 2 * 1e6, rel=1e-12)


def test_loop_suppresses_inside_and_passes_outside():
    print("closed-loop suppression at 10 kHz and 500 MHz")
    loop = loop_gain.LoopParameters(ip=50e-6, ii=5e-6, r=8e3, cr=2e-12, cint=8e-12, kp_per_hz=0.66,
                                    ki_per_hz=1.3, n=20)
    low, high = jitter.suppression(loop, [1e4, 5e8])
    assert low < 1e-4
    assert high == pytest.approx(1, abs=0.05)


def test_switched_noise_weights_white_and_flicker():
    print("duty weighting of a switched pump")
    assert jitter.switched_psd([4.0], [4.0], 0.01)[0] == pytest.approx(0.04 + 0.0004, rel=1e-12)
    for duty in (0, 1.5):
        with pytest.raises(jitter.JitterError):
            jitter.switched_psd([1.0], [1.0], duty)


def test_rate_of_a_device_on_both_nodes():
    print("sign of a device that feeds both nodes of a stage")
    phases = 12
    sensitivity = np.ones(phases)
    power = np.ones((phases, 1))
    zero = np.zeros((phases, 1))
    # Opposite injection into nodes of opposite sensitivity adds, and like injection cancels.
    added = jitter.rate_psd(sensitivity, -sensitivity, power, power, zero, zero, True, stages=1)
    cancelled = jitter.rate_psd(sensitivity, -sensitivity, power, power, zero, zero, False, stages=1)
    assert added[0] == pytest.approx(4.0)
    assert cancelled[0] == pytest.approx(0.0)


def test_white_and_flicker_see_mean_square_and_mean():
    print("white noise sees the mean square of the sensitivity, flicker its mean")
    sensitivity = np.array([1.0, -1.0] * 6)
    power = np.ones((12, 1))
    zero = np.zeros((12, 1))
    white = jitter.rate_psd(sensitivity, np.zeros(12), power, zero, zero, zero, False)
    flicker = jitter.rate_psd(sensitivity, np.zeros(12), zero, zero, power, zero, False)
    assert white[0] == pytest.approx(3.0)
    assert flicker[0] == pytest.approx(0.0)
    biased = jitter.rate_psd(sensitivity + 1, np.zeros(12), zero, zero, power, zero, False)
    assert biased[0] == pytest.approx(3.0)


def test_tail_noise_of_one_stage_and_of_all_stages():
    print("a bias device moves all three tails at once, a tail device one")
    # 4 A^2/Hz split evenly between the nodes is a 2 A/rtHz tail current in every phase.
    power = np.ones((12, 1))
    coherent = jitter.common_mode_psd(0.5, power, power, True)
    single = jitter.common_mode_psd(0.5, power, power, False)
    assert coherent[0] == pytest.approx(9.0)
    assert single[0] == pytest.approx(3.0)
    assert jitter.common_mode_psd(-0.5, power, power, True)[0] == pytest.approx(9.0)
    with pytest.raises(jitter.JitterError):
        jitter.common_mode_psd(float("nan"), power, power, True)


def test_rate_rejects_garbled_contributions():
    print("rejecting garbled contributions")
    with pytest.raises(jitter.JitterError):
        jitter.rate_psd(np.ones(12), np.ones(12), np.full((12, 1), np.nan), np.ones((12, 1)),
                        np.ones((12, 1)), np.ones((12, 1)), False)
    with pytest.raises(jitter.JitterError):
        jitter.rate_psd(np.ones(12), np.ones(12), np.ones((10, 1)), np.ones((10, 1)),
                        np.ones((10, 1)), np.ones((10, 1)), False)
    with pytest.raises(jitter.JitterError):
        jitter.common_mode_psd(1.0, np.ones((12, 1)), np.ones((12, 2)), False)


def synthetic_edges(period, kicks, shifts, count=80):
    """Zero crossings of a ring whose edges move by each shift after each kick."""
    edges, rising = [], []
    for index in range(count):
        moment = 1e-9 + index * period / 2
        moment += sum(shift for kick, shift in zip(kicks, shifts) if kick < moment)
        edges.append(moment)
        rising.append(index % 2 == 0)
    return np.array(edges), np.array(rising)


def test_kick_shifts_and_phases_of_a_known_ring():
    print("recovering known kick shifts, signs and phases")
    period = 1e-9
    kicks = [5.25e-9, 7.5e-9, 9.75e-9, 12.1e-9]
    shifts = [2e-12, -1.5e-12, 0.5e-12, -3e-12]
    edges, rising = synthetic_edges(period, kicks, shifts)
    phases, found, residual = jitter.kick_shifts(edges, rising, kicks, period)
    assert found == pytest.approx(shifts, abs=1e-16)
    assert phases == pytest.approx([0.25, 0.5, 0.75, 0.1], abs=0.01)
    assert residual < 1e-15


def test_kick_phase_follows_the_rising_edge():
    print("swapping rising and falling edges moves the phase by half a period")
    period = 1e-9
    kicks = [5.25e-9, 8.25e-9]
    edges, rising = synthetic_edges(period, kicks, [1e-12, 1e-12])
    phases, _, _ = jitter.kick_shifts(edges, rising, kicks, period)
    swapped, _, _ = jitter.kick_shifts(edges, ~rising, kicks, period)
    assert phases == pytest.approx([0.25, 0.25], abs=0.01)
    assert swapped == pytest.approx([0.75, 0.75], abs=0.01)


def test_kick_shifts_fail_without_settled_edges():
    print("rejecting kicks with no settled edge between them")
    period = 1e-9
    edges, rising = synthetic_edges(period, [5.2e-9], [1e-12])
    with pytest.raises(jitter.JitterError):
        jitter.kick_shifts(edges, rising, [5.2e-9, 5.5e-9], period)
    with pytest.raises(jitter.JitterError):
        jitter.kick_shifts(edges, rising, [1.2e-9], period)
    with pytest.raises(jitter.JitterError):
        jitter.kick_shifts(edges[:-1], rising, [5.2e-9], period)
    garbled = edges.copy()
    garbled[10] = np.nan
    with pytest.raises(jitter.JitterError):
        jitter.kick_shifts(garbled, rising, [5.2e-9], period)


def test_periodic_interpolation_wraps():
    print("interpolating a sensitivity across the period boundary")
    phases = np.array([0.1, 0.35, 0.6, 0.85])
    values = np.array([1.0, 2.0, 3.0, 4.0])
    assert jitter.periodic_interpolation(phases, values, [0.975, 0.35])[0] == pytest.approx(2.5)
    with pytest.raises(jitter.JitterError):
        jitter.periodic_interpolation(phases[:3], values[:3], [0.5])

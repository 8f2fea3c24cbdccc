# Loop gain tests

import dataclasses
import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import loop_gain  # noqa: E402

FIRST_CUT = loop_gain.LoopParameters()


# proportional path alone
# With the integral path off, the crossover solves
# w^2 (1 + (w/wp)^2) = (Ip R Kp / N)^2, and the margin is what the pole and
# the half-period delay leave of 90 degrees.
def closed_form(p):
    wc = p.ip * p.r * p.kp / p.n
    wp = 1 / (p.r * p.cr) if p.cr else math.inf
    w = wc if p.cr == 0 else math.sqrt(wp**2 / 2 * (math.sqrt(1 + 4 * (wc / wp) ** 2) - 1))
    margin = 90 - math.degrees(math.atan(w / wp)) - math.degrees(w * p.tref / 2)
    return w / (2 * math.pi), margin


@pytest.mark.parametrize("cr", [0, 2e-12])
@pytest.mark.parametrize("n", [10, 20])
def test_proportional_path_matches_closed_form(n, cr):
    p = dataclasses.replace(FIRST_CUT, ii=0, cr=cr, n=n)
    fc, margin = closed_form(p)
    print(f"n={n} cr={cr:g}: fc {fc / 1e6:.4f} MHz, margin {margin:.3f} deg")
    assert loop_gain.unity_gain_frequency(p) == pytest.approx(fc, rel=1e-6)
    assert loop_gain.phase_margin(p, fc) == pytest.approx(margin, abs=1e-6)


def test_proportional_crossover_is_ip_r_kp_over_2_pi_n():
    p = dataclasses.replace(FIRST_CUT, ii=0, cr=0)
    expected = p.ip * p.r * p.kp / (2 * math.pi * p.n)
    assert loop_gain.unity_gain_frequency(p) == pytest.approx(expected, rel=1e-6)
    assert expected == pytest.approx(2.037e6, rel=1e-3)


def test_first_cut_figures():
    figures = loop_gain.loop_figures(FIRST_CUT)
    print(figures)
    for n in (10, 20):
        assert figures[f"bw_n{n}_mhz"] == pytest.approx(2.1, abs=0.2)
        assert figures[f"pm_n{n}_deg"] == pytest.approx(60, abs=3)


@pytest.mark.parametrize("name", ["ip", "r", "kp_per_hz"])
def test_doubling_a_gain_term_doubles_proportional_crossover(name):
    p = dataclasses.replace(FIRST_CUT, ii=0, cr=0)
    doubled = dataclasses.replace(p, **{name: 2 * getattr(p, name)})
    ratio = loop_gain.unity_gain_frequency(doubled) / loop_gain.unity_gain_frequency(p)
    assert ratio == pytest.approx(2, rel=1e-6)


@pytest.mark.parametrize("name,factor", [
    ("ip", 2), ("r", 2), ("kp_per_hz", 2), ("ip", 0.5), ("kp_per_hz", 0.5)])
def test_factor_of_two_moves_first_cut_bandwidth(name, factor):
    base, _ = loop_gain.bandwidth_and_margin(FIRST_CUT)
    changed = dataclasses.replace(FIRST_CUT, **{name: factor * getattr(FIRST_CUT, name)})
    moved, _ = loop_gain.bandwidth_and_margin(changed)
    print(f"{name} x{factor}: {base:.3f} -> {moved:.3f} MHz")
    assert abs(math.log(moved / base)) > math.log(1.5)


@pytest.mark.parametrize("name,factor", [("cint", 0.5), ("ii", 2), ("ki_per_hz", 2)])
def test_factor_of_two_in_integral_path_moves_margin(name, factor):
    _, base = loop_gain.bandwidth_and_margin(FIRST_CUT)
    changed = dataclasses.replace(FIRST_CUT, **{name: factor * getattr(FIRST_CUT, name)})
    _, moved = loop_gain.bandwidth_and_margin(changed)
    print(f"{name} x{factor}: {base:.2f} -> {moved:.2f} deg")
    assert base - moved > 5


def test_delay_lowers_margin_by_half_period():
    p = dataclasses.replace(FIRST_CUT, ii=0, cr=0)
    fc = loop_gain.unity_gain_frequency(p)
    slower = dataclasses.replace(p, fref=p.fref / 2, kp_per_hz=2 * p.kp_per_hz)
    assert loop_gain.unity_gain_frequency(slower) == pytest.approx(fc, rel=1e-6)
    lost = loop_gain.phase_margin(p, fc) - loop_gain.phase_margin(slower, fc)
    assert lost == pytest.approx(360 * fc * p.tref / 2, rel=1e-6)

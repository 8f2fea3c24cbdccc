# Loop bench tail bias and tuning

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import loop  # noqa: E402

TAU = 0.69e-6
DIODE = 0.52


def relaxing_tail(kick, tau=TAU, stop=60e-9, step=10e-12):
    time = np.arange(0, stop + step / 2, step)
    return {"time": time, loop.TAIL_NODE: DIODE + kick * np.exp(-time / tau),
            loop.DIODE_NODE: np.full_like(time, DIODE)}


def expected_mean(kick, start, stop, tau=TAU):
    return kick * tau * (np.exp(-start / tau) - np.exp(-stop / tau)) / (stop - start)


@pytest.mark.parametrize("kick", [2.4e-3, -1.1e-3])
def test_tail_offset_of_a_relaxing_kick(kick):
    print(f"tail gates {kick * 1e3:+.1f} mV off their diode, relaxing with 0.69 us")
    value = loop.tail_offset(relaxing_tail(kick), 30e-9, 60e-9)
    print(f"mean over the second half {value * 1e3:+.4f} mV")
    assert value == pytest.approx(expected_mean(kick, 30e-9, 60e-9), rel=1e-4)
    assert np.sign(value) == np.sign(kick)


def test_tail_offset_reads_its_own_window():
    wave = relaxing_tail(5e-3, tau=20e-9)
    early, late = loop.tail_offset(wave, 0, 30e-9), loop.tail_offset(wave, 30e-9, 60e-9)
    print(f"fast relaxation: {early * 1e3:.3f} mV in the first half, {late * 1e3:.3f} mV in the second")
    assert early == pytest.approx(expected_mean(5e-3, 0, 30e-9, 20e-9), rel=1e-3)
    assert late == pytest.approx(expected_mean(5e-3, 30e-9, 60e-9, 20e-9), rel=1e-3)
    assert early > 4 * late


def test_tail_offset_needs_both_nodes():
    wave = relaxing_tail(1e-3)
    del wave[loop.DIODE_NODE]
    with pytest.raises(RuntimeError, match="wrote no"):
        loop.tail_offset(wave, 30e-9, 60e-9)


def test_tail_offset_rejects_a_garbled_wave():
    wave = relaxing_tail(1e-3)
    wave[loop.TAIL_NODE][4000] = np.nan
    with pytest.raises(RuntimeError, match="not finite"):
        loop.tail_offset(wave, 30e-9, 60e-9)


def test_tail_offset_needs_samples_in_its_window():
    with pytest.raises(RuntimeError, match="no samples"):
        loop.tail_offset(relaxing_tail(1e-3), 70e-9, 80e-9)


class FakePreRuns:
    """An oscillator of 1.2 GHz/V whose tail gates take a 3 mV kick at the start, and 8 MHz/mV of tail."""

    def __init__(self, kick=3e-3):
        self.kick = kick
        self.calls = []

    def __call__(self, environment, folder, name, band, vi, trim_code, tail_level=None):
        start = DIODE if tail_level is None else tail_level
        tail = start + self.kick - DIODE
        frequency = 1e9 + 1.2e9 * (vi - 1.0) + 8e9 * tail
        self.calls.append((vi, tail_level))
        print(f"{name}: vi {vi:.5f} V, tail start {start:.5f} V, {frequency / 1e9:.5f} GHz, tail {tail * 1e3:+.3f} mV")
        return np.array([20e-9, 40e-9]), frequency, 0.2e-9, tail, start


def test_tuning_settles_the_tail_and_the_frequency(monkeypatch):
    fake = FakePreRuns()
    monkeypatch.setattr(loop, "pre_run", fake)
    volts, _, _, tried, tail_level = loop.tuned_start({}, None, 3, 1.0, 1.2e9, 64)
    assert fake.calls[0][1] is None
    assert tail_level == pytest.approx(DIODE - 3e-3)
    assert abs(tried[-1][2] - 1e9) <= loop.TUNING_TOLERANCE_HZ
    assert volts == pytest.approx(1.0, abs=1e-3)
    assert len(fake.calls) <= loop.TUNING_TRIES


def test_tuning_fails_when_the_tail_never_settles(monkeypatch):
    fake = FakePreRuns()
    monkeypatch.setattr(loop, "pre_run", lambda *args, **kwargs: (*fake(*args, **kwargs)[:3], 2e-3, DIODE))
    with pytest.raises(RuntimeError, match="tail gates"):
        loop.tuned_start({}, None, 3, 1.0, 1.2e9, 64)

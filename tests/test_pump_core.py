# Pump core wiring

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import pump_deck  # noqa: E402


def test_pump_core_leaves_out_the_detector():
    lines, ports = pump_deck.core_lines()
    names = [line.split()[0].lower() for line in lines[1:-1] if line.split()]
    assert "xlock" not in names
    assert "phase_flag" not in ports
    assert not any("phase_flag" in line for line in lines)


def test_pump_core_keeps_the_sampler_and_pumps():
    lines, ports = pump_deck.core_lines()
    names = [line.split()[0].lower() for line in lines[1:-1] if line.split()]
    assert {"xpfd", "xsaff", "xpp", "xip"} <= set(names)
    assert ports[-2:] == ["sample", "sampleb"]


def test_pump_core_can_keep_the_detector_and_bring_out_v_pref():
    lines, ports = pump_deck.core_lines(detector=True, exposed=("v_pref",))
    names = [line.split()[0].lower() for line in lines[1:-1] if line.split()]
    assert "xlock" in names
    assert "phase_flag" in ports
    assert lines[0].split()[-1] == "v_pref"
    assert "xvco" not in names

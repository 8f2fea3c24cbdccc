# Failure lines in a pump bench's ngspice log

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import pump_deck  # noqa: E402

OVERFLOW = ("Note: Starting dynamic gmin stepping\n\n"
            "Error: 5.37461e+259, 2 out of range for ^\n"
            "    in line b.xcore.xpp.xr4.x0.brbody\n\n"
            "Warning: Dynamic gmin stepping failed\n")
RECOVERED = OVERFLOW + "Note: Starting true gmin stepping\nNote: True gmin stepping completed\n\nNo. of Data Rows : 2090\n"


def test_overflow_in_a_dropped_gmin_step_is_not_a_failure():
    print("expression overflow in dynamic gmin stepping, then true gmin stepping converges")
    assert pump_deck.failure_in(RECOVERED) is None


def test_overflow_without_a_converged_method_fails():
    print("the same overflow, and true gmin stepping fails as well")
    text = OVERFLOW + "Note: Starting true gmin stepping\nWarning: True gmin stepping failed\n"
    assert "out of range" in pump_deck.failure_in(text).group(0)


def test_later_error_still_fails():
    print("a recovered overflow followed by a time step failure")
    text = RECOVERED + "doAnalyses: TRAN:  Timestep too small; time = 1e-08\n"
    assert "Timestep too small" in pump_deck.failure_in(text).group(0)


def test_clean_log_passes():
    print("a log with only notes")
    assert pump_deck.failure_in("Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n") is None


def test_garbled_log_is_not_read_as_recovered():
    print("an overflow whose recovery lines are cut off")
    assert pump_deck.failure_in(OVERFLOW[:60]) is not None

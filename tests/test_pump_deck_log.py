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


def fake_runs(monkeypatch, starts_vp, settled=1.0):
    """Stand in for ngspice: each run writes a start with vp at the next level, and v_pref from 1.0 V to settled."""
    decks = []

    def run(folder, name, body, log=print, expected=None):
        decks.append(body)
        return "ran"

    def read(path):
        return {"v(vp)": [starts_vp[len(decks) - 1], settled], "v(xcore.v_pref)": [1.0, settled]}

    monkeypatch.setattr(pump_deck, "run_ngspice", run)
    monkeypatch.setattr(pump_deck.measure, "read_table", read)
    monkeypatch.setattr(pump_deck, "osdi_line", lambda folder: "pre_osdi x.osdi")
    return decks


def test_false_start_runs_again_with_the_hold(monkeypatch, tmp_path):
    print("a false start, then true ones held at vp_level and at the level where v_pref settled")
    decks = fake_runs(monkeypatch, [2.92, 1.0, 1.0], settled=1.0213)
    assert pump_deck.checked_run(tmp_path, "run_a", ["* deck"], ["op"], [("open_0.txt", "run a")]) == "ran"
    assert len(decks) == 3
    assert ".ic v(xcore.v_pref)" not in decks[0] and ".ic v(xcore.v_pref)" in decks[1]
    assert "alterparam vp_level" not in decks[1]
    third = decks[2].splitlines()
    assert ".ic v(xcore.v_pref)={vp_level} v(vp)={vp_level}" in third
    assert third.index("alterparam vp_level=1.0213000") < third.index("reset") < third.index("op")


def test_false_start_in_the_settled_run_fails(monkeypatch, tmp_path):
    print("the run held at the settled level lands on a false start, so the bench fails")
    fake_runs(monkeypatch, [2.92, 1.0, 2.92])
    try:
        pump_deck.checked_run(tmp_path, "run_a", ["* deck"], ["op"], [("open_0.txt", "run a")])
    except pump_deck.FalseStart as error:
        assert "false operating point" in str(error)
    else:
        raise AssertionError("a false start in the third run must fail")


def test_true_start_runs_once(monkeypatch, tmp_path):
    print("a true start needs no second run")
    decks = fake_runs(monkeypatch, [1.02])
    pump_deck.checked_run(tmp_path, "run_a", ["* deck"], ["op"], [("open_0.txt", "run a")])
    assert len(decks) == 1


def test_two_false_starts_fail(monkeypatch, tmp_path):
    print("the held run lands on a false start too, so the bench fails")
    fake_runs(monkeypatch, [2.92, 2.92])
    try:
        pump_deck.checked_run(tmp_path, "run_a", ["* deck"], ["op"], [("open_0.txt", "run a")])
    except pump_deck.FalseStart as error:
        assert "false operating point" in str(error)
    else:
        raise AssertionError("a second false start must fail")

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


TRUE_POINT = "dc_64 = 6.2e-10\nv_pref_64 = 0.8721\nvp_64 = 0.8720\n"
FALSE_POINT = "dc_64 = -1.29e-04\nv_pref_64 = -1.79\nvp_64 = 3.70\n"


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


def test_commands_that_set_the_level_need_one_held_run(monkeypatch, tmp_path):
    print("a false start in a run whose commands set vp_level themselves, then a true held one")
    decks = fake_runs(monkeypatch, [2.92, 1.0, 1.0], settled=1.0213)
    commands = ["alterparam vp_level=1.0200000", "reset", "tran 10p 1e-8"]
    assert pump_deck.checked_run(tmp_path, "run_b", ["* deck"], commands, [("locked_0.txt", "run b")],
                                 settle=False) == "ran"
    assert len(decks) == 2 and ".ic v(xcore.v_pref)" in decks[1]


def test_false_start_with_false_points_stops_at_once(monkeypatch, tmp_path):
    print("a false start whose printed operating point is false too, which the hold can't move")
    decks = fake_runs(monkeypatch, [2.92, 1.0, 1.0])
    monkeypatch.setattr(pump_deck, "run_ngspice", lambda *args, **kwargs: decks.append("run") or FALSE_POINT)
    try:
        pump_deck.checked_run(tmp_path, "run_a", ["* deck"], ["op"], [("open_0.txt", "run a")],
                              points=lambda text: pump_deck.check_points(text, (64,), 0.88))
    except pump_deck.FalsePoint as error:
        assert "v_pref -1.790 V" in str(error)
    else:
        raise AssertionError("a false operating point must stop the held runs")
    assert len(decks) == 1


def test_false_start_with_true_points_runs_the_hold(monkeypatch, tmp_path):
    print("a false start whose printed operating point is true, then true held runs")
    decks = fake_runs(monkeypatch, [2.92, 1.0, 1.0])
    monkeypatch.setattr(pump_deck, "run_ngspice", lambda *args, **kwargs: decks.append("run") or TRUE_POINT)
    text = pump_deck.checked_run(tmp_path, "run_a", ["* deck"], ["op"], [("open_0.txt", "run a")],
                                 points=lambda text: pump_deck.check_points(text, (64,), 0.88))
    assert text == TRUE_POINT and len(decks) == 3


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


def test_true_operating_point_passes():
    print("v_pref at the fit's level, vp on it and a small current")
    pump_deck.check_points(TRUE_POINT, (64,), 0.88)


def test_false_operating_point_fails():
    print("v_pref below ground and vp above the supply")
    try:
        pump_deck.check_points(FALSE_POINT, (64,), 0.88)
    except pump_deck.FalseStart as error:
        assert "v_pref -1.790 V" in str(error) and "vp 3.700 V" in str(error)
    else:
        raise AssertionError("a false operating point must fail")


def test_each_false_level_fails_alone():
    print("vp off v_pref, v_pref off the fit, and a current of microamperes, one at a time")
    for text in (TRUE_POINT.replace("vp_64 = 0.8720", "vp_64 = 1.0720"),
                 TRUE_POINT.replace("0.8721", "0.5000").replace("0.8720", "0.5000"),
                 TRUE_POINT.replace("6.2e-10", "-5.2e-06")):
        try:
            pump_deck.check_points(text, (64,), 0.88)
        except pump_deck.FalseStart:
            continue
        raise AssertionError(f"not caught: {text!r}")


def test_second_point_is_checked():
    print("a true point at code 64 and a false one at code 96")
    text = TRUE_POINT + FALSE_POINT.replace("_64", "_96")
    try:
        pump_deck.check_points(text, (64, 96), 0.88)
    except pump_deck.FalseStart as error:
        assert "code 96" in str(error)
    else:
        raise AssertionError("the point at code 96 must be checked")


def test_missing_or_garbled_point_fails():
    print("a level that was not printed, and one that is not a number")
    for text in (TRUE_POINT.replace("vp_64 = 0.8720\n", ""), TRUE_POINT.replace("0.8720", "nan"),
                 TRUE_POINT.replace("0.8720", "0.87x")):
        try:
            pump_deck.check_points(text, (64,), 0.88)
        except (pump_deck.BenchError, pump_deck.measure.MeasurementError, ValueError):
            continue
        raise AssertionError(f"not caught: {text!r}")


def fake_seed(monkeypatch, tmp_path, vp):
    """Stand in for the held transient: a seed file whose last row holds the given vp."""
    def run(folder, name, body, log=print, expected=None):
        (tmp_path / "seed.txt").write_text(
            "time vp xcore.v_pref xcore.xbias.vbn xcore.xpp.nd ib_vco time xcore.xpp.x1#dbody vvdda#branch\n"
            "9e-09 0.90 0.88 0.50 0.40 0.30 9e-09 0.2 -1e-3\n"
            f"1e-08 {vp} 0.88 0.51 0.41 0.31 1e-08 0.2 -1e-3\n")
        return "ran"

    monkeypatch.setattr(pump_deck, "run_ngspice", run)
    monkeypatch.setattr(pump_deck, "osdi_line", lambda folder: "pre_osdi x.osdi")


def test_seed_takes_the_core_nodes_at_the_end(monkeypatch, tmp_path):
    print("nodesets from the last row, for the pump core's own nodes other than v_pref")
    fake_seed(monkeypatch, tmp_path, 0.88)
    lines = pump_deck.seed_lines(tmp_path, "run_a", ["* deck"])
    assert lines == [".nodeset v(xcore.xbias.vbn)=0.51000", ".nodeset v(xcore.xpp.nd)=0.41000"]


def test_false_seed_fails(monkeypatch, tmp_path):
    print("a held transient that ends with vp far from v_pref")
    fake_seed(monkeypatch, tmp_path, 3.70)
    try:
        pump_deck.seed_lines(tmp_path, "run_a", ["* deck"])
    except pump_deck.FalseStart:
        return
    raise AssertionError("a false seed must fail")


def test_seeded_ops_start_with_plain_newton():
    print("each op of a seeded run starts with plain Newton, and the transients keep the usual steps")
    seeded = pump_deck.seeded_commands(["op", "echo x", "reset", "op", "tran 10p 1n"])
    assert seeded == [pump_deck.SEEDED_POINT, "op", pump_deck.OPERATING_POINT, "echo x", "reset",
                      pump_deck.SEEDED_POINT, "op", pump_deck.OPERATING_POINT, "tran 10p 1n"]
    assert pump_deck.SEEDED_POINT.split()[1] == "1" and pump_deck.OPERATING_POINT.split()[1] == "0"

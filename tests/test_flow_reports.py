# Flow report parsing tests

import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "flow"))
import run  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "flow"

CORNER_REPORT = """corner slow
worst setup slack {slow_setup}
worst hold slack 0.2166
corner fast
worst setup slack 0.9946
worst hold slack {fast_hold}
"""
ANTENNA_CHECK = "[INFO ANT-0002] Found {} net violations.\n"


def work_folder(tmp_path, case):
    """Lay out a case's reports as the flow writes them."""
    base = ("sky130hd", "bearclk_ctrl", "base")
    places = {
        "5_2_route.log": tmp_path.joinpath("logs", *base),
        "5_route_drc.rpt": tmp_path.joinpath("reports", *base),
        "6_corners.rpt": tmp_path.joinpath("reports", *base),
        "6_1_fill.sdc": tmp_path.joinpath("results", *base),
    }
    for name, folder in places.items():
        folder.mkdir(parents=True, exist_ok=True)
        shutil.copy(CASES / case / name, folder / name)
    return tmp_path, places


def test_known_figures(tmp_path):
    print("reading the routed case")
    work, _ = work_folder(tmp_path, "routed")
    figures = run.figures(work)
    assert figures["route_violations"] == 0
    assert figures["setup_slack_slow_ns"] == pytest.approx(0.6656)
    assert figures["hold_slack_slow_ns"] == pytest.approx(0.2166)
    assert figures["setup_slack_fast_ns"] == pytest.approx(0.9946)
    assert figures["hold_slack_fast_ns"] == pytest.approx(0.1107)
    assert figures["derate_pct"] == pytest.approx(5.0)


@pytest.mark.parametrize("name", ["5_2_route.log", "5_route_drc.rpt", "6_corners.rpt", "6_1_fill.sdc"])
def test_missing_report_fails(tmp_path, name):
    print(f"removing {name}")
    work, places = work_folder(tmp_path, "routed")
    (places[name] / name).unlink()
    with pytest.raises(run.FlowError, match="missing"):
        run.figures(work)


@pytest.mark.parametrize("garbled", [
    "corner slow\nworst setup slack 0.25.76\n",
    "corner slow\nworst setup slack\n",
    "worst setup slack 0.2576\n",
    "corner slow\nworst setup slak 0.2576\n",
    CORNER_REPORT.format(slow_setup="1e+30", fast_hold="0.1"),
    CORNER_REPORT.format(slow_setup="nan", fast_hold="0.1"),
])
def test_garbled_corner_report_fails(garbled):
    print(f"reading {garbled!r}")
    with pytest.raises(run.FlowError):
        run.corner_slacks(garbled)


def test_corner_missing_from_report_fails():
    print("reading a report without the fast corner")
    with pytest.raises(run.FlowError, match="fast"):
        run.corner_slacks("corner slow\nworst setup slack 0.1\nworst hold slack 0.1\n")


def test_slack_sign_and_corner_kept():
    print("reading a negative setup slack at the slow corner")
    slacks = run.corner_slacks(CORNER_REPORT.format(slow_setup="-0.0312", fast_hold="0.0871"))
    assert slacks["slow", "setup"] == pytest.approx(-0.0312)
    assert slacks["fast", "hold"] == pytest.approx(0.0871)
    assert slacks["fast", "setup"] == pytest.approx(0.9946)


@pytest.mark.parametrize("first, second", [("0.3", "-0.2"), ("-0.2", "0.3")])
def test_repeated_corner_keeps_worst(first, second):
    print(f"reading the slow setup slack twice, {first} then {second}")
    report = CORNER_REPORT.format(slow_setup=first, fast_hold="0.1") + f"corner slow\nworst setup slack {second}\n"
    assert run.corner_slacks(report)["slow", "setup"] == pytest.approx(-0.2)


@pytest.mark.parametrize("early, late", [("0.95", "1.08"), ("0.92", "1.05")])
def test_derate_keeps_smaller_side(early, late):
    print(f"reading derates early {early} and late {late}")
    sdc = f"set_timing_derate -early {early}\nset_timing_derate -late {late}\n"
    assert run.derate_pct(sdc) == pytest.approx(5.0)


def test_derate_split_by_delay_kind():
    print("reading cell and net derates given apart")
    sdc = ("set_timing_derate -early -cell_delay 0.9000\nset_timing_derate -late -cell_delay 1.1000\n"
           "set_timing_derate -early -net_delay 0.9700\nset_timing_derate -late -net_delay 1.0600\n")
    assert run.derate_pct(sdc) == pytest.approx(3.0)


def test_derate_on_cells_only_gives_zero():
    print("reading derates that leave the nets out")
    sdc = "set_timing_derate -early -cell_delay 0.9500\nset_timing_derate -late -cell_delay 1.0500\n"
    assert run.derate_pct(sdc) == 0.0


def test_later_derate_replaces_earlier():
    print("reading a derate set twice")
    sdc = "set_timing_derate -early 1.0\nset_timing_derate -early 0.95\nset_timing_derate -late 1.05\n"
    assert run.derate_pct(sdc) == pytest.approx(5.0)


@pytest.mark.parametrize("sdc", ["create_clock -period 20 ref_clk\n", "set_timing_derate -early\n",
                                 "set_timing_derate -early abc\n", "set_timing_derate 1.05\n"])
def test_garbled_derate_fails(sdc):
    print(f"reading {sdc!r}")
    with pytest.raises(run.FlowError):
        run.derate_pct(sdc)


def test_violation_count_is_the_last_iteration():
    print("reading a route stopped after its second iteration at 392 violations")
    log = (CASES / "unfinished" / "5_2_route.log").read_text()
    report = (CASES / "unfinished" / "5_route_drc.rpt").read_text()
    assert run.route_violations(log + ANTENNA_CHECK.format(0), report) == 392


def test_antenna_nets_count_as_violations():
    print("adding two antenna nets to a clean route")
    log = (CASES / "routed" / "5_2_route.log").read_text()
    assert run.route_violations(log + ANTENNA_CHECK.format(2), "") == 2


def test_route_log_without_antenna_check_fails():
    print("reading a route log that stops before its antenna check")
    log = (CASES / "unfinished" / "5_2_route.log").read_text()
    report = (CASES / "unfinished" / "5_route_drc.rpt").read_text()
    with pytest.raises(run.FlowError, match="antenna"):
        run.route_violations(log, report)


def test_violation_count_against_report_fails():
    print("reading a route log whose count the DRC report does not list")
    log = (CASES / "unfinished" / "5_2_route.log").read_text()
    with pytest.raises(run.FlowError, match="lists 0"):
        run.route_violations(log + ANTENNA_CHECK.format(0), "")


def test_route_log_without_count_fails():
    print("reading a route log cut before its first iteration")
    with pytest.raises(run.FlowError, match="no violation count"):
        run.route_violations("[INFO DRT-0195] Start 0th optimization iteration.\n", "")


def test_instance_derate_counts_where_smaller():
    print("reading a 2% late derate on one instance beside the design-wide 5%")
    sdc = ("set_timing_derate -early 0.9500\nset_timing_derate -late 1.0500\n"
           "set_timing_derate -late 1.0200 [get_cells {counter.edges[0]$_DFFE_PN0P_}]\n")
    assert run.derate_pct(sdc) == pytest.approx(2.0)


GLITCH_CASES = CASES / "glitch"

# The kept logs of the earlier logic come from the glitch testbench with three transitions
EARLIER_TRANSITIONS = 3


def test_glitch_figures_of_the_decoded_outputs():
    print("reading the gate-level run of the netlist that decoded its outputs from the state")
    glitches, lock_delay = run.glitch_figures((GLITCH_CASES / "decoded_slow.log").read_text(),
                                              EARLIER_TRANSITIONS)
    assert glitches == 6
    assert lock_delay == pytest.approx(4.776)


def test_glitch_figures_of_the_registered_outputs():
    print("reading the gate-level run of the netlist with an output flop on every control")
    glitches, lock_delay = run.glitch_figures((GLITCH_CASES / "registered_fast.log").read_text(),
                                              EARLIER_TRANSITIONS)
    assert glitches == 0
    assert 0 < lock_delay < 2


def test_glitch_figures_with_the_phase_check():
    print("reading the gate-level run that leaves LOCKED through the phase check as well")
    glitches, lock_delay = run.glitch_figures((GLITCH_CASES / "phase_check_slow.log").read_text())
    assert glitches == 0
    assert lock_delay == pytest.approx(2.957)


def test_glitch_log_of_fewer_transitions_fails():
    print(f"reading a log of {EARLIER_TRANSITIONS} transitions against the present {run.TRANSITIONS}")
    with pytest.raises(run.FlowError, match="transitions"):
        run.glitch_figures((GLITCH_CASES / "registered_fast.log").read_text())


@pytest.mark.parametrize("old, new", [
    ("glitches = 6\n", ""),
    ("glitches = 6\n", "glitches = 6\nglitches = 6\n"),
    ("glitches = 6\n", "glitches = six\n"),
    ("glitches = 6\n", "glitches = 1.5\n"),
    ("transitions = 3\n", "transitions = 2\n"),
    ("transitions = 3\n", ""),
    ("lock_delay_ns = 4.776\n", "lock_delay_ns = 0.000\n"),
    ("lock_delay_ns = 4.776\n", "lock_delay_ns = 14.776\n"),
    ("state 1 at", "ERROR: state 8 not reached within 60000 ns, state 6\nstate 1 at"),
    ("state 1 at", "SDF WARNING: 6_gate_slow.sdf:3457: Unable to match ModPath A -> X in bench.dut.cell_1\nstate 1 at"),
    ("state 1 at", "SDF ERROR: 6_gate_slow.sdf:3457: Submodule ANTENNA_1 in port path not found!\nstate 1 at"),
])
def test_garbled_glitch_log_fails(old, new):
    log = (GLITCH_CASES / "decoded_slow.log").read_text()
    assert old in log
    print(f"replacing {old!r} by {new!r}")
    with pytest.raises(run.FlowError):
        run.glitch_figures(log.replace(old, new, 1), EARLIER_TRANSITIONS)


@pytest.mark.parametrize("name", ["6_gate.v", "6_gate_slow.sdf", "6_gate_fast.sdf"])
def test_missing_gate_level_input_fails(tmp_path, monkeypatch, name):
    print(f"running the glitch check without {name}")
    results = tmp_path.joinpath("results", "sky130hd", "bearclk_ctrl", "base")
    results.mkdir(parents=True)
    for present in ("6_gate.v", "6_gate_slow.sdf", "6_gate_fast.sdf"):
        if present != name:
            (results / present).write_text("")
    models = tmp_path / "pdk" / run.KIT_VERILOG
    models.mkdir(parents=True)
    for model in ("primitives.v", "sky130_fd_sc_hd.v"):
        (models / model).write_text("")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    with pytest.raises(run.FlowError, match="missing"):
        run.glitch_check(tmp_path)


def test_missing_kit_model_fails(tmp_path, monkeypatch):
    print("running the glitch check with no kit Verilog models")
    results = tmp_path.joinpath("results", "sky130hd", "bearclk_ctrl", "base")
    results.mkdir(parents=True)
    for present in ("6_gate.v", "6_gate_slow.sdf", "6_gate_fast.sdf"):
        (results / present).write_text("")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "empty"))
    with pytest.raises(run.FlowError, match="kit Verilog model"):
        run.glitch_check(tmp_path)

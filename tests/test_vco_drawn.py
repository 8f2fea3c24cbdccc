# Drawn VCO bench tests

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import vco_drawn  # noqa: E402


def listing(drawn, schematic, swing=0.4):
    lines = ["v_preset_v = 0.9966"]
    for run, (fd, fs) in enumerate(zip(drawn, schematic)):
        offset = {vco_drawn.FAST_RUN: 0.2534, vco_drawn.OVER_RUN: 0.6034}.get(run, 0)
        lines.append(f"result {run} {offset} {fd:.6E} {fs:.6E} {swing:.6E}")
    return "\n".join(lines) + "\n"


def test_figures_known_values():
    print("16 bands, the fast end and beyond it, drawn at 0.6 to 0.9 of the schematic")
    schematic = [2.0e9 - 1.0e8 * band for band in range(16)] + [2.5e9, 2.8e9]
    drawn = [f * (0.6 + 0.02 * run) for run, f in enumerate(schematic[:16])] + [1.25e9, 1.4e9]
    values = vco_drawn.figures(listing(drawn, schematic, 0.35))
    assert values["fmax_ghz"] == pytest.approx(1.25)
    assert values["fmax_schematic_ghz"] == pytest.approx(2.5)
    assert values["ratio_fmax"] == pytest.approx(0.5)
    assert values["ratio_band0"] == pytest.approx(0.6)
    assert values["ratio_band15"] == pytest.approx(0.9)
    assert values["f_band3_ghz"] == pytest.approx(1.7 * 0.66)
    assert values["f_over_ghz"] == pytest.approx(1.4)
    assert values["swing_over_v"] == pytest.approx(0.35)


def test_ratio_is_drawn_over_schematic():
    print("a drawn ring faster than its schematic gives a ratio above 1, not below")
    schematic = [1.0e9] * 18
    drawn = [2.0e9] * 18
    values = vco_drawn.figures(listing(drawn, schematic))
    assert values["ratio_band7"] == pytest.approx(2.0)


def test_missing_run_fails():
    print("a log that stops after band 9")
    text = listing([1e9] * 18, [1.2e9] * 18)
    cut = "\n".join(line for line in text.splitlines() if not line.startswith(("result 10 ", "result 16 ")))
    with pytest.raises(RuntimeError):
        vco_drawn.figures(cut)


def test_stopped_ring_fails():
    print("band 15 of the drawn ring did not oscillate")
    drawn = [1e9] * 15 + [0.0] + [1.3e9, 1.4e9]
    with pytest.raises(RuntimeError):
        vco_drawn.figures(listing(drawn, [1.2e9] * 18))


def test_ring_stopped_beyond_the_window_fails():
    print("band 0 of the drawn ring stops with vi beyond its window")
    drawn = [1e9] * 16 + [1.3e9, 0.0]
    with pytest.raises(RuntimeError):
        vco_drawn.figures(listing(drawn, [1.2e9] * 18))


def test_garbled_result_fails():
    print("a result line with a garbled frequency")
    text = listing([1e9] * 18, [1.2e9] * 18).replace("result 4 0 1.000000E+09", "result 4 0 1.0O0000E+09")
    with pytest.raises(RuntimeError):
        vco_drawn.figures(text)


def test_schematic_copy_renames_the_subcircuit():
    print("the schematic copy holds vco_schematic and no vco")
    text = vco_drawn.schematic_copy()
    assert ".subckt vco_schematic " in text
    assert ".ends vco_schematic" in text
    assert ".subckt vco " not in text


def test_band_choice():
    print("the band list from VCO_DRAWN_BANDS")
    assert vco_drawn.bands_wanted("") == [0, 7, 15]
    assert vco_drawn.bands_wanted("all") == list(range(16))
    assert vco_drawn.bands_wanted("7,3,3") == [3, 7]
    with pytest.raises(ValueError):
        vco_drawn.bands_wanted("16")
    with pytest.raises(ValueError):
        vco_drawn.bands_wanted("3,x")


def test_figures_of_a_band_subset():
    print("four bands, the fast end and beyond it, with band 5 missing from the log")
    text = "\n".join(f"result {run} 0 {0.7e9:.6E} {1.0e9:.6E} 0.3" for run in (0, 10, 15, 16, 17)) + "\n"
    with pytest.raises(RuntimeError):
        vco_drawn.figures(text, [0, 5, 10, 15])
    values = vco_drawn.figures(text + f"result 5 0 {0.8e9:.6E} {1.0e9:.6E} 0.3\n", [0, 5, 10, 15])
    assert values["ratio_band5"] == pytest.approx(0.8)
    assert "ratio_band1" not in values


def test_failure_pattern_skips_retried_measures():
    print("a measure that found no crossing is a retry, any other error is a failure")
    retry = "Error: measure  t2  when(WHEN) : out of interval\n meas tran t2 when vdd_drawn=0 rise=3 td=4e-09 failed!\n"
    assert vco_drawn.FAILURE.search(retry) is None
    assert vco_drawn.FAILURE.search(retry + "Error: no such vector outp_d\n") is not None
    assert vco_drawn.FAILURE.search("doAnalyses: TRAN:  Timestep too small; time = 1e-09\n") is not None

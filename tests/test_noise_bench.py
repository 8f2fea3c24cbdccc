# Noise bench helper tests

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import noise  # noqa: E402

RAW = """Title: * noise frozen ring
Date: today
Plotname: Noise Spectral Density Curves - (V^2 or A^2)/Hz
Flags: real
No. Variables: 6
No. Points: 2
Variables:
\t0\tfrequency\tfrequency grid=3
\t1\tonoise.m.xvco.x21.msky130_fd_pr__nfet_01v8_lvt\tvoltage^2-density
\t2\tonoise.m.xvco.x21.msky130_fd_pr__nfet_01v8_lvt.1overf\tvoltage^2-density
\t3\tonoise_r.xpp.xr1.x0.rend1\tvoltage^2-density
\t4\tonoise_r.xpp.rnz_xr1\tvoltage^2-density
\t5\tonoise_r.xpp.rnz_xr1_1overf\tvoltage^2-density
Values:
 0\t1.0e+04
\t5.0e-24
\t4.0e-24
\t1.0e-26
\t2.0e-30
\t0.0
 1\t1.0e+05
\t2.0e-24
\t1.0e-24
\t1.0e-26
\t2.0e-30
\t0.0
"""


def write(tmp_path, text, name="run.raw"):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_contributions_split_thermal_and_flicker(tmp_path):
    print("reading device contributions from a raw file")
    raw = noise.read_raw(write(tmp_path, RAW))
    frequency, parts = noise.contributions(raw, lambda path: 1e6)
    assert frequency == pytest.approx([1e4, 1e5])
    thermal, flicker = parts["xvco.x21"]
    assert thermal == pytest.approx([1e-24, 1e-24])
    assert flicker == pytest.approx([4e-24, 1e-24])
    resistor_thermal, _ = parts["xpp.xr1"]
    assert resistor_thermal == pytest.approx([1e-26 + 2e-24, 1e-26 + 2e-24])


def test_missing_raw_file_fails(tmp_path):
    print("rejecting a missing raw file")
    with pytest.raises(noise.BenchError):
        noise.read_raw(tmp_path / "absent.raw")


@pytest.mark.parametrize("garble", [
    lambda text: text.replace("5.0e-24", "five"),
    lambda text: text.replace("No. Points: 2", "No. Points: 3"),
    lambda text: text.replace("Values:\n", "Data:\n"),
])
def test_garbled_raw_file_fails(tmp_path, garble):
    print("rejecting a garbled raw file")
    with pytest.raises(noise.BenchError):
        noise.read_raw(write(tmp_path, garble(RAW)))


def test_negative_noise_fails(tmp_path):
    print("rejecting a negative contribution")
    raw = noise.read_raw(write(tmp_path, RAW.replace("4.0e-24", "-4.0e-24")))
    with pytest.raises(noise.BenchError):
        noise.contributions(raw, lambda path: 1.0)


def test_ring_devices_are_classified_by_their_channel():
    print("classifying ring devices")
    assert noise.classify("sky130_fd_pr__pfet_01v8", ["s1p", "outp", "tail1", "vdda"]) == ("local", True)
    assert noise.classify("sky130_fd_pr__nfet_01v8_lvt", ["s1n", "vi", "vssa", "vssa"]) == ("local", False)
    assert noise.classify("sky130_fd_pr__pfet_01v8", ["tail1", "ib", "vdda", "vdda"]) == ("tail", False)
    assert noise.classify("sky130_fd_pr__nfet_01v8", ["bp12", "band2", "bn12", "vssa"]) == ("local", True)
    assert noise.classify("sky130_fd_pr__res_xhigh_po_1p41", ["s1p", "vssa", "vssa"]) == ("local", False)
    assert noise.classify("sky130_fd_pr__pfet_01v8", ["s2p", "s1n", "tail2", "vdda"]) == ("skip", False)
    assert noise.classify("sky130_fd_pr__pfet_01v8", ["ib", "ib", "vdda", "vdda"]) == ("shared", False)
    assert noise.classify("sky130_fd_pr__cap_mim_m3_1", ["s1p", "bp10"]) == ("skip", False)


def test_resistor_probes_and_body():
    print("placing resistor probes and sizing the body")
    text = ".subckt blk a b vssa\nxr1 a b vssa sky130_fd_pr__res_xhigh_po_1p41 l=1.55 $ unit\n.ends blk\n"
    probed, probes = noise.with_resistor_probes(text)
    assert f"rnz_xr1 a b {noise.PROBE_OHM:g}" in probed
    assert probes[("blk", "rnz_xr1")] == (1.55, 1.41)
    body = noise.body_ohm(1.55, 1.41, 2000, 0.0, 25)
    assert body == pytest.approx(2000 * (1.55 - 0.0592) / (1.41 - 0.056), rel=1e-12)
    assert noise.body_ohm(1.55, 1.41, 2000, 0.0, 125) < body
    with pytest.raises(noise.BenchError):
        noise.with_resistor_probes(".subckt blk a b\nxr1 a b 0 sky130_fd_pr__res_xhigh_po_1p41\n.ends\n")


def test_probe_subcircuit_brings_out_the_ring():
    print("bringing the ring nodes out of the VCO")
    body = "".join(f"x{index} {node} g vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=1\n"
                   for index, node in enumerate(("s1p", "s1n", "s2p", "s2n", "tail1")))
    text = f".subckt vco vp vi outp outn vdda vssa\n{body}.ends vco\n"
    assert noise.probe_subcircuit(text).startswith(".subckt vco_probe vp vi outp outn vdda vssa s1p s1n s2p s2n tail1")
    with pytest.raises(noise.BenchError):
        noise.probe_subcircuit(text.replace("s2n", "s9n"))


def test_kick_schedule_spreads_phases():
    print("spreading the kicks over a period")
    schedule = noise.kick_schedule(1e-9)
    assert len(schedule) == noise.KICKS
    phases = np.array([(moment - noise.FIRST_KICK) / 1e-9 % 1 for _, moment in schedule])
    assert sorted(np.round(phases * noise.KICKS).astype(int) % noise.KICKS) == list(range(noise.KICKS))
    assert [node for node, _ in schedule[:2]] == ["s1p", "s1n"]


def test_phase_noise_table_round_trip(tmp_path):
    print("writing and reading the phase noise table")
    import noise_plot
    frequency = np.array([1e4, 1e5, 1e6])
    spectra = {"vco": np.full(3, 2e-10), "pumps": np.full(3, 2e-12)}
    noise.write_table(tmp_path / "table.txt", frequency, spectra)
    names, table = noise_plot.read_table(tmp_path / "table.txt")
    assert names == ["frequency", "vco", "pumps", "total"]
    assert table[0, 1] == pytest.approx(-100.0, abs=1e-3)
    assert table[0, 3] == pytest.approx(10 * np.log10(1.01e-10), abs=1e-3)


def test_phase_noise_table_missing_or_garbled(tmp_path):
    print("rejecting a missing or garbled phase noise table")
    import noise_plot
    with pytest.raises(SystemExit):
        noise_plot.read_table(tmp_path / "absent.txt")
    path = write(tmp_path, "frequency vco total\n1e4 -100 -100\n1e5 nan -110\n", "table.txt")
    with pytest.raises(SystemExit):
        noise_plot.read_table(path)
    path = write(tmp_path, "frequency vco total\n1e4 -100 -100\n1e5 -110\n", "short.txt")
    with pytest.raises(SystemExit):
        noise_plot.read_table(path)

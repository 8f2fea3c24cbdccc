# Divider bench measurement tests

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import divider_vco  # noqa: E402
import measure  # noqa: E402

SUPPLY = 1.8
PERIOD = 0.5e-9
FIRST_RISE = 12e-9


def ramp(time, centre, edge):
    """0 to 1 ramp of width edge, crossing one half at centre."""
    return np.clip((time - centre) / edge + 0.5, 0.0, 1.0)


def synthetic_run(lengths=None, ring_period=PERIOD, widths=None):
    """Waveforms of a divider stepped through the bench's schedule.

    lengths overrides the fb cycle lengths in clk periods, widths the fb high time."""
    moduli = divider_vco.MODULI
    lengths = list(lengths or divider_vco.cycle_lengths(moduli))
    total = divider_vco.run_length(moduli)
    time = np.arange(0.0, FIRST_RISE + (total + 1.5) * PERIOD, PERIOD / 20)

    # Ring and fb
    ring = 0.2 * np.sin(2 * np.pi * (time - 1e-9) / ring_period)
    rises = FIRST_RISE + PERIOD * np.concatenate([[0], np.cumsum(lengths)])
    fb = np.zeros_like(time)
    for index, rise in enumerate(rises):
        width = PERIOD if widths is None else widths[index % len(widths)]
        fb += ramp(time, rise, 60e-12) - ramp(time, rise + width, 60e-12)

    # Modulus bits
    changes = [FIRST_RISE + offset * PERIOD for offset in divider_vco.change_offsets(moduli)]
    table = {"time": time, "v(outp)": 0.4 + ring, "v(outn)": 0.4 - ring, "v(fb)": SUPPLY * fb}
    for bit in range(5):
        level = np.full_like(time, (moduli[0] >> bit) & 1, dtype=float)
        for index, change in enumerate(changes, start=1):
            step = ((moduli[index] >> bit) & 1) - ((moduli[index - 1] >> bit) & 1)
            level += step * ramp(time, change + 50e-12, 100e-12)
        table[f"v(p{bit})"] = SUPPLY * level
    return table


def test_schedule_known_answer():
    print("schedule for three moduli")
    assert divider_vco.cycle_lengths((16, 17, 10)) == [16, 16, 17, 10]
    assert divider_vco.change_offsets((16, 17, 10)) == [18.5, 34.5]
    assert divider_vco.run_length((16, 17, 10)) == 59


def test_schedule_covers_every_modulus():
    print("every modulus from 10 to 31 once")
    assert sorted(divider_vco.MODULI) == list(range(10, 32))


def test_segments_decode_p4_first():
    print("p4..p0 = 10110 held, then 01011")
    time = np.linspace(0, 10e-9, 101)
    first, second = 0b10110, 0b01011
    bits = [np.where(time < 5e-9, (first >> bit) & 1, (second >> bit) & 1) * SUPPLY for bit in (4, 3, 2, 1, 0)]
    segments = divider_vco.modulus_segments(time, bits, SUPPLY)
    assert [modulus for _, _, modulus in segments] == [22, 11]
    assert segments[0][0] == 0 and segments[1][1] == pytest.approx(10e-9)


def test_segments_skip_a_bit_in_transit():
    print("one bit at half supply")
    time = np.linspace(0, 1e-9, 11)
    bits = [np.full(11, SUPPLY) for _ in range(5)]
    bits[2] = np.where((time > 0.35e-9) & (time < 0.65e-9), SUPPLY / 2, SUPPLY)
    segments = divider_vco.modulus_segments(time, bits, SUPPLY)
    assert [modulus for _, _, modulus in segments] == [31, 31]


def test_segments_need_five_bits():
    print("four p waveforms")
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(measure.MeasurementError):
        divider_vco.modulus_segments(time, [np.zeros(11)] * 4, SUPPLY)


def test_known_run_divides_right():
    print("every cycle as scheduled")
    periods, verdict, frequency = divider_vco.evaluate(synthetic_run(), SUPPLY)
    assert all(verdict.values()) and len(verdict) == 22
    assert frequency == pytest.approx(1 / PERIOD, rel=1e-4)
    judged = {modulus: ratio for _, modulus, ratio in periods}
    for modulus in divider_vco.MODULI:
        assert judged[modulus] == pytest.approx(modulus, abs=0.01)


def test_one_period_long_is_caught():
    print("the cycle judged for N = 20 lasts 21 clk periods")
    lengths = divider_vco.cycle_lengths(divider_vco.MODULI)
    lengths[lengths.index(20)] = 21
    _, verdict, _ = divider_vco.evaluate(synthetic_run(lengths), SUPPLY)
    assert not verdict[20]
    assert sum(verdict.values()) == 21


def test_first_modulus_checks_both_cycles():
    print("the first cycle after release is one clk period short")
    lengths = divider_vco.cycle_lengths(divider_vco.MODULI)
    lengths[0] -= 1
    _, verdict, _ = divider_vco.evaluate(synthetic_run(lengths), SUPPLY)
    assert not verdict[16]


def test_ring_at_twice_the_frequency_fails_every_modulus():
    print("fb cycles against a ring twice as fast")
    _, verdict, frequency = divider_vco.evaluate(synthetic_run(ring_period=PERIOD / 2), SUPPLY)
    assert frequency == pytest.approx(2 / PERIOD, rel=1e-4)
    assert not any(verdict.values())


def test_rising_edges_set_the_period():
    print("fb high for one or two clk periods in turn")
    periods, verdict, _ = divider_vco.evaluate(synthetic_run(widths=[PERIOD, 2 * PERIOD, 2 * PERIOD]), SUPPLY)
    assert all(verdict.values())
    assert max(abs(ratio - modulus) for _, modulus, ratio in periods) < 0.01


def test_late_change_is_not_judged():
    print("a change three clk periods before the rise, then six")
    rises = np.array([10e-9, 15e-9])
    ring = np.arange(0, 40) * PERIOD
    late = divider_vco.judge_periods(rises, ring, [(10e-9 - 3 * PERIOD, 16e-9, 10)])
    assert late == []
    early = divider_vco.judge_periods(rises, ring, [(10e-9 - 6 * PERIOD, 16e-9, 10)])
    assert [(modulus, round(ratio, 6)) for _, modulus, ratio in early] == [(10, 10.0)]


def test_modulus_without_a_period_is_wrong():
    print("no judged period for N = 10")
    periods = [(0.0, modulus, float(modulus)) for modulus in divider_vco.MODULI if modulus != 10]
    verdict = divider_vco.moduli_right(periods)
    assert not verdict[10] and sum(verdict.values()) == 21


def test_tolerance_both_ways():
    print("a quarter clk period either side of N")
    assert divider_vco.moduli_right([(0.0, 12, 12.24)], moduli=(12,))[12]
    assert divider_vco.moduli_right([(0.0, 12, 11.76)], moduli=(12,))[12]
    assert not divider_vco.moduli_right([(0.0, 12, 12.3)], moduli=(12,))[12]
    assert not divider_vco.moduli_right([(0.0, 12, 11.7)], moduli=(12,))[12]


def test_missing_table_fails(tmp_path):
    print("no waveform file")
    with pytest.raises(measure.MeasurementError):
        measure.read_table(tmp_path / "divider_run.txt")


def test_garbled_table_fails(tmp_path):
    print("a waveform file with a broken line")
    path = tmp_path / "divider_run.txt"
    path.write_text("time v(fb)\n0 0\n1e-9 0.x\n2e-9 1.8\n")
    with pytest.raises(measure.MeasurementError):
        measure.read_table(path)


def test_run_without_fb_fails():
    print("fb never rises")
    table = synthetic_run()
    table["v(fb)"] = np.zeros_like(table["time"])
    with pytest.raises(measure.MeasurementError):
        divider_vco.evaluate(table, SUPPLY)


def test_first_cycle_known_answer():
    print("first fb rise and ring period from the first release")
    first, period = divider_vco.first_cycle(synthetic_run(), SUPPLY)
    assert first == pytest.approx(FIRST_RISE, abs=1e-12)
    assert period == pytest.approx(PERIOD, rel=1e-4)


def test_first_cycle_without_fb_is_none():
    print("fb rises once only")
    table = synthetic_run()
    table["v(fb)"] = np.where(table["time"] < FIRST_RISE + 2 * PERIOD, table["v(fb)"], 0.0)
    assert divider_vco.first_cycle(table, SUPPLY) is None


def test_glitch_on_fb_counts_as_wrong():
    print("an extra fb pulse inside the cycle judged for N = 24")
    table = synthetic_run()
    lengths = divider_vco.cycle_lengths(divider_vco.MODULI)
    start = FIRST_RISE + PERIOD * (sum(lengths[:lengths.index(24)]) + 6)
    time = table["time"]
    table["v(fb)"] = table["v(fb)"] + SUPPLY * (ramp(time, start, 60e-12) - ramp(time, start + 0.5 * PERIOD, 60e-12))
    _, verdict, _ = divider_vco.evaluate(table, SUPPLY)
    assert not verdict[24] and sum(verdict.values()) == 21


def gate_devices(text, net):
    """(model, w, l) of every device whose gate is net, from SPICE instance lines."""
    found = []
    for line in text.splitlines():
        fields = line.split()
        if len(fields) < 6 or not fields[0].lower().startswith("x") or fields[2] != net:
            continue
        sizes = dict(field.split("=", 1) for field in fields[6:] if "=" in field)
        found.append((fields[5], float(sizes["w"]), float(sizes["l"])))
    return sorted(found)


def test_fb_load_copies_the_phase_detector_and_sampler_inputs():
    # Check the bench's fb load against the circuits, so that a resized input device shows here.
    circuits = divider_vco.ROOT / "circuits"
    expected = gate_devices((circuits / "pfd.sp").read_text() + (circuits / "saff.sp").read_text(), "fb")
    bench = (divider_vco.ROOT / "benches" / "divider_vco.py").read_text()
    load = [line for line in bench.splitlines() if line.startswith(("xpfd_", "xsaff_"))]
    assert expected and gate_devices("\n".join(load), "fb") == expected


def pwl_points(line):
    """(time, text) pairs of a PWL source line."""
    fields = line[line.index("pwl(") + 4:line.rindex(")")].split()
    return [(float(fields[index]), fields[index + 1]) for index in range(0, len(fields), 2)]


def test_release_schedule_known_answer():
    print("two releases on a 1 ns ring")
    schedule = divider_vco.release_schedule(1e-9, moduli=(16, 10))
    assert schedule[0] == pytest.approx((16, 4e-9, 40.5e-9))
    assert schedule[1] == pytest.approx((10, 41.5e-9, 55e-9))


def test_release_controls_change_p_in_reset():
    print("p moves from 16 to 10 only while div_reset is set")
    schedule = divider_vco.release_schedule(1e-9, moduli=(16, 10))
    lines = divider_vco.release_controls(schedule).splitlines()
    reset = pwl_points(next(line for line in lines if line.startswith("vctl_div_reset")))
    assert [round(time * 1e9, 1) for time, _ in reset[1:]] == [4.0, 4.1, 40.5, 40.6, 41.5, 41.6, 55.0, 55.1]
    for bit in range(5):
        points = pwl_points(next(line for line in lines if line.startswith(f"vctl_p{bit} ")))
        assert points[0][1] == f"{{{(16 >> bit) & 1}*vdd}}" and points[-1][1] == f"{{{(10 >> bit) & 1}*vdd}}"
        assert all(40.6e-9 < time < 41.5e-9 for time, _ in points[1:])


def release_run(counts, clock_period=0.5e-9, schedule=None, runt=None):
    """Waveforms of a divider released per schedule, whose fb flip-flop rises on the given counted edge.

    runt is the peak in volts of a short clk0 pulse added just after each release."""
    schedule = schedule or divider_vco.release_schedule(clock_period, moduli=(16, 10, 13))
    time = np.arange(0.0, schedule[-1][2] + 1e-9, clock_period / 40)
    reset = np.ones_like(time)
    clock = np.zeros_like(time)
    flip_flop = np.zeros_like(time)
    fb = np.zeros_like(time)
    for (_, release, stop), count in zip(schedule, counts):
        reset -= ramp(time, release + 50e-12, 100e-12) - ramp(time, stop + 50e-12, 100e-12)

        # clk0 runs from a quarter period after the release
        edges = release + clock_period * (0.25 + np.arange(0, (stop - release) / clock_period - 1))
        for edge in edges:
            clock += ramp(time, edge, 30e-12) - ramp(time, edge + clock_period / 2, 30e-12)
        if runt:
            clock += (runt / SUPPLY) * (ramp(time, release + 70e-12, 20e-12) - ramp(time, release + 110e-12, 20e-12))
        if count is not None:
            set_at = edges[count - 1] + 60e-12
            flip_flop += ramp(time, set_at, 30e-12) - ramp(time, set_at + 4 * clock_period, 30e-12)
            fb += ramp(time, set_at + 100e-12, 40e-12) - ramp(time, set_at + 100e-12 + 4 * clock_period, 40e-12)
    ring = 0.2 * np.sin(2 * np.pi * (time - 0.1e-9) / clock_period)
    table = {"time": time, "v(div_reset)": SUPPLY * reset, "v(xdiv.clk0)": SUPPLY * clock,
             "v(xdiv.fb_q)": SUPPLY * flip_flop, "v(fb)": SUPPLY * fb, "v(outp)": 0.4 + ring, "v(outn)": 0.4 - ring}
    return table, schedule


def test_first_edges_known_answer():
    print("first fb rises on counted edges 16, 10 and 13")
    table, schedule = release_run([16, 10, 13])
    found = divider_vco.first_edges(table, schedule, SUPPLY)
    assert [(modulus, count) for modulus, count, _, _ in found] == [(16, 16), (10, 10), (13, 13)]
    # The edge that raised fb comes count - 0.75 clk periods after the release starts, fb 160 ps after
    # that edge, and div_reset crosses half supply 50 ps after the release starts.
    for modulus, _, periods, _ in found:
        assert periods == pytest.approx(modulus - 0.75 + 0.22, abs=0.01)


def test_first_edges_catch_one_early_or_late():
    print("counted edges 17, 9 and 13")
    table, schedule = release_run([17, 9, 13])
    found = divider_vco.first_edges(table, schedule, SUPPLY)
    assert [count for _, count, _, _ in found] == [17, 9, 13]
    assert sum(count == modulus for modulus, count, _, _ in found) == 1


def test_first_edges_skip_a_release_runt():
    print("a clk0 pulse to 1.2 V after every release")
    table, schedule = release_run([16, 10, 13], runt=1.2)
    found = divider_vco.first_edges(table, schedule, SUPPLY)
    assert [(count, runts) for _, count, _, runts in found] == [(16, 1), (10, 1), (13, 1)]


def test_a_runt_may_count_or_not():
    print("N = 13 on edge 12 or 13 with one runt, and on 12 or 14 without")
    assert divider_vco.first_period_right(13, 13, 1) and divider_vco.first_period_right(13, 12, 1)
    assert not divider_vco.first_period_right(13, 11, 1)
    assert not divider_vco.first_period_right(13, 12, 0) and not divider_vco.first_period_right(13, 14, 0)
    assert not divider_vco.first_period_right(13, None, 0)


def test_first_edges_count_a_short_full_pulse():
    print("a clk0 pulse to the supply after every release")
    table, schedule = release_run([16, 10, 13], runt=SUPPLY)
    found = divider_vco.first_edges(table, schedule, SUPPLY)
    assert [(count, runts) for _, count, _, runts in found] == [(17, 0), (11, 0), (14, 0)]


def test_first_edges_without_fb_is_none():
    print("no fb after the second release")
    table, schedule = release_run([16, None, 13])
    found = divider_vco.first_edges(table, schedule, SUPPLY)
    assert found[1] == (10, None, None, 0) and found[2][1] == 13


def test_first_edges_need_every_release():
    print("div_reset released twice where the schedule has three")
    table, schedule = release_run([16, 10, 13])
    table["v(div_reset)"] = np.where(table["time"] > schedule[2][1] - 0.5e-9, SUPPLY, table["v(div_reset)"])
    with pytest.raises(measure.MeasurementError):
        divider_vco.first_edges(table, schedule, SUPPLY)


def test_first_edges_need_the_clock_probe():
    print("no clk0 waveform")
    table, schedule = release_run([16, 10, 13])
    del table["v(xdiv.clk0)"]
    with pytest.raises(measure.MeasurementError):
        divider_vco.first_edges(table, schedule, SUPPLY)


def pulse_run(widths, delay=190e-12):
    """fb pulses of the given widths in clk periods, each rising delay after a clk_div fall."""
    time = np.arange(0.0, 40 * PERIOD, PERIOD / 40)
    clock = np.zeros_like(time)
    for edge in np.arange(0.5, 40) * PERIOD:
        clock += ramp(time, edge - PERIOD / 2, 30e-12) - ramp(time, edge, 30e-12)
    fb = np.zeros_like(time)
    for index, width in enumerate(widths):
        rise = (10 * index + 5.5) * PERIOD + delay
        fb += ramp(time, rise, 40e-12) - ramp(time, rise + width * PERIOD, 40e-12)
    ring = 0.2 * np.sin(2 * np.pi * time / PERIOD)
    return {"time": time, "v(fb)": SUPPLY * fb, "v(clk_div)": SUPPLY * clock, "v(outp)": 0.4 + ring, "v(outn)": 0.4 - ring}


def test_fb_pulses_known_answer():
    print("fb 7 then 4 clk periods wide, 190 ps after clk_div falls")
    widths, delay = divider_vco.fb_pulses(pulse_run([7, 4, 5]), SUPPLY, 0.0)
    assert widths == pytest.approx([7, 4, 5], abs=0.01)
    assert delay == pytest.approx(190e-12, abs=2e-12)


def test_fb_pulses_narrowest_in_either_order():
    print("fb 4 then 7 clk periods wide")
    assert min(divider_vco.fb_pulses(pulse_run([4, 7, 5]), SUPPLY, 0.0)[0]) == pytest.approx(4, abs=0.01)
    assert min(divider_vco.fb_pulses(pulse_run([7, 5, 4]), SUPPLY, 0.0)[0]) == pytest.approx(4, abs=0.01)


def test_fb_pulses_without_fb_fail():
    print("fb never rises")
    table = pulse_run([4, 7, 5])
    table["v(fb)"] = np.zeros_like(table["time"])
    with pytest.raises(measure.MeasurementError):
        divider_vco.fb_pulses(table, SUPPLY, 0.0)

#!/usr/bin/env python3
# Full loop closure on transistors

import argparse
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import loop  # noqa: E402
import measure  # noqa: E402
from loop import ROOT, REF_PERIOD, TARGET_HZ, MODULUS, INITIAL_ERROR, log  # noqa: E402

BANDS = range(16)
TUNE_TIME = 40e-9
TUNE_SKIP = 15e-9
VI_WINDOW = (0.75, 1.25)
UNITS = {"m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12}


def seconds(text):
    found = re.fullmatch(r"([0-9.eE+-]+)([munp]?)s?", text.strip())
    if not found:
        raise argparse.ArgumentTypeError(f"{text!r} is not a time such as 1.5u")
    return float(found[1]) * UNITS.get(found[2], 1)


def corner_settings(name):
    limits = tomllib.loads((ROOT / "signoff" / "bearclk.limits.toml").read_text())
    for corner in limits["corner"]:
        if corner["name"] == name:
            return corner
    raise SystemExit(f"closure: no corner {name} in the locked limits")


def model_lines(corner):
    """The kit's combined library section for the corner, with its passive corner swapped in as signoff does."""
    library = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"

    def section(path, name):
        body = re.search(rf"^\.lib {name}[ \t]*$(.*?)^\.endl", path.read_text(), re.S | re.M)[1]
        for line in body.split("\n"):
            words = [word.strip("\"'") for word in line.split()]
            if line.startswith(".lib "):
                yield from section(path.parent / words[1], words[2])
            elif line.startswith(".include "):
                yield f".include {path.parent / words[1]}"
            elif line.startswith("."):
                yield line

    text = "\n".join(section(library, corner["process"]))
    if corner.get("res", "typ") != "typ":
        text = text.replace("res_nom", f"res_{corner['res']}").replace("cap_nom", f"cap_{corner['cap']}")
        text = text.replace("res_typical__cap_typical", f"res_{corner['res']}__cap_{corner['cap']}")
    return text


def loop_cells():
    """The loop bench's cells, and those of them that have a layout."""
    config = tomllib.loads((ROOT / "signoff" / "bearclk.toml").read_text())
    cells = next(bench["cell"] for bench in config["bench"] if bench["name"] == "loop")
    drawn = [cell["name"] for cell in config.get("cell", []) if cell.get("layout") and cell["name"] in cells]
    return cells, drawn


def prepare(folder, name):
    """Header, cell netlist and .spiceinit in the run folder, written as signoff writes them for the loop bench."""
    corner = corner_settings(name)
    (folder / "header.spice").write_text("\n".join([
        f"* {name}, written by benches/closure.py",
        model_lines(corner),
        ".option seed=1",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
    ]) + "\n")

    cells, drawn = loop_cells()
    netlists = {cell: ROOT / "circuits" / f"{cell}.sp" for cell in cells}

    # extract the drawn cells, as signoff simulates them
    if drawn:
        extracted = folder / "extracted"
        log(f"extracting {', '.join(drawn)}")
        result = subprocess.run(["signoff", "extract", "signoff/bearclk.toml", *drawn, "--out", str(folder / "extract"),
                                 "--to", str(extracted)], cwd=ROOT, capture_output=True, text=True)
        if result.returncode != 0:
            raise SystemExit("closure: signoff extract failed:\n" + result.stdout + result.stderr)
        for cell in drawn:
            netlists[cell] = extracted / f"{cell}.spice"
            if not netlists[cell].is_file():
                raise SystemExit(f"closure: signoff extract wrote no {netlists[cell]}")
    (folder / "cells.spice").write_text("\n".join(["* The cells of bench loop, written by benches/closure.py"]
                                                  + [netlists[cell].read_text() for cell in cells]))

    # Leave out signoff's norefvalue, so that ngspice reports the simulated time as it runs.
    (folder / ".spiceinit").write_text("\n".join([
        "set num_threads=1", "set ng_nomodcheck", "set numdgt=10", "set ngbehavior=hsa",
        f"setcs sourcepath = ( $sourcepath '{ROOT}' )",
    ]) + "\n")
    os.environ["SPICE_USERINIT_DIR"] = str(folder)
    return {
        "SIGNOFF_HEADER": str(folder / "header.spice"), "SIGNOFF_NETLIST": str(folder / "cells.spice"),
        "SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": str(corner["vdd"]), "SIGNOFF_CORNER": name,
        "SIGNOFF_TEMP": str(corner["temp"]), "SIGNOFF_PROCESS": corner["process"],
    }


def tuning_deck(environment, band, volts):
    """Oscillator, bias, output stage and divider open loop, with vi forced by a source."""
    levels = {"en": 1, **loop.bits("band", band, 4), **loop.bits("p", MODULUS, 5)}
    body = [
        "* loop tuning",
        loop.header(environment),
        loop.supplies(),
        loop.control_sources(levels),
        loop.control_edge("div_reset", falling_at=loop.RELEASE_AT),
        "xbias en ib_pp ib_ip ib_rep ib_vco ib_buf v_pref v_preset vdda vssa bias",
        f"vvi vi 0 {volts}",
        "xvco v_pref vi band3 band2 band1 band0 ib_vco outp outn vdda vssa vco",
        "xbuf outp outn ib_buf clk_out clk_div vdda vssa vddd vssd output_buffer",
        "xdiv clk_div p4 p3 p2 p1 p0 div_reset fb vddd vssd divider",
        "cload clk_out 0 50f",
        "* idle bias outputs",
        "rpp ib_pp vdda 60k",
        "rip ib_ip vdda 60k",
        "rrep ib_rep vdda 60k",
        loop.fit.ring_start(),
    ]
    return "\n".join(body + loop.control_block(TUNE_TIME, ["v(clk_out)"], f"tune_{band}_{volts}.txt"))


def tuning_point(environment, folder):
    """Choose the band and vi that give the target, as the band search does."""
    level = 0.5 * float(environment["SIGNOFF_VDD"])
    found = {}

    def measured(points):
        # Run each point in a fresh process, because an altered deck can stall in its next operating point.
        for band, volts in points:
            if (band, volts) in found:
                continue
            loop.run_ngspice(folder, f"tune_{band}_{volts}", tuning_deck(environment, band, volts), every=0)
            wave = measure.read_table(folder / f"tune_{band}_{volts}.txt")
            found[band, volts] = measure.frequency(wave["time"], wave["v(clk_out)"], level, TUNE_SKIP)
            log(f"band {band} at vi {volts} V: {found[band, volts] / 1e9:.3f} GHz")
        return [found[point] for point in points]

    # Search bands at v_preset
    low, high = BANDS[0], BANDS[-1]
    while low < high:
        middle = (low + high) // 2
        if measured([(middle, 1.0)])[0] > TARGET_HZ:
            low = middle + 1
        else:
            high = middle

    # Keep the nearer neighbour
    candidates = [band for band in (low - 1, low) if band in BANDS]
    measured([(band, 1.0) for band in candidates])
    band = min(candidates, key=lambda b: abs(found[b, 1.0] - TARGET_HZ))

    # Interpolate vi in the band
    slow, fast = measured([(band, VI_WINDOW[0]), (band, VI_WINDOW[1])])
    curve = [slow, found[band, 1.0], fast]
    if not curve[0] <= TARGET_HZ <= curve[2]:
        raise RuntimeError(f"band {band} does not reach the target inside the vi window")
    guess = float(np.interp(TARGET_HZ, curve, (VI_WINDOW[0], 1.0, VI_WINDOW[1])))

    # Refine on a secant, because the tuning curve bends
    low_v, high_v = round(guess - 0.01, 4), round(guess + 0.01, 4)
    low_f, high_f = measured([(band, low_v), (band, high_v)])
    return band, low_v + (TARGET_HZ - low_f) * (high_v - low_v) / (high_f - low_f)


def plot(path, wave, errors, corner):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True)
    top.plot(errors[:, 0] * 1e6, errors[:, 1] * 1e12, ".-", markersize=3)
    top.axhspan(-100, 100, color="0.9")
    top.set_ylabel("fb - ref (ps)")
    top.set_title(f"bearclk closed loop on transistors, N = {MODULUS}, {corner}")
    bottom.plot(wave["time"] * 1e6, wave["v(xcore.vi)"], label="vi")
    bottom.plot(wave["time"] * 1e6, wave["v(xcore.vp)"], label="vp", alpha=0.6)
    bottom.set_ylabel("V")
    bottom.set_xlabel("time (us)")
    bottom.legend()
    figure.tight_layout()
    figure.savefig(path, dpi=80)


def main():
    parser = argparse.ArgumentParser(description="Close the bearclk loop on transistors from a 1 ns phase error.")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--settle", type=seconds, default=seconds("1.5u"), help="closed-loop time (default 1.5u)")
    parser.add_argument("--folder", type=Path, help="run folder (default build/closure/CORNER, emptied first)")
    parser.add_argument("--plot", type=Path, help="where to copy the lock transient plot")
    arguments = parser.parse_args()

    folder = (arguments.folder or ROOT / "build" / "closure" / arguments.corner).resolve()
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    environment = prepare(folder, arguments.corner)
    vdd = float(environment["SIGNOFF_VDD"])
    level = vdd / 2
    log(f"running at {arguments.corner} in {folder}")

    # Find band and vi
    log("searching the band for 1.0 GHz")
    band, vi_start = tuning_point(environment, folder)
    log(f"band {band}, vi {vi_start:.4f} V")

    # Run open loop to place the reference
    fb, frequency, offset, _, _ = loop.pre_run(environment, folder, "open", band, vi_start, loop.TRIM_ZERO)
    align = fb[1]
    enable_at = align - REF_PERIOD / 2
    stop = enable_at + arguments.settle
    first = -1 if align - INITIAL_ERROR - REF_PERIOD - offset > 1e-9 else 0
    rises = align - INITIAL_ERROR - offset + REF_PERIOD * np.arange(first, int((stop - align) / REF_PERIOD) + 2)
    log(f"REF_CLK placed {INITIAL_ERROR * 1e9:.1f} ns ahead of the fb edge at {align * 1e9:.3f} ns")

    # Close the loop
    vectors = ["v(ref_clk)", "v(xcore.fb)", "v(clk_out)", "v(xcore.vi)", "v(xcore.vp)", "i(vvdda)", "i(vvddd)"]
    body = loop.core_deck(environment, band, vi_start, rises, enable_at, loop.TRIM_ZERO)
    body.append(".save " + " ".join(vectors))
    log(f"closing the loop for {arguments.settle * 1e6:.2f} us, to {stop * 1e9:.0f} ns")
    loop.run_ngspice(folder, "closed", "\n".join(body + loop.control_block(stop, vectors, "closed.txt")), every=100e-9)

    wave = measure.read_table(folder / "closed.txt")
    time = wave["time"]
    ref = measure.crossings(time, wave["v(ref_clk)"], level)
    errors = measure.edge_errors(ref[ref > enable_at], measure.crossings(time, wave["v(xcore.fb)"], level), REF_PERIOD)
    locked = measure.locked_cycles(errors[:, 1])
    window = min(100e-9, stop - enable_at)
    duty = measure.duty_cycle(time, wave["v(clk_out)"], level, stop - window)
    fout = measure.frequency(time, wave["v(clk_out)"], level, stop - window)
    current = -(wave["i(vvdda)"] + wave["i(vvddd)"])
    power = measure.average_power(time, current, vdd, max(enable_at, stop - 500e-9), stop)
    plot(folder / "lock_transient.png", wave, errors, arguments.corner)
    if arguments.plot:
        shutil.copyfile(folder / "lock_transient.png", arguments.plot)
        log(f"plot written to {arguments.plot}")

    drawn = loop_cells()[1]
    source = f"transistors, {', '.join(drawn)} extracted and the rest schematic" if drawn else "schematic transistors"
    log(f"every figure is from this run: {source} at {arguments.corner}, {len(errors)} reference cycles")
    print(f"band = {band}")
    print(f"vi_start_v = {vi_start:.4f}")
    print(f"first_error_ps = {errors[0, 1] * 1e12:.1f}")
    print(f"static_error_ps = {errors[-1, 1] * 1e12:.2f}")
    print(f"vi_end_v = {wave['v(xcore.vi)'][-1]:.4f}")
    print(f"fout_ghz = {fout / 1e9:.5f}")
    print(f"locked_cycles = {locked}")
    print(f"duty_pct = {duty:.2f}")
    print(f"power_mw = {power * 1e3:.3f}")
    print(f"loop_cpu_s = {sum(loop.CPU_SECONDS):.0f}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, measure.MeasurementError) as error:
        print(f"closure: {error}", file=sys.stderr)
        sys.exit(1)

#!/usr/bin/env python3
# Drawn VCO against its schematic

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BANDS = 16
FAST_RUN = BANDS
OVER_RUN = BANDS + 1
# Bands whose ratio CI measures; set VCO_DRAWN_BANDS=all (or a list like 0,3,7) for others.
CI_BANDS = (0, 7, 15)
VI_FAST = 1.25
# The integral pump can drive vi past its window during acquisition, so band 0 also runs here.
VI_OVER = 1.6
LOAD = "12f"
RESULT = re.compile(r"^result (\d+) ([-+0-9.eE]+) ([-+0-9.eE]+) ([-+0-9.eE]+) ([-+0-9.eE]+)\s*$", re.M)
# A measure that finds no crossing is expected when a window holds too few periods: the deck
# then retries with a lower frequency guess, and a band that never oscillates fails in figures().
FAILURE = re.compile(r"(?im)^(?!error: measure)(?!.*meas tran .* failed!).*(\berror\b|simulation interrupted|timestep too small|aborted).*$")


def log(message):
    print(f"vco_drawn: {message}", flush=True)


def schematic_copy():
    """The schematic VCO renamed, so that it can sit beside the extracted one."""
    text = (ROOT / "circuits" / "vco.sp").read_text()
    text, opened = re.subn(r"(?im)^\.subckt\s+vco\s", ".subckt vco_schematic ", text)
    text, closed = re.subn(r"(?im)^\.ends\s+vco\s*$", ".ends vco_schematic", text)
    if opened != 1 or closed != 1:
        raise RuntimeError("circuits/vco.sp does not hold exactly one .subckt vco")
    return text


def testbench(tag, subcircuit):
    """Bias block, proportional and integral nodes and one VCO, with nets ending in _tag."""
    lines = f"""
xbias_{tag} vdda ib_pp_{tag} ib_ip_{tag} ib_rep_{tag} ib_vco_{tag} ib_buf_{tag} v_pref_{tag} v_preset_{tag} vdda vssa bias
xdpp_{tag} ib_pp_{tag} ib_pp_{tag} vdda vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xdip_{tag} ib_ip_{tag} ib_ip_{tag} vdda vdda sky130_fd_pr__pfet_01v8 w=80 l=2.5 nf=10 ad=11.6 as=13.92 pd=82.9 ps=99.48
xdrep_{tag} ib_rep_{tag} ib_rep_{tag} vdda vdda sky130_fd_pr__pfet_01v8 w=40 l=2.5 nf=1 ad=11.6 as=11.6 pd=80.6 ps=80.6
xdbuf_{tag} ib_buf_{tag} ib_buf_{tag} vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xr1_{tag} v_pref_{tag} r1_{tag} vssa sky130_fd_pr__res_xhigh_po_1p41 l=1.32
xr2_{tag} r1_{tag} r2_{tag} vssa sky130_fd_pr__res_xhigh_po_1p41 l=1.32
xr3_{tag} r2_{tag} r3_{tag} vssa sky130_fd_pr__res_xhigh_po_1p41 l=1.32
xr4_{tag} r3_{tag} vp_{tag} vssa sky130_fd_pr__res_xhigh_po_1p41 l=1.32
xcr_{tag} vp_{tag} vssa sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
vistep_{tag} viset_{tag} v_preset_{tag} {{viofs}}
xrvi_{tag} viset_{tag} vi_{tag} vssa sky130_fd_pr__res_xhigh_po_0p35 l=1.75
xcint_{tag} vssa vi_{tag} vssa vssa sky130_fd_pr__nfet_01v8 w=66 l=15 nf=4 ad=9.57 as=14.36 pd=67.16 ps=100.7
coutp_{tag} outp_{tag} 0 {LOAD}
coutn_{tag} outn_{tag} 0 {LOAD}
xvco_{tag} vp_{tag} vi_{tag} band3 band2 band1 band0 ib_vco_{tag} outp_{tag} outn_{tag} vdda vssa {subcircuit}
.ic v(outp_{tag})=0.49 v(outn_{tag})=0.41 v(xvco_{tag}.s1p)=0.41 v(xvco_{tag}.s1n)=0.49 v(xvco_{tag}.s2p)=0.45 v(xvco_{tag}.s2n)=0.45
"""
    return lines.strip()


def bands_wanted(text):
    """Bands named by VCO_DRAWN_BANDS ("all" or a comma list); CI's set when it is empty."""
    text = (text or "").strip()
    if not text:
        return list(CI_BANDS)
    if text == "all":
        return list(range(BANDS))
    bands = sorted({int(item) for item in text.split(",")})
    if any(band < 0 or band >= BANDS for band in bands):
        raise ValueError(f"bands must lie in 0..{BANDS - 1}: {text}")
    return bands


def deck(environment, bands):
    # Run 16 is band 0 with vi at the fast end of its window, run 17 band 0 beyond it, the others bands at v_preset.
    runs = [FAST_RUN, OVER_RUN] + list(bands)
    listing = "\n".join(f"let runlist[{index}] = {run}" for index, run in enumerate(runs))
    control = f"""
.control
set num_threads=1
set noaskquit

* read v_preset
* A plain op ignores .ic, so the level comes from the first point of a short transient.
tran 1p 2p
let level = v(v_preset_d)[0]
set vpreset = "$&level"
setplot const
destroy all
let vpreset = $vpreset
echo "v_preset_v = $&vpreset"

* run each band from the ring's start state
* A run lasts 16 periods of its guess. A ring counts as running when its swing over periods
* 11 to 16 is at least 0.1 V and no less than 0.95 of that over periods 7 to 10.
let fprev = 1.5e9
let runlist = vector({len(runs)})
{listing}
let index = 0
while index < {len(runs)}
  let run = runlist[index]
  let band = run
  let offset = 0
  if run = {FAST_RUN}
    let band = 0
    let offset = {VI_FAST} - vpreset
  end
  if run = {OVER_RUN}
    let band = 0
    let offset = {VI_OVER} - vpreset
  end
  let bit3 = floor(band/8)
  let bit2 = floor(band/4) - 2*floor(band/8)
  let bit1 = floor(band/2) - 2*floor(band/4)
  let bit0 = band - 2*floor(band/2)
  alterparam b3 = $&bit3
  alterparam b2 = $&bit2
  alterparam b1 = $&bit1
  alterparam b0 = $&bit0
  alterparam viofs = $&offset
  let attempt = 0
  let fd = 0
  let fs = 0
  let swing = 0
  while attempt < 3
    reset
    let period = 1/fprev
    let tmax = period/40
    let tearly = 6*period
    let tmid = 10*period
    let tstop = 16*period
    tran $&tmax $&tstop 0 $&tmax
    let vdd_drawn = v(outp_d)-v(outn_d)
    let vdd_schematic = v(outp_s)-v(outn_s)
    let early_d = 0
    let late_d = 0
    let early_s = 0
    let late_s = 0
    let t1 = -1
    let t2 = -1
    let t3 = -1
    let t4 = -1
    meas tran early_d pp vdd_drawn from=$&tearly to=$&tmid
    meas tran late_d pp vdd_drawn from=$&tmid to=$&tstop
    meas tran early_s pp vdd_schematic from=$&tearly to=$&tmid
    meas tran late_s pp vdd_schematic from=$&tmid to=$&tstop
    meas tran t1 when vdd_drawn=0 rise=1 td=$&tmid
    meas tran t2 when vdd_drawn=0 rise=3 td=$&tmid
    meas tran t3 when vdd_schematic=0 rise=1 td=$&tmid
    meas tran t4 when vdd_schematic=0 rise=3 td=$&tmid
    let fd = 0
    let fs = 0
    if t2 > t1
      let fd = 2/(t2-t1)
    end
    if t4 > t3
      let fs = 2/(t4-t3)
    end
    let dead = 0
    if late_d < 0.1 | late_d < 0.95*early_d
      let fd = 0
      let dead = 1
    end
    if late_s < 0.1 | late_s < 0.95*early_s
      let fs = 0
      let dead = 1
    end
    set fdnow = "$&fd"
    set fsnow = "$&fs"
    set swingnow = "$&late_d"
    set deadnow = "$&dead"
    setplot const
    destroy all
    let fd = $fdnow
    let fs = $fsnow
    let swing = $swingnow
    if $deadnow = 1
      let attempt = 3
    else
      if fd > 0 & fs > 0
        let attempt = 3
      else
        let fprev = fprev/1.6
        let attempt = attempt + 1
      end
    end
  end
  echo "result $&run $&offset $&fd $&fs $&swing"
  if fd > 0
    let fprev = 1.05*fd
  end
  let index = index + 1
end
rusage all
.endc
"""
    lines = [
        "* drawn VCO against its schematic",
        f".include {environment['SIGNOFF_HEADER']}",
        f".include {environment['SIGNOFF_NETLIST']}",
        ".include vco_schematic.sp",
        f".include {ROOT / 'circuits' / 'bias.sp'}",
        ".param b3=0 b2=0 b1=0 b0=0 viofs=0",
        ".option method=trap gminsteps=40",
        "vsupply vdda 0 {vdd}",
        "vground vssa 0 0",
        "vband3 b3source 0 {b3*vdd}",
        "vband2 b2source 0 {b2*vdd}",
        "vband1 b1source 0 {b1*vdd}",
        "vband0 b0source 0 {b0*vdd}",
        "rband3 b3source band3 1k",
        "rband2 b2source band2 1k",
        "rband1 b1source band1 1k",
        "rband0 b0source band0 1k",
        testbench("d", "vco"),
        testbench("s", "vco_schematic"),
        control.strip(),
        ".end",
    ]
    return "\n".join(lines) + "\n"


def figures(text, bands=range(BANDS)):
    """Figures from the ngspice log: fmax, the run beyond the window and the drawn-to-schematic ratio of each band asked for."""
    runs = {}
    for match in RESULT.finditer(text):
        runs[int(match.group(1))] = tuple(float(match.group(index)) for index in (3, 4, 5))
    missing = [run for run in list(bands) + [FAST_RUN, OVER_RUN] if run not in runs]
    if missing:
        raise RuntimeError(f"no result for runs {missing}")
    values = {}
    for band in bands:
        drawn, schematic, _ = runs[band]
        if drawn <= 0 or schematic <= 0:
            raise RuntimeError(f"band {band} did not oscillate at v_preset (drawn {drawn:g}, schematic {schematic:g})")
        values[f"f_band{band}_ghz"] = drawn / 1e9
        values[f"ratio_band{band}"] = drawn / schematic
    drawn, schematic, swing = runs[FAST_RUN]
    if drawn <= 0 or schematic <= 0:
        raise RuntimeError("band 0 did not oscillate at the fast end of the vi window")
    values["fmax_ghz"] = drawn / 1e9
    values["fmax_schematic_ghz"] = schematic / 1e9
    values["ratio_fmax"] = drawn / schematic
    values["swing_fmax_v"] = swing
    drawn, _, swing = runs[OVER_RUN]
    if drawn <= 0:
        raise RuntimeError(f"band 0 of the drawn ring did not keep oscillating with vi at {VI_OVER} V")
    values["f_over_ghz"] = drawn / 1e9
    values["swing_over_v"] = swing
    return values


def main():
    environment = os.environ
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER"):
        if key not in environment:
            raise SystemExit(f"vco_drawn: {key} is not set")
    folder = Path(environment["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "vco_schematic.sp").write_text(schematic_copy())
    bands = bands_wanted(environment.get("VCO_DRAWN_BANDS"))
    (folder / "vco_drawn.sp").write_text(deck(environment, bands))
    log(f"{environment['SIGNOFF_CORNER']}: bands {bands} at v_preset and band 0 at vi = {VI_FAST} and {VI_OVER} V, drawn and schematic")
    result = subprocess.run(["ngspice", "-b", "vco_drawn.sp"], cwd=folder, capture_output=True, text=True)
    text = result.stdout + result.stderr
    (folder / "vco_drawn.log").write_text(text)
    failure = FAILURE.search(text)
    if result.returncode != 0 or failure:
        reason = failure.group(0) if failure else f"exit {result.returncode}"
        raise SystemExit(f"vco_drawn: ngspice failed: {reason}")
    for name, value in figures(text, bands).items():
        print(f"{name} = {value:.4f}")
    cpu = re.search(r"(?m)^Total analysis time \(seconds\) = ([0-9.]+)", text)
    if cpu:
        log(f"analysis time {float(cpu.group(1)):.0f} s")


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
# Loop gain and behavioural loop

import argparse
import cmath
import dataclasses
import math
import re
import resource
import subprocess
import sys
from pathlib import Path

MODEL_DIR = Path(__file__).resolve().parent
DECK = MODEL_DIR / "loop_behavioural.sp"
OSCILLATOR = MODEL_DIR / "oscillator.va"
DEFAULT_RUN_DIR = Path(__file__).resolve().parents[1] / "build" / "model"

LOOP_FIGURES = ("static_error_ps", "lock_time_us", "locked_cycles",
                "overlap_ps", "missing_edges")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class ModelError(RuntimeError):
    pass


@dataclasses.dataclass(frozen=True)
class LoopParameters:
    ip: float = 80e-6
    ii: float = 8e-6
    r: float = 8e3
    cr: float = 2e-12
    cint: float = 7.5e-12
    kp_per_hz: float = 0.4
    ki_per_hz: float = 0.6
    fref: float = 50e6
    n: int = 20

    @property
    def fout(self):
        return self.n * self.fref

    @property
    def kp(self):
        return self.kp_per_hz * self.fout

    @property
    def ki(self):
        return self.ki_per_hz * self.fout

    @property
    def tref(self):
        return 1 / self.fref


# open-loop gain
# Ip/(2 pi) A/rad from the PFD and 2 pi K rad/s/V from the oscillator
# cancel, so K stays in Hz/V here.
def open_loop_gain(p, s):
    proportional = p.ip * p.r * p.kp / (1 + s * p.r * p.cr)
    integral = p.ii * p.ki / (s * p.cint)
    return (proportional + integral) / (p.n * s) * cmath.exp(-s * p.tref / 2)


def magnitude(p, f):
    return abs(open_loop_gain(p, 2j * math.pi * f))


# crossover by bisection in log frequency
def unity_gain_frequency(p, low=1e2, high=1e10):
    if not magnitude(p, low) > 1 > magnitude(p, high):
        raise ModelError(f"no unity-gain crossing between {low:g} and {high:g} Hz")
    for _ in range(200):
        middle = math.sqrt(low * high)
        if magnitude(p, middle) > 1:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


# margin from the phase of each factor
# Summing the factors avoids the wrap of the principal value once the delay
# takes the phase below -180 degrees.
def phase_margin(p, f):
    s = 2j * math.pi * f
    filter_phase = cmath.phase(p.ip * p.r * p.kp / (1 + s * p.r * p.cr)
                               + p.ii * p.ki / (s * p.cint))
    delay_phase = -2 * math.pi * f * p.tref / 2
    return 180 + math.degrees(filter_phase + delay_phase) - 90


def bandwidth_and_margin(p):
    fc = unity_gain_frequency(p)
    return fc / 1e6, phase_margin(p, fc)


def loop_figures(p):
    figures = {}
    for n in (10, 20):
        bandwidth, margin = bandwidth_and_margin(dataclasses.replace(p, n=n))
        figures[f"bw_n{n}_mhz"] = bandwidth
        figures[f"pm_n{n}_deg"] = margin
    return figures


# deck parameters from loop parameters
def deck_parameters(p):
    return {"n": p.n, "fref": p.fref, "f0": p.fout, "kp": p.kp, "ki": p.ki,
            "ip": p.ip, "ii": p.ii, "r": p.r, "cr": p.cr, "cint": p.cint}


def set_deck_parameters(text, values):
    for name, value in values.items():
        pattern = re.compile(rf"^(\.param\b.*?\s){re.escape(name)}=\S+",
                             re.MULTILINE | re.IGNORECASE)
        text, count = pattern.subn(rf"\g<1>{name}={value:.9g}", text)
        if count != 1:
            raise ModelError(f"deck has {count} .param entries for {name}")
    return text


def parse_figures(log, names=LOOP_FIGURES):
    figures = {}
    for line in log.splitlines():
        head = line.split("=")[0].strip()
        if head not in names:
            continue
        match = re.fullmatch(rf"\s*(\w+)\s*=\s*({NUMBER})\s*", line)
        if not match:
            raise ModelError(f"garbled figure line: {line!r}")
        value = float(match.group(2))
        if not math.isfinite(value):
            raise ModelError(f"non-finite figure: {line!r}")
        if head in figures:
            raise ModelError(f"figure {head} printed twice")
        figures[head] = value
    missing = [name for name in names if name not in figures]
    if missing:
        raise ModelError("figures missing from ngspice output: " + ", ".join(missing))
    return figures


def compile_oscillator(run_dir):
    osdi = run_dir / "oscillator.osdi"
    if osdi.exists() and osdi.stat().st_mtime >= OSCILLATOR.stat().st_mtime:
        return osdi
    print(f"compiling {OSCILLATOR.name}", flush=True)
    result = subprocess.run(["openvaf", str(OSCILLATOR), "-o", str(osdi)],
                            capture_output=True, text=True)
    if result.returncode != 0 or not osdi.exists():
        raise ModelError("openvaf failed:\n" + result.stdout + result.stderr)
    return osdi


def run_ngspice(deck_path, run_dir):
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=run_dir,
                            capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    log = result.stdout + result.stderr
    (run_dir / (deck_path.stem + ".log")).write_text(log)
    if result.returncode != 0 or "couldn't be loaded" in log:
        tail = "\n".join(log.splitlines()[-20:])
        raise ModelError(f"ngspice exited with {result.returncode}:\n{tail}")
    return log, cpu


# closed loop in ngspice
def simulate_loop(values, run_dir=DEFAULT_RUN_DIR):
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    osdi = compile_oscillator(run_dir)

    # point pre_osdi at the compiled model
    text = set_deck_parameters(DECK.read_text(), values)
    text, count = re.subn(r"^pre_osdi\s+\S+", f"pre_osdi {osdi}", text, flags=re.MULTILINE)
    if count != 1:
        raise ModelError("deck must hold exactly one pre_osdi line")
    deck_path = run_dir / DECK.name
    deck_path.write_text(text)

    print(f"running ngspice on {deck_path}", flush=True)
    log, cpu = run_ngspice(deck_path, run_dir)
    try:
        figures = parse_figures(log)
    except ModelError as error:
        tail = "\n".join(log.splitlines()[-20:])
        raise ModelError(f"{error}\nlast lines of the log:\n{tail}") from error
    if figures["missing_edges"]:
        raise ModelError("an edge of ref or fb is missing from the run")
    if figures["locked_cycles"] == 0:
        print("warning: the loop did not lock within the run", file=sys.stderr, flush=True)
    figures["ngspice_cpu_s"] = cpu
    return figures


def parse_assignment(text):
    name, _, value = text.partition("=")
    try:
        return name.strip(), float(value)
    except ValueError:
        raise argparse.ArgumentTypeError(f"expected name=value, got {text!r}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Bandwidth, margin and behavioural loop of bearclk")
    parser.add_argument("--simulate", action="store_true", help="also run the behavioural loop")
    parser.add_argument("--set", action="append", default=[], type=parse_assignment,
                        metavar="NAME=VALUE", help="override a .param of the deck")
    parser.add_argument("--n", type=int, default=20, help="division ratio of the simulated loop")
    parser.add_argument("--run-dir", type=Path, default=DEFAULT_RUN_DIR)
    args = parser.parse_args(argv)

    try:
        # compute bandwidth and margin
        p = LoopParameters()
        print("computing loop gain", flush=True)
        for name, value in loop_figures(p).items():
            print(f"{name} = {value:.4g}")

        # run the closed loop
        if args.simulate:
            values = deck_parameters(dataclasses.replace(p, n=args.n))
            values.update(dict(args.set))
            for name, value in simulate_loop(values, args.run_dir).items():
                print(f"{name} = {value:.4g}")
    except ModelError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

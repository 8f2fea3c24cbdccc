#!/usr/bin/env python3
# Loop gain

import cmath
import dataclasses
import math
import sys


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


def main():
    print("computing the first-cut loop gain", flush=True)
    for name, value in loop_figures(LoopParameters()).items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

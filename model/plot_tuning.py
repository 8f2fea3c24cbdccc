#!/usr/bin/env python3
# Tuning curves plot

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
from params import Fit  # noqa: E402

CORNERS = ("tt", "ss_hot", "ff_cold", "ff_hot")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plot the band curves of the kept fits")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS))
    parser.add_argument("--fits", type=Path, default=ROOT / "model" / "fits")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "plots" / "tuning_curves.png")
    parser.add_argument("--label", default="model bench band sweeps")
    args = parser.parse_args(argv)

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    # read every corner first, so a missing fit stops the plot
    fits = {}
    for corner in args.corners:
        path = args.fits / f"{corner}.json"
        print(f"reading {path}", flush=True)
        fits[corner] = Fit.from_json(path)

    # one panel a corner, every band
    columns = 2
    rows = (len(fits) + columns - 1) // columns
    figure, axes = plt.subplots(rows, columns, figsize=(8, 3.2 * rows), sharex=True, sharey=True,
                                squeeze=False)
    colours = plt.cm.viridis
    for axis, (corner, fit) in zip(axes.flat, fits.items()):
        for curve in fit.bands:
            axis.plot(curve.vi, [f / 1e9 for f in curve.freq_hz], marker="o", markersize=2.5,
                      linewidth=1, color=colours(curve.band / 15))
        for target in (0.5, 1.0):
            axis.axhline(target, color="grey", linewidth=0.8, linestyle="--")
        axis.axvline(fit.v_preset, color="grey", linewidth=0.8, linestyle=":")
        axis.set_title(f"{corner}, {fit.vdd:.2f} V, {fit.temp:.0f} C", fontsize=9)
        axis.grid(True, linewidth=0.3)
    for axis in axes.flat[len(fits):]:
        axis.set_visible(False)
    for axis in axes[-1]:
        axis.set_xlabel("vi (V), vp at v_pref")
    for axis in axes[:, 0]:
        axis.set_ylabel("frequency (GHz)")
    figure.suptitle(f"VCO bands 0 (top) to 15, {args.label}", fontsize=10)
    figure.tight_layout()

    # write a small PNG
    args.out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.out, dpi=90, metadata={"Software": "model/plot_tuning.py"})
    print(f"wrote {args.out}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())

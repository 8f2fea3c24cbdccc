#!/usr/bin/env python3
# Phase noise plot

import argparse
import sys
from pathlib import Path

import numpy as np


def read_table(path):
    path = Path(path)
    if not path.is_file():
        raise SystemExit(f"noise_plot: {path}: no such table")
    lines = path.read_text().splitlines()
    names = lines[0].split()
    if len(lines) < 3 or names[0] != "frequency":
        raise SystemExit(f"noise_plot: {path}: not a phase noise table")
    try:
        table = np.array([[float(field) for field in line.split()] for line in lines[1:]])
    except ValueError:
        raise SystemExit(f"noise_plot: {path}: a row is short or not numeric") from None
    if table.shape[1] != len(names) or not np.all(np.isfinite(table)):
        raise SystemExit(f"noise_plot: {path}: garbled table")
    return names, table


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plot the closed-loop phase noise by source")
    parser.add_argument("table", type=Path)
    parser.add_argument("out", type=Path)
    parser.add_argument("--label", default="noise bench, tt, estimate")
    args = parser.parse_args(argv)

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    print(f"reading {args.table}", flush=True)
    names, table = read_table(args.table)

    # one line a source, the total on top
    figure, axis = plt.subplots(figsize=(6, 3.8))
    for column, name in enumerate(names[1:], start=1):
        style = {"color": "black", "linewidth": 2} if name == "total" else {"linewidth": 1}
        axis.semilogx(table[:, 0], table[:, column], label=name.replace("_", " "), **style)
    axis.set_xlim(1e4, 2.5e7)
    axis.set_ylim(max(-180, table[:, 1:].min() - 5), table[:, 1:].max() + 5)
    axis.set_xlabel("offset from 1.0 GHz (Hz)")
    axis.set_ylabel("L(f) (dBc/Hz)")
    axis.set_title(f"Closed-loop phase noise by source ({args.label})", fontsize=9)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    args.out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.out, dpi=80)
    print(f"wrote {args.out}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())

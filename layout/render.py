#!/usr/bin/env python3
# VCO layout picture

import argparse
import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[1]
LAYERS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"


def main():
    parser = argparse.ArgumentParser(description="Render the VCO layout to a PNG.")
    parser.add_argument("--gds", default=str(ROOT / "build/layout/vco.gds"))
    parser.add_argument("--out", default=str(ROOT / "doc/plots/vco_layout.png"))
    parser.add_argument("--width", type=int, default=800)
    args = parser.parse_args()

    gds = Path(args.gds)
    if not gds.is_file():
        sys.exit(f"render: {gds} is missing; run make layout first")
    print(f"render: reading {gds}", flush=True)

    # Load the kit's layer colours and show every level of the hierarchy
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    if LAYERS.is_file():
        view.load_layer_props(str(LAYERS))
    view.max_hier()
    view.zoom_fit()

    box = view.active_cellview().cell.dbbox()
    height = max(1, round(args.width * box.height() / box.width()))
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    view.save_image(args.out, args.width, height)
    print(f"render: wrote {args.out} ({args.width} x {height} px, {Path(args.out).stat().st_size // 1024} kB)", flush=True)


if __name__ == "__main__":
    main()

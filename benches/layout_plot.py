#!/usr/bin/env python3
"""Picture of the controller's routed layout from the flow's final GDS (makes doc/controller_layout.png)."""

import argparse
import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "flow" / "results" / "asap7" / "gigainject_ctrl" / "base" / "6_final.gds"

# routing metal and the cells' own M1, drawn layers only
SHOWN = {(19, 0), (20, 0), (30, 0), (40, 0), (50, 0), (60, 0), (70, 0), (235, 5)}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", type=Path, default=GDS)
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "controller_layout.png")
    parser.add_argument("--pixels", type=int, default=640)
    args = parser.parse_args()
    if not args.gds.is_file():
        print(f"layout plot: {args.gds} is missing (run make flow)", file=sys.stderr)
        return 1
    layers = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms" / "asap7" / "KLayout" / "asap7.lyp"
    if not layers.is_file():
        print(f"layout plot: {layers} is missing", file=sys.stderr)
        return 1

    view = lay.LayoutView()
    view.load_layout(str(args.gds), True)
    view.load_layer_props(str(layers))
    view.max_hier()
    view.set_config("text-visible", "false")
    layer = view.begin_layers()
    while not layer.at_end():
        node = layer.current()
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
        layer.next()
    view.zoom_fit()
    view.save_image(str(args.out), args.pixels, args.pixels)
    return 0


if __name__ == "__main__":
    sys.exit(main())

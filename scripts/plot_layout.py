#!/usr/bin/env python3
# ============================================================================
# plot_layout.py  -  small PNG view of a drawn leaf
# ============================================================================
import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay


def main():
    parser = argparse.ArgumentParser(description="render a GDS cell to PNG")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=800)
    args = parser.parse_args()

    if not os.path.isfile(args.gds):
        sys.exit(f"plot_layout: no layout {args.gds}")
    layers = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                          "sky130A/libs.tech/klayout/tech/sky130A.lyp")

    view = lay.LayoutView()
    view.load_layout(args.gds, True)
    if os.path.isfile(layers):
        view.load_layer_props(layers)
    view.max_hier()
    view.zoom_fit()

    layout = view.cellview(0).layout()
    top = view.cellview(0).cell
    if top is None or top.bbox().empty():
        sys.exit(f"plot_layout: {args.gds} has no drawn cell")
    box = top.dbbox()
    height = max(200, int(args.width * box.height() / max(box.width(), 1e-9)))
    view.save_image(args.png, args.width, min(height, 2 * args.width))
    print(f"plot_layout: {top.name} {box.width():.1f} x {box.height():.1f} um "
          f"({layout.dbu} um grid) -> {args.png}")


if __name__ == "__main__":
    main()

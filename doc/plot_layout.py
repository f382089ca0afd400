#!/usr/bin/env python3
#==============================================================================
# plot_layout.py -- small PNG of a drawn cell
#==============================================================================

import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay

LAYER_PROPERTIES = "sky130A/libs.tech/klayout/tech/sky130A.lyp"


def main():
    parser = argparse.ArgumentParser(description="Render a layout to PNG")
    parser.add_argument("layout")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=800)
    args = parser.parse_args()

    if not os.path.isfile(args.layout):
        print(f"no layout {args.layout}", file=sys.stderr)
        return 1

    view = lay.LayoutView()
    view.load_layout(args.layout, True)
    view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), LAYER_PROPERTIES))
    view.max_hier()
    view.zoom_fit()

    # Height follows the cell's aspect, so the PNG stays small
    box = view.cellview(0).layout().top_cell().dbbox()
    height = max(200, int(args.width * box.height() / max(box.width(), 1e-9)))
    view.save_image(args.png, args.width, min(height, 2 * args.width))
    return 0


if __name__ == "__main__":
    sys.exit(main())

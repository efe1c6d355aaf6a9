#!/usr/bin/env python3
"""Render a GDS to a PNG with the kit's KLayout layer colours: layout_png.py GDS PNG [WIDTH]."""
import os
import sys

import klayout.lay as lay


def main():
    if len(sys.argv) < 3:
        sys.exit("usage: layout_png.py GDS PNG [WIDTH]")
    gds, png = sys.argv[1], sys.argv[2]
    width = int(sys.argv[3]) if len(sys.argv) > 3 else 600
    layers = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(layers)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")

    # keep the aspect of the cell, with a small margin
    box = view.cellview(0).layout().top_cell().dbbox().enlarged(2.0, 2.0)
    height = max(1, round(width * box.height() / box.width()))
    view.resize(width, height)
    view.zoom_box(box)
    view.save_image(png, width, height)


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""Renders a GDS to a PNG with the kit's layer colours, for the datasheet."""

import os
import sys

import klayout.lay as lay


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: render_layout.py CELL.gds OUT.png")
    gds, png = argv[1:]
    if not os.path.exists(gds):
        sys.exit(f"missing {gds}")
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.set_config("background-color", "#ffffff")
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 700, 800)


if __name__ == "__main__":
    main(sys.argv)

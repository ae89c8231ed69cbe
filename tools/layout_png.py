#!/usr/bin/env python3
# ==============================================================================
# layout_png.py   PNG view of a drawn block's GDS
# ==============================================================================
"""Usage: layout_png.py LAYOUT.gds OUT.png [--width PIXELS]

Draws the top cell with the kit's layer colours, for the datasheet."""

import os
import sys

import klayout.db as db
import klayout.lay as lay


def main(argv):
    if len(argv) < 3:
        sys.exit(__doc__)
    gds, png = argv[1], argv[2]
    width = int(argv[argv.index("--width") + 1]) if "--width" in argv else 800
    if not os.path.isfile(gds):
        sys.exit(f"layout_png: no layout {gds}")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    index = view.load_layout(gds, True)
    layers = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                          "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    if os.path.isfile(layers):
        view.load_layer_props(layers)
    view.max_hier()
    view.zoom_fit()

    box = view.cellview(index).layout().top_cell().dbbox()
    height = max(200, int(width * box.height() / max(box.width(), 1e-3)))
    view.save_image(png, width, height)
    print(f"layout_png: {png}, {width} x {height} pixels, "
          f"{box.width():.1f} x {box.height():.1f} um")


if __name__ == "__main__":
    main(sys.argv)

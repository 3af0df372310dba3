"""Draws the modulator core's layout from its built GDS into a PNG for the datasheet."""

import os
import sys

import klayout.db as db
import klayout.lay as lay


def main(argv):
    if len(argv) != 3:
        print("usage: core_layout.py LAYOUT.gds OUT.png")
        return 2
    gds, png = argv[1], argv[2]
    if not os.path.exists(gds):
        print(f"core_layout: no layout at {gds}; run make gds first")
        return 1

    view = lay.LayoutView()
    view.load_layout(gds, 0)
    colours = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if os.path.exists(colours):
        view.load_layer_props(colours)
    view.max_hier()
    view.zoom_fit()

    # the image keeps the layout's own aspect ratio
    box = view.active_cellview().cell.dbbox()
    width = 1400
    height = max(200, int(width * box.height() / box.width()))
    view.save_image(png, width, height)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

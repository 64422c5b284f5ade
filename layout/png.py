#!/usr/bin/env python3
import os
import sys

import klayout.lay as lay

WIDTH, HEIGHT = 1000, 1100


def main(argv):
    if len(argv) not in (3, 4):
        sys.exit("usage: python3 layout/png.py IN.gds OUT.png [CELL]")
    source, target = argv[1], argv[2]
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(source, True)
    colours = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if os.path.exists(colours):
        view.load_layer_props(colours)
    if len(argv) == 4:
        view.select_cell(view.active_cellview().layout().cell(argv[3]).cell_index(), 0)
    view.max_hier()
    view.zoom_fit()
    view.save_image(target, WIDTH, HEIGHT)


if __name__ == "__main__":
    main(sys.argv)

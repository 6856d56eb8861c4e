"""Render a GDS to PNG with the PDK's KLayout layer colours.

    $PYTHON_EXE scripts/layout_png.py build/layout/dtc.gds doc/img/dtc_layout.png
"""

import os
import sys

import klayout.lay as lay

WIDTH = 1600


def main():
    gds, png = sys.argv[1], sys.argv[2]
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds)
    view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                       "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    box = view.cellview(0).layout().top_cell().dbbox()
    height = max(200, int(WIDTH * box.height() / box.width()))
    view.resize(WIDTH, height)
    view.zoom_box(box.enlarged(1.0, 1.0))
    view.save_image(png, WIDTH, height)


if __name__ == "__main__":
    main()

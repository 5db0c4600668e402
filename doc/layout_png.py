#!/usr/bin/env python3
"""Generates the doc/*_layout.png pictures: layout_png.py build/layout/CELL.gds doc/CELL_layout.png"""

import os
import sys

import klayout.lay as lay

# Wells, implants and the kit's marker layers are hidden, because over a small
# block they cover the devices and the wiring that the picture is for.
HIDDEN = {(31, 0), (32, 0), (14, 0), (7, 0), (40, 0), (51, 0), (63, 0)}
SIDE_PX = 1000  # the longer side, which keeps a picture near 100 kB


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: layout_png.py CELL.gds OUT.png")
    gds, png = sys.argv[1], sys.argv[2]
    properties = os.path.join(os.environ["PDK_ROOT"],
                              "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds, True)
    view.load_layer_props(properties)
    view.max_hier()

    layout = view.cellview(0).layout()
    for node in view.each_layer():
        info = layout.get_info(node.layer_index()) if node.layer_index() >= 0 else None
        if info is not None and (info.layer, info.datatype) in HIDDEN:
            node.visible = False
    box = view.active_cellview().cell.dbbox().enlarged(0.5, 0.5)
    scale = SIDE_PX / max(box.width(), box.height())
    width_px = max(1, round(box.width() * scale))
    height_px = max(1, round(box.height() * scale))
    view.save_image_with_options(png, width_px, height_px, 1, 1, 0, box, False)


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
import os
import sys

import klayout.lay as lay

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
LAYERS = f"{PDK_ROOT}/sky130A/libs.tech/klayout/tech/sky130A.lyp"

# nwell, diffusion, poly, met1, met2, met3
SHOWN = {(64, 20), (65, 20), (66, 20), (68, 20), (69, 20), (70, 20)}


# the picture keeps the block's aspect within these bounds (pixels)
LONG_SIDE = 1200
SHORT_SIDE_MIN = 300


def picture_size(box):
    if box.height() >= box.width():
        return max(SHORT_SIDE_MIN, round(LONG_SIDE * box.width() / box.height())), LONG_SIDE
    return LONG_SIDE, max(SHORT_SIDE_MIN, round(LONG_SIDE * box.height() / box.width()))


def main(gds, png):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    width, height = picture_size(view.active_cellview().layout().top_cell().bbox())
    view.load_layer_props(LAYERS)
    for layer in view.each_layer():
        source = layer.source_layer, layer.source_datatype
        layer.visible = source in SHOWN
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, width, height)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])

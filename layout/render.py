#!/usr/bin/env python3
import argparse
import json
import os

import klayout.db as db
import klayout.lay as lay

from lumba_draw import LAYERS

PLOT = [
    ("nwell", "#dcebdc", 0),
    ("diff", "#8fcf8f", 0),
    ("tap", "#2f7f2f", 0),
    ("poly", "#d03030", 8),
    ("rpm", "#9c6a2c", 1),
    ("capm", "#c8c890", 0),
    ("met1", "#3a70d8", 4),
    ("met2", "#e08a20", 9),
    ("met3", "#20a8a8", 5),
    ("met4", "#b040b0", 7),
    ("met5", "#909090", 2),
]
PIXELS_PER_UM = 24
MAX_PIXELS = 3000


def render(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, 0)
    view.max_hier()
    view.clear_layers()
    for name, colour, pattern in PLOT:
        entry = lay.LayerPropertiesNode()
        entry.source = "%d/%d@1" % LAYERS[name]
        entry.fill_color = int(colour[1:], 16)
        entry.frame_color = int(colour[1:], 16)
        entry.dither_pattern = pattern
        entry.transparent = False
        view.insert_layer(view.end_layers(), entry)
    cell = view.active_cellview().cell
    box = cell.dbbox()
    view.zoom_box(box)
    scale = min(PIXELS_PER_UM, MAX_PIXELS / box.width())
    view.save_image(png, max(200, int(box.width() * scale)), max(200, int(box.height() * scale)))
    instances = []
    for instance in cell.each_inst():
        place = instance.dbbox()
        instances.append({"name": instance.cell.name, "box": [place.left - box.left, place.bottom - box.bottom,
                                                              place.right - box.left, place.top - box.bottom]})
    return box, instances


# one image a block and its outline, for the plot of the datasheet
def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("out")
    parser.add_argument("gds", nargs="+")
    args = parser.parse_args()
    blocks = []
    for gds in args.gds:
        name = os.path.splitext(os.path.basename(gds))[0]
        png = os.path.join(args.out, name + ".png")
        box, instances = render(gds, png)
        blocks.append({"name": name, "png": png, "width_um": box.width(), "height_um": box.height(),
                       "instances": instances})
    with open(os.path.join(args.out, "blocks.json"), "w") as handle:
        json.dump(blocks, handle, indent=1)


if __name__ == "__main__":
    main()

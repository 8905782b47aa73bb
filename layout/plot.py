#!/usr/bin/env python3
"""Picture of a drawn block for the datasheet: plot.py build/gds/core.gds doc/core_layout.png"""

import sys

import klayout.db as db
import klayout.lay as lay

# wells, diffusion, poly and metals, lowest first
LAYERS = [
    ("31/0", 0xd8e8d0, "NWell"), ("1/0", 0x2e8b57, "Activ"), ("5/0", 0xc0392b, "GatPoly"), ("128/0", 0xe67e22, "PolyRes"),
    ("8/0", 0x1f4e9c, "Metal1"), ("10/0", 0x8e44ad, "Metal2"), ("30/0", 0xd35400, "Metal3"),
    ("50/0", 0x16a085, "Metal4"), ("67/0", 0x7f8c8d, "Metal5"), ("36/0", 0xf1c40f, "MIM"),
    ("126/0", 0x34495e, "TopMetal1"),
]


def main(gds, png, width=900):
    layout = db.Layout()
    layout.read(gds)
    box = layout.top_cell().dbbox()

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(gds, False)
    view.clear_layers()
    for source, color, name in LAYERS:
        properties = lay.LayerProperties()
        properties.source = source
        properties.name = name
        properties.fill_color = color
        properties.frame_color = color
        properties.dither_pattern = 0 if name == "NWell" else 5
        view.insert_layer(view.end_layers(), properties)
    view.max_hier()
    height = int(width * box.height() / box.width())
    view.save_image_with_options(png, width, height, 0, 0, 0, box.enlarged(2, 2), False)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot.py BLOCK.gds OUT.png")
    main(sys.argv[1], sys.argv[2])

"""Render the drawn core to a PNG: plot.py [GDS [PNG]]"""

import sys

import klayout.db as db
import klayout.lay as lay

GDS = sys.argv[1] if len(sys.argv) > 1 else "build/layout/golar_core.gds"
PNG = sys.argv[2] if len(sys.argv) > 2 else "doc/golar_core_layout.png"
WIDTH = 800
TITLE = (1000, 0)

# GDS layer, name, colour, dither pattern (0 solid, 1 hollow, 5 and up hatched)
LAYERS = [
    ((64, 20), "nwell", 0xB8D8B0, 1),
    ((65, 20), "diff", 0x2E9E3E, 0),
    ((65, 44), "tap", 0x7FC77F, 0),
    ((66, 20), "poly", 0xD03030, 0),
    ((67, 20), "li1", 0x7FB2E5, 5),
    ((68, 20), "met1", 0x2040C0, 9),
    ((69, 20), "met2", 0xC040C0, 10),
    ((70, 20), "met3", 0xE08A1E, 12),
    ((71, 20), "met4", 0x8A6A20, 13),
    ((72, 20), "met5", 0x2AA198, 14),
    ((89, 44), "capm", 0xF2D22E, 1),
    (TITLE, "title", 0x202020, 0),
]

view = lay.LayoutView()
view.load_layout(GDS)
layout = view.cellview(0).layout()
top = layout.top_cell()
box = top.bbox()

# title line above the cell, drawn as polygons so that it scales with the picture
text = f"{top.name}   {box.width() * layout.dbu:.1f} x {box.height() * layout.dbu:.1f} um   SKY130"
height = box.height() * layout.dbu / 30
title = db.TextGenerator.default_generator().text(text, layout.dbu, height / 0.7)
title.move(box.left, box.top + int(height / layout.dbu))
top.shapes(layout.layer(*TITLE)).insert(title)

view.clear_layers()
for (layer, datatype), name, colour, pattern in LAYERS:
    node = lay.LayerPropertiesNode()
    node.source = f"{layer}/{datatype}@1"
    node.name = name
    node.fill_color = colour
    node.frame_color = colour
    node.dither_pattern = pattern
    view.insert_layer(view.end_layers(), node)

view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()
frame = top.dbbox().enlarged(box.width() * layout.dbu / 40)
view.save_image_with_options(PNG, WIDTH, round(WIDTH * frame.height() / frame.width()),
                             0, 0, 0, frame, False)
print(f"plot: {PNG}")

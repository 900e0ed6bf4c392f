"""Render a drawn cell to a PNG with its pin labels, a layer legend and a scale bar: plot.py [GDS [PNG]]"""

import math
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

GDS = sys.argv[1] if len(sys.argv) > 1 else "build/layout/golar_core.gds"
PNG = sys.argv[2] if len(sys.argv) > 2 else "doc/golar_core_layout.png"
WIDTH = 900

# layers of the picture's own annotations, which no GDS of the kit uses
TITLE = (1000, 0)
PIN_TEXT = (1001, 0)
NET_TEXT = (1002, 0)
HALO = (1003, 0)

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
    ((235, 4), "prBoundary", 0x606060, 1),
    (TITLE, "title and scale", 0x202020, 0),
    (HALO, "behind internal labels", 0xFFFFFF, 0),
    (PIN_TEXT, "pins", 0x000000, 0),
    (NET_TEXT, "internal labels", 0x000000, 0),
]

# label and pin purposes of the kit's layers
LABEL_DATATYPE = 5
PIN_DATATYPE = 16
BOUNDARY = (235, 4)


def top_cell(layout, path):
    """The cell named after the file, else the one top cell; Magic writes the kit's devices as cells of their own."""
    named = layout.cell(Path(path).stem)
    if named is not None:
        return named
    tops = layout.top_cells()
    if len(tops) != 1:
        sys.exit(f"plot: {path} has {len(tops)} top cells and none named {Path(path).stem}")
    return tops[0]


def outline(layout, top):
    """The cell's prBoundary (um), or what is drawn where it has none.

    Shapes may stand out past the boundary, and the documents give the block's size from it.
    """
    index = layout.find_layer(*BOUNDARY)
    if index is not None and not top.shapes(index).is_empty():
        return db.Region(top.shapes(index)).bbox().to_dtype(layout.dbu)
    return top.dbbox()


def labels(layout, top, box):
    """Every text of the top cell on a label or pin layer: name, position (um) and whether it is a pin.

    A text is a pin where it lies on a pin shape or on the cell's boundary, because Magic writes
    a port as a label, with a pin shape only where the port was made on a pin layer.
    """
    dbu = layout.dbu
    edge = max(box.width(), box.height()) / 50
    found = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype not in (LABEL_DATATYPE, PIN_DATATYPE):
            continue
        pins = db.Region()
        pin_layer = layout.find_layer(info.layer, PIN_DATATYPE)
        if pin_layer is not None:
            pins = db.Region(top.begin_shapes_rec(pin_layer))
        for shape in top.shapes(index).each():
            if not shape.is_text():
                continue
            point = shape.text.trans.disp
            x, y = point.x * dbu, point.y * dbu
            on_pin = not pins.interacting(db.Region(db.Box(point, point).enlarged(1))).is_empty()
            at_boundary = min(x - box.left, box.right - x, y - box.bottom, box.top - y) <= edge
            found.append((shape.text.string, x, y, on_pin or at_boundary))
    return sorted(set(found), key=lambda label: (label[0], label[1], label[2]))


# KLayout's default bitmap font, which keeps the names' case, in pixels of the picture
CHARACTER_PX = 8
LINE_PX = 12


def text(name, x, y, halign, valign):
    label = db.DText(name, db.DTrans(db.DVector(x, y)))
    label.halign = halign
    label.valign = valign
    return label


def text_box(label, pixel):
    """Where a text of the bitmap font falls in the picture, which KLayout leaves out of the cell's box."""
    width, tall = len(label.string) * CHARACTER_PX * pixel, LINE_PX * pixel
    left = {db.HAlign.HAlignLeft: 0, db.HAlign.HAlignCenter: -width / 2, db.HAlign.HAlignRight: -width}[label.halign]
    bottom = {db.VAlign.VAlignBottom: 0, db.VAlign.VAlignCenter: -tall / 2, db.VAlign.VAlignTop: -tall}[label.valign]
    x, y = label.trans.disp.x, label.trans.disp.y
    return db.DBox(x + left, y + bottom, x + left + width, y + bottom + tall)


def side_of(box, x, y):
    distances = {"west": x - box.left, "east": box.right - x, "south": y - box.bottom, "north": box.top - y}
    return min(distances, key=distances.get)


def spread(positions, sizes, gap):
    """Positions along one edge, moved apart just enough that no two labels overlap."""
    order = sorted(range(len(positions)), key=lambda number: positions[number])
    placed = list(positions)
    for previous, number in zip(order, order[1:]):
        lowest = placed[previous] + (sizes[previous] + sizes[number]) / 2 + gap
        placed[number] = max(placed[number], lowest)
    return placed


def annotate_pins(layout, top, box, pins, pixel):
    """Each pin's name outside the nearest edge of the cell, with a leader to its position."""
    dbu = layout.dbu
    shapes = top.shapes(layout.layer(*PIN_TEXT))
    offset = 3 * LINE_PX * pixel
    tick = 2 * pixel
    align = {
        "west": (db.HAlign.HAlignRight, db.VAlign.VAlignCenter),
        "east": (db.HAlign.HAlignLeft, db.VAlign.VAlignCenter),
        "south": (db.HAlign.HAlignCenter, db.VAlign.VAlignTop),
        "north": (db.HAlign.HAlignCenter, db.VAlign.VAlignBottom),
    }

    by_side = {}
    for name, x, y in pins:
        by_side.setdefault(side_of(box, x, y), []).append((name, x, y))

    for side, entries in by_side.items():
        horizontal = side in ("south", "north")
        sizes = [(len(name) * CHARACTER_PX if horizontal else LINE_PX) * pixel for name, _, _ in entries]
        along = [x if horizontal else y for _, x, y in entries]
        placed = spread(along, sizes, CHARACTER_PX * pixel)

        for (name, x, y), position in zip(entries, placed):
            end = {
                "west": (box.left - offset, position),
                "east": (box.right + offset, position),
                "south": (position, box.bottom - offset),
                "north": (position, box.top + offset),
            }[side]
            shapes.insert(db.DPath([db.DPoint(x, y), db.DPoint(*end)], pixel).to_itype(dbu))
            shapes.insert(db.DBox(x - tick, y - tick, x + tick, y + tick).to_itype(dbu))
            away = {"west": (-tick, 0), "east": (tick, 0), "south": (0, -tick), "north": (0, tick)}[side]
            shapes.insert(text(name, end[0] + away[0], end[1] + away[1], *align[side]))


def annotate_nets(layout, top, nets, pixel):
    """Internal labels where they are drawn, a small marker and the name to its right."""
    dbu = layout.dbu
    shapes = top.shapes(layout.layer(*NET_TEXT))
    halo = top.shapes(layout.layer(*HALO))
    tick = 2 * pixel
    taken = []
    for name, x, y in sorted(nets, key=lambda net: (-net[2], net[1])):
        width, tall = len(name) * CHARACTER_PX * pixel, LINE_PX * pixel
        left, bottom = x + 2 * tick, y - tall / 2
        # step down past any earlier label that the name would overlap
        while any(left < right and other_left < left + width and bottom < upper and other_bottom < bottom + tall
                  for other_left, other_bottom, right, upper in taken):
            bottom -= tall
        taken.append((left, bottom, left + width, bottom + tall))
        shapes.insert(db.DBox(x - tick, y - tick, x + tick, y + tick).to_itype(dbu))
        label = text(name, left, bottom, db.HAlign.HAlignLeft, db.VAlign.VAlignBottom)
        halo.insert(text_box(label, pixel).enlarged(pixel, 0).to_itype(dbu))
        shapes.insert(label)


def scale_length(width):
    """The largest length of 1, 2 or 5 times a power of ten that is at most a quarter of the width."""
    exponent = math.floor(math.log10(width / 4))
    return max(step * 10 ** exponent for step in (1, 2, 5) if step * 10 ** exponent <= width / 4)


def annotate_scale_and_title(layout, top, core, pixel):
    """A scale bar under everything drawn so far, and the title line above it; returns the bar's length."""
    dbu = layout.dbu
    shapes = top.shapes(layout.layer(*TITLE))
    drawn = top.dbbox()

    length = scale_length(core.width())
    bar = drawn.bottom - 2 * LINE_PX * pixel
    shapes.insert(db.DBox(core.left, bar - 2 * pixel, core.left + length, bar + 2 * pixel).to_itype(dbu))
    for x in (core.left, core.left + length):
        shapes.insert(db.DBox(x - pixel, bar - 6 * pixel, x + pixel, bar + 6 * pixel).to_itype(dbu))
    shapes.insert(text(f"{length:g} um", core.left + length + CHARACTER_PX * pixel, bar,
                       db.HAlign.HAlignLeft, db.VAlign.VAlignCenter))

    title = f"{top.name}   {core.width():.1f} x {core.height():.1f} um   SKY130"
    shapes.insert(text(title, core.left, drawn.top + LINE_PX * pixel, db.HAlign.HAlignLeft, db.VAlign.VAlignBottom))
    return length


def drawn_layers(layout, top):
    """The entries of LAYERS that hold a shape anywhere in the cell, in the table's order."""
    present = []
    for (layer, datatype), name, _, _ in LAYERS:
        if (layer, datatype) in (TITLE, PIN_TEXT, NET_TEXT, HALO):
            continue
        index = layout.find_layer(layer, datatype)
        if index is not None and not top.begin_shapes_rec(index).at_end():
            present.append(((layer, datatype), name))
    return present


def annotate_legend(layout, top, core, present, pixel):
    """One swatch a drawn layer, on the layer itself so that it takes the layer's own fill, in rows under everything."""
    dbu = layout.dbu
    names = top.shapes(layout.layer(*TITLE))
    swatch = 2 * CHARACTER_PX * pixel
    gap = 2 * CHARACTER_PX * pixel
    widest = max(len(name) for _, name in present) * CHARACTER_PX * pixel
    step = swatch + CHARACTER_PX * pixel + widest + gap
    per_row = max(1, int((core.width() * 1.3) // step))
    top_of_legend = top.dbbox().bottom - 2 * LINE_PX * pixel
    for number, ((layer, datatype), name) in enumerate(present):
        row, column = divmod(number, per_row)
        left = core.left + column * step
        upper = top_of_legend - row * 2 * LINE_PX * pixel
        box = db.DBox(left, upper - swatch, left + swatch, upper)
        top.shapes(layout.layer(layer, datatype)).insert(box.to_itype(dbu))
        names.insert(text(name, box.right + 1.5 * CHARACTER_PX * pixel, box.center().y,
                          db.HAlign.HAlignLeft, db.VAlign.VAlignCenter))


view = lay.LayoutView()
view.load_layout(GDS)
layout = view.cellview(0).layout()
top = top_cell(layout, GDS)
core = outline(layout, top)
# um a pixel, for a picture about a third wider than the core once the pins are written beside it
pixel = core.width() * 1.35 / WIDTH

found = labels(layout, top, core)
if not found:
    sys.exit(f"plot: {GDS} has no labels on a label or pin layer of {top.name}")
pins = [(name, x, y) for name, x, y, pin in found if pin]
nets = [(name, x, y) for name, x, y, pin in found if not pin]
annotate_pins(layout, top, core, pins, pixel)
annotate_nets(layout, top, nets, pixel)
scale = annotate_scale_and_title(layout, top, core, pixel)
present = drawn_layers(layout, top)
annotate_legend(layout, top, core, present, pixel)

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
view.set_config("text-visible", "true")
view.set_config("text-font", "0")
view.set_config("text-color", "#000000")
view.max_hier()
frame = top.dbbox()
for layer in (TITLE, PIN_TEXT, NET_TEXT):
    for shape in top.shapes(layout.layer(*layer)).each():
        if shape.is_text():
            frame += text_box(shape.dtext, pixel)
frame = frame.enlarged(2 * CHARACTER_PX * pixel, LINE_PX * pixel)
view.save_image_with_options(PNG, WIDTH, round(WIDTH * frame.height() / frame.width()),
                             0, 0, 0, frame, False)
print(f"plot: {PNG}, {core.width():.1f} x {core.height():.1f} um, pins {' '.join(name for name, _, _ in pins) or 'none'}, "
      f"labels {' '.join(name for name, _, _ in nets) or 'none'}, scale bar {scale:g} um, "
      f"legend {' '.join(name for _, name in present)}")

#!/usr/bin/env python3
"""Picture of a drawn block for the documents, with a legend and KLayout's scale ruler."""

import argparse
import pathlib
import sys

import klayout.db as db
import klayout.lay as lay

# (name, GDS layer, datatype, colour, KLayout dither pattern)
# Pattern 1 is hollow, 5 and 9 are light hatches. Contacts, vias and implants are left out,
# because at block scale they only darken the picture.
LAYERS = (
    ("nwell", 64, 20, "#8a8a00", 1),
    ("diff", 65, 20, "#2ca02c", 5),
    ("tap", 65, 44, "#17becf", 5),
    ("poly", 66, 20, "#d62728", 9),
    ("poly resistor", 86, 20, "#8c564b", 1),
    ("li1", 67, 20, "#9467bd", 5),
    ("met1", 68, 20, "#1f77b4", 9),
    ("met2", 69, 20, "#e377c2", 5),
    ("met3", 70, 20, "#ff7f0e", 9),
    ("MIM top plate", 89, 44, "#7f7f7f", 1),
    ("met4", 71, 20, "#bcbd22", 5),
    ("met5", 72, 20, "#17becf", 1),
)

# pin labels on li1 and the metals
LABELS = ((67, 5), (68, 5), (69, 5), (70, 5), (71, 5), (72, 5))
LEGEND_TEXT = (1000, 0)

WIDTH = 1600
HEIGHT = 1000
CHARACTER_PIXELS = 12
MARGIN_PIXELS = 20
RULER_PIXELS = 60


def drawn_box(layout, top, layers=LAYERS):
    """Extent of the layers drawn in the picture, which leaves out boundary and marker layers."""
    box = db.DBox()
    for _, layer, datatype, _, _ in layers:
        index = layout.find_layer(layer, datatype)
        if index is not None:
            box += top.dbbox(index)
    return box


def add_legend(layout, top, block, width, height, layers=LAYERS, labels=LABELS):
    """A frame cell holding the block and, to its right, one swatch and name for each layer.

    Returns the frame and the box to show, which leaves room for the names and the ruler.
    """
    frame = layout.create_cell(f"{top.name}_picture")
    frame.insert(db.DCellInstArray(top.cell_index(), db.DTrans()))

    # The legend fills the picture's height beside the block. Its width sets the scale, which
    # sets the height shown, so the swatch size is found by a few passes.
    text_pixels = CHARACTER_PIXELS * max(len(name) for name, *_ in layers) + 2 * MARGIN_PIXELS
    size = block.height() / (2 * len(layers) + 1)
    for _ in range(4):
        left = block.right + 2 * size
        span = (left + 1.5 * size - block.left) / (1 - text_pixels / width)
        scale = max(span / width, block.height() / (height - RULER_PIXELS - MARGIN_PIXELS))
        size = (height - RULER_PIXELS - 2 * MARGIN_PIXELS) * scale / (2 * len(layers) + 1)
    left = block.right + 2 * size
    span = (left + 1.5 * size - block.left) / (1 - text_pixels / width)
    scale = max(span / width, block.height() / (height - RULER_PIXELS - MARGIN_PIXELS))
    shown = db.DBox(block.left - MARGIN_PIXELS * scale, block.top + MARGIN_PIXELS * scale - height * scale,
                    block.left + span, block.top + MARGIN_PIXELS * scale)

    text_layer = layout.layer(*LEGEND_TEXT)
    for row, (name, layer, datatype, _, _) in enumerate(layers):
        bottom = block.top - (2 * row + 1) * size
        frame.shapes(layout.layer(layer, datatype)).insert(db.DBox(left, bottom, left + size, bottom + size))
        label = db.DText(name, db.DTrans(db.DVector(left + 1.5 * size, bottom + size / 2)))
        label.valign = db.VAlign.VAlignCenter
        frame.shapes(text_layer).insert(label)

    # Pin labels come from the top cell alone, since every stage carries its own.
    for layer, datatype in labels:
        index = layout.find_layer(layer, datatype)
        if index is not None:
            for shape in top.shapes(index).each(db.Shapes.STexts):
                frame.shapes(text_layer).insert(shape.dtext)
    return frame, shown


def layer_node(source, colour, pattern, name=""):
    node = lay.LayerPropertiesNode()
    node.source = source
    node.name = name
    node.frame_color = int(colour[1:], 16)
    node.fill_color = int(colour[1:], 16)
    node.dither_pattern = pattern
    node.width = 1
    return node


def render(gds, png, cell=None, width=WIDTH, height=HEIGHT, layers=LAYERS, labels=LABELS):
    layout = db.Layout()
    layout.read(str(gds))
    if cell:
        top = layout.cell(cell)
        if top is None:
            raise SystemExit(f"layout_png: no cell {cell} in {gds}")
    else:
        tops = list(layout.each_top_cell())
        if len(tops) != 1:
            raise SystemExit(f"layout_png: {gds} has {len(tops)} top cells, name one with --cell")
        top = layout.cell(tops[0])
    block = drawn_box(layout, top, layers)
    if block.empty():
        raise SystemExit(f"layout_png: cell {top.name} in {gds} has nothing on the layers drawn")
    frame, shown = add_legend(layout, top, block, width, height, layers, labels)

    view = lay.LayoutView()
    for key, value in (
        ("background-color", "#ffffff"),
        ("grid-visible", "true"),
        ("grid-style0", "invisible"),
        ("grid-style1", "invisible"),
        ("grid-style2", "invisible"),
        ("grid-show-ruler", "true"),
        ("grid-ruler-color", "#000000"),
        ("text-visible", "true"),
        ("text-color", "#000000"),
        ("default-font-size", "2"),
    ):
        view.set_config(key, value)
    index = view.show_layout(layout, False)
    view.select_cell(frame.cell_index(), index)
    view.clear_layers()
    for name, layer, datatype, colour, pattern in layers:
        view.insert_layer(view.end_layers(), layer_node(f"{layer}/{datatype}@1", colour, pattern, name))
    view.insert_layer(view.end_layers(), layer_node(f"{LEGEND_TEXT[0]}/{LEGEND_TEXT[1]}@1", "#000000", 1))
    view.max_hier()
    view.zoom_box(shown)

    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image_with_options(str(png), width, height, 0, 1, 0, shown, False)
    print(f"layout_png: {top.name} {block.width():.1f} x {block.height():.1f} um into {png} "
          f"({png.stat().st_size // 1024} kB)")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", type=pathlib.Path)
    parser.add_argument("png", type=pathlib.Path)
    parser.add_argument("--cell", help="cell to draw, when the GDS has more than one top cell")
    parser.add_argument("--width", type=int, default=WIDTH)
    parser.add_argument("--height", type=int, default=HEIGHT)
    arguments = parser.parse_args()
    if not arguments.gds.is_file():
        sys.exit(f"layout_png: no GDS at {arguments.gds} (make layout writes it)")
    render(arguments.gds, arguments.png, arguments.cell, arguments.width, arguments.height)


if __name__ == "__main__":
    main()

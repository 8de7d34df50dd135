#!/usr/bin/env python3
"""Render a cell of a GDS file to a PNG with a fixed sky130 layer palette."""

import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay

# GDS layer, fill, frame, stipple index into KLayout's built-in patterns
# (0 solid, 1 hollow, 2 dotted, others hatched). Later rows are drawn on top.
LAYERS = [
    ("64/18", 0x8080c0, 0x6060a0, 1),  # dnwell
    ("64/20", 0xc0c000, 0x808000, 3),  # nwell
    ("65/20", 0x30c030, 0x008000, 0),  # diff
    ("65/44", 0x008000, 0x006000, 2),  # tap
    ("66/20", 0xe00000, 0xb00000, 0),  # poly
    ("66/13", 0xff8000, 0xff8000, 1),  # poly res
    ("86/20", 0xff00ff, 0xff00ff, 1),  # rpm
    ("67/20", 0xa080ff, 0x7050d0, 5),  # li1
    ("68/20", 0x3070ff, 0x0040d0, 9),  # met1
    ("69/20", 0xd000d0, 0xa000a0, 5),  # met2
    ("70/20", 0x00a0a0, 0x008080, 9),  # met3
    ("71/20", 0x8c6400, 0x8c6400, 25),  # met4
    ("66/44", 0x600060, 0x600060, 0),  # licon
    ("67/44", 0x000080, 0x000080, 0),  # mcon
    ("68/44", 0x202020, 0x000000, 13),  # via
    ("69/44", 0x404040, 0x000000, 13),  # via2
    ("70/44", 0x404040, 0x000000, 13),  # via3
    ("89/44", 0xff4080, 0xc00040, 1),  # capm
]
LABEL_LAYERS = ["67/5", "68/5", "69/5", "70/5", "71/5"]
LABEL_SOURCE = "plot_labels"


def fail(message):
    sys.exit(f"plot_core: {message}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--cell", help="cell to draw (default: the single top cell)")
    parser.add_argument("--width", type=int, default=1200, help="image width in pixels")
    args = parser.parse_args()
    if args.width < 1:
        fail(f"bad width {args.width}")

    # read and pick the cell
    if not os.path.isfile(args.gds):
        fail(f"no such GDS file: {args.gds}")
    layout = db.Layout()
    try:
        layout.read(args.gds)
    except RuntimeError as error:
        fail(f"cannot read {args.gds}: {str(error).splitlines()[0]}")
    tops = layout.top_cells()
    if args.cell is None and len(tops) != 1:
        fail(f"{args.gds} has {len(tops)} top cells, pick one with --cell")
    cell = layout.cell(args.cell) if args.cell else tops[0]
    if cell is None:
        fail(f"no cell {args.cell} in {args.gds}")
    box = cell.dbbox()
    if box.empty():
        fail(f"cell {cell.name} is empty")
    size = max(box.width(), box.height())

    # top-cell labels only
    # Magic writes a box under every label, so we copy just the texts to a
    # scratch layer rather than showing the label layers themselves.
    label_layer = layout.layer(db.LayerInfo(LABEL_SOURCE))
    for source in LABEL_LAYERS:
        index = layout.find_layer(db.LayerInfo.from_string(source))
        if index is not None:
            for shape in cell.shapes(index).each(db.Shapes.STexts):
                cell.shapes(label_layer).insert(shape.text)

    # view setup
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    # Font 0 is a fixed bitmap font and 1 is gothic, so we take the plain
    # stroke font, which scales with the default text size.
    view.set_config("text-font", "2")
    view.set_config("default-text-size", f"{size / 160:.3f}")
    view.show_layout(layout, False)
    view.active_cellview().cell = cell
    view.max_hier()
    view.clear_layers()
    for source, fill, frame, stipple in LAYERS + [(LABEL_SOURCE, 0, 0x000000, 1)]:
        node = lay.LayerPropertiesNode()
        node.source = f"{source}@1"
        node.fill_color = fill
        node.frame_color = frame
        node.dither_pattern = stipple
        view.insert_layer(view.end_layers(), node)

    # render
    target = box.enlarged(size * 0.04, size * 0.01)
    height = max(1, round(args.width * target.height() / target.width()))
    try:
        view.save_image_with_options(args.png, args.width, height, 1, 1, 1, target, False)
    except RuntimeError as error:
        fail(f"cannot write {args.png}: {str(error).splitlines()[0]}")
    if not os.path.isfile(args.png) or os.path.getsize(args.png) == 0:
        fail(f"cannot write {args.png}")


if __name__ == "__main__":
    main()

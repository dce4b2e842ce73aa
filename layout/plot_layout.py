"""Renders a drawn block from its GDS into a small PNG for the documents.

The picture is generated: rerun `make layout-plot` after the layout changes.
"""

import argparse
import os
import pathlib
import sys

import klayout.db as db
import klayout.lay as lay

# Layers shown, as GDS layer/datatype with a colour and a stipple (0 is solid).
# Contacts, implants, li and metal1 are left out, since at this scale they only
# bury the arrays' rows.
SHOWN = [
    ((64, 20), "nwell", 0xd8ecd8, 0),
    ((65, 20), "diff", 0x3c9a5c, 0),
    ((66, 20), "poly", 0xc0392b, 0),
    ((69, 20), "met2", 0xf39c12, 9),
    ((70, 20), "met3", 0x1565c0, 0),
    ((71, 20), "met4", 0x8e44ad, 4),
]


def render(gds, png, width):
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    if top is None:
        sys.exit(f"{gds}: no top cell")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(str(gds), True)
    view.active_cellview().cell_name = top.name
    view.clear_layers()
    for (layer, datatype), name, colour, stipple in SHOWN:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = stipple
        props.transparent = True
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()

    box = top.dbbox()
    height = int(width * box.height() / box.width())
    view.save_image(str(png), width, height)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", type=pathlib.Path)
    parser.add_argument("png", type=pathlib.Path)
    parser.add_argument("--width", type=int, default=420)
    args = parser.parse_args()
    if not args.gds.is_file():
        sys.exit(f"{args.gds}: not found, run make layout first")
    render(args.gds, args.png, args.width)
    print(f"{args.png}: generated from {args.gds} by {os.path.basename(__file__)}")


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""Generates doc/img/core_layout.png, a picture of the drawn core, from build/layout/core.gds.

Run `make core-gds` first. Uses the klayout module of $PYTHON_EXE.
"""
import sys

import klayout.db as db
import klayout.lay as lay

GDS = "build/layout/core.gds"
PICTURE = "doc/img/core_layout.png"

# SKY130 layer, colour and stipple, drawn bottom up
LAYERS = [
    ((64, 20), "nwell", 0x9fc5e8, 1),
    ((65, 20), "diff", 0x6aa84f, 0),
    ((65, 44), "tap", 0x38761d, 0),
    ((66, 20), "poly", 0xcc0000, 0),
    ((67, 20), "li1", 0x8e7cc3, 1),
    ((68, 20), "met1", 0x3d85c6, 0),
    ((69, 20), "met2", 0xe69138, 0),
    ((70, 20), "met3", 0x6fa8dc, 0),
    ((71, 20), "met4", 0x93c47d, 0),
    ((89, 44), "capm", 0xc27ba0, 0),
]


def main():
    print(f"plot_layout: reading {GDS}")
    layout = db.Layout()
    try:
        layout.read(GDS)
    except RuntimeError as error:
        sys.exit(f"plot_layout: {error}")
    top = layout.top_cell()
    if top is None or top.name != "core":
        sys.exit("plot_layout: the GDS has no top cell named core")

    # set up a view of the whole cell
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    index = view.load_layout(GDS, True)
    view.max_hier()
    for (layer, datatype), name, colour, stipple in LAYERS:
        properties = lay.LayerPropertiesNode()
        properties.source = f"{layer}/{datatype}@{index + 1}"
        properties.name = name
        properties.fill_color = colour
        properties.frame_color = colour
        properties.dither_pattern = stipple
        properties.transparent = True
        view.insert_layer(view.end_layers(), properties)
    view.zoom_fit()

    # write the picture at a few hundred pixels a side
    box = top.dbbox()
    width = 600
    height = int(width * box.height() / box.width())
    view.save_image(PICTURE, width, height)
    print(f"plot_layout: wrote {PICTURE} ({width} x {height} pixels)")


if __name__ == "__main__":
    main()

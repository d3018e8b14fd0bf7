"""Picture of a layout as a small PNG, for the documents.

    python3 klayout/picture.py build/block/pipeline.gds doc/block.png
"""

import os
import sys

import klayout.db as db
import klayout.lay as lay

# kit layer, colour and stipple (0 solid, 1 hollow)
LAYERS = [
    ((31, 0), 0xd8d0a0, 1),
    ((1, 0), 0x40b040, 0),
    ((5, 0), 0xd02020, 0),
    ((8, 0), 0x3050ff, 0),
    ((10, 0), 0xe08000, 0),
    ((30, 0), 0x20a0a0, 0),
    ((50, 0), 0x9030c0, 0),
]
WIDTH = 1000


def picture(source, target):
    if not os.path.isfile(source):
        raise ValueError(f"no layout {source}")
    layout = db.Layout()
    layout.read(source)
    if len(layout.top_cells()) != 1:
        raise ValueError(f"{source}: expected one top cell, found {len(layout.top_cells())}")
    box = layout.top_cells()[0].dbbox()
    height = max(1, round(WIDTH * box.height() / box.width()))

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(source, False)
    view.max_hier()
    view.clear_layers()
    for (number, datatype), colour, stipple in LAYERS:
        properties = lay.LayerProperties()
        properties.source = f"{number}/{datatype}@1"
        properties.fill_color = colour
        properties.frame_color = colour
        properties.dither_pattern = stipple
        properties.transparent = True
        view.insert_layer(view.end_layers(), properties)
    view.zoom_box(box)
    os.makedirs(os.path.dirname(os.path.abspath(target)), exist_ok=True)
    view.save_image(target, WIDTH, height)
    print(f"picture: {source} as {target}, {WIDTH} by {height} pixels")


def main(arguments):
    if len(arguments) != 2:
        sys.exit("usage: picture.py LAYOUT.gds OUT.png")
    try:
        picture(*arguments)
    except (OSError, RuntimeError, ValueError) as error:
        sys.exit(f"picture: {error}")


if __name__ == "__main__":
    main(sys.argv[1:])

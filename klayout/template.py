"""Template bands over a cell that Magic wrote.

Magic derives pSD from each device and keeps it inside the cell, so abutted
cells break pSD.b. This step paints the NWell and pSD bands that the
generator listed in build/mag/CELL.bands from edge to edge of the cell
outline (189/4) and writes build/gds/CELL.gds, the layout that signoff judges.

    python3 klayout/template.py build/mag/inv_1.gds build/mag/inv_1.bands build/gds/inv_1.gds
"""

import os
import sys

import klayout.db as db

LAYERS = {"nwell": (31, 0), "psd": (14, 0)}
OUTLINE = (189, 4)


def read_bands(path):
    bands = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            if not words or words[0].startswith("#"):
                continue
            if len(words) != 3 or words[0] not in LAYERS:
                raise ValueError(f"{path}:{number}: cannot read '{line.strip()}'")
            bottom, top = float(words[1]), float(words[2])
            if not bottom < top:
                raise ValueError(f"{path}:{number}: band bottom {bottom} is not below top {top}")
            bands.append((words[0], bottom, top))
    if not bands:
        raise ValueError(f"{path}: no bands")
    return bands


def paint(source, bands_path, target):
    layout = db.Layout()
    layout.read(source)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ValueError(f"{source}: expected one top cell, found {len(tops)}")
    cell = tops[0]
    outline = db.Region(cell.begin_shapes_rec(layout.layer(*OUTLINE)))
    if outline.is_empty():
        raise ValueError(f"{source}: no outline on {OUTLINE[0]}/{OUTLINE[1]}")
    frame = outline.bbox()

    for name, bottom, top in read_bands(bands_path):
        index = layout.layer(*LAYERS[name])
        band = db.Box(frame.left, round(bottom / layout.dbu), frame.right, round(top / layout.dbu))
        region = db.Region(cell.shapes(index)) + db.Region(band)
        cell.shapes(index).clear()
        cell.shapes(index).insert(region.merged())

    os.makedirs(os.path.dirname(os.path.abspath(target)), exist_ok=True)
    layout.write(target)
    print(f"template: {cell.name} banded, {target}")


def main(arguments):
    if len(arguments) != 3:
        sys.exit("usage: template.py RAW.gds CELL.bands OUT.gds")
    try:
        paint(*arguments)
    except (OSError, ValueError, RuntimeError) as error:
        sys.exit(f"template: {error}")


if __name__ == "__main__":
    main(sys.argv[1:])

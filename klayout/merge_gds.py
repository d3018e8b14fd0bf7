"""Routed block as GDS: the DEF's wiring over the cells' own layouts.

KLayout's DEF reader draws the routing, vias and port pins on the kit's
layers (its map file) and takes each placed cell from build/gds. Until
fill_1 exists, the template's NWell and pSD bands are painted across every
stretch of a row that no cell covers, so that the wells of a row stay one
well and its taps reach every device (LU.a, LU.b).

    python3 klayout/merge_gds.py build/block/pipeline.def build/block/pipeline.gds
"""

import glob
import os
import re
import subprocess
import sys

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TECH_LEF = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"
LAYER_MAP = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.map"
LAYERS = {"nwell": (31, 0), "psd": (14, 0)}
OUTLINE = (189, 4)
TAP = "tap_1"


class MergeError(Exception):
    pass


def readable(path, what):
    if not os.path.isfile(path):
        raise MergeError(f"no {what}: {path}")
    return path


def kit_file(path):
    if not os.environ.get("PDK_ROOT"):
        raise MergeError("PDK_ROOT is not set; it must name the folder that holds ihp-sg13g2")
    return readable(os.path.join(os.environ["PDK_ROOT"], path), "kit file")


def template():
    """Row height and bands {layer: (bottom, top)} in um of an unflipped row, from tcl/ibcel/template.tcl."""
    script = (f"source {{{os.path.join(ROOT, 'tcl', 'ibcel', 'template.tcl')}}}\n"
              "puts \"row $ibcel::template::row_height\"\nputs [ibcel::template::bands]\n")
    try:
        result = subprocess.run(["tclsh"], input=script, capture_output=True, text=True, check=True)
    except (OSError, subprocess.CalledProcessError) as error:
        raise MergeError(f"cannot read the template: {getattr(error, 'stderr', '') or error}") from None
    height, bands = None, {}
    for line in result.stdout.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "row":
            height = float(words[1])
        else:
            bands[words[0]] = (float(words[1]), float(words[2]))
    if height is None or set(bands) != set(LAYERS):
        raise MergeError(f"the template gives bands {sorted(bands)} and row height {height}, not the bands {sorted(LAYERS)}")
    return height, bands


def cell_layouts(folder):
    paths = sorted(glob.glob(os.path.join(folder, "*.gds")))
    if not paths:
        raise MergeError(f"no cell layout in {folder}; run make cells")
    layouts = []
    for path in paths:
        layout = db.Layout()
        layout.read(path)
        layouts.append(layout)
    return layouts


# The painted gaps must continue the cells' bands, so every cell but the
# tap must carry each band from edge to edge.
def check_bands(layouts, bands):
    for layout in layouts:
        cell = layout.top_cells()[0]
        if cell.name == TAP:
            continue
        frame = db.Region(cell.begin_shapes_rec(layout.layer(*OUTLINE))).bbox()
        if frame.empty():
            raise MergeError(f"{cell.name} has no outline on {OUTLINE[0]}/{OUTLINE[1]}")
        for name, (bottom, top) in bands.items():
            band = db.Region(db.Box(frame.left, round(bottom / layout.dbu), frame.right, round(top / layout.dbu)))
            drawn = db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[name])))
            if not (band - drawn).is_empty():
                raise MergeError(f"{cell.name} does not carry the {name} band from {bottom} to {top} um edge to edge")


def read_def(path, lefs, layouts):
    options = db.LoadLayoutOptions()
    config = options.lefdef_config
    config.map_file = kit_file(LAYER_MAP)
    config.lef_files = lefs
    config.read_lef_with_def = False
    config.macro_layouts = layouts
    config.produce_cell_outlines = False
    config.produce_placement_blockages = False
    config.produce_regions = False
    config.produce_pins = True
    config.produce_labels = True
    options.lefdef_config = config
    layout = db.Layout()
    layout.read(path, options)
    return layout


def rows(text, dbu):
    """Each ROW of the DEF as (left, bottom, right, flipped), in layout units."""
    units = re.search(r"UNITS DISTANCE MICRONS (\d+)", text)
    if not units:
        raise MergeError("the DEF has no UNITS DISTANCE MICRONS")
    scale = 1.0 / int(units[1]) / dbu
    found = []
    pattern = r"^ROW \S+ (\S+) (-?\d+) (-?\d+) (\S+) DO (\d+) BY 1 STEP (\d+) 0 ;"
    for site, x, y, orient, count, step in re.findall(pattern, text, re.M):
        if orient not in ("N", "FS"):
            raise MergeError(f"a row of site {site} is {orient}; only N and FS rows are banded")
        x0, y0 = round(int(x) * scale), round(int(y) * scale)
        found.append((x0, y0, x0 + round(int(count) * int(step) * scale), orient == "FS"))
    if not found:
        raise MergeError("the DEF has no ROW")
    return found


def paint_gaps(layout, top, text, bands, row_height):
    """Paint the bands over every part of a row that no cell outline covers; returns the number of gaps."""
    outlines = db.Region()
    for instance in top.each_inst():
        child = layout.cell(instance.cell_index)
        outline = db.Region(child.begin_shapes_rec(layout.layer(*OUTLINE)))
        outlines += outline.transformed(instance.cplx_trans)
    height = round(row_height / layout.dbu)
    gaps = 0
    for x0, y0, x1, flipped in rows(text, layout.dbu):
        row = db.Box(x0, y0, x1, y0 + height)
        empty = (db.Region(row) - outlines).merged()
        for gap in empty.each():
            left, right = gap.bbox().left, gap.bbox().right
            gaps += 1
            for name, (bottom, top_edge) in bands.items():
                low, high = round(bottom / layout.dbu), round(top_edge / layout.dbu)
                if flipped:
                    low, high = height - high, height - low
                top.shapes(layout.layer(*LAYERS[name])).insert(db.Box(left, y0 + low, right, y0 + high))
    for name in LAYERS:
        index = layout.layer(*LAYERS[name])
        merged = db.Region(top.shapes(index)).merged()
        top.shapes(index).clear()
        top.shapes(index).insert(merged)
    return gaps


def merge(def_path, target):
    readable(def_path, "DEF")
    text = open(def_path).read()
    design = re.search(r"^DESIGN (\S+) ;", text, re.M)
    if not design:
        raise MergeError(f"{def_path} names no DESIGN")
    lefs = [kit_file(TECH_LEF), readable(os.path.join(ROOT, "lef", "ibcel_site.lef"), "site LEF")]
    lefs += [path for path in sorted(glob.glob(os.path.join(ROOT, "lef", "*.lef"))) if path not in lefs]
    layouts = cell_layouts(os.path.join(ROOT, "build", "gds"))
    row_height, bands = template()
    check_bands(layouts, bands)

    layout = read_def(def_path, lefs, layouts)
    if not layout.has_cell(design[1]):
        raise MergeError(f"KLayout read no cell {design[1]} from {def_path}")
    top = layout.cell(design[1])
    ghosts = [layout.cell(index).name for index in top.called_cells() if layout.cell(index).is_ghost_cell()]
    if ghosts:
        raise MergeError(f"no layout in build/gds for {', '.join(sorted(ghosts))}")
    gaps = paint_gaps(layout, top, text, bands, row_height)
    names = {cell.top_cells()[0].name for cell in layouts}
    cells = sum(1 for instance in top.each_inst() if layout.cell(instance.cell_index).name in names)

    os.makedirs(os.path.dirname(os.path.abspath(target)), exist_ok=True)
    options = db.SaveLayoutOptions()
    options.write_context_info = False
    layout.write(target, options)
    print(f"merge_gds: {design[1]} with {cells} cells, {gaps} gaps banded, {target}")


def main(arguments):
    if len(arguments) != 2:
        sys.exit("usage: merge_gds.py BLOCK.def OUT.gds")
    try:
        merge(*arguments)
    except (OSError, RuntimeError, ValueError, MergeError) as error:
        sys.exit(f"merge_gds: {error}")


if __name__ == "__main__":
    main(sys.argv[1:])

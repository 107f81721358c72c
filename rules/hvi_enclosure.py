# hvi enclosure of diffusion and taps

import os
import sys

import pya

# Layer numbers from the project's own map
sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), os.pardir, "src"))
from ahv.layout.layers import LAYERS

RULE = "diff/tap.22"
ENCLOSURE_UM = 0.18
HVI = LAYERS["hvi"]
DIFFUSIONS = [LAYERS["diff"], LAYERS["tap"]]
BOUNDARY = LAYERS["prboundary"]
TEXT = f"min. enclosure by layer {HVI[0]}/{HVI[1]} of what it marks: {ENCLOSURE_UM} um"
MARKERS_SHOWN = 5


# Stop with an exit code
# KLayout ends a script that raises SystemExit with a message with status 0 and prints nothing, so errors go
# through sys.exit with a number.
def fail(message):
    print(f"hvi: error: {message}", file=sys.stderr, flush=True)
    sys.exit(1)


def read(path):
    """Return the layout of a stream file and its one top cell."""
    layout = pya.Layout()
    try:
        layout.read(path)
    except Exception as error:
        fail(f"can't read {path}: {error}")
    tops = layout.top_cells()
    if len(tops) != 1:
        fail(f"{path} has {len(tops)} top cells, not one")
    return layout, tops[0]


def region(layout, top, layers):
    """Return the merged shapes of the given layers under a cell."""
    shapes = pya.Region()
    for layer, datatype in layers:
        index = layout.find_layer(layer, datatype)
        if index is not None:
            shapes += pya.Region(top.begin_shapes_rec(index))
    return shapes.merged()


def markers(layout, top):
    """Return the places (um) where hvi encloses diffusion or tap by less than the rule."""
    hvi = region(layout, top, [HVI])
    diffusion = region(layout, top, DIFFUSIONS)
    dbu = layout.dbu
    distance = int(round(ENCLOSURE_UM / dbu))
    places = []
    for pair in hvi.enclosing_check(diffusion, distance).each():
        box = pair.bbox()
        places.append((box.center().x * dbu, box.center().y * dbu))
    for piece in (diffusion - hvi).each():
        box = piece.bbox()
        places.append((box.center().x * dbu, box.center().y * dbu))
    return sorted(places)


def report(name, places):
    """Print one design's result; return whether it passed."""
    if not places:
        print(f"hvi: {name}: pass")
        return True
    shown = ", ".join(f"({x:.3f}, {y:.3f})" for x, y in places[:MARKERS_SHOWN])
    more = f" and {len(places) - MARKERS_SHOWN} more" if len(places) > MARKERS_SHOWN else ""
    print(f"hvi: {name}: {RULE}: {len(places)} of '{TEXT}' at {shown}{more}")
    return False


def stack(paths):
    """Place every cell side by side in three rows, the middle one flipped, so rows meet at both rails."""
    layout = pya.Layout()
    top = layout.create_cell("hvi_rows")
    cells = []
    for path in paths:
        part, part_top = read(path)
        if not cells:
            layout.dbu = part.dbu
        elif part.dbu != layout.dbu:
            fail(f"{path} has a database unit of {part.dbu}, not {layout.dbu}")
        cell = layout.create_cell(part_top.name)
        cell.copy_tree(part_top)
        cells.append(cell)
    height = None
    x = 0
    for cell in cells:
        boundary = cell.bbox_per_layer(layout.layer(*BOUNDARY))
        if boundary.empty():
            fail(f"{cell.name} has no boundary ({BOUNDARY[0]}/{BOUNDARY[1]})")
        if height not in (None, boundary.height()):
            fail(f"{cell.name} is {boundary.height() * layout.dbu} um high, not {height * layout.dbu}")
        height = boundary.height()
        top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(pya.Trans.R0, x, 0)))
        top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(pya.Trans.M0, x, 2 * height)))
        top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(pya.Trans.R0, x, 2 * height)))
        x += boundary.width()
    return layout, top


# Arguments from klayout -rd
designs = globals().get("gds", "").split()
rows = globals().get("rows", "").split()
if not designs and not rows:
    fail("nothing to check; pass -rd gds=\"FILE ...\" or -rd rows=\"FILE ...\"")

# Each design alone
passed = True
for path in designs:
    layout, top = read(path)
    passed = report(top.name, markers(layout, top)) and passed

# Cells in abutted rows
if rows:
    layout, top = stack(rows)
    passed = report(f"rows of {len(rows)} cells", markers(layout, top)) and passed

if not passed:
    sys.exit(1)

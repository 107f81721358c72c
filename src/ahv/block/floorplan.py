"""Block floorplan from the netlist"""

import argparse
import math
import re
import sys
from pathlib import Path

from ahv import tech

INSTANCE = re.compile(r"^\s*(\w+)\s+(\\\S+|\w+)\s*\(", re.M)
MODULE = re.compile(r"^\s*module\s+(\w+)", re.M)
SIZE = re.compile(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", re.M)


class FloorplanError(Exception):
    """A netlist or LEF the floorplan can't be sized from."""


def read_netlist(path):
    """Return the module name of a structural netlist and the count of each cell in it."""
    path = Path(path)
    if not path.is_file():
        raise FloorplanError(f"no netlist {path}")
    text = re.sub(r"//[^\n]*", "", path.read_text())
    modules = MODULE.findall(text)
    if len(modules) != 1:
        raise FloorplanError(f"{path}: expected one module, found {len(modules)}")
    counts = {}
    for cell, _name in INSTANCE.findall(text):
        if cell in ("module", "input", "output", "inout", "wire", "assign"):
            continue
        counts[cell] = counts.get(cell, 0) + 1
    if not counts:
        raise FloorplanError(f"{path}: module {modules[0]} holds no cell")
    return modules[0], counts


def cell_size(lef_folder, cell):
    """Return the width and height of a cell from its LEF abstract, in um."""
    path = Path(lef_folder) / f"{cell}.lef"
    if not path.is_file():
        raise FloorplanError(f"cell {cell} has no LEF abstract {path}")
    sizes = SIZE.findall(path.read_text())
    if len(sizes) != 1:
        raise FloorplanError(f"{path}: expected one SIZE line, found {len(sizes)}")
    width, height = (float(value) for value in sizes[0])
    if abs(height - tech.ROW_HEIGHT) > tech.GRID / 2:
        raise FloorplanError(f"{path}: cell {cell} is {height:g} um high, not the row's {tech.ROW_HEIGHT:g}")
    return width, height


def core_rows(cell_area, sites, utilisation):
    """Return the fewest rows of this many sites that hold the cell area at or below the utilisation."""
    if not 0 < utilisation <= 1:
        raise FloorplanError(f"utilisation {utilisation!r} must lie above 0 and at most 1")
    if cell_area <= 0:
        raise FloorplanError("the netlist's cells have no area")
    row_area = sites * tech.SITE_WIDTH * tech.ROW_HEIGHT
    # Round away the float error of an exact fit before taking the next whole row
    return max(1, math.ceil(round(cell_area / (utilisation * row_area), 9)))


def floorplan(netlist, lef_folder, sites=tech.BLOCK_SITES, utilisation=tech.BLOCK_UTILISATION):
    """Return the module, the cell counts, the cell area in um2 and the core rows of a netlist."""
    module, counts = read_netlist(netlist)
    area = 0.0
    for cell, count in counts.items():
        width, height = cell_size(lef_folder, cell)
        area += count * width * height
    return module, counts, area, core_rows(area, sites, utilisation)


def main(arguments=None):
    """Write the flow's Tcl variables for a block netlist."""
    parser = argparse.ArgumentParser(prog="python -m ahv.block.floorplan", description=__doc__)
    parser.add_argument("netlist", help="generated netlist of the block")
    parser.add_argument("out", help="Tcl file to write")
    parser.add_argument("--plan", required=True, help="plan that the netlist was generated from")
    parser.add_argument("--lef", default="lef", help="folder of the cell LEF abstracts")
    options = parser.parse_args(arguments)

    try:
        module, counts, area, rows = floorplan(options.netlist, options.lef)
    except FloorplanError as error:
        print(f"floorplan: error: {error}", file=sys.stderr)
        return 1
    core = tech.BLOCK_SITES * tech.SITE_WIDTH * rows * tech.ROW_HEIGHT
    values = {
        "plan": options.plan,
        "module": module,
        "netlist": options.netlist,
        "prefix": str(Path(options.out).with_suffix("")),
        "core_sites": tech.BLOCK_SITES,
        "core_rows": rows,
        "utilisation": tech.BLOCK_UTILISATION,
    }
    out = Path(options.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    with open(out, "w") as handle:
        handle.write(f"# Block of {options.plan}\n")
        for name, value in values.items():
            handle.write(f"set block_{name} {value}\n")
    print(f"floorplan: {module}: {sum(counts.values())} cells, {area:.4f} um2 on {tech.BLOCK_SITES} sites x {rows} rows "
          f"({100 * area / core:.1f}% of {core:.4f} um2, at most {100 * tech.BLOCK_UTILISATION:g}%)", flush=True)
    print(f"floorplan: wrote {out}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""LEF abstract writer"""

import argparse
import re
import sys
from pathlib import Path

import gdstk

from ahv import tech
from ahv.layout.layers import LABELS, LAYERS
from ahv.schematic import SchematicError, read_subckt, statements

# Supply pins and their LEF direction and use
SUPPLIES = {"VPWR": ("INOUT", "POWER"), "VGND": ("INOUT", "GROUND")}
DIRECTIONS = {"input": "INPUT", "output": "OUTPUT", "inout": "INOUT"}
KEYWORDS = {"input", "output", "inout", "wire", "reg", "logic", "supply0", "supply1"}

# Shapes this close count as touching; far below the 5 nm grid, it only absorbs rounding
TOUCH = 1e-4


class LefError(Exception):
    """A cell whose LEF can't be written."""


def number(value):
    """Format a length rounded to the manufacturing grid."""
    return f"{round(value / tech.GRID) * tech.GRID:.3f}"


def cell_class(cell):
    """Return the LEF class of a cell."""
    if cell == tech.TAP_CELL:
        return "CORE WELLTAP"
    if cell.startswith("ahv_fill_"):
        return "CORE SPACER"
    return "CORE"


def read_directions(path, cell):
    """Return each port of the Verilog model with its direction, in port order."""
    if not path.is_file():
        raise LefError(f"{cell}: no Verilog model {path}")
    text = re.sub(r"//[^\n]*|/\*.*?\*/", " ", path.read_text(), flags=re.S)
    module = re.search(rf"\bmodule\s+{re.escape(cell)}\s*\((.*?)\)\s*;(.*?)\bendmodule\b", text, re.S)
    if module is None:
        raise LefError(f"{cell}: {path} has no module {cell}")
    header, body = module.groups()

    # Declarations, in the header or the body
    directions = {}
    pattern = r"\b(input|output|inout)\b(.*?)(?=;|\binput\b|\boutput\b|\binout\b|$)"
    for kind, names in re.findall(pattern, header + ";" + body, re.S):
        for name in (part.strip() for part in names.split(",")):
            words = [word for word in name.split() if word not in KEYWORDS]
            if not name or not words:
                continue
            if len(words) != 1 or not re.fullmatch(r"[A-Za-z_]\w*", words[0]):
                raise LefError(f"{cell}: can't read the {kind} declaration {name!r} in {path}")
            directions[words[0]] = DIRECTIONS[kind]

    # Port order from the header
    ports = [word for word in re.findall(r"[A-Za-z_]\w*", header) if word not in KEYWORDS]
    for port in ports:
        if port not in directions and port not in SUPPLIES:
            raise LefError(f"{cell}: port {port} has no direction in {path}")
    return {port: directions.get(port) for port in ports}


def read_layout(path, cell):
    """Return the top cell of a cell's GDS."""
    if not path.is_file():
        raise LefError(f"{cell}: no layout {path}")
    try:
        library = gdstk.read_gds(str(path), unit=1e-6)
    except Exception as error:
        raise LefError(f"{cell}: can't read {path}: {error}") from None
    for top in library.cells:
        if top.name == cell:
            return top
    raise LefError(f"{cell}: {path} has no cell named {cell}")


def read_size(top, cell):
    """Return the width and height of the prBoundary, which must start at the origin."""
    layer, datatype = LAYERS["prboundary"]
    shapes = top.get_polygons(layer=layer, datatype=datatype)
    if not shapes:
        raise LefError(f"{cell}: no prBoundary on {layer}/{datatype}")
    corners = [corner for shape in shapes for corner in shape.bounding_box()]
    left = min(x for x, _ in corners)
    bottom = min(y for _, y in corners)
    if number(left) != number(0) or number(bottom) != number(0):
        raise LefError(f"{cell}: prBoundary starts at ({number(left)}, {number(bottom)}), not at the origin")
    return max(x for x, _ in corners), max(y for _, y in corners)


def is_rectangle(shape):
    """Tell whether a polygon is an upright rectangle."""
    (left, bottom), (right, top) = shape.bounding_box()
    return len(shape.points) == 4 and abs(shape.area() - (right - left) * (top - bottom)) < 1e-9


def touch(first, second):
    """Tell whether two polygons overlap or touch."""
    (left1, bottom1), (right1, top1) = first.bounding_box()
    (left2, bottom2), (right2, top2) = second.bounding_box()
    if left1 > right2 + TOUCH or left2 > right1 + TOUCH or bottom1 > top2 + TOUCH or bottom2 > top1 + TOUCH:
        return False
    if is_rectangle(first) and is_rectangle(second):
        return True
    # Both calls need a precision finer than TOUCH, or the grown polygon stays as it was
    grown = gdstk.offset(first, TOUCH, precision=TOUCH / 10)
    return bool(gdstk.boolean(grown, second, "and", precision=TOUCH / 10))


def pieces(shapes):
    """Return, for each shape, the index of the connected piece it belongs to."""
    parent = list(range(len(shapes)))

    def root(index):
        while parent[index] != index:
            parent[index] = parent[parent[index]]
            index = parent[index]
        return index

    for first in range(len(shapes)):
        for second in range(first + 1, len(shapes)):
            if touch(shapes[first], shapes[second]):
                parent[root(first)] = root(second)
    return [root(index) for index in range(len(shapes))]


def split_metal(top, cell):
    """Sort every metal shape into the pin whose label it connects to, or the obstructions."""
    pins = {}
    obstructions = {}
    for layer, label_layer in LABELS.items():
        shapes = top.get_polygons(layer=LAYERS[layer][0], datatype=LAYERS[layer][1])
        groups = pieces(shapes)

        # Label each piece
        owner = {}
        for label in top.labels:
            if (label.layer, label.texttype) != label_layer:
                continue
            x, y = label.origin
            hits = {group for shape, group in zip(shapes, groups) if shape.contain((x, y))}
            if not hits:
                raise LefError(f"{cell}: label {label.text} at ({number(x)}, {number(y)}) lies on no {layer}")
            for group in hits:
                if owner.setdefault(group, label.text) != label.text:
                    raise LefError(f"{cell}: labels {owner[group]} and {label.text} lie on one piece of {layer}")

        # Pins and obstructions
        for shape, group in zip(shapes, groups):
            if group in owner:
                pins.setdefault(owner[group], {}).setdefault(layer, []).append(shape)
            else:
                obstructions.setdefault(layer, []).append(shape)
    return pins, obstructions


def geometry(layers, indent):
    """Return the LEF lines of shapes grouped by layer."""
    lines = []
    for layer, shapes in layers.items():
        lines.append(f"{indent}LAYER {layer} ;")
        statements = set()
        for shape in shapes:
            if is_rectangle(shape):
                corners = " ".join(number(value) for corner in shape.bounding_box() for value in corner)
                statements.add(f"RECT {corners} ;")
            else:
                points = " ".join(number(value) for point in shape.points for value in point)
                statements.add(f"POLYGON {points} ;")
        lines += [f"{indent}  {statement}" for statement in sorted(statements)]
    return lines


def gate_areas(path, cell):
    """Return the gate area in um2 on each net of a cell's schematic."""
    try:
        read_subckt(path, cell)
    except SchematicError as error:
        raise LefError(str(error)) from error
    areas = {}
    for number, line in statements(Path(path)):
        words = line.split()
        if line.startswith("*") or words[0][0].lower() not in "xm":
            continue
        nodes = [word for word in words[1:] if "=" not in word]
        parameters = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
        try:
            if set(parameters) != {"w", "l"}:
                raise ValueError
            area = float(parameters["w"]) * float(parameters["l"])
        except ValueError:
            raise LefError(f"{path}:{number}: a transistor needs w and l alone, as numbers in um: {line}") from None
        areas[nodes[1]] = areas.get(nodes[1], 0.0) + area
    return areas


def antenna_lines(areas, name, direction):
    """Return the antenna gate area of an input pin; an input with no gate on it gets none."""
    if direction != "INPUT" or not areas.get(name):
        return []
    return [f"    ANTENNAGATEAREA {areas[name]:.4f} ;"]


def build_lef(gds_dir, cell, verilog_dir, schematics=None):
    """Return the LEF text of one cell, with the gate area of its inputs where a schematic folder is given."""
    top = read_layout(Path(gds_dir) / f"{cell}.gds", cell)
    width, height = read_size(top, cell)
    directions = read_directions(Path(verilog_dir) / f"{cell}.v", cell)
    areas = gate_areas(Path(schematics) / f"{cell}.spice", cell) if schematics is not None else {}
    pins, obstructions = split_metal(top, cell)

    # Every label a port, every port labelled
    for name in pins:
        if name not in directions and name not in SUPPLIES:
            raise LefError(f"{cell}: label {name} is no port of the Verilog model, so it has no direction")
    for name in directions:
        if name not in pins:
            raise LefError(f"{cell}: port {name} of the Verilog model has no label")

    # Macro
    lines = [
        f"# Generated by python -m ahv.views.lef from {cell}.gds",
        "VERSION 5.7 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        f"MACRO {cell}",
        f"  CLASS {cell_class(cell)} ;",
        "  ORIGIN 0 0 ;",
        f"  SIZE {number(width)} BY {number(height)} ;",
        "  SYMMETRY X Y ;",
        f"  SITE {tech.SITE_NAME} ;",
    ]

    # Pins in port order
    for name in directions:
        direction, use = SUPPLIES.get(name, (directions[name], "SIGNAL"))
        lines += [f"  PIN {name}", f"    DIRECTION {direction} ;", f"    USE {use} ;"]
        if name in SUPPLIES:
            lines.append("    SHAPE ABUTMENT ;")
        lines += antenna_lines(areas, name, direction)
        lines += ["    PORT", *geometry(pins[name], "      "), "    END", f"  END {name}"]

    # Obstructions
    if obstructions:
        lines += ["  OBS", *geometry(obstructions, "    "), "  END"]
    lines += [f"END {cell}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def main(arguments=None):
    """Write OUT_DIR/CELL.lef for each cell."""
    parser = argparse.ArgumentParser(prog="python -m ahv.views.lef", description=__doc__)
    parser.add_argument("gds_dir")
    parser.add_argument("out_dir")
    parser.add_argument("cells", nargs="+", metavar="cell")
    parser.add_argument("--verilog", default="verilog", help="folder of the Verilog models (default: verilog)")
    parser.add_argument("--cells", dest="schematics", help="folder of the cell schematics, for the gate area of each input")
    options = parser.parse_args(arguments)

    out_dir = Path(options.out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    for cell in options.cells:
        try:
            text = build_lef(options.gds_dir, cell, options.verilog, options.schematics)
        except LefError as error:
            print(f"lef: error: {error}", file=sys.stderr)
            return 1
        (out_dir / f"{cell}.lef").write_text(text)
        print(f"lef: wrote {out_dir / f'{cell}.lef'}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Layout pictures"""

import gdstk

from ahv.layout.layers import LABELS, LAYERS
from ahv.views.lef import LefError, read_layout, read_size

# Layers drawn, bottom first, with their fill colour, opacity and the colour's name in the datasheet
COLOURS = (
    ("nwell", "#c8c8c8", 0.35, "grey"),
    ("diff", "#2e9a3e", 0.55, "green"),
    ("tap", "#8fce5a", 0.55, "light green"),
    ("poly", "#d2352b", 0.45, "red"),
    ("li1", "#6a4fb3", 0.45, "violet"),
    ("met1", "#2f6fd0", 0.35, "blue"),
)
OUTLINE = "#000000"
TEXT = "#000000"

# Pixels a micrometre, and the margin (um) around the drawn shapes
SCALE = 40
MARGIN = 0.2

# Coordinates are written in nm, so the picture is exact on the 5 nm grid
NM = 1000


class PictureError(Exception):
    """A layout that can't be drawn."""


def nm(value):
    return round(value * NM)


def normal(points):
    """Return a polygon's corners in nm, counter-clockwise, starting at the lowest left corner."""
    corners = [(nm(x), nm(y)) for x, y in points]
    corners = [corner for index, corner in enumerate(corners) if corner != corners[index - 1]] or corners
    area = sum(x0 * y1 - x1 * y0 for (x0, y0), (x1, y1) in zip(corners, corners[1:] + corners[:1]))
    if area < 0:
        corners.reverse()
    start = corners.index(min(corners, key=lambda corner: (corner[1], corner[0])))
    return tuple(corners[start:] + corners[:start])


def merged(top, name):
    """Return the shapes of one drawn layer, merged, as sorted corner lists in nm."""
    layer, datatype = LAYERS[name]
    shapes = top.get_polygons(layer=layer, datatype=datatype)
    if not shapes:
        return []
    union = gdstk.boolean(shapes, [], "or", precision=1e-4)
    found = {normal(shape.points) for shape in union}
    return sorted(found, key=lambda corners: (min(y for _, y in corners), min(x for x, _ in corners), corners))


def pin_labels(top, ports):
    """Return the label of each port on a pin layer, as (text, x, y) in nm, sorted."""
    purposes = set(LABELS.values())
    found = set()
    for label in top.labels:
        if (label.layer, label.texttype) in purposes and label.text in ports:
            found.add((label.text, nm(label.origin[0]), nm(label.origin[1])))
    return sorted(found)


def layout_svg(gds, cell, ports, title):
    """Return an SVG picture of a cell's layout; title is its first line, a comment."""
    try:
        top = read_layout(gds, cell)
        width, height = read_size(top, cell)
    except LefError as error:
        raise PictureError(str(error)) from error
    if "--" in title:
        raise PictureError(f"{cell}: the title {title!r} can't go in an XML comment")
    layers = [(name, fill, opacity, merged(top, name)) for name, fill, opacity, _ in COLOURS]
    if not any(shapes for *_, shapes in layers):
        raise PictureError(f"{cell}: {gds} holds no shape on {', '.join(name for name, *_ in COLOURS)}")

    # Frame: every drawn shape and the boundary, with a margin
    xs = [0, nm(width)] + [x for *_, shapes in layers for corners in shapes for x, _ in corners]
    ys = [0, nm(height)] + [y for *_, shapes in layers for corners in shapes for _, y in corners]
    margin = nm(MARGIN)
    left, right = min(xs) - margin, max(xs) + margin
    bottom, top_edge = min(ys) - margin, max(ys) + margin

    # SVG runs y downwards, so every y is taken from the frame's top edge
    def point(x, y):
        return f"{x},{top_edge - y}"

    pixels = (round((right - left) * SCALE / NM), round((top_edge - bottom) * SCALE / NM))
    lines = [
        f"<!-- {title} -->",
        f'<svg xmlns="http://www.w3.org/2000/svg" width="{pixels[0]}" height="{pixels[1]}" '
        f'viewBox="{left} 0 {right - left} {top_edge - bottom}">',
        f"<title>{cell}</title>",
    ]
    for name, fill, opacity, shapes in layers:
        if not shapes:
            continue
        lines.append(f'<g id="{name}" fill="{fill}" fill-opacity="{opacity}" stroke="none">')
        lines += [f'<polygon points="{" ".join(point(x, y) for x, y in corners)}"/>' for corners in shapes]
        lines.append("</g>")
    lines.append(f'<rect x="0" y="{top_edge - nm(height)}" width="{nm(width)}" height="{nm(height)}" '
                 f'fill="none" stroke="{OUTLINE}" stroke-width="30"/>')
    labels = pin_labels(top, ports)
    if labels:
        lines.append(f'<g font-family="sans-serif" font-size="300" fill="{TEXT}" text-anchor="middle">')
        lines += [f'<text x="{x}" y="{top_edge - y}">{text}</text>' for text, x, y in labels]
        lines.append("</g>")
    lines.append("</svg>")
    return "\n".join(lines) + "\n"

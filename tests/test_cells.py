"""Drawn cell tests"""

from pathlib import Path

import gdstk
import pytest

from ahv import tech
from ahv.cells import GENERATORS, cmp32
from ahv.layout.cell import CellLayout
from ahv.layout.layers import LABELS, LAYERS
from ahv.layout.templates import LayoutError
from ahv.schematic import SchematicError, read_subckt

SCHEMATICS = Path(__file__).resolve().parents[1] / "cells"
METALS = ("li1", "met1")
SITE = round(tech.SITE_WIDTH * 1000)
ROW = round(tech.ROW_HEIGHT * 1000)
GRID = round(tech.GRID * 1000)

# Off-grid slack in nm; it only absorbs the float rounding of the GDS units
SLACK = 1e-3


class CellCheckError(Exception):
    """A drawn cell that breaks a library rule."""


def read_ports(schematic, cell):
    """Return the ports on a schematic's .subckt line for the cell."""
    try:
        return read_subckt(schematic, cell).ports
    except SchematicError as error:
        raise CellCheckError(str(error)) from error


def read_top(path, cell):
    """Return the cell's top cell from its GDS."""
    if not path.is_file():
        raise CellCheckError(f"{cell}: no layout {path}")
    try:
        library = gdstk.read_gds(str(path), unit=1e-6)
    except Exception as error:
        raise CellCheckError(f"{cell}: can't read {path}: {error}") from None
    for top in library.top_level():
        if top.name == cell:
            return top
    raise CellCheckError(f"{cell}: {path} has no top cell {cell}")


def check_labels(top, ports):
    """Check that every port has a label lying on drawn metal of its layer."""
    polygons = top.get_polygons()
    metals = {LABELS[metal]: metal for metal in METALS}
    for port in ports:
        placed = []
        for label in top.labels:
            metal = metals.get((label.layer, label.texttype))
            if label.text != port or metal is None:
                continue
            drawn = [polygon for polygon in polygons if (polygon.layer, polygon.datatype) == LAYERS[metal]]
            if gdstk.inside([label.origin], drawn)[0]:
                break
            placed.append(f"{metal} {label.origin[0]:.3f},{label.origin[1]:.3f}")
        else:
            where = ", ".join(placed) if placed else "nowhere"
            raise CellCheckError(f"{top.name}: port {port} has no label on its metal (labels at {where})")


def check_frame(top):
    """Check that the prBoundary starts at the origin, spans whole sites and is one row high."""
    boxes = [polygon for polygon in top.get_polygons() if (polygon.layer, polygon.datatype) == LAYERS["prboundary"]]
    if len(boxes) != 1:
        raise CellCheckError(f"{top.name}: {len(boxes)} prBoundary shapes, not one")
    (x0, y0), (x1, y1) = boxes[0].bounding_box()
    x0, y0, x1, y1 = (round(value * 1000) for value in (x0, y0, x1, y1))
    if (x0, y0) != (0, 0):
        raise CellCheckError(f"{top.name}: prBoundary starts at {x0},{y0} nm, not the origin")
    if x1 <= 0 or x1 % SITE:
        raise CellCheckError(f"{top.name}: width of {x1} nm is not a whole number of {SITE} nm sites")
    if y1 != ROW:
        raise CellCheckError(f"{top.name}: height of {y1} nm is not the row height of {ROW} nm")
    return x1 // SITE


def check_grid(top):
    """Check that every polygon vertex lies on the manufacturing grid."""
    for polygon in top.get_polygons():
        for x, y in polygon.points:
            for value in (x * 1000, y * 1000):
                if abs(value - round(value)) > SLACK or round(value) % GRID:
                    raise CellCheckError(f"{top.name}: vertex {x:.4f},{y:.4f} on layer "
                                         f"{polygon.layer}/{polygon.datatype} is off the {GRID} nm grid")


def check_sides(top, width):
    """Check that every diffusion keeps its distance from both sides of the cell."""
    least = round(tech.DIFF_TO_SIDE * 1000)
    for polygon in top.get_polygons():
        if (polygon.layer, polygon.datatype) != LAYERS["diff"]:
            continue
        (x0, _), (x1, _) = polygon.bounding_box()
        for gap in (round(x0 * 1000), width - round(x1 * 1000)):
            if gap < least:
                raise CellCheckError(f"{top.name}: diffusion {gap} nm from a side, under {least} nm")


def write_diffusion(path, x0, x1, width=0.96):
    """Write a tiny cell with one diffusion from x0 to x1 (um)."""
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell("tiny")
    number, datatype = LAYERS["diff"]
    cell.add(gdstk.rectangle((x0, 1.0), (x1, 1.75), layer=number, datatype=datatype))
    library.write_gds(str(path))
    return read_top(path, "tiny")


def write_tiny(path, label=(0.24, 2.0), label_metal="li1", width=0.96, height=tech.ROW_HEIGHT, corner=(0.155, 1.0)):
    """Write a tiny cell with one li1 wire, its label A and a prBoundary."""
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell("tiny")
    number, datatype = LAYERS["prboundary"]
    cell.add(gdstk.rectangle((0, 0), (width, height), layer=number, datatype=datatype))
    number, datatype = LAYERS["li1"]
    cell.add(gdstk.rectangle(corner, (0.325, 3.0), layer=number, datatype=datatype))
    number, texttype = LABELS[label_metal]
    cell.add(gdstk.Label("A", label, layer=number, texttype=texttype))
    library.write_gds(str(path))
    return read_top(path, "tiny")


@pytest.mark.parametrize("cell", list(GENERATORS))
def test_drawn_cell(tmp_path, cell):
    print(f"{cell}: drawn labels, frame and grid")
    path = tmp_path / f"{cell}.gds"
    GENERATORS[cell]().write(path)
    top = read_top(path, cell)

    ports = read_ports(SCHEMATICS / f"{cell}.spice", cell)
    print(f"  ports {' '.join(ports)}")
    assert "VPWR" in ports and "VGND" in ports
    check_labels(top, ports)

    sites = check_frame(top)
    print(f"  width {sites} x {SITE} nm, {len(top.polygons)} polygons on the grid")
    check_grid(top)
    check_sides(top, sites * SITE)


def boxes(top, layer):
    """Return the bounding boxes (nm) of a layer's polygons, left to right."""
    found = []
    for polygon in top.get_polygons():
        if (polygon.layer, polygon.datatype) == LAYERS[layer]:
            (x0, y0), (x1, y1) = polygon.bounding_box()
            found.append(tuple(round(value * 1000) for value in (x0, y0, x1, y1)))
    return sorted(found)


def gate_centres(top, strip):
    """Return the x (nm) of every poly column that crosses a diffusion strip."""
    x0, y0, x1, y1 = strip
    return sorted({(left + right) // 2 for left, bottom, right, top_edge in boxes(top, "poly")
                   if left >= x0 and right <= x1 and bottom < y0 and top_edge > y1})


def test_compressor_floor(tmp_path):
    print("ahv_cmp32_1: one NMOS strip, PMOS strips of 2 and 8 gates, and no site to spare")
    path = tmp_path / "ahv_cmp32_1.gds"
    GENERATORS["ahv_cmp32_1"]().write(path)
    top = read_top(path, "ahv_cmp32_1")
    li1 = [polygon for polygon in top.get_polygons() if (polygon.layer, polygon.datatype) == LAYERS["li1"]]
    for net in ("xor12", "xnor12", "x2d"):
        placed = [label.origin for label in top.labels
                  if label.text == net and (label.layer, label.texttype) == LAYERS["li1"]]
        print(f"  inner net {net} named at {placed}")
        assert len(placed) == 1 and gdstk.inside(placed, li1)[0]

    # Contacted pitch, and the pitch across a break: two diffusion ends and their spacing
    contacted, gate, licon, licon_to_gate, diff_enclose, diff_space = 780, 500, 170, 55, 40, 300
    end = licon_to_gate + licon + diff_enclose
    across = contacted - (2 * licon_to_gate + licon) + 2 * end + diff_space

    # The fourth column, the second X2 inverter, is 700 nm long, so both its pitches grow by 100 nm
    long_gate = 700
    beside_long = contacted + (long_gate - gate) // 2
    print(f"  pitches {contacted}, {across} and {beside_long} nm")

    well = round(tech.NWELL_BOTTOM * 1000)
    nmos = [strip for strip in boxes(top, "diff") if strip[3] <= well]
    pmos = [strip for strip in boxes(top, "diff") if strip[1] >= well]
    assert len(nmos) == 1 and len(pmos) == 2
    columns = gate_centres(top, nmos[0])
    assert [len(gate_centres(top, strip)) for strip in pmos] == [2, 8]
    assert gate_centres(top, pmos[0]) + gate_centres(top, pmos[1]) == columns
    pitches = [right - left for left, right in zip(columns, columns[1:])]
    assert pitches == [contacted, across, beside_long, beside_long] + [contacted] * 5
    lengths = [right - left for left, bottom, right, top_edge in boxes(top, "poly")
               if left >= nmos[0][0] and right <= nmos[0][2] and bottom < nmos[0][1] and top_edge > nmos[0][3]]
    assert sorted(lengths) == [gate] * 9 + [long_gate]

    span = columns[-1] - columns[0] + 2 * (gate // 2 + end) + 2 * 150
    sites = check_frame(top)
    print(f"  {span} nm from side to side at the least, in {sites} sites of {SITE} nm")
    assert (sites - 1) * SITE < span <= sites * SITE


def test_label_off_metal(tmp_path):
    print("a label one grid step off the metal fails, one on its edge passes")
    with pytest.raises(CellCheckError, match=r"tiny: port A has no label on its metal \(labels at li1 0.330,2.000\)"):
        check_labels(write_tiny(tmp_path / "off.gds", label=(0.33, 2.0)), ["A"])
    check_labels(write_tiny(tmp_path / "edge.gds", label=(0.325, 2.0)), ["A"])

    print("a label on the wrong metal fails")
    with pytest.raises(CellCheckError, match="port A has no label on its metal"):
        check_labels(write_tiny(tmp_path / "met1.gds", label_metal="met1"), ["A"])

    print("a port with no label fails")
    with pytest.raises(CellCheckError, match=r"port Y has no label on its metal \(labels at nowhere\)"):
        check_labels(write_tiny(tmp_path / "tiny.gds"), ["A", "Y"])


def test_frame_limits(tmp_path):
    print("a width off whole sites or a wrong height fails, whole sites pass")
    assert check_frame(write_tiny(tmp_path / "good.gds")) == 2
    with pytest.raises(CellCheckError, match="width of 965 nm is not a whole number"):
        check_frame(write_tiny(tmp_path / "wide.gds", width=0.96 + tech.GRID))
    with pytest.raises(CellCheckError, match="height of 4065 nm is not the row height"):
        check_frame(write_tiny(tmp_path / "low.gds", height=tech.ROW_HEIGHT - tech.GRID))


def test_side_limits(tmp_path):
    print("a diffusion 5 nm nearer a side than 0.15 um fails on either side, one at 0.15 um passes")
    check_sides(write_diffusion(tmp_path / "good.gds", 0.15, 0.81), 960)
    with pytest.raises(CellCheckError, match="tiny: diffusion 145 nm from a side, under 150 nm"):
        check_sides(write_diffusion(tmp_path / "left.gds", 0.145, 0.81), 960)
    with pytest.raises(CellCheckError, match="tiny: diffusion 145 nm from a side, under 150 nm"):
        check_sides(write_diffusion(tmp_path / "right.gds", 0.15, 0.815), 960)


def test_grid_limits(tmp_path):
    print("a vertex one nanometre off the grid fails")
    check_grid(write_tiny(tmp_path / "good.gds"))
    with pytest.raises(CellCheckError, match=r"vertex 0.1560,1.0000 on layer 67/20 is off the 5 nm grid"):
        check_grid(write_tiny(tmp_path / "off.gds", corner=(0.156, 1.0)))


def test_missing_inputs(tmp_path):
    print("a missing or garbled schematic fails")
    with pytest.raises(CellCheckError, match="ahv_try_1: no schematic"):
        read_ports(tmp_path / "ahv_try_1.spice", "ahv_try_1")
    garbled = tmp_path / "ahv_try_1.spice"
    garbled.write_text("* ahv_try_1\n.subckt ahv_other_1 A Y VPWR VGND\n.ends\n")
    with pytest.raises(CellCheckError, match="has no .subckt ahv_try_1 line"):
        read_ports(garbled, "ahv_try_1")
    garbled.write_text("* ahv_try_1\n.subckt ahv_try_1 A\n+ Y VPWR VGND w=1\n.ends\n")
    assert read_ports(garbled, "ahv_try_1") == ["A", "Y", "VPWR", "VGND"]

    print("a missing or garbled GDS fails")
    with pytest.raises(CellCheckError, match="tiny: no layout"):
        read_top(tmp_path / "tiny.gds", "tiny")
    (tmp_path / "tiny.gds").write_bytes(b"this is no stream file\n")
    with pytest.raises(CellCheckError, match="tiny: can't read"):
        read_top(tmp_path / "tiny.gds", "tiny")


def poly_spans(top, x):
    """Return the y spans (nm) of the poly that runs through x, touching pieces joined."""
    pieces = sorted((bottom, top_edge) for left, bottom, right, top_edge in boxes(top, "poly") if left <= x <= right)
    spans = []
    for bottom, top_edge in pieces:
        if spans and bottom <= spans[-1][1]:
            spans[-1] = (spans[-1][0], max(spans[-1][1], top_edge))
        else:
            spans.append((bottom, top_edge))
    return spans


# Written-out rule numbers of the floors (nm): the contacted gate pitch, the gate length, and a
# diffusion end, which holds a contact 55 nm from the gate and 40 nm inside the diffusion
CONTACTED, GATE, END = 780, 500, 55 + 170 + 40
DIFF_TO_SIDE, POLY_SPACE, WELL = 150, 210, 1880


@pytest.mark.parametrize("cell, gates, span, sites", [
    ("ahv_buf_1", 2, 780 + 500 + 2 * 265 + 2 * 150, 5),
    ("ahv_buf_4", 5, 4 * 780 + 500 + 2 * 265 + 2 * 150, 10),
    ("ahv_conb_1", 1, 500 + 2 * 265 + 2 * 150, 3),
])
def test_buffer_and_tie_floor(tmp_path, cell, gates, span, sites):
    print(f"{cell}: one strip a row of {gates} contacted gates, {span} nm from side to side, in {sites} sites")
    path = tmp_path / f"{cell}.gds"
    GENERATORS[cell]().write(path)
    top = read_top(path, cell)
    nmos = [strip for strip in boxes(top, "diff") if strip[3] <= WELL]
    pmos = [strip for strip in boxes(top, "diff") if strip[1] >= WELL]
    assert len(nmos) == 1 and len(pmos) == 1
    columns = gate_centres(top, nmos[0])
    assert len(columns) == gates and gate_centres(top, pmos[0]) == columns
    assert [right - left for left, right in zip(columns, columns[1:])] == [CONTACTED] * (gates - 1)

    least = columns[-1] - columns[0] + 2 * (GATE // 2 + END) + 2 * DIFF_TO_SIDE
    print(f"  {least} nm at the least in {check_frame(top)} sites of {SITE} nm")
    assert least == span
    assert check_frame(top) == sites
    assert (sites - 1) * SITE < least <= sites * SITE


@pytest.mark.parametrize("cell, pieces", [("ahv_buf_1", 1), ("ahv_buf_4", 1), ("ahv_conb_1", 2)])
def test_gate_columns_whole_or_split(tmp_path, cell, pieces):
    print(f"{cell}: {pieces} poly pieces along each gate column")
    path = tmp_path / f"{cell}.gds"
    GENERATORS[cell]().write(path)
    top = read_top(path, cell)
    (nmos,) = [strip for strip in boxes(top, "diff") if strip[3] <= WELL]
    (pmos,) = [strip for strip in boxes(top, "diff") if strip[1] >= WELL]
    for x in gate_centres(top, nmos):
        spans = poly_spans(top, x)
        print(f"  column at {x} nm: poly {spans}")
        assert len(spans) == pieces
        assert spans[0][0] < nmos[1] and spans[-1][1] > pmos[3]
        if pieces == 2:
            assert spans[0][1] > nmos[3] and spans[1][0] < pmos[1]
            assert spans[1][0] - spans[0][1] >= POLY_SPACE


def test_compressor42_floor(tmp_path):
    print("ahv_cmp42_1: two 3-2 stages and a four-finger inverter, each on its own diffusion, in the least whole sites")
    path = tmp_path / "ahv_cmp42_1.gds"
    GENERATORS["ahv_cmp42_1"]().write(path)
    top = read_top(path, "ahv_cmp42_1")
    li1 = [polygon for polygon in top.get_polygons() if (polygon.layer, polygon.datatype) == LAYERS["li1"]]
    for net in ("xor12_a", "xnor12_a", "xor12_b", "xnor12_b", "sum1b", "sum1"):
        placed = [label.origin for label in top.labels
                  if label.text == net and (label.layer, label.texttype) == LAYERS["li1"]]
        print(f"  inner net {net} named at {placed}")
        assert len(placed) == 1 and gdstk.inside(placed, li1)[0]

    # A stage spans its gate pitches and two diffusion ends, as ahv_cmp32_1 does; the inverter four contacted gates
    contacted, gate, licon, licon_to_gate, diff_enclose, diff_space, side = 780, 500, 170, 55, 40, 300, 150
    end = licon_to_gate + licon + diff_enclose
    across = contacted - (2 * licon_to_gate + licon) + 2 * end + diff_space
    beside_long = contacted + (700 - gate) // 2
    stage = contacted + across + 2 * beside_long + 5 * contacted + gate + 2 * end
    inverter = 3 * contacted + gate + 2 * end
    print(f"  stage {stage} nm, inverter {inverter} nm between diffusion ends")

    well = round(tech.NWELL_BOTTOM * 1000)
    nmos = [strip for strip in boxes(top, "diff") if strip[3] <= well]
    pmos = [strip for strip in boxes(top, "diff") if strip[1] >= well]
    assert [right - left for left, _, right, _ in nmos] == [stage, inverter, stage]
    assert [len(gate_centres(top, strip)) for strip in nmos] == [10, 4, 10]
    assert [len(gate_centres(top, strip)) for strip in pmos] == [2, 8, 4, 2, 8]
    gaps = [second[0] - first[2] for first, second in zip(nmos, nmos[1:])]
    print(f"  diffusion gaps {gaps} nm")
    assert min(gaps) >= diff_space

    floor = 2 * side + 2 * stage + inverter + 2 * diff_space
    sites = check_frame(top)
    print(f"  {floor} nm from side to side at the least, in {sites} sites of {SITE} nm")
    assert (sites - 1) * SITE < floor <= sites * SITE


def test_stage_guards():
    print("a 3-2 stage half a track off, or with a net map that leaves out a stage net, is refused")
    nets = {net: net for net in ("X1", "X2", "X3", "SUM", "CARRY", "xor12", "xnor12", "x2b", "x2d", "x3b")}
    with pytest.raises(LayoutError, match="offset of 240 nm is off the li1 track pitch"):
        cmp32.draw_stage(CellLayout("tiny", 40), 240, nets)
    with pytest.raises(LayoutError, match="not every stage net"):
        cmp32.draw_stage(CellLayout("tiny", 40), 480, {net: name for net, name in nets.items() if net != "x3b"})
    cmp32.draw_stage(CellLayout("tiny", 40), 480, nets)

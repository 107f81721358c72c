"""Block floorplan tests"""

import pytest

from ahv import tech
from ahv.block import floorplan

LEF = """MACRO {cell}
  CLASS CORE ;
  SIZE {width} BY {height} ;
END {cell}
"""
NETLIST = """// made-up block
module case_block (a, b, y, VPWR, VGND);
    input a;
    input b;
    output y;
    inout VPWR;
    inout VGND;

    wire n;

    // two cells
    case_wide first (.A(a), .B(b), .Y(n), .VPWR(VPWR), .VGND(VGND));
    case_narrow second (.A(n), .Y(y), .VPWR(VPWR), .VGND(VGND));
    case_narrow third (.A(n), .Y(), .VPWR(VPWR), .VGND(VGND));
endmodule
"""


def write_case(folder, netlist=NETLIST, wide="4.80", narrow="0.96", height="4.070"):
    lef = folder / "lef"
    lef.mkdir(exist_ok=True)
    (lef / "case_wide.lef").write_text(LEF.format(cell="case_wide", width=wide, height=height))
    (lef / "case_narrow.lef").write_text(LEF.format(cell="case_narrow", width=narrow, height=height))
    path = folder / "case_block.v"
    path.write_text(netlist)
    return path, lef


def test_cells_and_area_of_a_netlist(tmp_path):
    print("checking the counts and area of a made-up netlist of one wide and two narrow cells")
    netlist, lef = write_case(tmp_path)
    module, counts, area, _rows = floorplan.floorplan(netlist, lef, sites=10, utilisation=0.5)
    assert module == "case_block"
    assert counts == {"case_wide": 1, "case_narrow": 2}
    # (4.80 + 2 x 0.96) x 4.07
    assert area == pytest.approx(27.3504)


def test_rows_just_inside_and_just_past_the_utilisation():
    row = 10 * 0.48 * 4.07
    print(f"checking the rows of 10 sites ({row:.4f} um2 a row) at 50% around a fit of exactly two rows")
    assert floorplan.core_rows(row, 10, 0.5) == 2
    assert floorplan.core_rows(row * 0.999, 10, 0.5) == 2
    assert floorplan.core_rows(row * 1.001, 10, 0.5) == 3
    assert floorplan.core_rows(0.01, 10, 0.5) == 1
    assert floorplan.core_rows(row, 10, 1.0) == 1
    assert floorplan.core_rows(row * 1.001, 10, 1.0) == 2


@pytest.mark.parametrize("utilisation", [0, -0.5, 1.01])
def test_utilisation_out_of_range_fails(utilisation):
    print(f"checking that a utilisation of {utilisation} fails")
    with pytest.raises(floorplan.FloorplanError, match="utilisation"):
        floorplan.core_rows(10.0, 10, utilisation)


def test_missing_or_garbled_inputs_fail(tmp_path):
    netlist, lef = write_case(tmp_path)
    print("checking a missing netlist, a missing LEF, a LEF without SIZE and a cell off the row height")
    with pytest.raises(floorplan.FloorplanError, match="no netlist"):
        floorplan.floorplan(tmp_path / "absent.v", lef)
    (lef / "case_narrow.lef").unlink()
    with pytest.raises(floorplan.FloorplanError, match="case_narrow has no LEF abstract"):
        floorplan.floorplan(netlist, lef)
    netlist, lef = write_case(tmp_path)
    (lef / "case_wide.lef").write_text("MACRO case_wide\nEND case_wide\n")
    with pytest.raises(floorplan.FloorplanError, match="expected one SIZE line, found 0"):
        floorplan.floorplan(netlist, lef)
    netlist, lef = write_case(tmp_path, height="8.140")
    with pytest.raises(floorplan.FloorplanError, match="8.14 um high"):
        floorplan.floorplan(netlist, lef)

    print("checking a netlist with no module, two modules and no cell")
    for text, message in ((NETLIST.replace("module case_block", "modul case_block"), "expected one module, found 0"),
                          (NETLIST + NETLIST, "expected one module, found 2"),
                          ("module empty (a);\n    input a;\nendmodule\n", "holds no cell")):
        netlist, lef = write_case(tmp_path, netlist=text)
        with pytest.raises(floorplan.FloorplanError, match=message):
            floorplan.floorplan(netlist, lef)


def test_tcl_file_names_the_plan_and_the_core(tmp_path):
    netlist, lef = write_case(tmp_path)
    out = tmp_path / "build" / "case_block.tcl"
    print("checking the Tcl file written for the made-up block, in a folder that does not exist yet")
    assert floorplan.main([str(netlist), str(out), "--plan", "plans/case.py", "--lef", str(lef)]) == 0
    lines = out.read_text().splitlines()
    assert "set block_module case_block" in lines
    assert "set block_plan plans/case.py" in lines
    assert f"set block_prefix {tmp_path / 'build' / 'case_block'}" in lines
    assert f"set block_core_sites {tech.BLOCK_SITES}" in lines
    assert any(line.startswith("set block_core_rows ") for line in lines)
    assert floorplan.main([str(tmp_path / "absent.v"), str(out), "--plan", "plans/case.py", "--lef", str(lef)]) == 1

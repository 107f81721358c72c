"""Cells with no input: tie cell models, Liberty and Verilog"""

import math
import sys
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from ahv.characterise import tables
from ahv.characterise.__main__ import indices_of
from ahv.characterise.__main__ import main as characterise
from ahv.characterise.function import FunctionError, read_model
from ahv.characterise.job import Indices
from ahv.characterise.liberty import LibertyError, cell_group, library
from ahv.characterise.setup import Corner
from ahv.views import verilog

import liberty_case

ROOT = Path(__file__).resolve().parents[1]
CORNER = Corner("tt_025C_3v30", "tt", 3.3, 25.0)

TIE = """// Made-up tie model
module case_tie (HI, LO, VPWR, VGND);
    output HI;
    output LO;
    inout VPWR;
    inout VGND;

    assign HI = 1'b1;
    assign LO = 0;
endmodule
"""
GATE = """// Made-up inverter model
module case_gate (A, Y, VPWR, VGND);
    input A;
    output Y;
    inout VPWR;
    inout VGND;

    assign Y = {expression};
endmodule
"""

# Made-up inverter tables: three slews (ns) by three loads (pF), and a second inverter's with a longer last slew
INDICES = Indices([0.1, 0.2, 0.4], [0.002, 0.01, 0.03])
WIDER = Indices([0.1, 0.3, 0.8], [0.002, 0.01, 0.03])


def write_model(folder, name, text):
    path = folder / f"{name}.v"
    path.write_text(text)
    return path


def tie(folder):
    return read_model(write_model(folder, "case_tie", TIE), "case_tie")


def inverter(folder, name="case_gate"):
    text = GATE.format(expression="!A").replace("case_gate", name)
    return read_model(write_model(folder, name, text), name)


def inverter_pins():
    """Return made-up results of the inverter's one input: 1 fF, and flat tables of 0.1 ns and 1 fJ."""
    table = {"delay": [[0.1e-9] * 3] * 3, "slew": [[0.05e-9] * 3] * 3}
    energy = [[1e-15] * 3] * 3
    return {"A": {"capacitance": 1e-15, "arcs": {("Y", "rise", "negative_unate"): table,
                                                 ("Y", "fall", "negative_unate"): table},
                  "energy": {("Y", "rise"): energy, ("Y", "fall"): energy}}}


def cell_of(text, name):
    (group,) = [group for group in parse_liberty(text).get_groups("cell") if str(group.args[0]).strip('"') == name]
    return group


def pin_of(group, name):
    (pin,) = [pin for pin in group.get_groups("pin") if str(pin.args[0]).strip('"') == name]
    return pin


# Functions

def test_tie_outputs_read_as_constants(tmp_path):
    model = tie(tmp_path)
    print(f"checking the made-up tie's functions: {model.liberty}, no input")
    assert model.inputs == [] and model.outputs == ["HI", "LO"]
    assert model.liberty == {"HI": "1", "LO": "0"}
    assert model.function.table == {(): (1, 0)}


def test_constant_inside_an_expression_fails(tmp_path):
    print("checking that a constant beside an input is still refused")
    path = write_model(tmp_path, "case_gate", GATE.format(expression="A | 1'b0"))
    with pytest.raises(FunctionError, match="constant 1'b0"):
        read_model(path, "case_gate")


def test_no_indices_for_a_cell_without_input(tmp_path):
    print("checking that a tie takes no indices, where a cell with an input and no max_capacitance fails")
    assert indices_of(tie(tmp_path), CORNER, None) is None
    with pytest.raises(tables.TableError, match="no max_capacitance for cell case_gate"):
        indices_of(inverter(tmp_path), CORNER, None)


# Liberty

def test_tie_cell_group(tmp_path):
    print("checking the made-up tie's Liberty cell: functions, area and leakage of 2 pW, and no arc")
    text = library(CORNER, "made-up run", "case", [(tie(tmp_path), 5.8608, {}, [({}, 2e-12)], None)])
    group = cell_of(text, "case_tie")
    assert float(group["area"]) == pytest.approx(5.8608)
    assert float(group["cell_leakage_power"]) == pytest.approx(0.002)
    assert group.get_groups("leakage_power") == []
    for name, function in (("HI", "1"), ("LO", "0")):
        pin = pin_of(group, name)
        assert str(pin["direction"]) == "output" and str(pin["function"]).strip('"') == function
        assert pin["max_capacitance"] is None and pin.get_groups("timing") == []
        assert pin.get_groups("internal_power") == []

    print("checking that a library of the tie alone has no table template and no default slew")
    top = parse_liberty(text)
    assert top.get_groups("lu_table_template") == [] and top["default_max_transition"] is None


@pytest.mark.parametrize("tie_first", [True, False], ids=["tie first", "tie last"])
def test_tie_beside_a_timed_cell(tmp_path, tie_first):
    print(f"checking a library of the tie and two inverters, {'tie first' if tie_first else 'tie last'}")
    cells = [(tie(tmp_path), 5.8608, {}, [({}, 2e-12)], None),
             (inverter(tmp_path), 5.8608, inverter_pins(), [({"A": 0}, 1e-12), ({"A": 1}, 3e-12)], INDICES),
             (inverter(tmp_path, "case_wide"), 5.8608, inverter_pins(), [({"A": 0}, 1e-12)], WIDER)]
    text = library(CORNER, "made-up run", "case", cells if tie_first else cells[::-1])
    top = parse_liberty(text)
    (template,) = top.get_groups("lu_table_template")
    assert [float(value) for value in template.get_array("index_1").flatten()] == [1, 2, 3]

    # The greatest slew of either inverter, whichever comes first
    assert float(top["default_max_transition"]) == pytest.approx(0.8)

    # The inverter keeps its arc, its limit and its mean leakage of 2 pW
    gate = cell_of(text, "case_gate")
    assert float(pin_of(gate, "Y")["max_capacitance"]) == pytest.approx(0.03)
    assert len(pin_of(gate, "Y").get_groups("timing")) == 1
    assert float(gate["cell_leakage_power"]) == pytest.approx(0.002)
    assert pin_of(cell_of(text, "case_tie"), "HI").get_groups("timing") == []


def test_indices_and_leakage_must_fit_the_cell(tmp_path):
    print("checking indices for a tie, none for an inverter, and no leakage, which all fail")
    with pytest.raises(LibertyError, match="case_tie tt_025C_3v30: table indices for a cell with no input"):
        cell_group(tie(tmp_path), CORNER, 5.8608, {}, [({}, 2e-12)], INDICES)
    with pytest.raises(LibertyError, match="case_gate tt_025C_3v30: no table indices for its inputs"):
        cell_group(inverter(tmp_path), CORNER, 5.8608, inverter_pins(), [({"A": 0}, 1e-12)], None)
    with pytest.raises(LibertyError, match="case_tie tt_025C_3v30: no leakage results"):
        cell_group(tie(tmp_path), CORNER, 5.8608, {}, [], None)


# Verilog

def test_tie_model_gets_no_specify_block(tmp_path, capsys):
    print("checking that the tie's model is written with no specify block")
    models, out = tmp_path / "models", tmp_path / "out"
    models.mkdir()
    write_model(models, "case_tie", TIE)
    write_model(models, "case_gate", GATE.format(expression="!A"))
    liberty = tmp_path / "case.lib"
    liberty.write_text(library(CORNER, "made-up run", "case", [(tie(tmp_path), 5.8608, {}, [({}, 2e-12)], None)]))
    assert verilog.main([str(liberty), str(models), str(out), "case_tie"]) == 0
    text = (out / "case_tie.v").read_text()
    assert "specify" not in text and text.splitlines()[1] == "`timescale 1ns/1ps"
    assert "assign HI = 1'b1;" in text

    print("checking that a cell with an input but no arc in the Liberty still fails")
    liberty.write_text(liberty_case.library("case", [liberty_case.cell("case_gate", 5.8608, 0.002, {})]))
    assert verilog.main([str(liberty), str(models), str(out), "case_gate"]) == 1
    assert "case_gate: the Liberty has no arc for a cell with inputs and outputs" in capsys.readouterr().err


# The library's own tie cell

def test_tie_cell_characterised(tmp_path, capsys, monkeypatch):
    monkeypatch.chdir(ROOT)
    netlist = ROOT / "build" / "extracted" / "ahv_conb_1.spice"
    assert netlist.is_file(), f"no {netlist}: run make lib first"
    with capsys.disabled():
        print("\nchecking a run of the characteriser on ahv_conb_1 at tt_025C_3v30")
    out = tmp_path / "lib"
    code = characterise(["signoff/ahv.toml", str(out), "--work", str(tmp_path / "work"), "--cells", "ahv_conb_1",
                         "--corners", "tt_025C_3v30", "--jobs", "1"])
    assert code == 0
    group = cell_of((out / "ahv__tt_025C_3v30.lib").read_text(), "ahv_conb_1")

    # Three sites of 0.48 um on a 4.07 um row
    assert float(group["area"]) == pytest.approx(3 * 0.48 * 4.07)
    leakage = float(group["cell_leakage_power"])
    print(f"  leakage {leakage:.4g} nW, functions HI {pin_of(group, 'HI')['function']}, "
          f"LO {pin_of(group, 'LO')['function']}", file=sys.stderr)
    assert leakage > 0 and math.isfinite(leakage)
    assert [str(pin_of(group, name)["function"]).strip('"') for name in ("HI", "LO")] == ["1", "0"]
    assert all(pin.get_groups("timing") == [] for pin in group.get_groups("pin"))

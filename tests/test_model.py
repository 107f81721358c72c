"""Cell function reader tests"""

from pathlib import Path

import pytest

from ahv import model

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "block"
MODELS = ROOT / "verilog"
HEADER = "module case_gate (A, B, Y, VPWR, VGND);\n    input A;\n    input B;\n    output Y;\n    inout VPWR;\n    inout VGND;\n"


def write_model(folder, body):
    path = folder / "case_gate.v"
    path.write_text(f"// Gate model for the reader tests\n{HEADER}{body}endmodule\n")
    return path


# Self-duality

@pytest.mark.parametrize("path, cell, expected", [
    (MODELS / "ahv_cmp32_1.v", "ahv_cmp32_1", True),
    (MODELS / "ahv_inv_4.v", "ahv_inv_4", True),
    (MODELS / "ahv_fa_1.v", "ahv_fa_1", True),
    (CASES / "case_half_adder.v", "case_half_adder", False),
])
def test_self_duality(path, cell, expected):
    function = model.read_function(path, cell)
    print(cell, function.table)
    assert model.self_dual(function) is expected


def test_compressor_truth_table():
    function = model.read_function(MODELS / "ahv_cmp32_1.v", "ahv_cmp32_1")
    assert function.inputs == ["X1", "X2", "X3"] and function.outputs == ["SUM", "CARRY"]
    for vector, (total, carry) in function.table.items():
        assert total + 2 * carry == sum(vector)


def test_full_adder_truth_table():
    function = model.read_function(MODELS / "ahv_fa_1.v", "ahv_fa_1")
    assert function.inputs == ["A", "B", "CI"] and function.outputs == ["SUM", "COUT"]
    for vector, (total, carry) in function.table.items():
        assert total + 2 * carry == sum(vector)


def test_wires_and_constants(tmp_path):
    path = write_model(tmp_path, "    wire n;\n    assign Y = ~n | 1'b0;\n    assign n = !(A & B);\n")
    function = model.read_function(path, "case_gate")
    assert function.table == {(0, 0): (0,), (0, 1): (0,), (1, 0): (0,), (1, 1): (1,)}
    assert not model.self_dual(function)


# Models the reader refuses

@pytest.mark.parametrize("body, message", [
    ("    assign Y = A + B;\n", "can't read '\\+ B'"),
    ("    assign Y = A && B;\n", "can't read 'A && B'"),
    ("    assign Y = A ^ C;\n", "C is no input or assigned wire"),
    ("    xor gate (Y, A, B);\n", "assigns no Y"),
    ("    assign Y = A;\n    assign Y = B;\n", "assigns Y twice"),
    ("    wire n, m;\n    assign n = m;\n    assign m = n;\n    assign Y = n;\n", "form a loop"),
])
def test_unreadable_model_fails(tmp_path, body, message):
    with pytest.raises(model.ModelError, match=message):
        model.read_function(write_model(tmp_path, body), "case_gate")


def test_missing_model_fails(tmp_path):
    with pytest.raises(model.ModelError, match="no Verilog model"):
        model.read_function(tmp_path / "case_gate.v", "case_gate")

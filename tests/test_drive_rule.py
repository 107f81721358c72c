"""Drive rule check tests"""

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from ahv.block import drive_rule

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "drive_rule"
CELLS = ROOT / "cells"
MODELS = ROOT / "verilog"
BLOCK_CASES = ROOT / "tests" / "cases" / "block"


def run(netlist, cells=CELLS, *extra, models=MODELS):
    """Run the check as a command; return the exit code and the whole output."""
    command = [sys.executable, "-m", "ahv.block.drive_rule", str(netlist), "--cells", str(cells),
               "--models", str(models), *extra]
    print("running", " ".join(command[1:]))
    result = subprocess.run(command, capture_output=True, text=True, timeout=60)
    print(result.stdout + result.stderr)
    return result.returncode, result.stdout + result.stderr


def four_two_library(folder):
    """Copy the library's views and the 4:2 compressor of the block cases into folders of schematics and models."""
    for kind, source, suffix in (("cells", CELLS, ".spice"), ("models", MODELS, ".v")):
        (folder / kind).mkdir()
        for path in [*source.glob(f"*{suffix}"), BLOCK_CASES / f"ahv_cmp42_1{suffix}"]:
            shutil.copy(path, folder / kind)
    return folder / "cells", folder / "models"


# Pass-through inputs from the schematics

def test_pass_through_inputs_come_from_the_schematic():
    _directions, compressor = drive_rule.read_cell(CELLS, MODELS, "ahv_cmp32_1")
    _directions, inverter = drive_rule.read_cell(CELLS, MODELS, "ahv_inv_4")
    assert compressor == ["X1", "X2", "X3"]
    assert inverter == []


def test_input_on_a_source_is_pass_through(tmp_path):
    shutil.copytree(CELLS, tmp_path / "cells")
    inverter = tmp_path / "cells" / "ahv_inv_1.spice"
    inverter.write_text(inverter.read_text().replace("XMN1 Y A VGND VGND", "XMN1 Y VPWR A VGND"))
    _directions, passing = drive_rule.read_cell(tmp_path / "cells", MODELS, "ahv_inv_1")
    assert passing == ["A"]


def test_unparsed_schematic_line_fails(tmp_path):
    shutil.copytree(CELLS, tmp_path / "cells")
    inverter = tmp_path / "cells" / "ahv_inv_1.spice"
    inverter.write_text(inverter.read_text().replace(".ends", "R1 Y A 1k\n.ends"))
    with pytest.raises(drive_rule.DriveError, match="unparsed schematic line"):
        drive_rule.read_cell(tmp_path / "cells", MODELS, "ahv_inv_1")


# Netlists

def test_compliant_netlist_passes():
    code, output = run(CASES / "compliant.v")
    assert code == 0
    assert "drive_rule: PASS" in output


def test_generated_slice_passes():
    code, output = run(ROOT / "block" / "slice.v")
    assert code == 0
    assert "6 pass-through inputs" in output


def test_x1_driver_fails_naming_the_net():
    code, output = run(CASES / "weak_driver.v")
    assert code == 1
    assert "net bn" in output and "cmp.X2" in output and "drv_b.Y" in output


def test_compressor_output_on_compressor_fails():
    code, output = run(CASES / "chained.v")
    assert code == 1
    assert "net s1" in output and "cmp2.X1" in output and "cmp1.SUM" in output


def test_x4_driver_on_two_pass_through_inputs_fails():
    code, output = run(CASES / "shared_driver.v")
    assert code == 1
    assert "net an" in output and "2 pass-through inputs" in output


def test_x4_driver_on_pass_through_and_gate_fails():
    code, output = run(CASES / "extra_load.v")
    assert code == 1
    assert "net an" in output and "tap_a.A" in output


def test_x4_buffer_drives_a_pass_through_input():
    code, output = run(CASES / "strong_buffer.v")
    assert code == 0
    assert "3 pass-through inputs" in output and "drive_rule: PASS" in output


def test_x1_buffer_on_a_pass_through_input_fails(tmp_path):
    netlist = tmp_path / "weak_buffer.v"
    netlist.write_text((CASES / "strong_buffer.v").read_text().replace("ahv_buf_4 drv_a", "ahv_buf_1 drv_a"))
    code, output = run(netlist)
    assert code == 1
    assert "net ax: pass-through input cmp.X1 is driven by drv_a.X" in output


def test_tie_straight_on_a_pass_through_input_fails(tmp_path):
    cells, models = four_two_library(tmp_path)
    code, output = run(CASES / "tie_on_carry_input.v", cells, models=models)
    assert code == 1
    assert "net hi: pass-through input c42.CIN is driven by tie.HI" in output
    assert "drive_rule: FAIL, 1 breaches" in output


def test_tie_through_an_x4_inverter_passes(tmp_path):
    cells, models = four_two_library(tmp_path)
    netlist = tmp_path / "tie_driven.v"
    text = (CASES / "tie_on_carry_input.v").read_text()
    text = text.replace("wire an,", "wire cin, an,").replace(".CIN(hi)", ".CIN(cin)")
    netlist.write_text(text.replace("    ahv_cmp42_1", "    ahv_inv_4 drv_cin (.A(lo), .Y(cin), .VPWR(VPWR), .VGND(VGND));\n"
                                    "    ahv_cmp42_1"))
    code, output = run(netlist, cells, models=models)
    assert code == 0
    assert "5 pass-through inputs" in output


def test_block_input_fails_until_declared_x4():
    code, output = run(CASES / "block_inputs.v")
    assert code == 1
    assert "net a" in output and "block input a" in output

    code, output = run(CASES / "block_inputs.v", CELLS, "--x4-inputs", "a,b")
    assert code == 1
    assert "net c" in output and "net a:" not in output

    code, output = run(CASES / "block_inputs.v", CELLS, "--x4-inputs", "a,b,c")
    assert code == 0


def test_x4_input_that_is_no_block_input_fails():
    code, output = run(CASES / "block_inputs.v", CELLS, "--x4-inputs", "a,b,c,s")
    assert code == 1
    assert "no input of module" in output
    code, output = run(CASES / "block_inputs.v", CELLS, "--x4-inputs", "a,,b")
    assert code == 1


# Missing or garbled inputs

def test_missing_schematic_fails(tmp_path):
    shutil.copytree(CELLS, tmp_path / "cells")
    (tmp_path / "cells" / "ahv_inv_4.spice").unlink()
    code, output = run(CASES / "compliant.v", tmp_path / "cells")
    assert code == 1
    assert "ahv_inv_4" in output and "no schematic" in output


def test_unknown_cell_fails():
    code, output = run(CASES / "unknown_cell.v")
    assert code == 1
    assert "ahv_buf_8" in output


def test_unparsed_line_fails():
    code, output = run(CASES / "unparsed.v")
    assert code == 1
    assert "unparsed line" in output and ":7:" in output


def test_net_without_driver_fails():
    code, output = run(CASES / "no_driver.v")
    assert code == 1
    assert "net floating has no driver" in output


def test_missing_and_empty_netlist_fail(tmp_path):
    code, output = run(tmp_path / "absent.v")
    assert code == 1
    assert "no netlist" in output
    (tmp_path / "empty.v").write_text("")
    code, output = run(tmp_path / "empty.v")
    assert code == 1
    assert "expected one module" in output


def test_unconnected_pin_fails(tmp_path):
    netlist = tmp_path / "open.v"
    netlist.write_text((CASES / "compliant.v").read_text().replace(".X3(cn), ", ""))
    code, output = run(netlist)
    assert code == 1
    assert "pin X3 of instance cmp" in output


# Routed netlists

def test_unconnected_taps_and_fillers_pass(tmp_path):
    netlist = tmp_path / "routed.v"
    text = (CASES / "compliant.v").read_text()
    netlist.write_text(text.replace("endmodule", "    ahv_tap_1 TAP_0 ();\n    ahv_fill_1 FILLER_0 ();\nendmodule"))
    code, output = run(netlist)
    assert code == 0


def test_unconnected_logic_cell_fails(tmp_path):
    netlist = tmp_path / "routed.v"
    text = (CASES / "compliant.v").read_text()
    netlist.write_text(text.replace("endmodule", "    ahv_inv_1 loose ();\nendmodule"))
    code, output = run(netlist)
    assert code == 1
    assert "of instance loose" in output

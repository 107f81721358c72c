"""Cell list tests"""

import os
import subprocess
import tomllib
from pathlib import Path

import pytest

from ahv.cells import GENERATORS

ROOT = Path(__file__).resolve().parents[1]


def run(command, **options):
    print("running", " ".join(command))
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=120, **options)
    print(result.stdout + result.stderr)
    return result.returncode, result.stdout + result.stderr


def makefile_cells():
    code, output = run(["make", "-s", "--no-print-directory", "--eval", "print-cells: ; @echo $(CELLS)", "print-cells"])
    assert code == 0
    return output.split()


# One list

def test_makefile_sign_off_and_generators_list_the_same_cells():
    cells = makefile_cells()
    signed = tomllib.loads((ROOT / "signoff" / "ahv.toml").read_text())["library"]["cells"]
    print("Makefile:", cells, "\nsign-off:", signed, "\ngenerators:", list(GENERATORS))
    assert cells and len(set(cells)) == len(cells)
    assert sorted(signed) == sorted(cells)
    assert sorted(GENERATORS) == sorted(cells)


# Flow and stream script without the list

@pytest.mark.parametrize("value", [None, ""])
def test_flow_without_cell_list_fails(value):
    environment = {name: text for name, text in os.environ.items() if name != "AHV_CELLS"}
    if value is not None:
        environment["AHV_CELLS"] = value
    code, output = run(["openroad", "-exit", "-no_init", "block/flow.tcl"], env=environment)
    assert code != 0
    assert "flow: no cell list" in output


@pytest.mark.parametrize("arguments", [[], ["-rd", "cells="]])
def test_stream_without_cell_list_fails(arguments):
    code, output = run(["klayout", "-b", "-r", "block/stream.py", *arguments])
    assert code != 0
    assert "stream: error: no cell list" in output

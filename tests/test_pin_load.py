"""Pass-through pin load tests"""

import json
import shutil
from pathlib import Path

import pytest

from ahv.characterise.liberty import read_library
from ahv.views import pin_load

CASE = Path(__file__).resolve().parent / "cases" / "datasheet"

# The made-up cell's extracted netlist is a 1 kohm resistor from A to Y and 2 fF on A, so A draws
# the charge of its own 2 fF and of the load on Y, and the made-up Liberty's figure is at 5 fF
OWN_FF = 2.0
SMALLEST_LOAD_FF = 5.0
LARGEST_LOAD_FF = 30.0
RUN_TOLERANCE = 0.005


@pytest.fixture
def case(tmp_path, monkeypatch):
    folder = tmp_path / "case"
    shutil.copytree(CASE, folder)
    monkeypatch.chdir(folder)
    return folder


@pytest.mark.parametrize("values", [(0.012, 0.019), (0.019, 0.012)], ids=["greater last", "greater first"])
def test_worst_in_both_orders(values):
    print(f"the greatest charge at the largest load is found with {values[0]} and {values[1]} pF in that order")
    charges = {(("rise", ()), 0, 1): values[0], (("fall", ()), 1, 1): values[1], (("fall", ()), 0, 0): 0.5}
    value, key, slew = pin_load.worst(charges, 1)
    hand = max(values)
    assert value == hand
    assert (key, slew) == ((("rise", ()), 0) if values[0] > values[1] else (("fall", ()), 1))


def test_worst_without_the_load_fails():
    print("no result at the asked load index fails")
    with pytest.raises(pin_load.PinLoadError, match="no result at load index 1"):
        pin_load.worst({(("rise", ()), 0, 0): 0.01}, 1)


@pytest.mark.parametrize("measured, inside", [(10.19, True), (10.21, False), (9.81, True), (9.79, False)])
def test_agreement_just_inside_and_just_past(measured, inside):
    print(f"a fresh {measured} fF against a stated 10 fF is {'inside' if inside else 'past'} 2%")
    assert pin_load.agree(10.0, measured) == inside


def test_table_ends_of_the_made_up_cell(case):
    print("the made-up cell's tables end at 0.05 and 0.2 ns and at 5 and 30 fF")
    indices = pin_load.table_ends(read_library("lib/try__tt_025C_3v30.lib"), "ahv_try_1")
    assert (indices.slews, indices.loads) == ([0.05, 0.2], [0.005, 0.03])


@pytest.mark.parametrize("old, new, message", [
    ('index_2 ("0.005, 0.03");', 'index_2 ("0.005, 0.04");', "tables end at 2 different"),
    ("max_capacitance : 0.03;", "max_capacitance : 0.025;", "is not the tables' last load"),
    ("max_capacitance : 0.03;", "", "has no max_capacitance"),
    ('index_1 ("0.05, 0.2");', 'index_1 ("0.05, nokit");', "garbled table"),
])
def test_garbled_tables_fail(case, old, new, message):
    print(f"a Liberty with {old!r} changed to {new!r} fails")
    path = Path("lib/try__tt_025C_3v30.lib")
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(pin_load.PinLoadError, match=message):
        pin_load.table_ends(read_library(path), "ahv_try_1")


def test_made_up_cell_in_ngspice(case, tmp_path):
    print("A of the made-up cell draws its own 2 fF and the load on Y, at both ends of the load index")
    assert pin_load.main(["signoff/try.toml", "out.json", "--extracted", "extracted", "--work",
                          str(tmp_path / "work")]) == 0
    figures = json.loads(Path("out.json").read_text())
    entry = figures["pins"]["ahv_try_1"]["A"]
    hand = {"smallest_ff": OWN_FF + SMALLEST_LOAD_FF, "largest_ff": OWN_FF + LARGEST_LOAD_FF}
    print(f"  run {entry['smallest_ff']} and {entry['largest_ff']} fF, hand {hand['smallest_ff']} and "
          f"{hand['largest_ff']} fF")
    assert list(figures["pins"]) == ["ahv_try_1"] and list(figures["pins"]["ahv_try_1"]) == ["A"]
    for key, value in hand.items():
        assert entry[key] == pytest.approx(value, rel=RUN_TOLERANCE)
    assert entry["largest_load_ff"] == LARGEST_LOAD_FF
    assert figures["corner"] == "tt_025C_3v30"


def test_liberty_apart_from_the_run_fails(case, tmp_path):
    print("a Liberty figure of A 7% above the run's fails, naming both files")
    path = Path("lib/try__tt_025C_3v30.lib")
    path.write_text(path.read_text().replace("capacitance : 0.007;", "capacitance : 0.0075;"))
    with pytest.raises(pin_load.PinLoadError, match="the Liberty gives 7.500 fF, this run 7.0"):
        pin_load.pin_loads("signoff/try.toml", "tt_025C_3v30", "extracted", tmp_path / "work")
    assert pin_load.main(["signoff/try.toml", "out.json", "--extracted", "extracted"]) == 1
    assert not Path("out.json").exists()


@pytest.mark.parametrize("case_name, message", [
    ("no netlist", "no extracted netlist"),
    ("no corner", "has no corner tt_025C_3v30"),
    ("no Liberty", "no Liberty file"),
    ("no schematic", "no schematic"),
])
def test_missing_inputs_fail(case, tmp_path, case_name, message):
    print(f"a run with {case_name} fails")
    if case_name == "no netlist":
        Path("extracted/ahv_try_1.spice").unlink()
    elif case_name == "no corner":
        path = Path("signoff/try.toml")
        path.write_text(path.read_text().replace('name = "tt_025C_3v30"', 'name = "tt_nokit"'))
    elif case_name == "no Liberty":
        Path("lib/try__tt_025C_3v30.lib").unlink()
    else:
        Path("cells/ahv_try_1.spice").unlink()
    with pytest.raises(pin_load.PinLoadError, match=message):
        pin_load.pin_loads("signoff/try.toml", "tt_025C_3v30", "extracted", tmp_path / "work")

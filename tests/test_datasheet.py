"""Datasheet writer tests"""

import json
import re
import shutil
from pathlib import Path

import gdstk
import pytest

from ahv.views import comparison, datasheet

import test_library_doc

CASE = Path(__file__).resolve().parent / "cases" / "datasheet"
ARGUMENTS = ["run/report.json", "out", "--config", "signoff/try.toml", "--comparison", "doc/comparison.rst",
             "--pin-load", "run/pin_load.json", "--pending", "signoff/pending", "--tests", "tests"]

# Figures of the made-up Liberty at 100 ps and 10 fF: each table is a plane through them.
# Timing is rise, fall, rise slew and fall slew (ns); energy is rise and fall (pJ).
TIMING = {
    "tt_025C_3v30": {"A": (0.40, 0.30, 0.20, 0.25), "B": (0.50, 0.45, 0.22, 0.18)},
    "ss_100C_3v00": {"A": (0.90, 0.70, 0.45, 0.50), "B": (0.80, 1.10, 0.40, 0.42)},
    "ff_n40C_3v60": {"A": (0.25, 0.20, 0.12, 0.14), "B": (0.30, 0.28, 0.13, 0.11)},
    "tt_025C_1v80": {"A": (1.00, 0.80, 0.55, 0.50), "B": (0.95, 0.85, 0.52, 0.48)},
}
ENERGY = {"A": (0.012, 0.009), "B": (0.020, 0.015)}
SLEWS = (0.05, 0.2)
LOADS = (0.005, 0.03)

# Pin capacitance (pF) and leakage of each state (nW) at tt_025C_3v30, and the output limit (pF)
CAPACITANCE = {"A": 0.007, "B": 0.0042}
LEAKAGE = {"!A&!B": 0.010, "!A&B": 0.020, "A&!B": 0.012, "A&B": 0.008}
MAX_CAPACITANCE = 0.03

# Figures of the made-up pin run and comparison
LARGEST_FF = 32.0044
RATIOS = ("0.62", "2.75", "0.18", "1.25", "0.56")

# A made-up test folder: two listed misses that name the cells, one of a cell whose name only starts alike
MISSES = '''
import pytest


@pytest.mark.xfail(strict=True, reason="listed miss: ahv_try_1 Y falls 3% slow at tt_025C_1v80")
def test_one():
    assert False


@pytest.mark.parametrize("cell", [pytest.param("ahv_end_1", marks=pytest.mark.xfail(
    strict=True, reason="listed miss: the tap leaks"))])
def test_two(cell):
    assert False


def test_three():
    assert True


@pytest.mark.xfail(strict=True, reason="listed miss: ahv_try_10 is not the made-up cell")
def test_four():
    assert False
'''

# GDS numbers of the made-up layouts
BOUNDARY = (235, 4)
DIFF = (65, 20)
TAP = (65, 44)
LI1_LABEL = (67, 5)


def plane(value):
    """Return the four entries of a made-up table, rows by slew and columns by load."""
    return [[value * (1 + (slew - 0.1) + 10 * (load - 0.01)) for load in LOADS] for slew in SLEWS]


def bilinear(values, slew=0.1, load=0.01):
    u = (slew - SLEWS[0]) / (SLEWS[1] - SLEWS[0])
    v = (load - LOADS[0]) / (LOADS[1] - LOADS[0])
    return ((1 - u) * (1 - v) * values[0][0] + (1 - u) * v * values[0][1] + u * (1 - v) * values[1][0]
            + u * v * values[1][1])


def write_gds(path, cell, shapes, labels=()):
    path.parent.mkdir(parents=True, exist_ok=True)
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    top = library.new_cell(cell)
    for (layer, datatype), (x0, y0, x1, y1) in shapes:
        top.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer, datatype=datatype))
    for text, (layer, texttype), origin in labels:
        top.add(gdstk.Label(text, origin, layer=layer, texttype=texttype))
    library.write_gds(str(path))


def edit_json(path, change):
    data = json.loads(Path(path).read_text())
    change(data)
    Path(path).write_text(json.dumps(data))


@pytest.fixture
def case(tmp_path, monkeypatch):
    """Copy the made-up library, add its layouts, hazard files and tests, and go there."""
    folder = tmp_path / "case"
    shutil.copytree(CASE, folder)
    monkeypatch.chdir(folder)
    write_gds(folder / "build" / "gds" / "ahv_try_1.gds", "ahv_try_1",
              [(BOUNDARY, (0, 0, 1.92, 4.07)), (DIFF, (0.2, 0.8, 1.7, 1.5))], [("A", LI1_LABEL, (0.24, 2.0))])
    write_gds(folder / "build" / "gds" / "ahv_end_1.gds", "ahv_end_1",
              [(BOUNDARY, (0, 0, 0.96, 4.07)), (TAP, (0.2, 0.2, 0.76, 0.6))])
    hazard = test_library_doc.write_hazard(folder / "run")
    edit_json("run/report.json", lambda data: data["figures"].update(hazard))
    (folder / "tests").mkdir()
    (folder / "tests" / "test_made_up.py").write_text(MISSES)
    monkeypatch.setitem(comparison.PAIRS, "ahv_try_1", ("sky130_fd_sc_hd__ha_1", {"A": "A", "B": "B", "Y": "SUM"}))
    return folder


def written(cell):
    assert datasheet.main(ARGUMENTS) == 0
    return Path("out", f"{cell}.rst").read_text()


def fields(line):
    return re.split(r"\s{2,}", line.strip())


def rows_after(text, header):
    """Return the rows of the table with these header fields, each split into its fields."""
    lines = text.splitlines()
    start = [index for index, line in enumerate(lines) if fields(line) == header]
    assert len(start) == 1, f"the page has {len(start)} tables headed {header!r}"
    rows = []
    for line in lines[start[0] + 2:]:
        if line.startswith("="):
            break
        rows.append(fields(line))
    return rows


def test_case_tables_are_planes_through_the_hand_figures(case):
    print("the made-up Liberty's tables are planes through the hand figures, which interpolation gives back")
    text = Path("lib/try__tt_025C_3v30.lib").read_text()
    block = text[text.index('related_pin : "A"'):]
    found = re.search(r'cell_rise \(delay_template\) \{.*?values \("([^"]*)", "([^"]*)"\)', block, re.S).groups()
    values = [[float(entry) for entry in row.split(",")] for row in found]
    hand = plane(TIMING["tt_025C_3v30"]["A"][0])
    print(f"  file {values}, hand {hand}")
    for found_row, hand_row in zip(values, hand):
        assert found_row == pytest.approx(hand_row, abs=1e-9)
    assert bilinear(values) == pytest.approx(TIMING["tt_025C_3v30"]["A"][0], abs=1e-12)


def test_timing_against_the_liberty(case):
    print("each arc's delays and slew at both table corners, and the slowest corner, against the hand figures")
    rows = rows_after(written("ahv_try_1"), ["Arc", "Corner", "Rise (ns)", "Fall (ns)", "Slew (ns)"])
    for arc in ("A", "B"):
        hand = []
        slowest = None
        for corner, figures in TIMING.items():
            if slowest is None or max(figures[arc][:2]) > max(TIMING[slowest][arc][:2]):
                slowest = corner
        for label, corner in (("tt_025C_3v30", "tt_025C_3v30"), ("tt_025C_1v80", "tt_025C_1v80"),
                              (f"slowest, {slowest}", slowest)):
            rise, fall, rise_slew, fall_slew = TIMING[corner][arc]
            hand.append([label, f"{rise:.3f}", f"{fall:.3f}", f"{max(rise_slew, fall_slew):.3f}"])
        start = [index for index, row in enumerate(rows) if row[0] == f"{arc} to Y"][0]
        found = [rows[start][1:]] + rows[start + 1:start + 3]
        print(f"  {arc} to Y: page {found}, hand {hand}")
        assert found == hand


@pytest.mark.parametrize("figures, hand", [
    ({"tt_025C_3v30": {"rise": 1.0, "fall": 2.0}, "tt_025C_1v80": {"rise": 3.0, "fall": 0.5}}, "tt_025C_1v80"),
    ({"tt_025C_1v80": {"rise": 3.0, "fall": 0.5}, "tt_025C_3v30": {"rise": 1.0, "fall": 2.0}}, "tt_025C_1v80"),
    ({"tt_025C_3v30": {"rise": 1.0, "fall": 4.0}, "tt_025C_1v80": {"rise": 3.0, "fall": 0.5}}, "tt_025C_3v30"),
    ({"tt_025C_1v80": {"rise": 3.0, "fall": 0.5}, "tt_025C_3v30": {"rise": 1.0, "fall": 4.0}}, "tt_025C_3v30"),
    ({"tt_025C_1v80": {"rise": 2.0, "fall": 0.5}, "tt_025C_3v30": {"rise": 1.0, "fall": 2.0}}, "tt_025C_1v80"),
])
def test_slowest_corner_in_both_orders(figures, hand):
    print(f"the slowest corner of {figures} is {hand}, the first one on a tie")
    assert datasheet.slowest_corner(figures) == hand


def test_pins_power_and_limits_against_the_liberty(case):
    print("capacitance, energy, leakage and max_capacitance against the hand figures")
    text = written("ahv_try_1")

    pins = rows_after(text, ["Pin", "Capacitance at tt_025C_3v30 (fF)", "At the largest load (fF)"])
    hand = [["A", f"{CAPACITANCE['A'] * 1000:.2f}", f"{LARGEST_FF:.2f} at 30 fF"],
            ["B", f"{CAPACITANCE['B'] * 1000:.2f}"]]
    print(f"  pins: page {pins}, hand {hand}")
    assert pins == hand

    energy = rows_after(text, ["Arc", "Energy (fJ)"])
    hand = [[f"{arc} to Y", f"{sum(ENERGY[arc]) * 1000:.1f}"] for arc in ("A", "B")]
    print(f"  energy: page {energy}, hand {hand}")
    assert energy == hand

    leakage = rows_after(text, ["Input state", "Leakage (pW)"])
    hand = [[state, f"{value * 1000:.4g}"] for state, value in LEAKAGE.items()]
    print(f"  leakage: page {leakage}, hand {hand}")
    assert leakage == hand
    mean = sum(LEAKAGE.values()) / len(LEAKAGE) * 1000
    assert f"The leakage at tt_025C_3v30 is {mean:.4g} pW, the mean over the input states" in text

    limits = rows_after(text, ["Output", *TIMING])
    hand = [["Y", *[f"{MAX_CAPACITANCE * 1000:g}"] * 4]]
    print(f"  max_capacitance: page {limits}, hand {hand}")
    assert limits == hand


def test_function_layout_and_report_figures(case):
    print("opening, pins, functions, width and area, the rows of the run and the ratios beside the kit")
    text = written("ahv_try_1")
    assert text.splitlines()[5] == (
        "ahv_try_1 is a pass-gate and of 5 thick-oxide transistors in 4 sites. It gives Y = A & B. A reaches a "
        "source or drain inside the cell, so you drive it from its own x4 restoring output (X of ahv_buf_4 or Y "
        "of ahv_inv_4), which then drives nothing else that reaches a source or drain. Y is passed through "
        "transmission gates and has no drive of its own, so the driver of an input also charges the load. B "
        "reaches gates only, so any output can drive it.")
    assert ("Drive rule, checked on a block by python -m ahv.block.drive_rule: A must be driven by an x4 "
            "restoring output that drives no other input reaching a source or drain.") in text
    assert "B reaches gates only, so any output may drive it. Y may drive gates only" in text
    assert rows_after(text, ["Pin", "Direction", "Function", "Liberty function"]) == [
        ["A", "input", "reaches a source or drain"], ["B", "input", "gates only"],
        ["Y", "output", "A & B, through a pass gate", "(A&B)"], ["VPWR", "inout", "power"],
        ["VGND", "inout", "ground"]]
    sites = 1.92 / 0.48
    assert f"The cell is {sites:g} sites wide, 1.92 x 4.07 um, and takes {sites * 0.48 * 4.07:g} um2." in text
    assert "signoff run signoff/try.toml`` (signoff 9.9z, library try, verdict OPEN), whose lvs check gave pass" in text
    assert "whose liberty and arcs checks in ``signoff run signoff/try.toml`` (signoff 9.9z, library try, " \
           "verdict OPEN) gave pass and open." in text
    assert rows_after(text, ["Row", "Status", "Result"]) == [
        ["truth_ahv_try_1", "pass", "0 (at least 0, at most 0) at tt_025C_3v30; 4 values from 0 to 0"],
        ["hazard_timing_margin", "pass", "0.035 ns (at least 0) at tt_025C_1v80; 2 values from 0.035 to 0.05"],
        ["hazard_dip", "stretch", "met: 12.5 % (at least 0) at tt_025C_3v30; 2 values from 12.5 to 14"]]
    assert rows_after(text, ["Goal", "Status", "Result"]) == [["ahv_try_1.area_um2", "fail", "7.8144 (at most 7.82)"]]
    assert [row[1] for row in rows_after(text, ["Figure", "Ratio"])] == list(RATIOS)
    assert "from python -m ahv.views.pin_load signoff/try.toml --corner tt_025C_3v30" not in text
    assert "from ``python -m ahv.views.pin_load signoff/try.toml --corner tt_025C_3v30`` on the extracted" in text


def test_hazard_rows_and_margins(case):
    print("the hazard table takes each corner's worst figures and the margin row of the spec values")
    rows = rows_after(written("ahv_try_1"), ["Corner", "Dip (% VDD)", "Past half (ns)", "Recovery (ns)",
                                                "Driven gate (% VDD)", "Margin (ns)"])
    tables = test_library_doc.hazard_tables()
    hand = []
    for corner, entries in tables.items():
        worst = [max(entry[column] for entry in entries) for column in (5, 6, 7, 8)]
        hand.append([corner, f"{worst[0]:.1f}", f"{worst[1]:.3f}", f"{worst[2]:.3f}", f"{worst[3]:.1f}",
                     f"{test_library_doc.MARGINS[corner]:.3f}"])
    print(f"  page {rows}, hand {hand}")
    assert rows == hand


def test_open_items_and_listed_misses(case):
    print("the pending rows and listed misses that name a cell, and none of a cell whose name only starts alike")
    text = written("ahv_try_1")
    assert "``try:goals:ahv_try_1.area_um2``\n   4 sites against a goal just under them, kept to be listed" in text
    assert "ahv_try_10" not in text and "library:bench:other" not in text
    assert "``tests/test_made_up.py::test_one``\n   ahv_try_1 Y falls 3% slow at tt_025C_1v80" in text
    assert "test_two" not in text
    tap = Path("out/ahv_end_1.rst").read_text()
    assert "``tests/test_made_up.py::test_two[ahv_end_1]``\n   the tap leaks" in tap
    assert "test_one" not in tap


def test_cell_without_signal_pins(case):
    print("a tap says which parts do not apply, and why")
    text = written("ahv_end_1")
    for sentence in ("ahv_end_1 is a well tap 2 sites wide, with no transistor. You place it in every row at most "
                     "14 um apart",
                     "ahv_end_1 has no signal pin, so no input capacitance applies.",
                     "ahv_end_1 has no signal pin, so it has no arc and no timing.",
                     "ahv_end_1 has no signal pin, so its Liberty holds no cell and no energy or leakage applies.",
                     "ahv_end_1 has no signal pin, so the drive rule does not apply.",
                     "Comparison with the kit's adders and buffers sets no kit cell beside ahv_end_1."):
        assert sentence in text, sentence
    assert "Liberty function" not in text


def test_pictures_written(case):
    print("each cell gets its picture, whose first line names the generator and the layout")
    assert datasheet.main(ARGUMENTS) == 0
    assert sorted(path.name for path in Path("out").iterdir()) == ["ahv_end_1.rst", "ahv_end_1.svg", "ahv_try_1.rst",
                                                                   "ahv_try_1.svg"]
    first = Path("out/ahv_try_1.svg").read_text().splitlines()[0]
    assert first == "<!-- Generated by python -m ahv.views.datasheet from build/gds/ahv_try_1.gds -->"
    assert "shows diff (green), inside the cell's boundary" in Path("out/ahv_try_1.rst").read_text()
    assert "shows tap (light green), inside the cell's boundary" in Path("out/ahv_end_1.rst").read_text()


def replace_in(path, old, new):
    text = Path(path).read_text()
    assert old in text, f"{path} holds no {old!r}"
    Path(path).write_text(text.replace(old, new, 1))


def drop_item(check, name):
    def change(data):
        data["checks"][check]["items"] = [item for item in data["checks"][check]["items"] if item["name"] != name]
    return change


BROKEN = {
    "no report": (lambda: Path("run/report.json").unlink(), "no report run/report.json"),
    "partial run": (lambda: edit_json("run/report.json", lambda data: data.update(not_run=["goals"])),
                    "partial run, which left out goals"),
    "another library": (lambda: edit_json("run/report.json", lambda data: data.update(name="nokit")),
                        "is a report of nokit"),
    "no area": (lambda: edit_json("run/report.json", lambda data: data["figures"].pop("ahv_end_1.area_um2")),
                "ahv_end_1: the report has no figure ahv_end_1.area_um2"),
    "area no number": (lambda: edit_json("run/report.json",
                                         lambda data: data["figures"].update({"ahv_try_1.area_um2": "7.8144"})),
                       "ahv_try_1.area_um2 is '7.8144', not a number"),
    "no spec item": (lambda: edit_json("run/report.json", drop_item("spec", "truth_ahv_try_1")),
                     "does not judge the row truth_ahv_try_1"),
    "no goals check": (lambda: edit_json("run/report.json", lambda data: data["checks"].pop("goals")),
                       "the report has no goals check"),
    "no stretch note": (lambda: edit_json("run/report.json", lambda data: data["checks"]["spec"].update(notes=[])),
                        "notes the stretch row hazard_dip 0 times"),
    "no hazard figure": (lambda: edit_json("run/report.json", lambda data: data["figures"].pop("spec.hazard_dip")),
                         "the report has no figure spec.hazard_dip"),
    "no liberty check": (lambda: edit_json("run/report.json", lambda data: data["checks"].pop("liberty")),
                         "the report has no liberty check"),
    "cell not in a Liberty": (lambda: replace_in("lib/try__ss_100C_3v00.lib", 'cell ("ahv_try_1")',
                                                 'cell ("ahv_other_1")'), "holds 0 cells ahv_try_1"),
    "pin direction apart": (lambda: replace_in("lib/try__tt_025C_1v80.lib", 'pin ("B") {\n      direction : input;',
                                               'pin ("B") {\n      direction : output;'),
                            "the Liberty's pins .* differ from the model's"),
    "capacitance no number": (lambda: replace_in("lib/try__tt_025C_3v30.lib", "capacitance : 0.0042;",
                                                 "capacitance : nokit;"), "capacitance of B is 'nokit', not a number"),
    "garbled table": (lambda: replace_in("lib/try__tt_025C_1v80.lib", 'index_2 ("0.005, 0.03");',
                                         'index_2 ("0.005, nokit");'), "garbled table"),
    "no leakage": (lambda: replace_in("lib/try__tt_025C_3v30.lib", "cell_leakage_power : 0.0125;", ""),
                   "no cell_leakage_power"),
    "no Liberty": (lambda: Path("lib/try__ff_n40C_3v60.lib").unlink(), "no Liberty file"),
    "no table corner": (lambda: replace_in("signoff/try.toml", 'name = "tt_025C_1v80"', 'name = "tt_nokit"'),
                        "has no corner tt_025C_1v80"),
    "no pin figures": (lambda: Path("run/pin_load.json").unlink(), "no pass-through pin figures"),
    "pin figure missing": (lambda: edit_json("run/pin_load.json", lambda data: data["pins"].pop("ahv_try_1")),
                           "has no figures of ahv_try_1 A"),
    "pin figure no number": (lambda: edit_json("run/pin_load.json",
                                               lambda data: data["pins"]["ahv_try_1"]["A"].update(largest_ff="32")),
                             "largest_ff of ahv_try_1 A is '32', not a number"),
    "pin figures at another corner": (lambda: edit_json("run/pin_load.json",
                                                        lambda data: data.update(corner="tt_nokit")),
                                      "figures at tt_nokit, not tt_025C_3v30"),
    "pin figures garbled": (lambda: Path("run/pin_load.json").write_text("{ nokit"), "can't read the pin figures"),
    "no comparison": (lambda: Path("doc/comparison.rst").unlink(), "no comparison"),
    "no ratios": (lambda: replace_in("doc/comparison.rst", "ahv_try_1 takes", "ahv_try_2 takes"),
                  "gives 0 sets of ratios of ahv_try_1"),
    "ratio no number": (lambda: replace_in("doc/comparison.rst", "2.75 times", "2.7x times"),
                        "the slowest ratio of ahv_try_1 is '2.7x', not a number"),
    "not the comparison": (lambda: replace_in("doc/comparison.rst", "Comparison with the kit's adders and buffers\n",
                                              "Some other document\n"), "is not the comparison"),
    "no pending list": (lambda: Path("signoff/pending").unlink(), "no pending list"),
    "garbled pending row": (lambda: Path("signoff/pending").write_text("library:bench:other\n"),
                            "line 1: not a row of a key and its reason"),
    "loose xfail": (lambda: Path("tests/test_loose.py").write_text(
        "import pytest\n\n\n@pytest.mark.xfail(reason='listed miss: ahv_try_1')\n"
        "def test_loose():\n    assert False\n"), "xfail without strict=True.*test_loose"),
    "tests that do not collect": (lambda: Path("tests/test_broken.py").write_text("def test_broken(:\n"),
                                  "collecting tests exited 2"),
    "no tests": (lambda: shutil.rmtree("tests"), "no test folder tests"),
    "no layout": (lambda: Path("build/gds/ahv_end_1.gds").unlink(), "ahv_end_1: no layout"),
    "width off the sites": (lambda: replace_in("lef/ahv_try_1.lef", "SIZE 1.920 BY", "SIZE 1.900 BY"),
                            "a width of 1.9 um, no whole number of sites"),
    "no size": (lambda: replace_in("lef/ahv_try_1.lef", "SIZE 1.920 BY 4.070 ;", ""), "has no SIZE"),
    "no model": (lambda: Path("verilog/ahv_try_1.v").unlink(), "no Verilog model"),
    "no schematic": (lambda: Path("cells/ahv_try_1.spice").unlink(), "no schematic"),
}


@pytest.mark.parametrize("name", list(BROKEN))
def test_missing_or_garbled_input_fails(case, capsys, name):
    with capsys.disabled():
        print(f"a case with {name} fails and writes nothing")
    change, message = BROKEN[name]
    change()
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.datasheets(*[ARGUMENTS[index] for index in (0, 3, 5, 7, 9, 11)])
    assert datasheet.main(ARGUMENTS) == 1
    assert not Path("out").exists()


@pytest.mark.parametrize("stated, passes", [(7.009, True), (7.011, False), (6.991, True), (6.989, False)])
def test_pin_figures_against_the_liberty(case, stated, passes):
    print(f"pin figures taken against {stated} fF, the Liberty giving 7 fF, {'pass' if passes else 'fail'}")
    edit_json("run/pin_load.json", lambda data: data["pins"]["ahv_try_1"]["A"].update(stated_ff=stated))
    if passes:
        assert "32.00 at 30 fF" in written("ahv_try_1")
    else:
        with pytest.raises(datasheet.DatasheetError, match="run python -m ahv.views.pin_load again"):
            datasheet.datasheets(*[ARGUMENTS[index] for index in (0, 3, 5, 7, 9, 11)])

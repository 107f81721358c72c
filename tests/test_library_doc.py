"""Library guide writer tests"""

import json
import re
import shutil
from pathlib import Path

import pytest

from ahv import tech
from ahv.cells import GENERATORS
from ahv.views import library_doc

import liberty_case

SCHEMATICS = Path(__file__).resolve().parents[1] / "cells"
SITES = {"ahv_inv_1": 3, "ahv_inv_4": 8, "ahv_cmp32_1": 19, "ahv_cmp42_1": 46, "ahv_fa_1": 25, "ahv_ha_1": 14,
         "ahv_buf_1": 5, "ahv_buf_4": 10, "ahv_conb_1": 3, "ahv_tap_1": 2, "ahv_fill_1": 1}


def areas():
    """Return each cell's area figure as drawn."""
    return {f"{cell}.area_um2": round(sites * tech.SITE_WIDTH * tech.ROW_HEIGHT, 4) for cell, sites in SITES.items()}


CORNERS = ["tt_025C_3v30", "tt_025C_1v80"]
MARGINS = {"tt_025C_3v30": -0.0735, "tt_025C_1v80": -0.294}
HAZARD_HEADER = "load\tfrom\tto\tinput\toutput\tdip_pct\tpast_half_ns\trecovery_ns\tdriven_pct"

# Rows of spec/values.csv that the hazard tables give, with their column and unit
FIGURE_ROWS = (("hazard_dip", 5, "%"), ("hazard_past_half", 6, "ns"), ("hazard_recovery", 7, "ns"),
               ("hazard_driven", 8, "%"))

# Hazard rows as the spec check gives them: binding rows judged, stretch rows noted
BINDING = ["hazard_held_light", "hazard_held_heavy", "hazard_driven_light", "hazard_driven_heavy",
           "hazard_dip_nominal", "hazard_unsampled", "hazard_mismatch_held", "hazard_mismatch_driven",
           "hazard_timing_margin"]
STRETCH = ["hazard_dip", "hazard_past_half", "hazard_recovery", "hazard_driven", "hazard_mismatch_dip"]

# Mismatch dips (% of VDD) by sample; the greatest is first at one corner and last at the other
MISMATCH = {"tt_025C_3v30": [36.8391, 24.7539, 23.9904],
            "tt_025C_1v80": [30.8144, 29.5017, 31.2255, 38.0926]}


def hazard_tables():
    """Return each corner's hazard table rows: load, from, to, input, output, dip, past half, recovery, driven."""
    return {
        "tt_025C_3v30": [["light", "000", "100", "X1", "CARRY", 33.3745, 0.0, 0.2655, 4.1187],
                         ["light", "111", "011", "X1", "CARRY", 79.7472, 0.3639, 0.8245, 93.5521],
                         ["light", "111", "101", "X2", "CARRY", 3.3708, 0.0, 0.0, 0.2113],
                         ["heavy", "000", "100", "X1", "CARRY", 21.8806, 0.0, 0.3012, 1.9342],
                         ["heavy", "111", "011", "X1", "CARRY", 61.2291, 0.2104, 0.7718, 71.4406],
                         ["heavy", "111", "101", "X2", "CARRY", 1.9045, 0.0, 0.0, 0.1187]],
        "tt_025C_1v80": [["light", "000", "100", "X1", "CARRY", 38.3907, 0.0, 0.6982, 6.0213],
                         ["light", "111", "011", "X1", "CARRY", 92.0758, 1.0963, 2.1834, 99.1044],
                         ["light", "111", "101", "X2", "CARRY", 2.611, 0.0, 0.0, 0.1532],
                         ["heavy", "000", "100", "X1", "CARRY", 26.4318, 0.0, 0.7431, 2.8871],
                         ["heavy", "111", "011", "X1", "CARRY", 74.9186, 0.8127, 2.0419, 88.337],
                         ["heavy", "111", "101", "X2", "CARRY", 1.7702, 0.0, 0.0, 0.0961]],
    }


def mismatch_lines(mismatch=None):
    """Return the hazard_mismatch_dip rows of spec/values.csv, a sample each."""
    mismatch = MISMATCH if mismatch is None else mismatch
    return [f"hazard_mismatch_dip,{corner} sample {number},{dip:g},%,layout"
            for corner, dips in mismatch.items() for number, dip in enumerate(dips, start=1)]


def hazard_values(tables, mismatch=None):
    """Return the rows of spec/values.csv that the tables and the mismatch dips give."""
    lines = []
    for row, column, unit in FIGURE_ROWS:
        for corner, rows in tables.items():
            lines.append(f"{row},{corner},{max(entry[column] for entry in rows):g},{unit},layout")
    for corner in tables:
        lines.append(f"hazard_timing_margin,{corner},{MARGINS.get(corner, -0.05):g},ns,layout")
    return lines + mismatch_lines(mismatch)


def replace_value(values, row, corner, text):
    """Return the values lines with the value of one row at one corner replaced."""
    prefix = f"{row},{corner},"
    found = [index for index, line in enumerate(values) if line.startswith(prefix)]
    assert len(found) == 1, f"the made-up values have no single {row} at {corner}"
    values = list(values)
    values[found[0]] = f"{prefix}{text},{values[found[0]].split(',')[3]},layout"
    return values


def write_hazard(folder, tables=None, values=None):
    """Write spec/values.csv and each corner's hazard table; return the least of each row."""
    tables = hazard_tables() if tables is None else tables
    values = hazard_values(tables) if values is None else values
    spec = folder / "spec"
    spec.mkdir(exist_ok=True)
    (spec / "values.csv").write_text("\n".join(["row,where,value,unit,netlist",
                                                "swing_high,tt_025C_3v30,100.0,%,layout"] + values) + "\n")
    for corner, rows in tables.items():
        path = spec / "hazard" / corner / "hazard_transitions.txt"
        path.parent.mkdir(parents=True, exist_ok=True)
        lines = [f"# ahv_cmp32_1 hazards at {corner}, written by benches/hazard_post.py", HAZARD_HEADER]
        lines += ["\t".join(str(field) if index < 5 else f"{field:.4f}" for index, field in enumerate(entry))
                  for entry in rows]
        path.write_text("\n".join(lines) + "\n")
    least = {}
    for row, column, _ in FIGURE_ROWS:
        least[f"spec.{row}"] = min(max(entry[column] for entry in rows) for rows in tables.values())
    least["spec.hazard_timing_margin"] = min(MARGINS.get(corner, -0.05) for corner in tables)
    least["spec.hazard_mismatch_dip"] = min(min(dips) for dips in MISMATCH.values())
    return least


def write_report(folder, figures=None, hazard=None, **changes):
    """Write a tiny sign-off report and its hazard files; return the report's path."""
    figures = areas() if figures is None else figures
    hazard = write_hazard(folder) if hazard is None else hazard
    report = {
        "version": "9.9z",
        "name": "ahv",
        "verdict": "PASS",
        "not_run": [],
        "figures": {**figures, **hazard},
        "checks": {
            "drc": {"status": "pass", "figures": {}},
            "lvs": {"status": "pass", "figures": {key: {"value": value} for key, value in figures.items()}},
            "liberty": {"status": "pass", "figures": {}},
            "arcs": {"status": "pass", "figures": {}},
            "spec": {"status": "pass", "figures": {},
                     "items": [{"name": "swing_high", "status": "pass"}]
                     + [{"name": row, "status": "pass"} for row in BINDING],
                     "notes": [f"stretch row {row}, met: 1 (at least 0)" for row in STRETCH]},
        },
    }
    report.update(changes)
    path = folder / "report.json"
    path.write_text(json.dumps(report))
    return path


def edit_spec(report, items=None, notes=None):
    """Replace the spec check's items or notes in a written report."""
    data = json.loads(report.read_text())
    spec = data["checks"]["spec"]
    spec["items"] = spec["items"] if items is None else items(spec["items"])
    spec["notes"] = spec["notes"] if notes is None else notes(spec["notes"])
    report.write_text(json.dumps(data))
    return report


def write_schematics(folder):
    """Copy the cell schematics into a folder; return it."""
    cells = folder / "cells"
    cells.mkdir()
    for cell in GENERATORS:
        shutil.copy(SCHEMATICS / f"{cell}.spice", cells / f"{cell}.spice")
    return cells


def run(report, out, cells=SCHEMATICS):
    """Run the writer as the command line does; return its exit code."""
    return library_doc.main([str(report), str(out), "--cells", str(cells)])


def test_good_report(tmp_path):
    print("a good tiny report gives the expected rows")
    out = tmp_path / "doc" / "library.rst"
    assert run(write_report(tmp_path), out) == 0
    text = out.read_text()
    lines = text.splitlines()

    print("  first line")
    assert lines[0] == ".. Generated by python -m ahv.views.library_doc from report.json, do not edit."

    print("  cell rows")
    assert "ahv_inv_1    inverter                          3              5.8608      2" in lines
    assert "ahv_cmp32_1  3-2 compressor                    19             37.1184     20" in lines
    assert "ahv_cmp42_1  4:2 compressor of two 3-2 stages  46             89.8656     48" in lines
    assert "ahv_fa_1     full adder                        25             48.84       28" in lines
    assert "ahv_tap_1    well tap                          2              3.9072      0" in lines
    assert "ahv_fill_1   filler                            1              1.9536      0" in lines

    print("  row and track rows")
    assert "Tap cell                ahv_tap_1, 2 sites (0.96 um)" in lines
    assert "met1 signal tracks      9, from 0.555 to 3.515 um" in lines
    assert "met3   horizontal" not in text
    assert "met3               0.74   0.37" in lines

    print("  the run named")
    assert "Areas come from ``signoff run signoff/ahv.toml`` (signoff 9.9z, library ahv, verdict PASS)." in lines
    assert "The lvs check recorded the areas and gave pass." in lines
    assert "did not pass" not in text

    print("  hazard rows")
    assert ("Corner        Dip (% VDD)  Past half (ns)  Recovery (ns)  Driven gate (% VDD)  Change"
            in lines)
    assert ("tt_025C_3v30  79.7         0.364           0.825          93.6                 "
            "111 to 011 (X1 falls) on CARRY, light load") in lines
    assert ("tt_025C_1v80  92.1         1.096           2.183          99.1                 "
            "111 to 011 (X1 falls) on CARRY, light load") in lines

    print("  changes past the band, at both loads")
    assert "000 to 100 (X1 rises) on CARRY, light load  33.4          38.4" in lines
    assert "111 to 011 (X1 falls) on CARRY, light load  79.7          92.1" in lines
    assert "000 to 100 (X1 rises) on CARRY, heavy load  21.9          26.4" in lines
    assert "111 to 011 (X1 falls) on CARRY, heavy load  61.2          74.9" in lines
    assert "111 to 101" not in text

    print("  mismatch runs")
    assert ("Its deepest dip over the samples was 36.8% of VDD at tt_025C_3v30 (3 samples) and "
            "38.1% of VDD at tt_025C_1v80 (4 samples).") in text

    print("  rows and run named, stretch and binding rows")
    assert ("The figures are the rows hazard_dip, hazard_past_half, hazard_recovery, hazard_driven and "
            "hazard_mismatch_dip of") in text
    assert "from ``signoff run signoff/ahv.toml`` (signoff 9.9z, library ahv, verdict PASS). They are stretch rows" in text
    assert ("They are stretch rows, printed and gating nothing. The binding rows are hazard_held_light, "
            "hazard_held_heavy, hazard_driven_light, hazard_driven_heavy, hazard_dip_nominal, hazard_unsampled, "
            "hazard_mismatch_held, hazard_mismatch_driven, hazard_timing_margin, and in that run their status "
            "was pass.") in text


def test_partial_run(tmp_path):
    print("a partial run is named with its checks and what did not pass")
    report = write_report(tmp_path, verdict="PARTIAL", not_run=["goals"])
    data = json.loads(report.read_text())
    data["checks"]["routed"] = {"status": "open", "figures": {}}
    report.write_text(json.dumps(data))
    text = library_doc.library_doc(report, tmp_path / "library.rst")
    assert ("``signoff run signoff/ahv.toml --only drc,lvs,liberty,arcs,spec,routed`` (signoff 9.9z, library ahv, "
            "verdict PARTIAL)") in text
    assert "The checks that did not pass in that run are routed (open)." in text


def test_missing_figure(tmp_path):
    print("a report with a missing area figure fails")
    figures = areas()
    del figures["ahv_tap_1.area_um2"]
    report = write_report(tmp_path, figures)
    out = tmp_path / "library.rst"
    with pytest.raises(library_doc.LibraryDocError, match="ahv_tap_1: the report has no figure ahv_tap_1.area_um2"):
        library_doc.library_doc(report, out)
    assert run(report, out) == 1
    assert not out.exists()


def test_missing_report(tmp_path):
    print("a missing report fails")
    out = tmp_path / "library.rst"
    with pytest.raises(library_doc.LibraryDocError, match="no report .*report.json; run signoff first"):
        library_doc.library_doc(tmp_path / "report.json", out)
    assert run(tmp_path / "report.json", out) == 1
    assert not out.exists()


def test_garbled_report(tmp_path):
    print("a garbled report fails")
    path = tmp_path / "report.json"
    for text, message in (("{ not json", "can't read the report"),
                          ("[1, 2]", "is not a JSON object"),
                          (json.dumps({"name": "ahv", "verdict": "PASS", "figures": {}}), "has no version"),
                          (json.dumps({"version": "1", "name": "ahv", "verdict": "PASS", "figures": []}),
                           "has garbled figures")):
        path.write_text(text)
        print(f"  {message}")
        with pytest.raises(library_doc.LibraryDocError, match=message):
            library_doc.library_doc(path, tmp_path / "library.rst")

    print("  a figure that is no number")
    figures = areas()
    figures["ahv_inv_1.area_um2"] = "5.8608"
    with pytest.raises(library_doc.LibraryDocError, match="ahv_inv_1.area_um2 is '5.8608', not a number"):
        library_doc.library_doc(write_report(tmp_path, figures), tmp_path / "library.rst")


def test_area_against_width(tmp_path):
    print("an area just past the drawn width fails, one just inside passes")
    figures = areas()
    figures["ahv_inv_1.area_um2"] += 0.0011
    with pytest.raises(library_doc.LibraryDocError, match="ahv_inv_1: the report's area of 5.8619 um2 is not the drawn 3"):
        library_doc.library_doc(write_report(tmp_path, figures), tmp_path / "library.rst")
    figures["ahv_inv_1.area_um2"] -= 0.0002
    assert "5.8617" in library_doc.library_doc(write_report(tmp_path, figures), tmp_path / "library.rst")


def test_transistor_count(tmp_path):
    print("only g5v0d10v5 X lines inside the subcircuit count")
    path = tmp_path / "ahv_try_1.spice"
    path.write_text(
        "* ahv_try_1 two inverters\n"
        ".subckt ahv_try_1 A Y VPWR VGND\n"
        f"XMN1 Y A VGND VGND {tech.NFET} w=0.75 l=0.5\n"
        "XMP1 Y A VPWR VPWR\n"
        f"+ {tech.PFET.upper()} w=1.5 l=0.5\n"
        "XMN2 Y A VGND VGND nokit__nfet w=0.75 l=0.5\n"
        f"MMN3 Y A VGND VGND {tech.NFET} w=0.75 l=0.5\n"
        ".ends\n"
        f"XMN4 Y A VGND VGND {tech.NFET} w=0.75 l=0.5\n")
    assert library_doc.read_schematic(path, "ahv_try_1") == ("two inverters", 2)


def test_missing_or_garbled_schematic(tmp_path):
    print("a missing or garbled schematic fails")
    cells = write_schematics(tmp_path)
    report = write_report(tmp_path)
    out = tmp_path / "library.rst"
    schematic = cells / "ahv_inv_1.spice"
    text = schematic.read_text()

    for case, garbled, message in (
            ("no title", text.replace("* ahv_inv_1 inverter", "* inverter"), "ahv_inv_1: .* has no title line"),
            ("no subcircuit", text.replace(".subckt ahv_inv_1", ".subckt ahv_other_1"), "has no .subckt ahv_inv_1")):
        schematic.write_text(garbled)
        print(f"  {case}")
        with pytest.raises(library_doc.LibraryDocError, match=message):
            library_doc.library_doc(report, out, cells)
        assert run(report, out, cells) == 1

    print("  missing")
    schematic.unlink()
    with pytest.raises(library_doc.LibraryDocError, match="ahv_inv_1: no schematic"):
        library_doc.library_doc(report, out, cells)
    assert run(report, out, cells) == 1
    assert not out.exists()


def hazard_text(folder, **changes):
    """Write the guide from a tiny report and return its hazard section."""
    text = library_doc.library_doc(write_report(folder, **changes), folder / "library.rst")
    return text[text.index("CARRY hazard"):]


def hazard_row(section, corner):
    """Return a corner's row of the hazard table, split into its six fields."""
    found = [fields for fields in (re.split(r"\s{2,}", line) for line in section.splitlines())
             if fields[0] == corner and len(fields) == 6]
    assert len(found) == 1, f"the hazard table has no single row at {corner}"
    return found[0]


@pytest.mark.parametrize("first, second", [(80.0, 60.0), (60.0, 80.0)])
def test_hazard_worst_in_either_order(tmp_path, first, second):
    print(f"the worst dip is found with dips of {first} and {second} in that order")
    tables = {"tt_025C_3v30": [["light", "111", "011", "X1", "CARRY", first, first / 200, first / 100, first + 10],
                               ["light", "000", "100", "X1", "CARRY", second, second / 200, second / 100,
                                second + 10]]}
    section = hazard_text(tmp_path, hazard=write_hazard(tmp_path, tables))
    cause = "111 to 011 (X1 falls)" if first > second else "000 to 100 (X1 rises)"
    assert (f"tt_025C_3v30  80.0         0.400           0.800          90.0                 "
            f"{cause} on CARRY, light load") in section.splitlines()


@pytest.mark.parametrize("heavy_first", [False, True])
@pytest.mark.parametrize("light, heavy", [(80.0, 60.0), (60.0, 80.0)])
def test_hazard_worst_over_both_loads(tmp_path, light, heavy, heavy_first):
    print(f"the worst of each column over both loads, light dip {light}, heavy dip {heavy}, "
          f"{'heavy' if heavy_first else 'light'} rows first")
    rows = [["light", "111", "011", "X1", "CARRY", light, light / 200, light / 100, light + 10],
            ["heavy", "111", "011", "X1", "CARRY", heavy, heavy / 200, heavy / 100, heavy + 10]]
    tables = {"tt_025C_3v30": rows[::-1] if heavy_first else rows}
    section = hazard_text(tmp_path, hazard=write_hazard(tmp_path, tables))
    load = "light" if light > heavy else "heavy"
    assert hazard_row(section, "tt_025C_3v30") == ["tt_025C_3v30", "80.0", "0.400", "0.800", "90.0",
                                                   f"111 to 011 (X1 falls) on CARRY, {load} load"]


def test_hazard_columns_at_their_own_loads(tmp_path):
    print("each column, the driven gate too, takes its own worst over both loads and names its change and load")
    tables = {"tt_025C_3v30": [["light", "111", "011", "X1", "CARRY", 80.0, 0.2, 0.8, 45.0],
                               ["heavy", "000", "100", "X1", "CARRY", 60.0, 0.3, 0.9, 35.0],
                               ["heavy", "111", "011", "X1", "CARRY", 55.0, 0.1, 0.7, 62.5]]}
    section = hazard_text(tmp_path, hazard=write_hazard(tmp_path, tables))
    row = hazard_row(section, "tt_025C_3v30")
    print(f"  guide {' '.join(row[1:5])}, hand 80.0 0.300 0.900 62.5")
    assert row[1:5] == ["80.0", "0.300", "0.900", "62.5"]
    assert row[5] == ("dip at 111 to 011 (X1 falls) on CARRY, light load, "
                      "past half at 000 to 100 (X1 rises) on CARRY, heavy load, "
                      "recovery at 000 to 100 (X1 rises) on CARRY, heavy load, "
                      "driven gate at 111 to 011 (X1 falls) on CARRY, heavy load")


def test_hazard_causes_apart(tmp_path):
    print("figures caused by different changes name each change")
    tables = {"tt_025C_3v30": [["light", "111", "011", "X1", "CARRY", 80.0, 0.2, 0.8, 85.0],
                               ["light", "000", "100", "X1", "CARRY", 60.0, 0.3, 0.9, 70.0]]}
    section = hazard_text(tmp_path, hazard=write_hazard(tmp_path, tables))
    assert ("dip at 111 to 011 (X1 falls) on CARRY, light load, past half at 000 to 100 (X1 rises) on CARRY, "
            "light load, recovery at 000 to 100 (X1 rises) on CARRY, light load, "
            "driven gate at 111 to 011 (X1 falls) on CARRY, light load") in section


@pytest.mark.parametrize("load", ["light", "heavy"])
@pytest.mark.parametrize("dip, listed", [(10.01, True), (9.99, False)])
def test_hazard_band(tmp_path, dip, listed, load):
    print(f"a change with a dip of {dip}% of VDD at the {load} load is listed only past the 10% band")
    tables = {"tt_025C_3v30": [["light", "111", "011", "X1", "CARRY", 80.0, 0.2, 0.8, 85.0],
                               [load, "111", "101", "X2", "CARRY", dip, 0.0, 0.1, 1.0]]}
    section = hazard_text(tmp_path, hazard=write_hazard(tmp_path, tables))
    assert (f"111 to 101 (X2 falls) on CARRY, {load} load" in section) == listed


@pytest.mark.parametrize("dropped", ["hazard_dip", "hazard_past_half", "hazard_recovery", "hazard_driven"])
def test_hazard_binding_rows(tmp_path, dropped):
    print(f"binding hazard rows are named as such; with {dropped} neither judged nor noted, the guide fails")
    rows = ["hazard_dip", "hazard_past_half", "hazard_recovery", "hazard_driven"]
    report = edit_spec(write_report(tmp_path), items=lambda items: items + [{"name": row, "status": "pass"}
                                                                             for row in rows],
                       notes=lambda notes: [])
    assert "They are binding rows of the specification." in library_doc.library_doc(report, tmp_path / "out.rst")
    edit_spec(report, items=lambda items: [item for item in items if item["name"] != dropped])
    with pytest.raises(library_doc.LibraryDocError, match="neither judges nor notes"):
        library_doc.library_doc(report, tmp_path / "out.rst")


@pytest.mark.parametrize("dropped", ["hazard_dip", "hazard_past_half", "hazard_recovery", "hazard_driven"])
def test_hazard_stretch_note_missing(tmp_path, dropped):
    print(f"a spec check that notes every stretch row but {dropped} fails")
    report = edit_spec(write_report(tmp_path),
                       notes=lambda notes: [note for note in notes if not note.startswith(f"stretch row {dropped},")])
    with pytest.raises(library_doc.LibraryDocError, match="neither judges nor notes"):
        library_doc.library_doc(report, tmp_path / "out.rst")


@pytest.mark.parametrize("missing", BINDING)
def test_hazard_binding_row_not_judged(tmp_path, missing):
    print(f"a spec check that does not judge the binding row {missing} fails naming it")
    report = edit_spec(write_report(tmp_path), items=lambda items: [item for item in items if item["name"] != missing])
    out = tmp_path / "library.rst"
    message = (f"does not judge the row {missing}$" if missing == "hazard_timing_margin"
               else f"does not judge the binding rows {missing}$")
    with pytest.raises(library_doc.LibraryDocError, match=message):
        library_doc.library_doc(report, out)
    assert run(report, out) == 1
    assert not out.exists()


@pytest.mark.parametrize("statuses, words", [
    ({"swing_high": "fail"}, "pass"),
    ({"hazard_mismatch_driven": "fail"}, "fail or pass"),
    ({"hazard_held_light": "open", "hazard_timing_margin": "fail"}, "fail or open or pass"),
])
def test_hazard_binding_statuses(tmp_path, statuses, words):
    print(f"the binding rows' statuses are stated: {', '.join(f'{row} {status}' for row, status in statuses.items())}")
    report = edit_spec(write_report(tmp_path),
                       items=lambda items: [{**item, "status": statuses.get(item["name"], item["status"])}
                                            for item in items])
    text = library_doc.library_doc(report, tmp_path / "out.rst")
    assert f"hazard_mismatch_driven, hazard_timing_margin, and in that run their status was {words}." in text


@pytest.mark.parametrize("case", ["hazard_held_light without a status", "hazard_timing_margin without a status",
                                  "an item that is no object"])
def test_hazard_garbled_spec_item_fails(tmp_path, case):
    print(f"a spec check with {case} fails")
    row = case.split()[0]

    def garble(items):
        if case == "an item that is no object":
            return items + ["hazard_held_light pass"]
        return [{"name": row} if item["name"] == row else item for item in items]

    report = edit_spec(write_report(tmp_path), items=garble)
    out = tmp_path / "library.rst"
    with pytest.raises(library_doc.LibraryDocError, match="the report's spec check has a garbled item"):
        library_doc.library_doc(report, out)
    assert run(report, out) == 1
    assert not out.exists()


@pytest.mark.parametrize("row, column, worst", [("hazard_dip", "dip_pct", 92.0758),
                                                ("hazard_driven", "driven_pct", 99.1044)])
@pytest.mark.parametrize("shift, passes", [(0.00009, True), (0.0001, True), (0.00011, False), (0.0002, False)])
def test_hazard_table_against_values(tmp_path, row, column, worst, shift, passes):
    print(f"a table {shift} away from {row} in spec/values.csv {'passes' if passes else 'fails'}")
    tables = hazard_tables()
    values = replace_value(hazard_values(tables), row, "tt_025C_1v80", f"{worst + shift:.5f}")
    report = write_report(tmp_path, hazard=write_hazard(tmp_path, tables, values))
    if passes:
        library_doc.library_doc(report, tmp_path / "out.rst")
    else:
        with pytest.raises(library_doc.LibraryDocError, match=f"tt_025C_1v80: the hazard table gives {column} {worst}"):
            library_doc.library_doc(report, tmp_path / "out.rst")


def test_hazard_report_from_another_run(tmp_path):
    print("a report whose hazard figure is at no corner of spec/values.csv fails")
    least = write_hazard(tmp_path)
    least["spec.hazard_recovery"] = 0.9
    with pytest.raises(library_doc.LibraryDocError, match="spec.hazard_recovery of 0.9 is at no corner"):
        hazard_text(tmp_path, hazard=least)


@pytest.mark.parametrize("shift, passes", [(0.0001, True), (0.0002, False)])
def test_hazard_report_figure_against_values(tmp_path, shift, passes):
    print(f"a report's driven figure {shift} away from spec/values.csv {'passes' if passes else 'fails'}")
    least = write_hazard(tmp_path)
    # The least over the corners of the driven column's worst, at tt_025C_3v30
    least["spec.hazard_driven"] = 93.5521 + shift
    if passes:
        hazard_text(tmp_path, hazard=least)
    else:
        with pytest.raises(library_doc.LibraryDocError, match="spec.hazard_driven of 93.5523 is at no corner"):
            hazard_text(tmp_path, hazard=least)


@pytest.mark.parametrize("load", ["medium", "Light", ""])
def test_hazard_unknown_load_fails(tmp_path, load):
    print(f"a hazard table row at the load {load!r} fails")
    tables = hazard_tables()
    tables["tt_025C_1v80"][4][0] = load
    report = write_report(tmp_path, hazard=write_hazard(tmp_path, tables))
    out = tmp_path / "library.rst"
    with pytest.raises(library_doc.LibraryDocError, match=f"hazard_transitions.txt line 7: no such load '{load}'"):
        library_doc.library_doc(report, out)
    assert run(report, out) == 1
    assert not out.exists()


@pytest.mark.parametrize("corners", [CORNERS, CORNERS[::-1]], ids=["3v30 first", "1v80 first"])
@pytest.mark.parametrize("reverse", [False, True], ids=["in order", "reversed"])
def test_mismatch_greatest_at_each_corner(tmp_path, reverse, corners):
    print(f"the deepest mismatch dip and the sample count at each corner, {corners[0]} first, "
          f"samples {'reversed' if reverse else 'in order'}")
    mismatch = {corner: MISMATCH[corner][::-1] if reverse else MISMATCH[corner] for corner in corners}
    tables = hazard_tables()
    hazard = write_hazard(tmp_path, tables, hazard_values(tables, mismatch))

    # Hand figures: the greatest of MISMATCH at each corner, and its count of samples
    worst, samples = library_doc.mismatch_worst(tmp_path / "spec" / "values.csv")
    print(f"  worst {worst}, samples {samples}")
    assert worst == {"tt_025C_3v30": 36.8391, "tt_025C_1v80": 38.0926}
    assert samples == {"tt_025C_3v30": 3, "tt_025C_1v80": 4}
    words = {"tt_025C_3v30": "36.8% of VDD at tt_025C_3v30 (3 samples)",
             "tt_025C_1v80": "38.1% of VDD at tt_025C_1v80 (4 samples)"}
    section = hazard_text(tmp_path, hazard=hazard)
    assert f"Its deepest dip over the samples was {words[corners[0]]} and {words[corners[1]]}." in section


@pytest.mark.parametrize("damage, message", [
    ("no rows", "has no hazard_mismatch_dip row"),
    ("not at a sample", "line 18: hazard_mismatch_dip at tt_025C_1v80, not at a sample"),
    ("sample unnumbered", "line 18: hazard_mismatch_dip at tt_025C_1v80 sample x, not at a sample"),
    ("sample twice", "line 18: a second value of hazard_mismatch_dip at tt_025C_1v80 sample 2"),
    ("letters", "line 18: '31.2255x' is not a number"),
    ("nan", "line 18: 'nan' is not a finite number"),
])
def test_mismatch_garbled_fails(tmp_path, damage, message):
    print(f"mismatch rows with {damage} fail")
    lines = mismatch_lines()
    third = lines.index("hazard_mismatch_dip,tt_025C_1v80 sample 3,31.2255,%,layout")
    if damage == "no rows":
        lines = []
    elif damage == "not at a sample":
        lines[third] = lines[third].replace(" sample 3", "")
    elif damage == "sample unnumbered":
        lines[third] = lines[third].replace("sample 3", "sample x")
    elif damage == "sample twice":
        lines[third] = lines[third].replace("sample 3", "sample 2")
    elif damage == "letters":
        lines[third] = lines[third].replace("31.2255", "31.2255x")
    elif damage == "nan":
        lines[third] = lines[third].replace("31.2255", "nan")
    tables = hazard_tables()
    report = write_report(tmp_path, hazard=write_hazard(tmp_path, tables, hazard_values(tables, {}) + lines))
    out = tmp_path / "library.rst"
    with pytest.raises(library_doc.LibraryDocError, match=message):
        library_doc.library_doc(report, out)
    assert run(report, out) == 1
    assert not out.exists()


@pytest.mark.parametrize("damage, message", [
    ("no values", "no spec values"),
    ("values header", "first line is not row,where,value,unit,netlist"),
    ("values short line", "4 fields, expected 5"),
    ("values letters", "'79.7472x' is not a number"),
    ("values nan", "'nan' is not a finite number"),
    ("values corner missing", "hazard_recovery is given at tt_025C_3v30, hazard_dip at"),
    ("values driven corner missing", "hazard_driven is given at tt_025C_3v30, hazard_dip at"),
    ("no hazard rows", "no hazard_dip row"),
    ("no table", "tt_025C_1v80: no hazard table"),
    ("table corner", "does not name the corner tt_025C_1v80"),
    ("table header", "second line is not the header"),
    ("table short line", "8 fields, expected 9"),
    ("table nan", "'nan' is not a finite number"),
    ("table driven letters", "'99.1044x' is not a number"),
    ("table empty", "no changes"),
    ("report figure missing", "the report has no figure spec.hazard_past_half"),
    ("report driven figure missing", "the report has no figure spec.hazard_driven"),
])
def test_hazard_garbled_input_fails(tmp_path, damage, message):
    print(f"a hazard input with {damage} fails")
    report = write_report(tmp_path)
    values = tmp_path / "spec" / "values.csv"
    table = tmp_path / "spec" / "hazard" / "tt_025C_1v80" / "hazard_transitions.txt"
    value_lines = values.read_text().splitlines()
    table_lines = table.read_text().splitlines()
    if damage == "no values":
        values.unlink()
    elif damage == "values header":
        value_lines[0] = "row,corner,value,unit,netlist"
    elif damage == "values short line":
        value_lines[2] = value_lines[2].rsplit(",", 1)[0]
    elif damage == "values letters":
        value_lines[2] = value_lines[2].replace("79.7472", "79.7472x")
    elif damage == "values nan":
        value_lines[2] = value_lines[2].replace("79.7472", "nan")
    elif damage == "values corner missing":
        value_lines = [line for line in value_lines if not line.startswith("hazard_recovery,tt_025C_1v80,")]
    elif damage == "values driven corner missing":
        value_lines = [line for line in value_lines if not line.startswith("hazard_driven,tt_025C_1v80,")]
    elif damage == "no hazard rows":
        value_lines = value_lines[:2]
    elif damage == "no table":
        table.unlink()
    elif damage == "table corner":
        table_lines[0] = table_lines[0].replace("tt_025C_1v80", "tt_025C_3v30")
    elif damage == "table header":
        table_lines[1] = table_lines[1].replace("dip_pct", "dip")
    elif damage == "table short line":
        table_lines[3] = table_lines[3].rsplit("\t", 1)[0]
    elif damage == "table nan":
        table_lines[3] = table_lines[3].replace("92.0758", "nan")
    elif damage == "table driven letters":
        table_lines[3] = table_lines[3].replace("99.1044", "99.1044x")
    elif damage == "table empty":
        table_lines = table_lines[:2]
    elif damage in ("report figure missing", "report driven figure missing"):
        data = json.loads(report.read_text())
        del data["figures"]["spec.hazard_past_half" if damage == "report figure missing" else "spec.hazard_driven"]
        report.write_text(json.dumps(data))
    if values.exists():
        values.write_text("\n".join(value_lines) + "\n")
    if table.exists():
        table.write_text("\n".join(table_lines) + "\n")

    out = tmp_path / "library.rst"
    with pytest.raises(library_doc.LibraryDocError, match=message):
        library_doc.library_doc(report, out)
    assert run(report, out) == 1
    assert not out.exists()


def test_timing_rows_come_from_the_liberty(tmp_path, monkeypatch):
    from ahv.characterise.liberty import read_library, slowest
    monkeypatch.chdir(SCHEMATICS.parent)
    print("the timing table gives the typical Liberty at the stated slew and load")
    text = library_doc.library_doc(write_report(tmp_path), tmp_path / "library.rst")
    library = read_library(SCHEMATICS.parent / "lib" / "ahv__tt_025C_3v30.lib")
    rise = slowest(library, "ahv_cmp32_1", "SUM", "X1", ("cell_rise",), library_doc.TIMING_SLEW,
                   library_doc.TIMING_LOAD)
    row = [line for line in text.splitlines() if line.startswith("ahv_cmp32_1  X1 to SUM")]
    assert len(row) == 1 and row[0].split()[4] == f"{rise:.3f}"


def test_timing_without_liberty_fails(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    print("a guide written where there is no Liberty fails")
    with pytest.raises(library_doc.LibraryDocError, match="no Liberty file"):
        library_doc.library_doc(write_report(tmp_path), tmp_path / "library.rst", SCHEMATICS)


# Made-up typical Liberty: a timing group gives cell_rise, cell_fall, rise_transition and fall_transition
# (ns), and an arc's energy its rise and fall power (pJ). X1 to SUM has two senses, the first with the
# slower rise and the second with the slower fall; the other cells only have to be there.
MADE_UP_CELLS = [
    ("ahv_inv_1", 5.8608, {("A", "Y"): ([(0.142, 0.097, 0.210, 0.150)], (0.0083, 0.0061))}),
    ("ahv_inv_4", 15.6288, {}),
    ("ahv_cmp32_1", 33.2112, {
        ("X1", "SUM"): ([(0.412, 0.287, 0.350, 0.330), (0.365, 0.318, 0.290, 0.410)], (0.0231, 0.0174)),
        ("X1", "CARRY"): ([(0.254, 0.301, 0.180, 0.220)], (0.0112, 0.0139))}),
    ("ahv_cmp42_1", 89.8656, {}),
    ("ahv_fa_1", 48.84, {}),
    ("ahv_ha_1", 27.3504, {}),
    ("ahv_buf_1", 9.768, {}),
    ("ahv_buf_4", 19.536, {}),
    ("ahv_conb_1", 5.8608, {}),
]

# Hand figures: the slower rise and fall of either sense, and rise plus fall energy in fJ
HAND_TIMING = [
    ["ahv_inv_1", "A to Y", "0.142", "0.097", f"{(0.0083 + 0.0061) * 1000:.1f}"],
    ["ahv_cmp32_1", "X1 to SUM", "0.412", "0.318", f"{(0.0231 + 0.0174) * 1000:.1f}"],
    ["ahv_cmp32_1", "X1 to CARRY", "0.254", "0.301", f"{(0.0112 + 0.0139) * 1000:.1f}"],
]


def made_up_timing(folder, cells=MADE_UP_CELLS):
    """Lay out the made-up typical Liberty and the cells' models where the writer looks for them."""
    path = folder / "lib" / "ahv__tt_025C_3v30.lib"
    path.parent.mkdir()
    groups = [liberty_case.cell(name, area, 0.01, arcs) for name, area, arcs in cells]
    path.write_text(liberty_case.library("ahv__tt_025C_3v30", groups))
    shutil.copytree(SCHEMATICS.parent / "verilog", folder / "verilog")
    return path


def timing_table(text):
    """Return the rows of the guide's timing table, split into fields."""
    lines = text[text.index("\nTiming\n"):].splitlines()
    rules = [index for index, line in enumerate(lines) if line.startswith("====")]
    assert len(rules) >= 3, "the guide has no timing table"
    return [re.split(r"\s{2,}", line) for line in lines[rules[1] + 1:rules[2]]]


def test_timing_table_against_hand_figures(tmp_path, monkeypatch):
    print("checking the rise, fall and energy columns of the timing table against a made-up Liberty")
    monkeypatch.chdir(tmp_path)
    made_up_timing(tmp_path)
    text = library_doc.library_doc(write_report(tmp_path), tmp_path / "library.rst", SCHEMATICS)
    assert "Cell         Arc          Rise (ns)  Fall (ns)  Energy (fJ)" in text
    rows = timing_table(text)
    assert [row[:2] for row in rows] == [hand[:2] for hand in HAND_TIMING], "the guide's arcs"
    for row, hand in zip(rows, HAND_TIMING):
        print(f"  {hand[0]} {hand[1]}: guide {' '.join(row[2:])}, hand {' '.join(hand[2:])}")
        assert row == hand, f"{hand[0]} {hand[1]}: rise, fall and energy"
    assert "The figures come from ``lib/ahv__tt_025C_3v30.lib``, whose header names no generator" in text


@pytest.mark.parametrize("damage, message", [
    ("no cell", "lib/ahv__tt_025C_3v30.lib has no timing of ahv_ha_1"),
    ("garbled table", "cell_fall: a garbled table"),
    ("no energy", "ahv_inv_1 has 0 energy tables from A to Y"),
])
def test_timing_from_a_damaged_liberty_fails(tmp_path, monkeypatch, damage, message):
    print(f"checking that a typical Liberty with {damage} fails")
    monkeypatch.chdir(tmp_path)
    cells = [entry for entry in MADE_UP_CELLS if damage != "no cell" or entry[0] != "ahv_ha_1"]
    path = made_up_timing(tmp_path, cells)
    text = path.read_text()
    if damage == "garbled table":
        start = text.index("values (", text.index("cell_fall"))
        text = text[:start] + 'values ("nokit, ' + text[start + len('values ("'):]
    elif damage == "no energy":
        start = text.index("internal_power")
        text = text[:start] + "other_power" + text[start + len("internal_power"):]
    path.write_text(text)
    out = tmp_path / "library.rst"
    with pytest.raises(library_doc.LibraryDocError, match=message):
        library_doc.library_doc(write_report(tmp_path), out, SCHEMATICS)
    assert not out.exists()


# Routed block

BLOCK_REPORT = """plan plans/case.py
module case_block
openroad 0.0test
core 9.6 4
row_height 2
utilisation_bound 0.3
cell ahv_cmp32_1 1 1.92
cell ahv_fa_1 1 1.44
cell ahv_inv_1 2 0.48
cell ahv_tap_1 1 0.96
cell ahv_fill_1 5 0.48
"""


def write_block(folder, text=BLOCK_REPORT):
    path = folder / "case_block.report"
    path.write_text(text)
    return path


def quantity(lines, name):
    """Return the value column of a quantity row."""
    found = [line[len(name):].strip() for line in lines if line.startswith(name + "  ")]
    assert len(found) == 1, f"no single row {name}"
    return found[0]


def test_block_section_figures(tmp_path):
    print("checking the block section of a made-up report: a 9.6 x 4 um core, 8.64 um2 of cells, two 3-2 cells")
    lines = library_doc.block_section(write_block(tmp_path))
    assert lines[:2] == ["Routed block", "------------"]
    text = "\n".join(lines)
    assert "Its figures come from ``make block PLAN=plans/case.py`` (OpenROAD 0.0test), which wrote" in text
    assert "case_block" in text

    # 1.92 x 2 + 1.44 x 2 + 2 x 0.48 x 2 = 8.64 of logic; taps add 1.92; the core is 38.4
    assert quantity(lines, "Core") == "9.6 x 4 um, 38.4000 um2"
    assert quantity(lines, "Cell area, taps and fill left out") == "8.6400 um2"
    assert quantity(lines, "Utilisation, taps and fill left out") == "22.5% (at most 30% by the floorplan)"
    assert quantity(lines, "Utilisation with taps") == "27.5%"
    assert quantity(lines, "3-2 compressions") == "2 (ahv_cmp32_1 x1, ahv_fa_1 x1, ahv_cmp42_1 x2)"
    assert quantity(lines, "Cell area per 3-2 compression") == "4.3200 um2"

    print("checking the cell rows: count, width in sites and area")
    assert re.search(r"^ahv_cmp32_1\s+1\s+4\s+3\.8400$", text, re.M)
    assert re.search(r"^ahv_inv_1\s+2\s+1\s+1\.9200$", text, re.M)
    assert re.search(r"^ahv_fill_1\s+5\s+1\s+4\.8000$", text, re.M)


def test_block_with_one_kind_of_three_to_two_cell(tmp_path):
    # Three full adders alone: 3 x 1.44 x 2 = 8.64 of logic over three compressions
    text = BLOCK_REPORT.replace("cell ahv_cmp32_1 1 1.92\n", "").replace("cell ahv_fa_1 1 1.44", "cell ahv_fa_1 3 1.44")
    text = text.replace("cell ahv_inv_1 2 0.48\n", "")
    lines = library_doc.block_section(write_block(tmp_path, text))
    print("checking three full adders and no compressor")
    assert quantity(lines, "Cell area per 3-2 compression") == "2.8800 um2"
    assert quantity(lines, "3-2 compressions") == "3 (ahv_cmp32_1 x1, ahv_fa_1 x1, ahv_cmp42_1 x2)"


def test_block_counts_a_four_to_two_cell_as_two_compressions(tmp_path):
    # One 3-2 cell, one full adder and one 4:2 cell of 4.8 um: 8.64 + 4.8 x 2 = 18.24 of logic over four
    text = BLOCK_REPORT.replace("cell ahv_fa_1 1 1.44", "cell ahv_fa_1 1 1.44\ncell ahv_cmp42_1 1 4.8")
    lines = library_doc.block_section(write_block(tmp_path, text))
    print("checking a block with a 4:2 cell, which holds two 3-2 compressions")
    assert quantity(lines, "3-2 compressions").startswith("4 (")
    assert quantity(lines, "Cell area per 3-2 compression") == "4.5600 um2"


def test_block_in_the_guide(tmp_path):
    print("checking that the guide names the block report in its first line and ends with the block")
    out = tmp_path / "library.rst"
    block = write_block(tmp_path)
    assert library_doc.main([str(write_report(tmp_path)), str(out), "--cells", str(SCHEMATICS),
                             "--block", str(block)]) == 0
    lines = out.read_text().splitlines()
    assert lines[0] == f".. Generated by python -m ahv.views.library_doc from report.json and {block.name}, do not edit."
    assert "Routed block" in lines
    assert quantity(lines, "Cell area per 3-2 compression") == "4.3200 um2"


@pytest.mark.parametrize("change, message", [
    (("cell ahv_inv_1 2 0.48", "cell ahv_inv_1 two 0.48"), "unparsed block report line: cell ahv_inv_1 two 0.48"),
    (("cell ahv_inv_1 2 0.48", "cell ahv_inv_1 0 0.48"), "unparsed block report line: cell ahv_inv_1 0 0.48"),
    (("cell ahv_inv_1 2 0.48", "cell ahv_inv_1 2 0"), "unparsed block report line: cell ahv_inv_1 2 0"),
    (("cell ahv_inv_1 2 0.48", "cell ahv_fa_1 2 0.48"), "unparsed block report line: cell ahv_fa_1 2 0.48"),
    (("core 9.6 4", "core 9.6"), "unparsed block report line: core 9.6"),
    (("core 9.6 4", "core 9.6 0"), "unparsed block report line: core 9.6 0"),
    (("core 9.6 4\n", ""), "the block report lacks core"),
    (("openroad 0.0test\n", ""), "the block report lacks openroad"),
    (("row_height 2", "row height 2"), "unparsed block report line: row height 2"),
    (("cell ahv_cmp32_1 1 1.92\ncell ahv_fa_1 1 1.44\n", ""), "holds no 3-2 compression"),
])
def test_garbled_block_report_fails(tmp_path, change, message):
    print(f"checking that a block report changed from {change[0]!r} to {change[1]!r} fails")
    text = BLOCK_REPORT.replace(*change)
    assert text != BLOCK_REPORT
    with pytest.raises(library_doc.LibraryDocError, match=re.escape(message)):
        library_doc.block_section(write_block(tmp_path, text))


def test_missing_block_report_fails(tmp_path):
    print("checking that a missing block report fails, and the guide is not written")
    out = tmp_path / "library.rst"
    with pytest.raises(library_doc.LibraryDocError, match="no block report"):
        library_doc.block_section(tmp_path / "absent.report")
    assert library_doc.main([str(write_report(tmp_path)), str(out), "--cells", str(SCHEMATICS),
                             "--block", str(tmp_path / "absent.report")]) == 1
    assert not out.exists()
    with pytest.raises(library_doc.LibraryDocError, match="lacks plan, module, openroad, core, row_height, "
                                                          "utilisation_bound, cell lines"):
        library_doc.block_section(write_block(tmp_path, "\n"))


# Routed block against ngspice

def compare_summary(minimum_sta=0.5):
    """Return a made-up comparison summary: one corner, one output, and the power run."""
    return {
        "ngspice": "ngspice-0test",
        "timing": {"tt_025C_3v30": {
            "openroad": "0.0test", "input_transition_ns": 0.1, "load_pf": 0.01, "late_derate_pct": 22.5,
            "outputs": [{"output": "p", "start": "a", "sta_ns": 1.0, "ngspice_ns": 1.25, "pairs": 3}],
            "minimum": {"output": "p", "start": "b", "edge": "fall", "sta_ns": minimum_sta, "ngspice_ns": 0.4,
                        "pairs": 2}}},
        "power": {"corner": "tt_025C_3v30", "changes": 4, "seed": 7, "duration_ns": 10.0, "ngspice_pj": 50.0,
                  "sta_pj": {"internal": 30.0, "switching": 19.0, "leakage": 0.0001, "total": 49.0001}},
    }


def write_compare(folder, summary=None):
    path = folder / "summary.json"
    path.write_text(json.dumps(compare_summary() if summary is None else summary))
    return path


def test_compare_section_figures(tmp_path):
    print("checking the comparison section of a made-up summary")
    lines = library_doc.compare_section(write_compare(tmp_path))
    text = "\n".join(lines)
    assert lines[:2] == ["Routed block against ngspice", "----------------------------"]
    assert "with inputs that ramp over 100 ps (20 to 80%) and 10 fF on every output" in text

    # 1.0 ns against 1.25 ns is 20% fast; the fastest path 0.5 against 0.4 ns is 25% high
    assert re.search(r"^p\s+a\s+1\.000\s+1\.250\s+3\s+-20\.0$", text, re.M)
    assert ("takes 0.500 ns in OpenSTA's ``-path_delay min`` and 0.400 ns in the fastest of its 2 changes in "
            "ngspice, which time b falling only.") in text
    assert "hold check" not in text
    assert "A late derate of 22.50% on every path" in text

    # 49.0001 pJ against 50 pJ is 2% low; 10 ns over five vectors is 2 ns each
    assert "applies 4 changes of the input vector, drawn with the fixed seed 7, each vector held 2 ns" in text
    assert re.search(r"^OpenSTA, total\s+49\.00 \(-2\.0%\)$", text, re.M)
    assert re.search(r"^ngspice, VPWR\s+50\.00$", text, re.M)
    assert text.count("come from ``make block-compare`` (OpenROAD 0.0test, ngspice-0test), which wrote") == 2


def test_compare_section_fastest_path_rising(tmp_path):
    print("checking a fastest path that starts with a rising edge")
    summary = compare_summary(minimum_sta=0.3)
    summary["timing"]["tt_025C_3v30"]["minimum"]["edge"] = "rise"
    text = "\n".join(library_doc.compare_section(write_compare(tmp_path, summary)))
    assert "takes 0.300 ns in OpenSTA's ``-path_delay min``" in text
    assert "which time b rising only." in text


def test_compare_in_the_guide(tmp_path):
    print("checking that the guide names the summary in its first line and ends with the comparison")
    out = tmp_path / "library.rst"
    summary = write_compare(tmp_path)
    assert library_doc.main([str(write_report(tmp_path)), str(out), "--cells", str(SCHEMATICS),
                             "--compare", str(summary)]) == 0
    lines = out.read_text().splitlines()
    assert lines[0].endswith(f" and {summary.name}, do not edit.")
    assert "Routed block against ngspice" in lines


@pytest.mark.parametrize("damage, message", [
    (lambda summary: summary.pop("ngspice"), "no power or no ngspice version"),
    (lambda summary: summary["timing"].clear(), "holds no timing"),
    (lambda summary: summary["timing"]["tt_025C_3v30"]["outputs"].clear(), "no outputs at tt_025C_3v30"),
    (lambda summary: summary["timing"]["tt_025C_3v30"].pop("minimum"), "no fastest path"),
    (lambda summary: summary["timing"]["tt_025C_3v30"]["minimum"].pop("edge"), "starts with no rise or fall"),
    (lambda summary: summary["timing"]["tt_025C_3v30"]["minimum"].update(edge="r"), "starts with no rise or fall"),
    (lambda summary: summary["timing"]["tt_025C_3v30"]["outputs"][0].update(sta_ns="fast"), "sta_ns is 'fast'"),
    (lambda summary: summary["power"]["sta_pj"].pop("switching"), "switching is None"),
    (lambda summary: summary["power"].update(ngspice_pj=None), "ngspice_pj is None"),
])
def test_garbled_compare_summary_fails(tmp_path, damage, message):
    print(f"checking that a damaged summary fails with {message!r}")
    summary = compare_summary()
    damage(summary)
    with pytest.raises(library_doc.LibraryDocError, match=re.escape(message)):
        library_doc.compare_section(write_compare(tmp_path, summary))


def test_missing_or_unreadable_compare_summary_fails(tmp_path):
    print("checking that a missing or unreadable summary fails")
    with pytest.raises(library_doc.LibraryDocError, match="no comparison summary"):
        library_doc.compare_section(tmp_path / "summary.json")
    (tmp_path / "summary.json").write_text("{")
    with pytest.raises(library_doc.LibraryDocError, match="can't read the comparison summary"):
        library_doc.compare_section(tmp_path / "summary.json")

"""Library guide writer"""

import argparse
import csv
import json
import math
import sys
from pathlib import Path

from ahv import tech
from ahv.cells import GENERATORS
from ahv.characterise.liberty import LibertyError, arc_figures, name_of, read_library
from ahv.model import ModelError, read_function

DEVICES = (tech.NFET.lower(), tech.PFET.lower())
CONFIG = "signoff/{name}.toml"

# Area slack in um2, which only absorbs rounding in the report
AREA_SLACK = 0.001

# Typical timing of each cell at one input slew (ns) and load (pF)
TIMING_CORNER = "tt_025C_3v30"
TIMING_LIBERTY = "lib/ahv__{corner}.lib"
TIMING_SLEW = 0.1
TIMING_LOAD = 0.01
MARGIN_ROW = "hazard_timing_margin"

# Hazard rows of the specification, with the column of the bench's table that each comes from
HAZARD_ROWS = {
    "hazard_dip": "dip_pct",
    "hazard_past_half": "past_half_ns",
    "hazard_recovery": "recovery_ns",
    "hazard_driven": "driven_pct",
}
HAZARD_WORDS = ["dip", "past half", "recovery", "driven gate"]
HAZARD_TABLE = "hazard_transitions.txt"
HAZARD_COLUMNS = ["load", "from", "to", "input", "output", "dip_pct", "past_half_ns", "recovery_ns", "driven_pct"]
HAZARD_LOADS = ("light", "heavy")

# Binding rows of the hazard benches, and the stretch row of the mismatch runs
BINDING_ROWS = ["hazard_held_light", "hazard_held_heavy", "hazard_driven_light", "hazard_driven_heavy",
                "hazard_dip_nominal", "hazard_unsampled", "hazard_mismatch_held", "hazard_mismatch_driven",
                "hazard_timing_margin"]
MISMATCH_ROW = "hazard_mismatch_dip"
VALUES_COLUMNS = ["row", "where", "value", "unit", "netlist"]

# The bench's table and spec/values.csv both carry the figure to four decimals
HAZARD_SLACK = 0.0001

# An output counts as disturbed once it leaves this share of VDD around its rail
HAZARD_BAND_PCT = 10


class LibraryDocError(Exception):
    """A report or schematic the guide can't be written from."""


def length(value):
    """Format a length in micrometres."""
    return f"{value:g} um"


def sources(*paths):
    """Name the files a guide was written from: A, A and B, or A, B and C."""
    names = [shown(path) for path in paths if path is not None]
    return names[0] if len(names) == 1 else f"{', '.join(names[:-1])} and {names[-1]}"


def shown(path):
    """Return a path as written in the guide: relative to here, else its name alone."""
    path = Path(path)
    if not path.is_absolute():
        return path.as_posix()
    try:
        return path.relative_to(Path.cwd()).as_posix()
    except ValueError:
        return path.name


# Routed block report, as block/flow.tcl writes it
BLOCK_KEYS = ("plan", "module", "openroad", "core", "row_height", "utilisation_bound")
FILL_CELL = "ahv_fill_1"
# 3-2 compressions in each cell that holds them; the 4:2 compressor is two stages
THREE_TO_TWO = {"ahv_cmp32_1": 1, "ahv_fa_1": 1, "ahv_cmp42_1": 2}


# Report
def read_report(path):
    """Read the sign-off report and check the fields the guide uses."""
    path = Path(path)
    if not path.is_file():
        raise LibraryDocError(f"no report {path}; run signoff first")
    try:
        report = json.loads(path.read_text())
    except (UnicodeDecodeError, json.JSONDecodeError) as error:
        raise LibraryDocError(f"can't read the report {path}: {error}") from None
    if not isinstance(report, dict):
        raise LibraryDocError(f"the report {path} is not a JSON object")
    for key in ("version", "name", "verdict"):
        if not isinstance(report.get(key), str) or not report[key]:
            raise LibraryDocError(f"the report {path} has no {key}")
    for key in ("figures", "checks"):
        if not isinstance(report.get(key, {}), dict):
            raise LibraryDocError(f"the report {path} has garbled {key}")
    if not isinstance(report.get("not_run", []), list):
        raise LibraryDocError(f"the report {path} has a garbled not_run list")
    return report


def cell_area(report, cell, sites):
    """Return a cell's area figure, checked against its drawn width."""
    key = f"{cell}.area_um2"
    value = report.get("figures", {}).get(key)
    if value is None:
        raise LibraryDocError(f"{cell}: the report has no figure {key}")
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise LibraryDocError(f"{cell}: the report's figure {key} is {value!r}, not a number")
    drawn = sites * tech.SITE_WIDTH * tech.ROW_HEIGHT
    if abs(value - drawn) > AREA_SLACK:
        raise LibraryDocError(f"{cell}: the report's area of {value:g} um2 is not the drawn {sites} sites "
                              f"({drawn:.4f} um2); run signoff again")
    return value


def run_name(report):
    """Name the sign-off run of a report: its command, version, library and verdict."""
    name = report["name"]
    command = f"signoff run {CONFIG.format(name=name)}"
    if report.get("not_run"):
        command += f" --only {','.join(report.get('checks', {}))}"
    return f"``{command}`` (signoff {report['version']}, library {name}, verdict {report['verdict']})"


def provenance(report, cells):
    """Return the lines that name the run the figures come from."""
    checks = report.get("checks", {})
    lines = [f"Areas come from {run_name(report)}."]

    # Checks that recorded the areas, and checks that did not pass
    keys = {f"{cell}.area_um2" for cell in cells}
    sources = []
    failed = []
    for check, result in checks.items():
        if not isinstance(result, dict) or not isinstance(result.get("figures", {}), dict):
            raise LibraryDocError(f"the report's check {check} is garbled")
        status = result.get("status", "unknown")
        if keys & set(result.get("figures", {})):
            sources.append(f"The {check} check recorded the areas and gave {status}.")
        if status not in ("pass", "n/a"):
            failed.append(f"{check} ({status})")
    lines.extend(sources)
    if failed:
        lines.append(f"The checks that did not pass in that run are {', '.join(failed)}.")
    return lines


# Hazard bench
def number(text, where):
    """Read a finite number or fail naming where it came from."""
    try:
        value = float(text)
    except ValueError:
        raise LibraryDocError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise LibraryDocError(f"{where}: '{text}' is not a finite number")
    return value


def apart(first, second):
    """Tell whether two figures differ by more than the slack."""
    # Round the difference first, because 92.0759 - 92.0758 comes out just over 0.0001 in binary
    return round(abs(first - second), 9) > HAZARD_SLACK


def read_values(path):
    """Return the hazard rows of spec/values.csv as {row: {corner: value}}, corners in run order."""
    path = Path(path)
    if not path.is_file():
        raise LibraryDocError(f"no spec values {path}; run signoff with the spec check")
    with path.open(newline="") as stream:
        lines = list(csv.reader(stream))
    if not lines or lines[0] != VALUES_COLUMNS:
        raise LibraryDocError(f"{path}: first line is not {','.join(VALUES_COLUMNS)}")
    values = {row: {} for row in [*HAZARD_ROWS, MARGIN_ROW]}
    for line_number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(VALUES_COLUMNS):
            raise LibraryDocError(f"{path} line {line_number}: {len(fields)} fields, expected {len(VALUES_COLUMNS)}")
        row, corner, text = fields[:3]
        if row in values:
            if corner in values[row]:
                raise LibraryDocError(f"{path} line {line_number}: a second value of {row} at {corner}")
            values[row][corner] = number(text, f"{path} line {line_number}")
    corners = list(values["hazard_dip"])
    if not corners:
        raise LibraryDocError(f"{path} has no hazard_dip row; run signoff with the hazard bench")
    for row, by_corner in values.items():
        if list(by_corner) != corners:
            raise LibraryDocError(f"{path}: {row} is given at {', '.join(by_corner) or 'no corner'}, "
                                  f"hazard_dip at {', '.join(corners)}")
    return values


def read_transitions(path, corner):
    """Return the rows of one corner's hazard table."""
    path = Path(path)
    if not path.is_file():
        raise LibraryDocError(f"{corner}: no hazard table {path}")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("#") or f" at {corner}," not in lines[0]:
        raise LibraryDocError(f"{path}: first line does not name the corner {corner}")
    if len(lines) < 2 or lines[1].split("\t") != HAZARD_COLUMNS:
        raise LibraryDocError(f"{path}: second line is not the header {' '.join(HAZARD_COLUMNS)}")
    rows = []
    for line_number, line in enumerate(lines[2:], start=3):
        fields = line.split("\t")
        if len(fields) != len(HAZARD_COLUMNS):
            raise LibraryDocError(f"{path} line {line_number}: {len(fields)} fields, expected {len(HAZARD_COLUMNS)}")
        row = dict(zip(HAZARD_COLUMNS, fields))
        if row["load"] not in HAZARD_LOADS:
            raise LibraryDocError(f"{path} line {line_number}: no such load {row['load']!r}")
        for column in HAZARD_COLUMNS[5:]:
            row[column] = number(row[column], f"{path} line {line_number}")
        rows.append(row)
    if not rows:
        raise LibraryDocError(f"{path}: no changes")
    return rows


def change(row):
    """Name a change, for example 111 to 011 (X1 falls)."""
    inputs = ("X1", "X2", "X3")
    if row["input"] not in inputs or len(row["to"]) != len(inputs):
        raise LibraryDocError(f"the hazard table has a change of {row['input']} to {row['to']}")
    rises = row["to"][inputs.index(row["input"])] == "1"
    return f"{row['from']} to {row['to']} ({row['input']} {'rises' if rises else 'falls'})"


def hazard_worst(rows, column):
    """Return the row with the greatest figure, the first one on a tie."""
    best = rows[0]
    for row in rows[1:]:
        if row[column] > best[column]:
            best = row
    return best


def hazard_rows(report, spec_folder):
    """Return one row a corner with the worst figures and their change, and the changes past the band."""
    values = read_values(Path(spec_folder) / "values.csv")
    figures = report.get("figures", {})

    # The report must come from the same run as the values
    for row, by_corner in values.items():
        key = f"spec.{row}"
        if key not in figures:
            raise LibraryDocError(f"the report has no figure {key}; run signoff with the spec check")
        value = figures[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise LibraryDocError(f"the report's figure {key} is {value!r}, not a number")
        if all(apart(value, corner_value) for corner_value in by_corner.values()):
            raise LibraryDocError(f"the report's {key} of {value:g} is at no corner of "
                                  f"spec/values.csv; they come from different runs")

    # Worst change of each figure at each corner
    rows = []
    disturbed = {}
    for corner in values["hazard_dip"]:
        transitions = read_transitions(Path(spec_folder) / "hazard" / corner / HAZARD_TABLE, corner)
        line = [corner]
        causes = []
        for row, column in HAZARD_ROWS.items():
            worst = hazard_worst(transitions, column)
            if apart(worst[column], values[row][corner]):
                raise LibraryDocError(f"{corner}: the hazard table gives {column} {worst[column]:g}, "
                                      f"spec/values.csv gives {row} {values[row][corner]:g}; "
                                      "they come from different runs")
            line.append(f"{worst[column]:.1f}" if column.endswith("_pct") else f"{worst[column]:.3f}")
            causes.append(f"{change(worst)} on {worst['output']}, {worst['load']} load" if worst[column] > 0
                          else "none")
        if len(set(causes)) == 1:
            line.append(causes[0])
        else:
            line.append(", ".join(f"{words} at {cause}" for words, cause in zip(HAZARD_WORDS, causes)))
        rows.append(line)
        for transition in transitions:
            if transition["dip_pct"] > HAZARD_BAND_PCT:
                name = f"{change(transition)} on {transition['output']}, {transition['load']} load"
                disturbed.setdefault(name, {})[corner] = f"{transition['dip_pct']:.1f}"
    return rows, disturbed


def spec_items(report):
    """Return the spec check's judged rows with their status, and its notes."""
    spec = report.get("checks", {}).get("spec")
    if not isinstance(spec, dict):
        raise LibraryDocError("the report has no spec check")
    items = {}
    for item in spec.get("items", []):
        if not isinstance(item, dict) or not all(isinstance(item.get(key), str) for key in ("name", "status")):
            raise LibraryDocError(f"the report's spec check has a garbled item {item!r}")
        items[item["name"]] = item["status"]
    notes = [note for note in spec.get("notes", []) if isinstance(note, str)]
    return items, notes


def stretch_words(report):
    """Say which hazard rows gate the run, from the spec check's items and notes."""
    items, notes = spec_items(report)
    if all(row in items for row in HAZARD_ROWS):
        return "They are binding rows of the specification."
    if not all(any(note.startswith(f"stretch row {row},") for note in notes) for row in HAZARD_ROWS):
        raise LibraryDocError(f"the report's spec check neither judges nor notes every row of {', '.join(HAZARD_ROWS)}")
    missing = [row for row in BINDING_ROWS if row not in items]
    if missing:
        raise LibraryDocError(f"the report's spec check does not judge the binding rows {', '.join(missing)}")
    statuses = sorted({items[row] for row in BINDING_ROWS})
    return (f"They are stretch rows, printed and gating nothing. The binding rows are {', '.join(BINDING_ROWS)}, "
            f"and in that run their status was {' or '.join(statuses)}.")


def mismatch_worst(path):
    """Return the deepest dip of the mismatch runs at each corner, from spec/values.csv."""
    path = Path(path)
    with path.open(newline="") as stream:
        lines = list(csv.reader(stream))
    worst = {}
    samples = {}
    seen = set()
    for line_number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(VALUES_COLUMNS) or fields[0] != MISMATCH_ROW:
            continue
        corner, _, sample = fields[1].partition(" sample ")
        if not sample.isdigit():
            raise LibraryDocError(f"{path} line {line_number}: {MISMATCH_ROW} at {fields[1]}, not at a sample")
        if fields[1] in seen:
            raise LibraryDocError(f"{path} line {line_number}: a second value of {MISMATCH_ROW} at {fields[1]}")
        seen.add(fields[1])
        value = number(fields[2], f"{path} line {line_number}")
        worst[corner] = max(worst.get(corner, value), value)
        samples[corner] = samples.get(corner, 0) + 1
    if not worst:
        raise LibraryDocError(f"{path} has no {MISMATCH_ROW} row; run signoff with the hazard_mc bench")
    return worst, samples


def hazard_section(report, spec_folder):
    """Return the lines of the CARRY hazard section."""
    rows, disturbed = hazard_rows(report, spec_folder)
    corners = [row[0] for row in rows]
    mismatch, samples = mismatch_worst(Path(spec_folder) / "values.csv")
    lines = [
        "CARRY hazard",
        "------------",
        "",
        "CARRY of ahv_cmp32_1 is a multiplexer that passes X3 while X1 and X2 differ, and X2 taken through two "
        "inverters while they agree. A change that flips xor12 moves the select and, for a change of X2, the "
        "data as well, so a CARRY whose settled level stays put can still leave its rail until the select has "
        "moved. The late copy of X2 keeps that dip short of half VDD. "
        "SUM changes on every single-input change, so it has no level to hold.",
        "",
        "The hazard bench drives each input through ahv_inv_1 and then ahv_inv_4 and applies every single-input "
        "change from every state to two copies of the cell. In the light copy each output drives one ahv_inv_1, "
        "and in the heavy copy each output also carries 25.5 fF, which brings it to its max_capacitance. "
        "For each output that must hold, it measures the dip (the deepest excursion from the rail towards "
        "the other rail, as a share of VDD), the time past half VDD, the recovery, which runs from the "
        "input's 50% crossing at the pin until the output is back within 10% of VDD of its rail, and the "
        "excursion of the ahv_inv_1 that the output drives. "
        "The table gives the worst of each at every corner, over both loads, and the change that causes it.",
        "",
        *table(["Corner", "Dip (% VDD)", "Past half (ns)", "Recovery (ns)", "Driven gate (% VDD)", "Change"], rows),
        "",
    ]
    if disturbed:
        lines += [f"These changes move an output more than {HAZARD_BAND_PCT}% of VDD from its rail "
                  "(dip in % of VDD):", ""]
        lines += table(["Change"] + corners,
                       [[name] + [by_corner.get(corner, "") for corner in corners]
                        for name, by_corner in disturbed.items()])
        lines.append("")
    lines += [
        "The hazard_mc bench repeats the changes that move a held output more than 10% of VDD at nominal, "
        "with device mismatch. Its deepest dip over the samples was "
        + " and ".join(f"{mismatch[corner]:.1f}% of VDD at {corner} ({samples[corner]} samples)"
                       for corner in mismatch) + ".",
        "",
        *margin_lines(report, spec_folder),
        "",
        f"The figures are the rows {', '.join(HAZARD_ROWS)} and {MISMATCH_ROW} of "
        f"``{shown(Path(spec_folder) / 'values.csv')}`` and each corner's ``{HAZARD_TABLE}``, from "
        f"{run_name(report)}. {stretch_words(report)}",
        "",
    ]
    return lines


def margin_lines(report, spec_folder):
    """Return the paragraph and table of the binding row that times the hazard against the Liberty."""
    values = read_values(Path(spec_folder) / "values.csv")[MARGIN_ROW]
    items, _ = spec_items(report)
    if MARGIN_ROW not in items:
        raise LibraryDocError(f"the report's spec check does not judge the row {MARGIN_ROW}")
    rows = [[corner, f"{value:.3f}"] for corner, value in values.items()]
    return [
        f"The binding row {MARGIN_ROW} times the hazard. For every change in which an output must hold, it "
        "takes the Liberty's slowest arc from the changing input to that output, at the pin's slew and at the "
        "load's capacitance, and subtracts the time the output takes to come back across half VDD, which is "
        "zero where it never leaves. A negative margin means that the Liberty's arcs end before the output is "
        f"valid. In that run the row's status was {items[MARGIN_ROW]}:",
        "",
        *table(["Corner", "Margin (ns)"], rows),
    ]


# Timing
def timing_rows(path, models="verilog"):
    """Return one row an arc: delays and energy at the stated slew and load; every cell with an output must be there."""
    try:
        library = read_library(path)
        held = {name_of(cell) for cell in library.get_groups("cell")}
        for cell in GENERATORS:
            if read_function(Path(models) / f"{cell}.v", cell).outputs and cell not in held:
                raise LibraryDocError(f"{shown(path)} has no timing of {cell}")
        rows = []
        for cell in library.get_groups("cell"):
            for (related, output), entry in arc_figures(library, name_of(cell), TIMING_SLEW, TIMING_LOAD).items():
                rows.append([name_of(cell), f"{related} to {output}", f"{entry['rise']:.3f}", f"{entry['fall']:.3f}",
                             f"{entry['energy'] * 1000:.1f}"])
    except (LibertyError, ModelError) as error:
        raise LibraryDocError(str(error)) from error
    return rows


def timing_section(report):
    """Return the lines of the typical timing section."""
    path = Path(TIMING_LIBERTY.format(corner=TIMING_CORNER))
    comment = ""
    if path.is_file():
        match = [line for line in path.read_text().splitlines()[:3] if "Generated by" in line]
        comment = match[0].split('"')[1].split(";")[0] if match else ""
    checks = report.get("checks", {})
    status = ", ".join(f"{check} {checks.get(check, {}).get('status', 'not run')}" for check in ("liberty", "arcs"))
    return [
        "Timing",
        "------",
        "",
        f"The table gives each arc at {TIMING_CORNER}, for an input slew of {TIMING_SLEW * 1000:g} ps "
        f"(20 to 80%) and a load of {TIMING_LOAD * 1000:g} fF, interpolated in the typical Liberty. "
        "Delays run from 50% of the input to 50% of the output. The energy is the arc's rise plus fall "
        "internal energy, taken from VPWR beyond leakage, less the load's C V2 where VPWR charges the load. "
        "Each input edge's energy is booked once, on the first output of the cell that it moves (SUM of every adder), as the mean over the side states that move that output the same way, so the other outputs' arcs carry none.",
        "",
        *table(["Cell", "Arc", "Rise (ns)", "Fall (ns)", "Energy (fJ)"], timing_rows(path)),
        "",
        f"The figures come from ``{shown(path)}``, {comment.lower() if comment else 'whose header names no generator'}"
        f", and the Liberty checks of {run_name(report)} gave {status}.",
        "",
    ]


# Schematics
def read_schematic(path, cell):
    """Return a cell's title and its count of thick-oxide transistors."""
    path = Path(path)
    if not path.is_file():
        raise LibraryDocError(f"{cell}: no schematic {path}")
    lines = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    # Title comment
    title = None
    for line in lines:
        words = line.lstrip("*").split()
        if line.startswith("*") and len(words) >= 2 and words[0] == cell:
            title = " ".join(words[1:])
            break
    if title is None:
        raise LibraryDocError(f"{cell}: {path} has no title line '* {cell} FUNCTION'")

    # Devices inside the subcircuit
    inside = False
    found = False
    count = 0
    for line in lines:
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) >= 2 and words[1] == cell:
            inside = found = True
        elif keyword == ".ends":
            inside = False
        elif inside and keyword.startswith("x"):
            names = [word for word in words if "=" not in word]
            if names[-1].lower() in DEVICES:
                count += 1
    if not found:
        raise LibraryDocError(f"{cell}: {path} has no .subckt {cell}")
    return title, count


# Document
def read_block(path):
    """Read the flow's block report: its keys, and the count and width in um of each cell."""
    path = Path(path)
    if not path.is_file():
        raise LibraryDocError(f"no block report {path}; run make block")
    values = {}
    cells = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        where = f"{path}:{number}"
        if not words:
            continue
        try:
            if words[0] == "cell" and len(words) == 4:
                count, width = int(words[2]), float(words[3])
                if words[1] in cells or count < 1 or not width > 0:
                    raise ValueError
                cells[words[1]] = (count, width)
            elif words[0] in ("core",) and len(words) == 3:
                values["core"] = tuple(float(word) for word in words[1:])
                if not min(values["core"]) > 0:
                    raise ValueError
            elif words[0] in ("row_height", "utilisation_bound") and len(words) == 2:
                values[words[0]] = float(words[1])
                if not values[words[0]] > 0:
                    raise ValueError
            elif words[0] in ("plan", "module", "openroad") and len(words) == 2:
                values[words[0]] = words[1]
            else:
                raise ValueError
        except ValueError:
            raise LibraryDocError(f"{where}: unparsed block report line: {line}") from None
    missing = [key for key in BLOCK_KEYS if key not in values]
    if missing or not cells:
        raise LibraryDocError(f"{path}: the block report lacks {', '.join(missing + ([] if cells else ['cell lines']))}")
    return values, cells


def block_section(path):
    """Return the lines of the routed block: cells by type, core area and utilisation, area per 3-2 compression."""
    values, cells = read_block(path)
    height = values["row_height"]
    core_width, core_height = values["core"]
    core_area = core_width * core_height
    logic = {cell: entry for cell, entry in cells.items() if cell not in (tech.TAP_CELL, FILL_CELL)}
    logic_area = sum(count * width * height for count, width in logic.values())
    placed_area = sum(count * width * height for cell, (count, width) in cells.items() if cell != FILL_CELL)
    compressions = sum(cells.get(cell, (0, 0))[0] * stages for cell, stages in THREE_TO_TWO.items())
    if compressions == 0:
        raise LibraryDocError(f"{path}: the block holds no 3-2 compression ({' or '.join(THREE_TO_TWO)})")
    rows = [[cell, str(count), f"{width / tech.SITE_WIDTH:g}", f"{count * width * height:.4f}"]
            for cell, (count, width) in sorted(cells.items())]
    run = f"``make block PLAN={values['plan']}`` (OpenROAD {values['openroad']})"
    return [
        "Routed block",
        "------------",
        "",
        f"The routed block {values['module']} reduces the partial products of a 4 x 4 multiplier to two rows. "
        f"Its figures come from {run}, which wrote {shown(path)}.",
        "",
        *table(["Cell", "Instances", "Width (sites)", "Area (um2)"], rows),
        "",
        *table(["Quantity", "Value"], [
            ["Core", f"{core_width:g} x {core_height:g} um, {core_area:.4f} um2"],
            ["Cell area, taps and fill left out", f"{logic_area:.4f} um2"],
            ["Utilisation, taps and fill left out", f"{100 * logic_area / core_area:.1f}% "
                                                   f"(at most {100 * values['utilisation_bound']:g}% by the floorplan)"],
            ["Utilisation with taps", f"{100 * placed_area / core_area:.1f}%"],
            ["3-2 compressions", f"{compressions} ({', '.join(f'{cell} x{stages}' for cell, stages in THREE_TO_TWO.items())})"],
            ["Cell area per 3-2 compression", f"{logic_area / compressions:.4f} um2"],
        ]),
        "",
    ]


# Routed block against ngspice, as python -m ahv.block.compare writes it
COMPARE_COMMAND = "make block-compare"
EDGE_WORDS = {"rise": "rising", "fall": "falling"}


def compare_figure(entry, key, where):
    """Return a finite number from a summary entry."""
    value = entry.get(key) if isinstance(entry, dict) else None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise LibraryDocError(f"{where}: {key} is {value!r}, not a number")
    return float(value)


def read_compare(path):
    """Read the comparison summary and check the fields the guide uses."""
    path = Path(path)
    if not path.is_file():
        raise LibraryDocError(f"no comparison summary {path}; run {COMPARE_COMMAND}")
    try:
        summary = json.loads(path.read_text())
    except (UnicodeDecodeError, json.JSONDecodeError) as error:
        raise LibraryDocError(f"can't read the comparison summary {path}: {error}") from None
    if not isinstance(summary, dict) or not isinstance(summary.get("timing"), dict) or not summary["timing"]:
        raise LibraryDocError(f"{path} holds no timing")
    if not isinstance(summary.get("power"), dict) or not isinstance(summary.get("ngspice"), str):
        raise LibraryDocError(f"{path} holds no power or no ngspice version")
    for corner, found in summary["timing"].items():
        if not isinstance(found, dict) or not isinstance(found.get("outputs"), list) or not found["outputs"]:
            raise LibraryDocError(f"{path}: no outputs at {corner}")
        if not isinstance(found.get("minimum"), dict) or not isinstance(found.get("openroad"), str):
            raise LibraryDocError(f"{path}: no fastest path or OpenROAD version at {corner}")
        if found["minimum"].get("edge") not in EDGE_WORDS:
            raise LibraryDocError(f"{path}: the fastest path at {corner} starts with no rise or fall")
    return summary


def compare_section(path):
    """Return the lines of the routed block against ngspice: timing at each corner, and power."""
    summary = read_compare(path)
    timing = summary["timing"]
    power = summary["power"]
    openroad = sorted({found["openroad"] for found in timing.values()})
    run = f"``{COMPARE_COMMAND}`` (OpenROAD {', '.join(openroad)}, {summary['ngspice']}), which wrote {shown(path)}"
    lines = [
        "Routed block against ngspice",
        "----------------------------",
        "",
        "OpenSTA times the routed block from the committed Liberty and the parasitics that OpenROAD extracts "
        "with the kit's sky130hd RC rules, and ngspice simulates the netlist that Magic extracts from the "
        "block's GDS. For the slowest path to each output, every single-input change that moves each net of "
        "the path with OpenSTA's edge, while the side inputs of its stages hold, is simulated, and the slowest "
        "of them is set against OpenSTA's arrival. OpenSTA may be at most 2% faster and at most 25% slower "
        "than ngspice.",
        "",
    ]
    for corner, found in timing.items():
        where = f"{path} at {corner}"
        transition = compare_figure(found, "input_transition_ns", where)
        load = compare_figure(found, "load_pf", where)
        rows = []
        for entry in found["outputs"]:
            sta = compare_figure(entry, "sta_ns", where)
            spice = compare_figure(entry, "ngspice_ns", where)
            rows.append([str(entry.get("output")), str(entry.get("start")), f"{sta:.3f}", f"{spice:.3f}",
                         str(entry.get("pairs")), f"{100 * (sta - spice) / spice:+.1f}"])
        minimum = found["minimum"]
        sta = compare_figure(minimum, "sta_ns", where)
        spice = compare_figure(minimum, "ngspice_ns", where)
        derate = compare_figure(found, "late_derate_pct", where)
        lines += [
            f"At {corner}, with inputs that ramp over {transition * 1000:g} ps (20 to 80%) and {load * 1000:g} fF "
            "on every output:",
            "",
            *table(["Output", "From", "OpenSTA (ns)", "ngspice (ns)", "Changes", "OpenSTA against ngspice (%)"],
                   rows),
            "",
            f"The fastest path to {minimum.get('output')} (from {minimum.get('start')}) takes {sta:.3f} ns in "
            f"OpenSTA's ``-path_delay min`` and {spice:.3f} ns in the fastest of its {minimum.get('pairs')} changes "
            f"in ngspice, which time {minimum.get('start')} {EDGE_WORDS[minimum['edge']]} only. A late derate of "
            f"{derate:.2f}% on every path would bring OpenSTA within 2% of ngspice's slowest.",
            "",
        ]
    lines += [f"The timing figures come from {run}.", ""]
    where = f"{path}, power"
    energies = power.get("sta_pj") if isinstance(power.get("sta_pj"), dict) else {}
    spice = compare_figure(power, "ngspice_pj", where)
    total = compare_figure(energies, "total", where)
    changes = compare_figure(power, "changes", where)
    held = compare_figure(power, "duration_ns", where) / (changes + 1)
    lines += [
        f"The power run at {power.get('corner')} applies {changes:g} changes of the input vector, drawn with the "
        f"fixed seed {compare_figure(power, 'seed', where):g}, each vector held {held:g} ns. ngspice gives the "
        "energy that VPWR delivers over the whole run, leakage and glitches included. OpenSTA gives the "
        "Liberty's internal energy of every output change, half C V2 for every change of a net that a cell "
        "drives, and the Liberty's leakage, from a VCD of the settled levels of the same vectors, so it counts "
        "no glitch. Neither side counts the charge that the sources of the inputs deliver. They may differ by "
        "15%.",
        "",
        *table(["Quantity", "Energy (pJ)"], [
            ["ngspice, VPWR", f"{spice:.2f}"],
            ["OpenSTA, internal", f"{compare_figure(energies, 'internal', where):.2f}"],
            ["OpenSTA, switching", f"{compare_figure(energies, 'switching', where):.2f}"],
            ["OpenSTA, leakage", f"{compare_figure(energies, 'leakage', where):.4f}"],
            ["OpenSTA, total", f"{total:.2f} ({100 * (total - spice) / spice:+.1f}%)"],
        ]),
        "",
        f"The power figures come from {run}.",
        "",
    ]
    return lines


def table(header, rows):
    """Return an reStructuredText simple table."""
    widths = [max(len(str(row[column])) for row in [header] + rows) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)

    def line(row):
        return "  ".join(str(text).ljust(width) for text, width in zip(row, widths)).rstrip()

    return [rule, line(header), rule] + [line(row) for row in rows] + [rule]


def row_rows():
    """Return the row numbers as built, from ahv.tech."""
    signal = tech.signal_tracks()
    tap_width = tech.TAP_SITES * tech.SITE_WIDTH
    return [
        ["Site", f"{tech.SITE_NAME}, {tech.SITE_WIDTH:g} x {tech.ROW_HEIGHT:g} um"],
        ["Row height", length(tech.ROW_HEIGHT)],
        ["met1 tracks in a row", f"{tech.MET1_TRACKS}, pitch {length(tech.MET1_PITCH)}, "
                                 f"offset {length(tech.MET1_OFFSET)}"],
        ["met1 signal tracks", f"{len(signal)}, from {signal[0]:g} to {length(signal[-1])}"],
        ["Supply rails", f"met1 {length(tech.RAIL_WIDTH)} wide on li1 {length(tech.RAIL_LI1_WIDTH)} wide, "
                         "centred on the row edges"],
        ["hvi", f"whole row, {length(tech.HVI_PAST_SIDE)} past each side"],
        ["n-well", f"from {length(tech.NWELL_BOTTOM)} to the top edge, "
                   f"{length(tech.NWELL_PAST_SIDE)} past each side"],
        ["p implant (psdm)", f"from {length(tech.PSDM_BOTTOM)} to the top edge, "
                             f"and {length(tech.PSDM_GROUND_STRIP)} each side of the bottom edge"],
        ["n implant (nsdm)", f"from {tech.NSDM_BOTTOM:g} to {length(tech.NSDM_TOP)}"],
        ["hvntm", f"from {tech.HVNTM_BOTTOM:g} to {length(tech.HVNTM_TOP)}, "
                  f"{length(tech.HVNTM_PAST_SIDE)} past each side"],
        ["n device row", f"diffusion from {length(tech.NDIFF_BOTTOM)} up, at most {length(tech.NDIFF_MAX_WIDTH)} wide"],
        ["p device row", f"diffusion up to {length(tech.PDIFF_TOP)}, at most {length(tech.PDIFF_MAX_WIDTH)} wide"],
        ["Diffusion to cell side", length(tech.DIFF_TO_SIDE)],
        ["Gate pitch, contacted", length(tech.GATE_PITCH_CONTACTED)],
        ["Gate pitch, stacked", length(tech.GATE_PITCH_STACKED)],
        ["Tap cell", f"{tech.TAP_CELL}, {tech.TAP_SITES} sites ({length(tap_width)})"],
        ["Tapcell distance", length(tech.TAPCELL_DISTANCE)],
    ]


def track_rows():
    """Return the routing track pitches and offsets, from ahv.tech."""
    return [
        ["li1", "vertical", f"{tech.LI1_PITCH:g}", f"{tech.LI1_OFFSET:g}"],
        ["met1", "horizontal", f"{tech.MET1_PITCH:g}", f"{tech.MET1_OFFSET:g}"],
        ["met2", "", f"{tech.MET2_PITCH:g}", f"{tech.MET2_OFFSET:g}"],
        ["met3", "", f"{tech.MET3_PITCH:g}", f"{tech.MET3_OFFSET:g}"],
        ["met4", "", f"{tech.MET4_PITCH:g}", f"{tech.MET4_OFFSET:g}"],
    ]


def cell_rows(report, schematics):
    """Return one row a cell: name, function, sites, area and transistors."""
    rows = []
    for cell, build in GENERATORS.items():
        sites = build().sites
        area = cell_area(report, cell, sites)
        title, transistors = read_schematic(Path(schematics) / f"{cell}.spice", cell)
        rows.append([cell, title, str(sites), f"{area:g}", str(transistors)])
    return rows


def library_doc(report_path, out_path, schematics="cells", block=None, compare=None):
    """Return the text of the library guide, with the routed block and its comparison where they are given."""
    report = read_report(report_path)
    routed = block_section(block) if block is not None else []
    compared = compare_section(compare) if compare is not None else []
    cells = cell_rows(report, schematics)
    hazard = hazard_section(report, Path(report_path).parent / "spec")
    tap_width = tech.TAP_SITES * tech.SITE_WIDTH
    lines = [
        f".. Generated by python -m ahv.views.library_doc from {sources(report_path, block, compare)}, do not edit.",
        "",
        "AssortedHvAdders library",
        "========================",
        "",
        "AssortedHvAdders is a SKY130 standard-cell library of adders and compressors for 3.3 V. "
        f"Every transistor is a thick-oxide g5v0d10v5 device, {tech.NFET} or {tech.PFET}, "
        f"with a gate length of {length(tech.MIN_LENGTH)} or more.",
        "",
        f"You place the cells on rows {length(tech.ROW_HEIGHT)} high, on the site {tech.SITE_NAME} "
        f"{length(tech.SITE_WIDTH)} wide. Each cell has VGND along its bottom edge and VPWR along its top edge. "
        "The n devices sit in the lower half of the row and the p devices in the n-well of the upper half.",
        "",
        "Row",
        "---",
        "",
        "The table gives the row as built. Heights are measured from the bottom edge of the row.",
        "",
        *table(["Quantity", "Value"], row_rows()),
        "",
        f"The tap cell is {tech.TAP_SITES} sites ({length(tap_width)}) wide rather than one, because a contacted "
        f"tap in a single {length(tech.SITE_WIDTH)} site cannot keep 0.27 um from a neighbour's diffusion "
        "and 0.33 um inside the n-well at once.",
        "",
        "Routing tracks",
        "--------------",
        "",
        "Pitches and offsets are in um. Offsets are measured from the left or bottom edge of the cell.",
        "",
        *table(["Layer", "Direction", "Pitch", "Offset"], track_rows()),
        "",
        "Cells",
        "-----",
        "",
        "Widths come from the layout generators and transistor counts from the schematics.",
        "",
        *table(["Cell", "Function", "Width (sites)", "Area (um2)", "Transistors"], cells),
        "",
        *provenance(report, GENERATORS),
        "",
        *timing_section(report),
        *hazard,
        *routed,
        *compared,
    ]
    return "\n".join(lines)


def main(arguments=None):
    """Write the library guide from a sign-off report."""
    parser = argparse.ArgumentParser(prog="python -m ahv.views.library_doc", description=__doc__)
    parser.add_argument("report", help="sign-off report, build/signoff/ahv/report.json")
    parser.add_argument("out", help="reStructuredText file to write")
    parser.add_argument("--cells", default="cells", help="folder of the cell schematics")
    parser.add_argument("--block", help="routed block report that make block writes, build/block/MODULE.report")
    parser.add_argument("--compare", help="comparison summary that make block-compare writes, "
                                          "build/block/MODULE_compare/summary.json")
    options = parser.parse_args(arguments)

    try:
        text = library_doc(options.report, options.out, options.cells, options.block, options.compare)
    except LibraryDocError as error:
        print(f"library_doc: {error}", file=sys.stderr)
        return 1
    out = Path(options.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(f"library_doc: wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

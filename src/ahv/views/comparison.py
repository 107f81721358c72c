"""Comparison with the kit's adders and buffers"""

import argparse
import json
import math
import sys
from pathlib import Path

from ahv.characterise.liberty import LibertyError, arc_figures, find_cell, read_library
from ahv.views.library_doc import table

COMMAND = "python -m ahv.views.comparison"

# Operating point of every figure: input slew (ns, 20 to 80%) and output load (pF)
SLEW = 0.1
LOAD = 0.01

# Library corners, and the kit's corner, at which the two libraries meet
CORNERS = ["tt_025C_3v30", "tt_025C_1v80"]
KIT_CORNER = "tt_025C_1v80"

# Each library cell and the kit cell it is set beside, with its pins in the kit cell's names
PAIRS = {
    "ahv_cmp32_1": ("sky130_fd_sc_hd__fa_1", {"X1": "A", "X2": "B", "X3": "CIN", "SUM": "SUM", "CARRY": "COUT"}),
    "ahv_fa_1": ("sky130_fd_sc_hd__fa_1", {"A": "A", "B": "B", "CI": "CIN", "SUM": "SUM", "COUT": "COUT"}),
    "ahv_ha_1": ("sky130_fd_sc_hd__ha_1", {"A": "A", "B": "B", "SUM": "SUM", "COUT": "COUT"}),
    "ahv_buf_1": ("sky130_fd_sc_hd__buf_1", {"A": "A", "X": "X"}),
    "ahv_buf_4": ("sky130_fd_sc_hd__buf_4", {"A": "A", "X": "X"}),
}
KIT_CELLS = ["sky130_fd_sc_hd__fa_1", "sky130_fd_sc_hd__ha_1", "sky130_fd_sc_hd__buf_1", "sky130_fd_sc_hd__buf_4"]

# Each library cell set beside a chain of kit cells: the kit cell, how many, the output of the first
# that the second takes, and the second's input pin that takes it. The 4:2 compressor's first sum
# takes its second stage's fast path, so the second kit cell takes it on CIN, the kit cell's own
# third input.
CHAINS = {"ahv_cmp42_1": ("sky130_fd_sc_hd__fa_1", 2, "SUM", "CIN")}
CHAIN_OUTPUT = "SUM"


class ComparisonError(Exception):
    """An input that the report can't be written from."""


def read_report(path, name):
    """Read a sign-off report and check that it is the whole run of its configuration."""
    path = Path(path)
    if not path.is_file():
        raise ComparisonError(f"no sign-off report {path}; run signoff run signoff/{name}.toml first")
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ComparisonError(f"{path}: not JSON: {error}") from None
    for key in ("name", "version", "verdict", "figures", "checks"):
        if key not in report:
            raise ComparisonError(f"{path}: the report has no {key}")
    if report["name"] != name:
        raise ComparisonError(f"{path}: the report is of {report['name']}, not {name}")
    if report.get("not_run"):
        raise ComparisonError(f"{path}: a partial run, which left out {', '.join(report['not_run'])}")
    return report


def run_name(report):
    return (f"``signoff run signoff/{report['name']}.toml`` (signoff {report['version']}, "
            f"verdict {report['verdict']})")


def figure(report, key):
    value = report["figures"].get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ComparisonError(f"the report of {report['name']} has no figure {key}")
    return float(value)


def check_status(report, check):
    status = report["checks"].get(check, {}).get("status")
    if status is None:
        raise ComparisonError(f"the report of {report['name']} has no {check} check")
    return status


def arcs(library, cell, energy=True):
    """Return each arc's figures at the operating point, and the cell's leakage and area."""
    try:
        found = arc_figures(library, cell, SLEW, LOAD, energy)
        group = find_cell(library, cell)
    except LibertyError as error:
        raise ComparisonError(str(error)) from error
    leakage, area = group["cell_leakage_power"], group["area"]
    if leakage is None or area is None:
        raise ComparisonError(f"{cell} has no cell_leakage_power or area in the Liberty")
    return found, float(leakage), float(area)


def ps(value):
    return f"{value * 1000:.0f}"


def fj(value):
    return f"{value * 1000:.1f}"


def arc_names(arcs):
    return ", ".join(f"{related} to {output}" for related, output in sorted(arcs))


def same_arcs(found, expected, where):
    """Fail unless a table holds exactly the expected arcs."""
    missing, extra = set(expected) - set(found), set(found) - set(expected)
    if missing:
        raise ComparisonError(f"{where} has no arc {arc_names(missing)}")
    if extra:
        raise ComparisonError(f"{where} has the arc {arc_names(extra)} as well")


def pair_section(cell, own, kit_cell, kit, kit_liberty, names):
    """Return the section that sets one library cell beside its kit cell."""
    columns = [f"{cell} {corner}" for corner in CORNERS] + [f"{kit_cell.split('__')[1]} {KIT_CORNER}",
                                                           "kit Liberty"]

    # Check the arcs first, because the ratios add up every arc of each side
    arcs_own = list(own[CORNERS[0]][0])
    for corner in CORNERS[1:]:
        same_arcs(own[corner][0], arcs_own, f"{cell} at {corner}")
    arcs_kit = [(names[related], names[output]) for related, output in arcs_own]
    same_arcs(kit[0], arcs_kit, kit_cell)
    same_arcs(kit_liberty[0], arcs_kit, f"{kit_cell} in the kit's own Liberty")

    rows = []
    for related, output in arcs_own:
        kit_arc = (names[related], names[output])
        arc = f"{related} to {output} ({kit_arc[0]} to {kit_arc[1]})"
        figures = [own[corner][0][(related, output)] for corner in CORNERS] + [kit[0][kit_arc]]
        listed = kit_liberty[0][kit_arc]
        rows.append([arc, "rise delay (ps)", *[ps(value["rise"]) for value in figures], ps(listed["rise"])])
        rows.append(["", "fall delay (ps)", *[ps(value["fall"]) for value in figures], ps(listed["fall"])])
        rows.append(["", "output slew (ps)", *[ps(value["slew"]) for value in figures], ""])
        rows.append(["", "rise plus fall energy (fJ)", *[fj(value["energy"]) for value in figures], ""])
    leakage = [own[corner][1] for corner in CORNERS] + [kit[1]]
    rows.append(["cell", "leakage, mean of the states (pW)", *[f"{value * 1000:.1f}" for value in leakage], ""])

    # Ratios to the kit cell at its corner, for each corner of the library
    worst_kit = max(max(entry["rise"], entry["fall"]) for entry in kit[0].values())
    energy_kit = sum(entry["energy"] for entry in kit[0].values())
    ratios = {}
    for corner in CORNERS:
        worst_own = max(max(entry["rise"], entry["fall"]) for entry in own[corner][0].values())
        energy_own = sum(entry["energy"] for entry in own[corner][0].values())
        ratios[corner] = (worst_own / worst_kit, energy_own / energy_kit)
    area_ratio = own[KIT_CORNER][2] / kit[2]
    title = f"{cell} beside {kit_cell}"
    return [
        title,
        "-" * len(title),
        "",
        *table(["Arc", "Figure", *columns], rows),
        "",
        f"{cell} takes {area_ratio:.2f} times the area of {kit_cell}. At {KIT_CORNER}, where both run, its "
        f"slowest arc is {ratios[KIT_CORNER][0]:.2f} times as slow as the kit cell's, and its arcs' energy, "
        f"added up, is {ratios[KIT_CORNER][1]:.2f} times as large. At {CORNERS[0]}, its own supply, against "
        f"the kit cell at {KIT_CORNER}, the ratios are {ratios[CORNERS[0]][0]:.2f} and "
        f"{ratios[CORNERS[0]][1]:.2f}.",
        "",
    ]


def slowest_arc(arcs, output, related=None, where=""):
    """Return the slowest arc to an output, from one input or from any, as (input, delay in ns)."""
    found = [(max(entry["rise"], entry["fall"]), pin) for (pin, arc_output), entry in arcs.items()
             if arc_output == output and related in (None, pin)]
    if not found:
        raise ComparisonError(f"{where} has no arc {related or 'from any input'} to {output}")
    delay, pin = max(found)
    return pin, delay


def chain_path(arcs, link_output, link_input, where):
    """Return the slowest path to SUM through two kit cells: (first input, delay in ns)."""
    first, into_link = slowest_arc(arcs, link_output, where=where)
    _, onwards = slowest_arc(arcs, CHAIN_OUTPUT, link_input, where)
    return first, into_link + onwards


def chain_section(cell, own, kit_cell, kit, kit_liberty, count, link_output, link_input):
    """Return the section that sets one library cell beside a chain of kit cells."""
    short = kit_cell.split("__")[1]
    columns = [f"{cell} {corner}" for corner in CORNERS] + [f"{count} {short} {KIT_CORNER}", "kit Liberty"]
    paths = [slowest_arc(own[corner][0], CHAIN_OUTPUT, where=f"{cell} at {corner}") for corner in CORNERS]
    kit_path = chain_path(kit[0], link_output, link_input, kit_cell)
    listed_path = chain_path(kit_liberty[0], link_output, link_input, f"{kit_cell} in the kit's own Liberty")
    route = f"{{}} to {link_output}, then {link_input} to {CHAIN_OUTPUT}"
    rows = [
        [f"slowest path to {CHAIN_OUTPUT} (ps)", *[ps(delay) for _, delay in paths + [kit_path, listed_path]]],
        ["from", *[f"{pin} to {CHAIN_OUTPUT}" for pin, _ in paths],
         *[route.format(pin) for pin, _ in (kit_path, listed_path)]],
    ]
    ratios = {corner: delay / kit_path[1] for corner, (_, delay) in zip(CORNERS, paths)}
    area_ratio = own[KIT_CORNER][2] / (count * kit[2])
    title = f"{cell} beside {count} {kit_cell}"
    return [
        title,
        "-" * len(title),
        "",
        *table(["Figure", *columns], rows),
        "",
        f"The second {short} takes the first one's {link_output} on its {link_input}, as the second stage of "
        f"{cell} takes the first stage's sum on its fast input. {cell} takes {area_ratio:.2f} times the area of "
        f"{count} {short}. At {KIT_CORNER}, its slowest "
        f"arc to {CHAIN_OUTPUT} is {ratios[KIT_CORNER]:.2f} times as slow as their slowest path to "
        f"{CHAIN_OUTPUT}, and at {CORNERS[0]}, its own supply, {ratios[CORNERS[0]]:.2f} times as slow.",
        "",
    ]


def comparison(report_path, reference_path, library_folder, reference_liberty, kit_liberty, cells):
    """Return the text of the comparison report."""
    report = read_report(report_path, "ahv")
    reference = read_report(reference_path, "hd_reference")
    for check in ("liberty", "arcs"):
        check_status(report, check)
    gap = figure(reference, f"kit_median_error_{KIT_CORNER}_extracted_pct")

    # Figures of both libraries
    own_libraries = {}
    for corner in CORNERS:
        try:
            own_libraries[corner] = read_library(Path(library_folder) / f"ahv__{corner}.lib")
        except LibertyError as error:
            raise ComparisonError(str(error)) from error
    try:
        characterised = read_library(reference_liberty)
        listed = read_library(kit_liberty)
    except LibertyError as error:
        raise ComparisonError(str(error)) from error
    kit = {name: arcs(characterised, name) for name in KIT_CELLS}
    kit_listed = {name: arcs(listed, name, energy=False) for name in KIT_CELLS}

    # Areas
    area_rows = []
    sections = []
    for cell in cells:
        if cell not in PAIRS and cell not in CHAINS:
            raise ComparisonError(f"{cell} has no kit cell to stand beside")
        own = {corner: arcs(own_libraries[corner], cell) for corner in CORNERS}
        area = figure(report, f"{cell}.area_um2")
        if cell in CHAINS:
            kit_cell, count, link_output, link_input = CHAINS[cell]
            area_rows.append([cell, f"{area:.2f}", f"{area / (count * kit[kit_cell][2]):.2f} of {count} {kit_cell}"])
            sections += chain_section(cell, own, kit_cell, kit[kit_cell], kit_listed[kit_cell], count,
                                      link_output, link_input)
            continue
        kit_cell, names = PAIRS[cell]
        area_rows.append([cell, f"{area:.2f}", f"{area / kit[kit_cell][2]:.2f} of {kit_cell}"])
        sections += pair_section(cell, own, kit_cell, kit[kit_cell], kit_listed[kit_cell], names)
    for name in KIT_CELLS:
        area_rows.append([name, f"{kit[name][2]:.2f}", ""])
    chained = "".join(f", and {cell} beside {CHAINS[cell][1]} {CHAINS[cell][0]}" for cell in cells if cell in CHAINS)

    lines = [
        f".. Generated by {COMMAND} after both sign-off runs; run it again rather than edit.",
        "",
        "Comparison with the kit's adders and buffers",
        "============================================",
        "",
        "This report sets each adder and buffer of the library beside the kit's own full adder "
        "(sky130_fd_sc_hd__fa_1), half adder (sky130_fd_sc_hd__ha_1) or buffer of the same drive "
        f"(sky130_fd_sc_hd__buf_1, sky130_fd_sc_hd__buf_4){chained}. The two libraries are not alike: "
        "the library's cells are built of thick-oxide g5v0d10v5 devices with a gate length of 0.5 um or more "
        "on 4.07 um rows for a 3.3 V supply, and the kit's of thin-oxide 1.8 V devices with a gate length of "
        "0.15 um on 2.72 um rows. The kit's cells can't run at 3.3 V, so the two meet at tt_025C_1v80 only, "
        "which is the low end of the library's supply range.",
        "",
        f"Every figure is taken at an input slew of {SLEW * 1000:g} ps (20 to 80%) and a load of "
        f"{LOAD * 1000:g} fF, interpolated in the Liberty tables. A delay is the slowest over every side "
        "state, the output slew the slower edge, and the energy the arc's rise plus fall internal energy, "
        "taken from VPWR beyond leakage, less the load's C V2 where VPWR charges the load. "
        "Each input edge's energy is booked once, on the first output of the cell that it moves (SUM of every adder), as the mean over the side states that move that output the same way, so the other outputs' arcs carry none. The kit cells are characterised by the same rule.",
        "",
        "Area",
        "----",
        "",
        *table(["Cell", "Area (um2)", "Ratio"], area_rows),
        "",
        *sections,
        "Where the figures come from",
        "---------------------------",
        "",
        f"The library's figures come from ``{Path(library_folder).as_posix()}/ahv__CORNER.lib`` and its areas "
        f"from the report of {run_name(report)}, whose liberty and arcs checks gave "
        f"{check_status(report, 'liberty')} and {check_status(report, 'arcs')}.",
        "",
        "The kit's figures but area come from the project's characteriser run on the kit's layouts, "
        f"extracted, in ``{Path(reference_liberty).name}``, checked by {run_name(reference)}, whose "
        f"reference and arcs checks gave {check_status(reference, 'reference')} and "
        f"{check_status(reference, 'arcs')}. Over every delay and slew entry of the kit's cells in that run, the "
        f"project's tables and the kit's own lie a median of {gap:.1f}% apart. The column headed kit Liberty "
        "gives the kit's own published delays for the same arcs, for reference. The kit's published energy "
        "and leakage use other definitions, so they are left out.",
        "",
    ]
    return "\n".join(lines)


def main(arguments=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description=__doc__)
    parser.add_argument("report", help="report.json of signoff run signoff/ahv.toml")
    parser.add_argument("reference", help="report.json of signoff run signoff/hd_reference.toml")
    parser.add_argument("reference_liberty", help="the characterised Liberty of the kit's cells")
    parser.add_argument("kit_liberty", help="the kit's own Liberty at its corner")
    parser.add_argument("out", help="reStructuredText file to write")
    parser.add_argument("--lib", default="lib", help="folder of the library's Liberty files")
    parser.add_argument("--cells", nargs="+", required=True, help="the library's cells to set beside the kit's")
    options = parser.parse_args(arguments)
    try:
        text = comparison(options.report, options.reference, options.lib, options.reference_liberty,
                          options.kit_liberty, options.cells)
    except ComparisonError as error:
        print(f"comparison: error: {error}", file=sys.stderr)
        return 1
    Path(options.out).parent.mkdir(parents=True, exist_ok=True)
    Path(options.out).write_text(text)
    print(f"comparison: wrote {options.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Pass-through pin capacitance against load"""

import argparse
import json
import math
import sys
from pathlib import Path

from ahv.block.drive_rule import DriveError, read_cell
from ahv.characterise.function import FunctionError, read_model
from ahv.characterise.job import SCREEN_WINDOW, Indices, describe, groups, simulate
from ahv.characterise.liberty import LibertyError, capacitance, name_of, read_library
from ahv.characterise.setup import SetupError, corners, read_config, spice_options
from ahv.characterise.simulate import SimulationError, Transient, ramp

COMMAND = "python -m ahv.views.pin_load"
CORNER = "tt_025C_3v30"

# The run at the smallest load must give the Liberty's own figure within this share, or the
# extracted netlist and the committed Liberty come from different builds
AGREEMENT = 0.02


class PinLoadError(Exception):
    """A cell, view or run that gives no figure."""


def table_ends(library, cell):
    """Return the first and last slew (ns) and load (pF) of a cell's tables, which every table must share."""
    ends = set()
    limits = set()
    try:
        for pin in library_cell_pins(library, cell):
            if pin["direction"] != "output":
                continue
            limit = pin["max_capacitance"]
            if limit is None:
                raise PinLoadError(f"{cell}: output {name_of(pin)} has no max_capacitance")
            limits.add(float(limit))
            for timing in pin.get_groups("timing"):
                for table in timing.groups:
                    slews = [float(value) for value in table.get_array("index_1").flatten()]
                    loads = [float(value) for value in table.get_array("index_2").flatten()]
                    ends.add((slews[0], slews[-1], loads[0], loads[-1]))
    except (ValueError, AttributeError, TypeError) as error:
        raise PinLoadError(f"{cell}: a garbled table in the Liberty: {error}") from None
    if len(ends) != 1:
        raise PinLoadError(f"{cell}: the Liberty's tables end at {len(ends)} different slews and loads, expected one")
    (first_slew, last_slew, first_load, last_load), = ends
    if limits != {last_load}:
        raise PinLoadError(f"{cell}: max_capacitance {sorted(limits)} pF is not the tables' last load {last_load} pF")
    return Indices([first_slew, last_slew], [first_load, last_load])


def library_cell_pins(library, cell):
    cells = [group for group in library.get_groups("cell") if name_of(group) == cell]
    if len(cells) != 1:
        raise PinLoadError(f"the Liberty holds {len(cells)} cells {cell}, expected one")
    return cells[0].get_groups("pin")


def worst(charges, load):
    """Return the greatest capacitance (pF) at one load index, with its side state and slew index."""
    found = [(value, key, slew) for (key, slew, at), value in charges.items() if at == load]
    if not found:
        raise PinLoadError(f"no result at load index {load}")
    best = found[0]
    for entry in found[1:]:
        if entry[0] > best[0]:
            best = entry
    return best


def agree(stated, measured):
    """Tell whether a fresh figure lies within the agreement of the Liberty's."""
    return abs(measured / stated - 1) <= AGREEMENT


def measure_pin(model, corner, options, netlist, folder, pin, indices):
    """Return charge over swing (pF) of an input for every side state and edge, at the ends of its tables."""
    keys = sorted({key for members in groups(model, pin).values() for key in members})
    if not keys:
        raise PinLoadError(f"{model.name}: no change of {pin} moves an output")
    plan = [(key, slew, load, ramp(Transient(pin, key[0], {}, indices.slews[slew] * 1e-9, 0, 0))[1] + SCREEN_WINDOW)
            for key in keys for slew in (0, 1) for load in (0, 1)]
    try:
        results = simulate(model, corner, options, netlist, folder, "pin_load", pin, plan, indices)
    except SimulationError as error:
        raise PinLoadError(str(error)) from error
    charges = {}
    for point, result in results.items():
        value = abs(result["charge"]) / corner.vdd * 1e12
        if not math.isfinite(value):
            raise PinLoadError(f"{model.name} {pin}: the charge of {describe(point[0])} is not a number")
        charges[point] = value
    return charges


def pin_loads(config_path, corner_name, extracted, work):
    """Measure every pass-through input of the library; return the figures by cell and pin."""
    try:
        config = read_config(config_path)
        corner = {entry.name: entry for entry in corners(config)}.get(corner_name)
        if corner is None:
            raise PinLoadError(f"{config_path} has no corner {corner_name}")
        library_config = config.get("library", {})
        cells = library_config.get("cells")
        if not cells:
            raise PinLoadError(f"{config_path} lists no [library] cells")
        liberty = [entry for entry in config["corner"] if entry["name"] == corner_name][0].get("lib", [])
        if len(liberty) != 1:
            raise PinLoadError(f"corner {corner_name} of {config_path} names {len(liberty)} Liberty files, "
                               "expected one")
        library = read_library(liberty[0])
        options = spice_options(config)
    except (SetupError, LibertyError) as error:
        raise PinLoadError(str(error)) from error

    found = {}
    for cell in cells:
        schematic = Path(library_config.get("schematic", "cells/{cell}.spice").format(cell=cell))
        verilog = Path(library_config.get("verilog", "verilog/{cell}.v").format(cell=cell))
        try:
            _directions, passing = read_cell(schematic.parent, verilog.parent, cell)
        except DriveError as error:
            raise PinLoadError(str(error)) from error
        print(f"pin_load: {cell} pass-through inputs: {' '.join(passing) or 'none'}", flush=True)
        if not passing:
            continue

        # Each pass-through input at the ends of its tables
        try:
            model = read_model(verilog, cell)
            indices = table_ends(library, cell)
        except FunctionError as error:
            raise PinLoadError(str(error)) from error
        netlist = Path(extracted) / f"{cell}.spice"
        for pin in passing:
            try:
                stated = capacitance(library, cell, pin) * 1000
            except LibertyError as error:
                raise PinLoadError(str(error)) from error
            charges = measure_pin(model, corner, options, netlist, Path(work) / cell / pin, pin, indices)
            smallest, _, _ = worst(charges, 0)
            largest, key, slew = worst(charges, 1)
            smallest *= 1000
            largest *= 1000
            if not agree(stated, smallest):
                raise PinLoadError(f"{cell} {pin}: the Liberty gives {stated:.3f} fF, this run {smallest:.3f} fF at "
                                   f"the smallest load; {liberty[0]} and {netlist} come from different builds")
            print(f"pin_load: {cell} {pin}: {stated:.2f} fF stated, {smallest:.2f} fF at "
                  f"{indices.loads[0] * 1000:g} fF, {largest:.2f} fF at {indices.loads[1] * 1000:g} fF", flush=True)
            found.setdefault(cell, {})[pin] = {
                "stated_ff": round(stated, 4),
                "smallest_ff": round(smallest, 4),
                "largest_ff": round(largest, 4),
                "smallest_load_ff": round(indices.loads[0] * 1000, 4),
                "largest_load_ff": round(indices.loads[1] * 1000, 4),
                "worst": f"{describe(key)}, slew {indices.slews[slew]:g} ns",
            }
    return {"command": f"{COMMAND} {config_path} --corner {corner_name}", "corner": corner_name,
            "liberty": str(liberty[0]), "extracted": str(extracted), "pins": found}


def main(arguments=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description=__doc__)
    parser.add_argument("config", help="sign-off configuration, signoff/ahv.toml")
    parser.add_argument("out", help="JSON file to write")
    parser.add_argument("--corner", default=CORNER, help="corner to simulate")
    parser.add_argument("--extracted", default="build/extracted", help="folder of the extracted netlists")
    parser.add_argument("--work", default="build/pin_load", help="folder of the runs")
    options = parser.parse_args(arguments)
    try:
        figures = pin_loads(options.config, options.corner, options.extracted, options.work)
    except PinLoadError as error:
        print(f"pin_load: error: {error}", file=sys.stderr)
        return 1
    out = Path(options.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(figures, indent=1, sort_keys=True) + "\n")
    print(f"pin_load: wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

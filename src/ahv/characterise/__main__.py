"""Characterisation run"""

import argparse
import json
import os
import sys
import time
from multiprocessing import Pool
from pathlib import Path

from ahv.characterise import tables
from ahv.characterise.function import FunctionError, model_from_liberty, read_model
from ahv.characterise.job import Indices, run_leakage, run_pin
from ahv.characterise.liberty import LibertyError, find_pin, lef_area, library, name_of, read_library
from ahv.characterise.setup import SetupError, corners, read_config, spice_options
from ahv.characterise.simulate import SimulationError
from ahv.characterise.tables import TableError

COMMAND = "python -m ahv.characterise"


def work(job):
    """Run one job in a worker: a pin's arcs, or a cell's leakage."""
    kind, model, corner, options, netlist, folder, pin, indices = job
    began = time.time()
    if kind == "pin":
        result = run_pin(model, corner, options, netlist, folder, pin, indices)
    else:
        result = {"leakage": run_leakage(model, corner, options, netlist, folder)}
    print(f"characterise: {model.name} {corner.name} {pin or 'leakage'} done in {time.time() - began:.1f} s",
          flush=True)
    return result


def indices_of(model, corner, reference):
    """Return a cell's table indices: the library's own, or a kit cell's from its first arc.

    A cell with no input, such as a tie cell, has no arc and so no tables.
    """
    if not model.inputs:
        return None
    if reference is None:
        return Indices(tables.slews(corner.name, model.name), tables.loads(model.name))
    timings = find_pin(reference, model.name, model.outputs[0]).get_groups("timing")
    if not timings:
        raise LibertyError(f"{model.name}: the kit's Liberty has no arc to take indices from")
    table = timings[0].get_group("cell_rise")
    return Indices([float(value) for value in table.get_array("index_1").flatten()],
                   [float(value) for value in table.get_array("index_2").flatten()])


def shown_kit(path):
    """Write a kit path from the kit's root, so no machine's folder is named."""
    text = str(Path(path))
    root = os.environ.get("PDK_ROOT")
    return text.replace(root, "$PDK_ROOT", 1) if root and text.startswith(root) else text


def main(arguments=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description=__doc__)
    parser.add_argument("config", help="sign-off configuration, e.g. signoff/ahv.toml")
    parser.add_argument("out", help="folder of the Liberty files")
    parser.add_argument("--work", default="build/characterise", help="folder of the runs")
    parser.add_argument("--extracted", default="build/extracted", help="folder of the extracted netlists")
    parser.add_argument("--jobs", type=int, default=os.cpu_count(), help="ngspice runs at once")
    parser.add_argument("--cells", nargs="*", help="only these cells")
    parser.add_argument("--corners", nargs="*", help="only these corners")
    parser.add_argument("--reference", help="a kit Liberty file whose functions, indices and areas the cells take")
    options = parser.parse_args(arguments)

    began = time.time()
    try:
        config = read_config(options.config)
        all_corners = corners(config)
        chosen = [corner for corner in all_corners if not options.corners or corner.name in options.corners]
        unknown = set(options.corners or []) - {corner.name for corner in all_corners}
        if unknown:
            raise SetupError(f"no corner {', '.join(sorted(unknown))} in {options.config}")
        library_config = config.get("library", {})
        names = options.cells or library_config.get("cells", [])
        reference = read_library(options.reference) if options.reference else None
        models = []
        for name in names:
            if reference is not None:
                model = model_from_liberty(reference, name)
            else:
                model = read_model(library_config.get("verilog", "verilog/{cell}.v").format(cell=name), name)
            if model.outputs:
                models.append(model)
        if not models:
            raise SetupError("no cell with an output to characterise")
        spice = spice_options(config)
        indices = {(model.name, corner.name): indices_of(model, corner, reference)
                   for model in models for corner in chosen}
    except (SetupError, FunctionError, LibertyError, tables.TableError) as error:
        print(f"characterise: error: {error}", file=sys.stderr)
        return 1

    # Jobs in a fixed order: corner, cell, then each input pin and the leakage
    jobs = []
    for corner in chosen:
        for model in models:
            netlist = Path(options.extracted) / f"{model.name}.spice"
            folder = Path(options.work) / corner.name / model.name
            for pin in model.inputs:
                jobs.append(("pin", model, corner, spice, str(netlist), str(folder / pin), pin,
                             indices[(model.name, corner.name)]))
            jobs.append(("leakage", model, corner, spice, str(netlist), str(folder / "leakage"), None, None))
    print(f"characterise: {len(jobs)} jobs for {len(models)} cells at {len(chosen)} corners, "
          f"{options.jobs} at once", flush=True)

    try:
        with Pool(max(1, options.jobs)) as pool:
            results = pool.map(work, jobs, chunksize=1)
    except (SimulationError, TableError, FunctionError) as error:
        print(f"characterise: error: {error}", file=sys.stderr)
        return 1

    # Liberty by corner
    out = Path(options.out)
    out.mkdir(parents=True, exist_ok=True)
    summary = {}
    lef = library_config.get("lef", ["lef/{cell}.lef"])[0]
    try:
        for corner in chosen:
            cells = []
            seconds = 0.0
            transients = 0
            for model in models:
                pins = {}
                leakage = None
                for job, result in zip(jobs, results):
                    if job[1].name != model.name or job[2].name != corner.name:
                        continue
                    if job[0] == "pin":
                        pins[job[6]] = result
                        seconds += result["core_seconds"]
                        transients += result["transients"]
                    else:
                        leakage = result["leakage"]
                if reference is not None:
                    area = float(next(group for group in reference.get_groups("cell")
                                      if name_of(group) == model.name)["area"])
                else:
                    area = lef_area(lef.format(cell=model.name), model.name)
                cells.append((model, area, pins, leakage, indices[(model.name, corner.name)]))
                summary.setdefault(corner.name, {})[model.name] = {
                    pin: {"picks": result["picks"], "capacitance_pf": result["capacitance"] * 1e12,
                          "transients": result["transients"], "core_seconds": round(result["core_seconds"], 1)}
                    for pin, result in pins.items()}
            name = config.get("name", Path(options.config).stem)
            path = out / f"{name}__{corner.name}.lib"
            command = " ".join([COMMAND, options.config, options.out]
                               + (["--reference", shown_kit(options.reference)] if options.reference else []))
            path.write_text(library(corner, command, name, cells))
            print(f"characterise: wrote {path}: {transients} transients, {seconds:.0f} core-seconds", flush=True)
    except LibertyError as error:
        print(f"characterise: error: {error}", file=sys.stderr)
        return 1

    total = sum(result.get("core_seconds", 0.0) for result in results)
    Path(options.work).mkdir(parents=True, exist_ok=True)
    (Path(options.work) / "summary.json").write_text(json.dumps(summary, indent=1, sort_keys=True) + "\n")
    print(f"characterise: {len(jobs)} jobs, {total:.0f} core-seconds in the pin jobs, "
          f"{time.time() - began:.0f} s wall", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())

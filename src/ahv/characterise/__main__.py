"""Characterisation run"""

import argparse
import json
import os
import sys
import time
from multiprocessing import Pool
from pathlib import Path

from ahv.characterise.function import FunctionError, read_model
from ahv.characterise.job import run_leakage, run_pin
from ahv.characterise.liberty import LibertyError, lef_area, library
from ahv.characterise.setup import SetupError, corners, read_config, spice_options
from ahv.characterise.simulate import SimulationError
from ahv.characterise.tables import TableError

COMMAND = "python -m ahv.characterise"


def work(job):
    """Run one job in a worker: a pin's arcs, or a cell's leakage."""
    kind, model, corner, options, netlist, folder, pin = job
    began = time.time()
    if kind == "pin":
        result = run_pin(model, corner, options, netlist, folder, pin)
    else:
        result = {"leakage": run_leakage(model, corner, options, netlist, folder)}
    print(f"characterise: {model.name} {corner.name} {pin or 'leakage'} done in {time.time() - began:.1f} s",
          flush=True)
    return result


def main(arguments=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description=__doc__)
    parser.add_argument("config", help="sign-off configuration, e.g. signoff/ahv.toml")
    parser.add_argument("out", help="folder of the Liberty files")
    parser.add_argument("--work", default="build/characterise", help="folder of the runs")
    parser.add_argument("--extracted", default="build/extracted", help="folder of the extracted netlists")
    parser.add_argument("--jobs", type=int, default=os.cpu_count(), help="ngspice runs at once")
    parser.add_argument("--cells", nargs="*", help="only these cells")
    parser.add_argument("--corners", nargs="*", help="only these corners")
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
        verilog = library_config.get("verilog", "verilog/{cell}.v")
        models = []
        for name in names:
            model = read_model(verilog.format(cell=name), name)
            if model.outputs:
                models.append(model)
        if not models:
            raise SetupError("no cell with an output to characterise")
        spice = spice_options(config)
    except (SetupError, FunctionError) as error:
        print(f"characterise: error: {error}", file=sys.stderr)
        return 1

    # Jobs in a fixed order: corner, cell, then each input pin and the leakage
    jobs = []
    for corner in chosen:
        for model in models:
            netlist = Path(options.extracted) / f"{model.name}.spice"
            folder = Path(options.work) / corner.name / model.name
            for pin in model.inputs:
                jobs.append(("pin", model, corner, spice, str(netlist), str(folder / pin), pin))
            jobs.append(("leakage", model, corner, spice, str(netlist), str(folder / "leakage"), None))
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
                cells.append((model, lef_area(lef.format(cell=model.name), model.name), pins, leakage))
                summary.setdefault(corner.name, {})[model.name] = {
                    pin: {"picks": result["picks"], "capacitance_pf": result["capacitance"] * 1e12,
                          "transients": result["transients"], "core_seconds": round(result["core_seconds"], 1)}
                    for pin, result in pins.items()}
            path = out / f"ahv__{corner.name}.lib"
            path.write_text(library(corner, f"{COMMAND} {options.config} {options.out}", cells))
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

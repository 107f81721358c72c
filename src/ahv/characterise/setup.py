"""Corners, models and simulator options"""

import os
import tomllib
from collections import namedtuple
from pathlib import Path

Corner = namedtuple("Corner", "name process vdd temp")

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
MODEL_FILES = [
    "continuous/parameters_fet_{process}.spice",
    "continuous/parameters_res_nom.spice",
    "continuous/parameters_cap_nom.spice",
    "continuous/models_global.spice",
    "continuous/models_fet.spice",
    "continuous/models_bjt.spice",
    "continuous/models_diodes.spice",
    "continuous/models_resistors.spice",
    "continuous/models_capacitors.spice",
    "corners/{process}.spice",
    "corners/{process}/specialized_cells.spice",
    "rescap/res_typical__cap_typical.spice",
    "rescap/res_typical__cap_typical__lin.spice",
]

# Transient options. The arcs re-simulation takes trtol=0.15; at 0.3 the steps are about a third
# fewer, and a delay moved by at most 1.0% (X3 to CARRY of ahv_cmp32_1 falling at the largest slew
# of tt_025C_1v80, 608.9 against 615.3 ps), where trtol=1 moved it by 5.8%.
TRANSIENT_OPTIONS = "noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.3"


class SetupError(ValueError):
    """A configuration or kit that can't be read."""


def read_toml(path):
    path = Path(path)
    if not path.is_file():
        raise SetupError(f"no configuration {path}")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SetupError(f"{path}: {error}") from None


def read_config(path, root="."):
    """Return the configuration with its included files merged in, corners by name."""
    config = read_toml(Path(root) / path)
    merged = dict(config)
    corners = {}
    for included in [config.get("include")] if config.get("include") else []:
        extra = read_toml(Path(root) / included)
        for key, value in extra.items():
            if key == "corner":
                continue
            if isinstance(value, list) and isinstance(merged.get(key), list):
                merged[key] = merged[key] + value
            else:
                merged.setdefault(key, value)
        for corner in extra.get("corner", []):
            corners.setdefault(corner["name"], {}).update(corner)
    for corner in config.get("corner", []):
        corners.setdefault(corner["name"], {}).update(corner)
    merged["corner"] = list(corners.values())
    return merged


def corners(config):
    """Return the configuration's corners in their written order."""
    found = []
    for entry in config.get("corner", []):
        missing = [key for key in ("name", "process", "vdd", "temp") if key not in entry]
        if missing:
            raise SetupError(f"corner {entry.get('name', '?')} lacks {', '.join(missing)}")
        if entry["process"] not in PROCESSES:
            raise SetupError(f"corner {entry['name']}: no such process {entry['process']!r}")
        found.append(Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"])))
    if not found:
        raise SetupError("the configuration has no corner")
    return found


def spice_options(config):
    """Return the [spice] options line, which the sign-off applies to every simulation."""
    return config.get("spice", {}).get("options", "")


def kit_root(kit="sky130A"):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SetupError("PDK_ROOT is not set")
    path = Path(root) / kit / "libs.tech" / "combined"
    if not path.is_dir():
        raise SetupError(f"no device models at {path}")
    return path


def kit_init(kit="sky130A"):
    """Return the kit's own ngspice start-up file, which sets the models' compatibility mode."""
    path = kit_root(kit).parent / "ngspice" / "spinit"
    if not path.is_file():
        raise SetupError(f"no ngspice start-up file {path}")
    return path.read_text()


def header(corner, options, models=None):
    """Return the model and corner lines of a deck."""
    models = Path(models) if models else kit_root()
    lines = [
        f"* {corner.name}: {corner.process}, {corner.vdd:g} V, {corner.temp:g} C",
        ".param MC_MM_SWITCH=0",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
    ]
    for name in MODEL_FILES:
        path = models / name.format(process=corner.process)
        if not path.is_file():
            raise SetupError(f"no model file {path}")
        lines.append(f".include {path}")
    lines += [f".option seed=1 {options}".rstrip(), f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}"]
    return lines

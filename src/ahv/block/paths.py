"""OpenSTA path reports of a block"""

import math
import re
from collections import namedtuple
from pathlib import Path

Point = namedtuple("Point", "pin edge arrival")
TimedPath = namedtuple("TimedPath", "kind output arrival points")
Report = namedtuple("Report", "corner openroad input_transition load paths unreached choices", defaults=(None,))

KINDS = ("max", "min")
EDGES = ("rise", "fall")
NAME = r"[A-Za-z_][\w/\[\]]*"
NUMBER = r"-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"

# Arrivals are written to 1 fs, so a path's end and its last point agree to within this
ARRIVAL_TOLERANCE = 2e-6


class PathError(Exception):
    """A path report that can't be read."""


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise PathError(f"{where}: {text!r} is no number") from None
    if not math.isfinite(value):
        raise PathError(f"{where}: {text!r} is not finite")
    return value


def read_paths(path):
    """Return the report that block/timing.tcl writes: its settings, each output's paths, and the unreached."""
    path = Path(path)
    if not path.is_file():
        raise PathError(f"no path report {path}")
    settings = {}
    paths = {}
    choices = {}
    unreached = set()
    current = None
    for line_number, line in enumerate(path.read_text().splitlines(), 1):
        where = f"{path}:{line_number}"
        words = line.split()
        if not words:
            continue
        if current is not None:
            point = re.fullmatch(rf"pin ({NAME}) (rise|fall) ({NUMBER})", line.strip())
            if point:
                current["points"].append(Point(point.group(1), point.group(2), number(point.group(3), where)))
                continue
            if words == ["end"]:
                key = (current["kind"], current["output"])
                choices.setdefault(key, []).append(finish(current, where))
                current = None
                continue
            raise PathError(f"{where}: unparsed line inside a path: {line.strip()!r}")
        setting = re.fullmatch(rf"(corner|openroad) (\S+)|(input_transition_ns|load_pf) ({NUMBER})", line.strip())
        start = re.fullmatch(rf"path (max|min) ({NAME}) ({NUMBER})", line.strip())
        none = re.fullmatch(rf"none (max|min) ({NAME})", line.strip())
        if setting:
            key = setting.group(1) or setting.group(3)
            if key in settings:
                raise PathError(f"{where}: {key} given twice")
            settings[key] = setting.group(2) if setting.group(1) else number(setting.group(4), where)
        elif start:
            kind, output = start.group(1), start.group(2)
            if (kind, output) in unreached or (kind == "min" and (kind, output) in choices):
                raise PathError(f"{where}: a second {kind} path to {output}")
            current = {"kind": kind, "output": output, "arrival": number(start.group(3), where), "points": []}
        elif none:
            key = (none.group(1), none.group(2))
            if key in choices or key in unreached:
                raise PathError(f"{where}: a second {key[0]} path to {key[1]}")
            unreached.add(key)
        else:
            raise PathError(f"{where}: unparsed line: {line.strip()!r}")
    if current is not None:
        raise PathError(f"{path}: the {current['kind']} path to {current['output']} has no end line")

    # OpenSTA orders an output's paths by slack, which may differ from arrival in the last digits
    for key, found in choices.items():
        found.sort(key=lambda timed: -timed.arrival)
        paths[key] = found[0]
    missing = [key for key in ("corner", "openroad", "input_transition_ns", "load_pf") if key not in settings]
    if missing:
        raise PathError(f"{path}: no {' or '.join(missing)} line")

    # Every output is reported for both kinds or for neither
    outputs = {output for _kind, output in paths} | {output for _kind, output in unreached}
    for output in sorted(outputs):
        for kind in KINDS:
            if (kind, output) not in paths and (kind, output) not in unreached:
                raise PathError(f"{path}: output {output} has no {kind} line")
    if not paths:
        raise PathError(f"{path}: no path at all")
    return Report(settings["corner"], settings["openroad"], settings["input_transition_ns"], settings["load_pf"],
                  paths, unreached, choices)


def write_paths(report, path):
    """Write a report in the form that block/timing.tcl writes, one path for each kind and output."""
    lines = [f"corner {report.corner}", f"openroad {report.openroad}",
             f"input_transition_ns {report.input_transition:g}", f"load_pf {report.load:g}"]
    for (kind, output), timed in sorted(report.paths.items()):
        lines.append(f"path {kind} {output} {timed.arrival:.6f}")
        lines += [f"pin {point.pin} {point.edge} {point.arrival:.6f}" for point in timed.points]
        lines.append("end")
    lines += [f"none {kind} {output}" for kind, output in sorted(report.unreached)]
    Path(path).write_text("\n".join(lines) + "\n")


def finish(current, where):
    points = current["points"]
    if len(points) < 2:
        raise PathError(f"{where}: the {current['kind']} path to {current['output']} has {len(points)} points")
    if points[-1].pin != current["output"]:
        raise PathError(f"{where}: the path to {current['output']} ends at {points[-1].pin}")
    if "/" in points[0].pin:
        raise PathError(f"{where}: the path to {current['output']} starts at {points[0].pin}, no block input")
    if abs(points[-1].arrival - current["arrival"]) > ARRIVAL_TOLERANCE:
        raise PathError(f"{where}: the path to {current['output']} arrives at {current['arrival']} ns "
                        f"but its last point at {points[-1].arrival} ns")
    for earlier, later in zip(points, points[1:]):
        if later.arrival < earlier.arrival - ARRIVAL_TOLERANCE:
            raise PathError(f"{where}: the path to {current['output']} goes back in time at {later.pin}")
    return TimedPath(current["kind"], current["output"], current["arrival"], points)

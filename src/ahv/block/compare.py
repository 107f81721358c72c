"""OpenSTA against ngspice on the routed block"""

import argparse
import json
import math
import re
import sys
from collections import namedtuple
from pathlib import Path

from ahv.block.paths import PathError, read_paths

COMMAND = "python -m ahv.block.compare"

# Bounds of design review case DR2 and of the power comparison, in percent
BOUNDS = {"block_sta_fast_pct": 2.0, "block_sta_slow_pct": 25.0, "block_power_error_pct": 15.0}
# Pending rows of these checks are the project's own, keyed library:block:ROW/CORNER
PENDING_PREFIX = "library:block:"
POWER_GROUPS = ("internal", "switching", "leakage", "total")

Row = namedtuple("Row", "name corner value bound detail")


class CompareError(Exception):
    """An input that is missing, garbled or does not fit the others."""


# Inputs

def read_json(path):
    path = Path(path)
    if not path.is_file():
        raise CompareError(f"no {path}")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise CompareError(f"{path} is garbled: {error}") from None


def finite(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise CompareError(f"{what} is {value!r}, not a finite number")
    return float(value)


def read_power(path):
    """Return the Total row of OpenSTA's report_power, in W, by group."""
    path = Path(path)
    if not path.is_file():
        raise CompareError(f"no power report {path}")
    number = r"(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)"
    rows = re.findall(rf"^Total\s+{number}\s+{number}\s+{number}\s+{number}\s+[\d.]+%\s*$",
                      path.read_text(), re.M)
    if len(rows) != 1:
        raise CompareError(f"{path}: expected one Total row of four figures, found {len(rows)}")
    return {group: finite(float(value), f"{path}: {group} power") for group, value in zip(POWER_GROUPS, rows[0])}


def read_pending(path):
    """Return the keys of the pending file that belong to this comparison."""
    path = Path(path)
    if not path.is_file():
        return set()
    keys = set()
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0].startswith(PENDING_PREFIX):
            if len(words) < 2:
                raise CompareError(f"{path}: the row {words[0]} gives no reason")
            keys.add(words[0])
    return keys


def tied_outputs(path):
    """Return the outputs that a generated netlist lists as tied to 0."""
    path = Path(path)
    if not path.is_file():
        raise CompareError(f"no netlist {path}")
    found = re.findall(r"^// Tied to 0: (.*)$", path.read_text(), re.M)
    if len(found) > 1:
        raise CompareError(f"{path}: more than one Tied to 0 line")
    return {name.strip() for name in found[0].split(",")} if found else set()


# Figures

def ngspice_delays(run, corner):
    """Return each measured path's delays (ns) from a timing run of the ngspice results."""
    delays = {}
    paths = run.get("paths")
    if not isinstance(paths, list) or not paths:
        raise CompareError(f"the ngspice run at {corner} holds no paths")
    for entry in paths:
        try:
            key = (entry["kind"], entry["output"])
            pairs = entry["pairs"]
        except (KeyError, TypeError):
            raise CompareError(f"the ngspice run at {corner} holds a garbled path: {entry!r}") from None
        if key[0] not in ("max", "min") or not isinstance(pairs, list) or not pairs:
            raise CompareError(f"the ngspice run at {corner}: the {key[0]} path to {key[1]} has no pair")
        if key in delays:
            raise CompareError(f"the ngspice run at {corner} gives the {key[0]} path to {key[1]} twice")
        delays[key] = [finite(pair.get("delay_ns") if isinstance(pair, dict) else None,
                              f"ngspice {key[0]} delay to {key[1]} at {corner}") for pair in pairs]
        if any(value <= 0 for value in delays[key]):
            raise CompareError(f"the ngspice run at {corner}: a delay to {key[1]} is not positive")
    return delays


def timing_figures(report, delays, tied):
    """Return the slowest-path comparison of every output, and the fastest-path comparison.

    OpenSTA's slowest path to an output is set against the slowest of the pairs that excite it, and its
    fastest path against the fastest of its pairs.
    """
    unreached = {output for _kind, output in report.unreached}
    if unreached != tied:
        raise CompareError(f"OpenSTA finds no path to {', '.join(sorted(unreached)) or 'no output'} at "
                           f"{report.corner}, where the netlist ties {', '.join(sorted(tied)) or 'no output'}")
    slowest = sorted(key for key in report.paths if key[0] == "max")
    missing = [output for _kind, output in slowest if ("max", output) not in delays]
    if missing:
        raise CompareError(f"ngspice measured no slowest path to {', '.join(missing)} at {report.corner}")
    unknown = [f"{kind} {output}" for kind, output in delays if (kind, output) not in report.paths]
    if unknown:
        raise CompareError(f"ngspice measured paths that OpenSTA did not report at {report.corner}: "
                           f"{', '.join(unknown)}")
    fastest = [key for key in delays if key[0] == "min"]
    if len(fastest) != 1:
        raise CompareError(f"ngspice measured {len(fastest)} fastest paths at {report.corner}, not one")

    outputs = []
    for key in slowest:
        sta = report.paths[key].arrival
        spice = max(delays[key])
        outputs.append({"output": key[1], "sta_ns": sta, "ngspice_ns": spice, "pairs": len(delays[key]),
                        "start": report.paths[key].points[0].pin,
                        "fast_pct": 100 * (spice - sta) / spice, "slow_pct": 100 * (sta - spice) / spice})
    key = fastest[0]
    sta = report.paths[key].arrival
    spice = min(delays[key])
    minimum = {"output": key[1], "sta_ns": sta, "ngspice_ns": spice, "pairs": len(delays[key]),
               "start": report.paths[key].points[0].pin, "edge": report.paths[key].points[0].edge,
               "high_pct": 100 * (sta - spice) / spice}
    return outputs, minimum


def late_derate(outputs, bound):
    """Return the late derate (%) on every path that would bring OpenSTA within bound (%) of ngspice's slowest."""
    needed = max((1 - bound / 100) * entry["ngspice_ns"] / entry["sta_ns"] - 1 for entry in outputs)
    return max(0.0, 100 * needed)


def power_figures(run, power):
    """Return the energy of ngspice's power run and OpenSTA's energy over the same length."""
    try:
        duration = finite(run["duration_ns"], "the power run's duration")
        energy = finite(run["supply_energy_pj"], "the power run's supply energy")
        changes, seed = run["changes"], run["seed"]
    except (KeyError, TypeError):
        raise CompareError("the ngspice results hold no power run") from None
    if duration <= 0 or energy <= 0:
        raise CompareError(f"the power run lasts {duration} ns and takes {energy} pJ")
    if not all(isinstance(value, int) and not isinstance(value, bool) for value in (changes, seed)):
        raise CompareError(f"the power run's changes {changes!r} and seed {seed!r} are no whole numbers")
    sta = {group: value * duration * 1e3 for group, value in power.items()}
    parts = sta["internal"] + sta["switching"] + sta["leakage"]
    if abs(parts - sta["total"]) > 1e-3 * abs(sta["total"]):
        raise CompareError(f"OpenSTA's groups add up to {parts:.4g} pJ, not its total of {sta['total']:.4g} pJ")
    return {"duration_ns": duration, "changes": changes, "seed": seed, "ngspice_pj": energy, "sta_pj": sta,
            "error_pct": 100 * abs(sta["total"] - energy) / energy,
            "sta_over_ngspice_pct": 100 * (sta["total"] - energy) / energy}


def compare(reports, results, power, tied):
    """Return the rows with their figures, the timing details and the power details."""
    runs = results.get("timing") if isinstance(results, dict) else None
    if not isinstance(runs, list) or not runs:
        raise CompareError("the ngspice results hold no timing run")
    if not isinstance(results.get("ngspice"), str) or not results["ngspice"]:
        raise CompareError("the ngspice results do not name the ngspice version")
    by_corner = {}
    for run in runs:
        corner = run.get("corner") if isinstance(run, dict) else None
        if corner in by_corner or not isinstance(corner, str):
            raise CompareError(f"the ngspice results hold a timing run of corner {corner!r} twice or unnamed")
        by_corner[corner] = run
    if sorted(by_corner) != sorted(report.corner for report in reports):
        raise CompareError(f"ngspice ran {', '.join(sorted(by_corner))}, OpenSTA "
                           f"{', '.join(sorted(report.corner for report in reports))}")
    rows = []
    timing = {}
    for report in reports:
        run = by_corner[report.corner]
        for setting, value in (("input_transition_ns", report.input_transition), ("load_pf", report.load)):
            if abs(finite(run.get(setting), f"{setting} at {report.corner}") - value) > 1e-9:
                raise CompareError(f"{setting} at {report.corner} is {run.get(setting)} in ngspice, {value} in "
                                   f"OpenSTA")
        outputs, minimum = timing_figures(report, ngspice_delays(run, report.corner), tied)
        fast = max(outputs, key=lambda entry: (entry["fast_pct"], entry["output"]))
        slow = max(outputs, key=lambda entry: (entry["slow_pct"], entry["output"]))
        rows.append(Row("block_sta_fast_pct", report.corner, fast["fast_pct"], BOUNDS["block_sta_fast_pct"],
                        f"{fast['output']}: OpenSTA {fast['sta_ns']:.4f} ns, ngspice {fast['ngspice_ns']:.4f} ns"))
        rows.append(Row("block_sta_slow_pct", report.corner, slow["slow_pct"], BOUNDS["block_sta_slow_pct"],
                        f"{slow['output']}: OpenSTA {slow['sta_ns']:.4f} ns, ngspice {slow['ngspice_ns']:.4f} ns"))
        timing[report.corner] = {"outputs": outputs, "minimum": minimum, "openroad": report.openroad,
                                 "input_transition_ns": report.input_transition, "load_pf": report.load,
                                 "late_derate_pct": late_derate(outputs, BOUNDS["block_sta_fast_pct"]),
                                 "core_seconds": finite(run.get("core_seconds"), f"core-seconds at {report.corner}")}
    energy = power_figures(results.get("power"), power)
    corner = results["power"].get("corner")
    rows.append(Row("block_power_error_pct", corner, energy["error_pct"], BOUNDS["block_power_error_pct"],
                    f"OpenSTA {energy['sta_pj']['total']:.2f} pJ, ngspice {energy['ngspice_pj']:.2f} pJ"))
    energy["core_seconds"] = finite(results["power"].get("core_seconds"), "core-seconds of the power run")
    energy["corner"] = corner
    return rows, timing, energy


def judge(rows, pending):
    """Return the verdict of each row (met, open or missed) and the pending keys that nothing fails."""
    verdicts = []
    for row in rows:
        key = f"{PENDING_PREFIX}{row.name}/{row.corner}"
        if row.value <= row.bound:
            verdicts.append((row, "met", key))
        elif key in pending:
            verdicts.append((row, "open", key))
        else:
            verdicts.append((row, "missed", key))
    failing = {key for _row, verdict, key in verdicts if verdict == "open"}
    stale = sorted(pending - failing)
    return verdicts, stale


def main(arguments=None):
    """Compare OpenSTA's timing and power of a routed block with ngspice's, and judge the bounds."""
    parser = argparse.ArgumentParser(prog=COMMAND, description=main.__doc__)
    parser.add_argument("folder", help="folder of the comparison's files")
    parser.add_argument("--corners", nargs="+", required=True, help="corners of the timing runs")
    parser.add_argument("--netlist", required=True, help="the plan's generated netlist, for its tied outputs")
    parser.add_argument("--pending", default="signoff/pending")
    options = parser.parse_args(arguments)

    folder = Path(options.folder)
    try:
        print(f"compare: reading OpenSTA's paths at {', '.join(options.corners)}", flush=True)
        reports = [read_paths(folder / f"{corner}.excited.paths") for corner in options.corners]
        for corner, report in zip(options.corners, reports):
            if report.corner != corner:
                raise CompareError(f"{folder / (corner + '.excited.paths')} is a report of {report.corner}")
        print("compare: reading ngspice's results and OpenSTA's power", flush=True)
        results = read_json(folder / "ngspice.json")
        power = read_power(folder / "power.sta")
        rows, timing, energy = compare(reports, results, power, tied_outputs(options.netlist))
        pending = read_pending(options.pending)
    except (CompareError, PathError) as error:
        print(f"compare: error: {error}", file=sys.stderr)
        return 1

    # Each output
    for corner, found in timing.items():
        print(f"compare: {corner}, slowest path to each output", flush=True)
        for entry in found["outputs"]:
            print(f"  {entry['output']:8} from {entry['start']:8} OpenSTA {entry['sta_ns']:.4f} ns, ngspice "
                  f"{entry['ngspice_ns']:.4f} ns over {entry['pairs']} pairs, OpenSTA "
                  f"{entry['slow_pct']:+.1f}%", flush=True)
        minimum = found["minimum"]
        print(f"compare: {corner}, fastest path to {minimum['output']} from {minimum['start']}: OpenSTA "
              f"{minimum['sta_ns']:.4f} ns, ngspice {minimum['ngspice_ns']:.4f} ns over {minimum['pairs']} pairs, "
              f"OpenSTA {minimum['high_pct']:+.1f}%", flush=True)
        print(f"block_min_high_pct_{corner} = {minimum['high_pct']:.6g}")
        print(f"compare: {corner}, a late derate of {found['late_derate_pct']:.2f}% on every path would bring "
              f"OpenSTA within {BOUNDS['block_sta_fast_pct']:g}% of ngspice's slowest", flush=True)
        print(f"block_late_derate_pct_{corner} = {found['late_derate_pct']:.6g}")
        print(f"core_seconds_timing_{corner} = {found['core_seconds']:.1f}")
    parts = ", ".join(f"{group} {energy['sta_pj'][group]:.2f}" for group in POWER_GROUPS[:3])
    print(f"compare: power at {energy['corner']} over {energy['duration_ns']:g} ns: ngspice "
          f"{energy['ngspice_pj']:.2f} pJ from VPWR, OpenSTA {energy['sta_pj']['total']:.2f} pJ ({parts} pJ), "
          f"OpenSTA {energy['sta_over_ngspice_pct']:+.1f}%", flush=True)
    print(f"core_seconds_power_{energy['corner']} = {energy['core_seconds']:.1f}")
    total = sum(found["core_seconds"] for found in timing.values()) + energy["core_seconds"]
    print(f"core_seconds = {total:.1f}")

    # Bounds
    verdicts, stale = judge(rows, pending)
    for row, verdict, key in verdicts:
        print(f"{row.name}_{row.corner} = {row.value:.6g}")
        print(f"compare: {row.name} at {row.corner}: {row.value:.2f}% against at most {row.bound:g}% "
              f"({row.detail}): {verdict}{', listed as ' + key if verdict == 'open' else ''}", flush=True)
    summary = {"ngspice": results["ngspice"], "timing": timing, "power": energy,
               "rows": [{"name": row.name, "corner": row.corner, "value": row.value, "bound": row.bound,
                         "verdict": verdict} for row, verdict, _key in verdicts]}
    (folder / "summary.json").write_text(json.dumps(summary, indent=1) + "\n")
    print(f"compare: wrote {folder / 'summary.json'}", flush=True)
    missed = [key for _row, verdict, key in verdicts if verdict == "missed"]
    for key in stale:
        print(f"compare: error: {options.pending} lists {key}, but that row is met or not judged; remove it",
              file=sys.stderr)
    for key in missed:
        print(f"compare: error: {key} missed and not listed in {options.pending}", file=sys.stderr)
    if missed or stale:
        print("compare: FAIL", flush=True)
        return 1
    print(f"compare: {'OPEN' if any(verdict == 'open' for _row, verdict, _key in verdicts) else 'PASS'}",
          flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())

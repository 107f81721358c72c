"""Routed block against ngspice on its extracted layout"""

import argparse
import json
import math
import re
import subprocess
import sys
from collections import namedtuple
from pathlib import Path

from ahv.block.logic import LogicError, evaluate, read_block
from ahv.block.paths import PathError, read_paths, write_paths
from ahv.block.vectors import VectorError, exciting_pairs, power_sequence, write_vcd
from ahv.characterise import tables
from ahv.characterise.measure import MeasureError, crossing, integral, last_crossing
from ahv.characterise.setup import TRANSIENT_OPTIONS, SetupError, corners, header, read_config, spice_options
from ahv.characterise.simulate import SLEW_SHARE, SimulationError, read_data, run_ngspice

COMMAND = "python -m ahv.block.bench"
ROOT = Path(__file__).resolve().parents[3]
CPU_SCRIPT = ROOT / "benches" / "cpu_seconds.py"

# Output load of every block output (pF), the same in OpenSTA and in ngspice
LOAD_PF = 0.01
# Input transition: the third slew of the corner's tables, the point the Verilog views take
SLEW_INDEX = 2
# Power: changes in the sequence and the seed that draws it
POWER_CHANGES = 50
POWER_SEED = 18
# Each step lasts this many times the slowest path of OpenSTA, rounded up to 0.1 ns
SETTLE_FACTOR = 2.5
# An output has settled within this share of VDD of its rail
SETTLED_SHARE = 0.1
# Ramp start within a step (ns), and the largest transient step as a share of the ramp
RAMP_START_NS = 0.1
STEP_SHARE = 0.25

# The ramps are breakpoints, so between them the step may grow to this share of a step's length
LENGTH_STEP_SHARE = 0.05
DEVICES = ("sky130_fd_pr__nfet_g5v0d10v5", "sky130_fd_pr__pfet_g5v0d10v5")
SUPPLIES = ("VPWR", "VGND")

Step = namedtuple("Step", "vector levels measured")
Measured = namedtuple("Measured", "kind output start edge output_edge")


class BenchError(Exception):
    """A bench that can't be set up, run or measured."""


# Settings shared with OpenSTA

def input_transition(corner):
    """Return the input transition (ns, 20 to 80%) of a corner."""
    try:
        return tables.slews(corner)[SLEW_INDEX]
    except tables.TableError as error:
        raise BenchError(str(error)) from None


def write_settings(module, corner, folder, liberty):
    """Write the Tcl settings that block/timing.tcl reads, and return their path."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{corner}.tcl"
    path.write_text("\n".join([
        f"set corner {corner}",
        f"set liberty {liberty}",
        f"set input_transition {input_transition(corner):g}",
        f"set load {LOAD_PF:g}",
        f"set spef {folder / f'{module}.{corner}.spef'}",
        f"set paths {folder / f'{corner}.paths'}",
        "",
    ]))
    return path


# Extracted netlist

def canonical_netlist(source, out):
    """Write an extracted netlist with its capacitors in one order: nodes sorted within each, then by line.

    Magic writes the same capacitors in another order, and with their nodes swapped, from run to
    run, and ngspice sums the matrix in the order that it reads, which moved delays by 0.1 ps.
    """
    source = Path(source)
    if not source.is_file():
        raise BenchError(f"no extracted netlist {source}; run make block-compare")
    lines = source.read_text().splitlines()
    capacitors = []
    first = None
    kept = []
    for line in lines:
        # Drop Magic's trailing comment, such as $ **FLOATING
        words = line.split("$", 1)[0].split()
        if words and words[0][0] in "Cc":
            if len(words) != 4:
                raise BenchError(f"{source}: a capacitor line that is not name, two nodes and a value: {line!r}")
            if first is None:
                first = len(kept)
            capacitors.append((*sorted(words[1:3]), words[3]))
        else:
            kept.append(line)
    block = [f"C{index} {a} {b} {value}" for index, (a, b, value) in enumerate(sorted(capacitors))]
    if first is not None:
        kept[first:first] = block
    Path(out).write_text("\n".join(kept) + "\n")
    return len(capacitors)


def extracted_ports(path, module):
    """Return the port order of module in an extracted netlist, and check that its devices are the kit's."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no extracted netlist {path}; run make block-compare")
    lines = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    ports = None
    devices = 0
    inside = False
    for line in lines:
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            if len(words) < 2:
                raise BenchError(f"{path}: a .subckt line without a name")
            if inside:
                raise BenchError(f"{path}: a subcircuit inside {module}; the extraction must be flat")
            inside = words[1] == module
            if inside:
                ports = words[2:]
            continue
        if words[0].lower() == ".ends":
            inside = False
            continue
        if inside and words[0][0].upper() == "X":
            model = [word for word in words[1:] if "=" not in word][-1]
            if model not in DEVICES:
                raise BenchError(f"{path}: device {words[0]} is {model}, not a g5v0d10v5 device of the kit")
            devices += 1
        elif inside and words[0][0].upper() not in "C*":
            raise BenchError(f"{path}: unexpected element {words[0]} in {module}")
    if ports is None:
        raise BenchError(f"{path} holds no subcircuit {module}")
    if devices == 0:
        raise BenchError(f"{path}: {module} holds no transistor")
    return ports, devices


# Steps

def timing_steps(block, report, measured_paths):
    """Return the steps of a timing run: for each exciting pair its first vector, then the change.

    measured_paths lists (kind, output) keys of report.paths. A pair that serves several paths is run once.
    """
    pairs = {}
    for key in measured_paths:
        for pair in exciting_pairs(block, report.paths[key]):
            identity = (tuple(sorted(pair.before.items())), pair.start)
            entry = pairs.setdefault(identity, (pair, []))
            entry[1].append(Measured(key[0], key[1], pair.start, pair.edge, report.paths[key].points[-1].edge))
    steps = []
    for pair, measured in pairs.values():
        after = dict(pair.before, **{pair.start: 1 - pair.before[pair.start]})
        if not steps or steps[-1].vector != pair.before:
            steps.append(Step(pair.before, evaluate(block, pair.before), []))
        steps.append(Step(after, evaluate(block, after), measured))
    return steps


def power_steps(block, vectors):
    """Return the steps of a power run, one a vector."""
    return [Step(vector, evaluate(block, vector), []) for vector in vectors]


def step_length(report):
    """Return the length of a step (ns): the slowest path of OpenSTA times SETTLE_FACTOR, rounded up."""
    slowest = max(path.arrival for (kind, _output), path in report.paths.items() if kind == "max")
    # Round away the float error of an exact tenth before taking the next one up
    return max(1, math.ceil(round(SETTLE_FACTOR * slowest * 10, 6))) / 10


def sources(block, steps, length, transition, vdd):
    """Return a PWL source line for every block input, each change a ramp at the start of its step."""
    ramp = transition / SLEW_SHARE
    lines = []
    for name in block.inputs:
        level = steps[0].vector[name] * vdd
        points = [(0.0, level)]
        for index, step in enumerate(steps[1:], 1):
            new = step.vector[name] * vdd
            if new != level:
                begin = index * length + RAMP_START_NS
                points += [(begin, level), (begin + ramp, new)]
                level = new
        points.append((len(steps) * length + 1, level))
        text = " ".join(f"{time:.6g}n {value:g}" for time, value in points)
        lines.append(f"v{name} {name} 0 pwl({text})")
    return lines


def deck(block, ports, extracted, corner, options, steps, length, transition, name):
    """Return the deck text of one run over steps."""
    vdd = corner.vdd
    nodes = {"VPWR": "vpwr", "VGND": "vgnd"}
    missing = sorted(set(block.inputs + block.outputs + list(SUPPLIES)) - set(ports))
    if missing or len(ports) != len(set(ports)):
        raise BenchError(f"the extracted {block.module} lacks ports {' '.join(missing) or '(a port is doubled)'}")
    extra = sorted(set(ports) - set(block.inputs + block.outputs + list(SUPPLIES)))
    if extra:
        raise BenchError(f"the extracted {block.module} has ports {' '.join(extra)} that the netlist lacks")
    ramp = transition / SLEW_SHARE
    largest = max(ramp * STEP_SHARE, length * LENGTH_STEP_SHARE)
    vectors = [column(port) for port in block.inputs + block.outputs] + ["i(vvpwr)"]
    lines = [f"{block.module} {name} at {corner.name}", *header(corner, options),
             f".include {Path(extracted).resolve()}",
             f"xblock {' '.join(nodes.get(port, port) for port in ports)} {block.module}",
             f"vvpwr vpwr 0 {vdd:g}", "vvgnd vgnd 0 0",
             *sources(block, steps, length, transition, vdd),
             *[f"cload_{port} {port} 0 {LOAD_PF * 1000:g}f" for port in block.outputs],
             f".option {TRANSIENT_OPTIONS} abstol={vdd * 1e-9:.3g}",
             ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
             f"save {' '.join(vectors)}",
             f"echo \"{name}: {len(steps)} steps of {length:g} ns\"",
             f"tran {largest / 4:.4g}n {len(steps) * length:g}n 0 {largest:.4g}n",
             f"wrdata {name}.txt {' '.join(vectors)}",
             f"shell python3 {CPU_SCRIPT} {name}_cpu.txt",
             ".endc", ".end", ""]
    return "\n".join(lines)


# Measurements

def column(net):
    """Return the wrdata column of a net's voltage, in the lower case that ngspice writes."""
    return f"v({net.lower()})"


def window(data, start, stop):
    """Return the time column and the columns of data between start and stop (s)."""
    times = data["time"]
    chosen = [index for index, time in enumerate(times) if start <= time <= stop]
    if len(chosen) < 2:
        raise BenchError(f"no samples between {start * 1e9:.4g} and {stop * 1e9:.4g} ns")
    return {key: [column[index] for index in chosen] for key, column in data.items()}


def check_settled(block, data, steps, length, vdd):
    """Fail unless every output sits within SETTLED_SHARE of VDD of its logic level at each step's end."""
    times = data["time"]
    ends = [0.0] + [(index + 1) * length * 1e-9 for index in range(len(steps))]
    for index, end in enumerate(ends):
        levels = steps[max(0, index - 1)].levels
        sample = max(position for position, time in enumerate(times) if time <= end)
        for output in block.outputs:
            wave = data.get(column(output))
            if wave is None:
                raise BenchError(f"no column {column(output)}")
            share = wave[sample] / vdd
            if abs(share - levels[output]) > SETTLED_SHARE:
                what = "the start" if index == 0 else f"the end of step {index - 1}"
                raise BenchError(f"{output} is at {share:.1%} of VDD at {what}, where the logic model gives "
                                 f"{levels[output]}; the step may be too short")


def measure_delays(data, steps, length, vdd):
    """Return each measured path's delays (ns), one a step that moves it."""
    delays = {}
    for index, step in enumerate(steps):
        if not step.measured:
            continue
        part = window(data, index * length * 1e-9, (index + 1) * length * 1e-9)
        for measured in step.measured:
            output_edge = "rise" if step.levels[measured.output] else "fall"
            if output_edge != measured.output_edge:
                raise BenchError(f"step {index}: the logic model moves {measured.output} on a {output_edge}, "
                                 f"OpenSTA's path on a {measured.output_edge}")
            try:
                begin = crossing(part["time"], part[column(measured.start)], vdd / 2, measured.edge)
                end = last_crossing(part["time"], part[column(measured.output)], vdd / 2, output_edge)
            except (MeasureError, KeyError) as error:
                raise BenchError(f"step {index}, {measured.output} from {measured.start}: {error}") from None
            delays.setdefault((measured.kind, measured.output), []).append(
                {"step": index, "start": measured.start, "edge": measured.edge, "delay_ns": (end - begin) * 1e9})
    return delays


def supply_energy(data, vdd):
    """Return the energy (J) that VPWR gives over the whole run."""
    try:
        return -vdd * integral(data["time"], data["i(vvpwr)"])
    except KeyError:
        raise BenchError("no column i(vvpwr)") from None
    except MeasureError as error:
        raise BenchError(f"supply current: {error}") from None


def core_seconds(folder, name):
    path = Path(folder) / f"{name}_cpu.txt"
    if not path.is_file():
        raise BenchError(f"ngspice wrote no {path}, so the run's processor time is unknown")
    try:
        return float(path.read_text().strip())
    except ValueError:
        raise BenchError(f"{path} is garbled") from None


# Runs

def measured_paths(report):
    """Return the paths a timing run measures: the slowest to every output, and the fastest to one.

    The fastest path taken is the one through the most stages, so that a hold check's reading is tried on
    the deepest of them. On a tie the later arrival, then the output's name, decides.
    """
    slowest = sorted(key for key in report.paths if key[0] == "max")
    fastest = [key for key in report.paths if key[0] == "min"]
    if not slowest or not fastest:
        raise BenchError(f"the report of {report.corner} has no max or no min path")
    deepest = max(fastest, key=lambda key: (len(report.paths[key].points), report.paths[key].arrival,
                                            key[1]))
    return slowest + [deepest]


def simulate(block, ports, extracted, corner, options, steps, length, transition, folder, name):
    """Run one deck, check that every output settled at every step, and return its data and core-seconds."""
    text = deck(block, ports, extracted, corner, options, steps, length, transition, name)
    print(f"bench: {name} at {corner.name}: {len(steps)} steps of {length:g} ns", flush=True)
    try:
        run_ngspice(text, folder, name, f"{name} at {corner.name}")
        data = read_data(Path(folder) / f"{name}.txt", f"{name} at {corner.name}")
    except SimulationError as error:
        raise BenchError(str(error)) from None
    check_settled(block, data, steps, length, corner.vdd)
    seconds = core_seconds(folder, name)
    print(f"bench: {name} at {corner.name} done, {seconds:.1f} core-seconds", flush=True)
    return data, seconds


def excitable(block, report):
    """Return the report with each output's slowest path that a single input change excites.

    OpenSTA's slowest path to an output may need side states that conflict, so each output's paths
    are tried slowest first. An output with no excitable path fails.
    """
    chosen = dict(report.paths)
    for key, candidates in sorted((report.choices or {}).items()):
        if key[0] != "max":
            continue
        for rank, candidate in enumerate(candidates):
            try:
                exciting_pairs(block, candidate)
            except VectorError:
                continue
            chosen[key] = candidate
            if rank:
                print(f"bench: {key[1]}: the slowest path that one input change excites is number {rank + 1} of "
                      f"{len(candidates)}, {candidate.arrival:.4f} ns against {candidates[0].arrival:.4f} ns",
                      flush=True)
            break
        else:
            raise BenchError(f"none of the {len(candidates)} slowest paths to {key[1]} is excited by one input change")
    return report._replace(paths=chosen)


def run_timing(block, ports, extracted, corner, options, report, folder):
    if report.corner != corner.name:
        raise BenchError(f"the path report is of {report.corner}, not {corner.name}")
    transition = input_transition(corner.name)
    if abs(report.input_transition - transition) > 1e-9 or abs(report.load - LOAD_PF) > 1e-12:
        raise BenchError(f"OpenSTA took an input transition of {report.input_transition} ns and a load of "
                         f"{report.load} pF, the bench {transition} ns and {LOAD_PF} pF")
    steps = timing_steps(block, report, measured_paths(report))
    length = step_length(report)
    data, seconds = simulate(block, ports, extracted, corner, options, steps, length, transition, folder,
                             "timing")
    delays = measure_delays(data, steps, length, corner.vdd)
    return {"corner": corner.name, "input_transition_ns": transition, "load_pf": LOAD_PF, "step_ns": length,
            "steps": len(steps), "core_seconds": seconds,
            "paths": [{"kind": kind, "output": output, "pairs": found}
                      for (kind, output), found in sorted(delays.items())]}


def run_power(block, ports, extracted, corner, options, length, folder):
    vectors = power_sequence(block, POWER_CHANGES, POWER_SEED)
    steps = power_steps(block, vectors)
    transition = input_transition(corner.name)
    data, seconds = simulate(block, ports, extracted, corner, options, steps, length, transition, folder,
                             "power")
    energy = supply_energy(data, corner.vdd)
    return {"corner": corner.name, "changes": POWER_CHANGES, "seed": POWER_SEED, "step_ns": length,
            "duration_ns": len(steps) * length, "supply_energy_pj": energy * 1e12, "core_seconds": seconds}


def ngspice_version():
    """Return ngspice's name and version, as its -v line gives them."""
    try:
        result = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, timeout=60)
    except (FileNotFoundError, subprocess.TimeoutExpired) as error:
        raise BenchError(f"ngspice can't be run: {error}") from None
    found = re.search(r"\b(ngspice-\S+)", result.stdout + result.stderr)
    if found is None:
        raise BenchError("ngspice -v names no version")
    return found.group(1)


def find_corner(config, name):
    for corner in corners(config):
        if corner.name == name:
            return corner
    raise BenchError(f"no corner {name} in the configuration")


def main(arguments=None):
    """Set up OpenSTA's runs of a routed block, and simulate the block's extracted layout in ngspice."""
    parser = argparse.ArgumentParser(prog=COMMAND, description=main.__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    settings = commands.add_parser("settings", help="write the settings of OpenSTA's timing run of a corner")
    settings.add_argument("module")
    settings.add_argument("corner")
    settings.add_argument("--folder", required=True)
    settings.add_argument("--liberty", required=True)
    power = commands.add_parser("power-setup", help="write the power sequence's VCD and OpenSTA's settings")
    power.add_argument("module")
    power.add_argument("corner")
    for command in (power, commands.add_parser("simulate", help="run ngspice on the extracted block")):
        command.add_argument("--netlist", required=True, help="routed structural netlist")
        command.add_argument("--models", default="verilog", help="folder of the cell Verilog models")
        command.add_argument("--folder", required=True, help="folder of the comparison's files")
    power.add_argument("--liberty", required=True)
    simulating = commands.choices["simulate"]
    simulating.add_argument("--extracted", required=True, help="netlist extracted from the block's GDS")
    simulating.add_argument("--config", default="signoff/ahv.toml")
    simulating.add_argument("--timing", nargs="+", required=True, help="corners of the timing runs")
    simulating.add_argument("--power", required=True, help="corner of the power run")
    options = parser.parse_args(arguments)

    try:
        if options.command == "settings":
            path = write_settings(options.module, options.corner, options.folder, options.liberty)
            print(f"bench: wrote {path}", flush=True)
            return 0
        folder = Path(options.folder)
        block = read_block(options.netlist, options.models)

        # Power sequence as a VCD of every net
        if options.command == "power-setup":
            report = read_paths(folder / f"{options.corner}.paths")
            length = step_length(report)
            vectors = power_sequence(block, POWER_CHANGES, POWER_SEED)
            vcd = folder / "power.vcd"
            nets = write_vcd(block, vectors, round(length * 1000), vcd)
            liberty = Path(options.liberty).resolve()
            if not liberty.is_file():
                raise BenchError(f"no Liberty {liberty}")
            (folder / "power.tcl").write_text("\n".join([
                f"set corner {options.corner}", f"set liberty {liberty}",
                f"set input_transition {input_transition(options.corner):g}", f"set load {LOAD_PF:g}",
                f"set spef {folder / f'{options.module}.{options.corner}.spef'}", f"set vcd {vcd}",
                f"set scope {block.module}", f"set period {length:g}", f"set power {folder / 'power.sta'}", ""]))
            print(f"bench: wrote {vcd}: {len(nets)} nets, {POWER_CHANGES} changes {length:g} ns apart, seed "
                  f"{POWER_SEED}", flush=True)
            return 0

        # ngspice runs
        config = read_config(options.config)
        spice = spice_options(config)
        extracted = folder / "extracted.spice"
        count = canonical_netlist(options.extracted, extracted)
        print(f"bench: wrote {extracted} with its {count} capacitors in one order", flush=True)
        ports, devices = extracted_ports(extracted, block.module)
        print(f"bench: {extracted}: {devices} g5v0d10v5 transistors, {len(ports)} ports", flush=True)
        results = {"ngspice": ngspice_version(), "timing": [], "power": None}
        for name in options.timing:
            corner = find_corner(config, name)
            report = excitable(block, read_paths(folder / f"{name}.paths"))
            write_paths(report, folder / f"{name}.excited.paths")
            results["timing"].append(run_timing(block, ports, extracted, corner, spice, report,
                                                folder / name))
        corner = find_corner(config, options.power)
        length = step_length(read_paths(folder / f"{options.power}.paths"))
        results["power"] = run_power(block, ports, extracted, corner, spice, length,
                                     folder / f"{options.power}_power")
        out = folder / "ngspice.json"
        out.write_text(json.dumps(results, indent=1) + "\n")
        print(f"bench: wrote {out}", flush=True)
    except (BenchError, LogicError, PathError, VectorError, SetupError, OSError) as error:
        print(f"bench: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""ngspice decks and runs"""

import math
import re
import subprocess
from collections import namedtuple
from pathlib import Path

from ahv.characterise.measure import MeasureError, crossing, delay, integral, slew
from ahv.characterise.setup import TRANSIENT_OPTIONS, header, kit_init

# Ramp start and share of a 20-80% slew in the whole ramp
RAMP_START = 0.1e-9
SLEW_SHARE = 0.6

# Transient steps: the largest step is a share of the ramp or of the window, whichever is longer.
# The ramp's corners are breakpoints, so a fast edge is never stepped over, and the tail of a
# long window needs no fast edge's step.
STEP_SHARE = 0.25
WINDOW_STEP_SHARE = 0.02
SMALLEST_MAX_STEP = 2e-12

Transient = namedtuple("Transient", "pin edge side slew load window")

# Supply and body ports, and the node each is tied to
SUPPLY_NODES = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "vgnd", "VNB": "vgnd"}


class SimulationError(RuntimeError):
    """An ngspice run or measurement that failed, with what it was for."""


def ramp(transient):
    """Return the ramp's start and end time (s) of a transient's 20-80% slew."""
    return RAMP_START, RAMP_START + transient.slew / SLEW_SHARE


def pwl(start, stop, start_level, stop_level):
    return f"[ 0 {start_level:g} {start:.6g} {start_level:g} {stop:.6g} {stop_level:g} 1000 {stop_level:g} ]"


def subckt_ports(netlist, cell):
    """Return the port order of the cell's subcircuit in a netlist."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise SimulationError(f"{cell}: no extracted netlist {netlist}; run signoff extract first")
    for line in netlist.read_text().splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == cell:
            return words[2:]
    raise SimulationError(f"{cell}: {netlist} holds no subcircuit {cell}")


def source_name(port):
    return f"v{port.lower()}"


def instance(model, netlist):
    """Return the cell's instance line, with supplies and bodies tied to the rails."""
    ports = subckt_ports(netlist, model.name)
    missing = [port for port in model.inputs + model.outputs + ["VPWR", "VGND"] if port not in ports]
    if missing:
        raise SimulationError(f"{model.name}: the extracted netlist lacks ports {' '.join(missing)}")
    nodes = []
    for port in ports:
        if port in model.inputs or port in model.outputs:
            nodes.append(port.lower())
        elif port in SUPPLY_NODES:
            nodes.append(SUPPLY_NODES[port])
        else:
            raise SimulationError(f"{model.name}: port {port} of the netlist is no pin, supply or body")
    return f"xdut {' '.join(nodes)} {model.name}"


def deck_head(model, corner, options, netlist, prefix):
    """Return a deck's title, models, cell and supplies."""
    line = instance(model, netlist)
    return [f"{model.name} {prefix} at {corner.name}", *header(corner, options),
            f".include {Path(netlist).resolve()}", line, f"vvpwr vpwr 0 {corner.vdd:g}", "vvgnd vgnd 0 0"]


def transient_deck(model, corner, options, netlist, transients, prefix):
    """Return the deck text that runs the transients and writes one data file each."""
    vdd = corner.vdd
    lines = deck_head(model, corner, options, netlist, prefix)
    pins = {transient.pin for transient in transients}
    if len(pins) != 1:
        raise SimulationError(f"{model.name}: one deck must move one input pin, not {' '.join(sorted(pins)) or 'none'}")
    (moved,) = pins
    for pin in model.inputs:
        lines.append(f"{source_name(pin)} {pin.lower()} 0 pwl(0 0 1000 0)")
    for output in model.outputs:
        lines.append(f"cload_{output.lower()} {output.lower()} 0 1f")
    lines.append(f".option {TRANSIENT_OPTIONS} abstol={vdd * 1e-9:.3g}")
    vectors = ([f"v({port.lower()})" for port in [moved] + model.outputs]
               + [f"i({source_name(moved)})", "i(vvpwr)"])
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"save {' '.join(vectors)}"]
    for index, transient in enumerate(transients):
        start, stop = ramp(transient)
        low, high = (0, vdd) if transient.edge == "rise" else (vdd, 0)
        for pin in model.inputs:
            if pin == transient.pin:
                lines.append(f"alter @{source_name(pin)}[pwl] = {pwl(start, stop, low, high)}")
            else:
                level = vdd if transient.side[pin] else 0
                lines.append(f"alter @{source_name(pin)}[pwl] = {pwl(start, stop, level, level)}")
        for output in model.outputs:
            lines.append(f"alter cload_{output.lower()} = {transient.load * 1e-12:.6g}")
        largest = max(SMALLEST_MAX_STEP, (stop - start) * STEP_SHARE, transient.window * WINDOW_STEP_SHARE)
        first = max(SMALLEST_MAX_STEP, (stop - start) * STEP_SHARE) / 4
        lines.append(f"tran {first:.4g} {transient.window:.6g} 0 {largest:.4g}")
        lines.append(f"wrdata {prefix}.{index}.txt {' '.join(vectors)}")
        lines.append(f"echo \"{prefix}: transient {index + 1} of {len(transients)} done\"")
        lines.append("destroy all")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def leakage_deck(model, corner, options, netlist, states, prefix):
    """Return the deck text that prints each source's current in every input state."""
    vdd = corner.vdd
    lines = deck_head(model, corner, options, netlist, prefix)
    for pin in model.inputs:
        lines.append(f"{source_name(pin)} {pin.lower()} 0 0")
    lines += [".control", "set num_threads=1"]
    sources = [source_name(pin) for pin in model.inputs] + ["vvpwr"]
    for index, state in enumerate(states):
        for pin in model.inputs:
            lines.append(f"alter {source_name(pin)} dc = {vdd if state[pin] else 0:g}")
        lines.append("op")
        for source in sources:
            lines.append(f"print i({source})")
        lines.append(f"echo \"leakage state {index} done\"")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def start_up_file(folder):
    """Put the kit's start-up file in a run folder; ngspice reads it there before HOME's or SPICE_USERINIT_DIR's."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(kit_init())


def run_ngspice(deck, folder, name, what):
    """Run one deck in batch mode in its own folder; fail with what it was for."""
    folder = Path(folder)
    start_up_file(folder)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    try:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                                timeout=3600)
    except FileNotFoundError:
        raise SimulationError(f"{what}: ngspice is not installed") from None
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    errors = [line for line in log.splitlines()
              if re.search(r"\berror\b|fatal|singular|timestep too small|could not find", line, re.I)]
    if result.returncode != 0 or errors:
        shown = "; ".join(errors[:3]) or f"exit status {result.returncode}"
        raise SimulationError(f"{what}: ngspice failed ({shown}); see {folder / (name + '.log')}")
    return log


def read_data(path, what):
    """Read a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{what}: ngspice wrote no {path.name}")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise SimulationError(f"{what}: {path.name} holds no data")
    names = lines[0].split()
    columns = {name: [] for name in names}
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != len(names):
            raise SimulationError(f"{what}: {path.name} line {number} has {len(fields)} fields, not {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise SimulationError(f"{what}: {path.name} line {number} is garbled: {line.strip()!r}") from None
        if any(not math.isfinite(value) for value in values):
            raise SimulationError(f"{what}: {path.name} line {number} holds a NaN")
        for name, value in zip(names, values):
            columns[name].append(value)
    return columns


def read_currents(log, model, states, what):
    """Read the printed source currents of the leakage deck, state by state."""
    values = re.findall(r"^i\((v\w+)\)\s*=\s*(\S+)", log, re.M)
    sources = [source_name(pin) for pin in model.inputs] + ["vvpwr"]
    if len(values) != len(sources) * len(states):
        raise SimulationError(f"{what}: {len(values)} currents printed, expected {len(sources) * len(states)}")
    found = []
    for index in range(len(states)):
        chunk = values[index * len(sources):(index + 1) * len(sources)]
        currents = {}
        for (name, text), source in zip(chunk, sources):
            if name.lower() != source:
                raise SimulationError(f"{what}: current of {name} where {source} was expected")
            try:
                currents[source] = float(text)
            except ValueError:
                raise SimulationError(f"{what}: garbled current {text!r} of {name}") from None
            if not math.isfinite(currents[source]):
                raise SimulationError(f"{what}: current of {name} is not a number")
        found.append(currents)
    return found


def measure(data, model, transient, moves, vdd, what):
    """Measure one transient: each moving output's delay and slew, the pin's charge and VPWR's share.

    moves maps each output that must switch to its edge. The energy and charge of VPWR are
    taken beyond its static current; the job decides whether VPWR charged a rising load.
    """
    try:
        times = data["time"]
    except KeyError:
        raise SimulationError(f"{what}: no time column") from None
    pin = transient.pin.lower()
    try:
        stimulus = data[f"v({pin})"]
        supply = data["i(vvpwr)"]
        pin_current = data[f"i({source_name(transient.pin)})"]
    except KeyError as error:
        raise SimulationError(f"{what}: no column {error}") from None
    start, stop = ramp(transient)
    static = -supply[0] * vdd
    supply_charge = -integral(times, supply, start, times[-1]) - static / vdd * (times[-1] - start)
    charge = -integral(times, pin_current, start, times[-1])
    found = {"charge": charge, "supply_charge": supply_charge, "supply_energy": supply_charge * vdd,
             "outputs": {}}
    for output, edge in moves.items():
        response = data.get(f"v({output.lower()})")
        if response is None:
            raise SimulationError(f"{what}: no column v({output.lower()})")
        try:
            value = delay(times, stimulus, response, vdd, transient.edge, edge)
            transition = slew(times, response, vdd, edge)
        except MeasureError as error:
            raise SimulationError(f"{what}, {output} {edge}: {error}") from None
        end = crossing(times, stimulus, 0.5 * vdd, transient.edge) + value + transition
        found["outputs"][output] = {"delay": value, "slew": transition, "edge": edge,
                                    "settle": end - start}
    return found

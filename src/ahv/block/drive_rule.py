"""Pass-through input drive check"""

import argparse
import re
import sys
from pathlib import Path

from ahv.schematic import SchematicError, read_subckt
from ahv.views.lef import LefError, read_directions

# Restoring outputs of x4 strength
X4_OUTPUTS = {("ahv_inv_4", "Y"), ("ahv_buf_4", "X")}
SUPPLIES = ("VPWR", "VGND")
NAME = r"[A-Za-z_]\w*"


class DriveError(Exception):
    """A netlist or cell view the check can't read."""


# Schematics

def read_schematic(path, cell):
    """Return the subckt ports of a cell and the ports that reach a source or drain."""
    try:
        ports, devices = read_subckt(path, cell)[1:]
    except SchematicError as error:
        raise DriveError(f"cell {error}") from error
    terminals = {node for device in devices for node in (device.drain, device.source)}
    return ports, [port for port in ports if port in terminals]


def pass_gate_ports(path, cell):
    """Return the ports of a cell that a transistor channel joins to a net other than a rail."""
    try:
        ports, devices = read_subckt(path, cell)[1:]
    except SchematicError as error:
        raise DriveError(f"cell {error}") from error
    joined = set()
    for device in devices:
        for node, other in ((device.drain, device.source), (device.source, device.drain)):
            if other not in SUPPLIES:
                joined.add(node)
    return [port for port in ports if port in joined and port not in SUPPLIES]


def read_cell(cells_dir, models_dir, cell):
    """Return each port of a cell with its direction, and its pass-through inputs."""
    ports, terminals = read_schematic(Path(cells_dir) / f"{cell}.spice", cell)
    try:
        directions = read_directions(Path(models_dir) / f"{cell}.v", cell)
    except LefError as error:
        raise DriveError(f"cell {error}") from error
    if sorted(directions) != sorted(ports):
        raise DriveError(f"cell {cell}: the schematic ports {' '.join(ports)} differ from the model ports "
                         f"{' '.join(directions)}")
    passing = [port for port in terminals if directions[port] == "INPUT"]
    return directions, passing


# Netlist

def read_netlist(path):
    """Return the module name, its port directions and its instances of a flat structural netlist."""
    path = Path(path)
    if not path.is_file():
        raise DriveError(f"no netlist {path}")
    raw = path.read_text()
    text = re.sub(r"//[^\n]*|/\*.*?\*/", lambda match: re.sub(r"[^\n]", " ", match.group()), raw, flags=re.S)
    modules = list(re.finditer(rf"\bmodule\s+({NAME})\s*\((.*?)\)\s*;(.*?)\bendmodule\b", text, re.S))
    if len(modules) != 1:
        raise DriveError(f"{path}: expected one module, found {len(modules)}")
    module = modules[0]
    name, header, body = module.groups()
    outside = text[:module.start()] + text[module.end():]
    if outside.strip():
        raise DriveError(f"{path}: text outside the module: {outside.strip().splitlines()[0]}")
    header_ports = [word.strip() for word in header.split(",")]
    if any(not re.fullmatch(NAME, port) for port in header_ports):
        raise DriveError(f"{path}: unparsed module header: {header.strip()}")

    # Statements of the body
    ports = {}
    instances = {}
    offset = module.start(3)
    for statement in re.finditer(r"[^;]*;", body):
        start = offset + statement.start() + len(statement.group()) - len(statement.group().lstrip())
        line = text.count("\n", 0, start) + 1
        words = " ".join(statement.group()[:-1].split())
        where = f"{path}:{line}"
        declaration = re.fullmatch(rf"(input|output|inout|wire)\s+({NAME}(?:\s*,\s*{NAME})*)", words)
        instance = re.fullmatch(rf"({NAME})\s+({NAME})\s*\((.*)\)", words)
        if declaration:
            kind, names = declaration.groups()
            for net in (part.strip() for part in names.split(",")):
                if kind != "wire":
                    if net in ports:
                        raise DriveError(f"{where}: port {net} declared twice")
                    ports[net] = kind
        elif instance:
            cell, label, connections = instance.groups()
            if label in instances:
                raise DriveError(f"{where}: instance {label} declared twice")
            pins = {}
            for connection in connections.split(",") if connections.strip() else ():
                pin = re.fullmatch(rf"\s*\.({NAME})\s*\(\s*({NAME})\s*\)\s*", connection)
                if pin is None:
                    raise DriveError(f"{where}: unparsed connection {connection.strip()!r} of instance {label}")
                if pin.group(1) in pins:
                    raise DriveError(f"{where}: pin {pin.group(1)} of instance {label} connected twice")
                pins[pin.group(1)] = pin.group(2)
            instances[label] = (cell, pins, where)
        elif words:
            raise DriveError(f"{where}: unparsed line: {words}")
    if body[body.rfind(";") + 1:].strip():
        raise DriveError(f"{path}: unparsed text before endmodule: {body[body.rfind(';') + 1:].strip()}")

    # Header and declarations agree
    if sorted(header_ports) != sorted(ports):
        raise DriveError(f"{path}: the header ports {' '.join(header_ports)} differ from the declared ports "
                         f"{' '.join(ports)}")
    return name, ports, instances


# Rule

def check(netlist, cells_dir, models_dir, x4_inputs=()):
    """Return the breaches of the drive rule in a netlist, one message each."""
    name, ports, instances = read_netlist(netlist)
    for supply in SUPPLIES:
        if ports.get(supply) != "inout":
            raise DriveError(f"module {name}: no inout port {supply}")
    for port, kind in ports.items():
        if kind == "inout" and port not in SUPPLIES:
            raise DriveError(f"module {name}: inout port {port} is no supply")
    for net in x4_inputs:
        if ports.get(net) != "input":
            raise DriveError(f"--x4-inputs names {net}, which is no input of module {name}")

    # Cell views
    cells = {}
    for cell in sorted({cell for cell, _pins, _where in instances.values()}):
        cells[cell] = read_cell(cells_dir, models_dir, cell)
        print(f"drive_rule: {cell} pass-through inputs: {' '.join(cells[cell][1]) or 'none'}", flush=True)

    # Drivers and loads of each net
    drivers = {net: [f"block input {net}"] for net, kind in ports.items() if kind == "input"}
    sources = {net: "x4" if net in x4_inputs else "block" for net in drivers}
    loads = {net: ["block output"] for net, kind in ports.items() if kind == "output"}
    passing = {}
    for label, (cell, pins, where) in instances.items():
        directions, through = cells[cell]

        # Taps and fillers of a routed netlist reach the rails by abutment alone
        if not pins and set(directions) <= set(SUPPLIES):
            continue
        for port in directions:
            if port not in pins:
                raise DriveError(f"{where}: pin {port} of instance {label} ({cell}) is not connected")
        for pin, net in pins.items():
            if pin not in directions:
                raise DriveError(f"{where}: instance {label} connects {pin}, which is no port of {cell}")
            if pin in SUPPLIES:
                if net != pin:
                    raise DriveError(f"{where}: supply pin {pin} of instance {label} is on net {net}")
                continue
            if net in SUPPLIES:
                raise DriveError(f"{where}: signal pin {pin} of instance {label} is on supply {net}")
            if directions[pin] == "OUTPUT":
                drivers.setdefault(net, []).append(f"{label}.{pin}")
                sources[net] = "x4" if (cell, pin) in X4_OUTPUTS else cell
            elif directions[pin] == "INPUT":
                loads.setdefault(net, []).append(f"{label}.{pin}")
                if pin in through:
                    passing.setdefault(net, []).append(f"{label}.{pin}")
            else:
                raise DriveError(f"{where}: pin {pin} of {cell} is a signal inout")

    # Each net
    breaches = []
    nets = sorted(set(drivers) | set(loads))
    for net in nets:
        if net not in drivers:
            raise DriveError(f"net {net} has no driver; its loads are {', '.join(loads[net])}")
        if len(drivers[net]) > 1:
            breaches.append(f"net {net} has {len(drivers[net])} drivers: {', '.join(drivers[net])}")
            continue
        through = passing.get(net, [])
        if not through:
            continue
        driver = drivers[net][0]
        if sources[net] != "x4":
            breaches.append(f"net {net}: pass-through input {', '.join(through)} is driven by {driver}, "
                            f"which is no x4 restoring output or x4-driven block input")
        if len(through) > 1:
            breaches.append(f"net {net}: {driver} drives {len(through)} pass-through inputs: {', '.join(through)}")
        others = [load for load in loads.get(net, []) if load not in through]
        if others:
            breaches.append(f"net {net}: {driver} drives pass-through input {', '.join(through)} "
                            f"and also {', '.join(others)}")
    print(f"drive_rule: {len(instances)} instances, {len(nets)} nets, "
          f"{sum(len(pins) for pins in passing.values())} pass-through inputs", flush=True)
    return breaches


def main(arguments=None):
    """Check the drive rule on a netlist; exit 1 on any breach."""
    parser = argparse.ArgumentParser(prog="python -m ahv.block.drive_rule", description=__doc__)
    parser.add_argument("netlist")
    parser.add_argument("--cells", required=True, help="folder of the cell schematics")
    parser.add_argument("--models", default="verilog", help="folder of the Verilog models (default: verilog)")
    parser.add_argument("--x4-inputs", default="", help="block inputs driven at x4 strength, comma-separated")
    options = parser.parse_args(arguments)

    x4_inputs = [net.strip() for net in options.x4_inputs.split(",")] if options.x4_inputs else []
    if any(not re.fullmatch(NAME, net) for net in x4_inputs):
        print(f"drive_rule: error: garbled --x4-inputs {options.x4_inputs!r}", file=sys.stderr)
        return 1
    print(f"drive_rule: checking {options.netlist}", flush=True)
    try:
        breaches = check(options.netlist, options.cells, options.models, x4_inputs)
    except DriveError as error:
        print(f"drive_rule: error: {error}", file=sys.stderr)
        return 1
    for breach in breaches:
        print(f"drive_rule: breach: {breach}", file=sys.stderr)
    if breaches:
        print(f"drive_rule: FAIL, {len(breaches)} breaches", flush=True)
        return 1
    print("drive_rule: PASS", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())

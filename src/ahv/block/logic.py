"""Gate-level model of a block netlist"""

from collections import namedtuple
from pathlib import Path

from ahv.block.drive_rule import DriveError, SUPPLIES, read_netlist
from ahv.model import ModelError, read_function

Block = namedtuple("Block", "module inputs outputs instances functions order drivers")
Instance = namedtuple("Instance", "cell inputs outputs")


class LogicError(Exception):
    """A netlist or cell model that gives no logic model."""


def read_block(netlist, models):
    """Return the logic model of a structural netlist, its cells read from the Verilog models in models."""
    try:
        module, ports, placed = read_netlist(netlist)
    except DriveError as error:
        raise LogicError(str(error)) from None
    inputs = [port for port, kind in ports.items() if kind == "input"]
    outputs = [port for port, kind in ports.items() if kind == "output"]

    # Cell functions, once a cell
    functions = {}
    instances = {}
    for label, (cell, pins, where) in placed.items():
        signals = {pin: net for pin, net in pins.items() if pin not in SUPPLIES}
        # Taps and fillers have no signal pin and no logic
        if not signals:
            continue
        if cell not in functions:
            try:
                functions[cell] = read_function(Path(models) / f"{cell}.v", cell)
            except (ModelError, OSError, AttributeError) as error:
                raise LogicError(f"{where}: no logic model of {cell}: {error}") from None
        function = functions[cell]
        missing = [pin for pin in function.inputs + function.outputs if pin not in signals]
        if missing:
            raise LogicError(f"{where}: instance {label} leaves {' '.join(missing)} of {cell} unconnected")
        instances[label] = Instance(cell, {pin: signals[pin] for pin in function.inputs},
                                    {pin: signals[pin] for pin in function.outputs})

    # One driver a net
    drivers = {net: None for net in inputs}
    for label, instance in sorted(instances.items()):
        for pin, net in instance.outputs.items():
            if net in drivers:
                raise LogicError(f"net {net} has two drivers, {describe(drivers[net])} and {label}/{pin}")
            drivers[net] = (label, pin)
    for label, instance in sorted(instances.items()):
        for pin, net in instance.inputs.items():
            if net not in drivers:
                raise LogicError(f"input {pin} of instance {label} is on net {net}, which nothing drives")
    for port in outputs:
        if port not in drivers:
            raise LogicError(f"output {port} of {module} is driven by nothing")

    # Instances in order of evaluation
    order = []
    known = set(inputs)
    waiting = dict(sorted(instances.items()))
    while waiting:
        ready = [label for label, instance in waiting.items() if set(instance.inputs.values()) <= known]
        if not ready:
            raise LogicError(f"the instances {' '.join(waiting)} of {module} form a loop")
        for label in ready:
            order.append(label)
            known.update(waiting.pop(label).outputs.values())
    return Block(module, inputs, outputs, instances, functions, order, drivers)


def describe(driver):
    return "a block input" if driver is None else f"{driver[0]}/{driver[1]}"


def evaluate(block, vector):
    """Return the level of every net for a vector that maps each block input to 0 or 1."""
    if sorted(vector) != sorted(block.inputs):
        raise LogicError(f"a vector must set exactly the inputs {' '.join(block.inputs)}")
    levels = dict(vector)
    for label in block.order:
        instance = block.instances[label]
        function = block.functions[instance.cell]
        result = function.table[tuple(levels[instance.inputs[pin]] for pin in function.inputs)]
        for pin, level in zip(function.outputs, result):
            levels[instance.outputs[pin]] = level
    return levels


def cone(block, net):
    """Return the block inputs that a net depends on."""
    found = set()
    pending = [net]
    seen = set()
    while pending:
        current = pending.pop()
        if current in seen:
            continue
        seen.add(current)
        driver = block.drivers.get(current)
        if driver is None:
            if current in block.inputs:
                found.add(current)
            continue
        pending.extend(block.instances[driver[0]].inputs.values())
    return found

"""Vector pairs that excite a timed path, and the power sequence"""

import itertools
import random
from collections import namedtuple
from pathlib import Path

from ahv.block.logic import LogicError, cone, evaluate

Stage = namedtuple("Stage", "instance pin output")
Pair = namedtuple("Pair", "before start edge side")

# Side states tried for a path: every state of the inputs that reach its stages, up to this many inputs
MOST_SIDE_INPUTS = 16


class VectorError(Exception):
    """A path that no vector pair excites, or one that does not fit the netlist."""


def net_of(block, pin):
    """Return the net of a path point: a block port, or INSTANCE/PIN."""
    if "/" not in pin:
        if pin not in block.inputs and pin not in block.outputs:
            raise VectorError(f"{pin} is no port of {block.module}")
        return pin
    label, port = pin.rsplit("/", 1)
    instance = block.instances.get(label)
    if instance is None:
        raise VectorError(f"{pin}: {block.module} has no instance {label}")
    if port in instance.inputs:
        return instance.inputs[port]
    if port in instance.outputs:
        return instance.outputs[port]
    raise VectorError(f"{pin}: {port} is no signal pin of {instance.cell}")


def stages(block, path):
    """Return the cell stages of a path, each an instance with the input and output it is passed through."""
    found = []
    points = path.points
    index = 1
    while index < len(points):
        pin = points[index].pin
        if "/" in pin:
            label, port = pin.rsplit("/", 1)
            following = points[index + 1].pin if index + 1 < len(points) else ""
            if not following.startswith(f"{label}/"):
                raise VectorError(f"path to {path.output}: {pin} is not followed by an output of {label}")
            output = following.rsplit("/", 1)[1]
            instance = block.instances.get(label)
            if instance is None or port not in instance.inputs or output not in instance.outputs:
                raise VectorError(f"path to {path.output}: {label} has no arc from {port} to {output}")
            found.append(Stage(label, port, output))
            index += 2
        else:
            if pin != path.output or index != len(points) - 1:
                raise VectorError(f"path to {path.output}: port {pin} in the middle of the path")
            index += 1
    return found


def edges(block, path):
    """Return each net of a path with the edge it makes."""
    found = {}
    for point in path.points:
        net = net_of(block, point.pin)
        if found.setdefault(net, point.edge) != point.edge:
            raise VectorError(f"path to {path.output}: net {net} both rises and falls")
    return found


def exciting_pairs(block, path):
    """Return every vector pair that moves each net of the path with its edge, one a side state.

    A pair is a vector and the block input that then changes alone. Only the inputs that reach the path's
    stages take both levels, and the others stay at 0. The side inputs of each stage must hold, so that every
    stage works the arc that the path names, and a side state is the levels of those side inputs.
    """
    start = path.points[0]
    if start.pin not in block.inputs:
        raise VectorError(f"path to {path.output} starts at {start.pin}, no input of {block.module}")
    path_edges = edges(block, path)
    path_stages = stages(block, path)
    side_pins = []
    reach = set()
    for stage in path_stages:
        instance = block.instances[stage.instance]
        for pin, net in sorted(instance.inputs.items()):
            reach |= cone(block, net)
            if pin != stage.pin:
                side_pins.append((stage.instance, pin, net))
    free = [name for name in block.inputs if name in reach and name != start.pin]
    if len(free) > MOST_SIDE_INPUTS:
        raise VectorError(f"path to {path.output} reaches {len(free)} side inputs, more than {MOST_SIDE_INPUTS}")

    pairs = {}
    first = 0 if start.edge == "rise" else 1
    for levels in itertools.product((0, 1), repeat=len(free)):
        before = {name: 0 for name in block.inputs}
        before.update(zip(free, levels))
        before[start.pin] = first
        after = dict(before, **{start.pin: 1 - first})
        try:
            old, new = evaluate(block, before), evaluate(block, after)
        except LogicError as error:
            raise VectorError(str(error)) from None
        if any(old[net] != (edge == "fall") or new[net] != (edge == "rise") for net, edge in path_edges.items()):
            continue
        if any(old[net] != new[net] for _label, _pin, net in side_pins):
            continue
        side = tuple((label, pin, old[net]) for label, pin, net in side_pins)
        pairs.setdefault(side, Pair(before, start.pin, start.edge, side))
    if not pairs:
        raise VectorError(f"no single-input change at {start.pin} moves the {path.kind} path to {path.output} "
                          f"with the edges that OpenSTA gives")
    return [pairs[side] for side in sorted(pairs)]


def power_sequence(block, count, seed):
    """Return count + 1 input vectors drawn with a fixed seed, so count changes between neighbours."""
    if count < 1:
        raise VectorError("the power sequence needs at least one change")
    draw = random.Random(seed)
    return [{name: draw.randint(0, 1) for name in block.inputs} for _ in range(count + 1)]


def write_vcd(block, vectors, period_ps, path):
    """Write a VCD of the block for vectors held period_ps apart, from 0 to their end.

    Each instance gets a scope of its signal pins, each pin aliased to its net, because OpenSTA's read_vcd
    annotates pins and finds no pin in a net of the top scope.
    """
    nets = sorted(set(block.inputs) | set(block.outputs)
                  | {net for instance in block.instances.values() for net in instance.outputs.values()})
    codes = {net: code(index) for index, net in enumerate(nets)}
    lines = ["$timescale 1ps $end", f"$scope module {block.module} $end"]
    lines += [f"$var wire 1 {codes[net]} {net} $end" for net in nets]
    for label, instance in sorted(block.instances.items()):
        lines.append(f"$scope module {label} $end")
        pins = dict(instance.inputs, **instance.outputs)
        lines += [f"$var wire 1 {codes[net]} {pin} $end" for pin, net in sorted(pins.items())]
        lines.append("$upscope $end")
    lines += ["$upscope $end", "$enddefinitions $end"]
    previous = None
    for index, vector in enumerate(vectors):
        levels = evaluate(block, vector)
        changed = [net for net in nets if previous is None or levels[net] != previous[net]]
        lines.append(f"#{index * period_ps}")
        if previous is None:
            lines.append("$dumpvars")
        lines += [f"{levels[net]}{codes[net]}" for net in changed]
        if previous is None:
            lines.append("$end")
        previous = levels
    lines.append(f"#{len(vectors) * period_ps}")
    Path(path).write_text("\n".join(lines) + "\n")
    return nets


def code(index):
    """Return the VCD identifier of the index-th net, in the printable range ! to ~."""
    text = ""
    index += 1
    while index:
        index, digit = divmod(index - 1, 94)
        text = chr(33 + digit) + text
    return text

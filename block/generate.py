"""Column compression block generator"""

import argparse
import importlib.util
import itertools
import re
import sys
from collections import namedtuple
from pathlib import Path

from ahv.block.drive_rule import DriveError, pass_gate_ports, read_schematic
from ahv.model import ModelError, read_function, self_dual

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = "block/generate.py"

# Inputs of each role; a plan may leave out all but the inverter, the driver and the compressor
ROLES = {"inverter": 1, "driver": 1, "compressor": 3, "full_adder": 3, "half_adder": 2, "compressor42": 5,
         "buffer": 1, "strong_buffer": 1, "tie": 0}
OPTIONAL = {"full_adder", "half_adder", "compressor42", "buffer", "strong_buffer", "tie"}
THREE_TO_TWO = ("compressor", "full_adder")
LABELS = {"compressor": "cmp", "full_adder": "fa", "half_adder": "ha", "compressor42": "c42_"}
INVERTER_PINS = (["A"], "Y")
BUFFER_PINS = (["A"], "X")
TIE_PINS = {"HI": 1, "LO": 0}
SUPPLIES = ["VPWR", "VGND"]
CARRIES = {"compressor42": ("CARRY", "COUT")}
CARRIES.update({role: ("CARRY",) for role in ("compressor", "full_adder", "half_adder")})
TIED_LOW = ("constant", 0)
PARTIAL_PRODUCT = re.compile(r"pp(\d+)_(\d+)")

# Cell of a role: its inputs, its sum and carry outputs (an inverter's or a buffer's one output as sum), its
# pass-through inputs, whether inverting every input inverts every output, the carry out of a 4:2 cell, and
# the outputs that a pass gate drives
Cell = namedtuple("Cell", "name inputs sum carry passing self_dual cout weak", defaults=(None, None))


class PlanError(Exception):
    """A plan the generator can't build."""


# Plan

def load_plan(path):
    """Read a plan file and return its module name, cells, columns, height and order of 3-2 cells."""
    path = Path(path)
    if not path.is_file():
        raise PlanError(f"no plan {path}")
    spec = importlib.util.spec_from_file_location("plan", path)
    plan = importlib.util.module_from_spec(spec)
    try:
        spec.loader.exec_module(plan)
    except Exception as error:
        raise PlanError(f"{path}: can't read the plan: {error}") from error
    missing = [name for name in ("MODULE", "CELLS", "COLUMNS", "HEIGHT") if not hasattr(plan, name)]
    if missing:
        raise PlanError(f"{path}: the plan lacks {', '.join(missing)}")
    return plan.MODULE, plan.CELLS, plan.COLUMNS, plan.HEIGHT, getattr(plan, "ORDER", ["compressor"])


def read_role(role, cell, cells_dir, models_dir):
    """Check a cell against its role; return its pins, pass-through inputs and self-duality."""
    path = Path(cells_dir) / f"{cell}.spice"
    if not path.is_file():
        raise PlanError(f"the plan uses cell {cell} as {role}, but the library has no {path}")
    try:
        ports, terminals = read_schematic(path, cell)
        function = read_function(Path(models_dir) / f"{cell}.v", cell)
    except (DriveError, ModelError) as error:
        raise PlanError(str(error)) from error
    absent = [pin for pin in function.inputs + function.outputs + SUPPLIES if pin not in ports]
    if absent:
        raise PlanError(f"cell {cell} as {role} lacks pins {' '.join(absent)} in its schematic")
    if len(function.inputs) != ROLES[role]:
        raise PlanError(f"cell {cell} as {role} lacks pins: the role needs {ROLES[role]} inputs, the model has "
                        f"{' '.join(function.inputs) or 'none'}")
    try:
        weak = [pin for pin in pass_gate_ports(path, cell) if pin in function.outputs]
    except DriveError as error:
        raise PlanError(str(error)) from error
    passing = [pin for pin in function.inputs if pin in terminals]
    rows = [(vector, dict(zip(function.outputs, result))) for vector, result in function.table.items()]

    # Inverters, Y = !A, and buffers, X = A
    if role in ("inverter", "driver", "buffer", "strong_buffer"):
        inverting = role in ("inverter", "driver")
        inputs, output = INVERTER_PINS if inverting else BUFFER_PINS
        if function.inputs != inputs or function.outputs != [output] or any(
                row[output] != (1 - vector[0] if inverting else vector[0]) for vector, row in rows):
            raise PlanError(f"cell {cell} as {role} is no {'inverter' if inverting else 'buffer'} "
                            f"from {inputs[0]} to {output}")
        return Cell(cell, inputs, output, None, passing, self_dual(function), weak=weak)

    # Tie: HI = 1 and LO = 0
    if role == "tie":
        if sorted(function.outputs) != sorted(TIE_PINS) or any(
                row[pin] != value for _vector, row in rows for pin, value in TIE_PINS.items()):
            given = ", ".join(f"{pin} = {rows[0][1][pin]}" for pin in function.outputs)
            raise PlanError(f"cell {cell} as tie gives {given or 'no output'}, where the role needs HI = 1 and LO = 0")
        return Cell(cell, [], None, None, [], False, weak=weak)

    # 4:2 compressors: SUM + 2 (CARRY + COUT) counts the ones, and COUT ignores the fifth input, the carry in
    if role == "compressor42":
        counting = [(sum_pin, carry_pin, cout_pin)
                    for sum_pin, carry_pin, cout_pin in itertools.permutations(function.outputs)
                    if len(function.outputs) == 3 and carry_pin < cout_pin and all(
                        row[sum_pin] + 2 * (row[carry_pin] + row[cout_pin]) == sum(vector) for vector, row in rows)]
        if not counting:
            raise PlanError(f"cell {cell} as {role}: SUM + 2 (CARRY + COUT) is not the count of ones, whichever of "
                            f"its outputs {' '.join(function.outputs)} is taken as SUM")
        carry_in = function.inputs[-1]
        sum_pin, first, second = counting[0]
        for carry_pin, cout_pin in ((first, second), (second, first)):
            if all(row[cout_pin] == function.table[vector[:-1] + (1 - vector[-1],)][function.outputs.index(cout_pin)]
                   for vector, row in rows):
                return Cell(cell, function.inputs, sum_pin, carry_pin, passing, self_dual(function), cout_pin, weak)
        raise PlanError(f"cell {cell} as {role}: both {first} and {second} change with the fifth input {carry_in}, "
                        f"so neither can be the carry out")

    # Adders: one output is the sum and the other the carry of the count of ones
    for sum_pin, carry_pin in (function.outputs, function.outputs[::-1]) if len(function.outputs) == 2 else ():
        if all(row[sum_pin] + 2 * row[carry_pin] == sum(vector) for vector, row in rows):
            return Cell(cell, function.inputs, sum_pin, carry_pin, passing, self_dual(function), weak=weak)
    raise PlanError(f"cell {cell} as {role}: SUM + 2 CARRY is not the count of ones, whichever of its outputs "
                    f"{' '.join(function.outputs)} is taken as SUM")


def check_plan(module, cells, columns, height, cells_dir, models_dir, order=("compressor",)):
    """Check a plan against the library; return the cell of each role."""
    if not isinstance(module, str) or not re.fullmatch(r"[A-Za-z_]\w*", module):
        raise PlanError(f"module name {module!r} is no Verilog name")
    required = sorted(set(ROLES) - OPTIONAL)
    if not isinstance(cells, dict) or not set(required) <= set(cells) <= set(ROLES):
        raise PlanError(f"CELLS must name a cell for each role {', '.join(required)}, "
                        f"and may name one for {', '.join(sorted(OPTIONAL))}")
    if len({"buffer", "strong_buffer"} & set(cells)) == 1:
        raise PlanError("CELLS names one of buffer and strong_buffer without the other; the block's outputs "
                        "need both, the strong one for bits from pass-gate outputs")
    if "compressor42" in cells and "tie" not in cells:
        raise PlanError("CELLS names a compressor42 but no tie, and the tie holds its unused carry input")
    roles = {role: read_role(role, cell, cells_dir, models_dir) for role, cell in cells.items()}
    if not isinstance(order, (list, tuple)) or not order or any(role not in THREE_TO_TWO or role not in roles
                                                                  for role in order):
        raise PlanError(f"ORDER {order!r} must list 3-2 roles of the plan's CELLS, from {', '.join(THREE_TO_TWO)}")

    # Columns of partial products
    if not isinstance(height, int) or isinstance(height, bool) or height < 2:
        raise PlanError(f"HEIGHT {height!r} must be an integer of at least 2, as a 3-2 compressor can't reduce 2 bits to 1")
    if not isinstance(columns, dict) or not columns:
        raise PlanError("COLUMNS must map weights to lists of partial products")
    seen = set()
    for weight, bits in columns.items():
        if not isinstance(weight, int) or weight < 1 or weight & (weight - 1):
            raise PlanError(f"column weight {weight!r} is no power of two")
        if not isinstance(bits, list) or not bits:
            raise PlanError(f"column {weight} holds no list of partial products")
        for bit in bits:
            match = PARTIAL_PRODUCT.fullmatch(str(bit))
            if match is None:
                raise PlanError(f"column {weight}: {bit!r} is no partial product ppI_J")
            if 2 ** (int(match.group(1)) + int(match.group(2))) != weight:
                raise PlanError(f"column {weight}: {bit} has weight 2^({match.group(1)}+{match.group(2)})")
            if bit in seen:
                raise PlanError(f"partial product {bit} is in the plan twice")
            seen.add(bit)
    return roles


# Reduction

def reduce_columns(columns, height, half_adder=False, order=("compressor",), compressor42=False):
    """Compress each column to the height; return the adders and the bits left by weight.

    A 4:2 compressor takes four partial products where it fits, with its carry in tied to 0, and the 3-2
    compressions take the roles of order in turn.
    """
    left = {weight: [("input", bit) for bit in bits] for weight, bits in columns.items()}
    adders = []
    turn = 0
    weight = min(left)
    while weight <= max(left):
        column = left.get(weight, [])
        while len(column) > height:
            # Use a half adder where one bit too many is left, as a compressor would take the column below the
            # height, but only where the bits it leaves are adder outputs: a partial product must not reach
            # an output uncompressed
            inputs_held = sum(1 for bit in column if bit[0] == "input")
            if compressor42 and inputs_held >= 4 and len(column) >= height + 3:
                role = "compressor42"
            elif half_adder and len(column) == height + 1 and len(column) - inputs_held >= height - 1:
                role = "half_adder"
            else:
                role = order[turn % len(order)]
                turn += 1

            # Partial products stand first in a column, so a 4:2 compressor takes four of them
            size = 4 if role == "compressor42" else ROLES[role]
            taken, column[:size] = column[:size], []
            if role == "compressor42":
                taken.append(TIED_LOW)
            index = len(adders)
            adders.append((role, weight, taken))
            column.append((role, index, "SUM"))
            left.setdefault(weight * 2, []).extend((role, index, carry) for carry in CARRIES[role])
        weight *= 2
    return adders, {weight: bits for weight, bits in sorted(left.items()) if bits}


# Polarity

def inverters(source, target, passing):
    """Count the inverters between a net and an input pin that needs the target polarity.

    A source of None is a tie, which gives either polarity and needs only the x4 driver of a pass-through input.
    """
    if source is None:
        return 1 if passing else 0
    if passing:
        return 1 if source != target else 2
    return 0 if source == target else 1


def tie_output(value, target, passing):
    """Return the tie output that holds an input pin at a logical value in a cell worked at the target polarity.

    A pass-through input takes the tie through an x4 inverter, so it takes the other output.
    """
    level = value if target else 1 - value
    if passing:
        level = 1 - level
    return "HI" if level else "LO"


def choose_polarity(cell, pins, sources):
    """Return the input polarity of an adder that needs the fewest inverters, and their count."""
    choices = (True, False) if cell.self_dual else (True,)
    counts = {target: sum(inverters(source, target, pin in cell.passing) for pin, source in zip(pins, sources))
              for target in choices}
    target = min(choices, key=counts.get)
    return target, counts[target]


def build(module, roles, columns, height, command, order=("compressor",)):
    """Return the netlist text of the block and its port list with weights."""
    adders, left = reduce_columns(columns, height, "half_adder" in roles, order, "compressor42" in roles)
    buffered = "buffer" in roles

    # Output names, and with a tie in the plan the empty positions of the columns that end short
    names = {}
    outputs = []
    filled = []
    weight = min(left)
    while weight <= max(left):
        bits = left.get(weight, [])
        for position, bit in enumerate(bits):
            names[bit] = f"w{weight}_{position}"
            outputs.append((names[bit], weight))
        if "tie" in roles:
            for position in range(len(bits), height):
                filled.append(f"w{weight}_{position}")
                outputs.append((filled[-1], weight))
        weight *= 2
    inputs = [(bit, weight) for weight, bits in sorted(columns.items()) for bit in bits]

    # A partial product that no cell takes leaves through a buffer, as a port can't drive another port
    passed = [(bit, names[bit]) for bits in left.values() for bit in bits if bit[0] == "input"]
    if passed and not buffered:
        raise PlanError(f"partial product {passed[0][0][1]} reaches output {passed[0][1]} uncompressed, "
                        f"and the plan names no buffer to carry it there")

    # A tie output is no driver, so a tied position leaves through the buffer, whose input must be a gate
    if filled and not buffered:
        raise PlanError(f"output {filled[0]} is tied to 0, and the plan names no buffer to carry the tie to it")
    if filled and roles["buffer"].passing:
        raise PlanError(f"output {filled[0]} is tied to 0, but input {roles['buffer'].passing[0]} of buffer "
                        f"{roles['buffer'].name} is pass-through, and a tie output drives only gates")

    def base(bit):
        if bit[0] == "input":
            return bit[1]
        if buffered:
            return f"{LABELS[bit[0]]}{bit[1]}_{bit[2].lower()}"
        return names.get(bit, f"{LABELS[bit[0]]}{bit[1]}_{bit[2].lower()}")

    def net(bit, true):
        return base(bit) if true else f"{base(bit)}_n"

    ports = {name for name, _weight in inputs + outputs}
    wires = []
    tie = []

    def instance(role, label, pins):
        wires.extend(value for value in pins.values() if value not in ports and value not in wires)
        connections = ", ".join(f".{pin}({value})" for pin, value in list(pins.items()) + [(s, s) for s in SUPPLIES])
        return f"    {roles[role].name} {label} ({connections});"

    def tie_net(output):
        if not tie:
            tie.append(instance("tie", "tie", {"HI": "tie_hi", "LO": "tie_lo"}))
        return f"tie_{output.lower()}"

    # Adders, each fed at the polarity that needs the fewest inverters
    # A self-dual cell fed inverted inputs gives inverted outputs, so one x4 inverter both drives a pass-through
    # input and flips its polarity. A cell that is not self-dual, such as a half adder, is fed true inputs.
    polarity = {("input", bit): True for bit, _weight in inputs}
    polarity[TIED_LOW] = None
    body = []
    for index, (role, weight, taken) in enumerate(adders):
        cell = roles[role]
        label = f"{LABELS[role]}{index}"
        pins_in = cell.inputs
        target, count = choose_polarity(cell, pins_in, [polarity[bit] for bit in taken])
        bits = " ".join(base(bit) for bit in taken if bit != TIED_LOW)
        tied = [pin for pin, bit in zip(pins_in, taken) if bit == TIED_LOW]
        body.append(f"    // {label}: column {weight}, bits {bits}{''.join(f', {pin} tied' for pin in tied)}, "
                    f"taken {'true' if target else 'inverted'} through {count} inverters")
        pins = {}
        for pin, bit in zip(pins_in, taken):
            # Unused carry input, held at 0 in the polarity that the cell is worked in
            if bit == TIED_LOW:
                source = tie_net(tie_output(bit[1], target, pin in cell.passing))
                if pin in cell.passing:
                    pins[pin] = f"{label}_{pin.lower()}_x4"
                    body.append(instance("driver", f"drv_{label}_{pin.lower()}", {"A": source, "Y": pins[pin]}))
                else:
                    pins[pin] = source
                continue

            source = net(bit, polarity[bit])
            if pin in cell.passing:
                if polarity[bit] == target:
                    body.append(instance("inverter", f"inv_{base(bit)}", {"A": source, "Y": net(bit, not target)}))
                    source = net(bit, not target)
                pins[pin] = f"{net(bit, target)}_x4"
                body.append(instance("driver", f"drv_{base(bit)}", {"A": source, "Y": pins[pin]}))
            else:
                if polarity[bit] != target:
                    body.append(instance("inverter", f"inv_{base(bit)}", {"A": source, "Y": net(bit, target)}))
                pins[pin] = net(bit, target)
        for output, pin in (("SUM", cell.sum), ("CARRY", cell.carry), ("COUT", cell.cout)):
            if pin is not None:
                polarity[(role, index, output)] = target
                pins[pin] = net((role, index, output), target)
        body.append(instance(role, label, pins))
        body.append("")

    # Block outputs in true polarity
    restored = [bit for bits in left.values() for bit in bits if not polarity[bit]]
    if buffered:
        # A bit from a pass-gate output leaves through the strong buffer, restored first or not, so that the
        # output stage does not change with the polarity that the tracker chose
        body.append("    // Outputs, each through a buffer")
        named = {name: bit for bit, name in names.items()}
        for name, _weight in outputs:
            if name in filled:
                buffer = roles["buffer"]
                source = tie_net(tie_output(0, True, False))
                body.append(instance("buffer", f"buf_{name}", {buffer.inputs[0]: source, buffer.sum: name}))
                continue
            bit = named[name]
            if bit in restored:
                body.append(instance("inverter", f"inv_{base(bit)}", {"A": net(bit, False), "Y": net(bit, True)}))
            if bit[0] == "input":
                role = "buffer"
            else:
                cell = roles[bit[0]]
                pin = {"SUM": cell.sum, "CARRY": cell.carry, "COUT": cell.cout}[bit[2]]
                role = "strong_buffer" if pin in cell.weak else "buffer"
            buffer = roles[role]
            body.append(instance(role, f"buf_{names[bit]}", {buffer.inputs[0]: net(bit, True), buffer.sum: names[bit]}))
    elif restored:
        body.append("    // Inverted outputs restored")
        for bit in restored:
            body.append(instance("inverter", f"inv_{base(bit)}", {"A": net(bit, False), "Y": net(bit, True)}))
    else:
        body = body[:-1]
    if tie:
        body = ["    // Tie", *tie, ""] + body

    # Identity of the weighted sums
    def weighted(ports):
        groups = {}
        for name, weight in ports:
            groups.setdefault(weight, []).append(name)
        return " + ".join(f"{weight}*({' + '.join(group)})" if len(group) > 1 else f"{weight}*{group[0]}"
                          for weight, group in sorted(groups.items()))

    identity = f"{weighted(outputs)} = {weighted(inputs)}"
    port_names = [name for name, _ in inputs] + [name for name, _ in outputs] + SUPPLIES
    counts = {cell.name: sum(1 for line in body if line.startswith(f"    {cell.name} ")) for cell in roles.values()}
    lines = [
        f"// Generated by python {command}; change the plan and run it again",
        f"// Column compression block {module}: columns {', '.join(str(weight) for weight in sorted(columns))}",
        "// Identity, sum over outputs of bit x weight = sum over inputs of bit x weight:",
        f"//   {identity}",
        f"// Cells: {', '.join(f'{count} {cell}' for cell, count in counts.items())}",
        *([f"// Tied to 0: {', '.join(filled)}"] if filled else []),
        "",
        f"module {module} ({', '.join(port_names)});",
        *[f"    input {name};  // weight {weight}" for name, weight in inputs],
        *[f"    output {name};  // weight {weight}" for name, weight in outputs],
        *[f"    inout {name};" for name in SUPPLIES],
        "",
        *[f"    wire {name};" for name in wires],
        "",
        *body,
        "endmodule",
        "",
    ]
    return "\n".join(lines), inputs, outputs, identity, counts


def testbench_frame(module, title, registers, outputs, connections, total, stimulus, failure, every, summary,
                    complaint):
    """Return a testbench that applies total vectors and compares the outputs' weighted sum with expected.

    registers declares the stimulus, stimulus sets it and expected from index, failure is the line
    that reports a mismatch, summary the closing count and complaint the message of the fatal stop.
    """
    got = " + ".join(f"{weight} * {name}" for name, weight in outputs)
    lines = [
        f"// Generated by python {title[0]}; change the plan and run it again",
        f"// {title[1]}",
        "`timescale 1ns/1ps",
        "",
        f"module {module}_tb;",
        "    supply1 VPWR;",
        "    supply0 VGND;",
        *registers,
        *[f"    wire {name};" for name, _weight in outputs],
        "    integer index, expected, got, passed, failed;",
        "",
        f"    {module} block ({', '.join(connections)});",
        "",
        "    initial begin",
        "        passed = 0;",
        "        failed = 0;",
        f"        $display(\"{module}: applying {total} {every[1]}\");",
        f"        for (index = 0; index < {total}; index = index + 1) begin",
        *stimulus,
        f"            got = {got};",
        "            // An unknown or floating output counts as a mismatch",
        f"            if (^{{{', '.join(name for name, _weight in outputs)}}} === 1'bx || got !== expected) begin",
        "                failed = failed + 1;",
        failure,
        "            end else begin",
        "                passed = passed + 1;",
        "            end",
        f"            if ((index + 1) % {every[0]} == 0)",
        f"                $display(\"%0d of {total} {every[2]} applied\", index + 1);",
        "        end",
        summary,
        f"        if (failed != 0 || passed != {total})",
        f"            $fatal(1, \"{module}: {complaint}\");",
        "        $finish;",
        "    end",
        "endmodule",
        "",
    ]
    return "\n".join(lines)


def supply_connections(outputs):
    return [f".{name}({name})" for name, _weight in outputs] + [f".{supply}({supply})" for supply in SUPPLIES]


def testbench(module, inputs, outputs, command):
    """Return an exhaustive testbench comparing the weighted sums."""
    count = len(inputs)
    total = 2 ** count
    expected = " + ".join(f"{weight} * vector[{position}]" for position, (_name, weight) in enumerate(inputs))
    connections = [f".{name}(vector[{position}])" for position, (name, _weight) in enumerate(inputs)]
    return testbench_frame(
        module, (command, f"Exhaustive testbench of {module}: every input vector, weighted sums compared"),
        [f"    reg [{count - 1}:0] vector;"], outputs, connections + supply_connections(outputs), total,
        ["            vector = index;", "            #10;", f"            expected = {expected};"],
        "                $display(\"FAIL vector %b: inputs weigh %0d, outputs weigh %0d\", vector, expected, got);",
        (max(1, total // 8), "input vectors", "vectors"),
        "        $display(\"%0d passed, %0d failed\", passed, failed);", "weighted sums differ")


def operand_widths(inputs):
    """Return the widths of a and b when the inputs are every partial product of a multiplier, else None."""
    pairs = {tuple(int(index) for index in PARTIAL_PRODUCT.fullmatch(name).groups()) for name, _weight in inputs}
    width_a = 1 + max(first for first, _second in pairs)
    width_b = 1 + max(second for _first, second in pairs)
    if pairs != set(itertools.product(range(width_a), range(width_b))):
        return None
    return width_a, width_b


def product_testbench(module, inputs, outputs, command, width_a, width_b):
    """Return a testbench that forms ppI_J = a[I] & b[J] for every a, b pair and compares the rows with a * b."""
    total = 2 ** (width_a + width_b)
    connections = [f".{name}(a[{name[2:].split('_')[0]}] & b[{name.split('_')[1]}])" for name, _weight in inputs]
    return testbench_frame(
        module, (command, f"Product testbench of {module}: every a, b pair, the weighted rows compared with a * b"),
        [f"    reg [{width_a - 1}:0] a;", f"    reg [{width_b - 1}:0] b;"], outputs,
        connections + supply_connections(outputs), total,
        [f"            a = index % {2 ** width_a};", f"            b = index / {2 ** width_a};", "            #10;",
         "            expected = a * b;"],
        "                $display(\"FAIL a %0d, b %0d: a * b is %0d, the rows weigh %0d\", a, b, expected, got);",
        (2 ** width_a * max(1, 2 ** width_b // 4), "a, b pairs", "pairs"),
        f"        $display(\"%0d of {total} products right, %0d wrong\", passed, failed);", "products differ")


def main(arguments=None):
    """Write the block netlist of a plan, and optionally its testbench."""
    parser = argparse.ArgumentParser(prog=f"python {SCRIPT}", description=__doc__)
    parser.add_argument("plan")
    parser.add_argument("out")
    parser.add_argument("--testbench", help="also write an exhaustive testbench to this file")
    parser.add_argument("--cells", default=str(ROOT / "cells"), help="folder of the cell schematics")
    parser.add_argument("--models", default=str(ROOT / "verilog"), help="folder of the cell Verilog models")
    options = parser.parse_args(arguments)

    command = " ".join([SCRIPT, options.plan, options.out] + (["--testbench", options.testbench] if options.testbench else []))
    try:
        module, cells, columns, height, order = load_plan(options.plan)
        print(f"generate: plan {options.plan}, module {module}", flush=True)
        roles = check_plan(module, cells, columns, height, options.cells, options.models, order)
        text, inputs, outputs, identity, counts = build(module, roles, columns, height, command, order)
    except PlanError as error:
        print(f"generate: error: {error}", file=sys.stderr)
        return 1

    Path(options.out).write_text(text)
    print(f"generate: wrote {options.out}: {', '.join(f'{count} {cell}' for cell, count in counts.items())}", flush=True)
    print(f"generate: {len(inputs)} inputs, {len(outputs)} outputs; {identity}", flush=True)
    tied = [line for line in text.splitlines() if line.startswith("// Tied to 0: ")]
    if tied:
        print(f"generate: tied to 0: {tied[0].split(': ', 1)[1]}", flush=True)
    if options.testbench:
        # A plan of every partial product of a multiplier gets the product testbench
        widths = operand_widths(inputs)
        if widths:
            text = product_testbench(module, inputs, outputs, command, *widths)
        else:
            text = testbench(module, inputs, outputs, command)
        Path(options.testbench).write_text(text)
        print(f"generate: wrote {options.testbench}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())

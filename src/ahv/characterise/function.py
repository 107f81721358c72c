"""Liberty functions and timing senses"""

import re
from collections import namedtuple
from itertools import product
from pathlib import Path

from liberty.boolean_functions import parse_boolean_function
from sympy import Symbol

from ahv.model import TOKEN, Function, ModelError, read_function

Model = namedtuple("Model", "name inputs outputs function liberty")

# A tie output is a lone constant, which Liberty writes as "1" or "0"
CONSTANT = re.compile(r"1'b[01]|[01]")


class FunctionError(ValueError):
    """A model or expression that can't be read."""


def tokens(text):
    """Split a Verilog expression into names and operators."""
    found = []
    position = 0
    text = text.rstrip()
    while position < len(text):
        match = TOKEN.match(text, position)
        if match is None:
            raise FunctionError(f"can't read {text[position:]!r} in {text!r}")
        if match.group("constant"):
            raise FunctionError(f"constant {match.group('constant')} in {text!r}; write the function without it")
        operator = match.group("operator")
        found.append(match.group("name") or ("!" if operator == "~" else operator))
        position = match.end()
    return found


class Expression:
    """A Boolean expression of ! & ^ | and parentheses, in Verilog precedence."""

    LEVELS = ("|", "^", "&")

    def __init__(self, text):
        self.text = text
        self.items = tokens(text)
        if not self.items:
            raise FunctionError("empty expression")
        self.position = 0
        self.tree = self._binary(0)
        if self.position != len(self.items):
            raise FunctionError(f"unexpected {self.items[self.position]!r} in {text!r}")

    def _peek(self):
        return self.items[self.position] if self.position < len(self.items) else None

    def _binary(self, level):
        if level == len(self.LEVELS):
            return self._unary()
        node = self._binary(level + 1)
        while self._peek() == self.LEVELS[level]:
            self.position += 1
            node = (self.LEVELS[level], node, self._binary(level + 1))
        return node

    def _unary(self):
        item = self._peek()
        if item is None:
            raise FunctionError(f"expression {self.text!r} ends early")
        self.position += 1
        if item == "!":
            return ("!", self._unary())
        if item == "(":
            node = self._binary(0)
            if self._peek() != ")":
                raise FunctionError(f"unbalanced parentheses in {self.text!r}")
            self.position += 1
            return node
        if item in "&|^)":
            raise FunctionError(f"unexpected {item!r} in {self.text!r}")
        return ("name", item)

    def names(self):
        found = []

        def walk(node):
            if node[0] == "name":
                if node[1] not in found:
                    found.append(node[1])
            else:
                for child in node[1:]:
                    walk(child)
        walk(self.tree)
        return found

    def liberty(self):
        """Return the expression in Liberty function syntax."""
        def walk(node, outer):
            kind = node[0]
            if kind == "name":
                return node[1]
            if kind == "!":
                return "!" + walk(node[1], "!")
            text = walk(node[1], kind) + kind + walk(node[2], kind)
            return text if outer in (None, kind) else f"({text})"
        return walk(self.tree, None)


def read_model(path, cell):
    """Read a cell's Verilog model: its truth table and each output's function in Liberty syntax."""
    try:
        function = read_function(Path(path), cell)
    except ModelError as error:
        raise FunctionError(str(error)) from error
    liberty = {}
    for output, text in function.expressions.items():
        constant = CONSTANT.fullmatch(text.strip())
        if constant:
            liberty[output] = constant.group(0)[-1]
            continue
        expression = Expression(text)
        wires = [name for name in expression.names() if name not in function.inputs]
        if wires:
            raise FunctionError(f"{cell}: {output} reads {' '.join(wires)}, which Liberty can't name")
        liberty[output] = expression.liberty()
    return Model(cell, function.inputs, function.outputs, function, liberty)


def value(model, output, state):
    """Return an output's value in an input state."""
    vector = tuple(state[name] for name in model.inputs)
    return model.function.table[vector][model.outputs.index(output)]


def states(inputs):
    """Every input state, the first input as the most significant bit."""
    return [dict(zip(inputs, bits)) for bits in product((0, 1), repeat=len(inputs))]


def sense(model, pin, output):
    """Return the Liberty timing sense of pin to output, or None where it has no effect."""
    rises = falls = False
    for state in states(model.inputs):
        if state[pin]:
            continue
        before = value(model, output, state)
        after = value(model, output, {**state, pin: 1})
        rises |= after > before
        falls |= after < before
    if rises and falls:
        return "non_unate"
    if rises:
        return "positive_unate"
    if falls:
        return "negative_unate"
    return None


def transitions(model, pin, output, edge):
    """List the side states in which an input edge moves the output, with the output edge.

    edge is "rise" or "fall" of the input; each item is (side state, output edge).
    """
    start = 0 if edge == "rise" else 1
    found = []
    others = [name for name in model.inputs if name != pin]
    for side in states(others):
        before = value(model, output, {**side, pin: start})
        after = value(model, output, {**side, pin: 1 - start})
        if before != after:
            found.append((side, "rise" if after else "fall"))
    return found


def model_from_liberty(library, cell):
    """Build a cell's model from a Liberty file: input pins, and each output's function."""
    groups = [group for group in library.get_groups("cell") if str(group.args[0]).strip('"') == cell]
    if len(groups) != 1:
        raise FunctionError(f"the Liberty holds {len(groups)} cells {cell}, expected one")
    inputs, outputs, liberty = [], [], {}
    for pin in groups[0].get_groups("pin"):
        name = str(pin.args[0]).strip('"')
        direction = str(pin["direction"]).strip('"')
        if direction == "input":
            inputs.append(name)
        elif direction == "output":
            if pin["function"] is None:
                raise FunctionError(f"{cell}: output {name} has no function in the Liberty")
            outputs.append(name)
            liberty[name] = str(pin["function"]).strip('"')
        else:
            raise FunctionError(f"{cell}: pin {name} is {direction}, which the characteriser can't drive")
    try:
        expressions = {output: parse_boolean_function(text) for output, text in liberty.items()}
    except Exception as error:
        raise FunctionError(f"{cell}: can't read a Liberty function: {error}") from None
    table = {}
    for vector in product((0, 1), repeat=len(inputs)):
        values = {Symbol(name): bool(bit) for name, bit in zip(inputs, vector)}
        table[vector] = tuple(int(bool(expressions[output].subs(values))) for output in outputs)
    return Model(cell, inputs, outputs, Function(inputs, outputs, table, liberty), liberty)

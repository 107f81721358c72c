"""Cell functions from the Verilog models"""

import re
from collections import namedtuple
from itertools import product
from pathlib import Path

Model = namedtuple("Model", "name inputs outputs supplies functions")

SUPPLIES = ("VPWR", "VGND")
TOKEN = re.compile(r"\s*(?:(?P<name>[A-Za-z_]\w*)|(?P<op>[!~&|^()]))")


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
        found.append(match.group("name") or ("!" if match.group("op") == "~" else match.group("op")))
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

    def value(self, bits):
        def walk(node):
            kind = node[0]
            if kind == "name":
                if node[1] not in bits:
                    raise FunctionError(f"no value for {node[1]} in {self.text!r}")
                return bool(bits[node[1]])
            if kind == "!":
                return not walk(node[1])
            left, right = walk(node[1]), walk(node[2])
            return {"&": left and right, "|": left or right, "^": left != right}[kind]
        return int(walk(self.tree))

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
    """Read a cell's Verilog model: its inputs, outputs and assign statements."""
    path = Path(path)
    if not path.is_file():
        raise FunctionError(f"{cell}: no Verilog model {path}")
    text = re.sub(r"//.*", "", path.read_text())
    text = re.sub(r"specify.*?endspecify", "", text, flags=re.S)
    header = re.search(rf"\bmodule\s+{re.escape(cell)}\s*\(([^)]*)\)\s*;", text)
    if header is None:
        raise FunctionError(f"{cell}: {path} has no module {cell}")
    ports = [port.strip() for port in header.group(1).split(",") if port.strip()]
    directions = dict()
    for kind, names in re.findall(r"\b(input|output|inout)\s+([^;]+);", text):
        for name in names.split(","):
            directions[name.strip()] = kind
    missing = [port for port in ports if port not in directions]
    if missing:
        raise FunctionError(f"{cell}: no direction for {' '.join(missing)} in {path}")
    inputs = [port for port in ports if directions[port] == "input"]
    outputs = [port for port in ports if directions[port] == "output"]
    supplies = [port for port in ports if directions[port] == "inout"]
    functions = {}
    for output, expression in re.findall(r"\bassign\s+(\w+)\s*=\s*([^;]+);", text):
        if output not in outputs:
            raise FunctionError(f"{cell}: assign to {output}, which is no output")
        functions[output] = Expression(expression)
        unknown = [name for name in functions[output].names() if name not in inputs]
        if unknown:
            raise FunctionError(f"{cell}: {output} reads {' '.join(unknown)}, which are no inputs")
    without = [output for output in outputs if output not in functions]
    if without:
        raise FunctionError(f"{cell}: no assign for {' '.join(without)}")
    return Model(cell, inputs, outputs, supplies, functions)


def states(inputs):
    """Every input state, the first input as the most significant bit."""
    return [dict(zip(inputs, bits)) for bits in product((0, 1), repeat=len(inputs))]


def sense(model, pin, output):
    """Return the Liberty timing sense of pin to output, or None where it has no effect."""
    rises = falls = False
    for state in states(model.inputs):
        if state[pin]:
            continue
        before = model.functions[output].value(state)
        after = model.functions[output].value({**state, pin: 1})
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
        before = model.functions[output].value({**side, pin: start})
        after = model.functions[output].value({**side, pin: 1 - start})
        if before != after:
            found.append((side, "rise" if after else "fall"))
    return found

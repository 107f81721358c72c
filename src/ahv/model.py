"""Cell functions from the Verilog models"""

import itertools
import re
from collections import namedtuple
from pathlib import Path

from ahv.views.lef import LefError, read_directions

NAME = r"[A-Za-z_]\w*"
TOKEN = re.compile(r"\s*(?:(?P<name>[A-Za-z_]\w*)|(?P<constant>1'b[01]|[01])\b|(?P<operator>[()&|^~!]))")

Function = namedtuple("Function", "inputs outputs table expressions")


class ModelError(Exception):
    """A Verilog model whose function can't be read."""


def translate(expression, known, where):
    """Return a Python expression for a one-bit Verilog expression of known names."""
    words = []
    position = 0
    expression = expression.rstrip()
    while position < len(expression):
        token = TOKEN.match(expression, position)
        if token is None:
            raise ModelError(f"{where}: can't read {expression[position:].strip()!r} in {expression.strip()!r}")
        position = token.end()
        if token.group("name"):
            if token.group("name") not in known:
                raise ModelError(f"{where}: {token.group('name')} is no input or assigned wire")
            words.append(token.group("name"))
        elif token.group("constant"):
            words.append(token.group("constant")[-1])
        else:
            # Bitwise NOT of a one-bit value, masked after evaluation, stands for both ! and ~
            words.append({"!": "~"}.get(token.group("operator"), token.group("operator")))
    text = " ".join(words)
    try:
        return compile(text, where, "eval")
    except SyntaxError:
        raise ModelError(f"{where}: can't read {expression.strip()!r}") from None


def read_function(path, cell):
    """Return the inputs, the outputs and the truth table of a cell's Verilog model."""
    path = Path(path)
    try:
        directions = read_directions(path, cell)
    except LefError as error:
        raise ModelError(str(error)) from error
    inputs = [port for port, kind in directions.items() if kind == "INPUT"]
    outputs = [port for port, kind in directions.items() if kind == "OUTPUT"]

    # Continuous assignments of the module body
    text = re.sub(r"//[^\n]*|/\*.*?\*/", " ", path.read_text(), flags=re.S)
    body = re.search(rf"\bmodule\s+{re.escape(cell)}\b.*?;(.*?)\bendmodule\b", text, re.S).group(1)
    assigns = {}
    for target, expression in re.findall(rf"\bassign\s+({NAME})\s*=\s*([^;]*);", body):
        if target in inputs:
            raise ModelError(f"{cell}: {path} assigns the input {target}")
        if target in assigns:
            raise ModelError(f"{cell}: {path} assigns {target} twice")
        assigns[target] = expression
    unassigned = [port for port in outputs if port not in assigns]
    if unassigned:
        raise ModelError(f"{cell}: {path} assigns no {' '.join(unassigned)}")
    known = set(inputs) | set(assigns)
    codes = {target: translate(expression, known, f"{path}: assign {target}") for target, expression in assigns.items()}

    # Truth table, wires evaluated once their names are known
    table = {}
    for vector in itertools.product((0, 1), repeat=len(inputs)):
        values = dict(zip(inputs, vector))
        pending = dict(codes)
        while pending:
            ready = [target for target, code in pending.items() if set(code.co_names) <= set(values)]
            if not ready:
                raise ModelError(f"{cell}: the assignments of {' '.join(pending)} in {path} form a loop")
            for target in ready:
                values[target] = eval(pending.pop(target), {"__builtins__": {}}, values) & 1
        table[vector] = tuple(values[port] for port in outputs)
    return Function(inputs, outputs, table, {port: assigns[port].strip() for port in outputs})


def self_dual(function):
    """Return whether inverting every input inverts every output."""
    return all(function.table[tuple(1 - bit for bit in vector)] == tuple(1 - bit for bit in result)
               for vector, result in function.table.items())

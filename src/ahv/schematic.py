"""Schematic reader"""

from collections import namedtuple
from pathlib import Path

from ahv import tech

DEVICES = (tech.NFET, tech.PFET)

Device = namedtuple("Device", "name drain gate source bulk model")
Subckt = namedtuple("Subckt", "title ports devices")


class SchematicError(ValueError):
    """A schematic that can't be read."""


def statements(path):
    """Return the numbered statements of a SPICE file, continuations joined, comments apart."""
    found = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        line = line.split("$", 1)[0].rstrip()
        if line.startswith("+") and found and not found[-1][1].startswith("*"):
            found[-1] = (found[-1][0], found[-1][1] + " " + line[1:])
        elif line.strip():
            found.append((number, line.strip()))
    return found


def read_subckt(path, cell):
    """Return the title, ports and transistors of the one subcircuit in a cell's schematic."""
    path = Path(path)
    if not path.is_file():
        raise SchematicError(f"{cell}: no schematic {path}")
    title = None
    ports = None
    devices = []
    ended = False
    for number, line in statements(path):
        words = line.split()
        head = words[0].lower()
        where = f"{path}:{number}"

        # Title comment, as '* CELL FUNCTION'
        if line.startswith("*"):
            words = line.lstrip("*").split()
            if title is None and ports is None and len(words) >= 2 and words[0] == cell:
                title = " ".join(words[1:])
            continue
        if ended:
            raise SchematicError(f"{where}: line after .ends: {line}")

        # Subcircuit header and end
        if head == ".subckt":
            if ports is not None or len(words) < 2 or words[1] != cell:
                raise SchematicError(f"{cell}: {path} has no .subckt {cell} line (read: {line})")
            ports = [word for word in words[2:] if "=" not in word]
            continue
        if head == ".ends":
            if ports is None:
                raise SchematicError(f"{where}: .ends before .subckt {cell}")
            ended = True
            continue
        if ports is None:
            raise SchematicError(f"{where}: line before .subckt {cell}: {line}")

        # Transistors: name, drain, gate, source, bulk, model, parameters
        if head[0] not in "xm":
            raise SchematicError(f"{where}: unparsed schematic line: {line}")
        nodes = [word for word in words[1:] if "=" not in word]
        if len(nodes) != 5 or nodes[4] not in DEVICES:
            raise SchematicError(f"{where}: not a thick-oxide transistor with drain, gate, source, bulk "
                                 f"and model: {line}")
        devices.append(Device(words[0], *nodes))

    if ports is None:
        raise SchematicError(f"{cell}: {path} has no .subckt {cell} line")
    if not ended:
        raise SchematicError(f"{path}: .subckt {cell} has no .ends")
    return Subckt(title, ports, devices)

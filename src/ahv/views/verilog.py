"""Verilog models with specify delays"""

import argparse
import re
import sys
from pathlib import Path

from ahv.characterise.liberty import LibertyError, find_cell, name_of, read_library

COMMAND = "python -m ahv.views.verilog"

# Table entry of every specify delay: the third input slew and the third output load
SLEW_INDEX = 2
LOAD_INDEX = 2
TIMESCALE = "`timescale 1ns/1ps"


class VerilogError(ValueError):
    """A model or Liberty file that can't give the delays."""


def entry(timing, kind, where):
    """Return the delay (ns) of one table at the stated entry."""
    groups = timing.get_groups(kind)
    if len(groups) != 1:
        raise VerilogError(f"{where}: {len(groups)} {kind} tables, expected one")
    try:
        values = groups[0].get_array("values")
    except (ValueError, AttributeError) as error:
        raise VerilogError(f"{where}: a garbled {kind} table: {error}") from None
    if values.ndim != 2 or values.shape[0] <= SLEW_INDEX or values.shape[1] <= LOAD_INDEX:
        raise VerilogError(f"{where}: {kind} table of shape {values.shape} has no entry "
                           f"{SLEW_INDEX},{LOAD_INDEX}")
    return float(values[SLEW_INDEX][LOAD_INDEX])


def delays(library, cell):
    """Return (input, output, rise, fall) of every arc of a cell."""
    found = {}
    for pin in find_cell(library, cell).get_groups("pin"):
        output = name_of(pin)
        for timing in pin.get_groups("timing"):
            related = str(timing["related_pin"]).strip('"')
            where = f"{cell} {related} to {output}"
            rise, fall = entry(timing, "cell_rise", where), entry(timing, "cell_fall", where)

            # Keep the slower of the two senses of a non-unate arc
            if (related, output) in found:
                rise, fall = max(rise, found[(related, output)][0]), max(fall, found[(related, output)][1])
            found[(related, output)] = (rise, fall)
    return [(related, output, rise, fall) for (related, output), (rise, fall) in found.items()]


def with_specify(text, cell, arcs, source):
    """Return a model's text with its specify block written anew."""
    text = re.sub(r"(\n[ \t]*)*\n[ \t]*// Path delays[^\n]*\n[ \t]*specify.*?endspecify[ \t]*\n", "\n", text,
                  flags=re.S)
    text = re.sub(rf"^{re.escape(TIMESCALE)}\n", "", text, flags=re.M)
    if re.search(r"\bspecify\b", text):
        raise VerilogError(f"{cell}: a specify block that this writer did not write")
    lines = text.splitlines()
    if lines and lines[0].startswith("//"):
        lines.insert(1, TIMESCALE)
    else:
        lines.insert(0, TIMESCALE)
    if arcs:
        try:
            end = max(index for index, line in enumerate(lines) if line.strip() == "endmodule")
        except ValueError:
            raise VerilogError(f"{cell}: no endmodule") from None
        block = ["", f"    // Path delays in ns from {source}, table entry {SLEW_INDEX},{LOAD_INDEX}; "
                     f"written by {COMMAND}", "    specify"]
        block += [f"        ({related} => {output}) = ({rise:.4f}, {fall:.4f});"
                  for related, output, rise, fall in arcs]
        block.append("    endspecify")
        lines[end:end] = block
    return "\n".join(lines) + "\n"


def main(arguments=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description=__doc__)
    parser.add_argument("liberty", help="the typical corner's Liberty file")
    parser.add_argument("models", help="folder of the Verilog models")
    parser.add_argument("out", help="folder to write the models with delays")
    parser.add_argument("cells", nargs="+")
    options = parser.parse_args(arguments)
    try:
        library = read_library(options.liberty)
        Path(options.out).mkdir(parents=True, exist_ok=True)
        for cell in options.cells:
            path = Path(options.models) / f"{cell}.v"
            if not path.is_file():
                raise VerilogError(f"{cell}: no Verilog model {path}")
            text = path.read_text()
            has_output = re.search(r"^\s*output\b", text, re.M)
            has_input = re.search(r"^\s*input\b", text, re.M)
            arcs = delays(library, cell) if has_output else []
            if has_output and has_input and not arcs:
                raise VerilogError(f"{cell}: the Liberty has no arc for a cell with inputs and outputs")
            source = f"{Path(options.liberty).name}"
            (Path(options.out) / f"{cell}.v").write_text(with_specify(text, cell, arcs, source))
            print(f"verilog: wrote {Path(options.out) / (cell + '.v')} with {len(arcs)} path delays")
    except (VerilogError, LibertyError) as error:
        print(f"verilog: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

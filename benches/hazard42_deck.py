"""Hazard deck of the 4:2 compressor"""

import sys
from pathlib import Path

INPUTS = ["X1", "X2", "X3", "X4", "CIN"]
OUTPUTS = ["SUM", "CARRY", "COUT"]
HOLD_NS = 6
EDGE_NS = 0.1
HEAVY_FF = 25.5
COPIES = (("light", "L"), ("heavy", "H"))
OUT = Path(__file__).with_name("hazard42.sp")


def changes():
    """Return a walk from state 0 that takes every single-input change of every state exactly once.

    Every state has as many changes out as in, so the walk closes (Hierholzer's method). The
    state is the inputs as bits, X1 the most significant, and the walk is the same on every run.
    """
    width = len(INPUTS)
    left = {state: [state ^ (1 << bit) for bit in range(width)] for state in range(2 ** width)}
    stack, walk = [0], []
    while stack:
        state = stack[-1]
        if left[state]:
            stack.append(left[state].pop())
        else:
            walk.append(stack.pop())
    walk.reverse()
    if len(walk) != width * 2 ** width + 1:
        raise ValueError(f"the walk takes {len(walk) - 1} changes, not {width * 2 ** width}")
    return walk


def source(index, walk):
    """Return the PWL source line of one input, wrapped at about 100 characters."""
    place = len(INPUTS) - 1 - index
    level = (walk[0] >> place) & 1
    points = [f"0 {'{vdd}' if level else '0'}"]
    for step, state in enumerate(walk[1:], start=1):
        bit = (state >> place) & 1
        if bit != level:
            start = step * HOLD_NS
            old, new = ("{vdd}" if level else "0"), ("{vdd}" if bit else "0")
            points.append(f"{start}n {old} {start + EDGE_NS:g}n {new}")
            level = bit
    words = f"Vs{index + 1} S{index + 1} 0 PWL({' '.join(points)})".split(" ")
    lines, line = [], ""
    for word in words:
        if line and len(line) + len(word) + 1 > 100:
            lines.append(line)
            line = "+ " + word
        else:
            line = f"{line} {word}" if line else word
    lines.append(line)
    return lines


def deck():
    walk = changes()
    ports = " ".join(INPUTS + OUTPUTS)
    count = len(walk) - 1
    lines = [
        "CARRY and COUT hazards of ahv_cmp42_1",
        "",
        "* Written by benches/hazard42_deck.py, which you run again after changing it.",
        "",
        "* Power the cells",
        "Vsupply VPWR 0 {vdd}",
        "",
    ]
    for name, suffix in COPIES:
        pins = [f"{port}{suffix}" for port in INPUTS + OUTPUTS]
        lines.append(f"* {name.capitalize()} copy: each output drives one ahv_inv_1"
                     + (f", beside {HEAVY_FF:g} fF, within 1% of the 30 fF max_capacitance" if name == "heavy" else ""))
        lines.append(f"x{name} {' '.join(pins)} VPWR 0 ahv_cmp42_1")
        for output in OUTPUTS:
            lines.append(f"x{name}{output.lower()} {output}{suffix} {output}{suffix}B VPWR 0 ahv_inv_1")
            if name == "heavy":
                lines.append(f"C{name}{output.lower()} {output}{suffix} 0 {HEAVY_FF:g}f")
        lines.append("")

    lines.append("* Drive every input of each copy through its own ahv_inv_1 and ahv_inv_4")
    for name, suffix in COPIES:
        for index, port in enumerate(INPUTS):
            lines.append(f"x{name}{index + 1}a S{index + 1} D{index + 1}{suffix} VPWR 0 ahv_inv_1")
            lines.append(f"x{name}{index + 1}b D{index + 1}{suffix} {port}{suffix} VPWR 0 ahv_inv_4")
    lines.append("")

    lines.append(f"* Apply every single-input change from every state, {HOLD_NS} ns apart, "
                 f"in the walk of hazard42_deck.py ({ports.split()[0]} the most significant bit)")
    for index in range(len(INPUTS)):
        lines += source(index, walk)
    end = len(walk) * HOLD_NS
    columns = []
    for _, suffix in COPIES:
        columns += [f"v({port.lower()}{suffix.lower()})" for port in INPUTS + OUTPUTS]
        columns += [f"v({output.lower()}{suffix.lower()}b)" for output in OUTPUTS]
    lines += [
        "",
        ".control",
        "set num_threads=1",
        "",
        "* Run all changes, with the step of hazard.sp",
        f'echo "hazard: {count} single-input changes, {HOLD_NS} ns apart, {end} ns, light and heavy copies"',
        f"tran 1p {end}n 0 20p",
        'echo "hazard: transient done"',
        "",
        "* Write the pin, output and driven-gate waveforms of both copies",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=9",
        f"wrdata hazard_waves.txt {' '.join(columns)} v(vpwr)",
        'echo "hazard: wrote hazard_waves.txt"',
        "",
        "* Record this run's processor time",
        "shell python3 $ROOT/benches/cpu_seconds.py hazard_cpu.txt",
        ".endc",
        "",
        ".end",
        "",
    ]
    return "\n".join(lines)


def main(argv):
    out = Path(argv[1]) if len(argv) > 1 else OUT
    out.write_text(deck())
    print(f"hazard42_deck: wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

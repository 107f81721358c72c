"""Swing of ahv_cmp32_1"""

import math
import os
import sys
from pathlib import Path

LEVELS_FILE = "swing_levels.txt"
COLUMNS = ["step", "x1", "x2", "x3", "sum", "carry", "xor12", "xnor12", "vpwr", "idd"]
NETS = ["sum", "carry", "xor12", "xnor12"]
STATES = range(8)

# Inputs come from ideal sources, so anything off a rail is a broken deck
INPUT_TOLERANCE = 0.01


class SwingError(Exception):
    pass


def expected_levels(x1, x2, x3):
    xor12 = x1 ^ x2
    return {
        "sum": (xor12 & (1 - x3)) | ((1 - xor12) & x3),
        "carry": (xor12 & x3) | ((1 - xor12) & x1),
        "xor12": xor12,
        "xnor12": 1 - xor12,
    }


def read_levels(path):
    path = Path(path)
    if not path.is_file():
        raise SwingError(f"no levels file at {path}")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split() != COLUMNS:
        raise SwingError(f"{path}: first line is not the column header {' '.join(COLUMNS)}")

    # Parse every row
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(COLUMNS):
            raise SwingError(f"{path} line {number}: {len(fields)} fields, expected {len(COLUMNS)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise SwingError(f"{path} line {number}: unreadable number in '{line}'") from None
        if not all(math.isfinite(value) for value in values):
            raise SwingError(f"{path} line {number}: value not finite in '{line}'")
        rows.append(dict(zip(COLUMNS, values)))
    if not rows:
        raise SwingError(f"{path}: no rows")
    return rows


def decode_state(row):
    supply = row["vpwr"]
    if supply <= 0:
        raise SwingError(f"step {row['step']:g}: supply reads {supply:g} V")
    bits = []
    for name in ("x1", "x2", "x3"):
        share = row[name] / supply
        if abs(share) <= INPUT_TOLERANCE:
            bits.append(0)
        elif abs(share - 1) <= INPUT_TOLERANCE:
            bits.append(1)
        else:
            raise SwingError(f"step {row['step']:g}: input {name} at {share:.1%} of the supply")
    return bits


def check_coverage(states):
    predecessors = {state: set() for state in STATES}
    previous = "power-up"
    for state in states:
        predecessors[state].add(previous)
        previous = state
    for state in STATES:
        if len(predecessors[state]) < 2:
            raise SwingError(f"state {state} is entered from {len(predecessors[state])} "
                             f"other state(s), at least 2 needed")


def summarize(rows, nominal_vdd=None):
    states = []
    high_min = {net: None for net in NETS}
    low_max = {net: None for net in NETS}
    current = {}

    # Compare each level with its expected rail
    for row in rows:
        x1, x2, x3 = decode_state(row)
        state = 4 * x1 + 2 * x2 + x3
        states.append(state)
        if nominal_vdd is not None and abs(row["vpwr"] / nominal_vdd - 1) > INPUT_TOLERANCE:
            raise SwingError(f"step {row['step']:g}: supply {row['vpwr']:g} V, corner {nominal_vdd:g} V")
        for net, bit in expected_levels(x1, x2, x3).items():
            percent = 100 * row[net] / row["vpwr"]
            place = (percent, int(row["step"]), state)
            if bit and (high_min[net] is None or percent < high_min[net][0]):
                high_min[net] = place
            if not bit and (low_max[net] is None or percent > low_max[net][0]):
                low_max[net] = place
        nanoamps = row["idd"] * 1e9
        current[state] = max(current.get(state, nanoamps), nanoamps)

    check_coverage(states)
    return high_min, low_max, current


def main(argv):
    directory = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not directory:
        print("swing: no run folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    nominal_vdd = os.environ.get("SIGNOFF_VDD")
    path = Path(directory) / LEVELS_FILE
    print(f"swing: reading {path}")

    try:
        rows = read_levels(path)
        high_min, low_max, current = summarize(rows, float(nominal_vdd) if nominal_vdd else None)
    except (SwingError, ValueError) as error:
        print(f"swing: error: {error}", file=sys.stderr)
        return 1
    print(f"swing: {len(rows)} steps, all 8 states entered from at least two others")

    # Print worst levels
    for net in NETS:
        for label, place in (("high_min", high_min[net]), ("low_max", low_max[net])):
            print(f"swing: {label} of {net} at step {place[1]}, state {place[2]:03b}")
            print(f"{label}_pct_{net} = {place[0]:.4f}")
    print(f"high_min_pct = {min(high_min[net][0] for net in NETS):.4f}")
    print(f"low_max_pct = {max(low_max[net][0] for net in NETS):.4f}")

    # Print static supply current
    for state in STATES:
        print(f"idd_s{state}_nA = {current[state]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

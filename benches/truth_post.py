"""Truth table of the adder cells"""

import math
import os
import sys
from itertools import product
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# Adder cells of the truth bench
# inputs and outputs: ports in the deck's column order, with their weights in
# equation (1) of Low Power High Speed 3-2 Compressor, Section 1, so that the
# weighted inputs equal the weighted outputs. table: the expected outputs,
# either a tab-separated file with its columns named for each port, a rule
# that maps a dict of input bits to a dict of output bits, or stages. A file's
# "fixed" map names columns that no port takes and the value each must hold,
# so that only those rows are read. Stages are files read in turn, each with
# its own weighted inputs and outputs, which may name an inner net that a
# later stage takes; each stage and the whole cell must satisfy equation (1).
# The cell's own ports must still satisfy equation (1), which with a fixed
# input at zero is the paper's equation without it. unchanged maps an output
# to an input that must not move it anywhere in the table, which equation (1)
# can't tell because CARRY and COUT weigh the same. A new cell needs an entry
# here and an instance in the deck that writes truth_CELL.txt; its state
# numbers take the first input as the most significant bit.
FIXTURE = "tests/fixtures/compressor32_truth_table.tsv"
CELLS = {
    "ahv_cmp32_1": {
        "inputs": {"X1": 1, "X2": 1, "X3": 1},
        "outputs": {"SUM": 1, "CARRY": 2},
        "table": {
            "file": FIXTURE,
            "columns": {"X1": "X1", "X2": "X2", "X3": "Cin", "SUM": "Sum", "CARRY": "Carry"},
        },
    },
    "ahv_fa_1": {
        "inputs": {"A": 1, "B": 1, "CI": 1},
        "outputs": {"SUM": 1, "COUT": 2},
        "table": {
            "file": FIXTURE,
            "columns": {"A": "X1", "B": "X2", "CI": "Cin", "SUM": "Sum", "COUT": "Carry"},
        },
    },
    "ahv_ha_1": {
        "inputs": {"A": 1, "B": 1},
        "outputs": {"SUM": 1, "COUT": 2},
        "table": {
            "file": FIXTURE,
            "columns": {"A": "X1", "B": "X2", "SUM": "Sum", "COUT": "Carry"},
            "fixed": {"Cin": 0},
        },
    },
    "ahv_cmp42_1": {
        "inputs": {"X1": 1, "X2": 1, "X3": 1, "X4": 1, "CIN": 1},
        "outputs": {"SUM": 1, "CARRY": 2, "COUT": 2},
        "unchanged": {"COUT": "CIN"},
        "table": {
            "stages": [
                {"file": FIXTURE,
                 "inputs": {"X1": 1, "X2": 1, "X3": 1}, "outputs": {"s1": 1, "COUT": 2},
                 "columns": {"X1": "X1", "X2": "X2", "X3": "Cin", "s1": "Sum", "COUT": "Carry"}},
                {"file": FIXTURE,
                 "inputs": {"X4": 1, "CIN": 1, "s1": 1}, "outputs": {"SUM": 1, "CARRY": 2},
                 "columns": {"X4": "X1", "CIN": "X2", "s1": "Cin", "SUM": "Sum", "CARRY": "Carry"}},
            ],
        },
    },
}

# Runs of the deck, named for the level of every input at power-up
RUNS = {"low": 0, "high": 1}

# A settled output further than this share of VDD from its expected rail is a mismatch
RAIL_TOLERANCE = 0.10

# Inputs come from ideal sources, so anything off a rail is a broken deck
INPUT_TOLERANCE = 0.01


class TruthError(Exception):
    pass


def levels_file(cell):
    return f"truth_{cell}.txt"


def state_of(bits):
    state = 0
    for bit in bits:
        state = 2 * state + bit
    return state


def read_table_file(path, columns, inputs, outputs, fixed=None):
    path = Path(path)
    fixed = fixed or {}
    if not path.is_file():
        raise TruthError(f"no table file at {path}")
    lines = path.read_text().splitlines()

    # Skip the leading comments
    while lines and lines[0].startswith("#"):
        lines.pop(0)
    if not lines:
        raise TruthError(f"{path}: no header line")
    header = lines[0].split("\t")
    names = [columns[port] for port in list(inputs) + list(outputs)]
    for column in fixed:
        if column not in header:
            raise TruthError(f"{path}: fixed column {column} is not in the header '{' '.join(header)}'")
        if column in names:
            raise TruthError(f"{path}: fixed column {column} is also a port's column")
    if sorted(header) != sorted(names + list(fixed)):
        raise TruthError(f"{path}: header '{' '.join(header)}', expected the columns "
                         f"{' '.join(names + list(fixed))}")

    # Parse every row, keeping those that hold the fixed values
    table = {}
    kept = 0
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split("\t")
        if len(fields) != len(header) or any(field not in ("0", "1") for field in fields):
            raise TruthError(f"{path}: garbled row '{line}'")
        row = dict(zip(header, (int(field) for field in fields)))
        if any(row[column] != value for column, value in fixed.items()):
            continue
        kept += 1
        key = tuple(row[columns[port]] for port in inputs)
        if key in table:
            raise TruthError(f"{path}: input vector {key} appears twice")
        table[key] = {port: row[columns[port]] for port in outputs}

    # Every input vector needs its row
    if fixed and not kept:
        wanted = " ".join(f"{column}={value}" for column, value in fixed.items())
        raise TruthError(f"{path}: no row holds {wanted}")
    for key in product((0, 1), repeat=len(inputs)):
        if key not in table:
            raise TruthError(f"{path}: no row for input vector {' '.join(map(str, key))}")
    return table


def check_equation(table, inputs, outputs, where=""):
    """Check every row of a table against equation (1), with the weights of its inputs and outputs."""
    for key, expected in table.items():
        if sorted(expected) != sorted(outputs) or any(bit not in (0, 1) for bit in expected.values()):
            raise TruthError(f"{where}input vector {key}: the table gives {expected}")
        count_in = sum(weight * bit for weight, bit in zip(inputs.values(), key))
        count_out = sum(weight * expected[port] for port, weight in outputs.items())
        if count_in != count_out:
            raise TruthError(f"{where}input vector {' '.join(map(str, key))}: the table gives "
                             f"{' '.join(f'{port}={bit}' for port, bit in expected.items())}, "
                             f"which makes {count_out} where equation (1) makes {count_in}")


def staged_table(spec, stages, root):
    """Return a cell's table worked out stage by stage, each stage from its own file."""
    tables = []
    for number, stage in enumerate(stages, start=1):
        table = read_table_file(root / stage["file"], stage["columns"], stage["inputs"], stage["outputs"])
        check_equation(table, stage["inputs"], stage["outputs"], f"stage {number}: ")
        tables.append(table)
    table = {}
    for key in product((0, 1), repeat=len(spec["inputs"])):
        values = dict(zip(spec["inputs"], key))
        for number, (stage, stage_table) in enumerate(zip(stages, tables), start=1):
            unknown = [name for name in stage["inputs"] if name not in values]
            if unknown:
                raise TruthError(f"stage {number} takes {' '.join(unknown)}, which no input or earlier stage gives")
            values.update(stage_table[tuple(values[name] for name in stage["inputs"])])
        missing = [port for port in spec["outputs"] if port not in values]
        if missing:
            raise TruthError(f"no stage gives {' '.join(missing)}")
        table[key] = {port: values[port] for port in spec["outputs"]}
    return table


def check_unchanged(table, spec):
    """Check that no change of the named input moves the named output, anywhere in the table."""
    names = list(spec["inputs"])
    for output, pin in spec.get("unchanged", {}).items():
        if output not in spec["outputs"] or pin not in names:
            raise TruthError(f"unchanged names {output} and {pin}, which are not an output and an input")
        place = names.index(pin)
        for key, expected in table.items():
            other = key[:place] + (1 - key[place],) + key[place + 1:]
            if table[other][output] != expected[output]:
                raise TruthError(f"input vector {' '.join(map(str, key))}: the table moves {output} "
                                 f"when {pin} changes")


def expected_table(spec, root=ROOT):
    source = spec["table"]
    if "file" in source:
        table = read_table_file(root / source["file"], source["columns"], spec["inputs"], spec["outputs"],
                                source.get("fixed"))
    elif "stages" in source:
        table = staged_table(spec, source["stages"], root)
    else:
        table = {}
        for key in product((0, 1), repeat=len(spec["inputs"])):
            table[key] = dict(source["rule"](dict(zip(spec["inputs"], key))))

    # Each row must satisfy equation (1), and the named inputs must leave their outputs alone
    check_equation(table, spec["inputs"], spec["outputs"])
    check_unchanged(table, spec)
    return table


def read_levels(path, spec):
    path = Path(path)
    if not path.is_file():
        raise TruthError(f"no levels file at {path}")
    columns = ["run", "step"] + [port.lower() for port in list(spec["inputs"]) + list(spec["outputs"])] + ["vpwr"]
    lines = path.read_text().splitlines()
    if not lines or lines[0].split() != columns:
        raise TruthError(f"{path}: first line is not the column header {' '.join(columns)}")

    # Parse every row
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(columns):
            raise TruthError(f"{path} line {number}: {len(fields)} fields, expected {len(columns)}")
        if fields[0] not in RUNS:
            raise TruthError(f"{path} line {number}: unknown run '{fields[0]}'")
        try:
            values = [float(field) for field in fields[1:]]
        except ValueError:
            raise TruthError(f"{path} line {number}: unreadable number in '{line}'") from None
        if not all(math.isfinite(value) for value in values):
            raise TruthError(f"{path} line {number}: value not finite in '{line}'")
        row = dict(zip(columns[1:], values))
        row["run"] = fields[0]
        rows.append(row)

    # Each run needs its rows, numbered from 0
    for run in RUNS:
        steps = [row["step"] for row in rows if row["run"] == run]
        if not steps:
            raise TruthError(f"{path}: no rows for the run from all inputs {run}")
        if steps != list(range(len(steps))):
            raise TruthError(f"{path}: the steps of run {run} are not 0 to {len(steps) - 1} in order")
    return rows


def decode_inputs(row, spec):
    supply = row["vpwr"]
    if supply <= 0:
        raise TruthError(f"run {row['run']} step {row['step']:g}: supply reads {supply:g} V")
    bits = []
    for port in spec["inputs"]:
        share = row[port.lower()] / supply
        if abs(share) <= INPUT_TOLERANCE:
            bits.append(0)
        elif abs(share - 1) <= INPUT_TOLERANCE:
            bits.append(1)
        else:
            raise TruthError(f"run {row['run']} step {row['step']:g}: input {port} at {share:.1%} of the supply")
    return tuple(bits)


def check_coverage(run, keys, width):
    # The power-up state comes first and counts as a previous state
    start = (RUNS[run],) * width
    if keys[0] != start:
        raise TruthError(f"run {run} starts at {' '.join(map(str, keys[0]))}, "
                         f"not at all inputs {run}")
    predecessors = {key: set() for key in product((0, 1), repeat=width)}
    previous = "power-up"
    for key in keys:
        if key != previous:
            predecessors[key].add(previous)
        previous = key
    for key, entered_from in predecessors.items():
        if len(entered_from) < 2:
            raise TruthError(f"run {run}: state {' '.join(map(str, key))} is entered from "
                             f"{len(entered_from)} other state(s), at least 2 needed")


def judge(rows, spec, table, nominal_vdd=None):
    width = len(spec["inputs"])
    outputs = list(spec["outputs"])
    by_run = {run: 0 for run in RUNS}
    by_state = {state_of(key): 0 for key in table}
    by_output = {port: 0 for port in outputs}
    worst = {}

    # Compare each settled output with its expected rail
    keys = {run: [] for run in RUNS}
    for row in rows:
        key = decode_inputs(row, spec)
        keys[row["run"]].append(key)
        if nominal_vdd is not None and abs(row["vpwr"] / nominal_vdd - 1) > INPUT_TOLERANCE:
            raise TruthError(f"run {row['run']} step {row['step']:g}: supply {row['vpwr']:g} V, "
                             f"corner {nominal_vdd:g} V")
        state = state_of(key)
        for port in outputs:
            bit = table[key][port]
            share = row[port.lower()] / row["vpwr"]
            distance = abs(share - bit)
            if distance > RAIL_TOLERANCE:
                by_run[row["run"]] += 1
                by_state[state] += 1
                by_output[port] += 1
            place = (state, port)
            if place not in worst or distance > worst[place][0]:
                worst[place] = (distance, 100 * share, row["run"], int(row["step"]))

    for run in RUNS:
        check_coverage(run, keys[run], width)
    return {"total": sum(by_run.values()), "run": by_run, "state": by_state,
            "output": by_output, "worst": worst, "vectors": {run: len(keys[run]) for run in RUNS}}


def report(cell, spec, result):
    lines = []

    # Per-run breakdown
    for run in RUNS:
        lines.append(f"truth: {cell} run from all inputs {run}: {result['vectors'][run]} vectors, "
                     f"{result['run'][run]} mismatches")
        lines.append(f"mismatches_{cell}_run_{run} = {result['run'][run]}")
    for port in spec["outputs"]:
        lines.append(f"truth: {cell} {port}: {result['output'][port]} mismatches")

    # Per-state breakdown and worst level
    for state in sorted(result["state"]):
        lines.append(f"mismatches_{cell}_s{state} = {result['state'][state]}")
        for port in spec["outputs"]:
            distance, percent, run, step = result["worst"][(state, port)]
            lines.append(f"truth: {cell} state {state:0{len(spec['inputs'])}b} {port} worst in run {run} step {step}")
            lines.append(f"level_pct_{cell}_s{state}_{port.lower()} = {percent:.4f}")
    lines.append(f"mismatches_{cell} = {result['total']}")
    return lines


def main(argv, cells=CELLS, root=ROOT):
    directory = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not directory:
        print("truth: no run folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    nominal_vdd = os.environ.get("SIGNOFF_VDD")

    # Judge every cell before printing any count
    lines = []
    try:
        for cell, spec in cells.items():
            path = Path(directory) / levels_file(cell)
            print(f"truth: reading {path}")
            table = expected_table(spec, root)
            rows = read_levels(path, spec)
            result = judge(rows, spec, table, float(nominal_vdd) if nominal_vdd else None)
            print(f"truth: {cell}: {len(rows)} vectors, every state entered from at least two others in each run")
            lines.extend(report(cell, spec, result))
    except (TruthError, ValueError) as error:
        print(f"truth: error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

"""Truth post script tests"""

import importlib.util
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

import post_script

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "truth_post.py"
TOOL = ROOT / "tools" / "take_truth_table.py"
FIXTURE = ROOT / "tests" / "fixtures" / "compressor32_truth_table.tsv"
HEADER = "run step x1 x2 x3 sum carry vpwr"
FULL_ADDER_HEADER = "run step a b ci sum cout vpwr"
SEQUENCE = [0, 1, 2, 3, 4, 5, 6, 7, 0, 2, 4, 6, 1, 3, 5, 7, 0, 1, 3, 2, 6, 7, 5, 4, 0]
HALF_HEADER = "run step a b sum cout vpwr"
DECK_HALF_SEQUENCE = [0, 1, 2, 3, 0, 2, 1, 3, 2, 0, 3, 1, 0]
OTHER_ORDER = [0, 4, 5, 7, 6, 2, 3, 1, 0, 7, 5, 3, 1, 6, 4, 2, 0, 7, 6, 5, 4, 3, 2, 1, 0]
QUAD_HEADER = "run step x1 x2 x3 x4 cin sum carry cout vpwr"
QUAD_SEQUENCE = list(range(32)) + list(range(0, 32, 2)) + list(range(1, 32, 2))
VDD = 3.3


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


truth = load("truth_post", SCRIPT)
take = load("take_truth_table", TOOL)


# Levels files

def ideal_row(run, step, state):
    x1, x2, x3 = (state >> 2) & 1, (state >> 1) & 1, state & 1
    count = x1 + x2 + x3
    return {"run": run, "step": step, "x1": x1 * VDD, "x2": x2 * VDD, "x3": x3 * VDD,
            "sum": (count & 1) * VDD, "carry": (count >> 1) * VDD, "vpwr": VDD}


def ideal_rows(sequence=SEQUENCE):
    rows = [ideal_row("low", step, state) for step, state in enumerate(sequence)]
    rows += [ideal_row("high", step, 7 - state) for step, state in enumerate(sequence)]
    return rows


def write_levels(folder, rows, header=HEADER, name="truth_ahv_cmp32_1.txt"):
    lines = [header]
    for row in rows:
        lines.append(" ".join(str(row[column]) for column in header.split()))
    (folder / name).write_text("\n".join(lines) + "\n")


def full_adder_rows(sequence=SEQUENCE):
    rows = []
    for row in ideal_rows(sequence):
        rows.append({"run": row["run"], "step": row["step"], "a": row["x1"], "b": row["x2"], "ci": row["x3"],
                     "sum": row["sum"], "cout": row["carry"], "vpwr": row["vpwr"]})
    return rows


def write_full_adder(folder, rows=None):
    write_levels(folder, full_adder_rows() if rows is None else rows, header=FULL_ADDER_HEADER,
                 name="truth_ahv_fa_1.txt")


def half_rows(sequence=DECK_HALF_SEQUENCE):
    rows = []
    for run, flip in (("low", 0), ("high", 3)):
        for step, state in enumerate(sequence):
            state ^= flip
            a, b = state >> 1, state & 1
            rows.append({"run": run, "step": step, "a": a * VDD, "b": b * VDD,
                         "sum": (a ^ b) * VDD, "cout": (a & b) * VDD, "vpwr": VDD})
    return rows


def half_index_of(rows, run, state, visit=0):
    a, b = state >> 1, state & 1
    places = [number for number, row in enumerate(rows)
              if row["run"] == run and (row["a"], row["b"]) == (a * VDD, b * VDD)]
    return places[visit]


def write_half_levels(folder, rows):
    write_levels(folder, rows, header=HALF_HEADER, name="truth_ahv_ha_1.txt")


def quad_row(run, step, state):
    x1, x2, x3, x4, cin = ((state >> shift) & 1 for shift in (4, 3, 2, 1, 0))
    first = x1 + x2 + x3
    second = x4 + cin + (first & 1)
    return {"run": run, "step": step, "x1": x1 * VDD, "x2": x2 * VDD, "x3": x3 * VDD, "x4": x4 * VDD,
            "cin": cin * VDD, "sum": (second & 1) * VDD, "carry": (second >> 1) * VDD,
            "cout": (first >> 1) * VDD, "vpwr": VDD}


def quad_rows(sequence=QUAD_SEQUENCE):
    rows = [quad_row("low", step, state) for step, state in enumerate(sequence)]
    rows += [quad_row("high", step, 31 - state) for step, state in enumerate(sequence)]
    return rows


def write_quad_levels(folder, rows):
    write_levels(folder, rows, header=QUAD_HEADER, name="truth_ahv_cmp42_1.txt")


def run_post(folder, vdd=None):
    # Give the half adder and the 4:2 compressor ideal levels unless the test wrote their own
    if not (folder / "truth_ahv_ha_1.txt").exists():
        write_half_levels(folder, half_rows())
    if not (folder / "truth_ahv_cmp42_1.txt").exists():
        write_quad_levels(folder, quad_rows())
    return post_script.run_post(SCRIPT, folder, vdd)


def figures_of(folder, rows):
    write_levels(folder, rows)
    if not (folder / "truth_ahv_fa_1.txt").exists():
        write_full_adder(folder)
    result, figures = run_post(folder)
    assert result.returncode == 0, result.stderr
    return figures


def index_of(rows, run, state, visit=0):
    x1, x2, x3 = (state >> 2) & 1, (state >> 1) & 1, state & 1
    places = [number for number, row in enumerate(rows)
              if row["run"] == run and (row["x1"], row["x2"], row["x3"]) == (x1 * VDD, x2 * VDD, x3 * VDD)]
    return places[visit]


# Fixture reader

def fixture_lines():
    return FIXTURE.read_text().splitlines()


def write_table(folder, lines):
    path = folder / "table.tsv"
    path.write_text("\n".join(lines) + "\n")
    return path


def cell_with_table(path, cell="ahv_cmp32_1", **table):
    spec = dict(truth.CELLS[cell])
    spec["table"] = dict(spec["table"], file=str(path), **table)
    return spec


def test_fixture_reads_and_agrees_with_equation_1():
    print("checking the fixture: 8 rows, each agreeing with equation (1)")
    table = truth.expected_table(truth.CELLS["ahv_cmp32_1"])
    assert len(table) == 8
    assert table[(0, 1, 1)] == {"SUM": 0, "CARRY": 1}
    assert table[(1, 0, 0)] == {"SUM": 1, "CARRY": 0}
    assert fixture_lines()[0].startswith("# generated")


def test_fixture_reader_fails_on_missing_file(tmp_path):
    print("checking a missing table file")
    with pytest.raises(truth.TruthError, match="no table file"):
        truth.expected_table(cell_with_table(tmp_path / "absent.tsv"), tmp_path)


def test_fixture_reader_fails_on_missing_row(tmp_path):
    print("checking a table with its last row removed")
    path = write_table(tmp_path, fixture_lines()[:-1])
    with pytest.raises(truth.TruthError, match="no row for input vector 1 1 1"):
        truth.expected_table(cell_with_table(path), tmp_path)


@pytest.mark.parametrize("damage", ["letter", "spaces", "short", "two", "header", "duplicate"])
def test_fixture_reader_fails_on_garbled_row(tmp_path, damage):
    print(f"checking a table with a garbled row: {damage}")
    lines = fixture_lines()
    if damage == "letter":
        lines[4] = lines[4][:-1] + "l"
    elif damage == "spaces":
        lines[4] = lines[4].replace("\t", " ")
    elif damage == "short":
        lines[4] = lines[4].rsplit("\t", 1)[0]
    elif damage == "two":
        lines[4] = lines[4][:-1] + "2"
    elif damage == "header":
        lines[1] = lines[1].replace("Cin", "X3")
    elif damage == "duplicate":
        lines[4] = lines[3]
    path = write_table(tmp_path, lines)
    with pytest.raises(truth.TruthError):
        truth.expected_table(cell_with_table(path), tmp_path)


@pytest.mark.parametrize("column", [3, 4])
def test_fixture_against_equation_1(tmp_path, column):
    name = {3: "Sum", 4: "Carry"}[column]
    print(f"checking a table whose {name} alone is flipped in one row")
    lines = fixture_lines()
    fields = lines[6].split("\t")
    fields[column] = str(1 - int(fields[column]))
    lines[6] = "\t".join(fields)
    path = write_table(tmp_path, lines)
    with pytest.raises(truth.TruthError, match="equation \\(1\\)"):
        truth.expected_table(cell_with_table(path), tmp_path)


# Rows with a fixed column

def test_half_adder_takes_the_rows_with_cin_low():
    print("checking the half adder's rows: the fixture's rows with Cin low, against A ^ B and A & B")
    table = truth.expected_table(truth.CELLS["ahv_ha_1"])
    assert table == {(a, b): {"SUM": a ^ b, "COUT": a & b} for a in (0, 1) for b in (0, 1)}


def test_fixed_value_that_breaks_equation_1(tmp_path):
    print("checking the half adder on the rows with Cin high, which break its equation (1)")
    spec = cell_with_table(FIXTURE, "ahv_ha_1", fixed={"Cin": 1})
    with pytest.raises(truth.TruthError, match="equation \\(1\\)"):
        truth.expected_table(spec, tmp_path)


@pytest.mark.parametrize("value", [2, "0"])
def test_fixed_value_matching_no_row_fails(tmp_path, value):
    print(f"checking a fixed Cin of {value!r}, which no row holds")
    spec = cell_with_table(FIXTURE, "ahv_ha_1", fixed={"Cin": value})
    with pytest.raises(truth.TruthError, match="no row holds Cin="):
        truth.expected_table(spec, tmp_path)


def test_table_without_rows_of_the_fixed_value_fails(tmp_path):
    print("checking a table whose rows with Cin low are all removed")
    lines = [line for line in fixture_lines() if line.startswith(("#", "X1")) or line.split("\t")[2] == "1"]
    assert len(lines) == 6
    path = write_table(tmp_path, lines)
    with pytest.raises(truth.TruthError, match="no row holds Cin=0"):
        truth.expected_table(cell_with_table(path, "ahv_ha_1"), tmp_path)


def test_table_missing_one_row_of_the_fixed_value_fails(tmp_path):
    print("checking a table without the row 1 1 0")
    lines = [line for line in fixture_lines() if line.split("\t")[:3] != ["1", "1", "0"]]
    path = write_table(tmp_path, lines)
    with pytest.raises(truth.TruthError, match="no row for input vector 1 1"):
        truth.expected_table(cell_with_table(path, "ahv_ha_1"), tmp_path)


@pytest.mark.parametrize("fixed, message", [
    ({"Cn": 0}, "fixed column Cn is not in the header"),
    ({"Cin": 0, "Cout": 0}, "fixed column Cout is not in the header"),
    ({"X1": 0}, "fixed column X1 is also a port's column"),
])
def test_fixed_column_not_in_the_file_fails(tmp_path, fixed, message):
    print(f"checking the fixed columns {fixed}")
    spec = cell_with_table(FIXTURE, "ahv_ha_1", fixed=fixed)
    with pytest.raises(truth.TruthError, match=message):
        truth.expected_table(spec, tmp_path)


def test_unfixed_column_left_over_fails(tmp_path):
    print("checking the half adder entry without its fixed Cin, which leaves a column unread")
    spec = cell_with_table(FIXTURE, "ahv_ha_1")
    del spec["table"]["fixed"]
    with pytest.raises(truth.TruthError, match="expected the columns"):
        truth.expected_table(spec, tmp_path)


# Mismatch rule

def test_ideal_levels(tmp_path):
    print("checking ideal levels in both runs")
    figures = figures_of(tmp_path, ideal_rows())
    assert figures["mismatches_ahv_cmp32_1"] == 0
    assert figures["mismatches_ahv_cmp32_1_run_low"] == 0
    assert figures["mismatches_ahv_cmp32_1_run_high"] == 0
    assert figures["level_pct_ahv_cmp32_1_s6_sum"] == 0
    assert figures["level_pct_ahv_cmp32_1_s6_carry"] == 100


@pytest.mark.parametrize("output", ["sum", "carry"])
@pytest.mark.parametrize("expected, share, count", [
    (0, 0.101, 1), (0, 0.099, 0), (1, 0.899, 1), (1, 0.901, 0),
])
def test_mismatch_near_limit(tmp_path, output, expected, share, count):
    print(f"checking {output} expected {expected} read at {share} of VDD")
    state = {("sum", 0): 3, ("sum", 1): 4, ("carry", 0): 4, ("carry", 1): 3}[(output, expected)]
    rows = ideal_rows()
    rows[index_of(rows, "low", state)][output] = share * VDD
    figures = figures_of(tmp_path, rows)
    assert figures["mismatches_ahv_cmp32_1"] == count
    assert figures["mismatches_ahv_cmp32_1_run_low"] == count
    assert figures[f"mismatches_ahv_cmp32_1_s{state}"] == count
    assert figures[f"level_pct_ahv_cmp32_1_s{state}_{output}"] == pytest.approx(100 * share)


@pytest.mark.parametrize("output, state", [("sum", 1), ("sum", 6), ("carry", 3), ("carry", 4)])
def test_one_output_wrong_alone(tmp_path, output, state):
    print(f"checking {output} alone on the wrong rail at state {state}")
    rows = ideal_rows()
    place = index_of(rows, "high", state)
    rows[place][output] = VDD - rows[place][output]
    figures = figures_of(tmp_path, rows)
    assert figures["mismatches_ahv_cmp32_1"] == 1
    assert figures["mismatches_ahv_cmp32_1_run_high"] == 1
    assert figures["mismatches_ahv_cmp32_1_run_low"] == 0


def test_orders_give_the_same_count(tmp_path):
    print("checking the same faults in two vector orders")
    counts = []
    for sequence in (SEQUENCE, OTHER_ORDER):
        folder = tmp_path / str(len(counts))
        folder.mkdir()
        rows = ideal_rows(sequence)
        rows[index_of(rows, "low", 5, 1)]["sum"] = 0.5 * VDD
        rows[index_of(rows, "high", 2)]["carry"] = 0.2 * VDD
        counts.append(figures_of(folder, rows)["mismatches_ahv_cmp32_1"])
    assert counts == [2, 2]


@pytest.mark.parametrize("first, second", [(0.95, 0.97), (0.97, 0.95)])
def test_worst_high_level_in_either_order(tmp_path, first, second):
    print(f"checking the worst high level with visits at {first} and {second} of VDD")
    rows = ideal_rows()
    rows[index_of(rows, "low", 6)]["carry"] = first * VDD
    rows[index_of(rows, "high", 6)]["carry"] = second * VDD
    figures = figures_of(tmp_path, rows)
    assert figures["level_pct_ahv_cmp32_1_s6_carry"] == pytest.approx(95)


@pytest.mark.parametrize("first, second", [(0.03, 0.06), (0.06, 0.03)])
def test_worst_low_level_in_either_order(tmp_path, first, second):
    print(f"checking the worst low level with visits at {first} and {second} of VDD")
    rows = ideal_rows()
    rows[index_of(rows, "low", 6, 0)]["sum"] = first * VDD
    rows[index_of(rows, "low", 6, 1)]["sum"] = second * VDD
    figures = figures_of(tmp_path, rows)
    assert figures["level_pct_ahv_cmp32_1_s6_sum"] == pytest.approx(6)


def test_half_adder_ideal_levels(tmp_path):
    print("checking the half adder's ideal levels in both runs")
    figures = figures_of(tmp_path, ideal_rows())
    assert figures["mismatches_ahv_ha_1"] == 0
    assert figures["mismatches_ahv_ha_1_run_low"] == 0
    assert figures["mismatches_ahv_ha_1_run_high"] == 0
    assert figures["level_pct_ahv_ha_1_s3_sum"] == 0
    assert figures["level_pct_ahv_ha_1_s3_cout"] == 100
    assert figures["mismatches_ahv_cmp32_1"] == 0


@pytest.mark.parametrize("output", ["sum", "cout"])
@pytest.mark.parametrize("expected, share, count", [
    (0, 0.101, 1), (0, 0.099, 0), (1, 0.899, 1), (1, 0.901, 0),
])
def test_half_adder_mismatch_near_limit(tmp_path, output, expected, share, count):
    print(f"checking the half adder's {output} expected {expected} read at {share} of VDD")
    state = {("sum", 0): 3, ("sum", 1): 2, ("cout", 0): 1, ("cout", 1): 3}[(output, expected)]
    rows = half_rows()
    rows[half_index_of(rows, "high", state)][output] = share * VDD
    write_half_levels(tmp_path, rows)
    figures = figures_of(tmp_path, ideal_rows())
    assert figures["mismatches_ahv_ha_1"] == count
    assert figures["mismatches_ahv_ha_1_run_high"] == count
    assert figures[f"mismatches_ahv_ha_1_s{state}"] == count
    assert figures[f"level_pct_ahv_ha_1_s{state}_{output}"] == pytest.approx(100 * share)
    assert figures["mismatches_ahv_cmp32_1"] == 0


@pytest.mark.parametrize("first, second", [(0.04, 0.07), (0.07, 0.04)])
def test_half_adder_worst_low_level_in_either_order(tmp_path, first, second):
    print(f"checking the half adder's worst low level with visits at {first} and {second} of VDD")
    rows = half_rows()
    rows[half_index_of(rows, "low", 0, 0)]["cout"] = first * VDD
    rows[half_index_of(rows, "low", 0, 1)]["cout"] = second * VDD
    write_half_levels(tmp_path, rows)
    figures = figures_of(tmp_path, ideal_rows())
    assert figures["level_pct_ahv_ha_1_s0_cout"] == pytest.approx(7)


def test_deck_half_adder_sequence_makes_every_change():
    print("checking that the half adder's vector order makes each of the twelve changes once")
    changes = list(zip(DECK_HALF_SEQUENCE, DECK_HALF_SEQUENCE[1:]))
    assert len(changes) == 12 and len(set(changes)) == 12
    assert all(first != second for first, second in changes)


# Broken levels files

def test_missing_levels_file_fails(tmp_path):
    print("checking a missing levels file")
    write_full_adder(tmp_path)
    result, figures = run_post(tmp_path)
    assert result.returncode != 0
    assert "truth: error" in result.stderr
    assert "mismatches_ahv_cmp32_1" not in figures


def test_missing_run_folder_fails():
    print("checking a run without SIGNOFF_DIR")
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    result = subprocess.run([sys.executable, str(SCRIPT)], env=environment,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0


@pytest.mark.parametrize("damage", [
    "header", "letters", "short line", "nan", "no rows", "unknown run", "run missing",
    "steps out of order", "input off rail", "no supply", "state missing", "one predecessor",
    "wrong start",
])
def test_garbled_levels_fail(tmp_path, damage):
    print(f"checking a levels file with {damage}")
    rows = ideal_rows()
    if damage == "no rows":
        rows = []
    elif damage == "unknown run":
        rows[30]["run"] = "middle"
    elif damage == "run missing":
        rows = [row for row in rows if row["run"] == "low"]
    elif damage == "steps out of order":
        rows[3], rows[4] = rows[4], rows[3]
    elif damage == "input off rail":
        rows[4]["x2"] = 0.5 * VDD
    elif damage == "no supply":
        rows[4]["vpwr"] = 0.0
    elif damage == "state missing":
        low = [state for state in SEQUENCE if state != 7]
        rows = ideal_rows(low)
    elif damage == "one predecessor":
        rows = ideal_rows(SEQUENCE[:8] + [0, 2, 4, 6, 1, 3, 5])
    elif damage == "wrong start":
        rows = ideal_rows(SEQUENCE[1:])
    write_levels(tmp_path, rows)
    write_full_adder(tmp_path)

    path = tmp_path / "truth_ahv_cmp32_1.txt"
    lines = path.read_text().splitlines()
    if damage == "header":
        lines[0] = lines[0].replace("carry", "cout")
    elif damage == "letters":
        lines[3] = lines[3].replace("3.3", "3.3V", 1)
    elif damage == "short line":
        lines[3] = " ".join(lines[3].split()[:-1])
    elif damage == "nan":
        lines[3] = lines[3].replace("3.3", "nan", 1)
    path.write_text("\n".join(lines) + "\n")

    result, figures = run_post(tmp_path)
    assert result.returncode != 0
    assert "truth: error" in result.stderr
    assert "mismatches_ahv_cmp32_1" not in figures


@pytest.mark.parametrize("damage", ["missing", "header", "state missing", "run missing", "input off rail"])
def test_garbled_half_adder_levels_fail(tmp_path, damage):
    print(f"checking a half adder levels file with {damage}, beside a good compressor file")
    rows = half_rows()
    if damage == "state missing":
        rows = half_rows([state for state in DECK_HALF_SEQUENCE if state != 2])
    elif damage == "run missing":
        rows = [row for row in rows if row["run"] == "high"]
    elif damage == "input off rail":
        rows[5]["b"] = 0.3 * VDD
    write_half_levels(tmp_path, rows)
    path = tmp_path / "truth_ahv_ha_1.txt"
    if damage == "header":
        path.write_text(path.read_text().replace("cout", "carry", 1))
    write_levels(tmp_path, ideal_rows())
    write_quad_levels(tmp_path, quad_rows())
    if damage == "missing":
        path.unlink()
        environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
        environment.pop("SIGNOFF_VDD", None)
        result = subprocess.run([sys.executable, str(SCRIPT)], env=environment,
                                capture_output=True, text=True, timeout=60)
    else:
        result, _ = run_post(tmp_path)
    assert result.returncode != 0
    assert "truth: error" in result.stderr
    assert "mismatches_ahv_ha_1" not in result.stdout
    assert "mismatches_ahv_cmp32_1" not in result.stdout


@pytest.mark.parametrize("vdd, passes", [(3.3, True), (1.8, False)])
def test_supply_against_corner(tmp_path, vdd, passes):
    print(f"checking a 3.3 V run against a {vdd} V corner")
    write_levels(tmp_path, ideal_rows())
    write_full_adder(tmp_path)
    result, _ = run_post(tmp_path, vdd=vdd)
    assert (result.returncode == 0) == passes


# Full adder

def test_full_adder_table_from_the_fixture():
    print("checking the full adder's table: the fixture's columns X1 X2 Cin Sum Carry as A B CI SUM COUT")
    table = truth.expected_table(truth.CELLS["ahv_fa_1"])
    assert len(table) == 8
    assert table[(0, 1, 1)] == {"SUM": 0, "COUT": 1}
    assert table[(1, 0, 0)] == {"SUM": 1, "COUT": 0}
    assert table[(1, 1, 1)] == {"SUM": 1, "COUT": 1}


def test_full_adder_ideal_levels(tmp_path):
    print("checking ideal full adder levels in both runs")
    figures = figures_of(tmp_path, ideal_rows())
    assert figures["mismatches_ahv_fa_1"] == 0
    assert figures["mismatches_ahv_fa_1_run_low"] == 0
    assert figures["mismatches_ahv_fa_1_run_high"] == 0
    assert figures["level_pct_ahv_fa_1_s6_sum"] == 0
    assert figures["level_pct_ahv_fa_1_s6_cout"] == 100


@pytest.mark.parametrize("output", ["sum", "cout"])
@pytest.mark.parametrize("expected, share, count", [
    (0, 0.101, 1), (0, 0.099, 0), (1, 0.899, 1), (1, 0.901, 0),
])
def test_full_adder_mismatch_near_limit(tmp_path, output, expected, share, count):
    print(f"checking full adder {output} expected {expected} read at {share} of VDD")
    state = {("sum", 0): 3, ("sum", 1): 4, ("cout", 0): 4, ("cout", 1): 3}[(output, expected)]
    rows = full_adder_rows()
    place = index_of(ideal_rows(), "low", state)
    rows[place][output] = share * VDD
    write_full_adder(tmp_path, rows)
    figures = figures_of(tmp_path, ideal_rows())
    assert figures["mismatches_ahv_fa_1"] == count
    assert figures["mismatches_ahv_fa_1_run_low"] == count
    assert figures[f"mismatches_ahv_fa_1_s{state}"] == count
    assert figures[f"level_pct_ahv_fa_1_s{state}_{output}"] == pytest.approx(100 * share)
    assert figures["mismatches_ahv_cmp32_1"] == 0


@pytest.mark.parametrize("output, state", [("sum", 2), ("cout", 5)])
def test_full_adder_output_wrong_alone(tmp_path, output, state):
    print(f"checking full adder {output} alone on the wrong rail at state {state}")
    rows = full_adder_rows()
    place = index_of(ideal_rows(), "high", state)
    rows[place][output] = VDD - rows[place][output]
    write_full_adder(tmp_path, rows)
    figures = figures_of(tmp_path, ideal_rows())
    assert figures["mismatches_ahv_fa_1"] == 1
    assert figures["mismatches_ahv_fa_1_run_high"] == 1
    assert figures["mismatches_ahv_fa_1_run_low"] == 0


@pytest.mark.parametrize("damage", ["missing", "header", "short line"])
def test_full_adder_broken_levels_fail(tmp_path, damage):
    print(f"checking a full adder levels file: {damage}")
    write_levels(tmp_path, ideal_rows())
    if damage != "missing":
        write_full_adder(tmp_path)
        path = tmp_path / "truth_ahv_fa_1.txt"
        lines = path.read_text().splitlines()
        if damage == "header":
            lines[0] = lines[0].replace("cout", "carry")
        else:
            lines[5] = " ".join(lines[5].split()[:-1])
        path.write_text("\n".join(lines) + "\n")
    result, figures = run_post(tmp_path)
    assert result.returncode != 0
    assert "truth: error" in result.stderr
    assert "mismatches_ahv_fa_1" not in figures


# 4:2 compressor, stage by stage

DECK = ROOT / "benches" / "truth.sp"


def quad_index_of(rows, run, state, visit=0):
    want = quad_row(run, 0, state)
    places = [number for number, row in enumerate(rows)
              if row["run"] == run and all(row[pin] == want[pin] for pin in ("x1", "x2", "x3", "x4", "cin"))]
    return places[visit]


def quad_figures(folder, rows):
    write_quad_levels(folder, rows)
    return figures_of(folder, ideal_rows())


def quad_spec(**stage_changes):
    """Return the 4:2 compressor's entry with some of its stages' columns or files replaced."""
    spec = dict(truth.CELLS["ahv_cmp42_1"])
    stages = [dict(stage) for stage in spec["table"]["stages"]]
    for number, changes in stage_changes.items():
        stages[int(number[-1]) - 1].update(changes)
    spec["table"] = {"stages": stages}
    return spec


def test_quad_table_stage_by_stage():
    print("checking the 4:2 table against SUM = X1^X2^X3^X4^CIN, CARRY = majority(X4, CIN, X1^X2^X3), "
          "COUT = majority(X1, X2, X3)")
    table = truth.expected_table(truth.CELLS["ahv_cmp42_1"])
    hand = {}
    for state in range(32):
        row = quad_row("low", 0, state)
        key = tuple(round(row[pin] / VDD) for pin in ("x1", "x2", "x3", "x4", "cin"))
        hand[key] = {port: round(row[port.lower()] / VDD) for port in ("SUM", "CARRY", "COUT")}
    assert table == hand
    assert table[(1, 1, 0, 1, 1)] == {"SUM": 0, "CARRY": 1, "COUT": 1}


def test_quad_ideal_levels(tmp_path):
    print("checking ideal 4:2 levels in both runs")
    figures = quad_figures(tmp_path, quad_rows())
    assert figures["mismatches_ahv_cmp42_1"] == 0
    assert figures["mismatches_ahv_cmp42_1_run_low"] == 0
    assert figures["mismatches_ahv_cmp42_1_run_high"] == 0
    assert figures["level_pct_ahv_cmp42_1_s27_carry"] == 100
    assert figures["level_pct_ahv_cmp42_1_s27_cout"] == 100
    assert figures["level_pct_ahv_cmp42_1_s27_sum"] == 0


@pytest.mark.parametrize("output", ["sum", "carry", "cout"])
@pytest.mark.parametrize("expected, share, count", [
    (0, 0.101, 1), (0, 0.099, 0), (1, 0.899, 1), (1, 0.901, 0),
])
def test_quad_mismatch_near_limit(tmp_path, output, expected, share, count):
    print(f"checking the 4:2 {output} expected {expected} read at {share} of VDD")
    state = {("sum", 0): 3, ("sum", 1): 1, ("carry", 0): 28, ("carry", 1): 3,
             ("cout", 0): 19, ("cout", 1): 28}[(output, expected)]
    rows = quad_rows()
    place = quad_index_of(rows, "high", state, 1)
    assert rows[place][output] == expected * VDD
    rows[place][output] = share * VDD
    figures = quad_figures(tmp_path, rows)
    assert figures["mismatches_ahv_cmp42_1"] == count
    assert figures["mismatches_ahv_cmp42_1_run_high"] == count
    assert figures[f"mismatches_ahv_cmp42_1_s{state}"] == count
    assert figures[f"level_pct_ahv_cmp42_1_s{state}_{output}"] == pytest.approx(100 * share)


def test_cout_following_cin_is_counted(tmp_path):
    print("checking a COUT that follows CIN wherever the first three inputs make it low")
    rows = quad_rows()
    for row in rows:
        if row["cin"] and not row["cout"]:
            row["cout"] = VDD

    # Four of the eight states of X1 X2 X3 give a low COUT; with CIN high and X4 either way that
    # makes eight states, which each run visits twice
    hand = 4 * 2 * 2 * 2
    figures = quad_figures(tmp_path, rows)
    print(f"  {figures['mismatches_ahv_cmp42_1']:.0f} mismatches, hand {hand}")
    assert figures["mismatches_ahv_cmp42_1"] == hand
    assert figures["mismatches_ahv_cmp42_1_run_low"] == hand // 2
    assert figures["mismatches_ahv_cmp42_1_s1"] == 4
    assert figures["mismatches_ahv_cmp42_1_s0"] == 0


@pytest.mark.parametrize("damage, message", [
    ("first stage takes CIN", "the table moves COUT when CIN changes"),
    ("second stage takes X3", "which makes"),
    ("sum and carry swapped", "stage 1: input vector"),
    ("inner net unknown", "stage 2 takes s2, which no input or earlier stage gives"),
    ("COUT from no stage", "no stage gives COUT"),
])
def test_wrong_quad_table_fails(tmp_path, damage, message):
    print(f"checking a 4:2 table made wrong: {damage}")
    columns = dict(truth.CELLS["ahv_cmp42_1"]["table"]["stages"][0]["columns"])
    if damage == "first stage takes CIN":
        spec = quad_spec(
            stage1={"inputs": {"X1": 1, "X2": 1, "CIN": 1},
                    "columns": {"X1": "X1", "X2": "X2", "CIN": "Cin", "s1": "Sum", "COUT": "Carry"}},
            stage2={"inputs": {"X4": 1, "X3": 1, "s1": 1},
                    "columns": {"X4": "X1", "X3": "X2", "s1": "Cin", "SUM": "Sum", "CARRY": "Carry"}})
    elif damage == "second stage takes X3":
        spec = quad_spec(stage2={"inputs": {"X4": 1, "CIN": 1, "X3": 1},
                                 "columns": {"X4": "X1", "CIN": "X2", "X3": "Cin", "SUM": "Sum",
                                             "CARRY": "Carry"}})
    elif damage == "sum and carry swapped":
        spec = quad_spec(stage1={"columns": dict(columns, s1="Carry", COUT="Sum")})
    elif damage == "inner net unknown":
        spec = quad_spec(stage2={"inputs": {"X4": 1, "CIN": 1, "s2": 1},
                                 "columns": {"X4": "X1", "CIN": "X2", "s2": "Cin", "SUM": "Sum",
                                             "CARRY": "Carry"}})
    else:
        spec = quad_spec(stage1={"outputs": {"s1": 1, "C1": 2},
                                 "columns": dict({key: value for key, value in columns.items() if key != "COUT"},
                                                 C1="Carry")})
    with pytest.raises(truth.TruthError, match=message) as caught:
        truth.expected_table(spec, ROOT)
    print(f"  refused: {caught.value}")


@pytest.mark.parametrize("stage", ["stage1", "stage2"])
def test_quad_table_missing_row_fails(tmp_path, stage):
    print(f"checking a 4:2 table whose {stage} reads a file without the row 1 0 1")
    lines = [line for line in fixture_lines() if line.split("\t")[:3] != ["1", "0", "1"]]
    path = write_table(tmp_path, lines)
    with pytest.raises(truth.TruthError, match="no row for input vector 1 0 1"):
        truth.expected_table(quad_spec(**{stage: {"file": str(path)}}), ROOT)


def test_quad_table_with_a_flipped_row_fails(tmp_path):
    print("checking a 4:2 table from a file whose Sum of 1 1 0 is flipped")
    lines = fixture_lines()
    fields = lines[8].split("\t")
    assert fields[:3] == ["1", "1", "0"]
    fields[3] = str(1 - int(fields[3]))
    lines[8] = "\t".join(fields)
    path = write_table(tmp_path, lines)
    with pytest.raises(truth.TruthError, match="stage 2: input vector 1 1 0"):
        truth.expected_table(quad_spec(stage2={"file": str(path)}), ROOT)


@pytest.mark.parametrize("unchanged", [{"COUT": "X5"}, {"C2": "CIN"}])
def test_unchanged_naming_no_pin_fails(unchanged):
    print(f"checking an unchanged entry {unchanged} that names no pin")
    spec = dict(truth.CELLS["ahv_cmp42_1"], unchanged=unchanged)
    with pytest.raises(truth.TruthError, match="not an output and an input"):
        truth.expected_table(spec)


@pytest.mark.parametrize("damage", ["missing", "header", "state missing", "one predecessor", "held in place",
                                    "input off rail"])
def test_garbled_quad_levels_fail(tmp_path, damage):
    print(f"checking a 4:2 levels file with {damage}, beside good files of the other cells")
    rows = quad_rows()
    if damage == "state missing":
        rows = quad_rows([state for state in QUAD_SEQUENCE if state != 17])
    elif damage == "one predecessor":
        rows = quad_rows(QUAD_SEQUENCE[:32] * 2)
    elif damage == "held in place":
        # State 31 is entered from 30 and then from itself, which is no other state
        rows = quad_rows(QUAD_SEQUENCE[:32] + list(range(31, -1, -1)))
    elif damage == "input off rail":
        rows[40]["x4"] = 0.2 * VDD
    write_quad_levels(tmp_path, rows)
    path = tmp_path / "truth_ahv_cmp42_1.txt"
    if damage == "header":
        path.write_text(path.read_text().replace("cout", "carry2", 1))
    write_levels(tmp_path, ideal_rows())
    write_full_adder(tmp_path)
    write_half_levels(tmp_path, half_rows())
    if damage == "missing":
        path.unlink()
        environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
        environment.pop("SIGNOFF_VDD", None)
        result = subprocess.run([sys.executable, str(SCRIPT)], env=environment,
                                capture_output=True, text=True, timeout=60)
    else:
        result, _ = run_post(tmp_path)
    print(f"  {result.stderr.strip()}")
    assert result.returncode != 0
    assert "truth: error" in result.stderr
    assert "mismatches_ahv_cmp42_1" not in result.stdout


def deck_levels(name, times):
    """Return a PWL source's level (0 or 1) at each time (ns), read from the deck."""
    text = DECK.read_text().replace("\n+", " ")
    found = re.search(rf"^V{name} \S+ 0 PWL\(([^)]*)\)", text, re.M)
    assert found, f"no PWL source V{name} in {DECK}"
    words = found.group(1).split()
    points = [(float(time.rstrip("n")), {"{low_level}": 0, "{high_level}": 1}[level])
              for time, level in zip(words[::2], words[1::2])]
    levels = []
    for time in times:
        before = [level for at, level in points if at <= time]
        levels.append(before[-1])
    return levels


def test_deck_quad_sequence():
    print("checking the deck's 4:2 vectors 2 ns before each edge: the hand order, each state entered from two others")
    times = [(row + 1) * 200 - 2 for row in range(64)]
    bits = [deck_levels(name, times) for name in ("qx1", "qx2", "qx3", "qx4", "qcin")]
    states = [sum(bit << shift for bit, shift in zip(column, (4, 3, 2, 1, 0))) for column in zip(*bits)]
    assert states == QUAD_SEQUENCE
    entered = {state: set() for state in range(32)}
    for previous, state in zip(["power-up"] + states, states):
        entered[state].add(previous)
    assert all(len(sources - {state}) >= 2 for state, sources in entered.items())


# Another cell by a table entry

HALF_ADDER = {
    "ahv_ha_1": {
        "inputs": {"A": 1, "B": 1},
        "outputs": {"SUM": 1, "COUT": 2},
        "table": {"rule": lambda bits: {"SUM": bits["A"] ^ bits["B"], "COUT": bits["A"] & bits["B"]}},
    },
}
HALF_SEQUENCE = [0, 1, 2, 3, 0, 2, 1, 3, 0]


def half_adder_rows(cout_at_3=1.0):
    rows = []
    for run, flip in (("low", 0), ("high", 3)):
        for step, state in enumerate(HALF_SEQUENCE):
            state ^= flip
            a, b = state >> 1, state & 1
            cout = cout_at_3 if state == 3 else a & b
            rows.append({"run": run, "step": step, "a": a * VDD, "b": b * VDD,
                         "sum": (a ^ b) * VDD, "cout": cout * VDD, "vpwr": VDD})
    return rows


@pytest.mark.parametrize("cout_share, count", [(1.0, 0), (0.5, 5)])
def test_half_adder_by_table_entry(tmp_path, capsys, cout_share, count):
    print(f"checking a half adder entry with COUT at {cout_share} of VDD in state 11, visited 5 times")
    write_levels(tmp_path, half_adder_rows(cout_share), header="run step a b sum cout vpwr",
                 name="truth_ahv_ha_1.txt")
    assert truth.main(["truth_post.py", str(tmp_path)], cells=HALF_ADDER) == 0
    output = capsys.readouterr().out
    print(output.splitlines()[-1])
    assert f"mismatches_ahv_ha_1 = {count}" in output.splitlines()


def test_half_adder_rule_against_equation_1(tmp_path):
    print("checking a half adder rule that breaks equation (1)")
    broken = {"ahv_ha_1": dict(HALF_ADDER["ahv_ha_1"],
                               table={"rule": lambda bits: {"SUM": bits["A"] | bits["B"], "COUT": 0}})}
    write_levels(tmp_path, half_adder_rows(), header="run step a b sum cout vpwr",
                 name="truth_ahv_ha_1.txt")
    assert truth.main(["truth_post.py", str(tmp_path)], cells=broken) != 0


# Fixture writer

def document(table_lines, panel="(b)"):
    return "\n".join(["Low Power High Speed 3-2 Compressor", "", "1. INTRODUCTION", "", "(a)", ""]
                     + table_lines
                     + ["", panel, "", "Figure 1: (a) A 3-2 compressor (b) 3-2 compressor truth table", ""])


def run_tool(folder, text):
    source = folder / "copy.txt"
    if text is not None:
        source.write_text(text)
    output = folder / "out.tsv"
    result = subprocess.run([sys.executable, str(TOOL), str(source), str(output)],
                            capture_output=True, text=True, timeout=60)
    return result, output


def test_tool_writes_the_fixture_again(tmp_path):
    print("checking the fixture writer on a document holding the fixture's table")
    result, output = run_tool(tmp_path, document(fixture_lines()[1:]))
    assert result.returncode == 0, result.stderr
    assert output.read_text() == FIXTURE.read_text()


@pytest.mark.parametrize("damage", ["missing file", "missing row", "garbled row", "spaces", "no caption",
                                    "two tables", "extra column"])
def test_tool_fails(tmp_path, damage):
    print(f"checking the fixture writer with {damage}")
    table = fixture_lines()[1:]
    text = document(table)
    if damage == "missing file":
        text = None
    elif damage == "missing row":
        text = document(table[:5] + table[6:])
    elif damage == "garbled row":
        text = document(table[:5] + [table[5].replace("1", "I", 1)] + table[6:])
    elif damage == "spaces":
        text = document(table[:5] + [table[5].replace("\t", " ")] + table[6:])
    elif damage == "no caption":
        text = document(table, panel="(c)")
    elif damage == "two tables":
        text = document(table) + document(table)
    elif damage == "extra column":
        text = document(table[:5] + [table[5] + "\t1"] + table[6:])
    result, output = run_tool(tmp_path, text)
    assert result.returncode != 0
    assert "take_truth_table: error" in result.stderr
    assert not output.exists()

"""Hazard post script tests"""

import importlib.util
import os
import re
import subprocess
import sys
from bisect import bisect_left
from pathlib import Path

import pytest

import post_script

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "hazard_post.py"
CASES = ROOT / "tests" / "cases" / "hazard"
HEADER = "time v(x1) v(x2) v(x3) v(sum) v(carry) v(vpwr)"
COLUMNS = HEADER.split()
SEQUENCE = [0, 4, 0, 2, 6, 2, 0, 1, 5, 1, 3, 7, 5, 7, 6, 4, 5, 4, 6, 7, 3, 2, 3, 1, 0]
VDD = 3.3
HOLD = 10.0
EDGE = 0.2
OUTPUT_DELAY = 0.3

# A trapezoid dip in ns from the input's 50% crossing, and its depth as a share of VDD
DIP_SHAPE = [(-0.05, 0.0), (0.2, 1.0), (0.4, 1.0), (0.8, 0.0)]


def bits(state):
    return [(state >> 2) & 1, (state >> 1) & 1, state & 1]


def outputs(state):
    count = sum(bits(state))
    return {"sum": count & 1, "carry": count >> 1}


def step_of(before, after, sequence=SEQUENCE):
    for step in range(1, len(sequence)):
        if (sequence[step - 1], sequence[step]) == (before, after):
            return step
    raise AssertionError(f"no change from {before} to {after}")


def past_half_ns(depth):
    if depth <= 0.5:
        return 0.0
    start = -0.05 + 0.25 * 0.5 / depth
    end = 0.4 + 0.4 * (1 - 0.5 / depth)
    return end - start


def recovery_ns(depth):
    return 0.4 + 0.4 * (1 - 0.1 / depth) if depth > 0.1 else 0.0


def waveforms(sequence=SEQUENCE, dips=None, vdd=VDD, shape=DIP_SHAPE):
    """Piecewise-linear pins and outputs in ns and V; dips maps (step, output) to a depth that scales shape."""
    dips = dips or {}
    points = {"x1": [], "x2": [], "x3": [], "sum": [], "carry": []}
    for place, name in enumerate(("x1", "x2", "x3")):
        points[name].append((0.0, bits(sequence[0])[place] * vdd))
    for name in ("sum", "carry"):
        points[name].append((0.0, outputs(sequence[0])[name] * vdd))

    # Ramp each change, then each output that follows it
    for step in range(1, len(sequence)):
        start = step * HOLD
        old, new = sequence[step - 1], sequence[step]
        for place, name in enumerate(("x1", "x2", "x3")):
            if bits(old)[place] != bits(new)[place]:
                points[name] += [(start, bits(old)[place] * vdd), (start + EDGE, bits(new)[place] * vdd)]
        for name in ("sum", "carry"):
            rail = outputs(old)[name]
            if outputs(new)[name] != rail:
                points[name] += [(start + OUTPUT_DELAY, rail * vdd), (start + OUTPUT_DELAY + EDGE, (1 - rail) * vdd)]
            elif (step, name) in dips:
                depth = dips[(step, name)]
                middle = start + EDGE / 2
                for offset, share in shape:
                    away = share * depth * vdd
                    points[name].append((middle + offset, vdd - away if rail else away))
    end = len(sequence) * HOLD
    for name in points:
        points[name].append((end, points[name][-1][1]))

    # Sample every signal at every corner of any
    times = sorted({time for series in points.values() for time, _ in series})
    rows = []
    for time in times:
        row = [time * 1e-9]
        for name in ("x1", "x2", "x3", "sum", "carry"):
            series = points[name]
            corners = [point[0] for point in series]
            index = bisect_left(corners, time)
            if index < len(series) and corners[index] == time:
                row.append(series[index][1])
            else:
                (start, low), (stop, high) = series[index - 1], series[index]
                row.append(low + (high - low) * (time - start) / (stop - start))
        rows.append(row + [vdd])
    return rows


def write_waves(folder, rows, header=HEADER):
    lines = [header] + [" ".join(repr(value) for value in row) for row in rows]
    (folder / "hazard_waves.txt").write_text("\n".join(lines) + "\n")


def run_post(folder, vdd=None, corner="tt_025C_3v30"):
    return post_script.run_post(SCRIPT, folder, vdd, SIGNOFF_CORNER=corner)


def figures_of(folder, rows):
    write_waves(folder, rows)
    result, figures = run_post(folder)
    assert result.returncode == 0, result.stderr
    return result.stdout, figures


def table_of(folder):
    lines = (folder / "hazard_transitions.txt").read_text().splitlines()
    assert lines[0] == "# ahv_cmp32_1 hazards at tt_025C_3v30, written by benches/hazard_post.py"
    header = lines[1].split("\t")
    rows = [dict(zip(header, line.split("\t"))) for line in lines[2:]]
    return {(row["from"], row["to"], row["output"]): row for row in rows}


def test_clean_outputs(tmp_path):
    print("checking clean outputs: every change found, no dip")
    output, figures = figures_of(tmp_path, waveforms())
    assert "all 24 single-input changes found, 12 with an output that must hold" in output
    assert figures["dip_pct"] == 0
    assert figures["past_half_ns"] == 0
    assert figures["recovery_ns"] == 0
    assert figures["dip_carry_pct"] == 0
    assert "dip_sum_pct" not in figures
    table = table_of(tmp_path)
    assert len(table) == 12
    assert ("111", "011", "CARRY") in table
    assert ("110", "010", "CARRY") not in table


@pytest.mark.parametrize("depth", [0.501, 0.499])
def test_dip_near_half(tmp_path, depth):
    print(f"checking a dip of {depth} of VDD on CARRY at 111 -> 011")
    step = step_of(7, 3)
    _, figures = figures_of(tmp_path, waveforms(dips={(step, "carry"): depth}))
    assert figures["dip_pct"] == pytest.approx(100 * depth, abs=1e-4)
    assert figures["past_half_ns"] == pytest.approx(past_half_ns(depth), abs=1e-4)
    assert (figures["past_half_ns"] > 0) == (depth > 0.5)
    assert figures["recovery_ns"] == pytest.approx(recovery_ns(depth), abs=1e-4)
    row = table_of(tmp_path)[("111", "011", "CARRY")]
    assert row["input"] == "X1"
    assert float(row["dip_pct"]) == pytest.approx(100 * depth, abs=1e-4)


@pytest.mark.parametrize("depth", [0.101, 0.099])
def test_recovery_near_band(tmp_path, depth):
    print(f"checking a dip of {depth} of VDD on CARRY at 000 -> 100, against the 10% band")
    step = step_of(0, 4)
    _, figures = figures_of(tmp_path, waveforms(dips={(step, "carry"): depth}))
    assert figures["recovery_ns"] == pytest.approx(recovery_ns(depth), abs=1e-4)
    assert (figures["recovery_ns"] > 0) == (depth > 0.1)
    assert figures["past_half_ns"] == 0


@pytest.mark.parametrize("first, second", [(0.8, 0.3), (0.3, 0.8)])
def test_worst_in_either_order(tmp_path, first, second):
    print(f"checking the worst of dips of {first} at 111 -> 011 and {second} at 000 -> 100")
    dips = {(step_of(7, 3), "carry"): first, (step_of(0, 4), "carry"): second}
    output, figures = figures_of(tmp_path, waveforms(dips=dips))
    deepest = max(first, second)
    assert figures["dip_pct"] == pytest.approx(100 * deepest, abs=1e-4)
    assert figures["dip_carry_pct"] == pytest.approx(100 * deepest, abs=1e-4)
    assert figures["past_half_ns"] == pytest.approx(past_half_ns(deepest), abs=1e-4)
    assert figures["recovery_ns"] == pytest.approx(recovery_ns(deepest), abs=1e-4)
    where = "111 -> 011 (X1 falls)" if first > second else "000 -> 100 (X1 rises)"
    assert f"hazard: worst dip at {where} on CARRY" in output.splitlines()


@pytest.mark.parametrize("first, second", [(0.6, 0.7), (0.7, 0.6)])
def test_repeated_change_keeps_the_worst(tmp_path, first, second):
    print(f"checking 111 -> 011 visited twice, with dips of {first} and {second}")
    sequence = SEQUENCE[:-1] + [3, 7, 3, 1, 0]
    visits = [step for step in range(1, len(sequence)) if (sequence[step - 1], sequence[step]) == (7, 3)]
    assert len(visits) == 2
    dips = {(visits[0], "carry"): first, (visits[1], "carry"): second}
    _, figures = figures_of(tmp_path, waveforms(sequence, dips=dips))
    assert figures["dip_pct"] == pytest.approx(70, abs=1e-4)
    assert figures["recovery_ns"] == pytest.approx(recovery_ns(0.7), abs=1e-4)


def test_output_not_back_fails(tmp_path):
    print("checking a dip that lasts past the next change")
    rows = waveforms()
    step = step_of(7, 3)
    for row in rows:
        if (step * HOLD + 0.2) * 1e-9 <= row[0] <= (step * HOLD + 7) * 1e-9:
            row[5] = 0.5 * VDD
    write_waves(tmp_path, rows)
    result, figures = run_post(tmp_path)
    assert result.returncode != 0
    assert "111 -> 011 CARRY: output still" in result.stderr
    assert "dip_pct" not in figures


def test_missing_file_fails(tmp_path):
    print("checking a missing waveform file")
    result, figures = run_post(tmp_path)
    assert result.returncode != 0
    assert "hazard: error: no waveform file" in result.stderr
    assert not figures


def test_missing_run_folder_fails():
    print("checking a run without SIGNOFF_DIR")
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    result = subprocess.run([sys.executable, str(SCRIPT)], env=environment,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0


@pytest.mark.parametrize("damage, message", [
    ("header", "column header"),
    ("letters", "unreadable number"),
    ("short line", "fields, expected 7"),
    ("nan", "value not finite"),
    ("time backwards", "does not follow"),
    ("change missing", "no change of X3 from state 001"),
    ("two inputs at once", "between changes"),
    ("input off rail", "between changes"),
    ("no rows", "fewer than two time points"),
])
def test_garbled_file_fails(tmp_path, damage, message):
    print(f"checking a waveform file with {damage}")
    rows = waveforms()
    if damage == "change missing":
        rows = waveforms(SEQUENCE[:-1])
    elif damage == "two inputs at once":
        rows = waveforms(SEQUENCE[:-2] + [0])
    elif damage == "input off rail":
        rows = [row for row in rows if not 14e-9 < row[0] < 16e-9]
        rows.insert(next(index for index, row in enumerate(rows) if row[0] > 16e-9),
                    [15e-9, 0.6 * VDD, 0.0, 0.0, VDD, 0.0, VDD])
    elif damage == "no rows":
        rows = []
    write_waves(tmp_path, rows)

    path = tmp_path / "hazard_waves.txt"
    lines = path.read_text().splitlines()
    if damage == "header":
        lines[0] = lines[0].replace("v(carry)", "v(cout)")
    elif damage == "letters":
        lines[5] = lines[5].replace("3.3", "3.3V", 1)
    elif damage == "short line":
        lines[5] = " ".join(lines[5].split()[:-1])
    elif damage == "nan":
        fields = lines[40].split()
        fields[5] = "nan"
        lines[40] = " ".join(fields)
    elif damage == "time backwards":
        lines[5], lines[6] = lines[6], lines[5]
    path.write_text("\n".join(lines) + "\n")

    result, figures = run_post(tmp_path)
    assert result.returncode != 0
    assert "hazard: error" in result.stderr
    assert message in result.stderr
    assert not figures
    assert not (tmp_path / "hazard_transitions.txt").exists()


@pytest.mark.parametrize("vdd, passes", [(3.3, True), (1.8, False)])
def test_supply_against_corner(tmp_path, vdd, passes):
    print(f"checking a 3.3 V run against a {vdd} V corner")
    write_waves(tmp_path, waveforms())
    result, _ = run_post(tmp_path, vdd=vdd)
    assert (result.returncode == 0) == passes
    assert ("hazard: error" in result.stderr) != passes


# Timing of the held outputs against the Liberty

def slowest_arc(corner, port, output, slew):
    from ahv.characterise.liberty import capacitance, read_library, slowest
    library = read_library(SCRIPT.parents[1] / "lib" / f"ahv__{corner}.lib")
    load = capacitance(library, "ahv_inv_4", "A")
    return slowest(library, "ahv_cmp32_1", output, port, ("cell_rise", "cell_fall"), slew, load)


@pytest.mark.parametrize("depth", [0.49, 0.7])
def test_timing_margin_of_a_dip(tmp_path, depth):
    step = step_of(7, 3)
    print(f"checking the margin of a {depth:.0%} dip on CARRY at 111 -> 011 against the tt_025C_3v30 Liberty")
    _, figures = figures_of(tmp_path, waveforms(dips={(step, "carry"): depth}))
    back = 0.4 + 0.4 * (1 - 0.5 / depth) if depth > 0.5 else 0.0
    expected = slowest_arc("tt_025C_3v30", "X1", "CARRY", 0.6 * EDGE) - back
    # Every other held output is CARRY, which never leaves its rail in these waveforms
    margins = [slowest_arc("tt_025C_3v30", port, "CARRY", 0.6 * EDGE) for port in ("X1", "X2", "X3")]
    assert figures["timing_margin_ns"] == pytest.approx(min(expected, min(margins)), abs=1e-3)


def test_missing_liberty_fails(tmp_path):
    print("checking a corner with no Liberty file")
    write_waves(tmp_path, waveforms())
    result, figures = run_post(tmp_path, corner="nokit_corner")
    print(result.stderr)
    assert result.returncode != 0 and "no Liberty file" in result.stderr
    assert "timing_margin_ns" not in figures


# Timing against the case Liberty

# Slower of cell_rise and cell_fall from each pin to CARRY in the case Liberty, flat over slew and load
CASE_ARC = {"X1": 1.4, "X2": 1.6, "X3": 1.8}
MARGIN_LINE = re.compile(r"hazard: (.+): back across half VDD (\S+) ns after the input, slowest arc (\S+) ns "
                         r"at a pin slew of (\S+) ns, margin (\S+) ns")


@pytest.fixture
def case_liberty(monkeypatch):
    monkeypatch.chdir(CASES)


def margin_lines(output):
    """Back, arc, slew and margin printed for each held output, by change."""
    found = {}
    for line in output.splitlines():
        match = MARGIN_LINE.fullmatch(line)
        if match:
            found[match.group(1)] = tuple(float(value) for value in match.groups()[1:])
    return found


def half_back_ns(depth):
    """Return across half VDD of a trapezoid dip, on its falling side from 0.4 to 0.8 ns."""
    return 0.4 + 0.4 * (1 - 0.5 / depth) if depth > 0.5 else 0.0


@pytest.mark.usefixtures("case_liberty")
def test_case_margins_without_dips(tmp_path):
    print("checking the margins of clean outputs against the case Liberty")
    output, figures = figures_of(tmp_path, waveforms())
    lines = margin_lines(output)
    assert len(lines) == 12
    for change, (back, arc, slew, margin) in lines.items():
        port = re.search(r"\((X\d) ", change).group(1)
        assert (back, arc, slew, margin) == pytest.approx((0.0, CASE_ARC[port], 0.6 * EDGE, CASE_ARC[port]), abs=1e-4)
    assert figures["timing_margin_ns"] == pytest.approx(1.4, abs=1e-4)
    # Every X1 change ties at 1.4 ns, so only the pin is checked
    assert re.search(r"^hazard: least timing margin at \d{3} -> \d{3} \(X1 \w+\) on CARRY, from "
                     r"lib/ahv__tt_025C_3v30\.lib$", output, re.M)


@pytest.mark.usefixtures("case_liberty")
@pytest.mark.parametrize("first, second", [(0.9, 0.7), (0.7, 0.9)])
def test_least_margin_in_either_order(tmp_path, first, second):
    print(f"checking the least margin of dips of {first} at 000 -> 100 and {second} at 111 -> 011")
    dips = {(step_of(0, 4), "carry"): first, (step_of(7, 3), "carry"): second}
    output, figures = figures_of(tmp_path, waveforms(dips=dips))
    lines = margin_lines(output)
    assert lines["000 -> 100 (X1 rises) on CARRY"][3] == pytest.approx(1.4 - half_back_ns(first), abs=1e-4)
    assert lines["111 -> 011 (X1 falls) on CARRY"][3] == pytest.approx(1.4 - half_back_ns(second), abs=1e-4)
    assert figures["timing_margin_ns"] == pytest.approx(1.4 - half_back_ns(max(first, second)), abs=1e-4)
    where = "000 -> 100 (X1 rises)" if first > second else "111 -> 011 (X1 falls)"
    assert f"hazard: least timing margin at {where} on CARRY, from lib/ahv__tt_025C_3v30.lib" in output.splitlines()


@pytest.mark.usefixtures("case_liberty")
@pytest.mark.parametrize("first, second", [(0.6, 0.9), (0.9, 0.6)])
def test_repeated_change_keeps_the_least_margin(tmp_path, first, second):
    print(f"checking the margin of 111 -> 011 visited twice, with dips of {first} and {second}")
    sequence = SEQUENCE[:-1] + [3, 7, 3, 1, 0]
    visits = [step for step in range(1, len(sequence)) if (sequence[step - 1], sequence[step]) == (7, 3)]
    dips = {(visits[0], "carry"): first, (visits[1], "carry"): second}
    output, figures = figures_of(tmp_path, waveforms(sequence, dips=dips))
    back, arc, _, margin = margin_lines(output)["111 -> 011 (X1 falls) on CARRY"]
    assert arc == pytest.approx(1.4, abs=1e-4)
    assert back == pytest.approx(half_back_ns(0.9), abs=1e-4)
    assert margin == pytest.approx(1.4 - half_back_ns(0.9), abs=1e-4)
    assert figures["timing_margin_ns"] == pytest.approx(1.4 - half_back_ns(0.9), abs=1e-4)


@pytest.mark.usefixtures("case_liberty")
@pytest.mark.parametrize("first, second", [(0.8, 0.6), (0.6, 0.8)])
def test_last_return_across_half_counts(tmp_path, first, second):
    print(f"checking a CARRY dip at 111 -> 011 past half VDD twice, to {first} then {second} of VDD")
    # Shares of VDD in ns from the input's crossing, down to 0.3 of VDD between the two peaks
    shape = [(-0.05, 0.0), (0.15, first), (0.3, first), (0.5, 0.3), (0.7, 0.3), (0.9, second), (1.1, second),
             (1.5, 0.0)]
    output, figures = figures_of(tmp_path, waveforms(dips={(step_of(7, 3), "carry"): 1.0}, shape=shape))

    # Work out each crossing by hand
    out_first = -0.05 + 0.2 * 0.5 / first
    back_first = 0.3 + 0.2 * (first - 0.5) / (first - 0.3)
    out_second = 0.7 + 0.2 * (0.5 - 0.3) / (second - 0.3)
    back_second = 1.1 + 0.4 * (second - 0.5) / second
    band = 1.1 + 0.4 * (second - 0.1) / second

    assert figures["dip_pct"] == pytest.approx(100 * max(first, second), abs=1e-4)
    assert figures["past_half_ns"] == pytest.approx(back_first - out_first + back_second - out_second, abs=1e-4)
    assert figures["recovery_ns"] == pytest.approx(band, abs=1e-4)
    back, _, _, margin = margin_lines(output)["111 -> 011 (X1 falls) on CARRY"]
    assert back == pytest.approx(back_second, abs=1e-4)
    assert margin == pytest.approx(1.4 - back_second, abs=1e-4)
    assert figures["timing_margin_ns"] == pytest.approx(1.4 - back_second, abs=1e-4)


@pytest.mark.parametrize("damage, message", [
    ("unparsed", "can't read the Liberty"),
    ("no cell", "holds 0 cells ahv_cmp32_1"),
    ("no arc", "0 arcs from X3 to CARRY"),
    ("no load capacitance", "ahv_inv_4 pin A has no capacitance"),
    ("slew outside the table", "lie outside the table"),
])
def test_garbled_liberty_fails(tmp_path, monkeypatch, damage, message):
    print(f"checking a case Liberty with {damage}")
    text = (CASES / "lib" / "ahv__tt_025C_3v30.lib").read_text()
    if damage == "unparsed":
        damaged = text[:text.index('related_pin : "X2"')]
    elif damage == "no cell":
        damaged = text.replace('cell ("ahv_cmp32_1")', 'cell ("ahv_cmp32_9")')
    elif damage == "no arc":
        damaged = text.replace('related_pin : "X3"', 'related_pin : "X4"')
    elif damage == "no load capacitance":
        damaged = text.replace("      capacitance : 0.006;\n", "")
    else:
        damaged = text.replace('index_1 ("0.02, 1.5")', 'index_1 ("0.2, 1.5")')
    assert damaged != text
    (tmp_path / "lib").mkdir()
    (tmp_path / "lib" / "ahv__tt_025C_3v30.lib").write_text(damaged)
    monkeypatch.chdir(tmp_path)

    write_waves(tmp_path, waveforms())
    result, figures = run_post(tmp_path)
    assert result.returncode != 0
    assert "hazard: error" in result.stderr and message in result.stderr
    assert "timing_margin_ns" not in figures


def test_unreadable_corner_voltage_fails(tmp_path):
    print("checking a corner voltage that is not a number")
    write_waves(tmp_path, waveforms())
    result, figures = run_post(tmp_path, vdd="3.3V")
    assert result.returncode != 0
    assert "hazard: error" in result.stderr
    assert not figures


# Limits

def hold(rows, column, start, stop, level):
    """Hold one column of the sampled rows at level from start to stop (ns), with a sample at each end."""
    for moment in (start * 1e-9, stop * 1e-9):
        index = bisect_left([row[0] for row in rows], moment)
        if rows[index][0] != moment:
            before, after = rows[index - 1], rows[index]
            share = (moment - before[0]) / (after[0] - before[0])
            rows.insert(index, [moment] + [low + (high - low) * share for low, high in zip(before[1:], after[1:])])
    place = COLUMNS.index(column)
    for row in rows:
        if start * 1e-9 <= row[0] <= stop * 1e-9:
            row[place] = level
    return rows


@pytest.mark.usefixtures("case_liberty")
@pytest.mark.parametrize("column, share, passes", [
    ("v(x2)", 0.009, True),
    ("v(x2)", 0.011, False),
    ("v(x1)", 0.991, True),
    ("v(x1)", 0.989, False),
])
def test_input_near_its_rail(tmp_path, column, share, passes):
    print(f"checking {column} at {share} of VDD in state 100, across the midpoint at 15.1 ns")
    rows = hold(waveforms(), column, 14.0, 16.2, share * VDD)
    write_waves(tmp_path, rows)
    result, figures = run_post(tmp_path)
    assert (result.returncode == 0) == passes, result.stderr
    if passes:
        assert figures["timing_margin_ns"] == pytest.approx(1.4, abs=1e-4)
    else:
        port = column[2:4].upper()
        assert f"hazard: error: input {port} at {share:.1%} of VDD at 15.1000 ns, between changes" in result.stderr
        assert not figures


@pytest.mark.usefixtures("case_liberty")
@pytest.mark.parametrize("ratio, passes", [(1.009, True), (0.991, True), (1.011, False), (0.989, False)])
def test_supply_moving(tmp_path, ratio, passes):
    print(f"checking a supply that moves to {ratio} of its first level from 54 to 56 ns")
    rows = hold(waveforms(), "v(vpwr)", 54.0, 56.0, ratio * VDD)
    write_waves(tmp_path, rows)
    result, figures = run_post(tmp_path)
    assert (result.returncode == 0) == passes, result.stderr
    if passes:
        assert figures["dip_pct"] == 0
    else:
        assert "hazard: error: supply moves from" in result.stderr
        assert not figures


@pytest.mark.usefixtures("case_liberty")
@pytest.mark.parametrize("ratio, passes", [(1.009, True), (0.991, True), (1.011, False), (0.989, False)])
def test_supply_near_the_corner(tmp_path, ratio, passes):
    print(f"checking a run at {ratio} of the corner's {VDD} V")
    write_waves(tmp_path, waveforms(vdd=ratio * VDD))
    result, figures = run_post(tmp_path, vdd=VDD)
    assert (result.returncode == 0) == passes, result.stderr
    if passes:
        assert figures["timing_margin_ns"] == pytest.approx(1.4, abs=1e-4)
    else:
        assert f"hazard: error: supply {ratio * VDD:g} V, corner {VDD:g} V" in result.stderr
        assert not figures


@pytest.mark.usefixtures("case_liberty")
@pytest.mark.parametrize("away, passes", [(0.099, True), (0.101, False)])
def test_output_off_its_rail_before_the_change(tmp_path, away, passes):
    print(f"checking CARRY {away} of VDD from its rail as 011 -> 111 begins")
    # 001 -> 011 changes CARRY, then 011 -> 111 holds it; the midpoint between them is at 105.1 ns
    assert step_of(1, 3) + 1 == step_of(3, 7) == 11
    rows = hold(waveforms(), "v(carry)", 104.0, 106.0, (1 - away) * VDD)
    write_waves(tmp_path, rows)
    result, figures = run_post(tmp_path)
    assert (result.returncode == 0) == passes, result.stderr
    if passes:
        assert figures["dip_pct"] == pytest.approx(100 * away, abs=1e-4)
        assert figures["recovery_ns"] == 0
    else:
        assert "hazard: error: 011 -> 111 CARRY: output 10.1% of VDD from its rail before the change" in result.stderr
        assert not figures


@pytest.mark.usefixtures("case_liberty")
@pytest.mark.parametrize("away, passes", [(0.099, True), (0.101, False)])
def test_output_off_its_rail_at_the_next_change(tmp_path, away, passes):
    print(f"checking CARRY {away} of VDD from its rail as 011 -> 111 ends")
    # 011 -> 111 and 111 -> 101 both hold CARRY; the midpoint between them is at 115.1 ns
    assert step_of(3, 7) + 1 == step_of(7, 5) == 12
    rows = hold(waveforms(), "v(carry)", 114.0, 116.0, (1 - away) * VDD)
    write_waves(tmp_path, rows)
    result, figures = run_post(tmp_path)
    assert (result.returncode == 0) == passes, result.stderr
    if passes:
        assert figures["dip_pct"] == pytest.approx(100 * away, abs=1e-4)
        assert figures["recovery_ns"] == 0
    else:
        assert "hazard: error: 011 -> 111 CARRY: output still 10.1% of VDD from its rail at the next change" \
            in result.stderr
        assert not figures


# Functions on made-up figures

def load_post():
    # Put benches on the path, because the script imports truth_post by name
    if str(SCRIPT.parent) not in sys.path:
        sys.path.insert(0, str(SCRIPT.parent))
    spec = importlib.util.spec_from_file_location("hazard_post", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


hazard = load_post()


@pytest.mark.parametrize("rail", [0, 1])
@pytest.mark.parametrize("first, second", [(0.9, 0.7), (0.7, 0.9)])
def test_half_return_takes_the_last(rail, first, second):
    print(f"checking two returns across half VDD from rail {rail}, peaks {first} then {second}")
    times = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0]
    shares = [0.0, first, 0.2, second, 0.0, 0.0]
    values = [2.0 * (1 - share if rail else share) for share in shares]
    back = hazard.half_return(times, values, rail, 2.0, 0.5, 5.0)
    # The second peak falls from 3 ns to 4 ns, through half VDD
    assert back == pytest.approx(3.0 + (second - 0.5) / second - 0.5, abs=1e-9)


def test_half_return_without_a_return():
    print("checking an output that stays on its rail")
    assert hazard.half_return([0.0, 1.0, 2.0], [0.0, 0.4, 0.0], 0, 1.0, 0.0, 2.0) == 0.0


@pytest.mark.parametrize("first, second", [(5.0, 3.0), (3.0, 5.0)])
def test_worst_picks_the_greatest(first, second):
    print(f"checking worst of {first} and {second}, and of the reverse figure")
    early = ((0, 0, 0), "X1", "CARRY")
    late = ((1, 1, 1), "X1", "CARRY")
    other = ((0, 1, 0), "X2", "SUM")
    records = {late: (second, first, 0.0), early: (first, second, 0.0), other: (9.0, 0.0, 0.0)}
    greater, lesser = (early, late) if first > second else (late, early)
    assert hazard.worst(records, 0) == other
    assert hazard.worst(records, 0, "CARRY") == greater
    assert hazard.worst(records, 1, "CARRY") == lesser
    assert hazard.worst(records, 1) == lesser


def test_worst_on_a_tie_takes_the_first_in_order():
    print("checking worst of two equal figures")
    early = ((0, 0, 0), "X1", "CARRY")
    late = ((1, 1, 1), "X1", "CARRY")
    assert hazard.worst({late: (4.0, 0.0, 0.0), early: (4.0, 0.0, 0.0)}, 0) == early

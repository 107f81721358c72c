"""Hazard post script tests"""

import importlib.util
import os
import re
import shutil
import subprocess
import sys
from bisect import bisect_left
from pathlib import Path

import pytest

import post_script

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "hazard_post.py"
CPU_SCRIPT = ROOT / "benches" / "cpu_seconds.py"
CASES = ROOT / "tests" / "cases" / "hazard"

# Columns of the deck's wrdata line, and of one copy as the tests build it
HEADER = ("time v(x1l) v(x2l) v(x3l) v(suml) v(carryl) v(sumlb) v(carrylb) "
          "v(x1h) v(x2h) v(x3h) v(sumh) v(carryh) v(sumhb) v(carryhb) v(vpwr)")
SIGNALS = ["x1", "x2", "x3", "sum", "carry", "sumb", "carryb"]
COLUMNS = ["time"] + [f"v({name})" for name in SIGNALS] + ["v(vpwr)"]
COPIES = ["light", "heavy"]
SEQUENCE = [0, 4, 0, 2, 6, 2, 0, 1, 5, 1, 3, 7, 5, 7, 6, 4, 5, 4, 6, 7, 3, 2, 3, 1, 0]
MISMATCH_SEQUENCE = [0, 2, 6, 7, 5]
VDD = 3.3
HOLD = 10.0
EDGE = 0.2
OUTPUT_DELAY = 0.3
CPU_TEXT = "12.34\n"

# Figures printed for each copy, then over both
COPY_FIGURES = ["dip_{}_pct", "past_half_{}_ns", "recovery_{}_ns", "driven_{}_pct", "crossings_{}",
                "driven_crossings_{}"]
MISMATCH_FIGURES = ({name.format(copy) for name in COPY_FIGURES for copy in COPIES}
                    | {"dip_pct", "crossings", "driven_crossings", "core_seconds"})
FULL_FIGURES = MISMATCH_FIGURES | {"unsampled_moves", "past_half_ns", "recovery_ns", "driven_pct", "timing_margin_ns"}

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


def waveforms(sequence=SEQUENCE, dips=None, vdd=VDD, shape=DIP_SHAPE, driven=None):
    """Piecewise-linear pins, outputs and driven-inverter outputs of one copy, in ns and V.

    dips maps (step, output) to a depth that scales shape on that output, and driven does the same on the
    output of the inverter that it drives, which otherwise sits at the opposite rail.
    """
    dips = dips or {}
    driven = driven or {}
    points = {name: [] for name in SIGNALS}
    for place, name in enumerate(("x1", "x2", "x3")):
        points[name].append((0.0, bits(sequence[0])[place] * vdd))
    for name in ("sum", "carry"):
        level = outputs(sequence[0])[name]
        points[name].append((0.0, level * vdd))
        points[name + "b"].append((0.0, (1 - level) * vdd))

    # Ramp each change, then each output and driven gate that follows it
    for step in range(1, len(sequence)):
        start = step * HOLD
        old, new = sequence[step - 1], sequence[step]
        for place, name in enumerate(("x1", "x2", "x3")):
            if bits(old)[place] != bits(new)[place]:
                points[name] += [(start, bits(old)[place] * vdd), (start + EDGE, bits(new)[place] * vdd)]
        for name in ("sum", "carry"):
            level = outputs(old)[name]
            for signal, rail, depths in ((name, level, dips), (name + "b", 1 - level, driven)):
                if outputs(new)[name] != level:
                    points[signal] += [(start + OUTPUT_DELAY, rail * vdd),
                                       (start + OUTPUT_DELAY + EDGE, (1 - rail) * vdd)]
                elif (step, name) in depths:
                    depth = depths[(step, name)]
                    middle = start + EDGE / 2
                    for offset, share in shape:
                        away = share * depth * vdd
                        points[signal].append((middle + offset, vdd - away if rail else away))
    end = len(sequence) * HOLD
    for name in points:
        points[name].append((end, points[name][-1][1]))

    # Sample every signal at every corner of any
    times = sorted({time for series in points.values() for time, _ in series})
    rows = []
    for time in times:
        row = [time * 1e-9]
        for name in SIGNALS:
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


def sample(rows, moment):
    """One copy's row at moment (s), on straight lines between its samples and held past its last."""
    times = [row[0] for row in rows]
    index = bisect_left(times, moment)
    if index < len(rows) and times[index] == moment:
        return rows[index]
    if index == len(rows):
        return [moment] + rows[-1][1:]
    before, after = rows[index - 1], rows[index]
    share = (moment - before[0]) / (after[0] - before[0])
    return [moment] + [low + (high - low) * share for low, high in zip(before[1:], after[1:])]


def wave_lines(light, heavy=None, header=HEADER):
    """Lines of the deck's waveform file; the heavy copy repeats the light one unless given."""
    heavy = light if heavy is None else heavy
    lines = [header]
    for moment in sorted({row[0] for row in light} | {row[0] for row in heavy}):
        first, second = sample(light, moment), sample(heavy, moment)
        lines.append(" ".join(repr(value) for value in [moment] + first[1:-1] + second[1:-1] + [first[-1]]))
    return lines


def write_waves(folder, light, heavy=None, header=HEADER, cpu=CPU_TEXT):
    (folder / "hazard_waves.txt").write_text("\n".join(wave_lines(light, heavy, header)) + "\n")
    if cpu is not None:
        (folder / "hazard_cpu.txt").write_text(cpu)


def run_post(folder, vdd=None, corner="tt_025C_3v30", mismatch=False):
    arguments = ["--mismatch"] if mismatch else []
    return post_script.run_post(SCRIPT, folder, vdd, arguments, SIGNOFF_CORNER=corner)


def figures_of(folder, rows, heavy=None, mismatch=False):
    write_waves(folder, rows, heavy)
    result, figures = run_post(folder, mismatch=mismatch)
    assert result.returncode == 0, result.stderr
    return result.stdout, figures


def table_of(folder):
    lines = (folder / "hazard_transitions.txt").read_text().splitlines()
    assert lines[0] == "# ahv_cmp32_1 hazards at tt_025C_3v30, written by benches/hazard_post.py"
    header = lines[1].split("\t")
    assert header[0] == "load" and header[-1] == "driven_pct"
    rows = [dict(zip(header, line.split("\t"))) for line in lines[2:]]
    return {(row["load"], row["from"], row["to"], row["output"]): row for row in rows}


def other(copy):
    return "heavy" if copy == "light" else "light"


def test_clean_outputs(tmp_path):
    print("checking clean outputs in both copies: every change found, no dip")
    output, figures = figures_of(tmp_path, waveforms())
    assert "all 24 single-input changes found in both copies, 12 with an output that must hold" in output
    assert set(figures) == FULL_FIGURES
    for name in ["dip_pct", "past_half_ns", "recovery_ns", "driven_pct", "crossings", "driven_crossings",
                 "unsampled_moves"] + [name.format(copy) for name in COPY_FIGURES for copy in COPIES]:
        assert figures[name] == 0, name
    table = table_of(tmp_path)
    assert len(table) == 24
    for copy in COPIES:
        assert (copy, "111", "011", "CARRY") in table
        assert (copy, "110", "010", "CARRY") not in table
        assert float(table[(copy, "111", "011", "CARRY")]["driven_pct"]) == 0
    # SUM changes on every single-input change, so it never holds
    assert not any(output == "SUM" for _, _, _, output in table)
    assert " on SUM" not in output


@pytest.mark.parametrize("depth", [0.501, 0.499])
def test_dip_near_half(tmp_path, depth):
    print(f"checking a dip of {depth} of VDD on CARRY at 111 -> 011 in both copies")
    step = step_of(7, 3)
    _, figures = figures_of(tmp_path, waveforms(dips={(step, "carry"): depth}))
    assert figures["dip_pct"] == pytest.approx(100 * depth, abs=1e-4)
    assert figures["past_half_ns"] == pytest.approx(past_half_ns(depth), abs=1e-4)
    assert (figures["past_half_ns"] > 0) == (depth > 0.5)
    assert figures["recovery_ns"] == pytest.approx(recovery_ns(depth), abs=1e-4)
    assert figures["crossings"] == (2 if depth > 0.5 else 0)
    table = table_of(tmp_path)
    for copy in COPIES:
        assert figures[f"dip_{copy}_pct"] == pytest.approx(100 * depth, abs=1e-4)
        assert figures[f"past_half_{copy}_ns"] == pytest.approx(past_half_ns(depth), abs=1e-4)
        assert figures[f"crossings_{copy}"] == (1 if depth > 0.5 else 0)
        row = table[(copy, "111", "011", "CARRY")]
        assert row["input"] == "X1"
        assert float(row["dip_pct"]) == pytest.approx(100 * depth, abs=1e-4)
    assert figures["driven_pct"] == 0 and figures["driven_crossings"] == 0


@pytest.mark.parametrize("depth", [0.101, 0.099])
def test_recovery_near_band(tmp_path, depth):
    print(f"checking a dip of {depth} of VDD on CARRY at 000 -> 100, against the 10% band")
    step = step_of(0, 4)
    _, figures = figures_of(tmp_path, waveforms(dips={(step, "carry"): depth}))
    assert figures["recovery_ns"] == pytest.approx(recovery_ns(depth), abs=1e-4)
    assert (figures["recovery_ns"] > 0) == (depth > 0.1)
    assert figures["past_half_ns"] == 0
    for copy in COPIES:
        assert figures[f"recovery_{copy}_ns"] == pytest.approx(recovery_ns(depth), abs=1e-4)


@pytest.mark.parametrize("first, second", [(0.8, 0.3), (0.3, 0.8)])
def test_worst_in_either_order(tmp_path, first, second):
    print(f"checking the worst of dips of {first} at 111 -> 011 and {second} at 000 -> 100")
    dips = {(step_of(7, 3), "carry"): first, (step_of(0, 4), "carry"): second}
    output, figures = figures_of(tmp_path, waveforms(dips=dips))
    deepest = max(first, second)
    assert figures["dip_pct"] == pytest.approx(100 * deepest, abs=1e-4)
    assert figures["past_half_ns"] == pytest.approx(past_half_ns(deepest), abs=1e-4)
    assert figures["recovery_ns"] == pytest.approx(recovery_ns(deepest), abs=1e-4)
    where = "111 -> 011 (X1 falls)" if first > second else "000 -> 100 (X1 rises)"
    for copy in COPIES:
        assert figures[f"dip_{copy}_pct"] == pytest.approx(100 * deepest, abs=1e-4)
        assert f"hazard: {copy}: worst dip at {where} on CARRY" in output.splitlines()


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
            row[COLUMNS.index("v(carry)")] = 0.5 * VDD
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
    ("short line", "fields, expected 16"),
    ("nan", "value not finite"),
    ("time backwards", "does not follow"),
    ("change missing", "no change of X3 from state 001"),
    ("change missing in the heavy copy", "no change of X3 from state 001"),
    ("two inputs at once", "between changes"),
    ("input off rail", "between changes"),
    ("no rows", "fewer than two time points"),
])
def test_garbled_file_fails(tmp_path, damage, message):
    print(f"checking a waveform file with {damage}")
    rows, heavy = waveforms(), None
    if damage == "change missing":
        rows = waveforms(SEQUENCE[:-1])
    elif damage == "change missing in the heavy copy":
        heavy = waveforms(SEQUENCE[:-1])
    elif damage == "two inputs at once":
        rows = waveforms(SEQUENCE[:-2] + [0])
    elif damage == "input off rail":
        rows = [row for row in rows if not 14e-9 < row[0] < 16e-9]
        rows.insert(next(index for index, row in enumerate(rows) if row[0] > 16e-9),
                    [15e-9, 0.6 * VDD, 0.0, 0.0, VDD, 0.0, 0.0, VDD, VDD])
    elif damage == "no rows":
        rows = []
    write_waves(tmp_path, rows, heavy)

    path = tmp_path / "hazard_waves.txt"
    lines = path.read_text().splitlines()
    if damage == "header":
        lines[0] = lines[0].replace("v(carryl)", "v(coutl)")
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

# Capacitance (pF) beside the ahv_inv_1 input on each heavy output
HEAVY_EXTRA = 0.0255


def slowest_arc(corner, port, output, slew, extra=0.0):
    from ahv.characterise.liberty import capacitance, read_library, slowest
    library = read_library(SCRIPT.parents[1] / "lib" / f"ahv__{corner}.lib")
    load = capacitance(library, "ahv_inv_1", "A") + extra
    return slowest(library, "ahv_cmp32_1", output, port, ("cell_rise", "cell_fall"), slew, load)


@pytest.mark.parametrize("depth", [0.49, 0.7])
def test_timing_margin_of_a_dip(tmp_path, depth):
    step = step_of(7, 3)
    print(f"checking the margin of a {depth:.0%} dip on CARRY at 111 -> 011 against the tt_025C_3v30 Liberty")
    _, figures = figures_of(tmp_path, waveforms(dips={(step, "carry"): depth}))
    back = 0.4 + 0.4 * (1 - 0.5 / depth) if depth > 0.5 else 0.0
    # Every other held output is CARRY, which never leaves its rail in these waveforms
    margins = []
    for extra in (0.0, HEAVY_EXTRA):
        margins.append(slowest_arc("tt_025C_3v30", "X1", "CARRY", 0.6 * EDGE, extra) - back)
        margins += [slowest_arc("tt_025C_3v30", port, "CARRY", 0.6 * EDGE, extra) for port in ("X1", "X2", "X3")]
    assert figures["timing_margin_ns"] == pytest.approx(min(margins), abs=1e-3)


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
MARGIN_LINE = re.compile(r"hazard: (light|heavy): (.+): back across half VDD (\S+) ns after the input, slowest arc "
                         r"(\S+) ns at a pin slew of (\S+) ns, margin (\S+) ns")


@pytest.fixture
def case_liberty(monkeypatch):
    monkeypatch.chdir(CASES)


def margin_lines(output):
    """Back, arc, slew and margin printed for each held output, by copy and change."""
    found = {}
    for line in output.splitlines():
        match = MARGIN_LINE.fullmatch(line)
        if match:
            found[match.group(1), match.group(2)] = tuple(float(value) for value in match.groups()[2:])
    return found


def half_back_ns(depth):
    """Return across half VDD of a trapezoid dip, on its falling side from 0.4 to 0.8 ns."""
    return 0.4 + 0.4 * (1 - 0.5 / depth) if depth > 0.5 else 0.0


@pytest.mark.usefixtures("case_liberty")
def test_case_margins_without_dips(tmp_path):
    print("checking the margins of clean outputs against the case Liberty")
    output, figures = figures_of(tmp_path, waveforms())
    lines = margin_lines(output)
    assert len(lines) == 24
    for (_, change), (back, arc, slew, margin) in lines.items():
        port = re.search(r"\((X\d) ", change).group(1)
        assert (back, arc, slew, margin) == pytest.approx((0.0, CASE_ARC[port], 0.6 * EDGE, CASE_ARC[port]), abs=1e-4)
    assert figures["timing_margin_ns"] == pytest.approx(1.4, abs=1e-4)
    # Every X1 change of either copy ties at 1.4 ns, so only the pin is checked
    assert re.search(r"^hazard: least timing margin with the (light|heavy) load at \d{3} -> \d{3} \(X1 \w+\) on "
                     r"CARRY, from lib/ahv__tt_025C_3v30\.lib$", output, re.M)


@pytest.mark.usefixtures("case_liberty")
@pytest.mark.parametrize("first, second", [(0.9, 0.7), (0.7, 0.9)])
def test_least_margin_in_either_order(tmp_path, first, second):
    print(f"checking the least margin of dips of {first} at 000 -> 100 and {second} at 111 -> 011")
    dips = {(step_of(0, 4), "carry"): first, (step_of(7, 3), "carry"): second}
    output, figures = figures_of(tmp_path, waveforms(dips=dips))
    lines = margin_lines(output)
    for copy in COPIES:
        assert lines[copy, "000 -> 100 (X1 rises) on CARRY"][3] == pytest.approx(1.4 - half_back_ns(first), abs=1e-4)
        assert lines[copy, "111 -> 011 (X1 falls) on CARRY"][3] == pytest.approx(1.4 - half_back_ns(second), abs=1e-4)
    assert figures["timing_margin_ns"] == pytest.approx(1.4 - half_back_ns(max(first, second)), abs=1e-4)
    where = "000 -> 100 (X1 rises)" if first > second else "111 -> 011 (X1 falls)"
    # Both copies hold the same dips, so either may be named
    assert re.search(rf"^hazard: least timing margin with the (light|heavy) load at {re.escape(where)} on CARRY, "
                     r"from lib/ahv__tt_025C_3v30\.lib$", output, re.M)


@pytest.mark.usefixtures("case_liberty")
@pytest.mark.parametrize("first, second", [(0.6, 0.9), (0.9, 0.6)])
def test_repeated_change_keeps_the_least_margin(tmp_path, first, second):
    print(f"checking the margin of 111 -> 011 visited twice, with dips of {first} and {second}")
    sequence = SEQUENCE[:-1] + [3, 7, 3, 1, 0]
    visits = [step for step in range(1, len(sequence)) if (sequence[step - 1], sequence[step]) == (7, 3)]
    dips = {(visits[0], "carry"): first, (visits[1], "carry"): second}
    output, figures = figures_of(tmp_path, waveforms(sequence, dips=dips))
    for copy in COPIES:
        back, arc, _, margin = margin_lines(output)[copy, "111 -> 011 (X1 falls) on CARRY"]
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
    for copy in COPIES:
        back, _, _, margin = margin_lines(output)[copy, "111 -> 011 (X1 falls) on CARRY"]
        assert back == pytest.approx(back_second, abs=1e-4)
        assert margin == pytest.approx(1.4 - back_second, abs=1e-4)
    assert figures["timing_margin_ns"] == pytest.approx(1.4 - back_second, abs=1e-4)


@pytest.mark.parametrize("damage, message", [
    ("unparsed", "can't read the Liberty"),
    ("no cell", "holds 0 cells ahv_cmp32_1"),
    ("no arc", "0 arcs from X3 to CARRY"),
    ("no load capacitance", "ahv_inv_1 pin A has no capacitance"),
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
        damaged = text.replace("      capacitance : 0.004;\n", "")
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
            rows.insert(index, sample(rows, moment))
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


# Light and heavy copies

@pytest.mark.parametrize("copy", COPIES)
@pytest.mark.parametrize("depth, crossed", [(0.499, 0), (0.501, 1)])
def test_crossings_of_one_copy(tmp_path, copy, depth, crossed):
    print(f"checking a CARRY dip of {depth} of VDD at 111 -> 011 in the {copy} copy only")
    dipped = waveforms(dips={(step_of(7, 3), "carry"): depth})
    light, heavy = (dipped, waveforms()) if copy == "light" else (waveforms(), dipped)
    _, figures = figures_of(tmp_path, light, heavy)
    assert figures[f"crossings_{copy}"] == crossed
    assert figures[f"crossings_{other(copy)}"] == 0
    assert figures["crossings"] == crossed
    assert figures[f"dip_{copy}_pct"] == pytest.approx(100 * depth, abs=1e-4)
    assert figures[f"dip_{other(copy)}_pct"] == 0
    assert figures["dip_pct"] == pytest.approx(100 * depth, abs=1e-4)
    assert figures["driven_crossings"] == 0
    table = table_of(tmp_path)
    assert float(table[(copy, "111", "011", "CARRY")]["dip_pct"]) == pytest.approx(100 * depth, abs=1e-4)
    assert float(table[(other(copy), "111", "011", "CARRY")]["dip_pct"]) == 0


@pytest.mark.parametrize("copy", COPIES)
@pytest.mark.parametrize("depth, crossed", [(0.499, 0), (0.501, 1)])
def test_driven_gate_of_one_copy(tmp_path, copy, depth, crossed):
    print(f"checking the inverter on CARRY moved {depth} of VDD from its rail at 111 -> 011 in the {copy} copy only")
    moved = waveforms(driven={(step_of(7, 3), "carry"): depth})
    light, heavy = (moved, waveforms()) if copy == "light" else (waveforms(), moved)
    output, figures = figures_of(tmp_path, light, heavy)
    assert figures[f"driven_{copy}_pct"] == pytest.approx(100 * depth, abs=1e-4)
    assert figures[f"driven_{other(copy)}_pct"] == 0
    assert figures["driven_pct"] == pytest.approx(100 * depth, abs=1e-4)
    assert figures[f"driven_crossings_{copy}"] == crossed
    assert figures[f"driven_crossings_{other(copy)}"] == 0
    assert figures["driven_crossings"] == crossed
    # CARRY itself stays on its rail
    assert figures["dip_pct"] == 0 and figures["crossings"] == 0
    assert f"hazard: {copy}: worst driven gate's excursion at 111 -> 011 (X1 falls) on CARRY" in output.splitlines()
    table = table_of(tmp_path)
    assert float(table[(copy, "111", "011", "CARRY")]["driven_pct"]) == pytest.approx(100 * depth, abs=1e-4)
    assert float(table[(copy, "111", "011", "CARRY")]["dip_pct"]) == 0


@pytest.mark.parametrize("light_depth, heavy_depth", [(0.8, 0.3), (0.3, 0.8)])
def test_deepest_dip_over_copies(tmp_path, light_depth, heavy_depth):
    print(f"checking CARRY dips of {light_depth} at 111 -> 011 in the light copy and {heavy_depth} at 000 -> 100 "
          "in the heavy copy")
    light = waveforms(dips={(step_of(7, 3), "carry"): light_depth})
    heavy = waveforms(dips={(step_of(0, 4), "carry"): heavy_depth})
    output, figures = figures_of(tmp_path, light, heavy)
    deepest = max(light_depth, heavy_depth)
    assert figures["dip_pct"] == pytest.approx(100 * deepest, abs=1e-4)
    assert figures["past_half_ns"] == pytest.approx(past_half_ns(deepest), abs=1e-4)
    assert figures["recovery_ns"] == pytest.approx(recovery_ns(deepest), abs=1e-4)
    assert figures["crossings"] == 1
    for copy, depth, where in (("light", light_depth, "111 -> 011 (X1 falls)"),
                               ("heavy", heavy_depth, "000 -> 100 (X1 rises)")):
        assert figures[f"dip_{copy}_pct"] == pytest.approx(100 * depth, abs=1e-4)
        assert figures[f"past_half_{copy}_ns"] == pytest.approx(past_half_ns(depth), abs=1e-4)
        assert figures[f"recovery_{copy}_ns"] == pytest.approx(recovery_ns(depth), abs=1e-4)
        assert figures[f"crossings_{copy}"] == (1 if depth > 0.5 else 0)
        assert f"hazard: {copy}: worst dip at {where} on CARRY" in output.splitlines()


@pytest.mark.parametrize("light_depth, heavy_depth", [(0.3, 0.6), (0.6, 0.3)])
def test_deepest_driven_gate_over_copies(tmp_path, light_depth, heavy_depth):
    print(f"checking the inverter on CARRY moved {light_depth} at 111 -> 011 in the light copy and {heavy_depth} "
          "at 000 -> 100 in the heavy copy")
    light = waveforms(driven={(step_of(7, 3), "carry"): light_depth})
    heavy = waveforms(driven={(step_of(0, 4), "carry"): heavy_depth})
    _, figures = figures_of(tmp_path, light, heavy)
    assert figures["driven_pct"] == pytest.approx(100 * max(light_depth, heavy_depth), abs=1e-4)
    assert figures["driven_light_pct"] == pytest.approx(100 * light_depth, abs=1e-4)
    assert figures["driven_heavy_pct"] == pytest.approx(100 * heavy_depth, abs=1e-4)
    assert figures["driven_crossings"] == 1
    assert figures["driven_crossings_light"] == (1 if light_depth > 0.5 else 0)
    assert figures["driven_crossings_heavy"] == (1 if heavy_depth > 0.5 else 0)
    table = table_of(tmp_path)
    assert float(table[("heavy", "000", "100", "CARRY")]["driven_pct"]) == pytest.approx(100 * heavy_depth, abs=1e-4)
    assert float(table[("light", "000", "100", "CARRY")]["driven_pct"]) == 0


def without_column(lines, column):
    """Drop one column from every line of a waveform file."""
    place = lines[0].split().index(column)
    return [" ".join(word for index, word in enumerate(line.split()) if index != place) for line in lines]


def test_missing_driven_column_fails(tmp_path):
    print("checking a waveform file without the heavy copy's inverter on CARRY")
    lines = without_column(wave_lines(waveforms()), "v(carryhb)")
    (tmp_path / "hazard_waves.txt").write_text("\n".join(lines) + "\n")
    (tmp_path / "hazard_cpu.txt").write_text(CPU_TEXT)
    result, figures = run_post(tmp_path)
    assert result.returncode != 0
    assert "hazard: error" in result.stderr and "first line is not the column header" in result.stderr
    assert not figures


# Heavy copy's arcs at the pin and 25.5 fF

# Liberty case whose CARRY arcs grow with load, with its ahv_inv_1 pin A in pF
LOAD_CASE = CASES / "load"
LOAD_PIN = 0.004

# Its CARRY arcs, each (cell_rise, cell_fall) at the table's two loads, flat over slew
LOAD_INDEX = (0.001, 0.03)
LOAD_ARCS = {"X1": ((1.0, 2.45), (1.4, 1.98)), "X2": ((1.6, 2.18), (1.1, 1.1)), "X3": ((1.3, 1.3), (1.8, 2.38))}


def load_arc(port, load):
    low, high = LOAD_INDEX
    return max(first + (second - first) * (load - low) / (high - low) for first, second in LOAD_ARCS[port])


def test_heavy_arcs_at_the_pin_and_its_extra_load(tmp_path, monkeypatch):
    monkeypatch.chdir(LOAD_CASE)
    print("checking clean outputs against arcs that grow with load, the heavy copy's at 4 fF and 25.5 fF")
    assert load_arc("X1", LOAD_PIN) == pytest.approx(1.46)
    assert load_arc("X1", LOAD_PIN + HEAVY_EXTRA) == pytest.approx(2.425)
    output, figures = figures_of(tmp_path, waveforms())
    lines = margin_lines(output)
    assert len(lines) == 24
    for (copy, change), (back, arc, _, margin) in lines.items():
        port = re.search(r"\((X\d) ", change).group(1)
        load = LOAD_PIN + (HEAVY_EXTRA if copy == "heavy" else 0.0)
        assert (back, arc, margin) == pytest.approx((0.0, load_arc(port, load), load_arc(port, load)), abs=1e-4)
    assert figures["timing_margin_ns"] == pytest.approx(1.46, abs=1e-4)
    assert re.search(r"^hazard: least timing margin with the light load at \d{3} -> \d{3} \(X1 \w+\) on CARRY, "
                     r"from lib/ahv__tt_025C_3v30\.lib$", output, re.M)


@pytest.mark.usefixtures("case_liberty")
@pytest.mark.parametrize("light_depth, heavy_depth", [(0.9, 0.7), (0.7, 0.9)])
def test_least_margin_over_copies(tmp_path, light_depth, heavy_depth):
    print(f"checking the least margin of CARRY dips at 111 -> 011 of {light_depth} in the light copy "
          f"and {heavy_depth} in the heavy copy")
    step = step_of(7, 3)
    light = waveforms(dips={(step, "carry"): light_depth})
    heavy = waveforms(dips={(step, "carry"): heavy_depth})
    output, figures = figures_of(tmp_path, light, heavy)
    lines = margin_lines(output)
    assert lines["light", "111 -> 011 (X1 falls) on CARRY"][3] == pytest.approx(1.4 - half_back_ns(light_depth),
                                                                                 abs=1e-4)
    assert lines["heavy", "111 -> 011 (X1 falls) on CARRY"][3] == pytest.approx(1.4 - half_back_ns(heavy_depth),
                                                                                 abs=1e-4)
    assert figures["timing_margin_ns"] == pytest.approx(1.4 - half_back_ns(max(light_depth, heavy_depth)), abs=1e-4)
    copy = "light" if light_depth > heavy_depth else "heavy"
    assert (f"hazard: least timing margin with the {copy} load at 111 -> 011 (X1 falls) on CARRY, "
            "from lib/ahv__tt_025C_3v30.lib") in output.splitlines()


# Changes that the mismatch deck leaves out

@pytest.mark.parametrize("before, after, depth, copies, corner, moves", [
    (7, 3, 0.101, COPIES, "tt_025C_3v30", 1),
    (7, 3, 0.099, COPIES, "tt_025C_3v30", 0),
    (7, 3, 0.101, ["heavy"], "tt_025C_3v30", 1),
    (7, 3, 0.101, COPIES, "tt_025C_1v80", 1),
    (0, 2, 0.101, COPIES, "tt_025C_3v30", 0),
    (7, 5, 0.101, COPIES, "tt_025C_3v30", 0),
    (7, 3, 0.101, COPIES, "ss_100C_3v00", None),
])
def test_unsampled_moves(tmp_path, monkeypatch, before, after, depth, copies, corner, moves):
    print(f"checking a CARRY dip of {depth} of VDD at {before:03b} -> {after:03b} in the {' and '.join(copies)} "
          f"copy at {corner}")
    (tmp_path / "lib").mkdir()
    shutil.copy(CASES / "lib" / "ahv__tt_025C_3v30.lib", tmp_path / "lib" / f"ahv__{corner}.lib")
    monkeypatch.chdir(tmp_path)
    dipped = waveforms(dips={(step_of(before, after), "carry"): depth})
    write_waves(tmp_path, dipped if "light" in copies else waveforms(), dipped if "heavy" in copies else waveforms())
    result, figures = run_post(tmp_path, corner=corner)
    assert result.returncode == 0, result.stderr
    assert figures["dip_pct"] == pytest.approx(100 * depth, abs=1e-4)
    if moves is None:
        assert "unsampled_moves" not in figures
    else:
        assert figures["unsampled_moves"] == moves
    listed = [line for line in result.stdout.splitlines() if "the mismatch deck does not apply it" in line]
    if moves == 0:
        assert not listed
    else:
        assert listed == [f"hazard: {before:03b} -> {after:03b} (X1 falls) moves CARRY past 10% of VDD, "
                          "but the mismatch deck does not apply it"]


# Mismatch deck

def test_mismatch_deck_changes(tmp_path, monkeypatch):
    print("checking the mismatch deck's sequence 0 2 6 7 5, away from any Liberty")
    monkeypatch.chdir(tmp_path)
    light = waveforms(MISMATCH_SEQUENCE, driven={(1, "carry"): 0.501})
    heavy = waveforms(MISMATCH_SEQUENCE, dips={(4, "carry"): 0.501})
    write_waves(tmp_path, light, heavy, cpu="3.5\n")
    result, figures = run_post(tmp_path, mismatch=True)
    assert result.returncode == 0, result.stderr
    assert "hazard: the 2 listed changes found in both copies, 3 with an output that must hold" in result.stdout
    assert set(figures) == MISMATCH_FIGURES
    assert figures["dip_pct"] == pytest.approx(50.1, abs=1e-4)
    assert figures["dip_heavy_pct"] == pytest.approx(50.1, abs=1e-4)
    assert figures["dip_light_pct"] == 0
    assert (figures["crossings_light"], figures["crossings_heavy"], figures["crossings"]) == (0, 1, 1)
    assert figures["driven_light_pct"] == pytest.approx(50.1, abs=1e-4)
    assert (figures["driven_crossings_light"], figures["driven_crossings_heavy"], figures["driven_crossings"]) == \
        (1, 0, 1)
    assert figures["core_seconds"] == 3.5
    table = table_of(tmp_path)
    assert sorted(key[1:] for key in table if key[0] == "light") == [("000", "010", "CARRY"), ("110", "111", "CARRY"),
                                                                     ("111", "101", "CARRY")]


@pytest.mark.parametrize("sequence, message", [
    ([0, 2, 6, 7], "no change of X2 from state 111"),
    ([0, 1, 3, 7, 5], "no change of X2 from state 000"),
])
def test_mismatch_deck_missing_a_listed_change(tmp_path, sequence, message):
    print(f"checking the mismatch mode on the sequence {' '.join(map(str, sequence))}")
    write_waves(tmp_path, waveforms(sequence))
    result, figures = run_post(tmp_path, mismatch=True)
    assert result.returncode != 0
    assert f"hazard: error: {message} in the waveforms" in result.stderr
    assert not figures


# Processor time

def test_core_seconds(tmp_path):
    print("checking the processor time read from hazard_cpu.txt")
    write_waves(tmp_path, waveforms(), cpu="37.5\n")
    result, figures = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["core_seconds"] == 37.5
    assert "hazard: ngspice used 37.5 core-seconds at tt_025C_3v30" in result.stdout.splitlines()


@pytest.mark.parametrize("text, message", [
    (None, "no processor time at"),
    ("12.3 s\n", "not a number of seconds"),
    ("", "not a number of seconds"),
    ("0.00\n", "0 s is no processor time"),
    ("-4.2\n", "-4.2 s is no processor time"),
    ("nan\n", "nan s is no processor time"),
])
def test_bad_processor_time_fails(tmp_path, text, message):
    print(f"checking a processor time file holding {text!r}")
    write_waves(tmp_path, waveforms(), cpu=text)
    result, figures = run_post(tmp_path)
    assert result.returncode != 0
    assert "hazard: error:" in result.stderr and message in result.stderr
    assert not figures


@pytest.mark.parametrize("through", ["python", "sh"])
def test_cpu_seconds_outside_ngspice_fails(tmp_path, through):
    print(f"checking cpu_seconds.py started from this Python process, through {through}")
    out = tmp_path / "cpu.txt"
    command = [sys.executable, str(CPU_SCRIPT), str(out)]
    if through == "sh":
        command = ["sh", "-c", " ".join(command)]
    result = subprocess.run(command, capture_output=True, text=True, timeout=60)
    assert result.returncode == 1
    assert "cpu_seconds: error: the caller is " in result.stderr and ", not ngspice" in result.stderr
    assert not out.exists()


@pytest.mark.parametrize("count", [0, 2])
def test_cpu_seconds_argument_count(tmp_path, count):
    print(f"checking cpu_seconds.py with {count} arguments")
    names = [str(tmp_path / f"cpu_{index}.txt") for index in range(count)]
    result = subprocess.run([sys.executable, str(CPU_SCRIPT), *names], capture_output=True, text=True, timeout=60)
    assert result.returncode == 1
    assert "cpu_seconds: usage: cpu_seconds.py OUTPUT" in result.stderr
    assert not list(tmp_path.iterdir())


def test_cpu_seconds_from_ngspice(tmp_path):
    print("checking cpu_seconds.py run from a small ngspice deck")
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    out = tmp_path / "cpu.txt"
    # A transient of 30000 points keeps ngspice busy for a tenth of a second or more
    deck = ["cpu_seconds from ngspice",
            "V1 in 0 PULSE(0 1 0 1n 1n 5n 10n)",
            "R1 in out 1k",
            "C1 out 0 1p",
            ".control",
            "set num_threads=1",
            "tran 10p 300n",
            f"shell python3 {CPU_SCRIPT} {out}",
            ".endc",
            ".end"]
    (tmp_path / "cpu.sp").write_text("\n".join(deck) + "\n")
    result = subprocess.run(["ngspice", "-b", "cpu.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    assert out.is_file(), result.stdout + result.stderr
    seconds = float(out.read_text())
    print(f"ngspice used {seconds} s")
    assert seconds > 0
    assert re.search(rf"^cpu_seconds: ngspice\S* has used {seconds:.2f} s of processor time$", result.stdout, re.M)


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


def test_crossing_needs_more_than_half():
    print("checking dips of 49.99, 50 and 50.01 % of VDD against half VDD")
    records = {((0, 0, 0), "X1", "CARRY"): (49.99, 0.0, 0.0), ((1, 1, 1), "X1", "CARRY"): (50.0, 0.0, 0.0),
               ((0, 1, 1), "X1", "CARRY"): (50.01, 0.0, 0.0)}
    assert hazard.crossings(records) == 1


@pytest.mark.parametrize("light, heavy", [(0.5, -0.2), (-0.2, 0.5)])
def test_least_margin_over_copies_of_made_up_figures(light, heavy):
    print(f"checking the least of margins {light} ns in the light copy and {heavy} ns in the heavy copy")
    margins = {("light", (1, 1, 1), "X1", "CARRY"): (light, 1.0, 0.0, 0.1),
               ("heavy", (0, 0, 0), "X2", "CARRY"): (heavy, 1.0, 0.0, 0.1),
               ("light", (0, 0, 0), "X3", "CARRY"): (0.9, 1.0, 0.0, 0.1)}
    least = hazard.least_margin(margins)
    assert least[0] == ("light" if light < heavy else "heavy")
    assert margins[least][0] == min(light, heavy)


def truth_table():
    return {tuple(bits(state)): {"SUM": outputs(state)["sum"], "CARRY": outputs(state)["carry"]}
            for state in range(8)}


def test_copy_without_a_driven_column_fails(tmp_path):
    print("checking the heavy copy's waveforms without its inverter on CARRY")
    lines = without_column(wave_lines(waveforms()), "v(carryhb)")
    path = tmp_path / "hazard_waves.txt"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(hazard.HazardError, match="first line is not the column header"):
        hazard.read_waves(path, HEADER.split())
    waves = hazard.read_waves(path, lines[0].split())
    light = hazard.copy_waves(waves, "l")
    assert light["v(carryb)"] == waves["v(carrylb)"]
    with pytest.raises(hazard.HazardError, match=re.escape("no waveform v(carryhb)")):
        hazard.copy_waves(waves, "h")


def test_driven_without_its_column_fails(tmp_path):
    print("checking driven gates of one copy that lacks the inverter on CARRY")
    path = tmp_path / "one_copy.txt"
    rows = waveforms()
    path.write_text("\n".join([" ".join(COLUMNS)] + [" ".join(repr(value) for value in row) for row in rows]) + "\n")
    waves = hazard.read_waves(path, COLUMNS)
    found = hazard.driven(waves, truth_table())
    assert len(found) == 12 and max(found.values()) == 0
    del waves["v(carryb)"]
    with pytest.raises(hazard.HazardError, match=re.escape("no waveform of the gate that CARRY drives (v(carryb))")):
        hazard.driven(waves, truth_table())


def test_single_copy_file_reads_in_single_copy_form(tmp_path):
    print("checking read_waves and measure on a file of one copy without its driven gates")
    path = tmp_path / "one_copy.txt"
    single = ["time", "v(x1)", "v(x2)", "v(x3)", "v(sum)", "v(carry)", "v(vpwr)"]
    rows = waveforms(dips={(step_of(7, 3), "carry"): 0.7})
    keep = [COLUMNS.index(column) for column in single]
    path.write_text("\n".join([" ".join(single)] + [" ".join(repr(row[index]) for index in keep) for row in rows])
                    + "\n")
    records = hazard.measure(hazard.read_waves(path), truth_table())
    assert len(records) == 12
    assert records[((1, 1, 1), "X1", "CARRY")][0] == pytest.approx(70, abs=1e-4)


def test_margin_only_where_the_output_names_the_input(tmp_path):
    module = load_post()
    module.configure("ahv_cmp42_1")
    library = module.read_library(ROOT / "lib" / "ahv__tt_025C_3v30.lib")
    print("checking which held outputs of ahv_cmp42_1 take a timing margin: COUT names X1 to X3, SUM every input")
    assert [port for port in ("X1", "X2", "X3", "X4", "CIN") if module.depends(library, "COUT", port)] == ["X1", "X2", "X3"]
    assert all(module.depends(library, "SUM", port) for port in ("X1", "X2", "X3", "X4", "CIN"))

    print("checking an output with no function, which must fail")
    text = (ROOT / "lib" / "ahv__tt_025C_3v30.lib").read_text()
    start = text.index('cell ("ahv_cmp42_1")')
    pin = text.index('pin ("COUT")', start)
    function = text.index("function", pin)
    end = text.index("\n", function)
    path = tmp_path / "nofunction.lib"
    path.write_text(text[:function] + text[end + 1:])
    with pytest.raises(module.LibertyError, match="COUT has no function"):
        module.depends(module.read_library(path), "COUT", "X4")

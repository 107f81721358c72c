"""Swing post script tests"""

import os
import subprocess
import sys
from pathlib import Path

import pytest

import post_script

SCRIPT = Path(__file__).resolve().parents[1] / "benches" / "swing_post.py"
HEADER = "step x1 x2 x3 sum carry xor12 xnor12 vpwr idd"
SEQUENCE = [0, 1, 2, 3, 4, 5, 6, 7, 0, 2, 4, 6, 1, 3, 5, 7, 0, 1, 3, 2, 6, 7, 5, 4, 0]
NETS = ["sum", "carry", "xor12", "xnor12"]
VDD = 3.3


def ideal_row(step, state):
    x1, x2, x3 = (state >> 2) & 1, (state >> 1) & 1, state & 1
    xor12 = x1 ^ x2
    sum_bit = x3 if not xor12 else 1 - x3
    carry_bit = x1 if not xor12 else x3
    bits = {"sum": sum_bit, "carry": carry_bit, "xor12": xor12, "xnor12": 1 - xor12}
    row = {"step": step, "x1": x1 * VDD, "x2": x2 * VDD, "x3": x3 * VDD, "vpwr": VDD, "idd": 1e-11}
    row.update({net: bits[net] * VDD for net in NETS})
    return row


def ideal_rows(sequence=SEQUENCE):
    return [ideal_row(step, state) for step, state in enumerate(sequence)]


def write_levels(folder, rows):
    lines = [HEADER]
    for row in rows:
        lines.append(" ".join(repr(row[name]) for name in HEADER.split()))
    (folder / "swing_levels.txt").write_text("\n".join(lines) + "\n")


def run_post(folder, vdd=None):
    return post_script.run_post(SCRIPT, folder, vdd)


def figures_of(folder, rows):
    write_levels(folder, rows)
    result, figures = run_post(folder)
    assert result.returncode == 0, result.stderr
    return figures


def test_ideal_levels(tmp_path):
    print("checking ideal levels at every state")
    figures = figures_of(tmp_path, ideal_rows())
    assert figures["high_min_pct"] == 100
    assert figures["low_max_pct"] == 0
    for net in NETS:
        assert figures[f"high_min_pct_{net}"] == 100
        assert figures[f"low_max_pct_{net}"] == 0
    for state in range(8):
        assert figures[f"idd_s{state}_nA"] == pytest.approx(0.01)


@pytest.mark.parametrize("first, second", [(0.95, 0.97), (0.97, 0.95)])
def test_lowest_high_in_either_order(tmp_path, first, second):
    print(f"checking lowest high level with visits at {first} and {second} of VDD")
    rows = ideal_rows()
    rows[2]["xor12"] = first * VDD
    rows[9]["xor12"] = second * VDD
    figures = figures_of(tmp_path, rows)
    assert figures["high_min_pct_xor12"] == pytest.approx(95)
    assert figures["high_min_pct"] == pytest.approx(95)


@pytest.mark.parametrize("first, second", [(0.03, 0.06), (0.06, 0.03)])
def test_highest_low_in_either_order(tmp_path, first, second):
    print(f"checking highest low level with visits at {first} and {second} of VDD")
    rows = ideal_rows()
    rows[0]["carry"] = first * VDD
    rows[8]["carry"] = second * VDD
    figures = figures_of(tmp_path, rows)
    assert figures["low_max_pct_carry"] == pytest.approx(6)
    assert figures["low_max_pct"] == pytest.approx(6)


@pytest.mark.parametrize("sum_share, carry_share", [(0.93, 0.96), (0.96, 0.93)])
def test_worst_net_in_either_order(tmp_path, sum_share, carry_share):
    print(f"checking worst net with SUM at {sum_share} and CARRY at {carry_share} of VDD")
    rows = ideal_rows()
    rows[7]["sum"] = sum_share * VDD
    rows[7]["carry"] = carry_share * VDD
    figures = figures_of(tmp_path, rows)
    assert figures["high_min_pct"] == pytest.approx(93)


@pytest.mark.parametrize("first, second", [(2e-9, 5e-9), (5e-9, 2e-9)])
def test_largest_current_in_either_order(tmp_path, first, second):
    print(f"checking state 3 current with visits at {first} and {second} A")
    rows = ideal_rows()
    rows[3]["idd"] = first
    rows[13]["idd"] = second
    figures = figures_of(tmp_path, rows)
    assert figures["idd_s3_nA"] == pytest.approx(5)


@pytest.mark.parametrize("share, passes", [(0.8999, False), (0.9001, True)])
def test_high_level_near_limit(tmp_path, share, passes):
    print(f"checking a high level at {share} of VDD")
    rows = ideal_rows()
    rows[1]["sum"] = share * VDD
    figures = figures_of(tmp_path, rows)
    assert figures["high_min_pct"] == pytest.approx(100 * share)
    assert (figures["high_min_pct"] >= 90) == passes


@pytest.mark.parametrize("share, passes", [(0.1001, False), (0.0999, True)])
def test_low_level_near_limit(tmp_path, share, passes):
    print(f"checking a low level at {share} of VDD")
    rows = ideal_rows()
    rows[2]["xnor12"] = share * VDD
    figures = figures_of(tmp_path, rows)
    assert figures["low_max_pct"] == pytest.approx(100 * share)
    assert (figures["low_max_pct"] <= 10) == passes


def test_wrong_side_levels_fail(tmp_path):
    print("checking levels on the wrong side of mid-rail")
    rows = ideal_rows()
    rows[1]["sum"] = 0.0
    rows[3]["sum"] = VDD
    figures = figures_of(tmp_path, rows)
    assert figures["high_min_pct_sum"] == 0
    assert figures["low_max_pct_sum"] == 100
    assert figures["high_min_pct"] < 90
    assert figures["low_max_pct"] > 10


def test_missing_file_fails(tmp_path):
    print("checking a missing levels file")
    result, figures = run_post(tmp_path)
    assert result.returncode != 0
    assert "swing: error" in result.stderr
    assert "high_min_pct" not in figures


def test_missing_run_folder_fails(tmp_path):
    print("checking a run without SIGNOFF_DIR")
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    result = subprocess.run([sys.executable, str(SCRIPT)], env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0


@pytest.mark.parametrize("damage", [
    "header", "letters", "short line", "nan", "no rows", "state missing",
    "one predecessor", "input off rail", "no supply",
])
def test_garbled_file_fails(tmp_path, damage):
    print(f"checking a levels file with {damage}")
    rows = ideal_rows()
    if damage == "state missing":
        rows = [row for row in rows if row["x1"] == 0 or row["x2"] == 0 or row["x3"] == 0]
    elif damage == "one predecessor":
        rows = ideal_rows(SEQUENCE[:8] + [0, 2, 4, 6, 1, 3, 5])
    elif damage == "input off rail":
        rows[4]["x2"] = 0.5 * VDD
    elif damage == "no supply":
        rows[4]["vpwr"] = 0.0
    elif damage == "no rows":
        rows = []
    write_levels(tmp_path, rows)

    path = tmp_path / "swing_levels.txt"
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
    assert "swing: error" in result.stderr
    assert "high_min_pct" not in figures


@pytest.mark.parametrize("vdd, passes", [(3.3, True), (1.8, False)])
def test_supply_against_corner(tmp_path, vdd, passes):
    print(f"checking a 3.3 V run against a {vdd} V corner")
    write_levels(tmp_path, ideal_rows())
    result, _ = run_post(tmp_path, vdd=vdd)
    assert (result.returncode == 0) == passes
    assert ("swing: error" in result.stderr) != passes

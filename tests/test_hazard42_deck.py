"""4:2 hazard deck and the post script's cell setting"""

import importlib.util
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"


def load(name):
    sys.path.insert(0, str(BENCHES))
    spec = importlib.util.spec_from_file_location(name, BENCHES / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_walk_takes_every_change_once():
    deck = load("hazard42_deck")
    walk = deck.changes()
    steps = list(zip(walk, walk[1:]))
    print(f"checking a walk of {len(steps)} changes over the 32 states of five inputs")
    assert walk[0] == 0
    assert all(bin(before ^ after).count("1") == 1 for before, after in steps)
    assert sorted(steps) == sorted({(state, state ^ (1 << bit)) for state in range(32) for bit in range(5)})


def test_committed_deck_is_the_generated_one(tmp_path):
    print("checking that benches/hazard42.sp is what its generator writes")
    out = tmp_path / "hazard42.sp"
    result = subprocess.run([sys.executable, str(BENCHES / "hazard42_deck.py"), str(out)],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    assert out.read_text() == (BENCHES / "hazard42.sp").read_text()


def test_deck_columns_are_the_post_scripts():
    post = load("hazard_post")
    text = (BENCHES / "hazard42.sp").read_text()
    written = re.search(r"^wrdata hazard_waves.txt (.*)$", text, re.M).group(1).split()
    print(f"checking the deck's {len(written)} written columns against the post script's for ahv_cmp42_1")
    post.configure("ahv_cmp42_1")
    try:
        assert ["time"] + written == post.WAVE_COLUMNS
        assert post.INPUTS == ["X1", "X2", "X3", "X4", "CIN"] and post.MISMATCH_CHANGES == []
    finally:
        post.configure("ahv_cmp32_1")
    assert post.INPUTS == ["X1", "X2", "X3"]


def test_deck_applies_the_walk():
    deck = load("hazard42_deck")
    text = (BENCHES / "hazard42.sp").read_text().replace("\n+ ", " ")
    walk = deck.changes()
    print("checking each input's PWL against the walk, 6 ns a state")
    for index in range(5):
        line = re.search(rf"^Vs{index + 1} S{index + 1} 0 PWL\((.*)\)$", text, re.M).group(1).split()
        edges = [float(time.rstrip("n")) for time in line[2::4]]
        place = 4 - index
        expected = [step * 6.0 for step in range(1, len(walk))
                    if (walk[step] >> place) & 1 != (walk[step - 1] >> place) & 1]
        assert edges == expected


@pytest.mark.parametrize("words, message", [
    (["--cell", "nokit_cmp42_1"], "no hazard bench for cell nokit_cmp42_1"),
    (["--cell"], "--cell needs a cell name"),
])
def test_unknown_cell_fails(tmp_path, words, message):
    print(f"checking the post script with {' '.join(words)}")
    result = subprocess.run([sys.executable, str(BENCHES / "hazard_post.py"), str(tmp_path), *words],
                            capture_output=True, text=True, timeout=60, cwd=ROOT)
    assert result.returncode == 1
    assert message in result.stderr

"""ngspice start-up tests"""

import re

import pytest

from ahv.characterise.setup import SetupError
from ahv.characterise.simulate import run_ngspice

# A deck that prints the compatibility mode ngspice runs in
PROBE = "\n".join(["ngbehavior probe", "v1 a 0 1", "r1 a 0 1k", ".control", "op", 'echo "ngbehavior is $ngbehavior"', ".endc", ".end", ""])


def mode(log):
    found = re.findall(r"^ngbehavior is (\S*)\s*$", log, re.M)
    assert len(found) == 1, f"the probe printed no mode:\n{log}"
    return found[0]


def test_run_takes_the_kit_compatibility_mode(tmp_path):
    print("checking that a characteriser run starts ngspice in the kit's compatibility mode")
    log = run_ngspice(PROBE, tmp_path, "probe", "ngbehavior probe")
    assert mode(log) == "hsa"


def test_home_start_up_file_is_not_read(tmp_path, monkeypatch):
    home = tmp_path / "home"
    home.mkdir()
    (home / ".spiceinit").write_text("set ngbehavior=ps\n")
    monkeypatch.setenv("HOME", str(home))
    print("checking that a start-up file in HOME does not change the mode")
    log = run_ngspice(PROBE, tmp_path / "run", "probe", "ngbehavior probe")
    assert mode(log) == "hsa"


def test_missing_kit_start_up_file_fails(tmp_path, monkeypatch):
    (tmp_path / "nokit" / "sky130A" / "libs.tech" / "ngspice").mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    print("checking a kit without its ngspice start-up file")
    with pytest.raises(SetupError, match="start-up file"):
        run_ngspice(PROBE, tmp_path / "run", "probe", "ngbehavior probe")

"""ngspice start-up tests"""

import re

import pytest

from ahv.characterise.setup import SetupError
from ahv.characterise.simulate import run_ngspice

# A deck that prints the compatibility mode ngspice runs in
PROBE = "\n".join(["ngbehavior probe", "v1 a 0 1", "r1 a 0 1k", ".control", "op", 'echo "ngbehavior is $ngbehavior"',
                   ".endc", ".end", ""])


def mode(log):
    found = re.findall(r"^ngbehavior is (\S*)\s*$", log, re.M)
    assert len(found) == 1, f"the probe printed no mode:\n{log}"
    return found[0]


def test_run_takes_the_kit_compatibility_mode(tmp_path):
    print("checking that a characteriser run starts ngspice in the kit's compatibility mode")
    log = run_ngspice(PROBE, tmp_path, "probe", "ngbehavior probe")
    assert mode(log) == "hsa"


@pytest.mark.parametrize("variable", ["HOME", "SPICE_USERINIT_DIR"])
def test_user_start_up_file_is_not_read(tmp_path, monkeypatch, variable):
    user = tmp_path / "user"
    user.mkdir()
    (user / ".spiceinit").write_text("set ngbehavior=ps\n")
    monkeypatch.setenv(variable, str(user))
    print(f"checking that a start-up file in {variable} does not change the mode")
    log = run_ngspice(PROBE, tmp_path / "run", "probe", "ngbehavior probe")
    assert mode(log) == "hsa"


def test_missing_kit_start_up_file_fails(tmp_path, monkeypatch):
    for folder in ("combined", "ngspice"):
        (tmp_path / "nokit" / "sky130A" / "libs.tech" / folder).mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    print("checking a kit without its ngspice start-up file")
    with pytest.raises(SetupError, match="no ngspice start-up file"):
        run_ngspice(PROBE, tmp_path / "run", "probe", "ngbehavior probe")
    assert not (tmp_path / "run" / "probe.sp").exists()


def test_unset_kit_root_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    print("checking a run with no PDK_ROOT")
    with pytest.raises(SetupError, match="PDK_ROOT is not set"):
        run_ngspice(PROBE, tmp_path / "run", "probe", "ngbehavior probe")

"""Schematic reader tests"""

import pytest

from ahv import tech
from ahv.schematic import SchematicError, read_subckt

INVERTER = (
    "* ahv_try_1 inverter\n"
    ".subckt ahv_try_1 A Y VPWR VGND\n"
    f"XMN1 Y A VGND VGND {tech.NFET} w=0.75 l=0.5\n"
    "XMP1 Y A VPWR VPWR\n"
    f"+ {tech.PFET} w=1.5 l=0.5\n"
    ".ends\n"
)


def write(tmp_path, text):
    path = tmp_path / "ahv_try_1.spice"
    path.write_text(text)
    return path


def test_good_schematic(tmp_path):
    print("a good schematic gives its title, ports and devices, continuations joined")
    title, ports, devices = read_subckt(write(tmp_path, INVERTER), "ahv_try_1")
    assert title == "inverter"
    assert ports == ["A", "Y", "VPWR", "VGND"]
    assert [(device.name, device.drain, device.source, device.model) for device in devices] == [
        ("XMN1", "Y", "VGND", tech.NFET), ("XMP1", "Y", "VPWR", tech.PFET)]


@pytest.mark.parametrize("case, text, message", [
    ("line after .ends", INVERTER + f"XMN2 Y A VGND VGND {tech.NFET}\n", "line after .ends"),
    ("foreign model", INVERTER.replace(tech.NFET, "nokit__nfet"), "not a thick-oxide transistor"),
    ("four nodes", INVERTER.replace("XMN1 Y A VGND VGND", "XMN1 Y A VGND"), "not a thick-oxide transistor"),
    ("no .ends", INVERTER.replace(".ends\n", ""), "has no .ends"),
    ("resistor", INVERTER.replace(".ends", "R1 Y A 1k\n.ends"), "unparsed schematic line"),
    ("other cell", INVERTER.replace(".subckt ahv_try_1", ".subckt ahv_other_1"), "has no .subckt ahv_try_1 line"),
    ("device first", f"XMN1 Y A VGND VGND {tech.NFET}\n" + INVERTER, "line before .subckt"),
])
def test_garbled_schematic_fails(tmp_path, case, text, message):
    print(f"a schematic with {case} fails")
    with pytest.raises(SchematicError, match=message):
        read_subckt(write(tmp_path, text), "ahv_try_1")


def test_missing_schematic_fails(tmp_path):
    print("a missing schematic fails")
    with pytest.raises(SchematicError, match="ahv_try_1: no schematic"):
        read_subckt(tmp_path / "ahv_try_1.spice", "ahv_try_1")

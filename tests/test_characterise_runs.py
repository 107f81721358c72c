"""Characteriser run, failure and second-simulation tests"""

import re
import subprocess
import sys
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from ahv.characterise import job, tables
from ahv.characterise.function import read_model
from ahv.characterise.setup import SetupError, corners, header, read_config, spice_options
from ahv.characterise.simulate import (SimulationError, Transient, measure, read_currents, read_data,
                                       run_ngspice, transient_deck)
from ahv.views import verilog

ROOT = Path(__file__).resolve().parents[1]
CONFIG = read_config("signoff/ahv.toml", ROOT)
CORNERS = {corner.name: corner for corner in corners(CONFIG)}
EXTRACTED = ROOT / "build" / "extracted"
LIBRARY = ROOT / "lib"


def extracted(cell):
    path = EXTRACTED / f"{cell}.spice"
    assert path.is_file(), f"no {path}: run make lib first"
    return path


def table_entry(corner, cell, pin, related, kind, slew_index, load_index):
    """Return one entry (ns, pF or pJ units) of a committed Liberty table."""
    library = parse_liberty((LIBRARY / f"ahv__{corner}.lib").read_text())
    cell_group = [group for group in library.get_groups("cell") if str(group.args[0]).strip('"') == cell][0]
    pin_group = [group for group in cell_group.get_groups("pin") if str(group.args[0]).strip('"') == pin][0]
    timing = [group for group in pin_group.get_groups("timing")
              if str(group["related_pin"]).strip('"') == related][0]
    return float(timing.get_group(kind).get_array("values")[slew_index][load_index])


# Failures that must stop the run

def test_missing_netlist_fails(tmp_path):
    model = read_model(ROOT / "verilog" / "ahv_inv_1.v", "ahv_inv_1")
    print("checking a deck for a netlist that is not there")
    with pytest.raises(SimulationError, match="no extracted netlist"):
        transient_deck(model, CORNERS["tt_025C_3v30"], "", tmp_path / "ahv_inv_1.spice", [], "screen")


def test_unknown_process_fails():
    print("checking a corner of a process the kit does not have")
    with pytest.raises(SetupError):
        corners({"corner": [{"name": "nokit", "process": "nokit", "vdd": 1.8, "temp": 25}]})


def test_ngspice_error_fails(tmp_path):
    print("checking a deck that ngspice refuses")
    with pytest.raises(SimulationError, match="ngspice failed"):
        run_ngspice("broken deck\nx1 a b nokit_cell\n.end\n", tmp_path, "broken", "a broken deck")


def test_garbled_data_fails(tmp_path):
    path = tmp_path / "screen.0.txt"
    path.write_text("time v(a) i(vvpwr)\n0 0 0\n1e-9 3.3 -1e-6\n2e-9 3.3\n")
    print("checking a data file with a short line")
    with pytest.raises(SimulationError, match="line 4 has 2 fields"):
        read_data(path, "ahv_inv_1 tt_025C_3v30 A rise")
    path.write_text("time v(a) i(vvpwr)\n0 0 0\n1e-9 nan -1e-6\n2e-9 3.3 0\n")
    print("checking a data file with a NaN")
    with pytest.raises(SimulationError, match="NaN"):
        read_data(path, "ahv_inv_1 tt_025C_3v30 A rise")
    print("checking a data file that is not there")
    with pytest.raises(SimulationError, match="wrote no"):
        read_data(tmp_path / "screen.1.txt", "ahv_inv_1 tt_025C_3v30 A rise")


def test_garbled_current_fails():
    model = read_model(ROOT / "verilog" / "ahv_inv_1.v", "ahv_inv_1")
    states = [{"A": 0}]
    print("checking a leakage log with a garbled current and one with a current missing")
    with pytest.raises(SimulationError, match="garbled"):
        read_currents("i(va) = 1e-12\ni(vvpwr) = 1.2.3\n", model, states, "leakage")
    with pytest.raises(SimulationError, match="currents printed"):
        read_currents("i(va) = 1e-12\n", model, states, "leakage")


def test_failed_measure_names_the_point():
    model = read_model(ROOT / "verilog" / "ahv_inv_1.v", "ahv_inv_1")
    transient = Transient("A", "rise", {}, 50e-12, 0.001, 2e-9)
    flat = {"time": [0.0, 1e-9, 2e-9], "v(a)": [0.0, 3.3, 3.3], "v(y)": [3.3, 3.3, 3.3],
            "i(va)": [0.0, 0.0, 0.0], "i(vvpwr)": [0.0, 0.0, 0.0]}
    print("checking an output that never falls")
    with pytest.raises(SimulationError, match="ahv_inv_1 tt_025C_3v30 A rise, slew 0.05 ns.*Y fall"):
        measure(flat, model, transient, {"Y": "fall"}, 3.3, "ahv_inv_1 tt_025C_3v30 A rise, slew 0.05 ns")


# Which loads VPWR charges

def screened_charges(supply, rising=True):
    edge = "rise" if rising else "fall"
    last = len(tables.LOAD_SHARES) - 1
    return {(("rise", ()), i, j): {"supply_charge": supply(j), "outputs": {"Y": {"edge": edge}}}
            for i in (0, last) for j in (0, last)}


def test_supplied_load_counted():
    loads = tables.loads("ahv_inv_1")
    vdd = 3.3
    key = ("rise", ())
    print("checking a load that VPWR charges and one that an input charges")
    charged = screened_charges(lambda j: 1e-15 + loads[j] * 1e-12 * vdd)
    assert job.supplied_loads(charged, key, loads, vdd) == 1
    passed = screened_charges(lambda j: 1e-15)
    assert job.supplied_loads(passed, key, loads, vdd) == 0
    print("checking half a load's charge, which can't be told")
    half = screened_charges(lambda j: 0.5 * loads[j] * 1e-12 * vdd)
    with pytest.raises(SimulationError, match="can't be told"):
        job.supplied_loads(half, key, loads, vdd)


def test_energy_takes_off_every_supplied_load():
    vdd = 3.3
    load = 0.05
    swing = load * 1e-12 * vdd * vdd
    opposite = {"supply_energy": 4 * swing, "outputs": {"SUM": {"edge": "fall"}, "COUT": {"edge": "rise"}}}
    print("checking an edge where SUM falls while COUT rises from VPWR: both tables lose COUT's C V2")
    assert job.energy(opposite, 1, load, vdd) == pytest.approx(3 * swing)
    print("checking the same edge with the rising load charged through a pass gate: nothing comes off")
    assert job.energy(opposite, 0, load, vdd) == pytest.approx(4 * swing)
    both = {"supply_energy": 4 * swing, "outputs": {"SUM": {"edge": "rise"}, "COUT": {"edge": "rise"}}}
    print("checking two rising loads that VPWR charges")
    assert job.energy(both, 2, load, vdd) == pytest.approx(2 * swing)


# Second simulations

def test_max_capacitance_slew_in_a_fresh_run(tmp_path):
    """Hold the last load column against a separate ngspice deck that measures with .meas."""
    corner = CORNERS["tt_025C_3v30"]
    load = tables.loads("ahv_inv_4")[-1]
    slew = tables.slews(corner.name)[2]
    expected = table_entry(corner.name, "ahv_inv_4", "Y", "A", "fall_transition", 2, 6)
    ramp = slew / 0.6
    deck = [f"ahv_inv_4 at max_capacitance, second simulation"] + header(corner, spice_options(CONFIG))
    deck += [f".include {extracted('ahv_inv_4')}",
             "xdut a y vpwr 0 ahv_inv_4",
             f"vpwr vpwr 0 {corner.vdd}",
             f"va a 0 pwl(0 0 0.2n 0 {0.2 + ramp}n {corner.vdd})",
             f"cy y 0 {load}p",
             ".control", "set num_threads=1", "tran 1p 6n",
             f"meas tran high trig v(y) val={0.8 * corner.vdd} fall=1 targ v(y) val={0.2 * corner.vdd} fall=1",
             "print high", ".endc", ".end", ""]
    log = run_ngspice("\n".join(deck), tmp_path, "second", "second simulation")
    found = float(re.search(r"^high\s*=\s*(\S+)", log, re.M).group(1)) * 1e9
    print(f"checking fall_transition at {load} pF, slew {slew} ns: table {expected:.4f} ns, fresh run {found:.4f} ns")
    assert found == pytest.approx(expected, rel=0.05)


def test_stated_leakage_is_the_devices(tmp_path):
    """Leakage of ahv_cmp32_1 with all inputs low at ff_n40C_3v60, again at gmin 1e-16."""
    corner = CORNERS["ff_n40C_3v60"]
    model = read_model(ROOT / "verilog" / "ahv_cmp32_1.v", "ahv_cmp32_1")
    stated = leakage_of("ahv_cmp32_1", "!X1&!X2&!X3", corner.name)
    power = job.run_leakage(model, corner, "gmin=1e-16", extracted("ahv_cmp32_1"), tmp_path)[0][1] * 1e9
    print(f"checking {stated:.4g} nW stated at gmin 1e-15 against {power:.4g} nW at gmin 1e-16")
    assert stated / 2 <= power <= stated * 2


@pytest.mark.xfail(strict=True, reason="listed miss: ahv_inv_1 with A high at ff_n40C_3v60 leaks about "
                   "0.0018 pW at gmin 1e-16 against 0.013 pW stated, so its stated figure is gmin's")
def test_inverter_high_state_leakage_is_the_devices(tmp_path):
    corner = CORNERS["ff_n40C_3v60"]
    model = read_model(ROOT / "verilog" / "ahv_inv_1.v", "ahv_inv_1")
    stated = leakage_of("ahv_inv_1", "A", corner.name)
    power = job.run_leakage(model, corner, "gmin=1e-16", extracted("ahv_inv_1"), tmp_path)[1][1] * 1e9
    print(f"checking {stated:.4g} nW stated at gmin 1e-15 against {power:.4g} nW at gmin 1e-16")
    assert stated / 2 <= power <= stated * 2


def leakage_of(cell, state, corner):
    library = parse_liberty((LIBRARY / f"ahv__{corner}.lib").read_text())
    cell_group = [group for group in library.get_groups("cell") if str(group.args[0]).strip('"') == cell][0]
    for group in cell_group.get_groups("leakage_power"):
        if str(group["when"]).strip('"') == state:
            return float(group["value"])
    raise AssertionError(f"no leakage of {cell} in state {state}")


# Verilog delays

def test_each_specify_delay_is_its_table_entry():
    text = (ROOT / "verilog" / "ahv_cmp32_1.v").read_text()
    paths = re.findall(r"\((\w+) => (\w+)\) = \(([\d.]+), ([\d.]+)\);", text)
    print(f"checking {len(paths)} specify delays against entry {verilog.SLEW_INDEX},{verilog.LOAD_INDEX}")
    assert len(paths) == 6
    for related, output, rise, fall in paths:
        for kind, value in (("cell_rise", rise), ("cell_fall", fall)):
            entry = table_entry("tt_025C_3v30", "ahv_cmp32_1", output, related, kind,
                                verilog.SLEW_INDEX, verilog.LOAD_INDEX)
            assert float(value) == pytest.approx(entry, abs=5e-5), f"{related} to {output} {kind}"


def test_foreign_specify_block_fails(tmp_path):
    print("checking a model with a specify block this writer did not write")
    text = "module m (A, Y);\n    input A;\n    output Y;\n    specify\n    endspecify\nendmodule\n"
    with pytest.raises(verilog.VerilogError):
        verilog.with_specify(text, "m", [("A", "Y", 0.1, 0.2)], "ahv__tt_025C_3v30.lib")


def test_missing_liberty_fails(tmp_path):
    print("checking the writer with no Liberty file")
    result = subprocess.run([sys.executable, "-m", "ahv.views.verilog", str(tmp_path / "nokit.lib"), "verilog",
                             str(tmp_path), "ahv_inv_1"], cwd=ROOT, capture_output=True, text=True)
    print(result.stderr)
    assert result.returncode != 0 and "no Liberty file" in result.stderr


# Table look-up

def test_lookup_on_and_between_grid_points():
    from ahv.characterise.liberty import LibertyError, find_timing, lookup, read_library
    library = read_library(LIBRARY / "ahv__tt_025C_3v30.lib")
    arc = find_timing(library, "ahv_cmp32_1", "CARRY", "X1")
    slews = tables.slews("tt_025C_3v30")
    loads = tables.loads("ahv_cmp32_1")
    corner = [table_entry("tt_025C_3v30", "ahv_cmp32_1", "CARRY", "X1", "cell_fall", i, j)
              for i in (2, 3) for j in (4, 5)]
    print("checking a grid point and the middle of its cell, worked as the mean of four entries")
    assert lookup(arc, "cell_fall", slews[2], loads[4]) == pytest.approx(corner[0])
    middle = lookup(arc, "cell_fall", (slews[2] + slews[3]) / 2, (loads[4] + loads[5]) / 2)
    assert middle == pytest.approx(sum(corner) / 4)
    print("checking a slew past the table's last index")
    with pytest.raises(LibertyError, match="outside the table"):
        lookup(arc, "cell_fall", slews[-1] * 1.01, loads[0])


def test_interpolated_delay_in_a_fresh_run(tmp_path):
    """Hold the library guide's typical delay, interpolated between grid points, against ngspice."""
    from ahv.characterise.liberty import find_timing, lookup, read_library
    from ahv.views import library_doc
    corner = CORNERS[library_doc.TIMING_CORNER]
    slew, load = library_doc.TIMING_SLEW, library_doc.TIMING_LOAD
    arc = find_timing(read_library(LIBRARY / f"ahv__{corner.name}.lib"), "ahv_inv_4", "Y", "A")
    expected = lookup(arc, "cell_fall", slew, load)
    assert load not in tables.loads("ahv_inv_4"), "the stated load is a grid point of ahv_inv_4"
    ramp = slew / 0.6
    deck = ["ahv_inv_4 typical delay, second simulation"] + header(corner, spice_options(CONFIG))
    deck += [f".include {extracted('ahv_inv_4')}",
             "xdut a y vpwr 0 ahv_inv_4",
             f"vpwr vpwr 0 {corner.vdd}",
             f"va a 0 pwl(0 0 0.2n 0 {0.2 + ramp}n {corner.vdd})",
             f"cy y 0 {load}p",
             ".control", "set num_threads=1", "tran 1p 4n",
             f"meas tran fall trig v(a) val={0.5 * corner.vdd} rise=1 targ v(y) val={0.5 * corner.vdd} fall=1",
             "print fall", ".endc", ".end", ""]
    log = run_ngspice("\n".join(deck), tmp_path, "typical", "second simulation")
    found = float(re.search(r"^fall\s*=\s*(\S+)", log, re.M).group(1)) * 1e9
    print(f"checking A to Y fall at {slew} ns and {load} pF: guide {expected:.4f} ns, fresh run {found:.4f} ns")
    assert found == pytest.approx(expected, rel=0.05)

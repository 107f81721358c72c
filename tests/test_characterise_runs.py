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
    timings = [group for group in pin_group.get_groups("timing") if str(group["related_pin"]).strip('"') == related]
    return max(float(timing.get_group(kind).get_array("values")[slew_index][load_index]) for timing in timings)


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
    print("checking half a load's charge, which VPWR shares with an input and is measured row by row")
    half = screened_charges(lambda j: 0.5 * loads[j] * 1e-12 * vdd)
    assert job.supplied_loads(half, key, loads, vdd) is None


def charges_by_corner(counts, loads, vdd, edges=("rise",)):
    """Return screened results where VPWR's charge grows by counts[0] and counts[1] loads at the two slews."""
    last = len(loads) - 1
    outputs = {f"Y{number}": {"edge": edge} for number, edge in enumerate(edges)}
    return {(("rise", ()), i, j): {"supply_charge": 2e-15 + count * loads[j] * 1e-12 * vdd, "outputs": outputs}
            for (i, count) in ((0, counts[0]), (last, counts[1])) for j in (0, last)}


def test_load_count_just_inside_and_just_past_the_tolerance():
    loads = [0.0005, 0.005, 0.05]
    vdd = 3.3
    key = ("rise", ())
    for inside, count in (((1.0, 1.29), 1), ((1.29, 1.0), 1), ((0.71, 0.71), 1), ((0.29, 0.29), 0)):
        print(f"checking growths of {inside[0]} and {inside[1]} loads, within 0.3 of {count}")
        assert job.supplied_loads(charges_by_corner(inside, loads, vdd), key, loads, vdd) == count
    for past in ((0.69, 0.69), (0.31, 0.31), (0.10, 0.32)):
        print(f"checking growths of {past[0]} and {past[1]} loads, past 0.3 of a whole count: a shared load")
        assert job.supplied_loads(charges_by_corner(past, loads, vdd), key, loads, vdd) is None
    for past in ((1.0, 1.31), (1.31, 1.0), (-0.31, 0.0), (0.0, -0.31)):
        print(f"checking growths of {past[0]} and {past[1]} loads, past 0.3 of a whole count and of a share")
        with pytest.raises(SimulationError, match="can't be told"):
            job.supplied_loads(charges_by_corner(past, loads, vdd), key, loads, vdd)
    print("checking growths past 0.3 of a whole count with two rising outputs: a shared load")
    for shared in ((0.69, 0.69), (1.11, 1.33), (1.5, 2.29), (-0.29, 0.5)):
        assert job.supplied_loads(charges_by_corner(shared, loads, vdd, ("rise", "rise")), key, loads, vdd) is None
    print("checking growths past the two rising loads and a share")
    for past in ((2.31, 2.31), (1.5, 2.31), (-0.31, 0.5)):
        with pytest.raises(SimulationError, match="can't be told"):
            job.supplied_loads(charges_by_corner(past, loads, vdd, ("rise", "rise")), key, loads, vdd)


def test_load_count_outside_the_rising_outputs_fails():
    loads = [0.0005, 0.005, 0.05]
    vdd = 3.3
    key = ("rise", ())
    print("checking two loads' growth with one rising output, and a negative growth")
    for counts in ((2.0, 2.0), (-1.0, -1.0)):
        with pytest.raises(SimulationError, match="can't be told"):
            job.supplied_loads(charges_by_corner(counts, loads, vdd), key, loads, vdd)
    print("checking one load's growth with two rising outputs: VPWR charges one and an input the other")
    assert job.supplied_loads(charges_by_corner((1.0, 1.0), loads, vdd, ("rise", "rise")), key, loads, vdd) == 1
    both = charges_by_corner((2.0, 2.0), loads, vdd, ("rise", "rise"))
    assert job.supplied_loads(both, key, loads, vdd) == 2


def test_glitch_on_held_outputs_stays_in_the_energy():
    loads = [0.0005, 0.005, 0.05]
    vdd = 3.3
    key = ("rise", ())
    print("checking growths above one rising load, with two outputs held: a glitch, the count is the one load")
    for inside in ((1.06, 1.33), (0.71, 1.33), (1.0, 3.29), (3.29, 1.0)):
        found = job.supplied_loads(charges_by_corner(inside, loads, vdd), key, loads, vdd, held=2)
        print(f"  growths {inside[0]} and {inside[1]}: {found}")
        assert found == 1
    for past in ((1.0, 3.31), (0.69, 1.33)):
        print(f"checking growths of {past[0]} and {past[1]} loads with two outputs held, past the glitch's room")
        with pytest.raises(SimulationError, match="can't be told"):
            job.supplied_loads(charges_by_corner(past, loads, vdd), key, loads, vdd, held=2)
    print("checking the same growths with no output held, which no glitch explains")
    with pytest.raises(SimulationError, match="can't be told"):
        job.supplied_loads(charges_by_corner((1.06, 1.33), loads, vdd), key, loads, vdd)
    print("checking half a load's growth with only falling outputs and one held")
    falling = charges_by_corner((0.5, 0.5), loads, vdd, ("fall",))
    assert job.supplied_loads(falling, key, loads, vdd, held=1) == 0
    with pytest.raises(SimulationError, match="can't be told"):
        job.supplied_loads(falling, key, loads, vdd)


# One table point from the states simulated there

def point_result(delay, slew, supply_energy):
    return {"supply_energy": supply_energy, "outputs": {"SUM": {"delay": delay, "slew": slew, "edge": "fall"}}}


def test_table_point_takes_the_slowest_delay_and_the_greatest_slew():
    slow = ("fall", (("X1", 0), ("X3", 0)))
    fast = ("fall", (("X1", 1), ("X3", 1)))
    results = {slow: point_result(0.30e-9, 0.17e-9, 4e-13), fast: point_result(0.25e-9, 0.23e-9, 5e-13)}
    for order in ([slow, fast], [fast, slow]):
        print("checking a slower state with the faster edge, states in the order", [dict(key[1]) for key in order])
        found = job.table_point({key: results[key] for key in order}, order, "SUM")
        assert found["delay"] == pytest.approx(0.30e-9)
        assert found["slew"] == pytest.approx(0.23e-9)
        assert found["states"] == job.describe(slow)
        assert "energy" not in found

    print("checking a slower state that also has the slower edge")
    results[slow] = point_result(0.30e-9, 0.26e-9, 4e-13)
    for order in ([slow, fast], [fast, slow]):
        found = job.table_point({key: results[key] for key in order}, order, "SUM")
        assert found["slew"] == pytest.approx(0.26e-9)


def test_table_point_slew_only_from_contenders():
    slow = ("rise", (("X1", 0),))
    contender = ("rise", (("X1", 1),))
    screened_only = ("fall", (("X1", 1),))
    results = {slow: point_result(0.30e-9, 0.10e-9, 1e-13), contender: point_result(0.28e-9, 0.12e-9, 1e-13),
               screened_only: point_result(0.10e-9, 0.40e-9, 1e-13)}
    print("checking a screened point where a state outside the contenders has the slowest edge")
    found = job.table_point(results, [slow, contender], "SUM")
    assert found["slew"] == pytest.approx(0.12e-9)
    assert found["delay"] == pytest.approx(0.30e-9)
    print("checking a contender with no result at the point")
    with pytest.raises(SimulationError, match="no result"):
        job.table_point({slow: results[slow]}, [slow, contender], "SUM")


def flat(rows):
    """Return a table's entries in fJ, row by row."""
    return [value * 1e15 for row in rows for value in row]


def test_energy_booked_on_the_first_output_moved():
    model = read_model(ROOT / "verilog" / "ahv_fa_1.v", "ahv_fa_1")
    loads = [0.0005, 0.001, 0.002, 0.005, 0.01, 0.02, 0.05]
    vdd = 3.3
    keys = sorted({key for members in job.groups(model, "A").values() for key in members})

    # Made-up supply energy of each edge, flat over the grid: 100 fJ as A rises, 300 fJ as it
    # falls, and 1000 fJ more with B and CI both high
    def made_up(key):
        side = dict(key[1])
        return (100 if key[0] == "rise" else 300) * 1e-15 + (1000e-15 if side["B"] and side["CI"] else 0)
    screened = {(key, i, j): {"supply_energy": made_up(key)} for key in keys for i in (0, 3, 6) for j in (0, 3, 6)}
    supplied = {key: [0] * 7 for key in keys}

    # SUM first: it moves in every edge of A, so it takes all the energy. SUM rises as A rises with
    # B CI = 00 (100 fJ) and 11 (1100 fJ), and as A falls with 01 and 10 (300 fJ each), 450 fJ mean
    print(f"checking the booked energy of A of ahv_fa_1 over its {len(keys)} edges, SUM first")
    booked = job.booked_energies(model, "A", keys, screened, supplied, loads, vdd)
    assert flat(booked[("SUM", "rise")]) == pytest.approx([450.0] * 9)
    assert flat(booked[("SUM", "fall")]) == pytest.approx([(100 + 100 + 300 + 1300) / 4] * 9)
    assert flat(booked[("COUT", "rise")]) == pytest.approx([0.0] * 9)
    assert flat(booked[("COUT", "fall")]) == pytest.approx([0.0] * 9)

    # COUT first: it takes its own four edges (A rising or falling with B CI = 01 or 10), and SUM
    # keeps the rest over all four of its edges: (100 + 1100) / 4 as it rises, (300 + 1300) / 4 as it falls
    print("checking the same edges booked with COUT first, so that SUM keeps only some of its edges")
    swapped = read_model(ROOT / "tests" / "cases" / "characterise" / "carry_first.v", "carry_first")
    assert swapped.outputs == ["COUT", "SUM"]
    booked = job.booked_energies(swapped, "A", keys, screened, supplied, loads, vdd)
    assert flat(booked[("COUT", "rise")]) == pytest.approx([100.0] * 9)
    assert flat(booked[("COUT", "fall")]) == pytest.approx([300.0] * 9)
    assert flat(booked[("SUM", "rise")]) == pytest.approx([300.0] * 9)
    assert flat(booked[("SUM", "fall")]) == pytest.approx([400.0] * 9)

    print("checking the rising load taken off where VPWR charges it, at the largest load")
    supplied = {key: [1] * 7 for key in keys}
    booked = job.booked_energies(model, "A", keys, screened, supplied, loads, vdd)
    # 0.05 pF x 3.3 V x 3.3 V is 544.5 fJ
    assert flat(booked[("SUM", "rise")])[8] == pytest.approx(450.0 - 544.5)

    print("checking an edge that moves no output, which can't be booked")
    with pytest.raises(SimulationError, match="moves no output"):
        job.booking_output(model, {})


def test_energy_takes_off_every_supplied_rising_load():
    load = 0.05
    vdd = 3.3
    swing = load * 1e-12 * vdd * vdd
    result = {"supply_energy": 1e-12, "outputs": {"SUM": {"edge": "fall"}, "COUT": {"edge": "rise"}}}
    print("checking an edge where SUM falls and COUT rises on a load that VPWR charges")
    assert job.energy(result, 1, load, vdd) == pytest.approx(1e-12 - swing)
    print("checking two rising loads that VPWR charges, and none")
    both = {"supply_energy": 2e-12, "outputs": {"SUM": {"edge": "rise"}, "COUT": {"edge": "rise"}}}
    assert job.energy(both, 2, load, vdd) == pytest.approx(2e-12 - 2 * swing)
    assert job.energy(result, 0, load, vdd) == pytest.approx(1e-12)


# Second simulations

def inverter_run(tmp_path, cell, corner, slew, load, measure, name):
    """Run a separate deck of an inverter driven by a ramp of this 20-80% slew; return one .meas value."""
    ramp = slew / 0.6
    deck = [f"{cell} {name}, second simulation"] + header(corner, spice_options(CONFIG))
    deck += [f".include {extracted(cell)}",
             f"xdut a y vpwr 0 {cell}",
             f"vpwr vpwr 0 {corner.vdd}",
             f"va a 0 pwl(0 0 0.2n 0 {0.2 + ramp}n {corner.vdd})",
             f"cy y 0 {load}p",
             ".control", "set num_threads=1", "tran 1p 6n", f"meas tran found {measure}",
             "print found", ".endc", ".end", ""]
    log = run_ngspice("\n".join(deck), tmp_path, name, "second simulation")
    return float(re.search(r"^found\s*=\s*(\S+)", log, re.M).group(1)) * 1e9


def test_last_load_slew_in_a_fresh_run(tmp_path):
    """Hold the last load column against a separate ngspice deck that measures with .meas."""
    corner = CORNERS["tt_025C_3v30"]
    library = parse_liberty((LIBRARY / f"ahv__{corner.name}.lib").read_text())
    cell_group = [group for group in library.get_groups("cell") if str(group.args[0]).strip('"') == "ahv_inv_4"][0]
    (pin,) = [group for group in cell_group.get_groups("pin") if str(group.args[0]).strip('"') == "Y"]
    table = pin.get_groups("timing")[0].get_group("fall_transition")
    load = float(pin["max_capacitance"])
    assert float(table.get_array("index_2").flatten()[-1]) == pytest.approx(load)
    slew = float(table.get_array("index_1").flatten()[2])
    expected = table_entry(corner.name, "ahv_inv_4", "Y", "A", "fall_transition", 2, 6)
    vdd = corner.vdd
    found = inverter_run(tmp_path, "ahv_inv_4", corner, slew, load,
                         f"trig v(y) val={0.8 * vdd} fall=1 targ v(y) val={0.2 * vdd} fall=1", "max_capacitance")
    print(f"checking fall_transition at {load} pF, slew {slew} ns: table {expected:.4f} ns, fresh run {found:.4f} ns")
    assert found == pytest.approx(expected, rel=0.05)


# Leakage at the smaller gmin must come within this factor of the stated figure, either way
LEAKAGE_FACTOR = 2.0


def within_factor(stated, found, factor):
    return stated / factor < found < stated * factor


def test_leakage_factor_just_inside_and_just_past():
    print("checking 1.99 and 0.51 times a stated figure, inside a factor of 2")
    assert within_factor(10.0, 19.9, 2.0) and within_factor(10.0, 5.1, 2.0)
    print("checking exactly 2 and 0.5 times a stated figure, and 2.01 and 0.49 times")
    for found in (20.0, 5.0, 20.1, 4.9):
        assert not within_factor(10.0, found, 2.0), f"{found} against 10.0"


def test_stated_leakage_is_the_devices(tmp_path):
    """Leakage of ahv_cmp32_1 with all inputs low at ff_n40C_3v60, again at gmin 1e-16."""
    corner = CORNERS["ff_n40C_3v60"]
    model = read_model(ROOT / "verilog" / "ahv_cmp32_1.v", "ahv_cmp32_1")
    stated = leakage_of("ahv_cmp32_1", "!X1&!X2&!X3", corner.name)
    power = job.run_leakage(model, corner, "gmin=1e-16", extracted("ahv_cmp32_1"), tmp_path)[0][1] * 1e9
    print(f"checking {stated:.4g} nW stated at gmin 1e-15 against {power:.4g} nW at gmin 1e-16")
    assert within_factor(stated, power, LEAKAGE_FACTOR)


@pytest.mark.xfail(strict=True, reason="listed miss: ahv_inv_1 with A high at ff_n40C_3v60 leaks about "
                   "0.0018 pW at gmin 1e-16 against 0.013 pW stated, so its stated figure is gmin's")
def test_inverter_high_state_leakage_is_the_devices(tmp_path):
    corner = CORNERS["ff_n40C_3v60"]
    model = read_model(ROOT / "verilog" / "ahv_inv_1.v", "ahv_inv_1")
    stated = leakage_of("ahv_inv_1", "A", corner.name)
    power = job.run_leakage(model, corner, "gmin=1e-16", extracted("ahv_inv_1"), tmp_path)[1][1] * 1e9
    print(f"checking {stated:.4g} nW stated at gmin 1e-15 against {power:.4g} nW at gmin 1e-16")
    assert within_factor(stated, power, LEAKAGE_FACTOR)


def leakage_of(cell, state, corner):
    library = parse_liberty((LIBRARY / f"ahv__{corner}.lib").read_text())
    cell_group = [group for group in library.get_groups("cell") if str(group.args[0]).strip('"') == cell][0]
    for group in cell_group.get_groups("leakage_power"):
        if str(group["when"]).strip('"') == state:
            return float(group["value"])
    raise AssertionError(f"no leakage of {cell} in state {state}")


# Verilog delays

# Operating point of the specify delays as the README states it: 0.1 ns and a tenth of max_capacitance
SPECIFY_SLEW = 0.1
SPECIFY_LOAD_SHARE = 0.1


def position(index, value, what):
    """Return the one position of a value in a Liberty index."""
    found = [number for number, entry in enumerate(index) if abs(entry - value) <= 1e-6 * abs(value)]
    assert len(found) == 1, f"{what}: {value} appears {len(found)} times in the index {index}"
    return found[0]


def specify_entries(library, cell):
    """Return the slower rise and fall of every arc at the stated operating point, from the Liberty alone."""
    cell_group = [group for group in library.get_groups("cell") if str(group.args[0]).strip('"') == cell][0]
    found = {}
    for pin in cell_group.get_groups("pin"):
        output = str(pin.args[0]).strip('"')
        for timing in pin.get_groups("timing"):
            related = str(timing["related_pin"]).strip('"')
            load = SPECIFY_LOAD_SHARE * float(pin["max_capacitance"])
            entry = []
            for kind in ("cell_rise", "cell_fall"):
                table = timing.get_group(kind)
                slews = [float(value) for value in table.get_array("index_1").flatten()]
                loads = [float(value) for value in table.get_array("index_2").flatten()]
                row = position(slews, SPECIFY_SLEW, f"{cell} {related} to {output} {kind} slews")
                column = position(loads, load, f"{cell} {related} to {output} {kind} loads")
                entry.append(float(table.get_array("values")[row][column]))
            earlier = found.get((related, output), (float("-inf"), float("-inf")))
            found[(related, output)] = (max(entry[0], earlier[0]), max(entry[1], earlier[1]))
    return found


def test_each_specify_delay_is_its_table_entry():
    library = parse_liberty((LIBRARY / "ahv__tt_025C_3v30.lib").read_text())
    timed = []
    for cell in CONFIG["library"]["cells"]:
        text = (ROOT / "verilog" / f"{cell}.v").read_text()
        paths = {(related, output): (float(rise), float(fall)) for related, output, rise, fall
                 in re.findall(r"\((\w+) => (\w+)\) = \(([-\d.]+), ([-\d.]+)\);", text)}
        cells = [group for group in library.get_groups("cell") if str(group.args[0]).strip('"') == cell]
        if not cells:
            print(f"checking that {cell}, which the Liberty does not time, has no specify delay")
            assert not paths, f"{cell} has specify delays but no Liberty cell"
            continue
        expected = specify_entries(library, cell)
        timed.append(cell)
        if not re.search(r"^\s*input\b", text, re.M):
            print(f"checking that {cell}, which has no input, has no arc and no specify delay")
            assert not expected and not paths, f"{cell} has no input but arcs {sorted(expected)} {sorted(paths)}"
            continue
        assert expected, f"{cell} has no arc in the typical Liberty"
        print(f"checking {len(paths)} specify delays of {cell} at {SPECIFY_SLEW} ns and "
              f"{SPECIFY_LOAD_SHARE:.0%} of max_capacitance")
        assert sorted(paths) == sorted(expected), f"{cell}: specify arcs {sorted(paths)}, Liberty {sorted(expected)}"
        for arc, (rise, fall) in expected.items():
            assert paths[arc][0] == pytest.approx(rise, abs=5e-5), f"{cell} {arc} rise"
            assert paths[arc][1] == pytest.approx(fall, abs=5e-5), f"{cell} {arc} fall"
    listed = sorted(str(group.args[0]).strip('"') for group in library.get_groups("cell"))
    assert sorted(timed) == listed, f"checked {sorted(timed)}, the Liberty holds {listed}"


def test_specify_block_written_twice_is_unchanged():
    text = (ROOT / "verilog" / "ahv_inv_1.v").read_text()
    arcs = [("A", "Y", 0.1, 0.2)]
    once = verilog.with_specify(text, "ahv_inv_1", arcs, "ahv__tt_025C_3v30.lib")
    print("checking that a model written again from its own output comes out the same")
    assert verilog.with_specify(once, "ahv_inv_1", arcs, "ahv__tt_025C_3v30.lib") == once
    assert "\n\n\n" not in once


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
    from ahv.characterise.liberty import LibertyError, find_timings, lookup, read_library
    library = read_library(LIBRARY / "ahv__tt_025C_3v30.lib")
    (arc,) = find_timings(library, "ahv_cmp32_1", "CARRY", "X1")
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
    from ahv.characterise.liberty import find_timings, lookup, read_library
    from ahv.views import library_doc
    corner = CORNERS[library_doc.TIMING_CORNER]
    slew, load = library_doc.TIMING_SLEW, library_doc.TIMING_LOAD
    (arc,) = find_timings(read_library(LIBRARY / f"ahv__{corner.name}.lib"), "ahv_inv_4", "Y", "A")
    expected = lookup(arc, "cell_fall", slew, load)
    assert load not in tables.loads("ahv_inv_4"), "the stated load is a grid point of ahv_inv_4"
    vdd = corner.vdd
    found = inverter_run(tmp_path, "ahv_inv_4", corner, slew, load,
                         f"trig v(a) val={0.5 * vdd} rise=1 targ v(y) val={0.5 * vdd} fall=1", "typical delay")
    print(f"checking A to Y fall at {slew} ns and {load} pF: guide {expected:.4f} ns, fresh run {found:.4f} ns")
    assert found == pytest.approx(expected, rel=0.05)


def test_shared_load_measured_row_by_row():
    loads = [0.0005, 0.005, 0.05]
    vdd = 3.3
    key = ("rise", (("X1", 0),))
    print("checking VPWR's share of a load at each slew row, and the energy that it leaves")
    growths = [0.10, 0.21, 0.32]
    results = {(key, i, j): {"supply_charge": 2e-15 + growth * loads[j] * 1e-12 * vdd}
               for i, growth in enumerate(growths) for j in (0, 2)}
    shares = job.supplied_rows(results, key, None, loads, vdd)
    assert shares == pytest.approx(growths, abs=1e-9)
    assert job.supplied_rows(results, key, 1, loads, vdd) == [1, 1, 1]

    # 100 fJ from VPWR at 50 fF and 3.3 V, less 0.21 of 0.05 pF x 3.3 V squared (114.345 fJ), is -14.345 fJ
    assert job.energy({"supply_energy": 100e-15}, shares[1], 0.05, vdd) == pytest.approx(-14.345e-15, rel=1e-6)
    for wrong in (1.31, -0.31):
        print(f"checking a growth of {wrong} loads at one row, outside a share of one load")
        results[(key, 1, 2)] = {"supply_charge": 2e-15 + wrong * loads[2] * 1e-12 * vdd}
        with pytest.raises(SimulationError, match="outside a share"):
            job.supplied_rows(results, key, None, loads, vdd)


def test_shared_load_beside_a_whole_one_measured_row_by_row():
    loads = [0.0005, 0.005, 0.05]
    vdd = 3.3
    key = ("rise", (("X1", 0), ("X3", 1)))
    print("checking VPWR's charge of one whole load and a share of another, two rising loads")
    growths = [1.11, 1.22, 1.33]
    results = {(key, i, j): {"supply_charge": 2e-15 + growth * loads[j] * 1e-12 * vdd}
               for i, growth in enumerate(growths) for j in (0, 2)}
    shares = job.supplied_rows(results, key, None, loads, vdd, rising=2)
    assert shares == pytest.approx(growths, abs=1e-9)

    # 500 fJ from VPWR at 50 fF and 3.3 V, less 1.33 of 0.05 pF x 3.3 V squared (724.185 fJ), is -224.185 fJ
    assert job.energy({"supply_energy": 500e-15}, shares[2], 0.05, vdd) == pytest.approx(-224.185e-15, rel=1e-6)
    for wrong, rising in ((2.31, 2), (-0.31, 2), (1.31, 1)):
        print(f"checking a growth of {wrong} loads at one row, outside a share of {rising} rising loads")
        for j in (0, 2):
            results[(key, 1, j)] = {"supply_charge": 2e-15 + wrong * loads[j] * 1e-12 * vdd}
        with pytest.raises(SimulationError, match=f"outside a share of its {rising} rising loads"):
            job.supplied_rows(results, key, None, loads, vdd, rising=rising)
    print("checking a growth of 2.29 loads at one row, just inside two rising loads")
    for j in (0, 2):
        results[(key, 1, j)] = {"supply_charge": 2e-15 + 2.29 * loads[j] * 1e-12 * vdd}
    assert job.supplied_rows(results, key, None, loads, vdd, rising=2)[1] == pytest.approx(2.29, abs=1e-9)


def test_rising_outputs_counted():
    key = ("fall", (("X3", 1),))
    print("checking the count of rising outputs in an edge that moves three")
    results = {(key, 0, 0): {"outputs": {"SUM": {"edge": "rise"}, "CARRY": {"edge": "fall"},
                                         "COUT": {"edge": "rise"}}}}
    assert job.rising_outputs(results, key) == 2


def test_shared_load_taken_between_screened_rows():
    loads = [0.0005, 0.001, 0.002, 0.005, 0.01, 0.02, 0.05]
    vdd = 3.3
    key = ("rise", (("X1", 0),))
    print("checking a share measured at rows 0, 3 and 6 and taken linearly at the rows between")
    measured = {0: 0.10, 3: 0.40, 6: 0.25}
    results = {(key, i, j): {"supply_charge": 2e-15 + share * loads[j] * 1e-12 * vdd}
               for i, share in measured.items() for j in (0, 6)}
    shares = job.supplied_rows(results, key, None, loads, vdd, rows=(0, 3, 6))
    assert shares == pytest.approx([0.10, 0.20, 0.30, 0.40, 0.35, 0.30, 0.25], abs=1e-9)

    print("checking that a share left unmeasured at the last row fails")
    with pytest.raises(SimulationError, match="not measured at the first and last"):
        job.supplied_rows(results, key, None, loads, vdd, rows=(0, 3))


def test_chosen_states_near_the_slowest_delay_or_slew():
    fast, slow, edge, twin = (("rise", (("X1", value),)) for value in (0, 1, 2, 3))
    screen = tables.screen(7)

    def result(delay, slew):
        return {"outputs": {"SUM": {"delay": delay, "slew": slew}}}

    # slow is the slowest everywhere; edge has the slowest output edge at one corner of the lower-left cell
    screened = {}
    for point in screen:
        screened[(slow, *point)] = result(1.00, 0.10)
        screened[(fast, *point)] = result(0.50, 0.05)
        screened[(edge, *point)] = result(0.50, 0.30 if point == (3, 0) else 0.05)
        screened[(twin, *point)] = result(1.00, 0.10)
    groups = {("SUM", "rise", "positive_unate"): [edge, fast, slow, twin]}
    standing = {fast: fast, slow: slow, edge: edge, twin: slow}
    print("checking states at (1, 1): the slowest delay, the slowest edge at a corner, a twin stood for")
    chosen = job.chosen_states(groups, screened, standing, 7)
    assert chosen[(1, 1)] == sorted([slow, edge])
    print("checking states at (5, 5), whose cell has no corner at (3, 0)")
    assert chosen[(5, 5)] == [slow]
    assert not set(chosen) & set(screen)

    for delay, inside in ((0.951, True), (0.949, False)):
        print(f"checking a delay of {delay} against 1.0 at one corner, margin 0.05")
        screened[(fast, 3, 3)] = result(delay, 0.05)
        chosen = job.chosen_states(groups, screened, standing, 7)
        assert (fast in chosen[(4, 4)]) == inside
        assert (fast in chosen[(2, 2)]) == inside
    screened[(fast, 3, 3)] = result(0.50, 0.05)

    print("checking that a state missing from the screen fails")
    del screened[(edge, 3, 0)]
    with pytest.raises(KeyError):
        job.chosen_states(groups, screened, standing, 7)


def test_settle_bound_takes_the_cell_corners():
    key = ("rise", (("X1", 0),))
    screened = {(key, i, j): {"outputs": {"SUM": {"settle": 1.0 + i + 10 * j}}}
                for i, j in tables.screen(7)}
    print("checking the settling bound at (1, 1), (4, 2) and (6, 6) from the corners of their screened cells")
    assert job.settle_bound(screened, (1, 1), 7) == 1.0 + 3 + 30
    assert job.settle_bound(screened, (4, 2), 7) == 1.0 + 6 + 30
    assert job.settle_bound(screened, (6, 6), 7) == 1.0 + 6 + 60
    print("checking that a point with no screened corner fails")
    with pytest.raises(SimulationError, match="no screened settling time"):
        job.settle_bound({}, (1, 1), 7)


def test_deck_saves_the_moved_pin_and_steps_by_ramp_or_window():
    model = read_model(ROOT / "verilog" / "ahv_cmp32_1.v", "ahv_cmp32_1")
    corner = CORNERS["tt_025C_3v30"]
    fast = Transient("X1", "rise", {"X2": 0, "X3": 1}, 0.02e-9, 0.001, 25e-9)
    slow = Transient("X1", "fall", {"X2": 1, "X3": 0}, 1.5e-9, 0.001, 3e-9)
    deck = transient_deck(model, corner, "", extracted("ahv_cmp32_1"), [fast, slow], "t")
    print("checking the saved vectors and each transient's largest step")
    (saved,) = [line for line in deck.splitlines() if line.startswith("save ")]
    assert saved.split()[1:] == ["v(x1)", "v(sum)", "v(carry)", "i(vx1)", "i(vvpwr)"]
    steps = [float(line.split()[4]) for line in deck.splitlines() if line.startswith("tran ")]
    # 25 ns x 0.02 is 0.5 ns; a 1.5 ns slew ramps in 2.5 ns, a quarter of which is 0.625 ns
    assert steps == pytest.approx([0.5e-9, 0.625e-9], rel=1e-3)

    print("checking that a deck moving two pins fails")
    other = Transient("X2", "rise", {"X1": 0, "X3": 1}, 0.02e-9, 0.001, 25e-9)
    with pytest.raises(SimulationError, match="one input pin"):
        transient_deck(model, corner, "", extracted("ahv_cmp32_1"), [fast, other], "t")


def test_transient_options_against_the_resimulation_tolerance(tmp_path):
    model = read_model(ROOT / "verilog" / "ahv_cmp32_1.v", "ahv_cmp32_1")
    corner = CORNERS["tt_025C_1v80"]
    slew = tables.slews(corner.name)[-1]
    load = tables.loads("ahv_cmp32_1")[0]
    side = {"X1": 0, "X2": 1}
    transient = Transient("X3", "fall", side, slew * 1e-9, load, 20e-9)
    moves = job.moves_of(model, "X3", ("fall", tuple(sorted(side.items()))))
    print(f"checking X3 falling to CARRY of ahv_cmp32_1 at {slew} ns and {load} pF, at trtol 0.15 and as characterised")
    deck = transient_deck(model, corner, spice_options(CONFIG), extracted("ahv_cmp32_1"), [transient], "t")
    delays = {}
    for name, text in (("characterised", deck), ("resimulated", re.sub(r"trtol=\S+", "trtol=0.15", deck))):
        assert text.count("trtol=") == 1
        run_ngspice(text, tmp_path / name, "t", name)
        data = read_data(tmp_path / name / "t.0.txt", name)
        delays[name] = measure(data, model, transient, moves, corner.vdd, name)["outputs"]["CARRY"]["delay"]
        print(f"  {name}: {delays[name] * 1e12:.1f} ps")
    assert delays["characterised"] == pytest.approx(delays["resimulated"], rel=0.015)

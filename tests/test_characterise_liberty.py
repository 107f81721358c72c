"""Committed Liberty: slews at max_capacitance and against load"""

import functools
import itertools
import re
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from ahv.characterise.setup import corners, header, read_config, spice_options
from ahv.characterise.simulate import run_ngspice

ROOT = Path(__file__).resolve().parents[1]
CONFIG = read_config("signoff/ahv.toml", ROOT)
CORNERS = {corner.name: corner for corner in corners(CONFIG)}
EXTRACTED = ROOT / "build" / "extracted"
LIBRARY = ROOT / "lib"
README = ROOT / "README.md"

# The compressors' inputs and outputs as functions of them, written out for the second simulations
def majority(a, b, c):
    return (a & b) | (a & c) | (b & c)


COMPRESSORS = {
    "ahv_cmp32_1": (("X1", "X2", "X3"), {"SUM": lambda x1, x2, x3: x1 ^ x2 ^ x3, "CARRY": majority}),
    "ahv_cmp42_1": (("X1", "X2", "X3", "X4", "CIN"), {
        "SUM": lambda x1, x2, x3, x4, cin: x1 ^ x2 ^ x3 ^ x4 ^ cin,
        "CARRY": lambda x1, x2, x3, x4, cin: majority(x4, cin, x1 ^ x2 ^ x3),
        "COUT": lambda x1, x2, x3, x4, cin: majority(x1, x2, x3)}),
}

# The fresh runs must agree with the table within this share
AGREEMENT = 0.05


@functools.lru_cache(maxsize=None)
def read_library(corner):
    path = LIBRARY / f"ahv__{corner}.lib"
    assert path.is_file(), f"no {path}"
    return parse_liberty(path.read_text())


def name(group):
    return str(group.args[0]).strip('"')


def numbers(table, attribute):
    return [float(value) for value in table.get_array(attribute).flatten()]


def transition_tables(library):
    """Yield (cell, output, pin group, related, sense, kind, table) of every transition table."""
    for cell in library.get_groups("cell"):
        for pin in cell.get_groups("pin"):
            for timing in pin.get_groups("timing"):
                for kind in ("rise_transition", "fall_transition"):
                    yield (name(cell), name(pin), pin, str(timing["related_pin"]).strip('"'),
                           str(timing["timing_sense"]), kind, timing.get_group(kind))


def stated_slew_bounds():
    """Read the bound of each corner from the README's max_capacitance table."""
    text = README.read_text()
    section = text.split("## Timing views", 1)
    assert len(section) == 2, "the README has no section Timing views"
    rows = re.findall(r"^\| (\w+) \| ([\d.]+) \|", section[1].split("\n## ", 1)[0], re.M)
    bounds = {corner: float(value) for corner, value in rows if corner in CORNERS}
    assert sorted(bounds) == sorted(CORNERS), f"the README states slew bounds at {sorted(bounds)}, not every corner"
    return bounds


def extracted(cell):
    path = EXTRACTED / f"{cell}.spice"
    assert path.is_file(), f"no {path}: run make lib first"
    return path


def ports(netlist, cell):
    for line in netlist.read_text().splitlines():
        words = line.split()
        if len(words) > 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return words[2:]
    raise AssertionError(f"{netlist} holds no subcircuit {cell}")


def compressor_slews(tmp_path, corner, pin, edge, output, out_edge, slew, load, prefix, cell="ahv_cmp32_1"):
    """Simulate every side state in which an edge of pin gives this edge of output.

    Each state is its own deck of the extracted netlist, with the input a straight ramp of this
    20-80% slew and the same load on every output. Return the 20-80% slew (ns) of the output's
    last edge and its level at the end (share of VDD), by state.
    """
    inputs, functions = COMPRESSORS[cell]
    netlist = extracted(cell)
    vdd = corner.vdd
    start, stop = (0, 1) if edge == "rise" else (1, 0)
    others = [other for other in inputs if other != pin]
    found = {}
    levels = {}
    for values in itertools.product((0, 1), repeat=len(others)):
        side = dict(zip(others, values))
        before = functions[output](**{key.lower(): value for key, value in {**side, pin: start}.items()})
        after = functions[output](**{key.lower(): value for key, value in {**side, pin: stop}.items()})
        if (before, after) != ((0, 1) if out_edge == "rise" else (1, 0)):
            continue
        low, high = (0.2, 0.8) if out_edge == "rise" else (0.8, 0.2)
        ramp = slew / 0.6
        end = 15 + 3 * ramp
        nodes = []
        for port in ports(netlist, cell):
            if port in ("VPWR", "VPB"):
                nodes.append("vpwr")
            elif port in ("VGND", "VNB"):
                nodes.append("0")
            else:
                nodes.append(port.lower())
        sources = [f"v{other.lower()} {other.lower()} 0 {vdd * level:g}" for other, level in side.items()]
        sources.append(f"v{pin.lower()} {pin.lower()} 0 pwl(0 {vdd * start:g} 0.2n {vdd * start:g} "
                       f"{0.2 + ramp:.6g}n {vdd * stop:g})")
        label = f"{prefix}_{''.join(str(value) for value in side.values())}"
        deck = [f"{cell} {label}, second simulation"] + header(corner, spice_options(CONFIG))
        deck += [f".include {netlist}", f"xdut {' '.join(nodes)} {cell}", f"vpwr vpwr 0 {vdd}", *sources,
                 *(f"c{out.lower()} {out.lower()} 0 {load}p" for out in functions),
                 ".control", "set num_threads=1", f"tran 1p {end:.4g}n 0 5p",
                 f"meas tran found trig v({output.lower()}) val={low * vdd} {out_edge}=last "
                 f"targ v({output.lower()}) val={high * vdd} {out_edge}=last",
                 f"meas tran level find v({output.lower()}) at={end:.4g}n",
                 "print found level", ".endc", ".end", ""]
        log = run_ngspice("\n".join(deck), tmp_path, label, f"second simulation {label}")
        figures = dict(re.findall(r"^(found|level)\s*=\s*(\S+)", log, re.M))
        assert sorted(figures) == ["found", "level"], f"the second simulation {label} printed {figures}"
        state = " ".join(f"{key}={value}" for key, value in side.items())
        found[state] = float(figures["found"]) * 1e9
        levels[state] = float(figures["level"]) / vdd
    assert found, f"no side state in which {pin} {edge} gives {output} {out_edge}"
    return found, levels


# What holds at max_capacitance

def slews_at_max_capacitance(library):
    """Return (slew, cell, output, related, sense, kind) at the smallest table slew and max_capacitance."""
    found = []
    for cell, output, pin, related, sense, kind, table in transition_tables(library):
        loads = numbers(table, "index_2")
        assert loads[-1] == pytest.approx(float(pin["max_capacitance"]), rel=1e-6), \
            f"{cell} {output}: the loads end at {loads[-1]} pF, not at max_capacitance"
        found.append((float(table.get_array("values")[0][-1]), cell, output, related, sense, kind))
    return found


def test_stated_slew_bound_holds_at_max_capacitance():
    bounds = stated_slew_bounds()
    for corner, bound in sorted(bounds.items()):
        found = slews_at_max_capacitance(read_library(corner))
        worst = max(found)
        print(f"checking {len(found)} transition tables at {corner}: the greatest at max_capacitance and the "
              f"smallest slew is {worst[0]:.4f} ns ({' '.join(worst[1:])}), bound {bound} ns")
        for slew, *where in found:
            assert slew <= bound, f"{corner} {' '.join(where)}: {slew} ns at max_capacitance, past {bound} ns"


@pytest.mark.parametrize("corner_name", sorted(CORNERS))
def test_slew_bound_crossed_past_max_capacitance(tmp_path, corner_name):
    """Fresh runs of the binding arc at max_capacitance and 10% past it."""
    corner = CORNERS[corner_name]
    bound = stated_slew_bounds()[corner.name]
    library = read_library(corner.name)
    slew, binding, output, related, sense, kind = max(slews_at_max_capacitance(library))
    assert binding in COMPRESSORS, f"{binding} comes closest to the bound, and this test can't simulate it"
    (table,) = [table for cell, pin_name, _pin, other, other_sense, other_kind, table in transition_tables(library)
                if (cell, pin_name, other, other_sense, other_kind) == (binding, output, related, sense, kind)]
    smallest = numbers(table, "index_1")[0]
    (largest,) = [float(pin["max_capacitance"]) for cell in library.get_groups("cell") if name(cell) == binding
                  for pin in cell.get_groups("pin") if name(pin) == output]
    out_edge = kind.split("_")[0]
    edge = out_edge if sense == "positive_unate" else {"rise": "fall", "fall": "rise"}[out_edge]
    print(f"checking {related} {edge} to {output} {out_edge} of {binding} at {corner.name} and {smallest} ns: table "
          f"{slew:.4f} ns at {largest} pF, bound {bound} ns")

    at_limit, levels = compressor_slews(tmp_path, corner, related, edge, output, out_edge, smallest, largest, "limit",
                                        binding)
    past, _levels = compressor_slews(tmp_path, corner, related, edge, output, out_edge, smallest, 1.1 * largest,
                                     "past", binding)
    print(f"fresh runs at {largest} pF: slews {at_limit} ns, levels at the end {levels} of VDD")
    print(f"fresh runs at {1.1 * largest:.4g} pF: slews {past} ns")
    assert max(at_limit.values()) == pytest.approx(slew, rel=AGREEMENT)
    assert max(at_limit.values()) <= bound
    rail = 1.0 if out_edge == "rise" else 0.0
    assert all(abs(level - rail) <= 0.1 for level in levels.values()), f"{output} ends at {levels} of VDD"
    assert max(past.values()) > bound, f"{max(past.values()):.4f} ns 10% past max_capacitance, within {bound} ns"


# Slew against load

# Input pins of every cell with arcs
ARC_PINS = {"ahv_inv_1": ("A",), "ahv_inv_4": ("A",), "ahv_cmp32_1": ("X1", "X2", "X3"),
            "ahv_cmp42_1": ("X1", "X2", "X3", "X4", "CIN"), "ahv_fa_1": ("A", "B", "CI"), "ahv_ha_1": ("A", "B"),
            "ahv_buf_1": ("A",), "ahv_buf_4": ("A",)}

# Transition tables that fall with load, as characterised
FALLS = {
    ("ff_n40C_3v60", "ahv_cmp32_1", "X3"): "36 entries of the positive_unate fall_transition of SUM and CARRY, "
    "by up to 1.8% (CARRY 0.6169 ns at 6 fF, 0.6060 ns at 12 fF, input slew 0.64 ns)",
    ("ss_100C_3v00", "ahv_cmp32_1", "X3"): "29 entries of the positive_unate fall_transition of SUM and CARRY, "
    "by up to 1.0% (CARRY 2.1907 ns at 12 fF, 2.1694 ns at 21 fF, input slew 2.25 ns)",
    ("tt_025C_1v80", "ahv_cmp32_1", "X3"): "12 entries of the positive_unate fall_transition of SUM and CARRY, "
    "by up to 0.8% (CARRY 2.9317 ns at 3 fF, 2.9097 ns at 6 fF, input slew 3 ns)",
    ("tt_025C_3v30", "ahv_cmp32_1", "X3"): "32 entries of the positive_unate fall_transition of SUM and CARRY, "
    "by up to 1.5% (CARRY 0.7698 ns at 6 fF, 0.7581 ns at 12 fF, input slew 0.8 ns)",
    ("ff_n40C_3v60", "ahv_cmp42_1", "X3"): "18 entries of the positive_unate fall_transition of COUT, "
    "by up to 1.7% (0.6178 ns at 6 fF, 0.6072 ns at 12 fF, input slew 0.64 ns)",
    ("ss_100C_3v00", "ahv_cmp42_1", "X3"): "14 entries of the positive_unate fall_transition of COUT, "
    "by up to 0.9% (2.1932 ns at 12 fF, 2.1734 ns at 21 fF, input slew 2.25 ns)",
    ("tt_025C_1v80", "ahv_cmp42_1", "X3"): "5 entries of the positive_unate fall_transition of COUT, "
    "by up to 0.6% (2.9366 ns at 3 fF, 2.9182 ns at 6 fF, input slew 3 ns)",
    ("tt_025C_3v30", "ahv_cmp42_1", "X3"): "15 entries of the positive_unate fall_transition of COUT, "
    "by up to 1.4% (0.7713 ns at 6 fF, 0.7604 ns at 12 fF, input slew 0.8 ns)",
}


def rise_cases():
    for corner in sorted(CORNERS):
        for cell, pins in ARC_PINS.items():
            for pin in pins:
                miss = FALLS.get((corner, cell, pin))
                marks = [pytest.mark.xfail(strict=True, reason=f"listed miss: {miss}")] if miss else []
                yield pytest.param(corner, cell, pin, marks=marks, id=f"{corner}-{cell}-{pin}")


def test_every_arc_has_its_rise_case():
    for corner in sorted(CORNERS):
        found = sorted({(cell, related) for cell, _output, _pin, related, *_rest in
                        transition_tables(read_library(corner))})
        listed = sorted((cell, pin) for cell, pins in ARC_PINS.items() for pin in pins)
        print(f"checking that the rise cases cover every arc at {corner}")
        assert found == listed, f"{corner}: the Liberty has arcs from {found}, the cases {listed}"


@pytest.mark.parametrize("corner, cell, pin", list(rise_cases()))
def test_transition_tables_rise_with_load(corner, cell, pin):
    tables = [entry for entry in transition_tables(read_library(corner)) if entry[0] == cell and entry[3] == pin]
    print(f"checking that {len(tables)} transition tables of {cell} from {pin} at {corner} rise with load")
    assert tables, f"no transition table of {cell} from {pin} at {corner}"
    falls = []
    for _cell, output, _pin, _related, sense, kind, table in tables:
        slews = numbers(table, "index_1")
        loads = numbers(table, "index_2")
        for row, values in zip(slews, table.get_array("values")):
            for (first, second), (earlier, later) in zip(zip(loads, loads[1:]), zip(values, values[1:])):
                if later < earlier:
                    falls.append(f"{output} {sense} {kind} at {row} ns: {float(earlier):.5g} ns at {first} pF, "
                                 f"{float(later):.5g} ns at {second} pF")
    assert not falls, f"{len(falls)} falls with load:\n" + "\n".join(falls)


def test_greatest_slew_over_side_states_in_a_fresh_run(tmp_path):
    """X2 falling to SUM falling of ahv_cmp32_1 at 0.1 ns and 12 fF, where the two states' edges differ."""
    corner = CORNERS["tt_025C_3v30"]
    library = read_library(corner.name)
    slew, load = 0.1, 0.012
    (table,) = [table for cell, output, _pin, related, sense, kind, table in transition_tables(library)
                if (cell, output, related, sense, kind) == ("ahv_cmp32_1", "SUM", "X2", "positive_unate",
                                                            "fall_transition")]
    row = numbers(table, "index_1").index(slew)
    column = [round(value, 6) for value in numbers(table, "index_2")].index(load)
    entry = float(table.get_array("values")[row][column])

    found, _levels = compressor_slews(tmp_path, corner, "X2", "fall", "SUM", "fall", slew, load, "states")
    print(f"checking fall_transition {entry:.4f} ns at {slew} ns and {load} pF against fresh runs {found}")
    assert max(found.values()) > 1.1 * min(found.values()), "the two side states give edges within 10%"
    assert entry == pytest.approx(max(found.values()), rel=AGREEMENT)


@pytest.mark.parametrize("corner", sorted(CORNERS))
def test_each_table_names_the_template_of_its_size(corner):
    library = parse_liberty((LIBRARY / f"ahv__{corner}.lib").read_text())
    sizes = {}
    for kind in ("lu_table_template", "power_lut_template"):
        for group in library.get_groups(kind):
            sizes[str(group.args[0]).strip('"')] = len(group.get_array("index_1").flatten())
            # OpenSTA's report_power reads a power table's slew axis only under this name
            axis = "input_net_transition" if kind == "lu_table_template" else "input_transition_time"
            assert str(group["variable_1"]) == axis, f"{kind} {group.args[0]} takes {group['variable_1']}"
    print(f"checking every table of {corner} against its template, of {sorted(sizes.items())}")
    counted = 0
    for cell in library.get_groups("cell"):
        for pin in cell.get_groups("pin"):
            for parent in pin.get_groups("timing") + pin.get_groups("internal_power"):
                for table in parent.groups:
                    name = str(table.args[0]).strip('"')
                    rows = len(table.get_array("index_1").flatten())
                    assert name in sizes, f"{name} is no template of {corner}"
                    assert rows == sizes[name] == len(table.get_array("index_2").flatten())
                    counted += 1
    assert counted > 0

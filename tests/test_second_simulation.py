"""Second simulation of the compressor"""

import importlib.util
import os
import re
import shutil
import subprocess
from pathlib import Path

from ahv.characterise.setup import corners, header, read_config, spice_options
from ahv.characterise.simulate import start_up_file

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/ahv.toml"
CELL = "ahv_cmp32_1"
CORNER = "tt_025C_3v30"
VDD = 3.3
TEMP = 25

# X1 X2 X3 = 1 1 0, where SUM is low and CARRY high
STATE = 6
INPUTS = (1, 1, 0)

# Levels as a share of VDD must agree to this many percentage points
LEVEL_TOLERANCE_PCT = 2.0

# The static current of the operating point and of the settled transient must agree within this factor
CURRENT_FACTOR = 2.0

TIMEOUT = 120

# One change of the hazard bench, 000 -> 010 as X2 rises, where CARRY must stay low,
# on the copy whose outputs each drive one ahv_inv_1
HAZARD_FROM = "000"
HAZARD_TO = "010"
HAZARD_LOAD = "light"
DRIVERS = ("ahv_inv_1", "ahv_inv_4")

# Dip, recovery and the driven gate's excursion must agree within this share
HAZARD_TOLERANCE = 0.03


def load_truth():
    spec = importlib.util.spec_from_file_location("truth_post", ROOT / "benches" / "truth_post.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def need_tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not on PATH; the second simulation cannot run"
    return path


def run(command, cwd, ran=None):
    """Run a command; with ran, a non-zero exit passes only if the output shows that line's prefix.

    signoff sim exits 1 when a row it prints is missed, which says nothing of the bench's figures.
    """
    print(f"second simulation: running {' '.join(command)}")
    result = subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=TIMEOUT)
    bench_ran = ran is not None and any(line.startswith(ran) for line in result.stdout.splitlines())
    assert result.returncode == 0 or (bench_ran and "error" not in (result.stdout + result.stderr).lower()), \
        f"{' '.join(command)} exited {result.returncode}:\n{result.stdout}\n{result.stderr}"
    return result.stdout


def bench_figures(bench):
    output = run(["signoff", "sim", CONFIG, bench, "--corner", CORNER], ROOT)
    prefix = f"{bench} {CORNER}: "
    lines = [line for line in output.splitlines() if line.startswith(prefix)]
    assert len(lines) == 1, f"signoff sim printed {len(lines)} figure lines for {bench} at {CORNER}:\n{output}"

    # Drop the count that signoff sim prints in place of the figures past its first thirty
    shown = re.sub(r" and \d+ more$", "", lines[0][len(prefix):])
    figures = {}
    for item in shown.split(", "):
        name, separator, value = item.partition("=")
        assert separator, f"unreadable figure '{item}' from bench {bench}"
        figures[name.strip().lower()] = float(value)
    return figures


def operating_point_deck(netlist, models):
    sources = "\n".join(f"Vx{number} X{number} 0 {bit * VDD}" for number, bit in enumerate(INPUTS, start=1))
    return f"""second simulation of {CELL}
.lib {models} tt
.include {netlist}
.option gmin=1e-15
.temp {TEMP}

* Power and inputs
Vsupply VPWR 0 {VDD}
{sources}
xdut X1 X2 X3 SUM CARRY VPWR 0 {CELL}

.control
set num_threads=1
op
let level_sum = v(sum)
let level_carry = v(carry)
let level_vpwr = v(vpwr)
let current = -i(vsupply)
echo "point_sum = $&level_sum"
echo "point_carry = $&level_carry"
echo "point_vpwr = $&level_vpwr"
echo "point_idd = $&current"
.endc

.end
"""


def operating_point_figures(output):
    figures = {}
    for match in re.finditer(r"^(point_\w+) = (\S+)$", output, re.MULTILINE):
        figures[match.group(1)] = float(match.group(2))
    for name in ("point_sum", "point_carry", "point_vpwr", "point_idd"):
        assert name in figures, f"the operating point printed no {name}:\n{output}"
    return figures


def test_operating_point_matches_benches(tmp_path):
    need_tool("ngspice")
    need_tool("signoff")
    pdk_root = os.environ.get("PDK_ROOT")
    assert pdk_root, "PDK_ROOT is not set"
    models = Path(pdk_root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    assert models.is_file(), f"no model library at {models}"
    assert (ROOT / "build" / "gds" / f"{CELL}.gds").is_file(), "no layout of the compressor; run make first"

    # Extract the layout
    netlist = ROOT / "build" / "extracted" / f"{CELL}.spice"
    run(["signoff", "extract", CONFIG, CELL], ROOT)
    assert netlist.is_file(), f"signoff extract wrote no {netlist.name}"

    # Operating point at one vector
    deck = tmp_path / "operating_point.sp"
    deck.write_text(operating_point_deck(netlist, models))
    start_up_file(tmp_path)
    point = operating_point_figures(run(["ngspice", "-b", str(deck)], tmp_path))
    assert abs(point["point_vpwr"] - VDD) < 1e-6
    sum_pct = 100 * point["point_sum"] / point["point_vpwr"]
    carry_pct = 100 * point["point_carry"] / point["point_vpwr"]
    idd_na = point["point_idd"] * 1e9
    print(f"second simulation: operating point SUM {sum_pct:.4f} %, CARRY {carry_pct:.4f} %, idd {idd_na:.6g} nA")

    # Bench figures at the same corner
    swing = bench_figures("swing")
    truth = bench_figures("truth")
    names = {
        "sum": f"level_pct_{CELL}_s{STATE}_sum",
        "carry": f"level_pct_{CELL}_s{STATE}_carry",
        "state": f"mismatches_{CELL}_s{STATE}",
        "total": f"mismatches_{CELL}",
        "idd": f"idd_s{STATE}_na",
    }
    for key in ("sum", "carry", "state", "total"):
        assert names[key] in truth, f"bench truth printed no {names[key]}"
    assert names["idd"] in swing, f"bench swing printed no {names['idd']}"
    print(f"second simulation: truth bench SUM {truth[names['sum']]:g} %, CARRY {truth[names['carry']]:g} %, "
          f"mismatches at state {STATE} {truth[names['state']]:g}, in all {truth[names['total']]:g}")
    print(f"second simulation: swing bench idd {swing[names['idd']]:g} nA")

    # Levels agree
    assert abs(sum_pct - truth[names["sum"]]) <= LEVEL_TOLERANCE_PCT
    assert abs(carry_pct - truth[names["carry"]]) <= LEVEL_TOLERANCE_PCT

    # Truth outcome agrees
    truth_post = load_truth()
    expected = truth_post.expected_table(truth_post.CELLS[CELL])[INPUTS]
    assert expected["SUM"] != expected["CARRY"]
    assert abs(sum_pct / 100 - expected["SUM"]) <= truth_post.RAIL_TOLERANCE
    assert abs(carry_pct / 100 - expected["CARRY"]) <= truth_post.RAIL_TOLERANCE
    assert truth[names["state"]] == 0

    # Static current agrees
    bench_idd = swing[names["idd"]]
    assert idd_na > 0 and bench_idd > 0, f"currents {idd_na} nA and {bench_idd} nA"
    ratio = idd_na / bench_idd
    print(f"second simulation: idd ratio operating point to swing {ratio:.4f}")
    assert 1 / CURRENT_FACTOR <= ratio <= CURRENT_FACTOR


def hazard_deck(netlists, models):
    includes = "\n".join(f".include {netlist}" for netlist in netlists)
    return f"""second simulation of the {CELL} hazard
.lib {models} tt
{includes}
.option gmin=1e-15
.temp {TEMP}
.param vdd={VDD}

* Power, drivers and loads
Vsupply VPWR 0 {{vdd}}
Vs1 S1 0 0
Vs2 S2 0 PWL(0 0 5n 0 5.1n {{vdd}})
Vs3 S3 0 0
xa1 S1 D1 VPWR 0 ahv_inv_1
xb1 D1 X1 VPWR 0 ahv_inv_4
xa2 S2 D2 VPWR 0 ahv_inv_1
xb2 D2 X2 VPWR 0 ahv_inv_4
xa3 S3 D3 VPWR 0 ahv_inv_1
xb3 D3 X3 VPWR 0 ahv_inv_4
xdut X1 X2 X3 SUM CARRY VPWR 0 {CELL}
xls SUM SUMB VPWR 0 ahv_inv_1
xlc CARRY CARRYB VPWR 0 ahv_inv_1

.control
set num_threads=1
tran 1p 15n 0 2p
meas tran input_rise WHEN v(x2)={VDD / 2} RISE=1
meas tran carry_most MAX v(carry) FROM=4n TO=15n
meas tran driven_least MIN v(carryb) FROM=4n TO=15n
meas tran carry_back WHEN v(carry)={0.1 * VDD} FALL=LAST
let dip = 100 * carry_most / {VDD}
let driven = 100 * ({VDD} - driven_least) / {VDD}
let recovery = 1e9 * (carry_back - input_rise)
echo "point_dip_pct = $&dip"
echo "point_driven_pct = $&driven"
echo "point_recovery_ns = $&recovery"
.endc

.end
"""


def hazard_row(folder):
    path = folder / "spec" / "hazard" / CORNER / "hazard_transitions.txt"
    assert path.is_file(), f"the hazard bench wrote no {path}"
    lines = [line for line in path.read_text().splitlines() if not line.startswith("#")]
    header = lines[0].split("\t")
    for line in lines[1:]:
        row = dict(zip(header, line.split("\t")))
        if (row["load"], row["from"], row["to"], row["output"]) == (HAZARD_LOAD, HAZARD_FROM, HAZARD_TO, "CARRY"):
            return row
    raise AssertionError(f"{path} has no row for {HAZARD_FROM} -> {HAZARD_TO} on CARRY at the {HAZARD_LOAD} load")


def test_hazard_matches_bench(tmp_path):
    need_tool("ngspice")
    need_tool("signoff")
    pdk_root = os.environ.get("PDK_ROOT")
    assert pdk_root, "PDK_ROOT is not set"
    models = Path(pdk_root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    assert models.is_file(), f"no model library at {models}"
    for cell in (CELL,) + DRIVERS:
        assert (ROOT / "build" / "gds" / f"{cell}.gds").is_file(), f"no layout of {cell}; run make first"

    # Extract the layouts
    run(["signoff", "extract", CONFIG, CELL, *DRIVERS, "--out", str(tmp_path / "extract")], ROOT)
    netlists = [ROOT / "build" / "extracted" / f"{cell}.spice" for cell in (CELL,) + DRIVERS]
    for netlist in netlists:
        assert netlist.is_file(), f"signoff extract wrote no {netlist.name}"

    # Simulate the one change with ngspice's own measures
    deck = tmp_path / "hazard.sp"
    deck.write_text(hazard_deck(netlists, models))
    start_up_file(tmp_path)
    output = run(["ngspice", "-b", str(deck)], tmp_path)
    point = {}
    for match in re.finditer(r"^point_(\w+) = (\S+)$", output, re.MULTILINE):
        point[match.group(1)] = float(match.group(2))
    for name in ("dip_pct", "driven_pct", "recovery_ns"):
        assert name in point, f"the second simulation printed no point_{name}:\n{output}"
    print(f"second simulation: {HAZARD_FROM} -> {HAZARD_TO} CARRY dip {point['dip_pct']:.4f} %, "
          f"driven gate {point['driven_pct']:.4f} %, recovery {point['recovery_ns']:.4f} ns")

    # Bench figures for the same change
    run(["signoff", "sim", CONFIG, "hazard", "--corner", CORNER, "--out", str(tmp_path / "sim")], ROOT,
        ran=f"hazard {CORNER}: ")
    row = hazard_row(tmp_path / "sim")
    print(f"second simulation: hazard bench dip {row['dip_pct']} %, driven gate {row['driven_pct']} %, "
          f"recovery {row['recovery_ns']} ns, {row['past_half_ns']} ns past half")

    # Figures agree; CARRY stays short of half VDD in both
    assert point["dip_pct"] < 50 and float(row["past_half_ns"]) == 0
    for name in ("dip_pct", "driven_pct", "recovery_ns"):
        bench = float(row[name])
        assert bench > 0, f"the hazard bench gives {name} {bench}"
        ratio = point[name] / bench
        print(f"second simulation: {name} ratio second simulation to bench {ratio:.4f}")
        assert abs(ratio - 1) <= HAZARD_TOLERANCE


# Pass-through pins of the compressor, each with a side state and edge, and the output load (pF)
PIN_CASES = {"X1": ("fall", {"X2": 0, "X3": 1}), "X2": ("rise", {"X1": 0, "X3": 1}), "X3": ("fall", {"X1": 0, "X2": 1})}
SMALLEST_LOAD = 0.0003
LARGEST_LOAD = 0.03

# The Liberty figure is the greatest over every state and edge, and charge over swing follows the ramp's slew
PIN_TOLERANCE = 0.05


def pin_charge_deck(netlist, head, pin, edge, sides, load):
    start, end = (0, VDD) if edge == "rise" else (VDD, 0)
    sources = "\n".join(f"V{side} {side} 0 {level * VDD}" for side, level in sides.items())
    models = "\n".join(head)
    return f"""second simulation of the charge that {pin} of {CELL} draws
{models}
.include {netlist}
Vsupply VPWR 0 {{vdd}}
Vin {pin} 0 PWL(0 {start} 1n {start} 1.0833n {end})
{sources}
xdut X1 X2 X3 SUM CARRY VPWR 0 {CELL}
Csum SUM 0 {load * 1e-12}
Ccarry CARRY 0 {load * 1e-12}

.control
set num_threads=1
tran 1p 6n 0 5p
meas tran charge INTEG i(vin) FROM=0.9n TO=6n
let capacitance = 1e15 * abs(charge) / {VDD}
echo "point_capacitance_ff = $&capacitance"
.endc

.end
"""


def test_pass_through_capacitance_against_load(tmp_path):
    need_tool("ngspice")
    config = read_config(CONFIG, ROOT)
    corner = {entry.name: entry for entry in corners(config)}[CORNER]
    head = header(corner, spice_options(config))
    netlist = ROOT / "build" / "extracted" / f"{CELL}.spice"
    assert netlist.is_file(), f"no {netlist}: run make first"
    liberty = (ROOT / "lib" / f"ahv__{CORNER}.lib").read_text()
    cell = liberty[liberty.index(f'cell ("{CELL}")'):]
    start_up_file(tmp_path)
    print("second simulation: charge over swing of each pass-through pin at the smallest and the largest load")
    for pin, (edge, sides) in PIN_CASES.items():
        stated = 1000 * float(re.search(rf'pin \("{pin}"\) {{[^}}]*?capacitance : ([0-9.e-]+);', cell).group(1))
        found = {}
        for load in (SMALLEST_LOAD, LARGEST_LOAD):
            deck = tmp_path / f"{pin}_{load}.sp"
            deck.write_text(pin_charge_deck(netlist, head, pin, edge, sides, load))
            output = run(["ngspice", "-b", str(deck)], tmp_path)
            match = re.search(r"^point_capacitance_ff = (\S+)$", output, re.MULTILINE)
            assert match, f"the run printed no capacitance:\n{output}"
            found[load] = float(match.group(1))
        print(f"second simulation: {pin} {edge}, stated {stated:.2f} fF, {found[SMALLEST_LOAD]:.2f} fF at "
              f"{SMALLEST_LOAD * 1000:g} fF and {found[LARGEST_LOAD]:.2f} fF at {LARGEST_LOAD * 1000:g} fF")
        assert abs(found[SMALLEST_LOAD] / stated - 1) <= PIN_TOLERANCE

        # X3 feeds both multiplexers' data, so it charges the outputs; X1 and X2 reach only xor12
        if pin == "X3":
            assert found[LARGEST_LOAD] > 3 * stated
        else:
            assert abs(found[LARGEST_LOAD] / stated - 1) <= PIN_TOLERANCE

"""Block ngspice bench tests"""

import shutil
import subprocess
from pathlib import Path

import pytest

from ahv.block import bench, compare, logic, paths, vectors
from ahv.characterise.setup import Corner, header
from ahv.characterise.simulate import read_data, run_ngspice

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "block_compare"
MODELS = ROOT / "verilog"
EXTRACTED_INVERTER = ROOT / "build" / "extracted" / "ahv_inv_4.spice"
TYPICAL = Corner("tt_025C_3v30", "tt", 3.3, 25.0)
OPTIONS = "gmin=1e-15"

N_DEVICE = "X0 Y A VGND VGND sky130_fd_pr__nfet_g5v0d10v5 ad=0.1 pd=1 as=0.1 ps=1 w=0.75 l=0.5"
P_DEVICE = "X1 Y A VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 ad=0.1 pd=1 as=0.1 ps=1 w=1.5 l=0.5"


def netlist_text(devices=(N_DEVICE, P_DEVICE), ports="A Y VGND\n+ VPWR"):
    return "\n".join(["* made up", f".subckt one_inverter {ports}", *devices, "C0 Y VGND 0.5f", "C1 A Y 0",
                      ".ends", ""])


# Extracted netlist

def test_extracted_ports_read_across_lines(tmp_path):
    print("reading the ports and devices of a flat extracted netlist")
    path = tmp_path / "one.spice"
    path.write_text(netlist_text())
    assert bench.extracted_ports(path, "one_inverter") == (["A", "Y", "VGND", "VPWR"], 2)


@pytest.mark.parametrize("devices, message", [
    ((N_DEVICE.replace("g5v0d10v5", "01v8"), P_DEVICE), "not a g5v0d10v5 device"),
    ((N_DEVICE, ".subckt inner A Y", P_DEVICE, ".ends"), "must be flat"),
    ((N_DEVICE, "R0 A Y 10"), "unexpected element R0"),
    ((), "holds no transistor"),
])
def test_wrong_extraction_fails(tmp_path, devices, message):
    print(f"checking that an extraction fails with {message!r}")
    path = tmp_path / "one.spice"
    path.write_text(netlist_text(devices))
    with pytest.raises(bench.BenchError, match=message):
        bench.extracted_ports(path, "one_inverter")


def test_missing_extraction_fails(tmp_path):
    print("checking that a missing or foreign extraction fails")
    with pytest.raises(bench.BenchError, match="no extracted netlist"):
        bench.extracted_ports(tmp_path / "one.spice", "one_inverter")
    (tmp_path / "one.spice").write_text(netlist_text())
    with pytest.raises(bench.BenchError, match="holds no subcircuit two_inverters"):
        bench.extracted_ports(tmp_path / "one.spice", "two_inverters")


# Settings

def report_with(folder, arrival):
    text = ("corner tt_025C_3v30\nopenroad 26Q2\ninput_transition_ns 0.1\nload_pf 0.01\n"
            f"path max Y {arrival:.6f}\npin A fall 0.000000\npin drv/A fall 0.000000\npin drv/Y rise {arrival:.6f}\n"
            f"pin Y rise {arrival:.6f}\nend\npath min Y {arrival:.6f}\npin A fall 0.000000\npin drv/A fall 0.000000\n"
            f"pin drv/Y rise {arrival:.6f}\npin Y rise {arrival:.6f}\nend\n")
    path = folder / "tt_025C_3v30.paths"
    path.write_text(text)
    return paths.read_paths(path)


@pytest.mark.parametrize("arrival, length", [(1.72, 4.3), (1.7204, 4.4), (1.68, 4.2), (0.28, 0.7), (0.1, 0.3)])
def test_step_length_rounds_up_to_a_tenth(tmp_path, arrival, length):
    print(f"a slowest path of {arrival} ns gives steps of {length} ns")
    assert bench.step_length(report_with(tmp_path, arrival)) == pytest.approx(length)


def test_input_transition_of_each_corner():
    print("reading the input transition of two corners and of a corner that does not exist")
    assert bench.input_transition("tt_025C_3v30") == pytest.approx(0.1)
    assert bench.input_transition("tt_025C_1v80") == pytest.approx(0.2)
    with pytest.raises(bench.BenchError):
        bench.input_transition("nocorner")


# Measurements on made-up waveforms

def ramp_wave(times, start, stop, low, high):
    """Return a ramp from low to high between start and stop (ns), sampled at times (ns)."""
    return [low if time <= start else high if time >= stop else low + (high - low) * (time - start) / (stop - start)
            for time in times]


def inverter_steps():
    block = logic.read_block(CASES / "one_inverter.v", MODELS)
    before, after = {"A": 1}, {"A": 0}
    measured = [bench.Measured("max", "Y", "A", "fall", "rise")]
    return block, [bench.Step(before, logic.evaluate(block, before), []),
                   bench.Step(after, logic.evaluate(block, after), measured)]


def waves(output):
    """Return sampled data of two 2 ns steps: A falls in the second, whose 50% point is at 2.2 ns."""
    times = [index * 0.01 for index in range(401)]
    return {"time": [time * 1e-9 for time in times], "v(a)": ramp_wave(times, 2.1, 2.3, 3.3, 0.0),
            "v(y)": output(times), "i(vvpwr)": [-1e-3] * len(times)}


def test_delay_runs_to_the_last_crossing():
    print("measuring a delay whose output glitches before it settles")
    block, steps = inverter_steps()

    # The output rises past half at 2.5 ns, falls back at 2.6 ns, and rises for good, crossing half at 2.9 ns
    def output(times):
        first = ramp_wave(times, 2.4, 2.6, 0.0, 3.3)
        back = ramp_wave(times, 2.6, 2.7, 0.0, -3.3)
        last = ramp_wave(times, 2.8, 3.0, 0.0, 3.3)
        return [sum(values) for values in zip(first, back, last)]
    delays = bench.measure_delays(waves(output), steps, 2.0, 3.3)
    assert delays[("max", "Y")][0]["delay_ns"] == pytest.approx(2.9 - 2.2, abs=1e-6)


def test_output_that_never_moves_fails():
    print("checking that a measured output that never crosses half VDD fails")
    block, steps = inverter_steps()
    with pytest.raises(bench.BenchError, match="never crosses"):
        bench.measure_delays(waves(lambda times: [0.0] * len(times)), steps, 2.0, 3.3)


def test_unsettled_output_fails():
    print("checking that an output short of its rail at the end of a step fails")
    block, steps = inverter_steps()
    settled = waves(lambda times: ramp_wave(times, 2.4, 2.6, 0.0, 3.3))
    bench.check_settled(block, settled, steps, 2.0, 3.3)
    slow = waves(lambda times: ramp_wave(times, 2.4, 4.4, 0.0, 3.3))
    with pytest.raises(bench.BenchError, match="the end of step 1"):
        bench.check_settled(block, slow, steps, 2.0, 3.3)
    wrong_start = waves(lambda times: [3.3] * len(times))
    with pytest.raises(bench.BenchError, match="at the start"):
        bench.check_settled(block, wrong_start, steps, 2.0, 3.3)


def test_supply_energy_of_a_constant_current():
    print("integrating 1 mA from VPWR at 3.3 V over 4 ns")
    data = waves(lambda times: [0.0] * len(times))
    assert bench.supply_energy(data, 3.3) == pytest.approx(1e-3 * 3.3 * 4e-9)


# Hand calculation and second simulation

def test_supply_energy_of_an_rc_charge_is_c_v_squared(tmp_path):
    print("charging 100 fF through 10 kohm from VPWR in ngspice; VPWR gives C V2")
    deck = "\n".join(["rc charge", "vvpwr vpwr 0 3.3", "r1 vpwr n 10k", "c1 n 0 100f ic=0", ".control",
                      "set wr_singlescale", "set wr_vecnames", "tran 1p 20n 0 10p uic",
                      "wrdata rc.txt v(n) i(vvpwr)", ".endc", ".end", ""])
    run_ngspice(deck, tmp_path, "rc", "rc charge")
    data = read_data(tmp_path / "rc.txt", "rc charge")
    # 20 ns is 20 time constants, so the capacitor is full
    assert bench.supply_energy(data, 3.3) == pytest.approx(100e-15 * 3.3 ** 2, rel=1e-3)


def inverter_block(folder):
    """Return the one-inverter block with the extracted ahv_inv_4 as its extraction."""
    if not EXTRACTED_INVERTER.is_file():
        pytest.fail(f"no {EXTRACTED_INVERTER}; run make first, which runs signoff extract")
    text = EXTRACTED_INVERTER.read_text().replace(".subckt ahv_inv_4 ", ".subckt one_inverter ")
    extracted = folder / "one_inverter.spice"
    extracted.write_text(text.replace(".ends ahv_inv_4", ".ends one_inverter"))
    return logic.read_block(CASES / "one_inverter.v", MODELS), extracted


def test_bench_delay_matches_a_second_simulation(tmp_path):
    print("timing one ahv_inv_4 through the bench and through a deck of its own with ngspice's meas")
    block, extracted = inverter_block(tmp_path)
    ports, _devices = bench.extracted_ports(extracted, "one_inverter")
    result = bench.run_timing(block, ports, extracted, TYPICAL, OPTIONS, report_with(tmp_path, 0.2),
                              tmp_path / "bench")
    measured = {entry["kind"]: entry["pairs"][0]["delay_ns"] for entry in result["paths"]}

    # A falls over 1/6 ns (0.1 ns from 20 to 80%) into 10 fF on Y
    deck = "\n".join(["one inverter", *header(TYPICAL, OPTIONS), f".include {extracted}",
                      "x1 a y vpwr 0 one_inverter", "vvpwr vpwr 0 3.3",
                      "va a 0 pwl(0 3.3 1n 3.3 1.1666667n 0)", "cy y 0 10f", ".control", "set num_threads=1",
                      "tran 1p 3n 0 5p", "meas tran d trig v(a) val=1.65 fall=1 targ v(y) val=1.65 rise=1",
                      "print d", ".endc", ".end", ""])
    log = run_ngspice(deck, tmp_path / "second", "second", "second simulation")
    second = float(log.split("d = ")[-1].split()[0]) * 1e9
    print(f"bench {measured['max']:.5f} ns, second simulation {second:.5f} ns")
    assert measured["max"] == pytest.approx(second, rel=0.01)
    assert measured["min"] == measured["max"]


def test_opensta_switching_power_is_half_c_v_squared_per_toggle(tmp_path):
    print("reading OpenSTA's power of one inverter toggled four times in 10 ns by the VCD writer")
    if shutil.which("sta") is None:
        pytest.fail("OpenSTA (sta) is not installed")
    block = logic.read_block(CASES / "one_inverter.v", MODELS)
    vectors.write_vcd(block, [{"A": level} for level in (1, 0, 1, 0, 1)], 2000, tmp_path / "one.vcd")
    script = "\n".join([f"read_liberty {ROOT / 'lib' / 'ahv__tt_025C_3v30.lib'}", f"read_verilog {CASES / 'one_inverter.v'}",
                        "link_design one_inverter", "create_clock -name virtual -period 10",
                        "set_input_transition 0.1 [all_inputs]", "set_load 0.01 [all_outputs]",
                        f"read_vcd -scope one_inverter {tmp_path / 'one.vcd'}",
                        f"report_power -digits 8 > {tmp_path / 'power.sta'}", ""])
    (tmp_path / "power.tcl").write_text(script)
    result = subprocess.run(["sta", "-no_splash", "-exit", str(tmp_path / "power.tcl")], capture_output=True,
                            text=True, timeout=120)
    print(result.stdout + result.stderr)
    assert result.returncode == 0
    power = compare.read_power(tmp_path / "power.sta")
    # Four toggles of 10 fF at 3.3 V in the VCD's 10 ns
    assert power["switching"] == pytest.approx(0.5 * 10e-15 * 3.3 ** 2 * 4 / 10e-9, rel=1e-4)
    assert power["total"] == pytest.approx(power["internal"] + power["switching"] + power["leakage"], rel=1e-6)


def test_capacitors_in_one_order_whatever_magic_wrote(tmp_path):
    head = ".subckt two a b y VPWR VGND\nX0 y a VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5\n"
    first = head + "C0 y a 0.5f\nC1 b VPWR 0.2f\nC2 a VGND 0.1f\n.ends\n"
    second = head + "C0 VGND a 0.1f $ **FLOATING\nC1 a y 0.5f\nC2 VPWR b 0.2f\n.ends\n"
    print("checking two orders of the same three capacitors, nodes swapped in two of them")
    (tmp_path / "first.spice").write_text(first)
    (tmp_path / "second.spice").write_text(second)
    assert bench.canonical_netlist(tmp_path / "first.spice", tmp_path / "one.spice") == 3
    assert bench.canonical_netlist(tmp_path / "second.spice", tmp_path / "other.spice") == 3
    written = (tmp_path / "one.spice").read_text()
    assert written == (tmp_path / "other.spice").read_text()
    # Upper-case node names sort before lower-case ones
    assert written.splitlines()[2:5] == ["C0 VGND a 0.1f", "C1 VPWR b 0.2f", "C2 a y 0.5f"]
    assert written.splitlines()[1].startswith("X0 y a VGND")

    print("checking a capacitor line with a parameter and a missing netlist, which must fail")
    (tmp_path / "bad.spice").write_text(head + "C0 a y 0.5f m=2\n.ends\n")
    with pytest.raises(bench.BenchError, match="not name, two nodes and a value"):
        bench.canonical_netlist(tmp_path / "bad.spice", tmp_path / "out.spice")
    with pytest.raises(bench.BenchError, match="no extracted netlist"):
        bench.canonical_netlist(tmp_path / "missing.spice", tmp_path / "out.spice")

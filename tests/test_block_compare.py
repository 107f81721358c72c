"""Block comparison post script tests"""

import json
import re

import pytest

from ahv.block import compare

CORNERS = ["tt_025C_3v30", "tt_025C_1v80"]
def printed(value, **tolerance):
    """Match a figure printed to six significant digits."""
    return pytest.approx(value, rel=1e-5, **tolerance)


NETLIST = "// Made-up netlist of the tests\n// Tied to 0: t\nmodule tiny (a, b, p, q, t, VPWR, VGND);\nendmodule\n"


def paths_text(corner, slowest, fastest, order=("p", "q")):
    """Return a path report: each output reached from its own input, the tied output t from none."""
    lines = [f"corner {corner}", "openroad 26Q2", "input_transition_ns 0.1", "load_pf 0.01"]
    for output in order:
        start = {"p": "a", "q": "b"}[output]
        for kind, arrival in (("max", slowest[output]), ("min", fastest[output])):
            edge = "rise" if kind == "max" else "fall"
            lines += [f"path {kind} {output} {arrival:.6f}", f"pin {start} {edge} 0.000000",
                      f"pin {output} rise {arrival:.6f}", "end"]
    lines += ["none max t", "none min t"]
    return "\n".join(lines) + "\n"


def timing_run(corner, slowest, fastest, minimum_output="p"):
    """Return one timing run of the ngspice results: slowest maps an output to its pairs' delays."""
    found = [{"kind": "max", "output": output, "pairs": [{"delay_ns": delay} for delay in delays]}
             for output, delays in slowest.items()]
    found.append({"kind": "min", "output": minimum_output, "pairs": [{"delay_ns": delay} for delay in fastest]})
    return {"corner": corner, "input_transition_ns": 0.1, "load_pf": 0.01, "core_seconds": 10.0, "paths": found}


def power_text(total_w, internal_w=None, switching_w=None, leakage_w=1e-9):
    internal_w = total_w * 0.6 if internal_w is None else internal_w
    switching_w = total_w - internal_w - leakage_w if switching_w is None else switching_w
    return ("Group                  Internal  Switching    Leakage      Total\n"
            f"Combinational {internal_w:.8e} {switching_w:.8e} {leakage_w:.8e} {total_w:.8e} 100.0%\n"
            "--------------------------------------------------------------\n"
            f"Total         {internal_w:.8e} {switching_w:.8e} {leakage_w:.8e} {total_w:.8e} 100.0%\n")


def write_case(folder, sta=None, spice=None, power_w=5e-4, energy_pj=50.0, pending="", order=("p", "q")):
    """Write a comparison folder in which every bound is met unless sta, spice or the energies say otherwise.

    sta maps an output to OpenSTA's slowest arrival (ns), spice to ngspice's pair delays (ns), at both corners.
    """
    sta = {"p": 1.0, "q": 2.0, **(sta or {})}
    spice = {"p": [1.0, 0.9], "q": [2.0], **(spice or {})}
    fastest = {"p": 0.5, "q": 0.6}
    for corner in CORNERS:
        (folder / f"{corner}.excited.paths").write_text(paths_text(corner, sta, fastest, order))
    results = {"ngspice": "ngspice-45",
               "timing": [timing_run(corner, spice, [0.45, 0.4]) for corner in CORNERS],
               "power": {"corner": "tt_025C_3v30", "changes": 50, "seed": 18, "duration_ns": 100.0,
                         "supply_energy_pj": energy_pj, "core_seconds": 20.0}}
    (folder / "ngspice.json").write_text(json.dumps(results))
    (folder / "power.sta").write_text(power_text(power_w))
    (folder / "tiny.v").write_text(NETLIST)
    (folder / "pending").write_text(pending)
    return folder


def run(folder, capsys):
    code = compare.main([str(folder), "--corners", *CORNERS, "--netlist", str(folder / "tiny.v"),
                         "--pending", str(folder / "pending")])
    captured = capsys.readouterr()
    print(captured.out + captured.err)
    figures = {}
    for line in captured.out.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = float(value)
    return code, captured.out + captured.err, figures


# Figures

def test_met_case_passes_with_its_figures(tmp_path, capsys):
    print("comparing a case that meets every bound")
    code, output, figures = run(write_case(tmp_path), capsys)
    assert code == 0 and "compare: PASS" in output
    # p: OpenSTA 1.0 ns against the slower pair's 1.0 ns; q: 2.0 against 2.0
    assert figures["block_sta_fast_pct_tt_025C_3v30"] == printed(0.0, abs=1e-9)
    assert figures["block_sta_slow_pct_tt_025C_3v30"] == printed(0.0, abs=1e-9)
    # 5e-4 W over 100 ns is 50 pJ, as ngspice gives
    assert figures["block_power_error_pct_tt_025C_3v30"] == printed(0.0, abs=1e-6)
    # the fastest path of p: OpenSTA 0.5 ns against the faster pair's 0.4 ns
    assert figures["block_min_high_pct_tt_025C_3v30"] == printed(25.0)
    assert figures["core_seconds_timing_tt_025C_3v30"] == 10.0
    assert figures["core_seconds"] == 10.0 + 10.0 + 20.0
    summary = json.loads((tmp_path / "summary.json").read_text())
    assert summary["power"]["sta_pj"]["total"] == printed(50.0)
    # the fastest path starts with a fall of a, its output rising
    assert summary["timing"]["tt_025C_3v30"]["minimum"]["edge"] == "fall"


@pytest.mark.parametrize("delays", [[1.2, 1.0], [1.0, 1.2]])
def test_slowest_pair_is_taken_in_either_order(tmp_path, capsys, delays):
    print(f"comparing p with ngspice pairs of {delays} ns")
    _code, _output, figures = run(write_case(tmp_path, spice={"p": delays}), capsys)
    # OpenSTA 1.0 ns against the slower pair's 1.2 ns is 1/6 fast
    assert figures["block_sta_fast_pct_tt_025C_3v30"] == printed(100 * 0.2 / 1.2)


@pytest.mark.parametrize("fastest", [[0.45, 0.4], [0.4, 0.45]])
def test_fastest_pair_is_taken_in_either_order(tmp_path, capsys, fastest):
    print(f"comparing the fastest path with ngspice pairs of {fastest} ns")
    folder = write_case(tmp_path)
    results = json.loads((folder / "ngspice.json").read_text())
    for run_ in results["timing"]:
        run_["paths"][-1]["pairs"] = [{"delay_ns": delay} for delay in fastest]
    (folder / "ngspice.json").write_text(json.dumps(results))
    _code, _output, figures = run(folder, capsys)
    assert figures["block_min_high_pct_tt_025C_1v80"] == printed(100 * (0.5 - 0.4) / 0.4)


@pytest.mark.parametrize("order", [("p", "q"), ("q", "p")])
def test_worst_output_is_taken_in_either_order(tmp_path, capsys, order):
    print(f"comparing outputs reported in the order {order}")
    # p is 3% fast and q 1% fast; q is the slower side's worst at 1% slow only when p is not
    _code, _output, figures = run(write_case(tmp_path, sta={"p": 0.97, "q": 2.02}, order=order), capsys)
    assert figures["block_sta_fast_pct_tt_025C_3v30"] == printed(3.0)
    assert figures["block_sta_slow_pct_tt_025C_3v30"] == printed(1.0)


@pytest.mark.parametrize("order", [("p", "q"), ("q", "p")])
def test_late_derate_is_the_greatest_need(tmp_path, capsys, order):
    print(f"checking the derate that would close the fast side, outputs in the order {order}")
    _code, _output, figures = run(write_case(tmp_path, sta={"p": 0.95, "q": 1.98}, order=order), capsys)
    # p needs 0.98 x 1.0 / 0.95 - 1, q only 0.98 x 2.0 / 1.98 - 1
    assert figures["block_late_derate_pct_tt_025C_3v30"] == printed(100 * (0.98 / 0.95 - 1))


def test_late_derate_is_zero_when_met(tmp_path, capsys):
    print("checking that no derate is needed where OpenSTA is slower on every output")
    _code, _output, figures = run(write_case(tmp_path, sta={"p": 1.1, "q": 2.2}), capsys)
    assert figures["block_late_derate_pct_tt_025C_3v30"] == 0.0


# Bounds

@pytest.mark.parametrize("sta, code", [(0.979, 1), (0.981, 0)])
def test_fast_bound(tmp_path, capsys, sta, code):
    print(f"OpenSTA {sta} ns against ngspice 1.0 ns, at most 2% faster")
    result, output, figures = run(write_case(tmp_path, sta={"p": sta}), capsys)
    assert figures["block_sta_fast_pct_tt_025C_3v30"] == printed(100 * (1.0 - sta))
    assert result == code
    if code:
        assert "library:block:block_sta_fast_pct/tt_025C_3v30 missed and not listed" in output


@pytest.mark.parametrize("sta, code", [(1.251, 1), (1.249, 0)])
def test_slow_bound(tmp_path, capsys, sta, code):
    print(f"OpenSTA {sta} ns against ngspice 1.0 ns, at most 25% slower")
    result, output, figures = run(write_case(tmp_path, sta={"p": sta}), capsys)
    assert figures["block_sta_slow_pct_tt_025C_1v80"] == printed(100 * (sta - 1.0))
    assert result == code


@pytest.mark.parametrize("energy, code", [(50 / 1.151, 1), (50 / 1.149, 0), (50 / 0.849, 1), (50 / 0.851, 0)])
def test_power_bound_both_sides(tmp_path, capsys, energy, code):
    print(f"OpenSTA 50 pJ against ngspice {energy:.3f} pJ, within 15% either way")
    result, _output, figures = run(write_case(tmp_path, energy_pj=energy), capsys)
    assert figures["block_power_error_pct_tt_025C_3v30"] == printed(100 * abs(50 - energy) / energy)
    assert result == code


def test_listed_miss_is_open(tmp_path, capsys):
    print("checking that a miss listed in the pending file leaves the run open")
    pending = "library:block:block_sta_fast_pct/tt_025C_3v30 p is 5% fast\n" \
              "library:block:block_sta_fast_pct/tt_025C_1v80 p is 5% fast\n"
    code, output, _figures = run(write_case(tmp_path, sta={"p": 0.95}, pending=pending), capsys)
    assert code == 0 and "compare: OPEN" in output


def test_listed_row_that_is_met_fails(tmp_path, capsys):
    print("checking that a pending row under which nothing fails must go")
    pending = "library:block:block_power_error_pct/tt_025C_3v30 it was 20% high\n"
    code, output, _figures = run(write_case(tmp_path, pending=pending), capsys)
    assert code == 1 and "remove it" in output


# Missing and garbled inputs

@pytest.mark.parametrize("name", ["ngspice.json", "power.sta", "tt_025C_1v80.excited.paths", "tiny.v"])
def test_missing_input_fails(tmp_path, capsys, name):
    print(f"checking that a missing {name} fails")
    folder = write_case(tmp_path)
    (folder / name).unlink()
    code, output, _figures = run(folder, capsys)
    assert code == 1 and "compare: error: no" in output


GARBLED = [
    ("ngspice.json", lambda text: text[:-5], "is garbled"),
    ("ngspice.json", lambda text: text.replace('"delay_ns": 0.9', '"delay_ns": "fast"'), "not a finite number"),
    ("ngspice.json", lambda text: text.replace('"delay_ns": 0.9', '"delay_ns": NaN'), "not a finite number"),
    ("ngspice.json", lambda text: text.replace('"output": "q"', '"output": "r"', 1), "did not report"),
    ("ngspice.json", lambda text: text.replace('"load_pf": 0.01', '"load_pf": 0.02', 1), "load_pf"),
    ("ngspice.json", lambda text: text.replace('"corner": "tt_025C_1v80"', '"corner": "nocorner"'), "ngspice ran"),
    ("ngspice.json", lambda text: text.replace('"ngspice": "ngspice-45", ', ""), "ngspice version"),
    ("ngspice.json", lambda text: text.replace('"seed": 18', '"seed": 18.5'), "no whole numbers"),
    ("power.sta", lambda text: text.replace("Total ", "Totals"), "one Total row"),
    ("power.sta", lambda text: text + text.splitlines()[-1] + "\n", "found 2"),
    ("power.sta", lambda text: re.sub(r"^(Total\s+)\S+", r"\g<1>9.9e-03", text, flags=re.M), "add up"),
    ("tt_025C_3v30.excited.paths", lambda text: text.replace("pin a rise", "pin a rose"), "unparsed line"),
    ("tiny.v", lambda text: text.replace("// Tied to 0: t", "// Tied to 0: u"), "where the netlist ties u"),
]


@pytest.mark.parametrize("name, change, message", GARBLED)
def test_garbled_input_fails(tmp_path, capsys, name, change, message):
    print(f"checking that a garbled {name} fails with {message!r}")
    folder = write_case(tmp_path)
    (folder / name).write_text(change((folder / name).read_text()))
    code, output, _figures = run(folder, capsys)
    assert code == 1 and message in output


def test_output_that_ngspice_left_out_fails(tmp_path, capsys):
    print("checking that an output with no ngspice measurement fails")
    folder = write_case(tmp_path)
    results = json.loads((folder / "ngspice.json").read_text())
    results["timing"][1]["paths"] = [path for path in results["timing"][1]["paths"] if path["output"] != "q"]
    (folder / "ngspice.json").write_text(json.dumps(results))
    code, output, _figures = run(folder, capsys)
    assert code == 1 and "no slowest path to q" in output

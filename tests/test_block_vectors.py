"""Block logic model, path reports and vector pair tests"""

import re
from pathlib import Path

import pytest

from ahv.block import logic, paths, vectors

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "block_compare"
MODELS = ROOT / "verilog"

SETTINGS = "corner tt_025C_3v30\nopenroad 26Q2\ninput_transition_ns 0.1\nload_pf 0.01\n"


def report_text(*blocks, settings=SETTINGS):
    return settings + "".join(blocks)


def path_block(kind, output, points, arrival=None):
    """Return the lines of one path: points are (pin, edge, arrival in ns)."""
    arrival = points[-1][2] if arrival is None else arrival
    lines = [f"path {kind} {output} {arrival:.6f}"]
    lines += [f"pin {pin} {edge} {time:.6f}" for pin, edge, time in points]
    return "\n".join(lines + ["end", ""])


# Slowest path to s through X1 and SUM, and to co through X1, CARRY and the half adder's COUT
SUM_PATH = [("a", "fall", 0.0), ("drv_a/A", "fall", 0.001), ("drv_a/Y", "rise", 0.1), ("cmp/X1", "rise", 0.101),
            ("cmp/SUM", "rise", 0.6), ("inv_s/A", "rise", 0.601), ("inv_s/Y", "fall", 0.7), ("s", "fall", 0.701)]
CARRY_PATH = [("a", "fall", 0.0), ("drv_a/A", "fall", 0.001), ("drv_a/Y", "rise", 0.1), ("cmp/X1", "rise", 0.101),
              ("cmp/CARRY", "rise", 0.5), ("ha/A", "rise", 0.501), ("ha/COUT", "rise", 0.8), ("co", "rise", 0.801)]

def full_report(folder, sum_path=SUM_PATH):
    text = report_text(path_block("max", "s", sum_path), path_block("min", "s", sum_path),
                       path_block("max", "co", CARRY_PATH), path_block("min", "co", CARRY_PATH),
                       "none max hs\nnone min hs\n")
    path = folder / "tt_025C_3v30.paths"
    path.write_text(text)
    return path


@pytest.fixture
def chain():
    return logic.read_block(CASES / "chain.v", MODELS)


# Logic model

def test_chain_model_follows_the_cell_functions(chain):
    print("checking the chain's levels against the cell functions for every input vector")
    for number in range(16):
        a, b, c, d = (number >> 3) & 1, (number >> 2) & 1, (number >> 1) & 1, number & 1
        levels = logic.evaluate(chain, {"a": a, "b": b, "c": c, "d": d})
        ones = (1 - a) + (1 - b) + (1 - c)
        assert levels["s"] == 1 - (ones & 1)
        carry = 1 if ones >= 2 else 0
        assert levels["hs"] == carry ^ d
        assert levels["co"] == carry & d


def test_cone_of_an_output(chain):
    print("checking the inputs that reach co")
    assert logic.cone(chain, "co") == {"a", "b", "c", "d"}
    assert logic.cone(chain, "s") == {"a", "b", "c"}


def test_undriven_net_fails(tmp_path):
    print("checking that an input on a net nothing drives fails")
    netlist = tmp_path / "chain.v"
    netlist.write_text((CASES / "chain.v").read_text().replace(".B(d)", ".B(dd)"))
    with pytest.raises(logic.LogicError, match="dd, which nothing drives"):
        logic.read_block(netlist, MODELS)


def test_two_drivers_fail(tmp_path):
    print("checking that a net with two drivers fails")
    netlist = tmp_path / "chain.v"
    netlist.write_text((CASES / "chain.v").read_text().replace(".Y(cn)", ".Y(bn)").replace(".X3(cn)", ".X3(bn)"))
    with pytest.raises(logic.LogicError, match="net bn has two drivers"):
        logic.read_block(netlist, MODELS)


def test_loop_fails(tmp_path):
    print("checking that a combinational loop fails")
    netlist = tmp_path / "chain.v"
    netlist.write_text((CASES / "chain.v").read_text().replace(".A(a), .Y(an)", ".A(s), .Y(an)"))
    with pytest.raises(logic.LogicError, match="form a loop"):
        logic.read_block(netlist, MODELS)


def test_cell_without_model_fails(tmp_path):
    print("checking that a cell with no Verilog model fails")
    netlist = tmp_path / "chain.v"
    netlist.write_text((CASES / "chain.v").read_text().replace("ahv_inv_1 inv_s", "ahv_nokit_1 inv_s"))
    with pytest.raises(logic.LogicError, match="no logic model of ahv_nokit_1"):
        logic.read_block(netlist, MODELS)


# Path reports

def test_report_reads_paths_and_unreached(tmp_path):
    print("reading a path report with two outputs and an unreached one")
    report = paths.read_paths(full_report(tmp_path))
    assert (report.corner, report.openroad, report.input_transition, report.load) == \
        ("tt_025C_3v30", "26Q2", 0.1, 0.01)
    assert sorted(report.paths) == [("max", "co"), ("max", "s"), ("min", "co"), ("min", "s")]
    assert report.unreached == {("max", "hs"), ("min", "hs")}
    assert report.paths[("max", "s")].arrival == pytest.approx(0.701)
    assert [point.pin for point in report.paths[("max", "co")].points][-2:] == ["ha/COUT", "co"]


def test_missing_report_fails(tmp_path):
    print("checking that a missing report fails")
    with pytest.raises(paths.PathError, match="no path report"):
        paths.read_paths(tmp_path / "tt_025C_3v30.paths")


@pytest.mark.parametrize("broken, message", [
    (lambda text: text.replace("pin cmp/SUM rise 0.600000", "pin cmp/SUM rise 0.6x"), "unparsed line inside"),
    (lambda text: text.replace("load_pf 0.01\n", ""), "no load_pf line"),
    (lambda text: text.replace("none min hs\n", ""), "output hs has no min line"),
    (lambda text: text.replace("path max s 0.701000", "path max s 0.801000"), "arrives at 0.801"),
    (lambda text: text + "junk line\n", "unparsed line"),
    (lambda text: text.replace("none max hs\nnone min hs\n", "path max hs 0.1\npin a fall 0\n"), "has no end line"),
    (lambda text: text.replace("pin a fall 0.000000\npin drv_a/A fall 0.001000\npin drv_a/Y rise 0.100000\n"
                               "pin cmp/X1 rise 0.101000\npin cmp/SUM", "pin drv_a/A fall 0.001000\n"
                               "pin drv_a/Y rise 0.100000\npin cmp/X1 rise 0.101000\npin cmp/SUM", 1),
     "starts at drv_a/A"),
    (lambda text: text.replace("none max hs", "none max s"), "a second max path to s"),
])
def test_garbled_report_fails(tmp_path, broken, message):
    print(f"checking that a garbled report fails with {message!r}")
    path = full_report(tmp_path)
    path.write_text(broken(path.read_text()))
    with pytest.raises(paths.PathError, match=re.escape(message)):
        paths.read_paths(path)


# Vector pairs

def test_sum_path_pairs_are_the_two_side_states(chain, tmp_path):
    print("finding the pairs that excite a falling a through X1 to a rising SUM")
    report = paths.read_paths(full_report(tmp_path))
    pairs = vectors.exciting_pairs(chain, report.paths[("max", "s")])
    # SUM rises with X1 only where X2 and X3 agree, so b and c are both 0 or both 1; d reaches no stage
    assert [pair.before for pair in pairs] == [{"a": 1, "b": 1, "c": 1, "d": 0}, {"a": 1, "b": 0, "c": 0, "d": 0}]
    assert [[level for _label, _pin, level in pair.side] for pair in pairs] == [[0, 0], [1, 1]]
    assert all(pair.start == "a" and pair.edge == "fall" for pair in pairs)


def test_carry_path_pairs_hold_the_half_adder_side(chain, tmp_path):
    print("finding the pairs that excite a falling a through CARRY and COUT")
    report = paths.read_paths(full_report(tmp_path))
    pairs = vectors.exciting_pairs(chain, report.paths[("max", "co")])
    # CARRY follows X1 where X2 and X3 differ, and COUT rises with A only where B (d) is 1
    befores = sorted(tuple(sorted(pair.before.items())) for pair in pairs)
    assert befores == [(("a", 1), ("b", 0), ("c", 1), ("d", 1)), (("a", 1), ("b", 1), ("c", 0), ("d", 1))]


def test_path_with_impossible_edges_fails(chain, tmp_path):
    print("checking that a path whose edges no change can give fails")
    wrong = [point if point[0] not in ("inv_s/Y", "s") else (point[0], "rise", point[2]) for point in SUM_PATH]
    report = paths.read_paths(full_report(tmp_path, wrong))
    with pytest.raises(vectors.VectorError, match="both rises and falls|no single-input change"):
        vectors.exciting_pairs(chain, report.paths[("max", "s")])


def test_side_input_that_moves_with_the_path_is_refused(tmp_path):
    print("checking that a change which also moves a side input of a stage excites no path")
    block = logic.read_block(CASES / "reconverge.v", MODELS)
    carry = [("a", "fall", 0.0), ("drv_a1/A", "fall", 0.001), ("drv_a1/Y", "rise", 0.1), ("cmp/X1", "rise", 0.101),
             ("cmp/CARRY", "rise", 0.5), ("co", "rise", 0.501)]
    path = tmp_path / "tt_025C_3v30.paths"
    path.write_text(report_text(path_block("max", "co", carry), path_block("min", "co", carry),
                                "none max s\nnone min s\n"))
    # With b high, X3 is 0 and CARRY rises as a falls, but X2 rises with X1, so the arc is not X1's alone
    with pytest.raises(vectors.VectorError, match="no single-input change at a"):
        vectors.exciting_pairs(block, paths.read_paths(path).paths[("max", "co")])


def test_path_through_an_unknown_instance_fails(chain, tmp_path):
    print("checking that a path through an instance the netlist lacks fails")
    wrong = [(pin.replace("inv_s", "inv_x"), edge, time) for pin, edge, time in SUM_PATH]
    report = paths.read_paths(full_report(tmp_path, wrong))
    with pytest.raises(vectors.VectorError, match="no instance inv_x"):
        vectors.exciting_pairs(chain, report.paths[("max", "s")])


# Power sequence and its VCD

def test_power_sequence_is_fixed_by_its_seed(chain):
    print("drawing the power sequence twice with one seed and once with another")
    first = vectors.power_sequence(chain, 5, 18)
    assert len(first) == 6
    assert first == vectors.power_sequence(chain, 5, 18)
    assert first != vectors.power_sequence(chain, 5, 19)
    with pytest.raises(vectors.VectorError):
        vectors.power_sequence(chain, 0, 18)


def test_vcd_counts_each_change_and_aliases_pins(chain, tmp_path):
    print("writing a VCD of three vectors and counting its changes")
    sequence = [{"a": 0, "b": 0, "c": 0, "d": 0}, {"a": 1, "b": 0, "c": 0, "d": 0}, {"a": 1, "b": 0, "c": 0, "d": 1}]
    path = tmp_path / "power.vcd"
    vectors.write_vcd(chain, sequence, 2500, path)
    text = path.read_text()
    header, body = text.split("$enddefinitions $end")
    codes = {name: code for code, name in re.findall(r"\$var wire 1 (\S+) (\S+) \$end", header.split("$scope")[1])}
    # CARRY stays 1, as two of the driven inputs are high throughout, so co and hs follow d, and s follows a
    changes = {name: len(re.findall(rf"^[01]{re.escape(code)}$", body, re.M)) - 1 for name, code in codes.items()}
    assert changes["a"] == 1 and changes["d"] == 1 and changes["s"] == 1 and changes["hs"] == 1
    assert changes["co"] == 1
    assert changes["b"] == 0 and changes["cyn"] == 0
    assert re.findall(r"^#(\d+)$", body, re.M) == ["0", "2500", "5000", "7500"]
    cmp_scope = header.split("$scope module cmp $end")[1].split("$upscope")[0]
    assert f"$var wire 1 {codes['an']} X1 $end" in cmp_scope


# Several slowest paths to one output

def test_several_slowest_paths_kept_slowest_first(tmp_path):
    wrong = [(pin, "rise" if pin in ("inv_s/Y", "s") else edge, time * 0.9 / 0.701) for pin, edge, time in SUM_PATH]
    text = report_text(path_block("max", "s", wrong), path_block("max", "s", SUM_PATH),
                       path_block("min", "s", SUM_PATH), path_block("max", "co", CARRY_PATH),
                       path_block("min", "co", CARRY_PATH))
    (tmp_path / "two.paths").write_text(text)
    print("checking two max paths to s, 0.9 ns then 0.701 ns")
    report = paths.read_paths(tmp_path / "two.paths")
    assert [timed.arrival for timed in report.choices[("max", "s")]] == pytest.approx([0.9, 0.701])
    assert report.paths[("max", "s")].arrival == pytest.approx(0.9)

    print("checking the same two paths in the other order, which are taken slowest first all the same")
    text = report_text(path_block("max", "s", SUM_PATH), path_block("max", "s", wrong),
                       path_block("min", "s", SUM_PATH), path_block("max", "co", CARRY_PATH),
                       path_block("min", "co", CARRY_PATH))
    (tmp_path / "two.paths").write_text(text)
    report = paths.read_paths(tmp_path / "two.paths")
    assert [timed.arrival for timed in report.choices[("max", "s")]] == pytest.approx([0.9, 0.701])
    assert report.paths[("max", "s")].arrival == pytest.approx(0.9)

    print("checking that a second min path to s fails")
    text = report_text(path_block("max", "s", SUM_PATH), path_block("min", "s", SUM_PATH),
                       path_block("min", "s", SUM_PATH), path_block("max", "co", CARRY_PATH),
                       path_block("min", "co", CARRY_PATH))
    (tmp_path / "two.paths").write_text(text)
    with pytest.raises(paths.PathError, match="a second min path to s"):
        paths.read_paths(tmp_path / "two.paths")


def test_excited_path_is_the_slowest_that_one_change_excites(chain, tmp_path):
    from ahv.block import bench
    wrong = [(pin, "rise" if pin in ("inv_s/Y", "s") else edge, time * 0.9 / 0.701) for pin, edge, time in SUM_PATH]
    text = report_text(path_block("max", "s", wrong), path_block("max", "s", SUM_PATH),
                       path_block("min", "s", SUM_PATH), path_block("max", "co", CARRY_PATH),
                       path_block("min", "co", CARRY_PATH))
    (tmp_path / "two.paths").write_text(text)
    print("checking that the slower path of impossible edges gives way to the 0.701 ns one")
    report = bench.excitable(chain, paths.read_paths(tmp_path / "two.paths"))
    assert report.paths[("max", "s")].arrival == pytest.approx(0.701)
    assert report.paths[("max", "co")].arrival == pytest.approx(0.801)

    print("checking that two excitable paths give the slower one")
    slower = [(pin, edge, time * 1.1) for pin, edge, time in SUM_PATH]
    text = report_text(path_block("max", "s", slower), path_block("max", "s", SUM_PATH),
                       path_block("min", "s", SUM_PATH), path_block("max", "co", CARRY_PATH),
                       path_block("min", "co", CARRY_PATH))
    (tmp_path / "two.paths").write_text(text)
    report = bench.excitable(chain, paths.read_paths(tmp_path / "two.paths"))
    assert report.paths[("max", "s")].arrival == pytest.approx(0.701 * 1.1)

    print("checking that written and read again, the report keeps its paths")
    paths.write_paths(report, tmp_path / "again.paths")
    again = paths.read_paths(tmp_path / "again.paths")
    assert again.paths == report.paths and again.unreached == report.unreached

    print("checking an output with no excitable path, which must fail")
    text = report_text(path_block("max", "s", wrong), path_block("min", "s", SUM_PATH),
                       path_block("max", "co", CARRY_PATH), path_block("min", "co", CARRY_PATH))
    (tmp_path / "two.paths").write_text(text)
    with pytest.raises(bench.BenchError, match="none of the 1 slowest paths to s"):
        bench.excitable(chain, paths.read_paths(tmp_path / "two.paths"))

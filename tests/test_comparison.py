"""Comparison report tests"""

import json
import os
import re
import shutil
from pathlib import Path

import pytest

from ahv.characterise.setup import corners, header, read_config, spice_options
from ahv.characterise.simulate import run_ngspice
from ahv.views import comparison

import liberty_case

ROOT = Path(__file__).resolve().parents[1]
REFERENCE = ROOT / "build" / "reference" / "hd_reference__tt_025C_1v80.lib"
KIT = Path(os.environ.get("PDK_ROOT", "/nokit")) / "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"


def reports(folder, area=True, partial=False):
    """Write tiny reports of both runs; return their paths."""
    own = {"name": "ahv", "version": "9.9z", "verdict": "OPEN", "not_run": ["goals"] if partial else [],
           "figures": {"ahv_cmp32_1.area_um2": 33.2112} if area else {},
           "checks": {"liberty": {"status": "pass"}, "arcs": {"status": "pass"}}}
    kit = {"name": "hd_reference", "version": "9.9z", "verdict": "PASS", "not_run": [],
           "figures": {"kit_median_error_tt_025C_1v80_extracted_pct": 7.15},
           "checks": {"reference": {"status": "pass"}, "arcs": {"status": "pass"}}}
    paths = folder / "ahv.json", folder / "hd_reference.json"
    for path, report in zip(paths, (own, kit)):
        path.write_text(json.dumps(report))
    return paths


def write(folder, library=ROOT / "lib", cells=("ahv_cmp32_1",), **changes):
    own, kit = reports(folder, **changes)
    assert REFERENCE.is_file(), f"no {REFERENCE}: run make reference first"
    return comparison.comparison(own, kit, library, REFERENCE, KIT, list(cells))


def test_report_is_written(tmp_path):
    print("checking a report from good inputs")
    text = write(tmp_path)
    assert "ahv_cmp32_1 beside sky130_fd_sc_hd__fa_1" in text
    assert "verdict OPEN" in text and "a median of 7.2% apart" in text


def test_missing_liberty_fails(tmp_path):
    print("checking a library folder with no Liberty")
    with pytest.raises(comparison.ComparisonError, match="no Liberty file"):
        write(tmp_path, library=tmp_path)


def test_absent_cell_fails(tmp_path, monkeypatch):
    print("checking a cell that the Liberty does not hold, and one with no kit cell")
    monkeypatch.setitem(comparison.PAIRS, "nokit_fa_1", comparison.PAIRS["ahv_fa_1"])
    with pytest.raises(comparison.ComparisonError, match="holds 0 cells nokit_fa_1"):
        write(tmp_path, cells=("nokit_fa_1",))
    with pytest.raises(comparison.ComparisonError, match="no kit cell"):
        write(tmp_path, cells=("ahv_inv_1",))


def test_garbled_table_fails(tmp_path):
    library = tmp_path / "lib"
    library.mkdir()
    for path in (ROOT / "lib").glob("ahv__*.lib"):
        shutil.copy(path, library / path.name)
    path = library / "ahv__tt_025C_3v30.lib"
    text = path.read_text()
    start = text.index('"', text.index("values", text.index('cell ("ahv_cmp32_1")'))) + 1
    path.write_text(text[:start] + "nokit, " + text[start:])
    print("checking a Liberty with a garbled table")
    with pytest.raises(comparison.ComparisonError):
        write(tmp_path, library=library)


def test_report_without_the_runs_figures_fails(tmp_path):
    print("checking a report without the area figure, and a partial run")
    with pytest.raises(comparison.ComparisonError, match="no figure ahv_cmp32_1.area_um2"):
        write(tmp_path, area=False)
    with pytest.raises(comparison.ComparisonError, match="partial run"):
        write(tmp_path, partial=True)
    print("checking a report that is not there")
    with pytest.raises(comparison.ComparisonError, match="no sign-off report"):
        comparison.read_report(tmp_path / "nokit.json", "ahv")


def test_delay_in_a_fresh_run(tmp_path):
    """Hold X1 to SUM of ahv_cmp32_1 at the report's slew and load against a fresh ngspice run."""
    config = read_config("signoff/ahv.toml", ROOT)
    corner = [item for item in corners(config) if item.name == "tt_025C_3v30"][0]
    text = write(tmp_path)
    row = re.search(r"^X1 to SUM \(A to SUM\)\s+rise delay \(ps\)\s+(\d+)", text, re.M)
    rise = float(row.group(1))
    fall = float(re.search(r"fall delay \(ps\)\s+(\d+)", text[row.end():]).group(1))

    # Every side state and edge of X1, with both outputs loaded as the characteriser loads them
    netlist = ROOT / "build" / "extracted" / "ahv_cmp32_1.spice"
    assert netlist.is_file(), "no extracted ahv_cmp32_1: run make lib first"
    vdd = corner.vdd
    ramp = comparison.SLEW / 0.6
    found = {"rise": [], "fall": []}
    for x2 in (0, 1):
        for x3 in (0, 1):
            for edge in ("rise", "fall"):
                low, high = (0, vdd) if edge == "rise" else (vdd, 0)
                sum_edge = edge if (x2 ^ x3) == 0 else ("fall" if edge == "rise" else "rise")
                deck = ["ahv_cmp32_1 X1 to SUM, second simulation"] + header(corner, spice_options(config))
                deck += [f".include {netlist}", "xdut x1 x2 x3 sum carry vpwr 0 ahv_cmp32_1",
                         f"vpwr vpwr 0 {vdd}",
                         f"vx1 x1 0 pwl(0 {low} 0.2n {low} {0.2 + ramp}n {high})",
                         f"vx2 x2 0 {vdd * x2}", f"vx3 x3 0 {vdd * x3}",
                         f"csum sum 0 {comparison.LOAD}p", f"ccarry carry 0 {comparison.LOAD}p",
                         ".control", "set num_threads=1", "tran 1p 5n",
                         f"meas tran delay trig v(x1) val={vdd / 2} {edge}=1 targ v(sum) val={vdd / 2} {sum_edge}=1",
                         "print delay", ".endc", ".end", ""]
                log = run_ngspice("\n".join(deck), tmp_path / f"{x2}{x3}{edge}", "run", "second simulation")
                found[sum_edge].append(float(re.search(r"^delay\s*=\s*(\S+)", log, re.M).group(1)) * 1e12)
    print(f"checking X1 to SUM: report {rise:.0f} and {fall:.0f} ps, fresh run {max(found['rise']):.1f} "
          f"and {max(found['fall']):.1f} ps")
    assert max(found["rise"]) == pytest.approx(rise, rel=0.05)
    assert max(found["fall"]) == pytest.approx(fall, rel=0.05)


# Made-up pair: ahv_ha_1 at both library corners beside the kit's half adder, whose full adder and
# buffers only have to be there. A timing group gives cell_rise, cell_fall, rise_transition and fall_transition (ns),
# and an arc's energy is its rise and fall power (pJ).
OWN = {
    "tt_025C_3v30": (30.03, 0.062, {
        ("A", "SUM"): ([(0.45, 0.30, 0.15, 0.10), (0.35, 0.40, 0.12, 0.18)], (0.12, 0.09)),
        ("B", "SUM"): ([(0.25, 0.60, 0.11, 0.20), (0.28, 0.50, 0.13, 0.16)], (0.06, 0.18))}),
    "tt_025C_1v80": (30.03, 0.021, {
        ("A", "SUM"): ([(0.90, 0.60, 0.30, 0.20), (0.70, 0.80, 0.25, 0.35)], (0.040, 0.030)),
        ("B", "SUM"): ([(0.50, 1.20, 0.22, 0.40), (0.55, 1.00, 0.26, 0.32)], (0.020, 0.060))}),
}
KIT_CHARACTERISED = (12.51, 0.0034, {
    ("A", "SUM"): ([(0.40, 0.25, 0.09, 0.07)], (0.010, 0.015)),
    ("B", "SUM"): ([(0.30, 0.35, 0.08, 0.10)], (0.020, 0.010))})
KIT_PUBLISHED = (12.51, 0.0029, {
    ("A", "SUM"): ([(0.38, 0.27, 0.09, 0.07)], (0.0, 0.0)),
    ("B", "SUM"): ([(0.31, 0.33, 0.08, 0.10)], (0.0, 0.0))})
GAP = 4.26

# The kit's other cells, with their made-up areas and leakage and no arc
KIT_OTHERS = [("sky130_fd_sc_hd__fa_1", 20.02, 0.0041), ("sky130_fd_sc_hd__buf_1", 3.75, 0.0012),
              ("sky130_fd_sc_hd__buf_4", 7.51, 0.0025)]

# Hand figures of the made-up pair: the slowest arc is B to SUM falling for ahv_ha_1 and A to SUM
# rising for the kit cell, and the energies are every arc's rise plus fall, added up
HAND_RATIOS = {
    "area": 30.03 / 12.51,
    "slowest tt_025C_1v80": 1.20 / 0.40,
    "energy tt_025C_1v80": (0.040 + 0.030 + 0.020 + 0.060) / (0.010 + 0.015 + 0.020 + 0.010),
    "slowest tt_025C_3v30": 0.60 / 0.40,
    "energy tt_025C_3v30": (0.12 + 0.09 + 0.06 + 0.18) / (0.010 + 0.015 + 0.020 + 0.010),
}

# Table rows as written: ahv_ha_1 at tt_025C_3v30 and tt_025C_1v80, the kit cell characterised and
# published; the slew is the slower edge of either sense, and there is no published slew or energy
HAND_ROWS = {
    "A to SUM (A to SUM)": {"rise delay (ps)": ["450", "900", "400", "380"],
                            "fall delay (ps)": ["400", "800", "250", "270"],
                            "output slew (ps)": ["180", "350", "90"],
                            "rise plus fall energy (fJ)": ["210.0", "70.0", "25.0"]},
    "B to SUM (B to SUM)": {"rise delay (ps)": ["280", "550", "300", "310"],
                            "fall delay (ps)": ["600", "1200", "350", "330"],
                            "output slew (ps)": ["200", "400", "100"],
                            "rise plus fall energy (fJ)": ["240.0", "80.0", "30.0"]},
    "cell": {"leakage, mean of the states (pW)": ["62.0", "21.0", "3.4"]},
}


def reverse(arcs):
    """Return the arcs in the other order, each with its senses, and rise and fall, swapped."""
    return {key: ([(fall, rise, fall_slew, rise_slew) for rise, fall, rise_slew, fall_slew in reversed(timings)],
                  energy[::-1])
            for key, (timings, energy) in reversed(arcs.items())}


def made_up_pair(folder, reversed_order=False, drop=None):
    """Write the made-up Liberty files and reports; return the comparison's command-line arguments."""
    def arcs(figures):
        return reverse(figures) if reversed_order else figures

    folder.mkdir(exist_ok=True)
    (folder / "lib").mkdir(exist_ok=True)
    for corner, (area, leakage, figures) in OWN.items():
        cell = liberty_case.cell("ahv_ha_1", area, leakage, arcs(figures))
        (folder / "lib" / f"ahv__{corner}.lib").write_text(liberty_case.library(f"ahv__{corner}", [cell]))
    for name, (area, leakage, figures) in (("characterised", KIT_CHARACTERISED), ("published", KIT_PUBLISHED)):
        cells = [liberty_case.cell(*other, {}) for other in KIT_OTHERS]
        cells.append(liberty_case.cell("sky130_fd_sc_hd__ha_1", area, leakage, arcs(figures)))
        (folder / f"{name}.lib").write_text(liberty_case.library(name, cells))

    # Reports with a distinct status for every check, so that none can stand in for another
    own = {"name": "ahv", "version": "9.9z", "verdict": "OPEN", "not_run": [],
           "figures": {"ahv_ha_1.area_um2": 30.03},
           "checks": {"liberty": {"status": "pass"}, "arcs": {"status": "open"}}}
    kit = {"name": "hd_reference", "version": "9.9z", "verdict": "OPEN", "not_run": [],
           "figures": {"kit_median_error_tt_025C_1v80_extracted_pct": GAP},
           "checks": {"reference": {"status": "open"}, "arcs": {"status": "pass"}}}
    reports_by_name = {"ahv": own, "hd_reference": kit}
    if drop:
        name, section, key, value = drop
        if value is None:
            del reports_by_name[name][section][key]
        else:
            reports_by_name[name][section][key] = value
    for name, report in reports_by_name.items():
        (folder / f"{name}.json").write_text(json.dumps(report))
    return [str(folder / "ahv.json"), str(folder / "hd_reference.json"), str(folder / "characterised.lib"),
            str(folder / "published.lib"), str(folder / "comparison.rst"), "--lib", str(folder / "lib"),
            "--cells", "ahv_ha_1"]


def written(arguments):
    """Run the comparison as the command line does; return its text."""
    assert comparison.main(arguments) == 0
    return Path(arguments[4]).read_text()


@pytest.mark.parametrize("reversed_order", [False, True], ids=["as written", "reversed"])
def test_ratios_against_hand_figures(tmp_path, reversed_order):
    order = "arcs, senses and edges reversed" if reversed_order else "arcs as written"
    print(f"checking the area, slowest-arc and energy ratios of a made-up pair, {order}")
    text = written(made_up_pair(tmp_path, reversed_order))
    found = re.search(r"ahv_ha_1 takes (\S+) times the area of sky130_fd_sc_hd__ha_1\. At tt_025C_1v80, where "
                      r"both run, its slowest arc is (\S+) times as slow as the kit cell's, and its arcs' energy, "
                      r"added up, is (\S+) times as large\. At tt_025C_3v30, .* the ratios are (\S+) and (\S+)\.",
                      text)
    assert found, "the report has no ratios of ahv_ha_1"
    names = ["area", "slowest tt_025C_1v80", "energy tt_025C_1v80", "slowest tt_025C_3v30", "energy tt_025C_3v30"]
    for name, value in zip(names, found.groups()):
        print(f"  {name}: report {value}, hand {HAND_RATIOS[name]:.2f}")
        assert value == f"{HAND_RATIOS[name]:.2f}", f"{name} ratio"

    rows = {line.split()[0]: re.split(r"\s{2,}", line.strip()) for line in text.splitlines()
            if line.startswith(("ahv_ha_1  ", "sky130_fd_sc_hd__"))}
    hand = ["ahv_ha_1", "30.03", f"{HAND_RATIOS['area']:.2f} of sky130_fd_sc_hd__ha_1"]
    print(f"  area table: report {' '.join(rows['ahv_ha_1'][1:])}, hand {' '.join(hand[1:])}")
    assert rows["ahv_ha_1"] == hand, "area table row of ahv_ha_1"
    assert rows["sky130_fd_sc_hd__ha_1"] == ["sky130_fd_sc_hd__ha_1", "12.51"]
    assert rows["sky130_fd_sc_hd__fa_1"] == ["sky130_fd_sc_hd__fa_1", "20.02"]
    assert rows["sky130_fd_sc_hd__buf_1"] == ["sky130_fd_sc_hd__buf_1", "3.75"]
    assert rows["sky130_fd_sc_hd__buf_4"] == ["sky130_fd_sc_hd__buf_4", "7.51"]


@pytest.mark.parametrize("reversed_order", [False, True], ids=["as written", "reversed"])
def test_pair_table_against_hand_figures(tmp_path, reversed_order):
    print(f"checking every figure of the made-up pair's table, {'reversed' if reversed_order else 'as written'}")
    lines = written(made_up_pair(tmp_path, reversed_order)).splitlines()
    for arc, figures in HAND_ROWS.items():
        start = [index for index, line in enumerate(lines) if line.startswith(arc + "  ")]
        assert len(start) == 1, f"the report has {len(start)} rows of {arc}"
        for offset, (name, hand) in enumerate(figures.items()):
            fields = re.split(r"\s{2,}", lines[start[0] + offset].strip())
            if offset == 0:
                fields = fields[1:]
            if reversed_order and name.endswith("delay (ps)"):
                hand = figures["fall delay (ps)" if name.startswith("rise") else "rise delay (ps)"]
            print(f"  {arc}, {name}: report {' '.join(fields[1:])}, hand {' '.join(hand)}")
            assert fields == [name, *hand]


@pytest.mark.parametrize("drop, message", [
    (("ahv", "checks", "liberty", None), "the report of ahv has no liberty check"),
    (("ahv", "checks", "arcs", None), "the report of ahv has no arcs check"),
    (("ahv", "checks", "arcs", {}), "the report of ahv has no arcs check"),
    (("hd_reference", "checks", "reference", None), "the report of hd_reference has no reference check"),
    (("hd_reference", "checks", "arcs", None), "the report of hd_reference has no arcs check"),
    (("hd_reference", "figures", "kit_median_error_tt_025C_1v80_extracted_pct", None),
     "the report of hd_reference has no figure kit_median_error_tt_025C_1v80_extracted_pct"),
    (("hd_reference", "figures", "kit_median_error_tt_025C_1v80_extracted_pct", "4.26"),
     "the report of hd_reference has no figure kit_median_error_tt_025C_1v80_extracted_pct"),
], ids=["no liberty", "no arcs", "arcs without status", "no reference", "no reference arcs", "no gap",
        "gap not a number"])
def test_missing_check_or_gap_fails(tmp_path, capsys, drop, message):
    with capsys.disabled():
        print(f"checking a {drop[0]} report with {drop[2]} missing or garbled")
    arguments = made_up_pair(tmp_path, drop=drop)
    with pytest.raises(comparison.ComparisonError, match=message):
        comparison.comparison(arguments[0], arguments[1], arguments[6], arguments[2], arguments[3],
                              ["ahv_ha_1"])
    assert comparison.main(arguments) == 1
    assert message in capsys.readouterr().err
    assert not Path(arguments[4]).exists()


def test_checks_and_gap_stated(tmp_path):
    print("checking that the report names every check's status and the gap to the kit's tables")
    text = written(made_up_pair(tmp_path))
    assert "Where the figures come from\n---------------------------\n" in text
    assert "whose liberty and arcs checks gave pass and open." in text
    assert "whose reference and arcs checks gave open and pass." in text
    assert "lie a median of 4.3% apart" in text


@pytest.mark.parametrize("side, change, message", [
    ("tt_025C_1v80", "drop", "ahv_ha_1 at tt_025C_1v80 has no arc B to SUM"),
    ("tt_025C_1v80", "add", "ahv_ha_1 at tt_025C_1v80 has the arc A to COUT as well"),
    ("characterised", "drop", "sky130_fd_sc_hd__ha_1 has no arc B to SUM"),
    ("characterised", "add", "sky130_fd_sc_hd__ha_1 has the arc A to COUT as well"),
    ("published", "drop", "sky130_fd_sc_hd__ha_1 in the kit's own Liberty has no arc B to SUM"),
])
def test_arcs_apart_fail(tmp_path, side, change, message):
    print(f"checking a made-up pair whose {side} Liberty has {'one arc less' if change == 'drop' else 'one arc more'}")
    arguments = made_up_pair(tmp_path)
    area, leakage, figures = {**OWN, "characterised": KIT_CHARACTERISED, "published": KIT_PUBLISHED}[side]
    figures = dict(figures)
    if change == "drop":
        del figures[("B", "SUM")]
    else:
        figures[("A", "COUT")] = figures[("A", "SUM")]
    if side in OWN:
        path = tmp_path / "lib" / f"ahv__{side}.lib"
        cells = [liberty_case.cell("ahv_ha_1", area, leakage, figures)]
    else:
        path = tmp_path / f"{side}.lib"
        cells = [liberty_case.cell(*other, {}) for other in KIT_OTHERS]
        cells.append(liberty_case.cell("sky130_fd_sc_hd__ha_1", area, leakage, figures))
    path.write_text(liberty_case.library(path.stem, cells))
    with pytest.raises(comparison.ComparisonError, match=message):
        comparison.comparison(arguments[0], arguments[1], arguments[6], arguments[2], arguments[3],
                              ["ahv_ha_1"])


# Made-up chain: ahv_cmp42_1 at both library corners beside two of the kit's full adders, the second
# taking the first one's SUM on CIN. The arcs to CARRY and COUT are slower than every arc to SUM, and the
# kit cell's CIN to COUT is its slowest arc, so that no pick may stray to another output or input.
QUAD_OWN = {
    "tt_025C_3v30": (89.87, 0.090, {
        ("X1", "SUM"): ([(0.70, 0.65, 0.2, 0.2), (0.60, 0.72, 0.2, 0.2)], (0.1, 0.1)),
        ("X2", "SUM"): ([(0.61, 0.80, 0.2, 0.2), (0.77, 0.66, 0.2, 0.2)], (0.1, 0.1)),
        ("X3", "SUM"): ([(0.75, 0.52, 0.2, 0.2), (0.50, 0.55, 0.2, 0.2)], (0.1, 0.1)),
        ("X4", "SUM"): ([(0.40, 0.35, 0.2, 0.2), (0.30, 0.38, 0.2, 0.2)], (0.1, 0.1)),
        ("CIN", "SUM"): ([(0.45, 0.41, 0.2, 0.2), (0.42, 0.44, 0.2, 0.2)], (0.1, 0.1)),
        ("X1", "CARRY"): ([(0.95, 0.90, 0.2, 0.2)], (0.1, 0.1)),
        ("X2", "COUT"): ([(0.99, 0.91, 0.2, 0.2)], (0.1, 0.1))}),
    "tt_025C_1v80": (89.87, 0.030, {
        ("X1", "SUM"): ([(2.10, 1.80, 0.5, 0.5), (1.70, 1.90, 0.5, 0.5)], (0.03, 0.03)),
        ("X2", "SUM"): ([(1.85, 1.95, 0.5, 0.5), (1.60, 1.75, 0.5, 0.5)], (0.03, 0.03)),
        ("X3", "SUM"): ([(1.50, 1.40, 0.5, 0.5), (2.00, 1.30, 0.5, 0.5)], (0.03, 0.03)),
        ("X4", "SUM"): ([(1.00, 0.90, 0.5, 0.5), (0.95, 0.85, 0.5, 0.5)], (0.03, 0.03)),
        ("CIN", "SUM"): ([(1.20, 1.10, 0.5, 0.5), (1.05, 1.15, 0.5, 0.5)], (0.03, 0.03)),
        ("X1", "CARRY"): ([(2.50, 2.40, 0.5, 0.5)], (0.03, 0.03))}),
}
QUAD_KIT = {
    "characterised": {
        ("A", "SUM"): ([(0.60, 0.50, 0.1, 0.1), (0.55, 0.58, 0.1, 0.1)], (0.01, 0.01)),
        ("B", "SUM"): ([(0.52, 0.66, 0.1, 0.1), (0.50, 0.62, 0.1, 0.1)], (0.01, 0.01)),
        ("CIN", "SUM"): ([(0.45, 0.47, 0.1, 0.1), (0.49, 0.44, 0.1, 0.1)], (0.01, 0.01)),
        ("A", "COUT"): ([(0.30, 0.80, 0.1, 0.1)], (0.01, 0.01)),
        ("B", "COUT"): ([(0.28, 0.70, 0.1, 0.1)], (0.01, 0.01)),
        ("CIN", "COUT"): ([(0.90, 0.40, 0.1, 0.1)], (0.01, 0.01))},
    "published": {
        ("A", "SUM"): ([(0.58, 0.49, 0.1, 0.1)], (0.0, 0.0)),
        ("B", "SUM"): ([(0.51, 0.63, 0.1, 0.1)], (0.0, 0.0)),
        ("CIN", "SUM"): ([(0.47, 0.43, 0.1, 0.1)], (0.0, 0.0)),
        ("A", "COUT"): ([(0.29, 0.78, 0.1, 0.1)], (0.0, 0.0)),
        ("B", "COUT"): ([(0.27, 0.69, 0.1, 0.1)], (0.0, 0.0)),
        ("CIN", "COUT"): ([(0.88, 0.39, 0.1, 0.1)], (0.0, 0.0))},
}
QUAD_AREA = 89.8656
KIT_AREA = 20.02

# Hand figures: the slowest arc to SUM is X2 to SUM at tt_025C_3v30 and X1 to SUM at tt_025C_1v80; the
# kit pair's path is B to SUM falling, then CIN to SUM rising
QUAD_HAND = {
    "area": QUAD_AREA / (2 * KIT_AREA),
    "path characterised": 0.66 + 0.49,
    "path published": 0.63 + 0.47,
    "ratio tt_025C_1v80": 2.10 / (0.66 + 0.49),
    "ratio tt_025C_3v30": 0.80 / (0.66 + 0.49),
}


def made_up_chain(folder, reversed_order=False, kit_changes=None, own_dropped=None):
    """Write the made-up Liberty files and reports of the chain; return the comparison's arguments."""
    def arcs(figures):
        return reverse(figures) if reversed_order else figures

    folder.mkdir(exist_ok=True)
    (folder / "lib").mkdir(exist_ok=True)
    for corner, (area, leakage, figures) in QUAD_OWN.items():
        figures = {key: value for key, value in figures.items() if key[1] != own_dropped}
        cell = liberty_case.cell("ahv_cmp42_1", area, leakage, arcs(figures))
        (folder / "lib" / f"ahv__{corner}.lib").write_text(liberty_case.library(f"ahv__{corner}", [cell]))
    for name, figures in QUAD_KIT.items():
        figures = {**figures, **(kit_changes or {}).get(name, {})}
        figures = {key: value for key, value in figures.items() if value is not None}
        cells = [liberty_case.cell("sky130_fd_sc_hd__fa_1", KIT_AREA, 0.0041, arcs(figures)),
                 liberty_case.cell("sky130_fd_sc_hd__ha_1", 12.51, 0.0034, {}),
                 *(liberty_case.cell(*other, {}) for other in KIT_OTHERS[1:])]
        (folder / f"{name}.lib").write_text(liberty_case.library(name, cells))
    own = {"name": "ahv", "version": "9.9z", "verdict": "OPEN", "not_run": [],
           "figures": {"ahv_cmp42_1.area_um2": QUAD_AREA},
           "checks": {"liberty": {"status": "pass"}, "arcs": {"status": "pass"}}}
    kit = {"name": "hd_reference", "version": "9.9z", "verdict": "PASS", "not_run": [],
           "figures": {"kit_median_error_tt_025C_1v80_extracted_pct": GAP},
           "checks": {"reference": {"status": "pass"}, "arcs": {"status": "pass"}}}
    for name, report in (("ahv", own), ("hd_reference", kit)):
        (folder / f"{name}.json").write_text(json.dumps(report))
    return [str(folder / "ahv.json"), str(folder / "hd_reference.json"), str(folder / "characterised.lib"),
            str(folder / "published.lib"), str(folder / "comparison.rst"), "--lib", str(folder / "lib"),
            "--cells", "ahv_cmp42_1"]


@pytest.mark.parametrize("reversed_order", [False, True], ids=["as written", "reversed"])
def test_chain_against_hand_figures(tmp_path, reversed_order):
    order = "arcs, senses and edges reversed" if reversed_order else "arcs as written"
    print(f"checking the 4:2 compressor beside two kit full adders, {order}")
    text = written(made_up_chain(tmp_path, reversed_order))
    rows = {line.split()[0]: re.split(r"\s{2,}", line.strip()) for line in text.splitlines()
            if line.startswith(("ahv_cmp42_1  ", "slowest path", "from  "))}

    hand = ["ahv_cmp42_1", "89.87", f"{QUAD_HAND['area']:.2f} of 2 sky130_fd_sc_hd__fa_1"]
    print(f"  area table: report {' '.join(rows['ahv_cmp42_1'][1:])}, hand {' '.join(hand[1:])}")
    assert rows["ahv_cmp42_1"] == hand

    hand = ["slowest path to SUM (ps)", "800", "2100", f"{QUAD_HAND['path characterised'] * 1000:.0f}",
            f"{QUAD_HAND['path published'] * 1000:.0f}"]
    print(f"  paths: report {' '.join(rows['slowest'][1:])}, hand {' '.join(hand[1:])}")
    assert rows["slowest"] == hand
    assert rows["from"] == ["from", "X2 to SUM", "X1 to SUM", "B to SUM, then CIN to SUM",
                            "B to SUM, then CIN to SUM"]

    found = re.search(r"ahv_cmp42_1 takes (\S+) times the area of 2 fa_1\. At tt_025C_1v80, its slowest "
                      r"arc to SUM is (\S+) times as slow as their slowest path to SUM, and at "
                      r"tt_025C_3v30, its own supply, (\S+) times as slow\.", text)
    assert found, "the report has no ratios of ahv_cmp42_1"
    for name, value in zip(["area", "ratio tt_025C_1v80", "ratio tt_025C_3v30"], found.groups()):
        print(f"  {name}: report {value}, hand {QUAD_HAND[name]:.2f}")
        assert value == f"{QUAD_HAND[name]:.2f}"


@pytest.mark.parametrize("side, change, message", [
    ("characterised", {("CIN", "SUM"): None}, "sky130_fd_sc_hd__fa_1 has no arc CIN to SUM"),
    ("published", {("A", "SUM"): None, ("B", "SUM"): None, ("CIN", "SUM"): None},
     "sky130_fd_sc_hd__fa_1 in the kit's own Liberty has no arc from any input to SUM"),
])
def test_chain_without_an_arc_fails(tmp_path, side, change, message):
    print(f"checking a chain whose {side} kit cell lacks {' '.join(' to '.join(key) for key in change)}")
    arguments = made_up_chain(tmp_path, kit_changes={side: change})
    with pytest.raises(comparison.ComparisonError, match=message):
        comparison.comparison(arguments[0], arguments[1], arguments[6], arguments[2], arguments[3],
                              ["ahv_cmp42_1"])
    assert comparison.main(arguments) == 1


def test_chain_without_own_arcs_to_sum_fails(tmp_path):
    print("checking a 4:2 Liberty whose arcs to SUM are all missing")
    arguments = made_up_chain(tmp_path, own_dropped="SUM")
    with pytest.raises(comparison.ComparisonError, match="ahv_cmp42_1 at tt_025C_3v30 has no arc from any input to SUM"):
        comparison.comparison(arguments[0], arguments[1], arguments[6], arguments[2], arguments[3],
                              ["ahv_cmp42_1"])

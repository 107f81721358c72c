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

"""hvi enclosure rule tests"""

import subprocess
from pathlib import Path

import gdstk

from ahv import tech
from ahv.cells import GENERATORS
from ahv.layout.layers import LAYERS

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "rules" / "hvi_enclosure.py"
WIDTH = 0.96
HEIGHT = tech.ROW_HEIGHT
FAILED = "diff/tap.22: {} of 'min. enclosure by layer 75/20 of what it marks: 0.18 um' at {}"

# Cases one past and one at each limit, with what the rule prints for each
# Each launch of KLayout takes about 3 s, so the cases share one run.
CASES = {
    "tap_bottom_at": ([("tap", (0.30, 0.18, 0.66, 0.59))], "pass"),
    "tap_bottom_past": ([("tap", (0.30, 0.175, 0.66, 0.585))], FAILED.format(1, "(0.480, 0.087)")),
    "diff_top_at": ([("diff", (0.15, 3.0, 0.81, HEIGHT - 0.18))], "pass"),
    "diff_top_past": ([("diff", (0.15, 3.0, 0.81, HEIGHT - 0.175))], FAILED.format(1, "(0.480, 3.982)")),
    "diff_side_at": ([("diff", (0.0, 1.0, 0.5, 1.75))], "pass"),
    "diff_side_past": ([("diff", (-0.005, 1.0, 0.5, 1.75))], FAILED.format(1, "(-0.093, 1.375)")),
    "diff_outside": ([("diff", (2.0, 1.0, 2.5, 1.75))], FAILED.format(1, "(2.250, 1.375)")),
    "taps_both_past": ([("tap", (0.30, 0.135, 0.66, 0.545)), ("tap", (0.30, HEIGHT - 0.545, 0.66, HEIGHT - 0.135))],
                       FAILED.format(2, "(0.480, 0.067), (0.480, 4.002)")),
    "tap_top_past": ([("tap", (0.30, 0.18, 0.66, 0.59)), ("tap", (0.30, HEIGHT - 0.545, 0.66, HEIGHT - 0.135))],
                     FAILED.format(1, "(0.480, 4.002)")),
}


def run(gds=(), rows=()):
    """Run the rule; return its exit status and output."""
    command = ["klayout", "-b", "-r", str(SCRIPT)]
    if gds:
        command += ["-rd", "gds=" + " ".join(str(path) for path in gds)]
    if rows:
        command += ["-rd", "rows=" + " ".join(str(path) for path in rows)]
    print("running", " ".join(command))
    result = subprocess.run(command, capture_output=True, text=True, timeout=120)
    print(result.stdout + result.stderr)
    return result.returncode, result.stdout + result.stderr


def write_cell(path, shapes, name, height=HEIGHT):
    """Write a cell one row high with hvi over the row, 0.18 um past each side, and the given (layer, box) shapes."""
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell(name)
    for layer, (x0, y0, x1, y1) in [("prboundary", (0, 0, WIDTH, height)), ("hvi", (-0.18, 0, WIDTH + 0.18, height)),
                                    *shapes]:
        number, datatype = LAYERS[layer]
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))
    library.write_gds(str(path))
    return path


def draw_library(folder):
    """Draw every library cell; return the stream files."""
    paths = []
    for cell, generate in GENERATORS.items():
        path = folder / f"{cell}.gds"
        generate().write(path)
        paths.append(path)
    return paths


def test_limits_and_rows(tmp_path):
    """Judge each case at and past a limit, the library cells alone, and taps near both rails in abutted rows."""
    cases = [write_cell(tmp_path / f"{name}.gds", shapes, name) for name, (shapes, _) in CASES.items()]
    library = draw_library(tmp_path)
    stacked = [tmp_path / "taps_both_past.gds", tmp_path / "tap_top_past.gds"]
    status, output = run(gds=cases + library, rows=stacked)
    assert status == 1
    lines = set(output.splitlines())
    for name, (_, result) in CASES.items():
        assert f"hvi: {name}: {result}" in lines, name
    for path in library:
        assert f"hvi: {path.stem}: pass" in lines

    # Only the outer rails of the three rows lie open
    assert "hvi: rows of 2 cells: " + FAILED.format(3, "(0.480, 0.067), (0.480, 12.142), (1.440, 12.142)") in lines


def test_library_rows(tmp_path):
    """Pass the library cells in abutted rows."""
    library = draw_library(tmp_path)
    status, output = run(rows=library)
    assert status == 0
    assert f"hvi: rows of {len(library)} cells: pass" in output.splitlines()


def test_missing_and_garbled(tmp_path):
    """Fail with no design, a missing file, a file that is no stream and cells of two heights."""
    status, output = run()
    assert status == 1 and "nothing to check" in output
    status, output = run([tmp_path / "none.gds"])
    assert status == 1 and "can't read" in output
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"this is no stream file\n")
    status, output = run([garbled])
    assert status == 1 and "can't read" in output
    tall = write_cell(tmp_path / "tall.gds", [], "tall", height=HEIGHT + 0.37)
    short = write_cell(tmp_path / "short.gds", [], "short")
    status, output = run(rows=[short, tall])
    assert status == 1 and "not 4.07" in output

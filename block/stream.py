# Slice DEF to GDS

import glob
import os
import sys

import pya

KIT = os.path.join(os.environ["PDK_ROOT"], "sky130A")
TECH_LEF = os.path.join(KIT, "libs.ref", "sky130_fd_sc_hd", "techlef", "sky130_fd_sc_hd__nom.tlef")
LAYER_MAP = os.path.join(KIT, "libs.tech", "klayout", "tech", "sky130A.map")


# Stop with an exit code
# KLayout ends a script that raises SystemExit with a message with status 0 and prints nothing, so errors go
# through sys.exit with a number.
def fail(message):
    print(f"stream: error: {message}", file=sys.stderr, flush=True)
    sys.exit(1)


# Arguments from klayout -rd, paths from the project root
def_path = globals().get("def", "build/block/slice.def")
out_path = globals().get("out", "build/block/slice.gds")
gds_folder = globals().get("gds", "build/gds")
cells = globals().get("cells", "").split()
if not cells:
    fail("no cell list; pass -rd cells=..., as make block does from the Makefile's CELLS")

# Reader options
options = pya.LoadLayoutOptions()
config = options.lefdef_config
# Relative LEF paths would be taken from the DEF's folder.
config.lef_files = [TECH_LEF] + [os.path.abspath(f"lef/{name}.lef") for name in ["ahv_site"] + cells]
config.read_lef_with_def = False
config.map_file = LAYER_MAP
# The cells are taken whole from their built GDS, never from the LEF abstracts.
config.macro_resolution_mode = 2
config.macro_layout_files = [os.path.abspath(path) for path in sorted(glob.glob(os.path.join(gds_folder, "*.gds")))]
config.produce_cell_outlines = False
config.produce_regions = False
config.produce_obstructions = False
config.produce_blockages = False
config.produce_fills = False
config.produce_pins = True
config.produce_lef_pins = False
config.produce_labels = True
config.produce_net_names = True
config.net_property_name = None
config.instance_property_name = None
config.pin_property_name = None

# Reading
print(f"stream: reading {def_path} with {len(config.macro_layout_files)} cell layouts")
layout = pya.Layout()
layout.read(def_path, options)
tops = layout.top_cells()
if len(tops) != 1:
    fail(f"expected one top cell, found {[top.name for top in tops]}")
top = tops[0]

# Cell check
missing = [cell for cell in cells if not layout.has_cell(cell)]
if missing:
    print(f"stream: the block uses no {', '.join(missing)}")
for cell in layout.each_cell():
    if cell.name in cells and cell.is_empty():
        fail(f"{cell.name} is empty, so its GDS was not merged")

# Writing
save = pya.SaveLayoutOptions()
save.format = "GDS2"
layout.write(out_path, save)
print(f"stream: wrote {out_path}, top cell {top.name}, {layout.cells()} cells")

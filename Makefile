# Library build, tests and sign-off

PYTHON ?= .venv/bin/python
CELLS = ahv_inv_1 ahv_inv_4 ahv_cmp32_1 ahv_cmp42_1 ahv_fa_1 ahv_ha_1 ahv_tap_1 ahv_fill_1
SITE = ahv_site
TYPICAL = tt_025C_3v30

# Kit cells that the characteriser is held to, and the adders that the report sets beside them
KIT_LIBERTY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
REFERENCE = build/reference/hd_reference__tt_025C_1v80.lib
ADDERS = ahv_cmp32_1 ahv_cmp42_1 ahv_fa_1 ahv_ha_1

VENV = .venv/.installed
SOURCES = $(shell find src/ahv -type f -not -path '*/__pycache__/*')
GDS_DONE = build/gds/.built
LEF = $(CELLS:%=build/lef/%.lef) build/lef/$(SITE).lef

.PHONY: all views lib reference report test check clean block block-check

all: $(GDS_DONE) $(LEF) build/verilog/.built

# Virtual environment
$(VENV): pyproject.toml
	test -x .venv/bin/python || python3 -m venv .venv
	.venv/bin/pip install -e '.[test]'
	touch $@

# Layouts; one generator run writes every cell
$(GDS_DONE): $(SOURCES) | $(VENV)
	$(PYTHON) -m ahv.cells build/gds
	for cell in $(CELLS); do \
	    test -f build/gds/$$cell.gds || { echo "error: the generator wrote no build/gds/$$cell.gds"; exit 1; }; \
	done
	touch $@

# LEF views
build/lef/$(SITE).lef: src/ahv/views/site.py src/ahv/views/lef.py src/ahv/tech.py | $(VENV)
	$(PYTHON) -m ahv.views.site $@

build/lef/%.lef: $(GDS_DONE) verilog/%.v src/ahv/views/lef.py | $(VENV)
	$(PYTHON) -m ahv.views.lef build/gds build/lef $*

# Extracted netlists, the ones that the sign-off simulates
build/extracted/.built: $(GDS_DONE) $(CELLS:%=cells/%.spice) signoff/ahv.toml
	signoff extract signoff/ahv.toml $(CELLS)
	touch $@

# Liberty at every corner; area comes from the committed LEF and functions from the models
lib: build/lib/.built

build/lib/.built: build/extracted/.built $(CELLS:%=verilog/%.v) $(CELLS:%=lef/%.lef) signoff/ahv.limits.toml | $(VENV)
	$(PYTHON) -m ahv.characterise signoff/ahv.toml build/lib
	touch $@

# Kit cells extracted and characterised at the kit's corner, into build only
reference: $(REFERENCE)

build/reference/.extracted: signoff/hd_reference.toml
	@test -n "$(PDK_ROOT)" || { echo "error: PDK_ROOT is not set"; exit 1; }
	mkdir -p build/reference
	signoff extract signoff/hd_reference.toml
	touch $@

$(REFERENCE): build/reference/.extracted $(SOURCES) | $(VENV)
	$(PYTHON) -m ahv.characterise signoff/hd_reference.toml build/reference --reference $(KIT_LIBERTY) \
	    --work build/characterise/reference

# Comparison with the kit's adders, from the last run of both configurations
report: | $(VENV)
	$(PYTHON) -m ahv.views.comparison build/signoff/ahv/report.json build/signoff/hd_reference/report.json \
	    $(REFERENCE) $(KIT_LIBERTY) doc/comparison.rst --cells $(ADDERS)

# Verilog models with delays from the typical Liberty
build/verilog/.built: build/lib/.built $(CELLS:%=verilog/%.v) | $(VENV)
	$(PYTHON) -m ahv.views.verilog build/lib/ahv__$(TYPICAL).lib verilog build/verilog $(CELLS)
	touch $@

# Committed views
views: all
	mkdir -p lef lib
	cp $(LEF) lef/
	cp build/lib/*.lib lib/
	cp $(CELLS:%=build/verilog/%.v) verilog/
	@echo "copied $(words $(LEF)) LEF files, the Liberty files and $(words $(CELLS)) Verilog models"

test: | $(VENV)
	$(PYTHON) -m pytest

# Sign-off; the pending list is printed whatever the verdict
# Both configurations are signed off whole; the committed report must equal a fresh one
check:
	$(MAKE) all reference
	$(MAKE) block-check
	$(MAKE) test
	status=0; signoff run signoff/ahv.toml || status=$$?; \
	signoff run signoff/hd_reference.toml || status=$$?; \
	echo "== signoff/pending"; \
	if [ -f signoff/pending ]; then cat signoff/pending; else echo "no signoff/pending file"; fi; \
	$(PYTHON) -m ahv.views.comparison build/signoff/ahv/report.json build/signoff/hd_reference/report.json \
	    $(REFERENCE) $(KIT_LIBERTY) build/report/comparison.rst --cells $(ADDERS) || status=1; \
	if ! cmp -s build/report/comparison.rst doc/comparison.rst; then \
	    echo "error: doc/comparison.rst differs from the report just written (build/report/comparison.rst)"; \
	    diff doc/comparison.rst build/report/comparison.rst || true; status=1; \
	fi; \
	exit $$status

# Routed slice
BLOCK_LEF = $(CELLS:%=lef/%.lef) lef/$(SITE).lef

block: build/block/slice.gds

build/block/tech.tcl: block/tech_tcl.py src/ahv/tech.py | $(VENV)
	mkdir -p build/block
	$(PYTHON) block/tech_tcl.py $@

# The flow and the stream script take CELLS, so the Makefile holds the one list of cells
build/block/slice.odb: Makefile block/flow.tcl block/slice.v build/block/tech.tcl $(BLOCK_LEF)
	AHV_CELLS="$(CELLS)" openroad -exit -no_init -log build/block/flow.log block/flow.tcl

build/block/slice.gds: Makefile block/stream.py build/block/slice.odb $(GDS_DONE)
	klayout -b -r block/stream.py -rd cells="$(CELLS)" -rd def=build/block/slice.def -rd out=$@

# Routed netlist against the drive rule and, gate by gate, against the arithmetic
block-check: block
	$(PYTHON) -m ahv.block.drive_rule build/block/slice.v --cells cells
	iverilog -g2012 -o build/block/slice_tb.vvp block/slice_tb.v build/block/slice.v $(CELLS:%=verilog/%.v)
	vvp -n build/block/slice_tb.vvp

clean:
	rm -rf build

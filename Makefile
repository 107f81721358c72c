# Library build, tests and sign-off

PYTHON ?= .venv/bin/python
CELLS = ahv_inv_1 ahv_inv_4 ahv_cmp32_1 ahv_cmp42_1 ahv_fa_1 ahv_ha_1 ahv_buf_1 ahv_buf_4 ahv_conb_1 ahv_tap_1 ahv_fill_1
SITE = ahv_site
TYPICAL = tt_025C_3v30

# Kit cells that the characteriser is held to, and the library cells that the report sets beside them
KIT_LIBERTY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
REFERENCE = build/reference/hd_reference__tt_025C_1v80.lib
COMPARED = ahv_cmp32_1 ahv_cmp42_1 ahv_fa_1 ahv_ha_1 ahv_buf_1 ahv_buf_4

VENV = .venv/.installed
SOURCES = $(shell find src/ahv -type f -not -path '*/__pycache__/*')
GDS_DONE = build/gds/.built
LEF = $(CELLS:%=build/lef/%.lef) build/lef/$(SITE).lef

.PHONY: all views lib reference report test check clean block block-check block-compare hvi-check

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

build/lef/%.lef: $(GDS_DONE) verilog/%.v cells/%.spice src/ahv/views/lef.py | $(VENV)
	$(PYTHON) -m ahv.views.lef build/gds build/lef $* --cells cells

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

# Documents from the last whole run of both configurations and the routed block
# The comparison, the library guide and the datasheets go to DOC; make check writes them to build/report.
DOC ?= doc
PIN_LOAD = build/pin_load.json

report: $(PIN_LOAD) | $(VENV)
	mkdir -p $(DOC)/cells
	$(PYTHON) -m ahv.views.comparison build/signoff/ahv/report.json build/signoff/hd_reference/report.json \
	    $(REFERENCE) $(KIT_LIBERTY) $(DOC)/comparison.rst --cells $(COMPARED)
	$(PYTHON) -m ahv.views.library_doc build/signoff/ahv/report.json $(DOC)/library.rst --block $(BLOCK).report \
	    --compare $(COMPARE)/summary.json
	$(PYTHON) -m ahv.views.datasheet build/signoff/ahv/report.json $(DOC)/cells --comparison $(DOC)/comparison.rst \
	    --pin-load $(PIN_LOAD)

# Pass-through inputs with every output at its max_capacitance, for the datasheets
$(PIN_LOAD): build/extracted/.built lib/ahv__$(TYPICAL).lib $(CELLS:%=cells/%.spice) $(CELLS:%=verilog/%.v) \
    src/ahv/views/pin_load.py | $(VENV)
	$(PYTHON) -m ahv.views.pin_load signoff/ahv.toml $@ --corner $(TYPICAL)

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
# Both configurations are signed off whole, and the committed documents must equal ones written anew by make report
check:
	$(MAKE) all reference
	$(MAKE) block-check
	$(MAKE) hvi-check
	$(MAKE) block-compare
	$(MAKE) test
	status=0; signoff run signoff/ahv.toml || status=$$?; \
	signoff run signoff/hd_reference.toml || status=$$?; \
	echo "== signoff/pending"; \
	if [ -f signoff/pending ]; then cat signoff/pending; else echo "no signoff/pending file"; fi; \
	rm -rf build/report; \
	$(MAKE) report DOC=build/report || status=1; \
	for document in comparison.rst library.rst; do \
	    if ! cmp -s build/report/$$document doc/$$document; then \
	        echo "error: doc/$$document differs from the one just written (build/report/$$document)"; \
	        diff doc/$$document build/report/$$document || true; status=1; \
	    fi; \
	done; \
	if ! diff -r doc/cells build/report/cells; then \
	    echo "error: the datasheets in doc/cells differ from the ones just written (build/report/cells)"; status=1; \
	fi; \
	exit $$status

# Routed block of a plan
# The plan's file name names its committed netlist and testbench in block/, and its MODULE the files in build/block.
PLAN ?= block/plans/multiplier4.py
PLAN_NAME = $(basename $(notdir $(PLAN)))
MODULE = $(shell sed -n 's/^MODULE = "\([A-Za-z_][A-Za-z0-9_]*\)"$$/\1/p' $(PLAN))
BLOCK = build/block/$(MODULE)
BLOCK_LEF = $(CELLS:%=lef/%.lef) lef/$(SITE).lef

block: $(BLOCK).gds

# Netlist and testbench, written as the README gives the command
block/%.v block/%_tb.v: block/plans/%.py block/generate.py $(CELLS:%=verilog/%.v) | $(VENV)
	$(PYTHON) block/generate.py $< block/$*.v --testbench block/$*_tb.v

build/block/tech.tcl: block/tech_tcl.py src/ahv/tech.py | $(VENV)
	$(PYTHON) block/tech_tcl.py $@

$(BLOCK).tcl: $(PLAN) block/$(PLAN_NAME).v $(BLOCK_LEF) src/ahv/block/floorplan.py src/ahv/tech.py | $(VENV)
	@test -n "$(MODULE)" || { echo "error: $(PLAN) gives no MODULE = \"name\" line"; exit 1; }
	$(PYTHON) -m ahv.block.floorplan block/$(PLAN_NAME).v $@ --plan $(PLAN)

# The flow and the stream script take CELLS, so the Makefile holds the one list of cells
$(BLOCK).odb: Makefile block/flow.tcl $(BLOCK).tcl build/block/tech.tcl $(BLOCK_LEF)
	AHV_CELLS="$(CELLS)" AHV_TECH=build/block/tech.tcl AHV_BLOCK=$(BLOCK).tcl \
	    openroad -exit -no_init -log $(BLOCK).log block/flow.tcl
	test -f $(BLOCK).report || { echo "error: the flow wrote no $(BLOCK).report"; exit 1; }

$(BLOCK).gds: Makefile block/stream.py $(BLOCK).odb $(GDS_DONE)
	klayout -b -r block/stream.py -rd cells="$(CELLS)" -rd def=$(BLOCK).def -rd out=$@

# Routed netlist against the drive rule, its wires against the antenna rules, and gate by gate against the arithmetic
block-check: block
	$(PYTHON) -m ahv.block.drive_rule $(BLOCK).v --cells cells
	AHV_ODB=$(BLOCK).odb openroad -exit -no_init -log $(BLOCK)_antenna.log block/antenna.tcl \
	    || { echo "error: the antenna check of $(BLOCK).odb failed or could not run"; exit 1; }
	iverilog -g2012 -o $(BLOCK)_tb.vvp block/$(PLAN_NAME)_tb.v $(BLOCK).v $(CELLS:%=verilog/%.v)
	vvp -n $(BLOCK)_tb.vvp

# hvi enclosure of every diffusion and tap (diff/tap.22), which the kit's KLayout deck leaves out
# Each cell is checked alone and in three abutted rows, the middle one flipped, and so is the routed block.
hvi-check: $(GDS_DONE) $(BLOCK).gds
	klayout -b -r rules/hvi_enclosure.py -rd gds="$(CELLS:%=build/gds/%.gds) $(BLOCK).gds" \
	    -rd rows="$(CELLS:%=build/gds/%.gds)"

# Routed block against ngspice on its extracted layout
# OpenSTA times the block at each timing corner and reports its power at the power corner, from the committed
# Liberty and OpenROAD's parasitics, and ngspice simulates the netlist that Magic extracts from the block's GDS.
TIMING_CORNERS = tt_025C_3v30 tt_025C_1v80
POWER_CORNER = tt_025C_3v30
COMPARE = $(BLOCK)_compare
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
BLOCK_SOURCES = $(wildcard src/ahv/block/*.py) src/ahv/model.py src/ahv/characterise/setup.py \
    src/ahv/characterise/tables.py src/ahv/characterise/simulate.py src/ahv/characterise/measure.py

# Magic ends with status 0 after some errors, so the netlist is removed first and must be there after
$(BLOCK)_extracted.spice: block/extract.tcl $(BLOCK).gds
	@test -n "$(PDK_ROOT)" || { echo "error: PDK_ROOT is not set"; exit 1; }
	rm -f $@
	AHV_GDS=$(BLOCK).gds AHV_MODULE=$(MODULE) AHV_OUT=$@ \
	    magic -dnull -noconsole -rcfile $(MAGICRC) block/extract.tcl < /dev/null
	test -s $@ || { echo "error: Magic wrote no $@"; exit 1; }

$(COMPARE)/%.paths: $(BLOCK).odb block/timing.tcl lib/ahv__%.lib $(BLOCK_SOURCES) | $(VENV)
	rm -f $@
	$(PYTHON) -m ahv.block.bench settings $(MODULE) $* --folder $(COMPARE) --liberty lib/ahv__$*.lib
	AHV_ODB=$(BLOCK).odb AHV_SETTINGS=$(COMPARE)/$*.tcl \
	    openroad -exit -no_init -log $(COMPARE)/$*.log block/timing.tcl
	test -s $@ || { echo "error: OpenSTA wrote no $@"; exit 1; }

$(COMPARE)/power.sta: $(COMPARE)/$(POWER_CORNER).paths block/power.tcl $(BLOCK).v $(CELLS:%=verilog/%.v) \
        $(BLOCK_SOURCES) | $(VENV)
	rm -f $@
	$(PYTHON) -m ahv.block.bench power-setup $(MODULE) $(POWER_CORNER) --netlist $(BLOCK).v --folder $(COMPARE) \
	    --liberty lib/ahv__$(POWER_CORNER).lib
	AHV_ODB=$(BLOCK).odb AHV_SETTINGS=$(COMPARE)/power.tcl \
	    openroad -exit -no_init -log $(COMPARE)/power.log block/power.tcl
	test -s $@ || { echo "error: OpenSTA wrote no $@"; exit 1; }

$(COMPARE)/ngspice.json: $(BLOCK)_extracted.spice $(TIMING_CORNERS:%=$(COMPARE)/%.paths) \
        $(COMPARE)/$(POWER_CORNER).paths $(BLOCK).v $(CELLS:%=verilog/%.v) $(BLOCK_SOURCES) signoff/ahv.toml | $(VENV)
	rm -f $@
	$(PYTHON) -m ahv.block.bench simulate --netlist $(BLOCK).v --extracted $< --folder $(COMPARE) \
	    --timing $(TIMING_CORNERS) --power $(POWER_CORNER)

# Fails on a bound that is missed and not listed in signoff/pending
block-compare: $(COMPARE)/ngspice.json $(COMPARE)/power.sta
	$(PYTHON) -m ahv.block.compare $(COMPARE) --corners $(TIMING_CORNERS) --netlist block/$(PLAN_NAME).v

clean:
	rm -rf build

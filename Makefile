# ------------------------------------------------------------------
# Makefile : draw, extract and sign off the tiguard cells
# ------------------------------------------------------------------

VENV     := .venv
PACKAGES := klayout==0.30.12 networkx==3.6.1 numpy==2.4.6 pytest==9.2.0
PYTHON   := python3
CONFIG   := signoff/central.toml
UNDRAWN  := $(shell sed 's/\#.*//' cells/undrawn.txt)
CDL      := $(filter-out $(UNDRAWN:%=cells/%.cdl),$(sort $(wildcard cells/*.cdl)))
CELLS    := $(notdir $(basename $(CDL)))
LAYOUT   := __init__ __main__ rules template netlist order place route draw lef files rst
SOURCES  := $(LAYOUT:%=tiguard/%.py) rules/sg13g2_rules.csv

# python3 is the environment's, for signoff's benches and faults too
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all venv cells extract char block views rules template doc capture test unit signoff clean FORCE

all: venv cells extract char block

# ---- python environment --------------------------------------------

venv: $(VENV)/.installed

$(VENV)/.installed:
	python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install -q --disable-pip-version-check $(PACKAGES)
	touch $@

# ---- draw ----------------------------------------------------------

cells: build/gds/.drawn

# rewritten only when the list of cells changes, so that a new cell redraws
build/cells.list: FORCE
	@mkdir -p build
	@echo "$(CELLS)" | cmp -s - $@ || echo "$(CELLS)" > $@

build/gds/.drawn: build/cells.list $(CDL) $(filter-out $(UNDRAWN:%=cells/%.pairs),$(wildcard cells/*.pairs)) $(SOURCES)
	$(PYTHON) -m tiguard --gds build/gds --lef lef --columns build/columns $(CDL)
	touch $@

# ---- extract -------------------------------------------------------

extract: build/extracted/.done

build/extracted/.done: build/gds/.drawn
	signoff extract $(CONFIG) $(CELLS)
	touch $@

# ---- characterise -------------------------------------------------
# build/lib and build/verilog are compared with the committed lib/ and
# verilog/ by signoff; make views copies them over for a commit

TYPICAL := build/lib/tiguard_typ_1p20V_25C.lib

char: build/lib/.done

build/lib/.done: build/extracted/.done tiguard/char.py tiguard/constraint.py tiguard/liberty.py tiguard/spice.py tiguard/verilog.py
	$(PYTHON) -m tiguard.char $(CONFIG) --out build/lib --work build/char $(CELLS)
	$(PYTHON) -m tiguard.verilog $(TYPICAL) build/verilog
	touch $@

# ---- block ---------------------------------------------------------
# OpenROAD places and routes the block on the platform's tracks, one
# script a step; def2stream.py merges the cells' GDS into the DEF

BLOCK    := build/block
PLATFORM := $(FLOW_HOME)/platforms/ihp-sg13g2
TECH_LEF := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
OPENROAD := openroad -no_init -no_splash -threads 1 -exit
LEFS     := lef/site.lef $(CELLS:%=lef/%.lef)
BLOCK_IN := block/load.tcl block/first_release.v block/first_release.sdc $(TYPICAL:build/%=%) $(LEFS) build/gds/.drawn

# one step: its script, then the log's tail where it fails
define step
	@mkdir -p $(BLOCK)
	$(OPENROAD) block/$(1).tcl > $(BLOCK)/$(1).log 2>&1 || { tail -30 $(BLOCK)/$(1).log; exit 1; }
endef

block: $(BLOCK)/6_final.gds $(BLOCK)/block_route.rst $(BLOCK)/block_timing.rst $(BLOCK)/gate.txt

$(BLOCK)/2_1_floorplan.odb: block/floorplan.tcl $(BLOCK_IN)
	$(call step,floorplan)

$(BLOCK)/2_2_pdn.odb: block/pdn.tcl $(BLOCK)/2_1_floorplan.odb
	$(call step,pdn)

$(BLOCK)/3_place.odb: block/place.tcl $(BLOCK)/2_2_pdn.odb
	$(call step,place)

$(BLOCK)/5_1_grt.odb: block/global_route.tcl $(BLOCK)/3_place.odb
	$(call step,global_route)

$(BLOCK)/5_2_route.odb: block/detail_route.tcl $(BLOCK)/5_1_grt.odb
	$(call step,detail_route)

$(BLOCK)/5_3_fillcell.odb: block/fillcell.tcl $(BLOCK)/5_2_route.odb
	$(call step,fillcell)

$(BLOCK)/6_final.odb: block/final.tcl $(BLOCK)/5_3_fillcell.odb
	$(call step,final)

$(BLOCK)/klayout.lyt: $(LEFS) $(PLATFORM)/sg13g2.lyt
	@mkdir -p $(BLOCK)
	$(PYTHON) $(FLOW_HOME)/util/generate_klayout_tech.py --template $(PLATFORM)/sg13g2.lyt \
		--output $@ --lef-files $(TECH_LEF) $(LEFS) --reference-dir $(BLOCK) \
		--map-files $(PLATFORM)/sg13g2.map

$(BLOCK)/6_final.gds: $(BLOCK)/6_final.odb $(BLOCK)/klayout.lyt
	klayout -zz -rd design_name=first_release -rd in_def=$(BLOCK)/6_final.def \
		-rd in_files="$(CELLS:%=build/gds/%.gds)" -rd seal_file="" -rd out_file=$@ \
		-rd tech_file=$(BLOCK)/klayout.lyt -rd layer_map=$(PLATFORM)/sg13g2.map \
		-r $(FLOW_HOME)/util/def2stream.py > $(BLOCK)/6_merge.log 2>&1 \
		|| { tail -30 $(BLOCK)/6_merge.log; rm -f $@; exit 1; }

$(BLOCK)/block_route.rst: $(BLOCK)/6_final.odb tiguard/block.py
	$(PYTHON) -m tiguard.block route $(BLOCK) --rst $@.part
	mv $@.part $@

# ---- block timing and gate-level run -------------------------------
# OpenSTA on the routed netlist with OpenROAD's parasitics at each corner;
# iverilog runs the chain on the typical SDF

STA     := sta -no_init -no_splash -exit
CORNERS := typ_1p20V_25C slow_1p08V_125C

$(BLOCK)/sta_%.rpt: block/sta.tcl block/checks.tcl block/first_release.sdc lib/tiguard_%.lib $(BLOCK)/6_final.odb
	TIGUARD_CORNER=$* TIGUARD_RESULTS=$(BLOCK) TIGUARD_SDF=$(BLOCK)/6_final_$*.sdf \
		$(STA) block/sta.tcl > $@.part 2>&1 || { tail -30 $@.part; exit 1; }
	mv $@.part $@

$(BLOCK)/block_timing.rst: $(CORNERS:%=$(BLOCK)/sta_%.rpt) tiguard/block.py tiguard/sta.py
	$(PYTHON) -m tiguard.block timing $(BLOCK) --rst $@.part
	mv $@.part $@

$(BLOCK)/gate.txt: $(BLOCK)/sta_typ_1p20V_25C.rpt block/first_release_tb.v $(wildcard verilog/*.v) tiguard/block.py
	$(PYTHON) -m tiguard.block gate $(BLOCK) --sdf $(BLOCK)/6_final_typ_1p20V_25C.sdf > $@.part \
		|| { cat $@.part; exit 1; }
	mv $@.part $@
	cat $@

views: char
	cp build/lib/*.lib lib/
	cp build/verilog/*.v verilog/

# ---- rule table and template ---------------------------------------

rules:
	$(PYTHON) -m tiguard.rules

template:
	$(PYTHON) -m tiguard.template

doc: cells block
	$(PYTHON) -m tiguard.template --rst > doc/template.rst
	$(PYTHON) -m tiguard.compare > doc/kit_comparison.rst
	$(PYTHON) -m tiguard.compare --latch > doc/latch_comparison.rst
	cp build/columns/columns_*.rst doc/
	cp build/block/block_*.rst doc/
	$(PYTHON) klayout/picture.py build/block/6_final.gds doc/block.png

# ---- schematic study of the latch capture path -----------------------
# chooses the pulse width; it is run by hand and its figures go to the datasheet

capture: venv
	$(PYTHON) benches/capture.py $(CONFIG) build/capture

# ---- tests and sign-off --------------------------------------------

test: venv unit signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

clean:
	rm -rf build

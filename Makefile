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
SOURCES  := $(wildcard tiguard/*.py) rules/sg13g2_rules.csv

# python3 is the environment's, for signoff's benches and faults too
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all venv cells extract char views rules template doc capture test unit signoff clean FORCE

all: venv cells extract char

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

views: char
	cp build/lib/*.lib lib/
	cp build/verilog/*.v verilog/

# ---- rule table and template ---------------------------------------

rules:
	$(PYTHON) -m tiguard.rules

template:
	$(PYTHON) -m tiguard.template

doc: cells
	$(PYTHON) -m tiguard.template --rst > doc/template.rst
	$(PYTHON) -m tiguard.compare > doc/kit_comparison.rst
	$(PYTHON) -m tiguard.compare --latch > doc/latch_comparison.rst
	cp build/columns/columns_*.rst doc/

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

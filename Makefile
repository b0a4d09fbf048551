# hiward library build

SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c
.DELETE_ON_ERROR:

PYTHON_BASE ?= python3
VENV := build/venv
HDL_VENV := build/venv-hdl21
PYTHON := $(VENV)/bin/python
HDL_PYTHON := $(HDL_VENV)/bin/python
JOBS ?= $(shell nproc)

CELLS := hiward_maj3_1
CORNERS := typ_1p20V_25C slow_1p08V_125C
TABLE_CORNER := typ_1p20V_25C
CONFIG := signoff/hiward.toml

NETLISTS := $(CELLS:%=build/netlists/%.spice)
LAYOUTS := $(CELLS:%=build/gds/%.gds)
EXTRACTED := $(CELLS:%=build/extracted/%.spice)
LIBERTY := $(CORNERS:%=build/lib/hiward_%.lib)
LEF := build/lef/hiward.lef
VERILOG := build/verilog/hiward.v
DATASHEETS := $(CELLS:%=doc/datasheets/%.md)
VIEWS := $(NETLISTS) $(LAYOUTS) $(EXTRACTED) $(LIBERTY) $(LEF) $(VERILOG)

.PHONY: all views commit-views datasheets summary test pytest signoff venvs clean

all: views commit-views datasheets summary

views: $(VIEWS)

# virtual environments
venvs: $(VENV)/.installed $(HDL_VENV)/.installed

$(VENV)/.installed: requirements.txt
	@echo "make: installing $(VENV) from $<"
	$(PYTHON_BASE) -m venv $(VENV)
	$(PYTHON) -m pip install --no-cache-dir --quiet --disable-pip-version-check -r $<
	touch $@

$(HDL_VENV)/.installed: requirements-hdl21.txt
	@echo "make: installing $(HDL_VENV) from $<"
	$(PYTHON_BASE) -m venv $(HDL_VENV)
	$(HDL_PYTHON) -m pip install --no-cache-dir --quiet --disable-pip-version-check -r $<
	touch $@

# schematic netlists from Hdl21
build/netlists/%.spice: cells/%/schematic.py hiward/netlist.py cells/%/cell.toml | $(HDL_VENV)/.installed
	$(HDL_PYTHON) -m hiward.netlist $* $@

# layout from the stick diagram
build/gds/%.gds: cells/%/stick.py hiward/layout.py hiward/conventions.py hiward/rules.py rules/hardening.toml | $(VENV)/.installed
	$(PYTHON) -m hiward.layout $* --out $@

# extraction against the committed schematic
build/extracted/%.spice: build/gds/%.gds netlists/%.spice $(CONFIG)
	signoff extract $(CONFIG) $*
	test -s $@

# characterisation, one Liberty per corner
build/lib/hiward_%.lib: $(EXTRACTED) $(LAYOUTS) hiward/characterise.py hiward/gds.py hiward/liberty.py signoff/hiward.limits.toml $(CELLS:%=cells/%/cell.toml) | $(VENV)/.installed
	$(PYTHON) -m hiward.characterise --corner $* --jobs $(JOBS) --out $@ $(CELLS)

# abstract and model
$(LEF): $(LAYOUTS) hiward/lef.py hiward/gds.py hiward/conventions.py $(CELLS:%=cells/%/cell.toml) | $(VENV)/.installed
	$(PYTHON) -m hiward.lef $(CELLS) --out $@

$(VERILOG): build/lib/hiward_$(TABLE_CORNER).lib hiward/verilog.py hiward/liberty_read.py | $(VENV)/.installed
	$(PYTHON) -m hiward.verilog $< $@

# committed views, refreshed from the build
commit-views: views
	mkdir -p netlists lib lef verilog
	cp $(NETLISTS) netlists/
	cp $(LIBERTY) lib/
	cp $(LEF) lef/
	cp $(VERILOG) verilog/

# datasheets from the committed Liberty and the layout
datasheets: commit-views $(DATASHEETS)

doc/datasheets/%.md: lib/hiward_typ_1p20V_25C.lib lib/hiward_slow_1p08V_125C.lib build/gds/%.gds hiward/datasheet.py hiward/gds.py | $(VENV)/.installed
	$(PYTHON) -m hiward.datasheet $* --out $@

summary: datasheets
	$(PYTHON) -m hiward.summary $(CELLS)
	@echo "pending (signoff/pending):"
	@sed -e '/^#/d' -e '/^$$/d' -e 's/^/  /' signoff/pending

# tests and sign-off
test: pytest signoff

pytest: views
	$(PYTHON) -m pytest -q tests

signoff: views pytest
	signoff run $(CONFIG) | tee build/signoff.txt

clean:
	rm -rf build/gds build/netlists build/extracted build/lib build/lef build/verilog build/char build/signoff

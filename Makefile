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

# library cells, from [library] cells of the sign-off configuration
CELLS := $(shell $(PYTHON_BASE) -m hiward.library)
ifeq ($(strip $(CELLS)),)
$(error hiward.library listed no cells; run $(PYTHON_BASE) -m hiward.library to see why)
endif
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

.PHONY: all views commit-views datasheets summary harden qa kit-report harden-report block block-report sim test pytest signoff venvs clean

all: views commit-views datasheets harden qa summary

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
build/lib/hiward_%.lib: $(EXTRACTED) $(LAYOUTS) hiward/characterise.py hiward/sequential.py hiward/constraints.py hiward/edges.py hiward/function.py hiward/library.py hiward/gds.py hiward/liberty.py hiward/bench.py hiward/spice.py $(wildcard benches/*.sp) signoff/hiward.limits.toml $(CELLS:%=cells/%/cell.toml) | $(VENV)/.installed
	$(PYTHON) -m hiward.characterise --corner $* --jobs $(JOBS) --out $@ $(CELLS)

# abstract and model
$(LEF): $(LAYOUTS) hiward/lef.py hiward/gds.py hiward/conventions.py $(CELLS:%=cells/%/cell.toml) | $(VENV)/.installed
	$(PYTHON) -m hiward.lef $(CELLS) --out $@

$(VERILOG): build/lib/hiward_$(TABLE_CORNER).lib hiward/verilog.py hiward/function.py hiward/liberty.py | $(VENV)/.installed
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

doc/datasheets/%.md: lib/hiward_typ_1p20V_25C.lib lib/hiward_slow_1p08V_125C.lib build/gds/%.gds build/extracted/%.spice cells/%/cell.toml hiward/datasheet.py hiward/function.py hiward/liberty.py hiward/gds.py hiward/bench.py $(wildcard benches/*.sp) signoff/hiward.limits.toml | $(VENV)/.installed
	$(PYTHON) -m hiward.datasheet $* --out $@

summary: datasheets
	$(PYTHON) -m hiward.summary $(CELLS)
	@echo "pending (signoff/pending):"
	@sed -e '/^#/d' -e '/^$$/d' -e 's/^/  /' signoff/pending

# hardening deck on every library cell; any finding stops the build
HARDEN := build/harden
HARDEN_SOURCES := decks/hardening.lvs hiward/harden.py hiward/rules.py rules/hardening.toml

harden: $(CELLS:%=$(HARDEN)/%.json)

$(HARDEN)/%.json: build/gds/%.gds $(HARDEN_SOURCES)
	bin/hiward harden $< --top $* --out-dir $(HARDEN)

# hardening deck on every cell of the kit's library, whose findings are reported, not failed
KIT_GDS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds

$(HARDEN)/sg13g2_stdcell.md: $(HARDEN_SOURCES) hiward/harden_report.py hiward/runs.py $(CELLS:%=$(HARDEN)/%.json) | $(VENV)/.installed
	bin/hiward harden $(KIT_GDS) --out-dir $(HARDEN) --quiet > $(HARDEN)/sg13g2_stdcell.txt; \
		status=$$?; tail -n 2 $(HARDEN)/sg13g2_stdcell.txt; test $$status -le 1
	$(PYTHON) -m hiward.harden_report --library sg13g2_stdcell --report $(HARDEN)/sg13g2_stdcell.json \
		--run $(HARDEN)/sg13g2_stdcell.run.json $(foreach cell,$(CELLS),--cell-run $(cell)=$(HARDEN)/$(cell).run.json) \
		--out $@

# netlist QA on the schematic and the extracted netlist of every library cell; any finding stops the build
QA := build/qa
QA_SOURCES := hiward/qa.py hiward/rules.py rules/hardening.toml

qa: $(CELLS:%=$(QA)/%.schematic.json) $(CELLS:%=$(QA)/%.extracted.json)

$(QA)/%.schematic.json: netlists/%.spice cells/%/cell.toml $(QA_SOURCES) | $(VENV)/.installed
	$(PYTHON) bin/hiward qa $< --top $* --out $@

$(QA)/%.extracted.json: build/extracted/%.spice cells/%/cell.toml $(QA_SOURCES) | $(VENV)/.installed
	$(PYTHON) bin/hiward qa $< --top $* --out $@

# netlist QA on every cell of the kit's CDL, whose findings are reported, not failed
KIT_CDL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl
KIT_LIBERTY := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib

$(QA)/sg13g2_stdcell.md: $(QA_SOURCES) hiward/qa_report.py hiward/runs.py | $(VENV)/.installed
	mkdir -p $(QA)
	$(PYTHON) bin/hiward qa $(KIT_CDL) --out $(QA)/sg13g2_stdcell.json --quiet > $(QA)/sg13g2_stdcell.txt; \
		status=$$?; tail -n 1 $(QA)/sg13g2_stdcell.txt; test $$status -le 1
	$(PYTHON) -m hiward.qa_report --report $(QA)/sg13g2_stdcell.json --liberty $(KIT_LIBERTY) --out $@

kit-report: $(HARDEN)/sg13g2_stdcell.md $(QA)/sg13g2_stdcell.md
	cp $(HARDEN)/sg13g2_stdcell.md reports/harden_sg13g2_stdcell.md
	cp $(QA)/sg13g2_stdcell.md reports/qa_sg13g2_stdcell.md

# hardening report of the library's own cells
$(HARDEN)/hiward.md: $(CELLS:%=$(HARDEN)/%.json) hiward/harden_report.py hiward/runs.py | $(VENV)/.installed
	$(PYTHON) -m hiward.harden_report --library hiward --own --per-cell $(CELLS:%=--report $(HARDEN)/%.json) \
		$(foreach cell,$(CELLS),--cell-run $(cell)=$(HARDEN)/$(cell).run.json) --out $@

harden-report: $(HARDEN)/hiward.md
	cp $< reports/harden_hiward.md

# register bank, placed and routed with the committed views
BLOCK := build/block
BLOCK_WORK := $(CURDIR)/$(BLOCK)/flow
BLOCK_RESULTS := $(BLOCK_WORK)/results/ihp-sg13g2/hiward_bank/base
BLOCK_SOURCES := block/hiward_bank.v block/hiward_bank.sdc block/config.mk block/pre_floorplan.tcl block/place_under_stripe.tcl
BLOCK_VIEWS := lef/hiward.lef $(CORNERS:%=lib/hiward_%.lib) $(LAYOUTS)

block: $(BLOCK)/block.md

$(BLOCK)/6_final.odb: $(BLOCK_SOURCES) $(BLOCK_VIEWS)
	rm -rf $(BLOCK_WORK) $(BLOCK)/6_final.gds
	mkdir -p $(BLOCK_WORK)
	@echo "block: ORFS on $(JOBS) cores, log in $(BLOCK)/flow.txt"
	start=$$(date +%s); \
	$(MAKE) --no-print-directory -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/block/config.mk \
		WORK_HOME=$(BLOCK_WORK) NUM_CORES=$(JOBS) HIWARD_CELLS="$(CELLS)" 2>&1 \
		| tee $(BLOCK)/flow.txt | awk '/^Running /{print "block: " $$0; fflush()}' \
		|| { tail -n 40 $(BLOCK)/flow.txt; exit 1; }; \
	printf 'seconds %d\ncores %d\n' $$(( $$(date +%s) - start )) $$(nproc) > $(BLOCK)/flow_time.txt
	cp $(BLOCK_RESULTS)/6_final.gds $(BLOCK)/
	cp $(BLOCK_RESULTS)/6_final.odb $@

$(BLOCK)/block.md: $(BLOCK)/6_final.odb hiward/block_report.py hiward/runs.py block/measure.py block/timing.tcl | $(VENV)/.installed
	$(PYTHON) -m hiward.block_report --flow $(BLOCK_WORK) --flow-time $(BLOCK)/flow_time.txt --out $@

# Refresh the committed report from the last run
block-report: $(BLOCK)/block.md
	cp $< reports/block.md

# register bank testbench on the Verilog models
KIT_VERILOG := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
BENCH := build/bench
KIT_TIMING_NOTES := Timing checks are not supported\|sorry: ifnone with an edge-sensitive path

$(BENCH)/hiward_bank_tb.vvp: tests/block/hiward_bank_tb.v block/hiward_bank.v verilog/hiward.v
	mkdir -p $(@D)
	iverilog -g2012 -gspecify -o $@ $^ $(KIT_VERILOG)/sg13g2_stdcell.v $(KIT_VERILOG)/sg13g2_udp.v \
		> $(@D)/iverilog.txt 2>&1 || { cat $(@D)/iverilog.txt; exit 1; }
	@echo "iverilog: $$(grep -c -e "$(KIT_TIMING_NOTES)" $(@D)/iverilog.txt) lines on the kit's timing checks and ifnone paths, which Icarus does not support, in $(@D)/iverilog.txt"
	@grep -v -e "$(KIT_TIMING_NOTES)" $(@D)/iverilog.txt || true

sim: $(BENCH)/hiward_bank_tb.vvp
	vvp -n $< | tee $(BENCH)/hiward_bank_tb.txt
	grep -q '^bench: PASS' $(BENCH)/hiward_bank_tb.txt

# tests and sign-off
test: pytest sim signoff

pytest: views block harden qa
	$(PYTHON) -m pytest -q tests

signoff: views block pytest sim
	signoff run $(CONFIG) | tee build/signoff.txt

clean:
	rm -rf build/gds build/netlists build/extracted build/lib build/lef build/verilog build/char build/signoff \
		build/block build/bench build/harden build/qa

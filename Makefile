# atsyn: `make` builds the library into build/, `make test` runs the tests and sign-off.

# The virtual environment holds the pinned packages of requirements.txt, and every Python step runs in it.
BASE_PYTHON ?= python3
VENV := .venv
PYTHON := $(VENV)/bin/python
READY := $(VENV)/requirements.txt
ATSYN := $(PYTHON) -m atsyn
SIGNOFF ?= signoff

# central cells first
CENTRAL := atsyn_xor2_1 atsyn_maj3_1 atsyn_fa_1 atsyn_dfsstc_1
CELLS := $(CENTRAL)
# cells that the characteriser takes
CHARACTERISED := $(CENTRAL)
# cells of the routed test block
BLOCK_CELLS := $(CENTRAL)

SOURCES := $(wildcard atsyn/*.py atsyn/route/*.py atsyn/views/*.py) rules/sg13g2_rules.json template/sg13g2_9t.json template/kit_measures.json

LAYOUTS := $(CELLS:%=build/layout/%.json)
GDS := $(CELLS:%=build/gds/%.gds)
LEFS := $(CELLS:%=build/lef/%.lef)
CDLS := $(CELLS:%=build/cdl/%.cdl)
QA := $(CELLS:%=build/qa/%.ok)

# planted layout cases from the design review; tests/cases/README gives each one's purpose and width goal
# The slowest go first, so that on two cores the short ones fill in beside them.
CASES := atsyn_case_dfrn atsyn_case_fa atsyn_case_dfsstc atsyn_case_dlatch atsyn_case_maj3 atsyn_case_chain16 \
	atsyn_case_xnor2 atsyn_case_split atsyn_case_hop atsyn_case_pins2 atsyn_case_share atsyn_case_fold
CASE_VIEWS := $(CASES:%=build/cases/gds/%.gds) $(CASES:%=build/cases/lef/%.lef)
# one layout a core
JOBS ?= $(shell nproc)

# the small cell that each rebuild fault rebuilds
FAULT_CELL := atsyn_xor2_1

.PHONY: all machine library central views cases cells-report layout-goals bench-layout rebuild-one test unit signoff pending clean
.DELETE_ON_ERROR:
# layout sources are kept, for the tests and the reports
.SECONDARY:

all: library

# tools and kit, then the virtual environment
machine:
	@scripts/check-machine

$(READY): requirements.txt | machine
	@test -x $(PYTHON) || $(BASE_PYTHON) -m venv $(VENV)
	$(PYTHON) -m pip install --disable-pip-version-check --no-cache-dir -q -r requirements.txt
	cp requirements.txt $@

library: $(LAYOUTS) $(GDS) $(LEFS) $(CDLS) $(QA)

central: $(CENTRAL:%=build/gds/%.gds) $(CENTRAL:%=build/lef/%.lef) $(CENTRAL:%=build/cdl/%.cdl) $(CENTRAL:%=build/qa/%.ok)

build/layout/%.json: cells/%.sp $(SOURCES) | $(READY)
	$(ATSYN) layout $< --out $@

build/gds/%.gds: build/layout/%.json klayout/draw_cell.rb atsyn/draw.py | $(READY)
	$(ATSYN) draw $< --out $@ --folder build/draw/$*

build/lef/%.lef: build/gds/%.gds cells/%.sp atsyn/views/lef.py | $(READY)
	$(ATSYN) lef $< --netlist cells/$*.sp --out $@

# the template QA deck; a cell with any miss fails the build
build/qa/%.ok: build/gds/%.gds klayout/cell_qa.drc atsyn/qa.py template/kit_measures.json template/sg13g2_9t.json | $(READY)
	$(ATSYN) qa $< --folder build/qa/$*
	touch $@

build/cdl/%.cdl: cells/%.sp atsyn/views/cdl.py | $(READY)
	$(ATSYN) cdl $< --out $@

build/cases/layout/%.json: tests/cases/%.sp $(SOURCES) | $(READY)
	$(ATSYN) layout $< --out $@ $(if $(wildcard tests/cases/$*.route.json),--preroute tests/cases/$*.route.json)

build/cases/gds/%.gds: build/cases/layout/%.json klayout/draw_cell.rb atsyn/draw.py | $(READY)
	$(ATSYN) draw $< --out $@ --folder build/cases/draw/$*

build/cases/lef/%.lef: build/cases/gds/%.gds tests/cases/%.sp atsyn/views/lef.py | $(READY)
	$(ATSYN) lef $< --netlist tests/cases/$*.sp --out $@

# A case that does not route is built no further; it must then stand in tests/cases/misses.txt.
cases: | $(READY)
	-@$(MAKE) --no-print-directory -k -j$(JOBS) $(CASE_VIEWS)
	@for case in $(CASES); do \
	  if [ -f build/cases/gds/$$case.gds ] && [ -f build/cases/lef/$$case.lef ]; then :; \
	  elif grep -q "^$$case layout:" tests/cases/misses.txt; then echo "listed miss: $$case has no layout"; \
	  else echo "$$case has no layout and is not a listed miss" >&2; exit 1; fi; \
	done
	$(SIGNOFF) run signoff/cases.toml --only drc,lvs

# each cell and case laid out alone on one core, with its time, tries and Metal2 figures
bench-layout: | $(READY)
	@rm -rf build/bench && mkdir -p build/bench
	@for netlist in $(CELLS:%=cells/%.sp) $(CASES:%=tests/cases/%.sp); do \
	  name=$$(basename $$netlist .sp); route=$${netlist%.sp}.route.json; \
	  taskset -c 0 $(ATSYN) layout $$netlist --out build/bench/$$name.json \
	    $$( [ -f $$route ] && echo --preroute $$route ) > build/bench/$$name.log 2>&1 || true; \
	  head -3 build/bench/$$name.txt 2>/dev/null || (echo "$$name: no layout"; head -3 build/bench/$$name.log); \
	done

# width and Metal2 of every cell and case against their goals; a missed goal must stand on an open list
LAYOUT_FIGURES = $(CELLS:%=build/layout/%.figures) $(CASES:%=build/cases/layout/%.figures)
layout-goals: | $(READY)
	$(ATSYN) report $(LAYOUT_FIGURES)

cells-report: | $(READY)
	$(ATSYN) report $(LAYOUT_FIGURES) --out reports/cells.md

# a rebuild fault remakes one small cell, not the library
rebuild-one: | $(READY)
	rm -f build/layout/$(FAULT_CELL).* build/gds/$(FAULT_CELL).gds build/lef/$(FAULT_CELL).lef
	$(MAKE) --no-print-directory build/gds/$(FAULT_CELL).gds build/lef/$(FAULT_CELL).lef

# copy rebuilt views over the committed ones, after a change that moves them
views: library
	cp $(LAYOUTS) layout/
	cp $(LEFS) lef/
	cp $(CDLS) cdl/

# characterisation: netlists extracted with wire resistance, one Liberty file a corner, and the views read from them
LIB_CORNERS := typ_1p20V_25C slow_1p08V_125C
EXTRACTED := $(CHARACTERISED:%=build/extracted/%.spice)
LIBS := $(LIB_CORNERS:%=build/lib/atsyn_%.lib)
VERILOG := $(CHARACTERISED:%=build/verilog/%.v)
DATASHEETS := $(CHARACTERISED:%=build/datasheets/%.md)
CHAR_SOURCES := $(filter-out atsyn/char/bisection.py,$(wildcard atsyn/char/*.py)) atsyn/spice.py atsyn/liberty.py atsyn/function.py cells/functions.toml

.PHONY: lib lib-views

lib: $(LIBS) $(VERILOG) $(DATASHEETS)

build/extracted/%.spice: build/gds/%.gds cells/%.sp signoff/atsyn.toml | machine
	$(SIGNOFF) extract signoff/atsyn.toml $*

# every cell of a corner in one run, so that its decks share one pool of nproc workers
build/lib/atsyn_%.lib: $(EXTRACTED) $(LEFS) $(CHAR_SOURCES) | $(READY)
	$(ATSYN) char $(CHARACTERISED) --corner $* --out $@

build/verilog/%.v: build/lib/atsyn_typ_1p20V_25C.lib cells/%.sp cells/functions.toml atsyn/views/verilog.py | $(READY)
	$(ATSYN) verilog cells/$*.sp --liberty $< --out $@

build/datasheets/%.md: $(LIBS) cells/%.sp cells/functions.toml atsyn/views/datasheet.py | $(READY)
	$(ATSYN) datasheet cells/$*.sp --liberty $(LIBS) --out $@

# points of the flip-flop's setup and hold tables against a bisection to 1 ps in decks of their own
.PHONY: constraint-check
constraint-check: $(LIBS) build/extracted/atsyn_dfsstc_1.spice | $(READY)
	@status=0; for corner in $(LIB_CORNERS); do \
	  $(ATSYN) bisect atsyn_dfsstc_1 --corner $$corner --liberty build/lib/atsyn_$$corner.lib || status=1; \
	done; exit $$status

# copy the characterised views over the committed ones, after a change that moves them
lib-views: lib
	mkdir -p lib verilog doc/datasheets
	cp $(LIBS) lib/
	cp $(VERILOG) verilog/
	cp $(DATASHEETS) doc/datasheets/

# kit comparison: each central cell and its nearest kit cell, both extracted, in the same benches at both corners
# The full adder's kit mapping does not settle in the bench's 2 ns window at the slow corner (part:fa_comparison).
COMPARED := $(filter-out atsyn_fa_1,$(CENTRAL))
COMPARE_REPORT ?= reports/kit_comparison.md

.PHONY: compare

compare: $(COMPARED:%=build/extracted/%.spice) $(COMPARED:%=build/lef/%.lef) | $(READY)
	$(ATSYN) compare $(COMPARED) --out $(COMPARE_REPORT)

# routed test block
# Each run starts from an empty folder, so that no stage of an older run is reused.
FLOW_HOME ?= /opt/orfs/flow
# the registered adder; block/config.mk alone routes the adder without its registers
BLOCK_DESIGN ?= atsyn_adder_registered
BLOCK_CONFIG ?= block/registered/config.mk
BLOCK_WORK := build/block
BLOCK_RESULTS := $(BLOCK_WORK)/results/ihp-sg13g2/$(BLOCK_DESIGN)/base

.PHONY: block flow-home

block: flow-home $(BLOCK_WORK)/6_final.odb $(BLOCK_WORK)/6_final.gds

flow-home:
	@test -f $(FLOW_HOME)/Makefile || { echo "atsyn: FLOW_HOME=$(FLOW_HOME) holds no OpenROAD flow scripts" >&2; exit 1; }

$(BLOCK_WORK)/6_final.odb $(BLOCK_WORK)/6_final.gds &: $(BLOCK_CONFIG) block/config.mk block/atsyn_adder.v $(dir $(BLOCK_CONFIG))$(BLOCK_DESIGN).v $(dir $(BLOCK_CONFIG))$(BLOCK_DESIGN).sdc $(GDS) $(LEFS) $(LIBS)
	rm -rf $(BLOCK_WORK)
	mkdir -p $(BLOCK_WORK)
	$(MAKE) --no-print-directory -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/$(BLOCK_CONFIG) \
	  WORK_HOME=$(CURDIR)/$(BLOCK_WORK) LIBRARY_CELLS="$(BLOCK_CELLS)" LIBRARY_VIEWS=$(CURDIR)/build \
	  NUM_CORES=$$(nproc) > $(BLOCK_WORK)/flow.log 2>&1 || (tail -40 $(BLOCK_WORK)/flow.log; exit 1)
	cp $(BLOCK_RESULTS)/6_final.odb $(BLOCK_RESULTS)/6_final.gds $(BLOCK_WORK)/

# Monte Carlo with our own draws (atsyn mc) on a cell's extracted netlist, at both corners
MC_CELL := atsyn_dfsstc_1
MC_BENCH := benches/capture_dfsstc.sp
# the clock-to-Q measures, which a latch that never flips lacks, as in the bench's entry in signoff/atsyn.toml
MC_MAY_FAIL := rise_delay fall_delay rise_after_hold_delay fall_after_hold_delay clk_to_q_rise_ps clk_to_q_fall_ps \
	clk_to_q_rise_after_hold_ps clk_to_q_fall_after_hold_ps clk_to_q_ps
MC_FIGURE := clk_to_q_ps
MC_SAMPLES ?= 200
# CI's samples, which are also the ones compared with signoff's
MC_CI_SAMPLES := 50
MC_CORNERS := typ_1p20V_25C slow_1p08V_125C
# the driver's own sources; the report and the comparison read its records and change no run
MC_SOURCES := $(filter-out atsyn/mc/report.py atsyn/mc/compare.py,$(wildcard atsyn/mc/*.py)) atsyn/spice.py
# signoff's spec row on the same bench, and the files that its run must have read as they are now
MC_ROW := dfsstc_clk_to_q_3sigma
SIGNOFF_RUN := build/signoff/atsyn
MC_SIGNOFF := --signoff $(SIGNOFF_RUN) --row $(MC_ROW) --input $(MC_BENCH) --input build/gds/$(MC_CELL).gds

.PHONY: mc mc-ci mc-compare matched-pair

define mc_run
build/mc/$(MC_CELL)_$(1)_$(2).json: build/extracted/$(MC_CELL).spice $(MC_BENCH) $(MC_SOURCES) | $(READY)
	$(ATSYN) mc $(MC_BENCH) $$< --corner $(1) --first 1 --count $(2) --pass captured \
	  $(MC_MAY_FAIL:%=--may-fail %) --folder build/mc/$(MC_CELL)_$(1)_$(2) --out $$@
endef
$(foreach corner,$(MC_CORNERS),$(foreach count,$(sort $(MC_SAMPLES) $(MC_CI_SAMPLES)),$(eval $(call mc_run,$(corner),$(count)))))

# the report needs signoff's spec samples of the same layout: signoff run signoff/atsyn.toml --only spec
mc: $(MC_CORNERS:%=build/mc/$(MC_CELL)_%_$(MC_SAMPLES).json) | $(READY)
	$(ATSYN) mc-report $^ --figure $(MC_FIGURE) $(MC_SIGNOFF) --count $(MC_CI_SAMPLES) --command "make mc" \
	  --out reports/monte_carlo.md

mc-ci: $(MC_CORNERS:%=build/mc/$(MC_CELL)_%_$(MC_CI_SAMPLES).json) | $(READY)
	$(ATSYN) mc-report $^ --figure $(MC_FIGURE) --command "make mc-ci"

# our clock-to-Q sigma against signoff's at the typical corner, after a signoff run that held the spec rows
mc-compare: build/mc/$(MC_CELL)_typ_1p20V_25C_$(MC_CI_SAMPLES).json | $(READY)
	$(ATSYN) mc-compare $< $(MC_SIGNOFF) --figure $(MC_FIGURE) --count $(MC_CI_SAMPLES)

# the matched-pair test alone, which the fault shared_mismatch_draw runs
matched-pair: | $(READY)
	$(PYTHON) -m pytest -q tests/test_mc.py -k matched_pair

unit: | $(READY)
	$(PYTHON) -m pytest -q tests

pending:
	@echo "signoff/pending, the figures, cells, rows and faults not met or built yet:"
	@grep -v '^\s*#' signoff/pending | grep -v '^\s*$$' | sed 's/^/  /'

signoff: | machine
	$(SIGNOFF) run signoff/atsyn.toml

# each stage prints its wall time
stage = @start=$$(date +%s); echo "== $(1)"; $(MAKE) --no-print-directory $(2); status=$$?; \
	echo "== $(1): $$(( $$(date +%s) - start )) s"; exit $$status

test:
	$(call stage,central cells,central)
	$(call stage,library,library)
	$(call stage,characterisation,lib)
	$(call stage,constraints against a bisection,constraint-check)
	$(call stage,kit comparison,compare COMPARE_REPORT=build/compare/kit_comparison.md)
	$(call stage,routed block,block)
	$(call stage,planted layout cases,cases)
	$(call stage,layout goals,layout-goals)
	$(call stage,unit tests,unit)
	$(call stage,Monte Carlo samples 1 to $(MC_CI_SAMPLES),mc-ci)
	@$(MAKE) --no-print-directory pending
	$(call stage,signoff,signoff)
	$(call stage,engine comparison,mc-compare)

clean:
	rm -rf build

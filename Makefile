# LNA build, benches and recorded runs

PYTHON ?= python3
CONFIG := signoff/lna.toml
BENCHES := sp noise ripple supply top codes steps overdrive model
CORNER ?= tt

# Python packages of the scripts, benches and tests
PACKAGES := numpy scipy scikit-rf matplotlib gdstk pytest

# drawn blocks, one layout/lna_BLOCK.py each, and the modules that those scripts share
# A shared module must not be named lna_*.py, because it would be run as a block.
LAYOUT_CELLS := $(basename $(notdir $(wildcard layout/lna_*.py)))
LAYOUT_GDS := $(LAYOUT_CELLS:%=build/gds/%.gds)
LAYOUT_SHARED := $(filter-out $(LAYOUT_CELLS:%=layout/%.py),$(wildcard layout/*.py))

# recorded runs, outside CI
RUNS := runs/records.toml
CROSSINGS := ss_cold_passives_low,ss_hot_passives_low,ff_hot_1v62_passives_low,ff_hot_1v62_passives_high,ff_cold_passives_high,tt_passives_high,tt_passives_low
SIGNOFF_CORNERS := tt,ss_hot,ss_cold,ff_cold
TYPICAL_AND_FF_COLD := tt,ff_cold
TWO_TONE_CORNERS ?= tt,ss_hot,ss_cold,ff_cold
LADDER_CORNERS := tt,ss_hot
JOBS ?= 2

# finished run that the datasheet's tables and plots come from
RUN ?= build/signoff/lna
RUN_NAME ?= signoff run signoff/lna.toml on commit $(shell $(PYTHON) -c 'import sys; sys.path.insert(0, "scripts"); import records; print(records.commit_text())')

# Run command $(2) for run $(1), then write the run's tables into
# doc/records.rst. The tables are written even when the run fails, and the
# target then fails with the command's status.
define recorded_command
	@start=$$(date +%s); \
	commit=$$($(PYTHON) -c 'import sys; sys.path.insert(0, "scripts"); import records; print(records.commit_text())'); \
	$(2); \
	status=$$?; \
	$(PYTHON) scripts/records.py $(1) --seconds $$(( $$(date +%s) - start )) --status $$status \
		--commit "$$commit" && exit $$status
endef

# Run benches $(2) at corners $(3) into build/runs/$(1), as a recorded command
recorded_run = $(call recorded_command,$(1),signoff sim $(RUNS) $(2) --corner $(3) -j $(JOBS) --out build/runs/$(1))

.PHONY: all setup gmid test table ci cgate layout layout-png datasheet plots powerup-late powerup-pmirror \
	crossings largest-input feedback settling power-no-ls-drop two-tone fn-open ladder bias clean

all: gmid test

# packages that a fresh clone needs
setup:
	$(PYTHON) -m pip install --quiet $(PACKAGES)

# gm/ID tables of nfet_01v8 at the core's length
gmid:
	$(PYTHON) scripts/gmid.py --corner tt --temp 27 --length 0.15

test:
	$(PYTHON) -m pytest tests -q

# every bench at one corner, side by side, then the tables of modes and figures
# The packages go in before the layout scripts import gdstk, also under -j.
.NOTPARALLEL: table
table: setup layout views
	signoff sim $(CONFIG) $(BENCHES) --corner $(CORNER) --out build/table
	$(PYTHON) scripts/results_table.py "signoff sim at $(CORNER)" build/table/spec/values.csv \
		--corner $(CORNER) --modes build/table/spec

ci:
	bash .ci/run

# drawn blocks, build/gds/lna_BLOCK.gds from layout/lna_BLOCK.py
layout: $(LAYOUT_GDS)

build/gds/%.gds: layout/%.py $(LAYOUT_SHARED)
	@mkdir -p $(@D)
	$(PYTHON) $< $@

# the assembled macro places every block's GDS
build/gds/lna_macro.gds: $(filter-out build/gds/lna_macro.gds,$(LAYOUT_GDS))

# pictures of the drawn blocks for the docs, doc/lna_BLOCK_layout.png
layout-png: layout
	$(PYTHON) scripts/layout_png.py $(LAYOUT_GDS) --out doc

# datasheet tables from the run, the records and the drawn core
datasheet: layout
	$(PYTHON) scripts/datasheet_tables.py "$(RUN_NAME)" $(RUN)

# datasheet plots from the run
plots:
	$(PYTHON) scripts/datasheet_plots.py "$(RUN_NAME)" $(RUN)

# design bench for the compensation capacitors
cgate:
	signoff sim $(CONFIG) cgate --corner tt

# recorded run: IBIAS arriving 100 ns after VDD
powerup-late: layout
	$(call recorded_run,powerup_late,powerup_late,tt)

# recorded run: each block's shortest benches at the crossings
crossings: layout
	$(call recorded_run,crossings,sp noise supply overdrive ripple top,$(CROSSINGS))

# recorded run: largest input of every mode under the 1.98 V rule
largest-input: layout
	$(call recorded_run,largest_input,largest_input,$(TYPICAL_AND_FF_COLD))

# recorded run: sp bench with 5 fF from drain to gate
feedback: layout
	$(call recorded_run,feedback,sp sp_feedback,$(TYPICAL_AND_FF_COLD))

# recorded run: settling after power-up and after every mode change
settling: layout
	$(call recorded_run,settling,supply_settling top top_modes top_fine,$(SIGNOFF_CORNERS))

# recorded run: HG-FP power with LS's DC drop removed
power-no-ls-drop: layout
	$(PYTHON) scripts/inline_top.py benches/supply_no_ls_drop.sp --added LLS RLS LLSDC --removed XLS
	$(call recorded_run,power_no_ls_drop,supply supply_no_ls_drop,tt)

# recorded run: IBIAS from a pfet_01v8 mirror on VDD at the slow cold corner
powerup-pmirror: layout
	$(call recorded_run,powerup_pmirror,powerup_pmirror,ss_cold)

# recorded run: two-tone IIP3 on transistors against the model, at the four
# signoff corners unless TWO_TONE_CORNERS is set
two-tone: layout
	$(call recorded_run,two_tone,two_tone model,$(TWO_TONE_CORNERS))

# recorded run: sp and supply benches with FN1 and FN2 open
fn-open: layout
	$(call recorded_run,fn_open,sp_fn_open supply_fn_open,$(SIGNOFF_CORNERS))

# source-bus ladder of the core before and after the feed was moved to the centre, and
# the hand resistances of the macro's routes
ladder: layout
	$(call recorded_command,ladder,$(PYTHON) scripts/source_ladder.py --before 01e1558 --corners $(LADDER_CORNERS) --out build/runs/ladder)

# recorded run: operating point of the vcasc generator, on the schematic, whose device names the probes need
bias:
	$(call recorded_command,bias,signoff sim $(RUNS) bias_point --schematic --corner $(SIGNOFF_CORNERS) -j $(JOBS) --out build/runs/bias)

clean:
	rm -rf build

# views of the macro for integration: its LEF, the xschem symbols and the pin model
MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: views lef

views: layout build/lef/lna_macro.lef
	$(PYTHON) scripts/check_symbols.py
	$(PYTHON) scripts/check_pin_model.py

# macro LEF, written by Magic from the drawn macro
build/lef/lna_macro.lef: build/gds/lna_macro.gds scripts/macro_lef.tcl netlist/lna_macro.spice
	@mkdir -p $(@D)
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGIC_RC) scripts/macro_lef.tcl < /dev/null
	test -s $@

# committed LEF, copied from the built one after the macro's layout changes
lef: build/lef/lna_macro.lef
	@mkdir -p lef
	cp $< lef/lna_macro.lef

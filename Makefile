# ----------------------------------------------------------------------------
# Makefile  Build, test and sign-off of the library
# ----------------------------------------------------------------------------

PYTHON ?= python3
VENV   := .venv
PY     := $(VENV)/bin/python
CELLS  := pomx_tap pomx_fill_1 pomx_inv_2 pomx_buf_16 pomx_dfbbp_1
EXTRA_CELLS := pomx_fill_4 pomx_conb_1 pomx_inv_8 pomx_nand2_2
ALL_CELLS := $(CELLS) $(EXTRA_CELLS)
TIMED  := pomx_inv_2 pomx_buf_16 pomx_dfbbp_1
SITE   := pomx_tall
CORE   := pomx_core
EXTRA  := pomx_extra
CORNERS := tt ss
LIBS   := lib/$(CORE)__tt_025C_1v80.lib lib/$(CORE)__ss_100C_1v60.lib
EXTRA_LIBS := lib/$(EXTRA)__tt_025C_1v80.lib lib/$(EXTRA)__ss_100C_1v60.lib
JOBS   ?= $(shell nproc)
BLOCK  ?= counter16_core
BLOCK_DIR ?= block/$(BLOCK)
TIE_BLOCK := tie_block
BLOCK_WORK := build/block/$(BLOCK)
BLOCK_RESULTS := $(BLOCK_WORK)/results/pomx/$(BLOCK)/base
FLOW_STAGES := synth floorplan place cts route finish

# stage timing: $(call timed,NAME,COMMAND)
timed = start=$$(date +%s); $(2); status=$$?; \
	printf 'stage %-24s %5d s\n' $(1) $$(( $$(date +%s) - start )); exit $$status

.PHONY: all views layout extract char char-report liberty update platform block tie-block gatesim block-report \
	block-check margins-report pictures constraint-check constraint-sweep datasheets \
	datasheets-update kit-comparison collect test signoff check clean

all: views char liberty block

# ============================================================================
# Virtual environment
# ============================================================================

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --editable '.[test]'
	touch $@

# ============================================================================
# Views
# ============================================================================

# The specify blocks of the Verilog come from the committed tt Liberty.
views: $(VENV)/.installed
	$(PY) -m poise build $(CELLS) --liberty $(word 1,$(LIBS))
	$(PY) -m poise build $(EXTRA_CELLS) --liberty $(word 1,$(EXTRA_LIBS))

# GDS and LEF alone, for faults that break LVS, which signoff extract refuses
layout: $(VENV)/.installed
	$(PY) -m poise build --only layout $(ALL_CELLS)

# ============================================================================
# Characterisation and Liberty
# ============================================================================

# Extraction reads the GDS that make views wrote.
extract: $(VENV)/.installed
	signoff extract signoff/$(CORE).toml
	signoff extract signoff/$(EXTRA).toml

char: extract
	$(PY) -m poise characterise $(CELLS) $(addprefix --corner ,$(CORNERS)) --jobs $(JOBS)
	echo "make char at $$(git describe --always --dirty) on $$(date +%F) with $(JOBS) processes" \
		> build/char/$(CORE).run
	$(PY) -m poise characterise $(EXTRA_CELLS) $(addprefix --corner ,$(CORNERS)) --jobs $(JOBS)
	echo "make char at $$(git describe --always --dirty) on $$(date +%F) with $(JOBS) processes" \
		> build/char/$(EXTRA).run

# Transients, side states and search tries of the last make char, beside
# the figures of the run before this method (doc/reports/char_before.json)
char-report: $(VENV)/.installed
	$(PY) -m poise.characterise.report $(TIMED) $(addprefix --corner ,$(CORNERS)) \
		--run "$$(cat build/char/$(CORE).run)" --before doc/reports/char_before.json \
		--out doc/reports/characterisation_run.rst

# Second readings from swept waveforms: one setup and one removal point within
# 10 ps of their bisection, and every pulse width working at its width and
# failing 30% shorter, at both corners
constraint-check: $(VENV)/.installed
	$(MAKE) --no-print-directory -j$(JOBS) constraint-sweep \
		$(addprefix constraint-pulses-,$(CORNERS))

constraint-sweep:
	$(PY) -m poise.characterise.sweepread --corner tt --work build/char/sweeps

constraint-pulses-%:
	$(PY) -m poise.characterise.sweepread --pulses --corner $* --work build/char/pulses

# Liberty alone, from the results already in build/char
liberty: $(VENV)/.installed
	$(PY) -m poise liberty $(CELLS) --library $(CORE) $(addprefix --corner ,$(CORNERS))
	$(PY) -m poise liberty $(EXTRA_CELLS) --library $(EXTRA) $(addprefix --corner ,$(CORNERS))

# committed views from the built ones; the Verilog is built again from the
# new Liberty, because its specify blocks read the committed tt file
update: views
	cp build/lib/$(CORE)__*.lib build/lib/$(EXTRA)__*.lib lib/
	cp build/char/$(CORE).run build/char/$(EXTRA).run lib/
	$(PY) -m poise build $(CELLS) --liberty $(word 1,$(LIBS))
	$(PY) -m poise build $(EXTRA_CELLS) --liberty $(word 1,$(EXTRA_LIBS))
	for cell in $(ALL_CELLS); do \
		cp build/views/$$cell/$$cell.cdl build/views/$$cell/$$cell.lef \
			build/views/$$cell/$$cell.v cells/$$cell/; \
	done
	cp build/views/$(SITE).site.lef lef/

# ============================================================================
# Datasheets
# ============================================================================

# Datasheets from the committed Liberty, parameters and reports, beside the
# kit's Liberty under PDK_ROOT; the delay pictures stay in build/datasheets.
# CI builds them for the rebuilt check, so only datasheets-update copies them.
datasheets: $(VENV)/.installed
	$(PY) -m poise datasheets $(CELLS) --library $(CORE) $(addprefix --corner ,$(CORNERS)) \
		--out build/datasheets
	$(PY) -m poise datasheets $(EXTRA_CELLS) --library $(EXTRA) $(addprefix --corner ,$(CORNERS)) \
		--out build/datasheets

datasheets-update: datasheets
	mkdir -p doc/datasheets
	for cell in $(ALL_CELLS); do cp build/datasheets/$$cell.rst doc/datasheets/; done

# Every cell beside the kit's, from the same committed files
kit-comparison: $(VENV)/.installed
	$(PY) -m poise.views.comparison --library $(CORE) --library $(EXTRA)

# The spec figures of the last signoff run, committed for the datasheets
collect: $(VENV)/.installed
	$(PY) -m poise collect --run-dir build/signoff/$(CORE) --config signoff/$(CORE).toml \
		--out doc/reports/$(CORE)_values.csv

# ============================================================================
# Studies
# ============================================================================

# The margin study at 20 points, its setting devices, the keeper sweep and the
# second methods, on the netlist that make extract wrote
margins-report: extract
	$(PY) -m poise.study.report --jobs $(JOBS) --report doc/reports/margins.rst

# layout pictures of the central cells, named in doc/reports/density.rst
pictures: views
	mkdir -p build/pictures
	for cell in pomx_inv_2 pomx_buf_16 pomx_dfbbp_1; do \
		klayout -zz -r study/density/picture.py -rd gds=build/gds/$$cell.gds \
			-rd png=build/pictures/$$cell.png || exit 1; \
	done

# ============================================================================
# Block
# ============================================================================

# The platform reads the committed LEF and Liberty and the GDS that make views
# wrote.
platform: views
	@test -n "$(FLOW_HOME)" || { echo "FLOW_HOME is not set (OpenROAD-flow-scripts)" >&2; exit 1; }
	$(PY) -m poise platform $(ALL_CELLS) --library $(CORE) --library $(EXTRA) \
		--corner tt_025C_1v80 --corner ss_100C_1v60 --flow-home $(FLOW_HOME)

# Each stage runs from a fresh run folder, so no result of an earlier run
# stands in for a stage that fails.
block: platform
	rm -rf $(BLOCK_WORK)
	mkdir -p $(BLOCK_WORK)
	@echo "cores $(JOBS) of $$(nproc)" > $(BLOCK_WORK)/stages.txt
	@for stage in $(FLOW_STAGES); do \
		start=$$(date +%s); \
		$(MAKE) --no-print-directory -C $(BLOCK_WORK) -f $(FLOW_HOME)/Makefile \
			DESIGN_CONFIG=$(CURDIR)/$(BLOCK_DIR)/config.mk \
			PLATFORM_DIR=$(CURDIR)/build/platform WORK_HOME=$(CURDIR)/$(BLOCK_WORK) \
			NUM_CORES=$(JOBS) $$stage > $(BLOCK_WORK)/$$stage.log 2>&1; \
		status=$$?; \
		printf 'stage %-24s %5d s\n' flow_$$stage $$(( $$(date +%s) - start )) \
			| tee -a $(BLOCK_WORK)/stages.txt; \
		if [ $$status -ne 0 ]; then tail -30 $(BLOCK_WORK)/$$stage.log; exit $$status; fi; \
	done

# A block whose cell inputs are tied high and low, which the flow must map to
# pomx_conb_1 (tests/test_tie_block.py reads its routed netlist)
tie-block:
	$(MAKE) --no-print-directory block BLOCK=$(TIE_BLOCK) BLOCK_DIR=tests/cases/$(TIE_BLOCK)

# gate-level simulation of the routed netlist
gatesim: $(VENV)/.installed
	$(PY) -m poise.gatesim --netlist $(BLOCK_RESULTS)/6_final.v --work build/gatesim

# The committed report names the run that made it. CI writes its own copy
# into build/, which checks the figures against the flow's final report.
block-report: $(VENV)/.installed
	$(PY) -m poise.blockreport --work $(BLOCK_WORK) --out doc/reports/$(BLOCK).rst

block-check: $(VENV)/.installed
	mkdir -p build/reports
	$(PY) -m poise.blockreport --work $(BLOCK_WORK) --out build/reports/$(BLOCK).rst

# ============================================================================
# Checks
# ============================================================================

test: $(VENV)/.installed
	$(PY) -m pytest -q

signoff: views
	signoff run signoff/pomx_core.toml
	signoff run signoff/pomx_extra.toml

check:
	@$(call timed,venv,$(MAKE) --no-print-directory $(VENV)/.installed)
	@$(call timed,build,$(MAKE) --no-print-directory views)
	@$(call timed,characterise,$(MAKE) --no-print-directory char liberty)
	@$(call timed,constraint_check,$(MAKE) --no-print-directory constraint-check)
	@$(call timed,block,$(MAKE) --no-print-directory block)
	@$(call timed,tie_block,$(MAKE) --no-print-directory tie-block)
	@$(call timed,block_checks,$(MAKE) --no-print-directory gatesim block-check)
	@$(call timed,pytest,$(MAKE) --no-print-directory test)
	@$(call timed,datasheets,$(MAKE) --no-print-directory datasheets)
	@$(call timed,signoff_pomx_core,signoff run signoff/pomx_core.toml)
	@$(call timed,signoff_pomx_extra,signoff run signoff/pomx_extra.toml)

clean:
	rm -rf build

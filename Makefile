# ----------------------------------------------------------------------------
# Makefile  Build, test and sign-off of the library
# ----------------------------------------------------------------------------

PYTHON ?= python3
VENV   := .venv
PY     := $(VENV)/bin/python
CELLS  := pomx_tap pomx_fill_1 pomx_inv_2 pomx_buf_16 pomx_dfbbp_1
SITE   := pomx_tall
CORE   := pomx_core
CORNERS := tt ss
LIBS   := lib/$(CORE)__tt_025C_1v80.lib lib/$(CORE)__ss_100C_1v60.lib
JOBS   ?= $(shell nproc)

# stage timing: $(call timed,NAME,COMMAND)
timed = start=$$(date +%s); $(2); status=$$?; \
	printf 'stage %-24s %5d s\n' $(1) $$(( $$(date +%s) - start )); exit $$status

.PHONY: all views layout extract char liberty update test signoff check clean

all: views char liberty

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

# GDS and LEF alone, for faults that break LVS, which signoff extract refuses
layout: $(VENV)/.installed
	$(PY) -m poise build --only layout $(CELLS)

# ============================================================================
# Characterisation and Liberty
# ============================================================================

# Extraction reads the GDS that make views wrote.
extract: $(VENV)/.installed
	signoff extract signoff/$(CORE).toml

char: extract
	$(PY) -m poise characterise $(CELLS) $(addprefix --corner ,$(CORNERS)) --jobs $(JOBS)

# Liberty alone, from the results already in build/char
liberty: $(VENV)/.installed
	$(PY) -m poise liberty $(CELLS) --library $(CORE) $(addprefix --corner ,$(CORNERS))

# committed views from the built ones; the Verilog is built again from the
# new Liberty, because its specify blocks read the committed tt file
update: views
	cp build/lib/$(CORE)__*.lib lib/
	$(PY) -m poise build $(CELLS) --liberty $(word 1,$(LIBS))
	for cell in $(CELLS); do \
		cp build/views/$$cell/$$cell.cdl build/views/$$cell/$$cell.lef \
			build/views/$$cell/$$cell.v cells/$$cell/; \
	done
	cp build/views/$(SITE).site.lef lef/

# ============================================================================
# Checks
# ============================================================================

test: $(VENV)/.installed
	$(PY) -m pytest -q

signoff: views
	signoff run signoff/pomx_core.toml

check:
	@$(call timed,venv,$(MAKE) --no-print-directory $(VENV)/.installed)
	@$(call timed,build,$(MAKE) --no-print-directory views)
	@$(call timed,characterise,$(MAKE) --no-print-directory char liberty)
	@$(call timed,pytest,$(MAKE) --no-print-directory test)
	@$(call timed,signoff_pomx_core,signoff run signoff/pomx_core.toml)

clean:
	rm -rf build

# ----------------------------------------------------------------------------
# Makefile  Build, test and sign-off of the library
# ----------------------------------------------------------------------------

PYTHON ?= python3
VENV   := .venv
PY     := $(VENV)/bin/python
CELLS  := pomx_tap pomx_fill_1 pomx_inv_2 pomx_buf_16 pomx_dfbbp_1
SITE   := pomx_tall

# stage timing: $(call timed,NAME,COMMAND)
timed = start=$$(date +%s); $(2); status=$$?; \
	printf 'stage %-24s %5d s\n' $(1) $$(( $$(date +%s) - start )); exit $$status

.PHONY: all views layout update test signoff check clean

all: views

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

views: $(VENV)/.installed
	$(PY) -m poise build $(CELLS)

# GDS and LEF alone, for faults that break LVS, which signoff extract refuses
layout: $(VENV)/.installed
	$(PY) -m poise build --only layout $(CELLS)

# committed views from the built ones
update: views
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
	@$(call timed,pytest,$(MAKE) --no-print-directory test)
	@$(call timed,signoff_pomx_core,signoff run signoff/pomx_core.toml)

clean:
	rm -rf build

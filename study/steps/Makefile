# ----------------------------------------------------------------------------
# Makefile  Time-step study of the characterisation
# ----------------------------------------------------------------------------

ROOT     := $(abspath ../..)
BUILD    := $(ROOT)/build/steps
PY       := $(ROOT)/.venv/bin/python
CELLS    := pomx_inv_2 pomx_buf_16 pomx_dfbbp_1
NETLISTS := $(foreach cell,$(CELLS),$(ROOT)/build/extracted/$(cell).spice)
ifndef PDK_ROOT
$(error PDK_ROOT must name the folder that holds sky130A)
endif

.PHONY: all clean

all: $(BUILD)/report.txt

# ============================================================================
# Netlists and runs
# ============================================================================

# The netlists are written by make char in the project folder, never here.
$(ROOT)/build/extracted/%.spice:
	@echo "$@: no extracted netlist; run make char in $(ROOT) first" >&2
	@exit 1

$(BUILD)/report.txt: steps.py $(NETLISTS)
	mkdir -p $(BUILD)
	cd $(ROOT) && $(PY) $(CURDIR)/steps.py --netlists $(ROOT)/build/extracted --out $(BUILD)

clean:
	rm -rf $(BUILD)

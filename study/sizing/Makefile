# ----------------------------------------------------------------------------
# Makefile  Sizing runs of pomx_dfbbp_1
# ----------------------------------------------------------------------------

ROOT     := $(abspath ../..)
BUILD    := $(ROOT)/build/sizing
CDL      := $(ROOT)/cells/pomx_dfbbp_1/pomx_dfbbp_1.cdl
ifndef PDK_ROOT
$(error PDK_ROOT must name the folder that holds sky130A)
endif
LIBRARY  := $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice
CORNERS  := tt ss ff sf fs
DECKS    := write_margin pulse_width fight_current hold_margin function
LOAD     ?= 1f

COLUMNS_write_margin  := corner supply temperature write_zero_V write_one_V
COLUMNS_pulse_width   := corner supply temperature data shortest_pulse_s
COLUMNS_fight_current := corner supply temperature reset_A set_A reset_ma_V set_ma_V
COLUMNS_hold_margin   := corner supply temperature hold_zero_V hold_one_V
COLUMNS_function      := corner supply temperature failures

.PHONY: all clean
.SECONDEXPANSION:

all: $(foreach deck,$(DECKS),$(BUILD)/$(deck).txt)

# ============================================================================
# Netlist and corners
# ============================================================================

$(BUILD)/pomx_dfbbp_1.sp: $(CDL) netlist.awk
	mkdir -p $(BUILD)
	awk -v sizes=$(BUILD)/sizes.sp -v load=$(LOAD) -f netlist.awk $(CDL) > $@

$(BUILD)/%/corner.lib: $(BUILD)/pomx_dfbbp_1.sp
	mkdir -p $(@D)
	echo ".lib $(LIBRARY) $*" > $@
	ln -sf ../sizes.sp ../pomx_dfbbp_1.sp $(@D)

# ============================================================================
# Runs
# ============================================================================

# The decks include corner.lib, sizes.sp and the netlist from the working
# folder, so each corner runs in its own folder.
$(BUILD)/%.log: $$(dir $$@)corner.lib $$(notdir $$*).sp
	cd $(@D) && ngspice -b $(CURDIR)/$(notdir $*).sp > $@ 2>&1

$(BUILD)/%.txt: $$(foreach corner,$$(CORNERS),$$(BUILD)/$$(corner)/$$*.log)
	echo "$(COLUMNS_$*)" > $@
	for corner in $(CORNERS); do \
	    sed -n "s/^result /$$corner /p" $(BUILD)/$$corner/$*.log; \
	done >> $@

clean:
	rm -rf $(BUILD)

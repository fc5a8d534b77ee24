# ----------------------------------------------------------------------------
# Makefile  Off current of the kit's devices at tt
# ----------------------------------------------------------------------------

ROOT  := $(abspath ../..)
BUILD := $(ROOT)/build/leakage
ifndef PDK_ROOT
$(error PDK_ROOT must name the folder that holds sky130A)
endif
LIBRARY := $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice

.PHONY: all clean

all: $(BUILD)/off_current.txt

$(BUILD)/off_current.txt: off_current.sp
	mkdir -p $(BUILD)
	echo ".lib $(LIBRARY) tt" > $(BUILD)/corner.lib
	cp off_current.sp $(BUILD)/
	cd $(BUILD) && ngspice -b off_current.sp > off_current.log 2>&1
	grep -E '^(nfet_off_a|pfet_off_a|inverter_mean_w) = ' $(BUILD)/off_current.log > $@
	test $$(wc -l < $@) -eq 3
	cat $@

clean:
	rm -rf $(BUILD)

# ----------------------------------------------------------------------------
# config.mk  Platform of the pomx_tall row
# ----------------------------------------------------------------------------

export PROCESS = 130

# ============================================================================
# Technology and library
# ============================================================================

export TECH_LEF     = $(PLATFORM_DIR)/lef/pomx_tall.tlef
export SC_LEF       = $(PLATFORM_DIR)/lef/pomx.lef
export GDS_FILES    = $(sort $(wildcard $(PLATFORM_DIR)/gds/*.gds))
export CDL_FILE     = $(PLATFORM_DIR)/cdl/pomx.cdl

# Synthesis and the single-corner steps read the slow corner, because the
# clock period is chosen for it.
export LIB_FILES    = $(PLATFORM_DIR)/lib/pomx_core__ss_100C_1v60.lib \
                      $(PLATFORM_DIR)/lib/pomx_extra__ss_100C_1v60.lib
export CORNERS      = tt ss
export TT_LIB_FILES = $(PLATFORM_DIR)/lib/pomx_core__tt_025C_1v80.lib \
                      $(PLATFORM_DIR)/lib/pomx_extra__tt_025C_1v80.lib
export SS_LIB_FILES = $(PLATFORM_DIR)/lib/pomx_core__ss_100C_1v60.lib \
                      $(PLATFORM_DIR)/lib/pomx_extra__ss_100C_1v60.lib

# ============================================================================
# Synthesis
# ============================================================================

export TIEHI_CELL_AND_PORT    = pomx_conb_1 HI
export TIELO_CELL_AND_PORT    = pomx_conb_1 LO

export MIN_BUF_CELL_AND_PORTS = pomx_buf_16 A X
export ABC_DRIVER_CELL        = pomx_inv_2
export ABC_LOAD_IN_FF         = 5

# the kit's latch, clock-gate and adder maps name kit cells
export LATCH_MAP_FILE   =
export CLKGATE_MAP_FILE =
export ADDER_MAP_FILE   =

# ============================================================================
# Floorplan, placement and clock tree
# ============================================================================

export PLACE_SITE      = pomx_tall
export IO_PLACER_H    ?= met3
export IO_PLACER_V    ?= met2
export PDN_TCL        ?= $(PLATFORM_DIR)/pdn.tcl
export TAP_CELL_NAME   = pomx_tap
export TAPCELL_TCL    ?= $(PLATFORM_DIR)/tapcell.tcl
export FILL_CELLS     ?= pomx_fill_4 pomx_fill_1
export CTS_BUF_LIST   ?= pomx_buf_16
export PLACE_DENSITY  ?= 0.60
export MATCH_CELL_FOOTPRINT = 1

# ============================================================================
# Routing and extraction
# ============================================================================

export MIN_ROUTING_LAYER     ?= met1
export MIN_CLK_ROUTING_LAYER ?= met3
export MAX_ROUTING_LAYER     ?= met5
export FASTROUTE_TCL         ?= $(PLATFORM_DIR)/fastroute.tcl
export RCX_RULES              = $(PLATFORM_DIR)/rcx_patterns.rules

export KLAYOUT_TECH_FILE = $(PLATFORM_DIR)/sky130hd.lyt
export KLAYOUT_DRC_FILE  = $(PLATFORM_DIR)/drc/sky130hd.lydrc
export FILL_CONFIG       = $(PLATFORM_DIR)/fill.json

export PWR_NETS_VOLTAGES ?= VDD 1.8
export GND_NETS_VOLTAGES ?= VSS 0.0
export IR_DROP_LAYER     ?= met1

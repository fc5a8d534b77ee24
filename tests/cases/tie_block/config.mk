# ----------------------------------------------------------------------------
# config.mk  tie_block on the pomx_tall row
# ----------------------------------------------------------------------------

BLOCK_HOME := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME     = tie_block
export DESIGN_NICKNAME = tie_block
export PLATFORM        = pomx
export VERILOG_FILES   = $(BLOCK_HOME)/tie_block.v
export SDC_FILE        = $(BLOCK_HOME)/constraint.sdc

# ============================================================================
# Floorplan
# ============================================================================

# the smallest square whose core holds the met4 and met5 straps of pdn.tcl
export DIE_AREA  = 0 0 100 100
export CORE_AREA = 10 10 90 90

# ============================================================================
# Netlist kept as drawn
# ============================================================================

export GPL_TIMING_DRIVEN = 0
export DONT_BUFFER_PORTS = 1

# fixed seed of the detailed router
export OR_SEED = 1

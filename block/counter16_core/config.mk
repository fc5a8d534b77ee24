# ----------------------------------------------------------------------------
# config.mk  counter16_core on the pomx_tall row
# ----------------------------------------------------------------------------

BLOCK_HOME := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME     = counter16_core
export DESIGN_NICKNAME = counter16_core
export PLATFORM        = pomx
export VERILOG_FILES   = $(BLOCK_HOME)/counter16_core.v
export SDC_FILE        = $(BLOCK_HOME)/constraint.sdc

# ============================================================================
# Floorplan
# ============================================================================

export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN      = 2

# ============================================================================
# Netlist kept as drawn
# ============================================================================

# The netlist's own pomx_buf_16 fan-outs and port inverters stay: timing-driven
# global placement starts by removing buffers, and port buffering would add a
# second buffer at every port.
export GPL_TIMING_DRIVEN = 0
export DONT_BUFFER_PORTS = 1

# fixed seed of the detailed router
export OR_SEED = 1

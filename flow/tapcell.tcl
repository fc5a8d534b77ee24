# ----------------------------------------------------------------------------
# tapcell.tcl  Tap columns of the pomx_tall rows
# ----------------------------------------------------------------------------

# Taps stand 62 sites (28.52 um) apart in each row, with alternate rows offset
# by half of that. The gap of 28.06 um between two taps holds pomx_dfbbp_1
# (27.60 um), and no point of a row lies more than 14.3 um from a tap column,
# inside the 15 um of LU.2 and LU.3.
tapcell \
  -distance 14.26 \
  -tapcell_master "$::env(TAP_CELL_NAME)"

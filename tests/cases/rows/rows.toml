# ----------------------------------------------------------------------------
# rows.toml  Extraction of the case pomx_rows, for its LVS by signoff
# ----------------------------------------------------------------------------

kind = "cells"
kit  = "sky130"

[library]
cells     = ["pomx_rows"]
layout    = "pomx_rows.gds"
schematic = "pomx_rows.cdl"
lef       = ["pomx_rows.lef", "pomx_tall.site.lef"]

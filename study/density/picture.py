# ----------------------------------------------------------------------------
# picture.py  Layout picture of one cell, for KLayout's batch mode
# ----------------------------------------------------------------------------

# klayout -zz -r study/density/picture.py -rd gds=build/gds/CELL.gds -rd png=OUT.png
# The layer colours come from the kit's KLayout layer properties.

import os
import pya

view = pya.LayoutView()
view.load_layout(gds, 0)
properties = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech",
                          "sky130A.lyp")
if os.path.isfile(properties):
    view.load_layer_props(properties)
else:
    view.add_missing_layers()
view.max_hier()
view.zoom_fit()
view.save_image(png, 1600, 400)

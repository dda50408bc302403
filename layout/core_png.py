# ----------------------------------------------------------------------
# core_png.py  Renders the drawn core to a PNG
# ----------------------------------------------------------------------
# klayout -zz -r layout/core_png.py -rd gds=build/gds/twr_core.gds -rd png=doc/core_layout.png
import os

import pya

PROPERTIES = os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(PROPERTIES)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()
view.save_image(png, 1000, 750)

# Writes doc/CELL_layout.png for each drawn cell from build/layout/CELL.gds.
# Run by KLayout: klayout -zz -r layout/plot.py (KLayout's view has no Tcl binding).
import os
import sys

import pya

LAYER_PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

for cell in ("opamp", "cmfb"):
    gds = os.path.join("build", "layout", cell + ".gds")
    if not os.path.isfile(gds):
        sys.exit("missing " + gds)
    view = pya.LayoutView()
    view.load_layout(gds, True)
    if os.path.isfile(LAYER_PROPERTIES):
        view.load_layer_props(LAYER_PROPERTIES)
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    width = 360
    height = max(120, int(width * box.height() / box.width()))
    view.save_image(os.path.join("doc", cell + "_layout.png"), width, height)

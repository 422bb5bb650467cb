# python3 layout/plot.py build/gds/core.gds build/plots/core_layout.png
import os
import sys

import klayout.db as db
import klayout.lay as lay

WIDTH = 800
LAYER_PROPERTIES = os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp")

gds_path, png_path = sys.argv[1], sys.argv[2]
view = lay.LayoutView()
view.load_layout(gds_path, True)
if os.path.exists(LAYER_PROPERTIES):
    view.load_layer_props(LAYER_PROPERTIES)
view.max_hier()
view.zoom_fit()
box = view.active_cellview().layout().top_cell().dbbox()
height = int(round(WIDTH * box.height() / box.width()))
os.makedirs(os.path.dirname(png_path) or ".", exist_ok=True)
view.save_image(png_path, WIDTH, height)

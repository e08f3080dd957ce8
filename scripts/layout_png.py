# ------------------------------------------------------------------
# layout_png.py   picture of a drawn cell for the documents
# ------------------------------------------------------------------
# Usage: $PYTHON_EXE scripts/layout_png.py GDS PNG [WIDTH]
import os
import sys

import klayout.lay as lay

gds_path, png_path = sys.argv[1], sys.argv[2]
width = int(sys.argv[3]) if len(sys.argv) > 3 else 1600
pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
layer_properties = os.path.join(pdk_root, "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")

view = lay.LayoutView()
view.load_layout(gds_path, True)
view.load_layer_props(layer_properties)
view.max_hier()
view.zoom_fit()

# the cell is long and flat, so the picture keeps its aspect ratio
box = view.active_cellview().cell.dbbox()
height = max(200, int(width * box.height() / box.width() * 1.3))
view.save_image(png_path, width, height)

# ------------------------------------------------------------------
# narrow_metal.py   final layout with a met1 width and spacing fault
# ------------------------------------------------------------------
# Run by make_flow.sh with IN_GDS and OUT_GDS set. A 0.10 um square of
# met1 (under the 0.14 um width) is placed 0.05 um from a 0.50 um square
# (under the 0.14 um spacing) near the lower left corner of the block.
import os

import klayout.db as db

layout = db.Layout()
layout.read(os.environ["IN_GDS"])
top = layout.top_cell()
metal1 = layout.layer(68, 20)

box = top.bbox()
x = box.left + 2000
y = box.bottom + 2000
top.shapes(metal1).insert(db.Box(x, y, x + 100, y + 100))
top.shapes(metal1).insert(db.Box(x + 150, y, x + 650, y + 500))

layout.write(os.environ["OUT_GDS"])

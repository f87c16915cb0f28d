# ==============================================================================
# abstract_case.py  Small pad-like GDS cases for the abstract writer
# ==============================================================================
import sys

import klayout.db as db

folder, cell, width, height = sys.argv[1], sys.argv[2], float(sys.argv[3]), float(sys.argv[4])
pins = [name for name in sys.argv[5].split(",") if name]

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell(cell)
top.shapes(layout.layer(189, 4)).insert(db.DBox(0, 0, width, height))

# One Metal2 pin a pin, stacked from the pad edge
for index, name in enumerate(pins):
    box = db.DBox(5, 10 * index, width - 5, 10 * index + 3)
    top.shapes(layout.layer(10, 0)).insert(box)
    top.shapes(layout.layer(10, 2)).insert(box)
    top.shapes(layout.layer(10, 25)).insert(db.DText(name, db.DTrans(box.center().x, box.center().y)))

layout.write(f"{folder}/{cell}.gds")

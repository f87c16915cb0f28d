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

# The pad on the frame's pad pin area, a rail net as the frame's first
# iovss rail on Metal3, other pins as Metal2 straps to the top edge
for index, name in enumerate(pins):
    if name == "pad":
        box = db.DBox(5, 0, 75, 3)
    elif name == "iovss":
        box = db.DBox(0, 7, width, 32.5)
        top.shapes(layout.layer(30, 0)).insert(box)
        top.shapes(layout.layer(30, 2)).insert(box)
        top.shapes(layout.layer(30, 25)).insert(db.DText(name, db.DTrans(box.center().x, box.center().y)))
        continue
    else:
        box = db.DBox(10 * index, height - 13, 10 * index + 3.71, height)
    top.shapes(layout.layer(10, 0)).insert(box)
    top.shapes(layout.layer(10, 2)).insert(box)
    top.shapes(layout.layer(10, 25)).insert(db.DText(name, db.DTrans(box.center().x, box.center().y)))

layout.write(f"{folder}/{cell}.gds")

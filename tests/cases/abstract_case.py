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


def port(gds, name, box):
    top.shapes(layout.layer(gds, 0)).insert(box)
    top.shapes(layout.layer(gds, 2)).insert(box)
    top.shapes(layout.layer(gds, 25)).insert(db.DText(name, db.DTrans(box.center().x, box.center().y)))


# The pad on the frame's pad pin area, a rail net as the frame's first iovss
# rail on Metal3, other pins as Metal2 straps to the top edge with a Metal3
# tab in the top 0.29 um. A name ending in ":strap" leaves the tab out, one
# ending in ":label" is a plain net label, and "stray" is unlabelled Metal4
# in the core-edge band.
for index, entry in enumerate(pins):
    name, _, option = entry.partition(":")
    if name == "pad":
        port(10, name, db.DBox(5, 0, 75, 3))
    elif name == "iovss":
        port(30, name, db.DBox(0, 7, width, 32.5))
    elif name == "stray":
        top.shapes(layout.layer(50, 0)).insert(db.DBox(50, 178.5, 60, 179.5))
    elif option == "label":
        top.shapes(layout.layer(10, 0)).insert(db.DBox(60, 100, 62, 102))
        top.shapes(layout.layer(10, 25)).insert(db.DText(name, db.DTrans(61, 101)))
    else:
        strap = db.DBox(10 * index + 1, height - 13, 10 * index + 4.71, height)
        port(10, name, strap)
        if option != "strap":
            tab = db.DBox(strap.left, height - 0.29, strap.right, height)
            top.shapes(layout.layer(30, 0)).insert(tab)

layout.write(f"{folder}/{cell}.gds")

# ==============================================================================
# frame_pins.py  Rail and pad pin shapes drawn in a cell's GDS
# ==============================================================================
#
# Reads requests "rail NET LAYER Y0 Y1", "pad LAYER X0 X1 Y0 Y1" and
# "core NET LAYER X0 X1 Y0 Y1" on standard input and prints
# "pin NET LAYER X0 Y0 X1 Y1" for each piece of drawn metal there. A rail
# piece must reach a side edge, a pad piece the bottom edge and a core pin
# piece the top edge, so a strap that crosses a rail band through an opening
# is not taken as rail.
import sys

import klayout.db as db

LAYERS = {"Metal1": 8, "Metal2": 10, "Metal3": 30, "Metal4": 50,
          "Metal5": 67, "TopMetal1": 126, "TopMetal2": 134}


def fail(message):
    sys.stderr.write(f"frame_pins: {message}\n")
    sys.exit(1)


def main():
    if len(sys.argv) != 3:
        fail("usage: frame_pins.py GDS CELL")
    layout = db.Layout()
    try:
        layout.read(sys.argv[1])
    except RuntimeError as error:
        fail(f"cannot read {sys.argv[1]}: {error}")
    cell = layout.cell(sys.argv[2])
    if cell is None:
        fail(f"no cell {sys.argv[2]} in {sys.argv[1]}")
    boundary = layout.find_layer(189, 4)
    if boundary is None or cell.shapes(boundary).is_empty():
        fail(f"{sys.argv[2]} has no prBoundary")
    width = db.Region(cell.shapes(boundary)).bbox().to_dtype(layout.dbu).right
    found = 0

    for line in sys.stdin:
        words = line.split()
        if not words:
            continue
        if words[0] == "rail" and len(words) == 5:
            net, layer, y0, y1 = words[1], words[2], float(words[3]), float(words[4])
            area = db.DBox(0, y0, width, y1)
            touches = lambda box: box.left <= 0 or box.right >= width
        elif words[0] == "pad" and len(words) == 6:
            net, layer = "pad", words[1]
            area = db.DBox(float(words[2]), float(words[4]), float(words[3]), float(words[5]))
            touches = lambda box: box.bottom <= 0
        elif words[0] == "core" and len(words) == 7:
            net, layer = words[1], words[2]
            area = db.DBox(float(words[3]), float(words[5]), float(words[4]), float(words[6]))
            top = float(words[6])
            touches = lambda box: box.top >= top
        else:
            fail(f"unread request: {line.strip()}")
        if layer not in LAYERS:
            fail(f"unknown layer {layer}")
        index = layout.find_layer(LAYERS[layer], 0)
        if index is None:
            continue
        metal = db.Region(cell.begin_shapes_rec(index)).merged()
        inside = metal & db.Region(area.to_itype(layout.dbu))
        for polygon in inside.each_merged():
            if not touches(polygon.to_dtype(layout.dbu).bbox()):
                continue
            for part in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids):
                box = part.to_dtype(layout.dbu).bbox()
                if not part.is_box():
                    fail(f"{net} on {layer} has a slanted edge near {box}")
                print(f"pin {net} {layer} {box.left:.3f} {box.bottom:.3f} {box.right:.3f} {box.top:.3f}")
                found += 1
    print(f"end {found}")


main()

# ==============================================================================
# padframe_faults.py  Kit I/O GDS subsets with planted faults
# ==============================================================================
#
# Each fault is written as FOLDER/FAULT.gds holding sg13g2_IOPadOut16mA and
# sg13g2_Filler2000 from the kit GDS, with the one change named below.

import sys
from pathlib import Path

import klayout.db as db

PAD = "sg13g2_IOPadOut16mA"
FILLER = "sg13g2_Filler2000"
PAD_WIDTH = 80.0
PAD_HEIGHT = 180.0
FILLER_WIDTH = 10.0

ACTIV = (1, 0)
PASSIV = (9, 0)
NWELL = (31, 0)
THICK_GATE_OX = (44, 0)
BOUNDARY = (189, 4)
UNKNOWN = (250, 99)


def both_edges(cell, layout, layer, x0, x1, y0, y1):
    for left, right in ((x0, x1), (PAD_WIDTH - x1, PAD_WIDTH - x0)):
        cell.shapes(layout.layer(*layer)).insert(db.DBox(left, y0, right, y1))


def plant(layout, pad, filler, fault):
    if fault == "mirror":
        # Activ at the right edge only, where the left edge has other Activ
        pad.shapes(layout.layer(*ACTIV)).insert(db.DBox(79.5, 1.0, 80.0, 2.0))
    elif fault == "right_only":
        # ThickGateOx at the right edge only, on a layer the left edge lacks
        pad.shapes(layout.layer(*THICK_GATE_OX)).insert(db.DBox(79.5, 1.0, 80.0, 2.0))
    elif fault == "stray":
        both_edges(pad, layout, PASSIV, 0.0, 0.5, 1.0, 2.0)
    elif fault == "unknown_layer":
        both_edges(pad, layout, UNKNOWN, 0.0, 0.5, 1.0, 2.0)
    elif fault == "notch":
        # Two NWell strips, the shallow piece below in one and above in the other
        for x0, x1, y0, y1 in [(-0.3, 0.6, 0.5, 1.0), (-0.3, 0.8, 1.0, 1.5),
                               (-0.3, 0.8, 2.0, 2.5), (-0.3, 0.6, 2.5, 3.0)]:
            both_edges(pad, layout, NWELL, x0, x1, y0, y1)
    elif fault == "overhang":
        # NWell strip whose overhang changes along the edge
        for x0, x1, y0, y1 in [(-0.5, 0.6, 0.5, 1.0), (-0.3, 0.6, 1.0, 1.5)]:
            both_edges(pad, layout, NWELL, x0, x1, y0, y1)
    elif fault == "no_boundary":
        pad.clear(layout.layer(*BOUNDARY))
    elif fault == "short_boundary":
        pad.clear(layout.layer(*BOUNDARY))
        pad.shapes(layout.layer(*BOUNDARY)).insert(db.DBox(0.0, 0.0, PAD_WIDTH, PAD_HEIGHT - 0.005))
    elif fault == "no_strip":
        # Both cells hold nothing but their boundary
        for cell, width in ((pad, PAD_WIDTH), (filler, FILLER_WIDTH)):
            cell.clear()
            cell.shapes(layout.layer(*BOUNDARY)).insert(db.DBox(0.0, 0.0, width, PAD_HEIGHT))
    else:
        sys.exit(f"padframe_faults: unknown fault {fault}")


def main():
    if len(sys.argv) < 4:
        sys.exit("usage: padframe_faults.py KIT_GDS FOLDER FAULT ...")
    source, folder = sys.argv[1], Path(sys.argv[2])
    folder.mkdir(parents=True, exist_ok=True)

    for fault in sys.argv[3:]:
        layout = db.Layout()
        layout.read(source)
        pad = layout.cell(PAD)
        filler = layout.cell(FILLER)
        plant(layout, pad, filler, fault)

        options = db.SaveLayoutOptions()
        options.clear_cells()
        for cell in (pad, filler):
            options.add_cell(cell.cell_index())
        layout.write(str(folder / f"{fault}.gds"), options)


main()

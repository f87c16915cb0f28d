# ==============================================================================
# split_substrate.py  Kit output pad with its core substrate split off
# ==============================================================================
import sys

import klayout.db as db

DIGIBND = (16, 0)


def fail(message):
    sys.stderr.write(f"split_substrate: {message}\n")
    sys.exit(1)


def main():
    if len(sys.argv) != 5:
        fail("usage: split_substrate.py KIT_GDS CELL OUT_GDS Y_SPLIT")
    source, name, target, split = sys.argv[1], sys.argv[2], sys.argv[3], float(sys.argv[4])
    layout = db.Layout()
    try:
        layout.read(source)
    except RuntimeError as error:
        fail(f"cannot read {source}: {error}")
    cell = layout.cell(name)
    if cell is None:
        fail(f"no cell {name} in {source}")

    # DigiBnd over the core side, one grid step beyond each side edge
    box = cell.bbox().to_dtype(layout.dbu)
    cell.shapes(layout.layer(*DIGIBND)).insert(
        db.DBox(box.left - 1.0, split, box.right + 1.0, box.top + 1.0))

    options = db.SaveLayoutOptions()
    options.add_cell(cell.cell_index())
    layout.write(target, options)


main()

# ==============================================================================
# frame_edges.py  Side-edge shapes of kit I/O cells
# ==============================================================================
#
# Arguments come from the command line under $PYTHON_EXE, or as -rd variables
# (gds, depth, cells) under klayout -b -r. Records are printed only once every
# cell has been read, so a failed run never leaves a partial list behind.

import sys

try:
    import klayout.db as db
except ImportError:
    import pya as db

FORMAT = "frame_edges 1"
OVERHANG_LIMIT = 10.0


def fail(message):
    sys.stderr.write("frame_edges.py: %s\n" % message)
    sys.exit(1)


def arguments():
    scope = globals()
    if "gds" in scope:
        return scope["gds"], scope.get("depth", ""), scope.get("cells", "").split()
    if len(sys.argv) < 4:
        fail("usage: frame_edges.py GDS DEPTH CELL:WIDTH ...")
    return sys.argv[1], sys.argv[2], sys.argv[3:]


def um(value, dbu):
    return "%.3f" % (value * dbu)


# ------------------------------------------------------------------------------
# Strips at one edge
# ------------------------------------------------------------------------------

def edge_records(region, depth, overhang, low, high):
    """Strip rectangles that cross x = 0 and the shapes left in the band.

    The region is already turned so that the edge lies at x = 0 and the cell
    interior at x > 0.
    """
    strips = []
    touching = region & db.Region(db.Box(0, low, 1, high))
    touching.merge()
    for piece in touching.each():
        box = piece.bbox()
        y0, y1 = box.bottom, box.top

        inner_gaps = db.Region(db.Box(0, y0, depth, y1)) - region
        x1 = min([gap.bbox().left for gap in inner_gaps.each()] or [depth])

        outer_gaps = db.Region(db.Box(-overhang, y0, 0, y1)) - region
        if outer_gaps.is_empty():
            return None, "overhang of more than %.1f um" % OVERHANG_LIMIT
        x0 = max(gap.bbox().right for gap in outer_gaps.each())
        strips.append((y0, y1, x0, x1))

    covered = db.Region()
    for y0, y1, x0, x1 in strips:
        covered.insert(db.Box(x0, y0, x1, y1))

    outside = (region & db.Region(db.Box(-overhang, low, 0, high))) - covered
    inside = (region & db.Region(db.Box(0, low, depth, high))) - covered
    outside.merge()
    inside.merge()
    return (strips, outside, inside), None


def main():
    gds, depth_text, cell_args = arguments()
    try:
        depth_um = float(depth_text)
    except ValueError:
        fail("strip depth '%s' is not a number" % depth_text)
    if not cell_args:
        fail("no cells given")

    layout = db.Layout()
    try:
        layout.read(gds)
    except Exception as error:
        fail("cannot read %s: %s" % (gds, str(error).splitlines()[0]))
    dbu = layout.dbu

    lines = [FORMAT, "dbu %.6f" % dbu]
    for argument in cell_args:
        name, _, width_text = argument.partition(":")
        try:
            width = int(round(float(width_text) / dbu))
        except ValueError:
            fail("cell argument '%s' is not CELL:WIDTH" % argument)
        cell = layout.cell(name)
        if cell is None:
            fail("cell %s is not in %s" % (name, gds))

        bbox = cell.bbox()
        lines.append("cell %s %s %s %s %s" % (
            name, um(bbox.left, dbu), um(bbox.bottom, dbu),
            um(bbox.right, dbu), um(bbox.top, dbu)))

        depth = int(round(depth_um / dbu))
        overhang = int(round(OVERHANG_LIMIT / dbu))
        low, high = bbox.bottom - 1, bbox.top + 1

        # Right edge is turned onto the left one, x measured inward
        turns = {
            "left": db.Trans(),
            "right": db.Trans(db.Vector(width, 0)) * db.Trans.M90,
        }

        for index in layout.layer_indexes():
            info = layout.get_info(index)
            region = db.Region(cell.begin_shapes_rec(index))
            if region.is_empty():
                continue
            region.merge()
            for side in ("left", "right"):
                turned = region.transformed(turns[side])
                result, error = edge_records(turned, depth, overhang, low, high)
                tag = "%s %s %d %d" % (name, side, info.layer, info.datatype)
                if error:
                    fail("%s %s edge, layer %d/%d: %s" % (name, side, info.layer, info.datatype, error))
                strips, outside, inside = result
                for y0, y1, x0, x1 in strips:
                    lines.append("edge %s %s %s %s %s" % (
                        tag, um(y0, dbu), um(y1, dbu), um(x0, dbu), um(x1, dbu)))
                if not outside.is_empty():
                    lines.append("outside %s %d %s" % (
                        tag, outside.count(), um(-outside.bbox().left, dbu)))
                if not inside.is_empty():
                    clearance = min(p.bbox().left for p in inside.each())
                    lines.append("inside %s %d %s" % (tag, inside.count(), um(clearance, dbu)))

    lines.append("end")
    sys.stdout.write("\n".join(lines) + "\n")
    sys.stdout.flush()


main()

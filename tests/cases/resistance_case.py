# ==============================================================================
# resistance_case.py  Straps, rails and broken inputs for the mesh
# ==============================================================================

import sys
from pathlib import Path

import klayout.db as db

if len(sys.argv) != 2:
    sys.exit("usage: resistance_case.py FOLDER")

folder = Path(sys.argv[1])
folder.mkdir(parents=True, exist_ok=True)

LAYERS = {
    "Activ":      (1, 0),
    "GatPoly":    (5, 0),
    "Cont":       (6, 0),
    "Metal1":     (8, 0),
    "Metal2":     (10, 0),
    "Via1":       (19, 0),
    "Via2":       (29, 0),
    "Metal3":     (30, 0),
    "NWell":      (31, 0),
    "Via3":       (49, 0),
    "Metal4":     (50, 0),
    "prBoundary": (189, 4),
}
WIDTH = 80.0
HEIGHT = 50.0
CONTACT = 0.16
CUT = 0.19


class Case:
    def __init__(self, name):
        self.name = name
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.box("prBoundary", 0.0, 0.0, WIDTH, HEIGHT)

    def box(self, layer, x0, y0, x1, y1):
        self.top.shapes(self.layout.layer(*LAYERS[layer])).insert(db.DBox(x0, y0, x1, y1))

    def polygon(self, layer, points):
        shape = db.DPolygon([db.DPoint(x, y) for x, y in points])
        self.top.shapes(self.layout.layer(*LAYERS[layer])).insert(shape)

    # Square cuts of the given side centred on each point
    def cuts(self, layer, side, centres):
        for x, y in centres:
            self.box(layer, x - side / 2, y - side / 2, x + side / 2, y + side / 2)

    def write(self, cell=None):
        if cell is not None:
            self.top.name = cell
        self.layout.write(str(folder / f"{self.name}.gds"))


def quad(x, y):
    return [(x, y), (x + 0.36, y), (x, y + 0.36), (x + 0.36, y + 0.36)]


# ------------------------------------------------------------------------------
# Rails
# ------------------------------------------------------------------------------

# iovss on Metal3 and Metal4 over y 30 to 35, iovdd on Metal3 over y 40 to
# 45 and Metal4 over y 40 to 43, all whole
def rails(case, cut=None):
    case.box("Metal3", 0.0, 30.0, WIDTH, 35.0)
    case.box("Metal3", 0.0, 40.0, WIDTH, 45.0)
    case.box("Metal4", 0.0, 40.0, WIDTH, 43.0)
    if cut is None:
        case.box("Metal4", 0.0, 30.0, WIDTH, 35.0)
        return
    case.box("Metal4", 0.0, 30.0, cut[0], 35.0)
    case.box("Metal4", cut[1], 30.0, WIDTH, 35.0)
    for x0 in (cut[0] - 4.0, cut[1]):
        centres = [(x0 + 0.3 + 0.48 * i, 30.5 + 0.48 * j) for i in range(8) for j in range(9)]
        case.cuts("Via3", CUT, centres)


case = Case("rails")
rails(case)
case.write()

case = Case("rails_cut")
rails(case, cut=(35.0, 45.0))
case.write()

# ------------------------------------------------------------------------------
# Output devices
# ------------------------------------------------------------------------------

# One finger of each type: source left of the gate, drain right of it, with
# four contacts and four Via1 cuts on a 1 um square of Metal1 and Metal2 on
# each side. Drains go down on a 1 um Metal2 strap to the pad pin, sources
# up on one to their rail through four Via2 cuts.
def finger(case, x, rail_y, well, drain_cut=None, via_shift=None):
    case.box("Activ", x, 10.0, x + 6.0, 14.0)
    case.box("GatPoly", x + 2.8, 9.0, x + 3.2, 15.0)
    if well:
        case.box("NWell", x - 2.0, 8.0, x + 8.0, 16.0)
    for side in (1.1, 4.1):
        case.cuts("Cont", CONTACT, quad(x + side, 11.68))
        case.box("Metal1", x + side - 0.2, 11.4, x + side + 0.8, 12.4)
        cuts = quad(x + side, 11.68)
        if via_shift is not None and side == 4.1:
            cuts[1] = (x + side + via_shift, 11.68)
        case.cuts("Via1", CUT, cuts)

    drain = (x + 3.9, x + 4.9)
    if drain_cut is None:
        case.box("Metal2", drain[0], 0.0, drain[1], 12.4)
    else:
        case.box("Metal2", drain[0], 0.0, drain[1], drain_cut[0])
        case.box("Metal2", drain[0], drain_cut[1], drain[1], 12.4)
    case.box("Metal2", x + 0.9, 11.4, x + 1.9, rail_y + 1.5)
    case.cuts("Via2", CUT, quad(x + 1.2, rail_y))


def output(name, nmos=True, drain_cut=None, via_shift=None):
    case = Case(name)
    rails(case)
    if nmos:
        finger(case, 10.0, 33.2, False, drain_cut, via_shift)
    finger(case, 60.0, 43.2, True)
    case.write()


output("output")
output("output_cut", drain_cut=(5.0, 6.0))
output("output_no_nmos", nmos=False)
# A second NMOS finger whose gate is tied to its own source, as in the off
# half of a half-drive cell, with its drain on the pad net
case = Case("output_half")
rails(case)
finger(case, 10.0, 33.2, False)
finger(case, 20.0, 33.2, False)
finger(case, 60.0, 43.2, True)
case.box("GatPoly", 22.6, 7.0, 23.4, 9.0)
case.cuts("Cont", CONTACT, [(23.0, 7.4)])
case.box("Metal1", 20.9, 7.0, 23.4, 7.8)
case.box("Metal1", 20.9, 7.0, 21.9, 11.4)
case.box("Metal2", 14.9, 1.0, 23.9, 2.0)
case.write()

# One drain Via1 cut moved to 0.05 um inside and 0.05 um past the Metal2 edge
output("output_via_edge", via_shift=0.75)
output("output_via_off", via_shift=0.85)

# ------------------------------------------------------------------------------
# Tapers
# ------------------------------------------------------------------------------

# Metal2 widening from 1 um to 9 um over y 5 to 45, and the same narrowing,
# each joined to the pad pin at x 13.9 to 14.9
case = Case("taper_up")
case.box("Metal2", 13.9, 0.0, 14.9, 5.0)
case.polygon("Metal2", [(13.9, 5.0), (14.9, 5.0), (18.9, 45.0), (9.9, 45.0)])
case.write()

case = Case("taper_down")
case.box("Metal2", 13.9, 0.0, 14.9, 3.0)
case.box("Metal2", 9.9, 3.0, 18.9, 5.0)
case.polygon("Metal2", [(9.9, 5.0), (18.9, 5.0), (14.9, 45.0), (13.9, 45.0)])
case.write()

# Strap that leaves x 13 to 16 between y 6 and 12 and comes back
case = Case("detour")
case.box("Metal2", 13.9, 0.0, 14.9, 6.0)
case.box("Metal2", 13.9, 5.0, 21.0, 6.0)
case.box("Metal2", 20.0, 5.0, 21.0, 20.0)
case.box("Metal2", 13.9, 19.0, 21.0, 20.0)
case.box("Metal2", 13.9, 12.0, 14.9, 20.0)
case.write()

# ------------------------------------------------------------------------------
# Broken inputs
# ------------------------------------------------------------------------------

case = Case("lost")
rails(case)
case.write(cell="other_cell")

case = Case("no_boundary")
case.layout.clear_layer(case.layout.layer(*LAYERS["prBoundary"]))
rails(case)
case.write()

(folder / "garbled.gds").write_text("A Metal2 strap 1 um wide from the pad pin to the drain.\n")

case = Case("truncated")
rails(case)
case.write()
stream = (folder / "truncated.gds").read_bytes()
(folder / "truncated.gds").write_bytes(stream[:-40])

# ==============================================================================
# frame_pins.py  Pin and obstruction shapes drawn in a cell's GDS
# ==============================================================================
import sys

import klayout.db as db

METALS = {"Metal1": 8, "Metal2": 10, "Metal3": 30, "Metal4": 50,
          "Metal5": 67, "TopMetal1": 126, "TopMetal2": 134}
VIAS = {"Via1": 19, "Via2": 29}
PIN_PURPOSE = 2
LABEL_PURPOSE = 25


def fail(message):
    sys.stderr.write(f"frame_pins: {message}\n")
    sys.exit(1)


def number(word):
    try:
        return float(word)
    except ValueError:
        fail(f"not a number: {word}")


def gds_layer(name):
    if name in METALS:
        return METALS[name]
    if name in VIAS:
        return VIAS[name]
    fail(f"unknown layer {name}")


class Cell:
    def __init__(self, path, name):
        self.layout = db.Layout()
        try:
            self.layout.read(path)
        except RuntimeError as error:
            fail(f"cannot read {path}: {error}")
        self.cell = self.layout.cell(name)
        if self.cell is None:
            fail(f"no cell {name} in {path}")
        boundary = self.layout.find_layer(189, 4)
        if boundary is None or self.cell.shapes(boundary).is_empty():
            fail(f"{name} has no prBoundary")
        self.box = db.Region(self.cell.shapes(boundary)).bbox().to_dtype(self.layout.dbu)
        self.width = self.box.right
        self.height = self.box.top
        self.labels = self.port_labels()
        self.pins = {}
        self.obstructions = {}
        self.lines = []

    def drawn(self, layer):
        index = self.layout.find_layer(gds_layer(layer), 0)
        if index is None:
            return db.Region()
        return db.Region(self.cell.begin_shapes_rec(index)).merged()

    # A port is a label that sits on a pin shape of its own metal.
    def port_labels(self):
        labels = {}
        for layer, gds in METALS.items():
            text_index = self.layout.find_layer(gds, LABEL_PURPOSE)
            pin_index = self.layout.find_layer(gds, PIN_PURPOSE)
            if text_index is None or pin_index is None:
                continue
            pins = db.Region(self.cell.shapes(pin_index))
            for shape in self.cell.shapes(text_index).each():
                if not shape.is_text():
                    continue
                point = shape.text.trans.disp
                spot = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
                if not (pins & spot).is_empty():
                    labels.setdefault(shape.text.string, []).append((layer, point))
        return labels

    def boxes(self, what, region):
        for polygon in region.each_merged():
            for part in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids):
                box = part.to_dtype(self.layout.dbu).bbox()
                if not part.is_box():
                    fail(f"{what} has a slanted edge near {box}")
                yield box

    def add_pin(self, net, layer, shapes):
        for box in self.boxes(f"{net} on {layer}", shapes):
            self.lines.append(f"pin {net} {layer} {box.left:.3f} {box.bottom:.3f} {box.right:.3f} {box.top:.3f}")
            self.pins.setdefault(layer, db.Region()).insert(box.to_itype(self.layout.dbu))

    def add_obstruction(self, layer, box):
        self.lines.append(f"obs {layer} {box.left:.3f} {box.bottom:.3f} {box.right:.3f} {box.top:.3f}")
        self.obstructions.setdefault(layer, db.Region()).insert(box.to_itype(self.layout.dbu))

    # Pieces of metal in an area that reach the given edge
    def pieces(self, metal, area, touches):
        kept = db.Region()
        for polygon in (metal & db.Region(area.to_itype(self.layout.dbu))).each_merged():
            if touches(polygon.to_dtype(self.layout.dbu).bbox()):
                kept.insert(polygon)
        return kept

    def rail(self, net, layer, y0, y1):
        if net not in self.labels:
            return
        area = db.DBox(0, y0, self.width, y1)
        touches = lambda box: box.left <= 0 or box.right >= self.width
        self.add_pin(net, layer, self.pieces(self.drawn(layer), area, touches))

    def pad(self, layer, x0, x1, y0, y1):
        if "pad" not in self.labels:
            return
        area = db.DBox(x0, y0, x1, y1)
        self.add_pin("pad", layer, self.pieces(self.drawn(layer), area, lambda box: box.bottom <= 0))

    # The strap is the labelled metal from y0 to the top edge, and the tab
    # is the metal of the layer above within the strap's width.
    def core(self, net, layer, tab_layer, y0, tab_depth):
        points = [point for label_layer, point in self.labels.get(net, []) if label_layer == layer]
        if not points:
            return
        top = self.height
        touches = lambda box: box.top >= top
        labelled = db.Region()
        for polygon in self.drawn(layer).each():
            if any(polygon.inside(point) for point in points):
                labelled.insert(polygon)
        straps = self.pieces(labelled, db.DBox(0, y0, self.width, top), touches)
        self.add_pin(net, layer, straps)
        tab_metal = self.drawn(tab_layer)
        for polygon in straps.each():
            box = polygon.to_dtype(self.layout.dbu).bbox()
            area = db.DBox(box.left, top - tab_depth, box.right, top)
            self.add_pin(net, tab_layer, self.pieces(tab_metal, area, touches))

    def cover(self, layer, y0, y1):
        gds_layer(layer)
        self.add_obstruction(layer, db.DBox(0, y0, self.width, y1))

    def span(self, layer):
        metal = self.drawn(layer)
        if metal.is_empty():
            return
        box = metal.bbox().to_dtype(self.layout.dbu)
        self.add_obstruction(layer, db.DBox(0, box.bottom, self.width, box.top))

    # Drawn metal under no pin and no obstruction keeps its own shape.
    def leftovers(self):
        for layer in METALS:
            rest = self.drawn(layer) - self.pins.get(layer, db.Region()) - self.obstructions.get(layer, db.Region())
            for box in self.boxes(layer, rest):
                self.add_obstruction(layer, box)


def main():
    if len(sys.argv) != 3:
        fail("usage: frame_pins.py GDS CELL")
    cell = Cell(sys.argv[1], sys.argv[2])
    box = cell.box
    print(f"boundary {box.left:.3f} {box.bottom:.3f} {box.right:.3f} {box.top:.3f}")
    for net in sorted(cell.labels):
        print(f"port {net}")

    # Requests, one a line
    for line in sys.stdin:
        words = line.split()
        if not words:
            continue
        request = (words[0], len(words))
        if request == ("rail", 5):
            cell.rail(words[1], words[2], number(words[3]), number(words[4]))
        elif request == ("pad", 6):
            cell.pad(words[1], *(number(word) for word in words[2:6]))
        elif request == ("core", 6):
            cell.core(words[1], words[2], words[3], number(words[4]), number(words[5]))
        elif request == ("cover", 4):
            cell.cover(words[1], number(words[2]), number(words[3]))
        elif request == ("span", 2):
            cell.span(words[1])
        else:
            fail(f"unread request: {line.strip()}")
    cell.leftovers()

    for line in cell.lines:
        print(line)
    print(f"end {len(cell.lines)}")


main()

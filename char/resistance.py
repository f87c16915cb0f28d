# ==============================================================================
# resistance.py  Resistor mesh of pad and rail metal from GDS
# ==============================================================================

import math
import os
import sys
from bisect import bisect_left
from pathlib import Path

# One thread per run, set before numpy starts its thread pool
for variable in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ[variable] = "1"

import numpy as np
import klayout.db as db

# Grid
EDGE_DEPTH = 0.002
SNAP = 0.02

# Solver
TOLERANCE = 1e-10
MAX_ITERATIONS = 40000
BALANCE = 1e-6


class MeshError(Exception):
    pass


# ------------------------------------------------------------------------------
# Specification file
# ------------------------------------------------------------------------------

def number(text, line):
    try:
        value = float(text)
    except ValueError:
        raise MeshError(f"not a number '{text}' in line '{line}'")
    if not math.isfinite(value):
        raise MeshError(f"not a finite number '{text}' in line '{line}'")
    return value


def positive(text, line):
    value = number(text, line)
    if value <= 0:
        raise MeshError(f"not above zero '{text}' in line '{line}'")
    return value


def gds_layer(layer, datatype, line):
    if not (layer.isdigit() and datatype.isdigit()):
        raise MeshError(f"bad GDS layer '{layer} {datatype}' in line '{line}'")
    return (int(layer), int(datatype))


# Returns a dict with metals (bottom first), vias, layers, pad_pin, rails, grid
def read_spec(path):
    path = Path(path)
    if not path.is_file():
        raise MeshError(f"specification missing: {path}")
    spec = {"metals": [], "vias": [], "layers": {}, "pad_pin": [], "rails": [], "grid": None}
    shapes = {"metal": 5, "via": 8, "layer": 4, "pad_pin": 6, "rail": 5, "grid": 2}

    for raw in path.read_text().splitlines():
        line = raw.strip()
        if line == "" or line.startswith("#"):
            continue
        words = line.split()
        keyword = words[0]
        if keyword not in shapes:
            raise MeshError(f"unparsed line '{line}'")
        if len(words) != shapes[keyword]:
            raise MeshError(f"{keyword} needs {shapes[keyword] - 1} values: '{line}'")

        if keyword == "metal":
            spec["metals"].append({"name": words[1], "gds": gds_layer(words[2], words[3], line),
                                   "sheet": positive(words[4], line)})
        elif keyword == "via":
            spec["vias"].append({"name": words[1], "gds": gds_layer(words[2], words[3], line),
                                 "below": words[4], "above": words[5],
                                 "resistance": positive(words[6], line), "side": positive(words[7], line)})
        elif keyword == "layer":
            spec["layers"][words[1]] = gds_layer(words[2], words[3], line)
        elif keyword == "pad_pin":
            x0, x1, y0, y1 = (number(word, line) for word in words[2:])
            spec["pad_pin"].append({"layer": words[1], "box": (x0, y0, x1, y1)})
        elif keyword == "rail":
            spec["rails"].append({"net": words[1], "layer": words[2],
                                  "y0": number(words[3], line), "y1": number(words[4], line)})
        elif keyword == "grid":
            spec["grid"] = positive(words[1], line)

    names = [metal["name"] for metal in spec["metals"]]
    if not names:
        raise MeshError(f"no metal in {path}")
    for via in spec["vias"]:
        if via["below"] not in names or via["above"] not in names:
            raise MeshError(f"via {via['name']} joins an unknown metal")
        if names.index(via["above"]) != names.index(via["below"]) + 1:
            raise MeshError(f"via {via['name']} does not join neighbouring metals")
    if len(spec["vias"]) != len(names) - 1:
        raise MeshError(f"{len(names)} metals need {len(names) - 1} vias, {path} has {len(spec['vias'])}")
    for entry in spec["pad_pin"] + spec["rails"]:
        if entry["layer"] not in names:
            raise MeshError(f"unknown metal {entry['layer']} in the frame")
    for name in ("Cont", "Activ", "GatPoly", "NWell", "prBoundary"):
        if name not in spec["layers"]:
            raise MeshError(f"no layer {name} in {path}")
    if spec["grid"] is None:
        raise MeshError(f"no grid step in {path}")
    return spec


# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------

class Cell:
    """Flat regions of one cell, or of cells abutted left to right."""

    def __init__(self, spec, placements):
        self.spec = spec
        self.regions = {}
        self.width = 0.0
        self.dbu = None
        loaded = {}
        for gds, name in placements:
            if gds not in loaded:
                loaded[gds] = read_layout(gds)
            layout = loaded[gds]
            if self.dbu is None:
                self.dbu = layout.dbu
            elif abs(layout.dbu - self.dbu) > 1e-12:
                raise MeshError(f"{gds} has a database unit of {layout.dbu}, not {self.dbu}")
            cell = layout.cell(name)
            if cell is None:
                raise MeshError(f"cell {name} not found in {gds}")
            boundary = flat(layout, cell, spec["layers"]["prBoundary"]).bbox()
            if boundary.empty():
                raise MeshError(f"cell {name} in {gds} has no prBoundary")
            shift = int(round(self.width / self.dbu)) - boundary.left
            for key in self.keys():
                region = flat(layout, cell, self.gds_of(key)).moved(shift, 0)
                self.regions[key] = self.regions.get(key, db.Region()) + region
            self.width += boundary.width() * self.dbu
        for key in self.regions:
            self.regions[key].merge()

    def keys(self):
        return ([metal["name"] for metal in self.spec["metals"]] +
                [via["name"] for via in self.spec["vias"]] +
                ["Cont", "Activ", "GatPoly", "NWell"])

    def gds_of(self, key):
        for entry in self.spec["metals"] + self.spec["vias"]:
            if entry["name"] == key:
                return entry["gds"]
        return self.spec["layers"][key]

    def units(self, value):
        return int(round(value / self.dbu))

    def box(self, x0, y0, x1, y1):
        return db.Region(db.Box(self.units(x0), self.units(y0), self.units(x1), self.units(y1)))


def read_layout(gds):
    path = Path(gds)
    if not path.is_file():
        raise MeshError(f"layout missing: {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as problem:
        raise MeshError(f"cannot read {path}: {problem}")
    return layout


def flat(layout, cell, gds):
    index = layout.find_layer(*gds)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


# ------------------------------------------------------------------------------
# Nets
# ------------------------------------------------------------------------------

# Metal of one net reached from seed regions through the vias, on the
# metals listed only. Returns the metal regions and the via regions.
def flood(cell, seeds, metals):
    names = [metal["name"] for metal in cell.spec["metals"]]
    chosen = {name: db.Region() for name in names}
    for name, seed in seeds:
        if name in metals:
            chosen[name] += cell.regions[name].interacting(seed)
    for name in names:
        chosen[name].merge()

    # Each layer's polygons are disjoint, so a new one raises the count
    while True:
        before = sum(region.count() for region in chosen.values())
        for via in cell.spec["vias"]:
            below, above = via["below"], via["above"]
            if below not in metals or above not in metals:
                continue
            cuts = cell.regions[via["name"]]
            chosen[above] = (chosen[above] + cell.regions[above].interacting(
                cuts.interacting(chosen[below]))).merged()
            chosen[below] = (chosen[below] + cell.regions[below].interacting(
                cuts.interacting(chosen[above]))).merged()
        if sum(region.count() for region in chosen.values()) == before:
            break

    vias = {}
    for via in cell.spec["vias"]:
        if via["below"] in metals and via["above"] in metals:
            vias[via["name"]] = (cell.regions[via["name"]].interacting(chosen[via["below"]])
                                 .interacting(chosen[via["above"]]))
    return chosen, vias


def pad_seeds(cell):
    return [(pin["layer"], cell.box(*pin["box"])) for pin in cell.spec["pad_pin"]]


def rail_seeds(cell, net):
    seeds = []
    for rail in cell.spec["rails"]:
        if rail["net"] == net:
            for x0 in (0.0, cell.width - EDGE_DEPTH):
                seeds.append((rail["layer"], cell.box(x0, rail["y0"], x0 + EDGE_DEPTH, rail["y1"])))
    if not seeds:
        raise MeshError(f"the frame has no rail of {net}")
    return seeds


# ------------------------------------------------------------------------------
# Stage 2 contact columns
# ------------------------------------------------------------------------------

# Contact columns of the output devices, that is the devices with a
# diffusion contacted from the pad net's Metal1. A device whose gate is
# tied to its own supply (the off half of a half-drive cell) carries no
# current and is counted apart. Returns a dict of {nmos, pmos} to lists of
# {box, contacts} for drain, source and off.
def stage2_columns(cell, pad_metal1, supplies):
    regions = cell.regions
    gates = regions["GatPoly"]
    devices = regions["Activ"].interacting(gates)
    pieces = devices - gates
    contacts = regions["Cont"]
    gate_contacts = contacts.not_interacting(regions["Activ"])
    drains = pieces.interacting(contacts & pad_metal1)
    output = devices.interacting(drains)
    columns = {}
    for kind, group in (("pmos", output.interacting(regions["NWell"])),
                        ("nmos", output.not_interacting(regions["NWell"]))):
        metal1 = supplies[kind]
        tied = gates.interacting(gate_contacts.interacting(metal1))
        on = group.not_interacting(tied)
        off = group.interacting(tied)
        columns[kind] = {
            "drain": column_boxes(drains.interacting(on), contacts & pad_metal1),
            "source": column_boxes(pieces.interacting(on).interacting(contacts & metal1), contacts & metal1),
            "off": column_boxes(drains.interacting(off), contacts & pad_metal1),
        }
    return columns


def column_boxes(pieces, contacts):
    boxes = []
    for piece in pieces.each():
        inside = contacts & db.Region(piece)
        if not inside.is_empty():
            boxes.append((inside.bbox(), inside.count()))
    return boxes


# ------------------------------------------------------------------------------
# Mesh
# ------------------------------------------------------------------------------

def grid_lines(forced, edges, step, snap):
    kept = sorted(set(forced))
    for value in sorted(set(edges)):
        index = bisect_left(kept, value)
        near = [kept[k] for k in (index - 1, index) if 0 <= k < len(kept)]
        if all(abs(value - other) >= snap for other in near):
            kept.insert(index, value)
    lines = [kept[0]]
    for value in kept[1:]:
        parts = max(1, math.ceil((value - lines[-1]) / step - 1e-9))
        start = lines[-1]
        for k in range(1, parts + 1):
            lines.append(start + (value - start) * k / parts)
    return np.array(lines)


class Mesh:
    """Rectilinear grid shared by every metal, with cells of metal as nodes."""

    def __init__(self, cell, metals, vias, names, forced_x, forced_y):
        self.cell = cell
        self.names = names
        dbu = cell.dbu
        xs, ys = [], []
        for name in names:
            for polygon in metals[name].each():
                for edge in polygon.each_edge():
                    xs += [edge.p1.x * dbu, edge.p2.x * dbu]
                    ys += [edge.p1.y * dbu, edge.p2.y * dbu]
        if not xs:
            raise MeshError("the net has no metal")
        step = cell.spec["grid"]
        self.xs = grid_lines(forced_x + [min(xs), max(xs)], xs, step, SNAP)
        self.ys = grid_lines(forced_y + [min(ys), max(ys)], ys, step, SNAP)
        self.cx = (self.xs[1:] + self.xs[:-1]) / 2.0
        self.cy = (self.ys[1:] + self.ys[:-1]) / 2.0
        dx = np.diff(self.xs)
        dy = np.diff(self.ys)
        shape = (len(names), len(self.cy), len(self.cx))

        sheets = {metal["name"]: metal["sheet"] for metal in cell.spec["metals"]}
        self.mask = np.zeros(shape, dtype=bool)
        self.gx = np.zeros((shape[0], shape[1], shape[2] - 1))
        self.gy = np.zeros((shape[0], shape[1] - 1, shape[2]))
        for k, name in enumerate(names):
            self.mask[k] = self.raster(metals[name])
            both = self.mask[k][:, 1:] & self.mask[k][:, :-1]
            across = dy[:, None] / ((dx[1:] + dx[:-1])[None, :] / 2.0)
            self.gx[k] = np.where(both, across / sheets[name], 0.0)
            both = self.mask[k][1:, :] & self.mask[k][:-1, :]
            along = dx[None, :] / ((dy[1:] + dy[:-1])[:, None] / 2.0)
            self.gy[k] = np.where(both, along / sheets[name], 0.0)

        self.gz = np.zeros((max(shape[0] - 1, 0), shape[1], shape[2]))
        for via in cell.spec["vias"]:
            if via["below"] not in names or via["above"] not in names:
                continue
            k = names.index(via["below"])
            cut_area = (via["side"] / dbu) ** 2
            for polygon in vias[via["name"]].each():
                center = polygon.bbox().center()
                i = np.searchsorted(self.xs, center.x * dbu) - 1
                j = np.searchsorted(self.ys, center.y * dbu) - 1
                if not (0 <= i < shape[2] and 0 <= j < shape[1]) or not (
                        self.mask[k, j, i] and self.mask[k + 1, j, i]):
                    raise MeshError(f"{via['name']} cut at ({center.x * dbu:.3f}, {center.y * dbu:.3f}) "
                                    "has no metal on both sides in its grid cell")
                self.gz[k, j, i] += polygon.area() / cut_area / via["resistance"]

    # Cells whose centre lies in the region
    def raster(self, region):
        mask = np.zeros((len(self.cy), len(self.cx)), dtype=bool)
        dbu = self.cell.dbu
        for trapezoid in region.decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids).each():
            box = trapezoid.bbox()
            j0 = np.searchsorted(self.cy, box.bottom * dbu)
            j1 = np.searchsorted(self.cy, box.top * dbu)
            if trapezoid.is_box():
                i0 = np.searchsorted(self.cx, box.left * dbu)
                i1 = np.searchsorted(self.cx, box.right * dbu)
                mask[j0:j1, i0:i1] = True
                continue
            for j in range(j0, j1):
                left, right = row_span(trapezoid, self.cy[j] / dbu)
                i0 = np.searchsorted(self.cx, left * dbu)
                i1 = np.searchsorted(self.cx, right * dbu)
                mask[j, i0:i1] = True
        return mask

    # Cells of metal whose centre lies in a box {x0 y0 x1 y1}, on the metals given
    def within(self, boxes, names):
        chosen = np.zeros(self.mask.shape, dtype=bool)
        for x0, y0, x1, y1 in boxes:
            i0, i1 = np.searchsorted(self.cx, [x0, x1])
            j0, j1 = np.searchsorted(self.cy, [y0, y1])
            for name in names:
                if name in self.names:
                    k = self.names.index(name)
                    chosen[k, j0:j1, i0:i1] = True
        return chosen & self.mask

    # Conductances between neighbouring metal cells as index pairs
    def edges(self):
        index = np.full(self.mask.shape, -1, dtype=np.int64)
        index[self.mask] = np.arange(int(self.mask.sum()))
        pairs = ((self.gx, np.s_[:, :, :-1], np.s_[:, :, 1:]),
                 (self.gy, np.s_[:, :-1, :], np.s_[:, 1:, :]),
                 (self.gz, np.s_[:-1], np.s_[1:]))
        first, second, values = [], [], []
        for conductance, one, other in pairs:
            if conductance.size == 0:
                continue
            present = conductance > 0
            first.append(index[one][present])
            second.append(index[other][present])
            values.append(conductance[present])
        return np.concatenate(first), np.concatenate(second), np.concatenate(values)

    # Resistance between two terminals, each a set of cells tied together.
    # Returns ohms, free nodes and iterations.
    def resistance(self, high, low):
        if not high.any() or not low.any():
            raise MeshError("a terminal has no metal")
        if (high & low).any():
            raise MeshError("the terminals overlap")
        count = int(self.mask.sum())
        first, second, values = self.edges()

        def apply(v):
            flow = values * (v[first] - v[second])
            return np.bincount(first, flow, count) - np.bincount(second, flow, count)

        high = high[self.mask]
        low = low[self.mask]
        free = (~high & ~low).astype(float)
        fixed = high.astype(float)
        b = -apply(fixed) * free
        diagonal = np.bincount(first, values, count) + np.bincount(second, values, count)
        inverse = free / np.where(diagonal > 0, diagonal, 1.0)

        u = np.zeros(count)
        r = b.copy()
        z = inverse * r
        p = z.copy()
        rz = float(np.dot(r, z))
        norm = math.sqrt(float(np.dot(b, b)))
        iterations = 0
        while norm > 0 and math.sqrt(float(np.dot(r, r))) > TOLERANCE * norm:
            if iterations >= MAX_ITERATIONS:
                raise MeshError(f"no convergence in {MAX_ITERATIONS} iterations")
            q = apply(p) * free
            alpha = rz / float(np.dot(p, q))
            u += alpha * p
            r -= alpha * q
            z = inverse * r
            rz_next = float(np.dot(r, z))
            p = z + (rz_next / rz) * p
            rz = rz_next
            iterations += 1

        # A current under 1e-9 of what the terminal's own cells could take
        # at one volt is rounding, not a path
        flows = apply(fixed + u)
        current_out = float(np.sum(flows[high]))
        current_in = -float(np.sum(flows[low]))
        reach = float(np.sum(apply(fixed)[high]))
        if current_out <= 1e-9 * reach:
            raise MeshError("no conducting path between the terminals")
        if abs(current_out - current_in) > BALANCE * current_out:
            raise MeshError(f"currents at the terminals differ: {current_out:.9g} and {current_in:.9g}")
        return 1.0 / current_out, int(free.sum()), iterations


def row_span(trapezoid, y):
    crossings = []
    for edge in trapezoid.each_edge():
        (xa, ya), (xb, yb) = (edge.p1.x, edge.p1.y), (edge.p2.x, edge.p2.y)
        if ya == yb or not (min(ya, yb) <= y <= max(ya, yb)):
            continue
        crossings.append(xa + (xb - xa) * (y - ya) / (yb - ya))
    if not crossings:
        return 0.0, 0.0
    return min(crossings), max(crossings)


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------

def metal_names(spec):
    return [metal["name"] for metal in spec["metals"]]


def rail_nets(spec):
    nets = []
    for rail in spec["rails"]:
        if rail["net"] not in nets:
            nets.append(rail["net"])
    return nets


def edge_boxes(cell):
    return [(-1.0, -1e6, EDGE_DEPTH, 1e6), (cell.width - EDGE_DEPTH, -1e6, cell.width + 1.0, 1e6)]


def column_box(cell, box):
    dbu = cell.dbu
    return (box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu)


# Pad pin to the drain columns of each output type, and the source columns
# of each type to the side edges of its rail net
def measure_strap(spec, gds, name, out):
    cell = Cell(spec, [(gds, name)])
    names = metal_names(spec)
    pad_metals, pad_vias = flood(cell, pad_seeds(cell), names)
    rails = {net: flood(cell, rail_seeds(cell, net), names) for net in ("iovdd", "iovss")}
    columns = stage2_columns(cell, pad_metals["Metal1"],
                             {"nmos": rails["iovss"][0]["Metal1"], "pmos": rails["iovdd"][0]["Metal1"]})

    pins = [pin["box"] for pin in spec["pad_pin"]]
    pin_edges = [(x0, y0, x1, y0 + EDGE_DEPTH) for x0, y0, x1, _ in pins]
    for kind, supply in (("nmos", "iovss"), ("pmos", "iovdd")):
        drains = [column_box(cell, box) for box, _ in columns[kind]["drain"]]
        sources = [column_box(cell, box) for box, _ in columns[kind]["source"]]
        if not drains:
            raise MeshError(f"no stage 2 {kind.upper()} drain on the pad net of {name}")
        if not sources:
            raise MeshError(f"no stage 2 {kind.upper()} source on {supply} in {name}")
        for role in ("drain", "source", "off"):
            found = columns[kind][role]
            if found:
                out.append(f"COLUMNS {kind}_{role} {len(found)} {sum(count for _, count in found)}")

        forced_x = [value for box in pin_edges + drains for value in (box[0], box[2])]
        forced_y = [value for box in pin_edges + drains for value in (box[1], box[3])]
        mesh = Mesh(cell, pad_metals, pad_vias, names, forced_x, forced_y)
        ohms, nodes, iterations = mesh.resistance(mesh.within(pin_edges, [p["layer"] for p in spec["pad_pin"]]),
                                                  mesh.within(drains, ["Metal1"]))
        out.append(f"RESISTANCE pad_{kind}_drain {ohms:.6e} {nodes} {iterations}")

        metals, vias = rails[supply]
        edges = edge_boxes(cell)
        forced_x = [0.0, EDGE_DEPTH, cell.width - EDGE_DEPTH, cell.width]
        forced_x += [value for box in sources for value in (box[0], box[2])]
        forced_y = [value for box in sources for value in (box[1], box[3])]
        mesh = Mesh(cell, metals, vias, names, forced_x, forced_y)
        ohms, nodes, iterations = mesh.resistance(mesh.within(sources, ["Metal1"]), mesh.within(edges, names))
        out.append(f"RESISTANCE {kind}_source_{supply} {ohms:.6e} {nodes} {iterations}")


# Along the rails of one net from the left edge of the first cell to the
# right edge of the last, on the metals that carry that net's rails
def measure_ring(spec, net, placements, out):
    cell = Cell(spec, placements)
    names = [name for name in metal_names(spec)
             if any(rail["net"] == net and rail["layer"] == name for rail in spec["rails"])]
    metals, vias = flood(cell, rail_seeds(cell, net), names)
    forced_x = [0.0, EDGE_DEPTH, cell.width - EDGE_DEPTH, cell.width]
    mesh = Mesh(cell, metals, vias, names, forced_x, [])
    left, right = edge_boxes(cell)
    ohms, nodes, iterations = mesh.resistance(mesh.within([left], names), mesh.within([right], names))
    out.append(f"RESISTANCE ring_{net} {ohms:.6e} {nodes} {iterations}")


# Between the bottom and top of a window, on the given metals of the pad net
def measure_window(spec, gds, name, layers, window, out):
    cell = Cell(spec, [(gds, name)])
    for layer in layers:
        if layer not in metal_names(spec):
            raise MeshError(f"unknown metal {layer}")
    x0, y0, x1, y1 = window
    if x1 <= x0 or y1 - y0 <= 2 * EDGE_DEPTH:
        raise MeshError(f"empty window {x0} {y0} {x1} {y1}")
    metals, vias = flood(cell, pad_seeds(cell), metal_names(spec))
    clip = cell.box(x0, y0, x1, y1)
    clipped = {name: (metals[name] & clip) if name in layers else db.Region() for name in metals}
    kept = {via: region & clip for via, region in vias.items()}
    mesh = Mesh(cell, clipped, kept, layers, [x0, x1], [y0, y0 + EDGE_DEPTH, y1 - EDGE_DEPTH, y1])
    bottom = mesh.within([(x0, y0, x1, y0 + EDGE_DEPTH)], layers)
    top = mesh.within([(x0, y1 - EDGE_DEPTH, x1, y1)], layers)
    ohms, nodes, iterations = mesh.resistance(bottom, top)
    out.append(f"RESISTANCE window {ohms:.6e} {nodes} {iterations}")


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

USAGE = """usage:
  resistance.py strap SPEC GDS CELL
  resistance.py ring SPEC NET GDS:CELL ...
  resistance.py window SPEC GDS CELL LAYER,... X0 Y0 X1 Y1"""


def placement(word):
    if ":" not in word:
        raise MeshError(f"placement '{word}' is not GDS:CELL")
    gds, name = word.rsplit(":", 1)
    return gds, name


def main(arguments):
    if len(arguments) < 2:
        sys.exit(USAGE)
    command, rest = arguments[0], arguments[1:]
    out = []
    try:
        spec = read_spec(rest[0])
        if command == "strap" and len(rest) == 3:
            measure_strap(spec, rest[1], rest[2], out)
        elif command == "ring" and len(rest) >= 3:
            if rest[1] not in rail_nets(spec):
                raise MeshError(f"the frame has no rail of {rest[1]}")
            measure_ring(spec, rest[1], [placement(word) for word in rest[2:]], out)
        elif command == "window" and len(rest) == 8:
            window = tuple(number(word, " ".join(rest)) for word in rest[4:])
            measure_window(spec, rest[1], rest[2], rest[3].split(","), window, out)
        else:
            sys.exit(USAGE)
    except MeshError as problem:
        print(f"resistance: {problem}", file=sys.stderr)
        sys.exit(1)
    for line in out:
        print(line)
    print("RESISTANCE end")


if __name__ == "__main__":
    main(sys.argv[1:])

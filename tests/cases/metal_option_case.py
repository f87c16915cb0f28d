# ==============================================================================
# metal_option_case.py  Metal-option pairs and broken inputs for metal_option
# ==============================================================================

import os
import re
import sys
from pathlib import Path

import klayout.db as db

if len(sys.argv) != 2:
    sys.exit("usage: metal_option_case.py FOLDER")
if not os.environ.get("PDK_ROOT"):
    sys.exit("metal_option_case: PDK_ROOT is not set")

folder = Path(sys.argv[1])
folder.mkdir(parents=True, exist_ok=True)
kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech"
KIT_PROPERTIES = kit / "sg13g2.lyp"
KIT_LAYERS = kit / "drc" / "rule_decks" / "layers_def.drc"
NAMES = ["Activ.drawing", "GatPoly.drawing", "Metal1.drawing", "Metal1.text", "Via1.drawing",
         "Metal2.drawing", "Via2.drawing", "Metal3.drawing"]
STEP = 0.005


# ------------------------------------------------------------------------------
# Layers from the kit's layer properties
# ------------------------------------------------------------------------------

def kit_layers():
    text = KIT_PROPERTIES.read_text()
    found = dict(re.findall(r"<name>(\w+\.\w+)</name>\s*<source>(\d+/\d+)</source>", text))
    layers = {}
    for name in NAMES:
        if name not in found:
            sys.exit(f"metal_option_case: no {name} in {KIT_PROPERTIES}")
        layer, datatype = found[name].split("/")
        layers[name.replace(".drawing", "")] = (int(layer), int(datatype))
    return layers


LAYERS = kit_layers()


# ------------------------------------------------------------------------------
# Layouts
# ------------------------------------------------------------------------------

# A gate with its pad, a Metal1 label and a Metal2 landing on each end of a
# Metal3 line; the option is a Metal2 strap from the landing on the left to
# the right one (full) or to a second landing below it (half).
class Pad:
    def __init__(self, name, dbu=0.001):
        self.name = name
        self.layout = db.Layout()
        self.layout.dbu = dbu
        self.top = self.layout.create_cell(name)
        self.moves = {}
        self.extra = []
        self.dropped = set()

    def move(self, layer, dx=0.0, dy=0.0):
        self.moves[layer] = (dx, dy)
        return self

    def drop(self, layer):
        self.dropped.add(layer)
        return self

    def add(self, layer, left, bottom, right, top):
        self.extra.append((layer, db.DBox(left, bottom, right, top)))
        return self

    def box(self, layer, left, bottom, right, top):
        if layer in self.dropped:
            return
        dx, dy = self.moves.get(layer, (0.0, 0.0))
        shape = db.DBox(left + dx, bottom + dy, right + dx, top + dy)
        self.top.shapes(self.layout.layer(*LAYERS[layer])).insert(shape)

    def draw(self, option):
        self.box("Activ", 0.0, 0.0, 4.0, 2.0)
        self.box("GatPoly", 1.7, -0.5, 2.3, 2.5)
        self.box("GatPoly", 1.5, 2.5, 2.5, 3.3)
        for x in (0.0, 6.0):
            self.box("Metal1", x, 4.0, x + 1.0, 5.0)
            self.box("Via1", x + 0.4, 4.4, x + 0.6, 4.6)
            self.box("Metal2", x, 4.0, x + 1.0, 5.0)
        self.box("Via1", 6.4, 2.4, 6.6, 2.6)
        self.box("Metal1", 6.0, 2.0, 7.0, 3.0)
        self.box("Metal2", 6.0, 2.0, 7.0, 3.0)
        self.box("Via2", 6.4, 4.4, 6.6, 4.6)
        self.box("Metal3", 0.0, 4.0, 7.0, 5.0)
        if option == "full":
            self.box("Metal2", 1.0, 4.2, 6.0, 4.8)
        else:
            self.box("Metal2", 0.2, 2.2, 0.8, 4.0)
            self.box("Metal2", 0.2, 2.2, 6.0, 2.8)
        dx, dy = self.moves.get("Metal1.text", (0.0, 0.0))
        label = db.DText("gate", db.DTrans(db.DVector(0.5 + dx, 4.5 + dy)))
        self.top.shapes(self.layout.layer(*LAYERS["Metal1.text"])).insert(label)
        for layer, shape in self.extra:
            self.top.shapes(self.layout.layer(*LAYERS[layer])).insert(shape)
        return self

    def write(self, cell=None):
        if cell is not None:
            self.top.name = cell
        self.layout.write(str(folder / f"{self.name}.gds"))


Pad("pad_full").draw("full").write()
Pad("pad_half").draw("half").write()
Pad("pad_full_twin").draw("full").write()

# Front-end, text and upper-layer changes on the half cell
Pad("activ_shift").move("Activ", dx=STEP).draw("half").write()
Pad("poly_shift").move("GatPoly", dy=-STEP).draw("half").write()
Pad("via1_shift").move("Via1", dx=STEP).draw("half").write()
Pad("label_shift").move("Metal1.text", dx=STEP).draw("half").write()
Pad("metal3_shift").move("Metal3", dy=STEP).draw("half").write()
Pad("via2_extra").add("Via2", 0.4, 4.4, 0.6, 4.6).draw("half").write()
Pad("metal3_missing").drop("Metal3").draw("half").write()

# Only the option layer changes, with the option pieces moved
Pad("strap_only").move("Metal2", dx=STEP).draw("half").write()

# ------------------------------------------------------------------------------
# Broken inputs
# ------------------------------------------------------------------------------

# A good layout whose only cell has another name
Pad("lost_cell").draw("half").write(cell="other_cell")

(folder / "garbled.gds").write_text("A gate pad with a Metal2 strap to the right.\n")

# A good layout cut short inside its last structure
Pad("truncated").draw("half").write()
stream = (folder / "truncated.gds").read_bytes()
(folder / "truncated.gds").write_bytes(stream[:-40])

# The half cell in another database unit
Pad("fine_units", dbu=0.0005).draw("half").write()

layers = [line for line in KIT_LAYERS.read_text().splitlines(keepends=True)
          if not line.startswith("metal2_drw ")]
(folder / "layers_no_metal2.drc").write_text("".join(layers))

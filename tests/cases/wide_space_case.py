# ==============================================================================
# wide_space_case.py  Wide-metal pairs and broken inputs for wide_space
# ==============================================================================

import json
import os
import re
import sys
from pathlib import Path

import klayout.db as db

if len(sys.argv) != 2:
    sys.exit("usage: wide_space_case.py FOLDER")
if not os.environ.get("PDK_ROOT"):
    sys.exit("wide_space_case: PDK_ROOT is not set")

folder = Path(sys.argv[1])
folder.mkdir(parents=True, exist_ok=True)
kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech"
KIT_PROPERTIES = kit / "sg13g2.lyp"
KIT_RULES = kit / "drc" / "rule_decks" / "sg13g2_tech_default.json"
KIT_LAYERS = kit / "drc" / "rule_decks" / "layers_def.drc"

# Values of the SG13G2 Layout Rules, sections 5.16, 5.17 and 5.25, typed here
# so that the deck's reading of the kit's rule file is checked against them.
RULES = [
    # rule     layer        space  width  run
    ("M1.e",   "Metal1",    0.22,  0.30,  1.0),
    ("M1.f",   "Metal1",    0.60,  10.0,  10.0),
    ("M2.e",   "Metal2",    0.24,  0.39,  1.0),
    ("M2.f",   "Metal2",    0.60,  10.0,  10.0),
    ("M3.e",   "Metal3",    0.24,  0.39,  1.0),
    ("M3.f",   "Metal3",    0.60,  10.0,  10.0),
    ("M4.e",   "Metal4",    0.24,  0.39,  1.0),
    ("M4.f",   "Metal4",    0.60,  10.0,  10.0),
    ("M5.e",   "Metal5",    0.24,  0.39,  1.0),
    ("M5.f",   "Metal5",    0.60,  10.0,  10.0),
    ("TM2.bR", "TopMetal2", 5.0,   5.0,   50.0),
]
STEP = 0.005
ROW_PITCH = 200.0
SQUARE = 12.0
NARROW = 0.30


# ------------------------------------------------------------------------------
# Layers from the kit's layer properties
# ------------------------------------------------------------------------------

def drawing_layers():
    text = KIT_PROPERTIES.read_text()
    found = dict(re.findall(r"<name>(\w+)\.drawing</name>\s*<source>(\d+/\d+)</source>", text))
    layers = {}
    for name in {rule[1] for rule in RULES}:
        if name not in found:
            sys.exit(f"wide_space_case: no {name}.drawing in {KIT_PROPERTIES}")
        layer, datatype = found[name].split("/")
        layers[name] = (int(layer), int(datatype))
    return layers


LAYERS = drawing_layers()


# ------------------------------------------------------------------------------
# Layouts
# ------------------------------------------------------------------------------

class Case:
    def __init__(self, name):
        self.name = name
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)

    def box(self, layer, left, bottom, width, height):
        shape = db.DBox(left, bottom, left + width, bottom + height)
        self.top.shapes(self.layout.layer(*LAYERS[layer])).insert(shape)

    def pair(self, layer, y, gap, width, height, offset=0.0, right_width=None):
        self.box(layer, 0.0, y, width, height)
        self.box(layer, width + gap, y + offset, width if right_width is None else right_width, height)

    def write(self, cell=None):
        if cell is not None:
            self.top.name = cell
        self.layout.write(str(folder / f"{self.name}.gds"))


def square_pair(name, layer, gap):
    case = Case(name)
    case.pair(layer, 0.0, gap, SQUARE, SQUARE)
    case.write()


# One pair per rule and row, one step under or past the rule's space. Both
# lines are 0.01 um over the rule's width and run. In the short cell one pair
# is 0.01 um under the width and the other overlaps 0.01 um under the run.
def limits(name, gap_step, short=False):
    case = Case(name)
    for row, (rule, layer, space, width, run) in enumerate(RULES):
        y = row * ROW_PITCH
        gap = space + gap_step * STEP
        if not short:
            case.pair(layer, y, gap, width + 2 * STEP, run + 2 * STEP)
            continue
        case.pair(layer, y, gap, width - 2 * STEP, run + 2 * STEP)
        case.pair(layer, y + ROW_PITCH / 2, gap, width + 2 * STEP, run + 1.0,
                  offset=1.0 + 2 * STEP)
    case.write()


square_pair("m2_pair_under", "Metal2", 0.235)
square_pair("m2_pair_past", "Metal2", 0.605)
square_pair("m1_pair_under", "Metal1", 0.215)
square_pair("m1_pair_past", "Metal1", 0.605)

# Narrow line right of the wide square, then left of it
case = Case("m2_wide_narrow")
case.pair("Metal2", 0.0, 0.235, SQUARE, SQUARE, right_width=NARROW)
case.box("Metal2", 0.0, 50.0, NARROW, SQUARE)
case.box("Metal2", NARROW + 0.235, 50.0, SQUARE, SQUARE)
case.write()

limits("limits_under", -1)
limits("limits_past", 1)
limits("limits_short", -1, short=True)

# ------------------------------------------------------------------------------
# Broken inputs
# ------------------------------------------------------------------------------

# A good layout whose only cell has another name
case = Case("lost_cell")
case.pair("Metal2", 0.0, 0.235, SQUARE, SQUARE)
case.write(cell="other_cell")

(folder / "garbled.gds").write_text("Two wide Metal2 squares, 0.235 um apart.\n")

# A good layout cut short inside its last structure
case = Case("truncated")
case.pair("Metal2", 0.0, 0.235, SQUARE, SQUARE)
case.write()
stream = (folder / "truncated.gds").read_bytes()
(folder / "truncated.gds").write_bytes(stream[:-40])

rules = json.loads(KIT_RULES.read_text())
del rules["drc_rules"]["Mn_e"]
(folder / "rules_no_mn_e.json").write_text(json.dumps(rules, indent=1))
(folder / "rules_garbled.json").write_text(KIT_RULES.read_text()[:400])

layers = [line for line in KIT_LAYERS.read_text().splitlines(keepends=True)
          if not line.startswith("metal3_drw ")]
(folder / "layers_no_metal3.drc").write_text("".join(layers))

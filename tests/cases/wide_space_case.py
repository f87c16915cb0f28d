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

# Rule keys of the kit's rule file (tables 5.16, 5.17 and 5.25 of the SG13G2
# Layout Rules). Each key gives the space, KEY_w the width that a line must
# exceed and KEY_cr the parallel run that the pair must exceed.
RULES = [
    # rule     layer        key
    ("M1.e",   "Metal1",    "M1_e"),
    ("M1.f",   "Metal1",    "M1_f"),
    ("M2.e",   "Metal2",    "Mn_e"),
    ("M2.f",   "Metal2",    "Mn_f"),
    ("M3.e",   "Metal3",    "Mn_e"),
    ("M3.f",   "Metal3",    "Mn_f"),
    ("M4.e",   "Metal4",    "Mn_e"),
    ("M4.f",   "Metal4",    "Mn_f"),
    ("M5.e",   "Metal5",    "Mn_e"),
    ("M5.f",   "Metal5",    "Mn_f"),
    ("TM2.bR", "TopMetal2", "TM2_bR"),
]
ROW_PITCH = 200.0
PAIR_PITCH = 100.0
SQUARE = 12.0
NARROW = 0.30


def rule_values():
    values = json.loads(KIT_RULES.read_text())["drc_rules"]
    table = {}
    for rule, layer, key in RULES:
        table[rule] = (layer, values[key], values[f"{key}_w"], values[f"{key}_cr"])
    return table, values["grid"]


VALUES, STEP = rule_values()


# ------------------------------------------------------------------------------
# Layers from the kit's layer properties
# ------------------------------------------------------------------------------

def drawing_layers():
    text = KIT_PROPERTIES.read_text()
    found = dict(re.findall(r"<name>(\w+)\.drawing</name>\s*<source>(\d+/\d+)</source>", text))
    layers = {}
    for name in {rule[1] for rule in RULES} | {"IND"}:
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

# ------------------------------------------------------------------------------
# Rule limits
# ------------------------------------------------------------------------------

# One row per rule. Outside the value that a cell steps, every line is one grid
# step wider than the rule's width, every run one step longer than its run and
# every space one step under its space, so the stepped value alone decides.
def space_limit(name, steps):
    case = Case(name)
    for row, (layer, space, width, run) in enumerate(VALUES.values()):
        case.pair(layer, row * ROW_PITCH, space + steps * STEP, width + STEP, run + STEP)
    case.write()


# The stepped line is left of a line one step under the width, then right of it
def width_limit(name, steps):
    case = Case(name)
    for row, (layer, space, width, run) in enumerate(VALUES.values()):
        y = row * ROW_PITCH
        stepped = width + steps * STEP
        narrow = width - STEP
        gap = space - STEP
        case.box(layer, 0.0, y, stepped, run + STEP)
        case.box(layer, stepped + gap, y, narrow, run + STEP)
        case.box(layer, PAIR_PITCH, y, narrow, run + STEP)
        case.box(layer, PAIR_PITCH + narrow + gap, y, stepped, run + STEP)
    case.write()


# Lines one unit longer than the run, the right one raised so that they overlap
# over the run plus the given steps
def run_limit(name, steps):
    case = Case(name)
    for row, (layer, space, width, run) in enumerate(VALUES.values()):
        case.pair(layer, row * ROW_PITCH, space - STEP, width + STEP, run + 1.0,
                  offset=1.0 - steps * STEP)
    case.write()


# Wide squares that meet corner to corner only, half the space apart along
# each axis, so their corners are 0.71 times the space apart
def corners(name):
    case = Case(name)
    for row, (layer, space, width, run) in enumerate(VALUES.values()):
        side = max(width, run) + 1.0
        y = row * ROW_PITCH
        case.box(layer, 0.0, y, side, side)
        case.box(layer, side + space / 2, y + side + space / 2, side, side)
    case.write()


for suffix, steps in (("under", -1), ("at", 0), ("past", 1)):
    space_limit(f"space_{suffix}", steps)
    width_limit(f"width_{suffix}", steps)
    run_limit(f"run_{suffix}", steps)
corners("corners")

# ------------------------------------------------------------------------------
# Inductor marker
# ------------------------------------------------------------------------------

# TopMetal2 lines one step under TM2.bR's space apart over one step more than
# its run. The marker covers each marked line, or with a strip given it stops
# short of the line's right side and leaves a strip of that width facing the gap.
def inductor(name, widths, marked, strip=None):
    layer, space, width, run = VALUES["TM2.bR"]
    case = Case(name)
    left = 0.0
    for index, line_width in enumerate(widths):
        case.box(layer, left, 0.0, line_width, run + STEP)
        if index in marked:
            right = left + line_width + 1.0 if strip is None else left + line_width - strip
            case.box("IND", left - 1.0, -1.0, right - left + 1.0, run + STEP + 2.0)
        left += line_width + space - STEP
    case.write()


TM2_WIDTH = VALUES["TM2.bR"][2]
inductor("inductor_none", [TM2_WIDTH + STEP, TM2_WIDTH - STEP], [])
inductor("inductor_both", [TM2_WIDTH + STEP, TM2_WIDTH + STEP], [0, 1])
inductor("inductor_one", [TM2_WIDTH + STEP, TM2_WIDTH + STEP], [0])
inductor("inductor_narrow", [TM2_WIDTH + STEP, TM2_WIDTH - STEP], [0])
inductor("inductor_strip_under", [2 * TM2_WIDTH, TM2_WIDTH - STEP], [0], strip=TM2_WIDTH - STEP)
inductor("inductor_strip_past", [2 * TM2_WIDTH, TM2_WIDTH - STEP], [0], strip=TM2_WIDTH + STEP)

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

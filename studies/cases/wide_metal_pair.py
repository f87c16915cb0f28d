# ==============================================================================
# wide_metal_pair.py  Kit DRC on wide Metal2 buses across abutment
# ==============================================================================

import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import klayout.rdb as rdb

if "PDK_ROOT" not in os.environ:
    sys.exit("wide_metal_pair: PDK_ROOT is not set")

RUN_ROOT = Path("/tmp/cases/wide_metal_pair")
KIT = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"
KIT_GDS = KIT / "libs.ref/sg13g2_io/gds/sg13g2_io.gds"
KIT_DRC = KIT / "libs.tech/klayout/tech/drc/run_drc.py"
KIT_RULES = KIT / "libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech_mod.json"
METAL2 = (10, 0)

BUS = 12.0
EDGE_GAP = 0.11
PAIR_GAPS = [0.22, 0.24, 0.60]
PAIR_PITCH = 30.0
NEIGHBOUR = "sg13g2_IOPadOut16mA"
NEIGHBOUR_WIDTH = 80.0
NEIGHBOUR_BUS_Y = 120.0


def box(layout, left, bottom, width, height):
    return db.DBox(left, bottom, left + width, bottom + height).to_itype(layout.dbu)


# ------------------------------------------------------------------------------
# Layouts
# ------------------------------------------------------------------------------

def pair_layout(path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("wide_metal_pair")
    metal2 = layout.layer(*METAL2)
    for row, gap in enumerate(PAIR_GAPS):
        y = row * PAIR_PITCH
        top.shapes(metal2).insert(box(layout, 0.0, y, BUS, BUS))
        top.shapes(metal2).insert(box(layout, BUS + gap, y, BUS, BUS))
    layout.write(str(path))
    return top.name


def neighbour_layout(path):
    layout = db.Layout()
    layout.read(str(KIT_GDS))
    kit_cell = layout.cell(NEIGHBOUR)
    if kit_cell is None:
        sys.exit(f"wide_metal_pair: no cell {NEIGHBOUR} in {KIT_GDS}")
    top = layout.create_cell("wide_metal_beside_kit")
    top.insert(db.CellInstArray(kit_cell.cell_index(), db.Trans()))
    metal2 = layout.layer(*METAL2)
    top.shapes(metal2).insert(
        box(layout, NEIGHBOUR_WIDTH + EDGE_GAP, NEIGHBOUR_BUS_Y, BUS, BUS))

    # Drop every other top cell of the kit library, so the file holds one tree.
    keep = set(top.called_cells()) | {top.cell_index()}
    for cell in list(layout.each_cell()):
        if cell.cell_index() not in keep:
            cell.prune_cell()
    layout.write(str(path))
    return top.name


# ------------------------------------------------------------------------------
# Kit DRC and its markers
# ------------------------------------------------------------------------------

def run_kit_drc(gds, topcell, run_dir, tables):
    command = [sys.executable, str(KIT_DRC), f"--path={gds}",
               f"--topcell={topcell}", f"--run_dir={run_dir}",
               "--no_density", "--mp=1"]
    command += [f"--table={table}" for table in tables]
    print(" ".join(command))
    log_path = run_dir / "run_drc.log"
    with open(log_path, "w") as log:
        status = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT).returncode

    # The kit runner exits 1 when it finds violations, so completion is read
    # from its log instead of its exit status.
    finished = "Total DRC Run time" in log_path.read_text()
    databases = sorted(run_dir.glob("*.lyrdb"))
    if status not in (0, 1) or not finished or not databases:
        sys.exit(f"wide_metal_pair: kit DRC did not finish on {gds} (see {log_path})")
    return databases


def markers(database_path):
    database = rdb.ReportDatabase("")
    database.load(str(database_path))
    found = []
    for item in database.each_item():
        category = database.category_by_id(item.category_id())
        for value in item.each_value():
            shape = value.to_s()
            found.append((category.name(), category.description, shape))
    return found


# ------------------------------------------------------------------------------
# Mn.e and Mn.f with and without shielding
# ------------------------------------------------------------------------------

# The kit deck checks each metal against its own wide part with sep(), whose
# default shielding hides the space between two wide shapes. The probe repeats
# the deck's expression on Metal2 with its own values, shielded and not.
def shielding_probe(gds):
    rules = json.loads(KIT_RULES.read_text())["drc_rules"]
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    metal2 = db.Region(top.begin_shapes_rec(layout.layer(*METAL2)))
    to_dbu = lambda value: int(round(value / layout.dbu))
    print(f"    probe on {gds.name}, Metal2 rules from the kit's JSON")
    for rule in ("Mn_e", "Mn_f"):
        space = rules[rule]
        half_width = rules[rule + "_w"] / 2
        run = rules[rule + "_cr"]
        wide = metal2.sized(-to_dbu(half_width)).sized(to_dbu(half_width))
        counts = []
        for shielded in (True, False):
            pairs = metal2.separation_check(
                wide, to_dbu(space), False, db.Region.Euclidian, None,
                to_dbu(run + 0.001), None, shielded)
            gaps = sorted({round(pair.distance() * layout.dbu, 3) for pair in pairs.each()})
            counts.append(f"{pairs.count()} pairs at {gaps}")
        print(f"    {rule.replace('n_', '2.'):5s} {space} um: "
              f"shielded {counts[0]}, unshielded {counts[1]}")


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    RUN_ROOT.mkdir(parents=True, exist_ok=True)
    cases = [
        ("pair", pair_layout, []),
        ("beside_kit", neighbour_layout, ["metaln"]),
    ]
    for name, build, tables in cases:
        gds = RUN_ROOT / f"{name}.gds"
        run_dir = RUN_ROOT / f"drc_{name}"
        shutil.rmtree(run_dir, ignore_errors=True)
        run_dir.mkdir()
        topcell = build(gds)
        print(f"{name}: {gds} top {topcell}")
        total = 0
        for database in run_kit_drc(gds, topcell, run_dir, tables):
            for rule, description, shape in markers(database):
                total += 1
                print(f"    {rule:8s} {shape}")
                print(f"             {description}")
        print(f"    {total} markers")
        if name == "pair":
            shielding_probe(gds)


if __name__ == "__main__":
    main()

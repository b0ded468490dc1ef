# Block GDS from the routed DEF and the library's own GDS
#
# Usage: klayout -b -r block/gds.py -rd def=DEF -rd lef=LEF_FOLDER -rd gds=GDS_FOLDER
#        -rd tech=TECH_LEF -rd map=LAYER_MAP -rd out=GDS
import os
import sys

import klayout.db as db


def fail(message):
    print(f"block gds: {message}", file=sys.stderr)
    sys.exit(1)


# Inputs
options = {}
for name in ("def", "lef", "gds", "tech", "map", "out"):
    value = globals().get(name)
    if not value:
        fail(f"no -rd {name}=...")
    options[name] = value
for name in ("def", "tech", "map"):
    if not os.path.isfile(options[name]):
        fail(f"no file {options[name]}")
cells = ["INV_S1", "NAND2_S1", "DFFR_S1", "DFFR_N1", "TIEHI", "TAP", "FILL"]
lefs = [options["tech"], os.path.join(options["lef"], "site.lef")]
layouts = []
for cell in cells:
    lef = os.path.join(options["lef"], f"{cell}.lef")
    gds = os.path.join(options["gds"], f"{cell}.gds")
    for path in (lef, gds):
        if not os.path.isfile(path):
            fail(f"no file {path} for cell {cell}")
    lefs.append(lef)
    layouts.append(gds)

# Read the DEF, taking every macro from its GDS
config = db.LEFDEFReaderConfiguration()
config.map_file = options["map"]
config.paths_relative_to_cwd = True
config.lef_files = lefs
config.read_lef_with_def = False
config.macro_layout_files = layouts
config.macro_resolution_mode = 2
config.produce_cell_outlines = False
load = db.LoadLayoutOptions()
load.lefdef_config = config
layout = db.Layout()
layout.read(options["def"], load)

# Check the top cell and its instances
tops = layout.top_cells()
if len(tops) != 1:
    fail(f"the DEF gave {len(tops)} top cells")
top = tops[0]
used = {}
for inst in top.each_inst():
    name = inst.cell.name
    used[name] = used.get(name, 0) + 1
for cell in cells:
    if not used.get(cell):
        fail(f"the GDS holds no instance of {cell}")
    if layout.cell(cell).is_empty():
        fail(f"cell {cell} came out empty, so its GDS was not used")
others = sorted(set(used) - set(cells))
print("block gds: instances " + ", ".join(f"{cell} {used[cell]}" for cell in cells))
if others:
    print("block gds: via cells " + ", ".join(others))

layout.write(options["out"])
print(f"block gds: wrote {options['out']}")

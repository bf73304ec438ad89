"""Merge the routed block DEF with the cells' GDS (KLayout).
usage: $PYTHON_EXE block/merge.py DEF OUT.gds TOP TECH_LEF LEF[,LEF...] MAP CELL.gds...
The DEF's cells take their layout from the GDS files (LEF FOREIGN); the
routing, the power grid and the pins come from the DEF through the kit's
layer map. Every placed cell must come from a GDS file: an empty one is an
error."""
import sys

import klayout.db as db

import os

dfile, out, top, techlef, liblef, lmap = sys.argv[1:7]
lmap = os.path.abspath(lmap)
lefs = [os.path.abspath(f) for f in [techlef] + liblef.split(",")]
gds = sys.argv[7:]

cells = db.Layout()
opt = db.LoadLayoutOptions()
# device cells of one name in two cells' GDS are the same device
opt.cell_conflict_resolution = db.LoadLayoutOptions.CellConflictResolution.SkipNewCell
for g in gds:
    cells.read(g, opt)

cfg = db.LEFDEFReaderConfiguration()
cfg.map_file = lmap
cfg.lef_files = lefs
cfg.read_lef_with_def = False
cfg.macro_layouts = [cells]
cfg.macro_resolution_mode = 2  # the cell always from the GDS (FOREIGN)
cfg.produce_lef_pins = False
cfg.produce_obstructions = False
cfg.produce_blockages = False
cfg.produce_cell_outlines = False
dopt = db.LoadLayoutOptions()
dopt.lefdef_config = cfg
ly = db.Layout()
ly.read(dfile, dopt)

tc = ly.cell(top)
if tc is None:
    sys.exit(f"merge: {dfile} has no design {top}")
bad = []
for ci in tc.called_cells():
    c = ly.cell(ci)
    if c.is_empty() and not c.name.startswith("VIA"):
        bad.append(c.name)
if bad:
    sys.exit(f"merge: cells with no layout (no GDS given for them): {sorted(set(bad))}")
out_ly = db.Layout()
out_ly.dbu = ly.dbu
t = out_ly.create_cell(top)
t.copy_tree(tc)
for c in out_ly.top_cells():
    if c.name != top:
        sys.exit(f"merge: orphan cell {c.name}")
out_ly.write(out)
print(f"merge: {out}: {len(list(tc.each_inst()))} instances, {out_ly.cells()} cells")

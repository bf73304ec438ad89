"""Abutment array of row cells for the DRC test.
usage: $PYTHON_EXE tests/cases/array.py OUT.gds ROW_H_UM ROW0 ROW1
ROWn: comma-separated GDS files placed left to right, abutted by their
LEF width (the GDS file's name gives the cell; width from build/CELL/CELL.lef).
Row 0 is normal; row 1 is flipped (mirrored about x) on top of it, sharing
the VCC rail, as a placer puts them."""
import pathlib
import re
import sys

import klayout.db as db

out, row_h = sys.argv[1], float(sys.argv[2])
rows = [r.split(",") for r in sys.argv[3:]]
ly = db.Layout()
ly.dbu = 0.001
opt = db.LoadLayoutOptions()
# Device cells carry parametric names: same name, same content.
opt.cell_conflict_resolution = db.LoadLayoutOptions.CellConflictResolution.SkipNewCell
top = ly.create_cell("idx_array")
for r, row in enumerate(rows):
    x = 0.0
    for gds in row:
        p = pathlib.Path(gds)
        name = p.stem
        ly.read(str(p), opt)
        lef = (p.parent / (name + ".lef")).read_text()
        w = float(re.search(r"SIZE\s+([0-9.]+)\s+BY", lef).group(1))
        cell = ly.cell(name)
        if r == 0:
            t = db.DCplxTrans(1.0, 0, False, x, 0)
        else:  # flipped row: mirror about x, VCC at its bottom edge
            t = db.DCplxTrans(1.0, 0, True, x, 2 * row_h)
        top.insert(db.DCellInstArray(cell.cell_index(), t))
        x += w
ly.write(out)
print(f"{sum(len(r) for r in rows)} cells in {len(rows)} rows")

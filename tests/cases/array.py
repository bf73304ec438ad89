"""Abutment array of row cells for the DRC test.
usage: $PYTHON_EXE tests/cases/array.py OUT.gds ROW_H_UM [--oldtie] ROW0 ROW1 ...
ROWn: comma-separated GDS files placed left to right, abutted by their
LEF width (the GDS file's name gives the cell; width from build/CELL/CELL.lef).
Even rows are normal, odd rows flipped (mirrored about x), as a placer puts
them: rows 0 and 1 share a VCC rail, rows 1 and 2 a VEE rail.
--oldtie: the damaged copy: row 2's first cell gets a substrate tie (Activ
and pSD) where the library drew it before it could abut on VEE (Activ
0.06..0.78 um above the VEE edge, pSD 0.03 larger); run_drc.py must report
it against row 1's tie (pSD.b)."""
import pathlib
import re
import sys

import klayout.db as db

args = sys.argv[1:]
oldtie = "--oldtie" in args
args = [a for a in args if a != "--oldtie"]
out, row_h = args[0], float(args[1])
rows = [r.split(",") for r in args[2:]]
if oldtie and len(rows) < 3:
    sys.exit("array.py: --oldtie needs three rows (it damages row 2)")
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
        if r % 2 == 0:
            t = db.DCplxTrans(1.0, 0, False, x, r * row_h)
        else:  # flipped row: mirror about x, VCC at its bottom edge
            t = db.DCplxTrans(1.0, 0, True, x, (r + 1) * row_h)
        top.insert(db.DCellInstArray(cell.cell_index(), t))
        if oldtie and r == 2 and x == 0.0:
            y0 = 2 * row_h
            top.shapes(ly.layer(1, 0)).insert(db.DBox(x + 0.36, y0 + 0.06, x + w - 0.36, y0 + 0.78))
            top.shapes(ly.layer(14, 0)).insert(db.DBox(x + 0.33, y0 + 0.03, x + w - 0.33, y0 + 0.81))
        x += w
ly.write(out)
print(f"{sum(len(r) for r in rows)} cells in {len(rows)} rows" + (" (old tie in row 2)" if oldtie else ""))

"""Damage for the DRC test: add a Metal1 bar 0.10 um below the VCC rail
(rule M1.b wants 0.18 um), away from every other shape.
usage: $PYTHON_EXE tests/cases/damage_m1_space.py IN.gds OUT.gds"""
import sys

import klayout.db as db

ly = db.Layout()
ly.read(sys.argv[1])
top = ly.top_cell()
m1 = ly.layer(8, 0)
rail = [s.bbox() for s in top.shapes(m1).each() if s.bbox().top > 15000]
if not rail:
    sys.exit("damage_m1_space.py: no VCC rail on Metal1 8/0 in " + sys.argv[1])
y = min(b.bottom for b in rail)
# 0.20 um tall bar, 0.10 um under the rail's lower edge, at the cell's left
top.shapes(m1).insert(db.Box(100, y - 100 - 200, 400, y - 100))
ly.write(sys.argv[2])

"""Damage for the DRC test: add a Metal1 bar 0.10 um below the VCC rail
(rule M1.b wants 0.18 um), at the cell's left edge where the cell has no
other Metal1.
usage: $PYTHON_EXE tests/cases/damage_m1_space.py IN.gds OUT.gds RAIL_BOTTOM_UM"""
import sys

import klayout.db as db

ly = db.Layout()
ly.read(sys.argv[1])
top = ly.top_cell()
m1 = ly.layer(8, 0)
y = int(round(float(sys.argv[3]) * 1000))
bar = db.Box(100, y - 100 - 300, 400, y - 100)
near = db.Region(top.begin_shapes_rec(m1)) & db.Region(bar.enlarged(400, 0).moved(0, -400))
if not near.is_empty():
    sys.exit("damage_m1_space.py: the cell has Metal1 where the bar goes; pick another spot")
top.shapes(m1).insert(bar)
ly.write(sys.argv[2])

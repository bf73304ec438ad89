"""Damage for the block's DRC check: a Metal3 bar 0.10 um beside a routed
Metal3 wire of the block's top cell (rule M3.b wants 0.21 um), at a spot
with no other Metal3 within 0.4 um.
usage: $PYTHON_EXE tests/cases/damage_block_space.py IN.gds OUT.gds"""
import sys

import klayout.db as db

ly = db.Layout()
ly.read(sys.argv[1])
top = ly.top_cell()
m3 = ly.layer(30, 0)
every = db.Region(top.begin_shapes_rec(m3))
for b in [s.bbox() for s in top.shapes(m3).each()]:
    if b.width() < 2000:
        continue
    bar = db.Box(b.left + 500, b.top + 100, b.left + 1500, b.top + 400)
    others = every - db.Region(b)
    if (others & db.Region(bar.enlarged(400, 400))).is_empty():
        top.shapes(m3).insert(bar)
        ly.write(sys.argv[2])
        print(f"bar {bar} beside the wire {b}")
        sys.exit(0)
sys.exit("damage_block_space.py: no routed Metal3 wire with room beside it")

# spacing.py GDS TOP CELL: the clearance (um) between the guard rings of the
# two npn13G2 in CELL, as placed in the hierarchy of TOP: the device
# instances' bounding boxes (the kit's pSD reaches 0.2 um beyond the ring,
# so the ring clearance is the box clearance + 0.4). Prints "clearance X
# centre Y n N" (N = how many CELL instances TOP holds).
import sys
import klayout.db as db
gds, top, cell = sys.argv[1:4]
ly = db.Layout()
ly.read(gds)
u = ly.dbu
t = ly.cell(top)
c = ly.cell(cell)
if t is None or c is None:
    print("clearance -1 centre -1 n 0"); sys.exit(0)
n = 0
it = t.begin_instances_rec()
while not it.at_end():
    if it.inst_cell().name == cell: n += 1
    it.next()
if top == cell: n = 1
boxes = sorted((i.bbox() for i in c.each_inst() if "npn13g2_nx" in i.cell.name), key=lambda b: b.left)
if len(boxes) != 2:
    print("clearance -1 centre -1 n %d" % n); sys.exit(0)
a, b = boxes
print("clearance %.3f centre %.3f n %d" % ((b.left - a.right) * u + 0.4, (b.center().x - a.center().x) * u, n))

# The "no kit cell" check (driven by tests/nokit.tcl).
#
#   python nokit.py check --kit K.gds ... --lib L.gds ...
#       Every top cell of each L.gds (a library cell, flattened) against every
#       cell of each K.gds (flattened) on Activ 1/0, GatPoly 5/0, Metal1 8/0,
#       both moved so that the lower-left corner of their combined bounding box
#       on those three layers is at the origin. A pair is "equal" if all three
#       XORs are empty (and a layer is non-empty). Cheap signatures first: the
#       per-layer bounding boxes (relative to that corner), then the merged
#       polygon count and area per layer; only pairs that agree are XORed.
#       Prints "EQUAL lib KIT_CELL (kit file)" per offending pair and a last
#       line "RESULT: ..."; exit 1 if any pair is equal, 2 on bad input.
#
#   python nokit.py copy KIT.gds KIT_CELL NEW_NAME OUT.gds DX DY
#       Writes KIT_CELL flattened, renamed NEW_NAME and shifted by (DX, DY) um,
#       into OUT.gds (the self-test's planted copy).
import os
import sys
import klayout.db as db

LAYERS = [("Activ", 1, 0), ("GatPoly", 5, 0), ("Metal1", 8, 0)]


def die(msg, code=2):
    print("nokit.py: " + msg)
    sys.exit(code)


def read(path):
    ly = db.Layout()
    try:
        ly.read(path)
    except Exception as e:
        die("cannot read %s: %s" % (path, e))
    return ly


class Cell:
    """One cell of a layout, with cheap data computed on demand."""

    def __init__(self, ly, ci, src):
        self.ly, self.ci, self.src = ly, ci, os.path.basename(src)
        self.name = ly.cell(ci).name
        self.li = [ly.find_layer(l, d) for _, l, d in LAYERS]
        c = ly.cell(ci)
        # recursive per-layer boxes, in database units of this layout
        self.boxes = [c.bbox(li) if li is not None else db.Box() for li in self.li]
        total = db.Box()
        for b in self.boxes:
            total += b
        self.total = total
        self._regions = None
        self._sig = None

    def empty(self):
        return self.total.empty()

    def sig1(self):
        """Bounding box of each layer, relative to the combined lower-left, in nm."""
        return tuple(None if b.empty() else tuple(round(v) for v in (
            (b.left - self.total.left) * self.ly.dbu * 1000,
            (b.bottom - self.total.bottom) * self.ly.dbu * 1000,
            (b.right - self.total.left) * self.ly.dbu * 1000,
            (b.top - self.total.bottom) * self.ly.dbu * 1000)) for b in self.boxes)

    def regions(self):
        """Flattened, merged region per layer, shifted to the origin, in 1 nm units."""
        if self._regions is None:
            scale = self.ly.dbu / 0.001
            t = db.ICplxTrans(scale, 0, False, db.Vector()) * db.ICplxTrans(
                db.Vector(-self.total.left, -self.total.bottom))
            rs = []
            for li in self.li:
                if li is None:
                    rs.append(db.Region())
                    continue
                r = db.Region(self.ly.cell(self.ci).begin_shapes_rec(li))
                r.merge()
                rs.append(r.transformed(t))
            self._regions = rs
        return self._regions

    def sig2(self):
        if self._sig is None:
            self._sig = tuple((r.count(), r.area()) for r in self.regions())
        return self._sig


def check(kits, libs):
    kit_cells = []
    for k in kits:
        ly = read(k)
        for c in ly.each_cell():
            kit_cells.append(Cell(ly, c.cell_index(), k))
    lib_cells = []
    for f in libs:
        ly = read(f)
        tops = list(ly.each_top_cell())
        if not tops:
            die("%s holds no cell" % f)
        for ci in tops:
            lib_cells.append(Cell(ly, ci, f))
    if not kit_cells:
        die("no kit cell read")
    # index the kit cells by their first signature
    by_sig = {}
    for k in kit_cells:
        if not k.empty():
            by_sig.setdefault(k.sig1(), []).append(k)
    pairs = len(lib_cells) * len(kit_cells)
    sig1_hits = sig2_hits = 0
    equal = []
    for c in lib_cells:
        if c.empty():
            print("NOTE %s has none of Activ, GatPoly, Metal1: cannot equal a kit cell" % c.name)
            continue
        for k in by_sig.get(c.sig1(), []):
            sig1_hits += 1
            if c.sig2() != k.sig2():
                continue
            sig2_hits += 1
            if all((a ^ b).is_empty() for a, b in zip(c.regions(), k.regions())):
                equal.append((c, k))
                print("EQUAL %s (%s) equals kit cell %s (%s) on Activ, GatPoly and Metal1"
                      % (c.name, c.src, k.name, k.src))
    print("STATS lib_cells=%d kit_cells=%d pairs=%d bbox_matches=%d signature_matches=%d xor_equal=%d"
          % (len(lib_cells), len(kit_cells), pairs, sig1_hits, sig2_hits, len(equal)))
    if equal:
        print("RESULT: FAIL %d of %d pairs equal" % (len(equal), pairs))
        sys.exit(1)
    print("RESULT: PASS %d library cells x %d kit cells = %d pairs, none equal"
          % (len(lib_cells), len(kit_cells), pairs))


def copy(kit, name, new, out, dx, dy):
    ly = read(kit)
    src = ly.cell(name)
    if src is None:
        die("no cell %s in %s" % (name, kit))
    src.flatten(True)
    # drop every other cell, rename, shift by (dx, dy) um
    for c in [c.cell_index() for c in ly.each_cell() if c.cell_index() != src.cell_index()]:
        if ly.is_valid_cell_index(c):
            ly.delete_cell(c)
    src.name = new
    src.transform(db.DTrans(db.DVector(float(dx), float(dy))))
    ly.write(out)
    print("COPY %s from %s written as %s, shifted by (%s, %s) um, into build/nokit/%s" % (name, os.path.basename(kit), new, dx, dy, os.path.basename(out)))


def main(argv):
    if len(argv) >= 1 and argv[0] == "copy" and len(argv) == 7:
        copy(*argv[1:])
        return
    if not argv or argv[0] != "check":
        die("usage: nokit.py check --kit K.gds... --lib L.gds... | copy KIT.gds CELL NEW OUT.gds DX DY")
    kits, libs, cur = [], [], None
    for a in argv[1:]:
        if a == "--kit":
            cur = kits
        elif a == "--lib":
            cur = libs
        elif cur is None:
            die("argument %s before --kit or --lib" % a)
        else:
            cur.append(a)
    if not kits or not libs:
        die("need --kit and --lib files")
    check(kits, libs)


main(sys.argv[1:])

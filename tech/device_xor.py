"""Compare a device cell in a GDS with the kit's KLayout PCell, layer by layer (XOR).

Usage (run with $PYTHON_EXE; KLAYOUT_PATH is set to the kit's klayout dir here if unset):
  $PYTHON_EXE tech/device_xor.py FILE.gds CELL PCELL [--lib=SG13_dev] [--align=origin|L/D]
                                 [NAME=VALUE ...]
  e.g. tech/device_xor.py build/t.gds npn13g2_X npn13G2 --align=33/0 Nx=2

PCell parameters are passed as strings (the kit's PCells expect strings, e.g. Nx=2, w=0.5u).

Alignment rule (one translation for all layers, never a per-layer fit):
  --align=origin : the cell's origin is put on the PCell's origin.
  --align=L/D    : the centre of the bounding box of layer L/D (e.g. 33/0 EmWind for npn13G2,
                   whose PCell origin is the first emitter) of the cell is put on the centre of
                   the same layer's bounding box in the PCell.
Layers compared: every layer with shapes in either cell, hierarchy flattened. Mask layers must be
equal (XOR area 0). Pin (datatype 2) and label (datatype 25) layers, prBoundary (189/*) and text
layers are not masks: they are printed for information; on TEXT 63/0 the set of strings is compared
(the kit's LVS recognises devices by that text).
Exit status: 0 if every mask layer is equal or its difference is listed in REASONS; 1 otherwise.
"""
import os
import sys

import klayout.db as db

# Differences accepted on purpose: {(pcell, (layer, datatype)): "reason"}. Keep it empty if possible.
REASONS = {
    ("rppd", (63, 0)): "the PCell's annotation text 'rppd r=...' is for people; the kit's LVS "
                       "does not read 63/0 for resistors and Magic writes no such text",
    ("rsil", (63, 0)): "the PCell's annotation text 'rsil r=...' (as for rppd)",
}

NON_MASK_DATATYPES = {2, 25}        # pins, labels
NON_MASK_LAYERS = {189}             # prBoundary


def load_kit_libs():
    """Make the kit's PCell libraries (SG13_dev) available in this Python."""
    if db.Library.library_by_name("SG13_dev") is not None:
        return
    kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
    if not db.Technology.has_technology("sg13g2"):
        db.Technology.register_technology(db.Technology.technology_from_xml(
            open(os.path.join(kit, "tech", "sg13g2.lyt")).read()))
    # the same paths the kit's autorun.lym adds before importing the library
    sys.path.append(os.path.join(kit, "python"))
    sys.path.append(os.path.join(kit, "python", "pycell4klayout-api", "source", "python"))
    import sg13g2_pycell_lib  # noqa: F401  (registers the SG13_dev library on import)
    if db.Library.library_by_name("SG13_dev") is None:
        sys.exit("device_xor: kit PCell library SG13_dev not found")


def texts(cell, li):
    out = set()
    it = cell.begin_shapes_rec(li)
    while not it.at_end():
        if it.shape().is_text():
            out.add(it.shape().text_string)
        it.next()
    return out


def main(argv):
    args = [a for a in argv if not a.startswith("--")]
    opts = dict(a[2:].split("=", 1) for a in argv if a.startswith("--"))
    if len(args) < 3:
        sys.exit(__doc__)
    gds, cellname, pcname = args[:3]
    params = dict(a.split("=", 1) for a in args[3:])
    libname = opts.get("lib", "SG13_dev")
    align = opts.get("align", "origin")

    load_kit_libs()
    ly = db.Layout()
    ly.technology_name = "sg13g2"
    ly.read(gds)
    dut = ly.cell(cellname)
    if dut is None:
        sys.exit(f"device_xor: no cell {cellname} in {gds}")
    ref = ly.create_cell(pcname, libname, params)
    if ref is None:
        sys.exit(f"device_xor: cannot instantiate PCell {libname}.{pcname} {params}")

    def layer_of(cell, ld):
        l, d = map(int, ld.split("/"))
        r = db.Region()
        for li in ly.layer_indexes():
            if (ly.get_info(li).layer, ly.get_info(li).datatype) == (l, d):
                r += db.Region(cell.begin_shapes_rec(li))
        return r

    if align == "origin":
        shift = db.Vector(0, 0)
    else:
        bd, br = layer_of(dut, align).bbox(), layer_of(ref, align).bbox()
        if bd.empty() or br.empty():
            sys.exit(f"device_xor: alignment layer {align} empty in one of the cells")
        shift = br.center() - bd.center()
    print(f"alignment: {align}, cell moved by ({shift.x * ly.dbu:.3f}, {shift.y * ly.dbu:.3f}) um")

    # the GDS layers and the PCell's (named) layers are separate indexes: group them by number
    groups = {}
    for li in ly.layer_indexes():
        info = ly.get_info(li)
        g = groups.setdefault((info.layer, info.datatype), [[], ""])
        g[0].append(li)
        g[1] = g[1] or (info.name or "")

    def region(cell, lis):
        r = db.Region()
        for li in lis:
            r += db.Region(cell.begin_shapes_rec(li))
        return r

    bad = 0
    for key in sorted(groups):
        lis, lname = groups[key]
        a = region(dut, lis).moved(shift).merged()
        b = region(ref, lis).merged()
        ta = set().union(*(texts(dut, li) for li in lis))
        tb = set().union(*(texts(ref, li) for li in lis))
        if a.is_empty() and b.is_empty() and not ta and not tb:
            continue
        name = f"layer {key[0]}/{key[1]} {lname}".rstrip()
        nonmask = key[1] in NON_MASK_DATATYPES or key[0] in NON_MASK_LAYERS
        textonly = a.is_empty() and b.is_empty()
        if textonly:
            same = ta == tb
            msg = "texts equal" if same else f"texts differ: cell {sorted(ta)} pcell {sorted(tb)}"
            if nonmask:
                print(f"{name}: (not a mask) {msg}")
            elif same:
                print(f"{name}: {msg}")
            elif (pcname, key) in REASONS:
                print(f"{name}: {msg} -- accepted: {REASONS[(pcname, key)]}")
            else:
                print(f"{name}: {msg}")
                bad += 1
            continue
        x = a ^ b
        area = x.area() * ly.dbu * ly.dbu
        if x.is_empty():
            msg = "equal"
        else:
            msg = (f"DIFFERS: XOR area {area:.4f} um2, cell-only {(a - b).area() * ly.dbu ** 2:.4f},"
                   f" pcell-only {(b - a).area() * ly.dbu ** 2:.4f}, bbox {x.bbox().transformed(db.CplxTrans(ly.dbu))}")
        if nonmask:
            print(f"{name}: (not a mask) {msg}")
        elif x.is_empty():
            print(f"{name}: {msg}")
        elif (pcname, key) in REASONS:
            print(f"{name}: {msg} -- accepted: {REASONS[(pcname, key)]}")
        else:
            print(f"{name}: {msg}")
            bad += 1
    print(f"RESULT: {'EQUAL' if bad == 0 else f'{bad} mask layer(s) differ'}")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

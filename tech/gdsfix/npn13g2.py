"""GDS fix-ups for npn13G2 devices written by Magic (the project's patched set-up,
tech/magic/patches/10-npn13g2.patch), so that each device equals the kit's KLayout PCell
SG13_dev/npn13G2 on every mask layer (proof: tech/device_xor.py, see tech/DEVICES.md).

A device cell is a cell that instantiates CELL_npn13g2_base (the generator's fixed emitter cell)
and holds the p+ guard ring as its own Activ shapes. What Magic cannot draw there, because
Magic's CIF rules see only a cell's own paint and the emitter (gec) lives in the subcell:
  - TRANS (26/0): the kit's device has one box = inside of the guard ring less 0.2 um
    (= the inner edge of pSD). Magic's rule puts a partial box in each npn13g2_base.
  - pSD (14/0): the kit's device has the guard ring +-0.2 um (npnG2.c); Magic's generic
    tap rule gives +-0.03 um because its TRANS halo is missing in the device cell.
  - nSD.block (7/21): Magic adds a 40 nm sliver between neighbouring emitters when it
    recomputes the merged base shape in the device cell; the kit's shape is the plain union
    of the per-emitter shapes, which the base cells already carry.
"""
import klayout.db as db

BASE = "npn13g2_base"
ACTIV, TRANS, PSD, NSDB = (1, 0), (26, 0), (14, 0), (7, 21)


def _layer(layout, ld):
    return layout.layer(ld[0], ld[1])


def fix(layout):
    log = []
    # each library cell owns its device cells, named CELL_npn13g2_base etc.
    bases = [c for c in layout.each_cell() if c.name == BASE or c.name.endswith("_" + BASE)]
    for base in bases:
        log += _fix_base(layout, base)
    return log


def _fix_base(layout, base):
    log = []
    um = int(round(1 / layout.dbu / 1000))  # database units per nm
    li_activ, li_trans, li_psd, li_nsdb = (_layer(layout, x) for x in (ACTIV, TRANS, PSD, NSDB))

    # TRANS of the base cell is replaced by the device's single box (below).
    n = base.shapes(li_trans).size()
    if n:
        base.shapes(li_trans).clear()
        log.append(f"npn13g2: {base.name}: removed {n} partial TRANS shape(s) (device TRANS is drawn whole)")

    for ci in base.caller_cells():
        dev = layout.cell(ci)
        if not any(inst.cell_index == base.cell_index() for inst in dev.each_inst()):
            continue
        ring = db.Region(dev.shapes(li_activ)).merged()
        if ring.count() != 1 or ring[0].holes() != 1:
            continue  # not a generated device cell (no single closed guard ring of its own)
        outer = ring.bbox()
        # TRANS = guard ring's inner edge - 0.2 um = its outer edge - 0.7 um (ring is 0.5 wide).
        trans = db.Region(outer.enlarged(-700 * um, -700 * um))
        dev.shapes(li_trans).clear()
        dev.shapes(li_trans).insert(trans)
        log.append(f"npn13g2: {dev.name}: TRANS set to the guard ring's inside less 0.2 um {trans.bbox()}")
        # pSD = guard ring sized by 0.2 um on both edges (npnG2.c), replacing Magic's +-0.03 um.
        psd = ring.sized(200 * um)
        dev.shapes(li_psd).clear()
        dev.shapes(li_psd).insert(psd)
        log.append(f"npn13g2: {dev.name}: pSD set to the guard ring +-0.2 um")
        # nSD.block: drop the device cell's own slivers; the base cells hold the real shapes.
        n = dev.shapes(li_nsdb).size()
        if n:
            dev.shapes(li_nsdb).clear()
            log.append(f"npn13g2: {dev.name}: removed {n} nSD.block sliver(s) between emitters")
    return log

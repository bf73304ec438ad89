"""klayout-pex 2.5D RC extraction of one cell, with the project's tech copy.

usage: $KPEX_VENV/bin/python tech/kpex/run_kpex.py TECH.json CELL.gds CELL CELL.cdl RUNDIR

Writes RUNDIR/CELL.gds (the layout without its subcells' labels) and runs
`kpex extract --pdk ihp-sg13g2 --2.5D --mode RC` on it, LVS against
CELL.cdl first (a fresh LVS each run, no cache). Prints the path of the
extracted netlist as its last line; exits 1 with one line naming what failed.
"""
import json
import os
import sys

import klayout.db as db
from klayout_pex.pdk_config import PDK, PDKConfig


def strip_sublabels(src, dst, top, tech):
    """Magic writes each subcell's labels (an npn13G2 cell's E/B/C, a latch's
    pins inside the divider) into the GDS; klayout-pex makes each one an
    extra pin of the top cell and names the net's nodes after it. Only the
    top cell's labels are pins of the cell, so the others go (texts on the
    tech's label layers; the kit LVS's device texts on 63/0 stay)."""
    pairs = {(l["label_gds_pair"]["layer"], l["label_gds_pair"].get("datatype", 0))
             for l in tech["layers"] if "label_gds_pair" in l}
    layout = db.Layout()
    layout.read(src)
    if not layout.has_cell(top):
        sys.exit(f"run_kpex.py: {src} has no cell {top}")
    n = 0
    for c in layout.each_cell():
        if c.name == top:
            continue
        for li in layout.layer_indexes():
            info = layout.get_info(li)
            if (info.layer, info.datatype) not in pairs:
                continue
            texts = list(c.shapes(li).each(db.Shapes.STexts))
            for s in texts:
                c.shapes(li).erase(s)
            n += len(texts)
    layout.write(dst)
    return n


def main(argv):
    if len(argv) != 6:
        sys.exit("usage: run_kpex.py TECH.json CELL.gds CELL CELL.cdl RUNDIR")
    tech_path, gds, cell, cdl, rundir = argv[1:]
    for f in (tech_path, gds, cdl):
        if not os.path.isfile(f):
            sys.exit(f"run_kpex.py: {f}: no such file")
    with open(tech_path) as f:
        tech = json.load(f)
    os.makedirs(rundir, exist_ok=True)
    work_gds = os.path.join(rundir, f"{cell}.gds")
    n = strip_sublabels(gds, work_gds, cell, tech)
    print(f"run_kpex: {n} subcell labels left out of {work_gds}", flush=True)

    # klayout-pex takes its tech JSON from its package folder only: point
    # the ihp-sg13g2 entry at the project's copy (tech/kpex/techfix.py)
    orig = PDK.config.func

    def config(self):
        c = orig(self)
        return PDKConfig(name=c.name, pex_lvs_script_path=c.pex_lvs_script_path, tech_pb_json_path=tech_path)
    PDK.config = property(config)
    from klayout_pex.kpex_cli import KpexCLI

    out = os.path.join(rundir, "run")
    args = ["kpex", "extract", "--pdk", "ihp-sg13g2", "--2.5D", "--mode", "RC",
            "--gds", work_gds, "--schematic", cdl, "--cell", cell,
            "--out-dir", out, "--threads", "1", "--cache-lvs", "False"]
    rc = 0
    try:
        KpexCLI().main(args)
    except SystemExit as e:
        rc = e.code if isinstance(e.code, int) else 1
    d = os.path.join(out, f"{cell}__{cell}")
    if rc:
        sys.exit(f"run_kpex.py: {cell}: klayout-pex exit {rc} (see {d}/kpex_plain.log)")
    lvs = os.path.join(d, f"{cell}_lvs.log")
    if not os.path.isfile(lvs):
        sys.exit(f"run_kpex.py: {cell}: no LVS log {lvs}")
    with open(lvs) as f:
        if "Netlists match" not in f.read():
            sys.exit(f"run_kpex.py: {cell}: klayout-pex's LVS does not match {cdl} (see {lvs})")
    net = os.path.join(d, f"{cell}_k25d_pex_netlist.spice")
    if not os.path.isfile(net):
        sys.exit(f"run_kpex.py: {cell}: no netlist {net}")
    print(net)


if __name__ == "__main__":
    main(sys.argv)

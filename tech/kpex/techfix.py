"""A copy of klayout-pex's installed ihp-sg13g2 tech JSON with the project's
changes; the installed file in the venv is left as it is.

usage: $KPEX_VENV/bin/python tech/kpex/techfix.py OUT.json

Each change says why; the log lists them. run_kpex.py points klayout-pex at
OUT.json.
"""
import json
import os
import sys

from klayout_pex.pdk_config import PDK

# Why: klayout-pex's own LVS deck joins the npn13G2 emitter to Metal1
# through the emitter window (EmWind 33/0: connect(npn13G2_e_pin,
# emwind_drw), connect(emwind_drw, metal1_con)), but the tech JSON has no
# layer for it, so RC mode stops ("emwind_drw (33/0): the tech info has no
# layer derived from it"). The window is no wire: Metal1 lies on it, and the
# emitter's resistance is in the npn13G2 model. Named here as a pin-kind
# layer (kept out of the R and C networks); the emitter terminal then lands
# where it overlaps the Metal1 of its net (klayout-pex places a terminal on
# an unknown LVS layer so), on the network like the base and collector.
EMWIND_LAYER = {"purpose": "PURPOSE_CONTACT", "name": "EmWind",
                "description": "npn emitter window (added by tech/kpex/techfix.py)",
                "drw_gds_pair": {"layer": 33}}
EMWIND_COMPUTED = {"kind": "KIND_PIN",
                   "layer_info": {"purpose": "PURPOSE_CONTACT", "name": "emwind_drw",
                                  "description": "npn emitter window, joins the emitter to Metal1 "
                                                 "(added by tech/kpex/techfix.py)",
                                  "drw_gds_pair": {"layer": 33}},
                   "original_layer_name": "EmWind"}


def main(argv):
    if len(argv) != 2:
        sys.exit("usage: techfix.py OUT.json")
    out = argv[1]
    src = PDK.from_string("ihp-sg13g2").config.tech_pb_json_path
    with open(src) as f:
        tech = json.load(f)
    log = []
    if any(l.get("name") == "EmWind" for l in tech["layers"]):
        sys.exit(f"techfix.py: {src} already names EmWind: a newer klayout-pex? check the change is still needed")
    tech["layers"].append(EMWIND_LAYER)
    tech["lvs_computed_layers"].append(EMWIND_COMPUTED)
    log.append("EmWind 33/0 added as a pin-kind layer emwind_drw: the LVS deck joins the npn13G2 emitter "
               "to Metal1 through it; without it RC mode stops; the emitter lands on its Metal1")
    tmp = out + ".tmp"
    with open(tmp, "w") as f:
        json.dump(tech, f, indent=1)
    os.replace(tmp, out)
    for line in log:
        print(f"techfix: {line}")
    print(f"techfix: {out} (from klayout-pex {src.split('site-packages/')[-1]})")


if __name__ == "__main__":
    main(sys.argv)

"""GDS fix-ups for rppd, rsil, cap_cmim and the substrate tap written by Magic.

None are needed: every difference found between Magic's output and the kit's
KLayout PCells (rppd, rsil, cmim) is fixed in Magic itself by
tech/magic/patches/20-passives.patch (see tech/DEVICES-passives.md).
This module is kept so that tech/fix_gds.py has one place per device family;
it changes nothing and returns no log lines.
"""


def fix(layout):
    """Change nothing (all passive fixes are in the Magic tech); return []."""
    return []

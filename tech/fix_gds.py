"""Apply the project's device fix-ups to a GDS written by Magic.

usage: $PYTHON_EXE tech/fix_gds.py IN.gds OUT.gds

Each module in tech/gdsfix/ exposes fix(layout) -> list of log lines and
states, per change, why the kit's Magic output needs it (tech/DEVICES.md).
"""
import importlib.util
import pathlib
import sys

import klayout.db as db


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: fix_gds.py IN.gds OUT.gds")
    src, dst = argv[1], argv[2]
    if not pathlib.Path(src).is_file():
        sys.exit(f"fix_gds.py: {src}: no such GDS file")
    layout = db.Layout()
    layout.read(src)
    log = []
    for mod in sorted((pathlib.Path(__file__).parent / "gdsfix").glob("*.py")):
        spec = importlib.util.spec_from_file_location(mod.stem, mod)
        m = importlib.util.module_from_spec(spec)
        spec.loader.exec_module(m)
        log += [f"{mod.stem}: {line}" for line in m.fix(layout)]
    tmp = dst + ".part.gds"  # KLayout picks the format from the suffix
    layout.write(tmp)
    pathlib.Path(tmp).rename(dst)
    print(f"{len(log)} fix-ups" + "".join("\n  " + l for l in log))


if __name__ == "__main__":
    main(sys.argv)

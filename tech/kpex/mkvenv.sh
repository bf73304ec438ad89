#!/bin/sh
# tech/kpex/mkvenv.sh DIR REQUIREMENTS: a virtual environment in DIR with
# exactly the pinned packages of REQUIREMENTS (klayout-pex and what it
# needs), for make kpex. klayout-pex 0.6.12 installs on Python 3.12 only:
# KPEX_PYTHON names that interpreter, else python3.12 on PATH.
set -e
dir=$1; req=$2
if [ -z "$dir" ] || [ ! -f "$req" ]; then echo "usage: tech/kpex/mkvenv.sh DIR REQUIREMENTS"; exit 1; fi

# is3_12 PY: PY runs and is Python 3.12 (a pyenv shim may exist and not run)
is3_12() { "$1" -c 'import sys; sys.exit(sys.version_info[:2] != (3, 12))' >/dev/null 2>&1; }
py=${KPEX_PYTHON:-}
if [ -n "$py" ]; then
    is3_12 "$py" || { echo "kpex: KPEX_PYTHON=$py does not run as Python 3.12 (klayout-pex 0.6.12 needs 3.12)"; exit 1; }
else
    py=python3.12
    is3_12 "$py" || { echo "kpex: no Python 3.12: python3.12 on PATH is missing or does not run; set KPEX_PYTHON to a Python 3.12 interpreter"; exit 1; }
fi

# a half-made venv is removed; make's stamp (build/kpex/venv.ok) marks a whole one
rm -rf "$dir"
"$py" -m venv "$dir"
echo "kpex: venv $dir from $("$py" -c 'import sys; print(sys.version.split()[0])'), installing $(grep -c '==' "$req") pinned packages"
# --no-deps: the pin file lists every package, so nothing unpinned comes in
"$dir/bin/python" -m pip install -q --disable-pip-version-check --no-deps -r "$req"
"$dir/bin/python" -m pip check --disable-pip-version-check

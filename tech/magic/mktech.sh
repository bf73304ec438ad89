#!/bin/sh
# Build the project's copy of the kit's Magic set-up: copy libs.tech/magic into
# OUT and apply tech/magic/patches/*.patch in name order. Each patch holds the
# kit file's diff with a comment per change; the kit tree is never touched.
set -eu
: "${PDK_ROOT:?PDK_ROOT is not set (the kit must be in \$PDK_ROOT/ihp-sg13g2)}"
here=$(cd "$(dirname "$0")" && pwd)
out=${1:?usage: mktech.sh OUTDIR}
kit=$PDK_ROOT/ihp-sg13g2/libs.tech/magic
[ -f "$kit/ihp-sg13g2.magicrc" ] || { echo "mktech.sh: $kit/ihp-sg13g2.magicrc missing (PDK_ROOT=$PDK_ROOT)" >&2; exit 1; }
tmp=$out.tmp.$$
rm -rf "$tmp"; mkdir -p "$tmp"
cp -r "$kit"/. "$tmp"/
for p in "$here"/patches/*.patch; do
  [ -f "$p" ] || continue
  patch -s -p1 -d "$tmp" --no-backup-if-mismatch < "$p" || { echo "mktech.sh: patch $(basename "$p") does not apply to the kit's files" >&2; exit 1; }
done
rm -rf "$out"; mv "$tmp" "$out"

#!/usr/bin/env bash
# Draw one row cell into build/gds/CELL.gds, in its own run folder
set -euo pipefail
cell=$1
root=$(cd "$(dirname "$0")/.." && pwd)
run="$root/build/run/$cell"
out="$root/build/gds/$cell.gds"
rc="${MAGICRC:-$PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc}"
PY="${PYTHON:-python3}"
rm -f "$out"
rm -rf "$run"; mkdir -p "$run" "$root/build/tcl" "$root/build/gds"
# no stale layout survives a failure
trap 'rm -f "$out"' ERR
[ -f "$rc" ] || { echo "run_magic: no magicrc at $rc" >&2; exit 1; }
"$PY" "$root/layout/magic_tcl.py" "$cell" "$root/build/tcl/$cell.tcl"
(cd "$run" && magic -dnull -noconsole -rcfile "$rc" "$root/build/tcl/$cell.tcl" </dev/null >magic.log 2>&1) \
  || { echo "run_magic: Magic failed on $cell (see build/run/$cell/magic.log)" >&2; tail -3 "$run/magic.log" >&2; exit 1; }
[ -s "$run/$cell.gds" ] || { echo "run_magic: Magic wrote no GDS for $cell" >&2; exit 1; }
"$PY" "$root/layout/finish.py" "$cell" "$run/$cell.gds" "$out"

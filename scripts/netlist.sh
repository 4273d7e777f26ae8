#!/usr/bin/env bash
# Leaf netlists from xschem
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
out="$root/build/xschem"
rcfile="$PDK_ROOT/sky130A/libs.tech/xschem/xschemrc"
mkdir -p "$out" "${HOME:?HOME is unset}/.xschem"

# Run one xschem at a time, because parallel runs can cut a netlist short
# Netlist the cells named on the command line, or every leaf
while IFS=: read -r cell ports; do
  [ -n "$cell" ] || continue
  if [ $# -gt 0 ] && [[ " $* " != *" $cell "* ]]; then continue; fi
  ports=$(echo $ports)
  echo "netlist: $cell"
  rm -f "$out/$cell.spice"
  (cd "$root/xschem" && xschem -n -s -q -x --rcfile "$rcfile" -o "$out" \
      --tcl 'set top_is_subckt 1; set undo_type memory' "$cell.sch") >"$out/$cell.log" 2>&1 || {
    cat "$out/$cell.log"; echo "netlist: xschem failed on $cell" >&2; exit 1; }
  if [ ! -s "$out/$cell.spice" ]; then
    echo "netlist: no netlist for $cell" >&2; exit 1
  fi

  # Check the port order that the top level relies on
  got=$(awk '$1 == ".subckt" { $1 = ""; $2 = ""; print; exit }' "$out/$cell.spice" | xargs)
  if [ "$got" != "$ports" ]; then
    echo "netlist: $cell has ports '$got', expected '$ports'" >&2; exit 1
  fi
  if ! grep -q '^\.ends' "$out/$cell.spice"; then
    echo "netlist: $cell netlist is cut off" >&2; exit 1
  fi
done < "$root/xschem/cells.txt"

#!/usr/bin/env bash
# Drawn blocks from their Magic scripts
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
rcfile="$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc"
blocks=("$@")
[ ${#blocks[@]} -gt 0 ] || blocks=(ea sac follower)

# Draw each block in a folder of its own, so generated device cells of two blocks never share a name
for block in "${blocks[@]}"; do
  out="$root/build/layout/$block"
  echo "layout: $block"
  rm -rf "$out"
  mkdir -p "$out"
  (cd "$out" && magic -dnull -noconsole -rcfile "$rcfile" "$root/layout/$block.tcl" </dev/null) \
      >"$out/magic.log" 2>&1 || { cat "$out/magic.log"; echo "layout: magic failed on $block" >&2; exit 1; }
  if [ ! -s "$out/$block.mag" ]; then
    cat "$out/magic.log"; echo "layout: no $block.mag written" >&2; exit 1
  fi
done

# Extract the error amplifier and print its wiring per small node
if [[ " ${blocks[*]} " == *" ea "* ]]; then
  echo "layout: extracting ea"
  (cd "$root" && signoff extract signoff/ea.toml ea)
  "$root/build/venv/bin/python" "$root/scripts/wiring.py" "$root/build/extracted/ea.spice"
fi

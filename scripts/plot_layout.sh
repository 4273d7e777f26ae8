#!/usr/bin/env bash
# Pictures of the drawn blocks for the datasheet (doc/plots/layout_BLOCK.png)
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
rcfile="$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc"
blocks=("$@")
[ ${#blocks[@]} -gt 0 ] || blocks=(ea sac follower)

for block in "${blocks[@]}"; do
  folder="$root/build/layout/$block"
  [ -s "$folder/$block.mag" ] || { echo "plot_layout: run make layout first" >&2; exit 1; }

  # Write GDS from the drawn cell
  echo "plot_layout: $block"
  (cd "$folder" && magic -dnull -noconsole -rcfile "$rcfile" <<TCL
load $block
gds write $block.gds
quit -noprompt
TCL
  ) >"$folder/gds.log" 2>&1
  [ -s "$folder/$block.gds" ] || { cat "$folder/gds.log"; echo "plot_layout: no GDS for $block" >&2; exit 1; }

  # Render it with the kit's layer colours
  klayout -zz -r "$root/scripts/plot_layout.py" \
    -rd gds="$folder/$block.gds" \
    -rd lyp="$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp" \
    -rd png="$root/doc/plots/layout_$block.png"
done

#!/usr/bin/env bash
# Rows of the step soon after EN with the ea's capacitors at their drawn values
set -euo pipefail
cd "$(dirname "$0")/.."

# Copy the configuration without the ea's layout key, so the ea runs from its schematic while
# sac and follower stay extracted
config=build/mim_drawn/guest_rail.toml
mkdir -p build/mim_drawn
awk '
  /^\[\[cell\]\]$/ { held = $0; next }
  held != "" && /^name = "ea"$/ { skip = 1; held = ""; next }
  held != "" { print held; held = "" }
  skip && /^$/ { skip = 0; next }
  skip { next }
  { print }
' signoff/guest_rail.toml > "$config"
if grep -q 'build/layout/ea/' "$config"; then
  echo "mim_drawn: the ea's layout key is still in $config" >&2; exit 1
fi

echo "mim_drawn: step_wake and step with the schematic ea at tt, ss_cold and ff_hot"
for bench in step_wake step; do
  signoff sim "$config" "$bench" --corner tt,ss_cold,ff_hot --out "build/signoff/mim_drawn.$bench" \
    | grep -E "^$bench |^row "
done

#!/usr/bin/env bash
# Stand-in for the [[fault]] bias_no_startup (see signoff/pending): applies
# tests/faults/bias_no_startup.patch to a copy of the project, runs the iq bench at tt in the
# copy, and passes only if the bench refuses the run because the regulator did not start.
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
copy="$root/build/faults/bias_no_startup"
rm -rf "$copy"
mkdir -p "$copy/build"
(cd "$root" && git ls-files -z | xargs -0 cp --parents -t "$copy")
ln -s "$root/build/venv" "$copy/build/venv"
cd "$copy"
patch -p1 --quiet < tests/faults/bias_no_startup.patch
scripts/netlist.sh >/dev/null
signoff sim signoff/guest_rail.toml iq --corner tt > iq.log 2>&1 || true
if grep -q "the regulator did not start" iq.log; then
  echo "fault bias_no_startup: caught, iq at tt stops with 'the regulator did not start'"
else
  cat iq.log
  echo "fault bias_no_startup: not caught by the iq bench at tt" >&2
  exit 1
fi

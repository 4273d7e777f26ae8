#!/usr/bin/env bash
# Transition benches with five mismatch samples at ss_cold and ff_hot, outside CI
# (signoff/crossings/mismatch.toml). Prints every row; the notes record a run, misses too.
set -uo pipefail
cd "$(dirname "$0")/.."

mkdir -p build/signoff
echo "mismatch: step_wake, en_toggle and line_fall, 5 samples, ss_cold and ff_hot"
signoff sim signoff/crossings/mismatch.toml step_wake en_toggle line_fall --corner ss_cold,ff_hot \
    --out build/signoff/mismatch > build/signoff/mismatch.log 2>&1
status=$?
grep -E "^row |rror" build/signoff/mismatch.log
[ -s build/signoff/mismatch/spec/values.csv ] || { echo "mismatch: no values written" >&2; exit 1; }
exit $status

#!/usr/bin/env bash
# Corner crossings outside CI: each block bench, and the step, vout, wake, loop, step_wake,
# line_fall and en_toggle benches of the regulator, once at ss 105 C (1.6 V), ff -40 C (1.98 V)
# and ff 1.6 V (105 C) with the passives of the locked corner, and at ss -40 C with low passives
# and ff 105 C with high passives
# (signoff/crossings/passives.toml). The loop runs at the sixteen loads of the margin rows with
# nominal devices, the wake-up at zero load (the window's end) and 1 mA, and the EN toggle at
# zero load with the four EN-low pulses of its rows. The reference's own benches run as well when
# named: ref_start at -3 and +3 sigma of opamp offset, ref_loop and trim without mismatch (the trim
# sets its own temperatures and supplies, so only the process and the passives of a crossing
# bear on it). Prints each bench's figures; doc/crossings.md records a run.
# Usage: scripts/crossings.sh [BENCH...]
set -uo pipefail
cd "$(dirname "$0")/.."
main=signoff/guest_rail.toml
passives=signoff/crossings/passives.toml
benches=("$@")
[ ${#benches[@]} -gt 0 ] || benches=(bias_block ea_block sac_block follower_block step vout wake loop step_wake line_fall en_toggle)
pulses=2e-7,1e-6,5e-6,2e-5
loads=0,1e-5,2e-5,5e-5,1e-4,1.3e-4,1.6e-4,2e-4,2.5e-4,3e-4,4e-4,5e-4,7e-4,1e-3,2e-3,5e-3
status=0
for bench in "${benches[@]}"; do
  for crossing in "$main ss_cold temp=105" "$main ff_hot temp=-40" "$main ff_hot vdd=1.6" \
                  "$passives ss_cold_rc_low" "$passives ff_hot_rc_high"; do
    set -- $crossing
    config=$1 corner=$2
    at=()
    [ $# -gt 2 ] && at=(--at "$3")
    [ "$bench" = loop ] && at+=(--samples 0 --at "iload=$loads")
    [ "$bench" = wake ] && at+=(--at "iload=0,1e-3")
    [ "$bench" = en_toggle ] && at+=(--at "iload=0" --at "tlow=$pulses")
    [ "$bench" = ref_start ] && at+=(--at "offset=-2.80e-3,2.80e-3")
    [ "$bench" = ref_loop ] && at+=(--samples 0)
    [ "$bench" = trim ] && at+=(--samples 0)
    echo "== $bench at $corner ${at[*]:1}"
    if ! signoff sim "$config" "$bench" --corner "$corner" "${at[@]}" 2>&1 \
        | grep -E "^$bench |^row |error"; then
      status=1
    fi
  done
done
exit $status

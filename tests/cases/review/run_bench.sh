#!/usr/bin/env bash
# Run a deck at one corner
set -euo pipefail

if [ $# -lt 4 ]; then
    echo "usage: $0 DECK CORNER TEMP VDD [EXTRA.cdl ...]" >&2
    echo "  runs in \$REVIEW_RUNS/DECK[.\$RUN_TAG].CORNER.TEMP (default /tmp/imsub_review)" >&2
    exit 2
fi
deck=$(realpath "$1"); corner=$2; temp=$3; vdd=$4; shift 4
root=$(cd "$(dirname "$0")/../../.." && pwd)
: "${PDK_ROOT:?PDK_ROOT must point at the kit}"

# make a fresh run folder
name=$(basename "$deck" .sp)
run=${REVIEW_RUNS:-/tmp/imsub_review}/$name${RUN_TAG:+.$RUN_TAG}.$corner.$temp
rm -rf "$run"
mkdir -p "$run"

# pin threads and seed
printf 'set num_threads=1\nset rndseed=1\n' > "$run/.spiceinit"

# put models, corner and cells under the deck's title line
# The sign-off command does the same, so a deck must carry none of its own.
{
    head -n 1 "$deck"
    echo ".lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice $corner"
    echo ".temp $temp"
    echo ".param vdd=$vdd"
    for cdl in "$root/cells/cfg_latch_1/cfg_latch_1.cdl" "$root/cells/mux2_tg/mux2_tg.cdl" "$@"; do
        echo ".include $(realpath "$cdl")"
    done
    tail -n +2 "$deck"
} > "$run/run.sp"

# simulate
echo "run $name at $corner $temp C $vdd V in $run" >&2
status=0
(cd "$run" && ngspice -b run.sp > run.log 2>&1) || status=$?
if [ $status -ne 0 ] || grep -Eiq '^ *error|measure.*failed|simulation\(s\) aborted|singular matrix' "$run/run.log"; then
    echo "FAILED: see $run/run.log" >&2
    grep -Ei 'error|failed|aborted|singular' "$run/run.log" | head -n 20 >&2
    exit 1
fi

# report figures
num='[-+]?[0-9.]+(e[-+]?[0-9]+)?'
grep -Ei "^[a-z_][a-z0-9_.]* *= *$num( +[a-z]+ *= *$num)* *\$" "$run/run.log" | sed -E 's/ +/ /g'

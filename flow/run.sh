#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# run.sh : gert_logic through the stock ASAP7 flow
# ---------------------------------------------------------------------------
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
# The flow starts late in the sign-off run, when the lanes have left cores
# free; four at most, so the other benches keep theirs.
cores=$(nproc)
if [ "$cores" -gt 4 ]; then cores=4; fi

: "${FLOW_HOME:?FLOW_HOME is not set}"

# fresh run, so every result comes from the tree as it stands
for area in logs reports results objects; do
    rm -rf "$work/$area/asap7/gert_logic"
done

cd "$root"
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
     NUM_CORES="$cores" finish

#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# run.sh : gert_logic through the stock ASAP7 flow
# ---------------------------------------------------------------------------
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=$(realpath -m "${1:-$root/build/flow}")

# The sign-off gives every bench OMP_NUM_THREADS=1, and GNU nproc honours it,
# so the count comes from the affinity instead. Four at most, to leave the
# lanes that run beside the flow their cores.
cores=$(python3 -c 'import os; print(len(os.sched_getaffinity(0)))')
if [ "$cores" -gt 4 ]; then cores=4; fi

: "${FLOW_HOME:?FLOW_HOME is not set}"

# fresh run, so every result comes from the tree as it stands
for area in logs reports results objects; do
    rm -rf "$work/$area/asap7/gert_logic"
done

cd "$root"
echo "flow threads = $cores"
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
     NUM_CORES="$cores" finish

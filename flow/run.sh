#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# run.sh : gert_logic through the stock ASAP7 flow
# ---------------------------------------------------------------------------
# usage: run.sh [WORK] [STAGE]
#   STAGE grt     a fresh run up to and including the global route
#   STAGE finish  the rest of the flow on the global route already in WORK
#   no STAGE      a fresh run of the whole flow
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=$(realpath -m "${1:-$root/build/flow}")
stage=${2:-}

# The sign-off gives every bench OMP_NUM_THREADS=1, and GNU nproc honours it,
# so the count comes from the affinity instead: half of the cores that the
# run may use, so that the benches beside the flow keep the other half, and
# four at most. On two cores the router runs one thread, which costs about a
# fifth less CPU than two for the same route.
cores=$(python3 -c 'import os; print(min(4, max(1, len(os.sched_getaffinity(0)) // 2)))')

: "${FLOW_HOME:?FLOW_HOME is not set}"

case "$stage" in
    grt|"")
        # fresh run, so every result comes from the tree as it stands
        for area in logs reports results objects; do
            rm -rf "$work/$area/asap7/gert_logic"
        done
        target=${stage:-finish} ;;
    finish)
        [ -f "$work/results/asap7/gert_logic/base/5_1_grt.odb" ] || {
            echo "run.sh: no global route in $work" >&2; exit 1; }
        target=finish ;;
    *)
        echo "run.sh: unknown stage $stage" >&2; exit 2 ;;
esac

cd "$root"
echo "flow threads = $cores"
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
     NUM_CORES="$cores" "$target"

#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# run_deck.sh : one block bench at one corner in its own run folder
# ---------------------------------------------------------------------------
# usage: bench/run_deck.sh DECK [CORNER] [RUNDIR]
# The deck includes header.spice from the run folder and its cells from spice/.
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
deck=$(realpath "$1")
corner=${2:-tt}
run=${3:-$root/build/run/$(basename "$deck" .sp)/$corner}
mkdir -p "$run"
python3 "$root/bench/corner.py" "$corner" > "$run/header.spice"
python3 -c "import sys; sys.path.insert(0, '$root/bench'); import corner; print(corner.spiceinit(), end='')" > "$run/.spiceinit"
cd "$run"
ln -sfn "$root/spice" spice
ngspice -b "$deck" > run.log 2>&1 || { tail -20 run.log; echo "run_deck: ngspice failed, log in $run/run.log" >&2; exit 1; }
if grep -qiE "^error( |:|$)|fatal|aborted|timestep too small" run.log; then
    grep -iE "^error( |:|$)|fatal|aborted|timestep too small" run.log | head -5
    echo "run_deck: simulation errors, log in $run/run.log" >&2
    exit 1
fi
grep -E "^[a-z_][a-z0-9_]* *= *[-+0-9.eE]+" run.log || true

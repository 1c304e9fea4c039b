#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# setup.sh : install and check what the benches and tests use
# ---------------------------------------------------------------------------
set -euo pipefail

# debian packages
apt_packages="make git rsync patch g++"
missing=""
for package in $apt_packages; do
    dpkg -s "$package" >/dev/null 2>&1 || missing="$missing $package"
done
if [ -n "$missing" ]; then
    apt-get update -qq
    DEBIAN_FRONTEND=noninteractive apt-get install -y -qq $missing
fi

# python packages, pinned
python3 -m pip install --quiet --disable-pip-version-check \
    numpy==2.4.6 scipy==1.16.3 matplotlib==3.9.2

# tools that come with the machine and cannot be installed here
fail() { echo "setup: $*" >&2; exit 1; }
command -v ngspice >/dev/null || fail "ngspice is not on PATH"
ngspice -v 2>&1 | grep -q "ngspice-45" || fail "ngspice 45 is needed (found: $(ngspice -v 2>&1 | grep -m1 -o 'ngspice-[0-9]*'))"
[ -f "${PDK_ROOT:-/opt/pdk}/asap7/models/osdi/bsimcmg.osdi" ] || fail "the ASAP7 BSIM-CMG model is missing under PDK_ROOT"
command -v signoff >/dev/null || fail "signoff is not on PATH"
command -v verilator >/dev/null || fail "verilator is not on PATH"
verilator --version | grep -q "Verilator 5\." || fail "Verilator 5 is needed (found: $(verilator --version))"
command -v iverilog >/dev/null && command -v vvp >/dev/null || fail "Icarus Verilog is not on PATH"
command -v yosys >/dev/null || fail "yosys is not on PATH"
yosys -p "help read_slang" >/dev/null 2>&1 || fail "yosys has no read_slang"
command -v openroad >/dev/null || fail "openroad is not on PATH"
command -v sta >/dev/null || fail "sta (OpenSTA) is not on PATH"
[ -f "${FLOW_HOME:-/opt/orfs/flow}/Makefile" ] || fail "the OpenROAD flow scripts are missing under FLOW_HOME"
[ -d "${FLOW_HOME:-/opt/orfs/flow}/platforms/asap7" ] || fail "the flow has no asap7 platform"
echo "setup: ok"

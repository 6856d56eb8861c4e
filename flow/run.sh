#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
[ -f "${FLOW_HOME:-}/Makefile" ] || { echo "flow: FLOW_HOME has no Makefile" >&2; exit 1; }
work=${FLOW_WORK:-$root/build/flow}
# signoff gives a command bench one core, but the router alone takes 20 minutes on one, so
# the flow takes up to three of the machine's, which is what CI's wall time needs
cores=$(nproc --all)
cores=$(( cores < 3 ? cores : 3 ))

rm -rf "$work"
mkdir -p "$work"
cd "$work"

# yosys-abc hangs under a long TMPDIR
export TMPDIR=/tmp
export GINCOLT_ROOT=$root
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
export NUM_CORES=${NUM_CORES:-$cores}

make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" finish > flow.log 2>&1 || {
    tail -n 40 flow.log
    exit 1
}

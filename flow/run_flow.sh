#!/bin/bash
set -euo pipefail

export PROJECT_ROOT="$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)"
export NUM_CORES="$(nproc)"
# yosys-abc hangs under a long TMPDIR
export TMPDIR=/tmp
work="$PROJECT_ROOT/build/flow"
mkdir -p "$work"
cd "$work"

# the routed netlist is also written as CDL against the kit's cell netlist, for the supply bench
[ $# -gt 0 ] || set -- finish "$work/results/sky130hd/calibration/base/6_final.cdl"
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$PROJECT_ROOT/flow/config.mk" WORK_HOME="$work" \
  CDL_FILE="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/cdl/sky130_fd_sc_hd.cdl" "$@"

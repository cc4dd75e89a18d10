#!/bin/bash
set -euo pipefail

export PROJECT_ROOT="$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)"
export NUM_CORES="$(nproc)"
# yosys-abc hangs under a long TMPDIR
export TMPDIR=/tmp
work="$PROJECT_ROOT/build/flow"
mkdir -p "$work"
cd "$work"

make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$PROJECT_ROOT/flow/config.mk" WORK_HOME="$work" "${@:-finish}"

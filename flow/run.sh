#!/usr/bin/env bash
# ==============================================================================
# run.sh : control logic through the stock ORFS flow
# ==============================================================================
set -euo pipefail

here="$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)"
work="$(realpath -m "${1:-$here/../build/flow}")"
# One core unless FLOW_CORES says otherwise. With 8 threads on a busy machine the
# flow took 1183 CPU-s (605 of them in global placement) against 530 on one core,
# and every stage's database had the same checksum.
cores="${FLOW_CORES:-1}"

: "${FLOW_HOME:?FLOW_HOME must point at ORFS flow/}"
: "${PDK_ROOT:?PDK_ROOT must point at the kit}"

mkdir -p "$work"

# ------------------------------------------------------------------------------
# Stock flow to GDS
# ------------------------------------------------------------------------------
make -C "$FLOW_HOME" -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$here/config.mk" \
    WORK_HOME="$work" \
    NUM_CORES="$cores" \
    2>&1 | tee "$work/flow.log"

# ------------------------------------------------------------------------------
# Slack at each corner alone, power at typical
# ------------------------------------------------------------------------------
liberty="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib"
export PITQUAD_RESULTS="$work/results/sky130hd/pitquad_ctrl/base"
mkdir -p "$work/corners"

report() {
    local name="$1" library="$2"
    PITQUAD_LIBERTY="$liberty/$library" \
        openroad -exit -no_init -no_splash "$here/report.tcl" >"$work/corners/$name.rpt" 2>&1 ||
        { tail -n 20 "$work/corners/$name.rpt"; exit 1; }
}

report slow sky130_fd_sc_hd__ss_100C_1v60.lib
report fast sky130_fd_sc_hd__ff_n40C_1v95.lib
PITQUAD_POWER=1 report typical sky130_fd_sc_hd__tt_025C_1v80.lib

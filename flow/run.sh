#!/usr/bin/env bash
# usage: flow/run.sh [work folder, default build/flow]
set -euo pipefail

flow_dir=$(cd "$(dirname "$0")" && pwd)
root_dir=$(dirname "$flow_dir")
work=$(realpath -m "${1:-$root_dir/build/flow}")
stage=ihp-sg13g2/fuse_sequencer/base

# abc hangs without a usable TERM and a short TMPDIR
export TERM=xterm TMPDIR=/tmp
export NUM_CORES=2

# stale results would let make skip a stage
for folder in logs objects reports results; do
    rm -rf "$work/$folder/$stage"
done
mkdir -p "$work"

make -C "$FLOW_HOME" DESIGN_CONFIG="$flow_dir/config.mk" WORK_HOME="$work" route

# timing after routing
kit_lib="$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"
ODB="$work/results/$stage/5_route.odb" SPEF="$work/results/$stage/5_route.spef" \
SDC="$flow_dir/constraint.sdc" REPORT="$work/reports/$stage/timing.rpt" \
SLOW_LIB="$kit_lib/sg13g2_stdcell_slow_1p08V_125C.lib" \
FAST_LIB="$kit_lib/sg13g2_stdcell_fast_1p32V_m40C.lib" \
RCX_RULES="$FLOW_HOME/platforms/ihp-sg13g2/rcx_patterns.rules" \
    openroad -exit -no_init -threads 2 "$flow_dir/report.tcl"

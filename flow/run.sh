#!/bin/sh
# Takes the control logic piafrac_ctrl through the stock OpenROAD flow scripts
# ($FLOW_HOME) for IHP SG13G2, from synthesis to the final report, in a build
# folder outside the sources that is emptied first.
set -eu
root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
: "${FLOW_HOME:?FLOW_HOME must name the stock OpenROAD flow scripts}"
rm -rf "$work"
mkdir -p "$work"

flow() {
  make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" NUM_CORES="$1" "$2"
}

# SYNTHESIS TO GLOBAL ROUTE
# Three cores: the placer's threads spin while the other benches hold the machine.
flow 3 grt

# DETAILED ROUTE
# Every core this run may use (its affinity, which taskset narrows), counted past the one-thread
# setting that the sign-off gives its benches: the longest step, and the flow bench ends the
# sign-off's queue.
flow "$(python3 -c 'import os; print(len(os.sched_getaffinity(0)))')" route

# FILL AND REPORT
flow 3 finish

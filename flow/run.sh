#!/bin/sh
# the stock ORFS flow on rtl/ready.sv; work folder build/flow
set -e
root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
mkdir -p "$work"
exec make -C "$FLOW_HOME" --no-print-directory \
  DESIGN_CONFIG="$root/flow/config.mk" RETRIM_ROOT="$root" WORK_HOME="$work" NUM_CORES=2 "$@"

#!/bin/bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow

if [ -z "${FLOW_HOME:-}" ] || [ ! -f "$FLOW_HOME/Makefile" ]; then
  echo "flow: FLOW_HOME does not hold OpenROAD-flow-scripts" >&2
  exit 1
fi

# FLOW
# A fresh folder every run, so no report of an earlier run can be read.
rm -rf "$work"
mkdir -p "$work"
export PEARL_ROOT=$root

# Yosys's abc can hang under a long TMPDIR.
export TMPDIR=/tmp
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
  NUM_CORES="${FLOW_CORES:-2}" finish > "$work/flow.log" 2>&1 || {
  tail -n 30 "$work/flow.log" >&2
  echo "flow: the OpenROAD flow stopped, see $work/flow.log" >&2
  exit 1
}

# FIGURES
cd "$root"
python3 -m pearl.flow_report "$work"

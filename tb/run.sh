#!/bin/bash
set -uo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/logic_tb}
mkdir -p "$work"
cd "$root"

# BUILD
iverilog -g2012 -o "$work/bench.vvp" rtl/pearl_correct.sv rtl/pearl_adc_model.sv \
  tb/wake_check.sv tb/pearl_correct_tb.sv || { echo "logic: the testbench does not compile" >&2; exit 1; }
iverilog -g2012 -o "$work/reset.vvp" rtl/pearl_correct.sv tb/pearl_correct_reset_tb.sv \
  || { echo "logic: the reset test does not compile" >&2; exit 1; }

# RUN
# A simulation that stops early or prints no figure fails, whatever it printed before.
run() {
  local name=$1 figure=$2
  vvp -n "$work/$name.vvp" > "$work/$name.log" 2>&1
  local status=$?
  cat "$work/$name.log"
  if [ $status -ne 0 ]; then
    echo "logic: $name stopped with status $status" >&2
    exit 1
  fi
  if [ "$(grep -c -E "^$figure = [0-9]+$" "$work/$name.log")" -ne 1 ]; then
    echo "logic: $name printed no single $figure" >&2
    exit 1
  fi
}

run bench failures
run reset reset_unknowns

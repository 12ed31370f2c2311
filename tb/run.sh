#!/bin/bash
set -uo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/logic_tb}
kit=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell
liberty=$kit/lib/sg13g2_stdcell_typ_1p20V_25C.lib
mkdir -p "$work"
cd "$root"

stop() {
  echo "logic: $1" >&2
  exit 1
}

# BUILD
iverilog -g2012 -o "$work/bench.vvp" rtl/pearl_correct.sv rtl/pearl_adc_model.sv \
  tb/wake_check.sv tb/pearl_correct_tb.sv || stop "the testbench does not compile"
iverilog -g2012 -o "$work/reset.vvp" rtl/pearl_correct.sv tb/pearl_correct_reset_tb.sv \
  || stop "the reset test does not compile"

# The reset test runs on the kit's gates too, where X propagates more pessimistically.
TMPDIR=/tmp yosys -q -l "$work/synth.log" -p "read_liberty -lib $liberty; \
  read_slang rtl/pearl_correct.sv; synth -top pearl_correct -flatten; \
  dfflibmap -liberty $liberty; abc -liberty $liberty; opt_clean; \
  hilomap -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO; opt_clean -purge; \
  write_verilog -noattr -noexpr $work/gates.v" || stop "synthesis failed"
iverilog -g2012 -o "$work/reset_gates.vvp" "$work/gates.v" "$kit/verilog/sg13g2_stdcell.v" \
  "$kit/verilog/sg13g2_udp.v" tb/pearl_correct_reset_tb.sv > "$work/reset_gates.build.log" 2>&1 \
  || { cat "$work/reset_gates.build.log" >&2; stop "the reset test on gates does not compile"; }

# RUN
# A simulation that stops early or prints no figure fails, whatever it printed before.
value=""
run() {
  local name=$1 figure=$2
  vvp -n "$work/$name.vvp" > "$work/$name.log" 2>&1 || stop "$name stopped with status $?"
  [ "$(grep -c -E "^$figure = [0-9]+$" "$work/$name.log")" -eq 1 ] || stop "$name printed no single $figure"
  grep -v -E "^$figure = " "$work/$name.log" | sed "s/^/$name: /"
  value=$(sed -n -E "s/^$figure = ([0-9]+)$/\1/p" "$work/$name.log")
}

run bench failures
failures=$value
run reset reset_unknowns
unknowns_rtl=$value
run reset_gates reset_unknowns
unknowns_gates=$value

echo "failures = $failures"
echo "reset_unknowns = $((unknowns_rtl + unknowns_gates))"

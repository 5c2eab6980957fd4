#!/bin/bash
set -euo pipefail

out=${SIGNOFF_DIR:-build/seq_bench}
cells=${PDK_ROOT:-/opt/pdk}/sky130A/libs.ref/sky130_fd_sc_hd/verilog
netlist=build/seq/oribias_seq.v
mkdir -p "$out"

# Runs one compiled bench and shows its log. A run that stops with an error or prints no
# figure fails the whole bench.
run() {
  local name=$1 figure=$2 status=0
  shift 2
  vvp -n "$out/$name.vvp" "$@" > "$out/$name.log" || status=$?
  cat "$out/$name.log"
  if [ "$status" -ne 0 ]; then
    echo "seq: $name stopped with status $status" >&2
    exit 1
  fi
  if ! grep -q "^$figure = [0-9][0-9]*\$" "$out/$name.log"; then
    echo "seq: $name printed no $figure" >&2
    exit 1
  fi
}

# SELF-CHECKING BENCH
iverilog -g2012 -o "$out/seq_tb.vvp" \
  rtl/oribias_seq.sv model/oribias_core_model.sv benches/seq/seq_tb.sv
run seq_tb failures +oribias_params=tests/cases/seq/core_tt.params +oribias_corner=tt

# RESET TEST ON THE RTL
iverilog -g2012 -o "$out/reset_rtl.vvp" rtl/oribias_seq.sv benches/seq/reset_tb.sv
echo "reset test on the RTL"
run reset_rtl unknown

# RESET TEST ON THE SYNTHESISED NETLIST
# The kit's functional cell models, with one unit of delay in each cell
if [ ! -s "$netlist" ]; then
  echo "seq: $netlist is missing, make seq writes it" >&2
  exit 1
fi
iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -o "$out/reset_gates.vvp" \
  benches/seq/reset_tb.sv "$netlist" "$cells/primitives.v" "$cells/sky130_fd_sc_hd.v" \
  2> "$out/reset_gates.compile.log"
echo "reset test on $netlist"
run reset_gates unknown

#!/bin/bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
flow_home=${FLOW_HOME:-/opt/orfs/flow}
work=$root/build/flow
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}

# Yosys's abc hangs with a long TMPDIR.
export TMPDIR=/tmp

rm -rf "$work"
mkdir -p "$work"

# Two cores at most, because other runs share the machine.
/usr/bin/time -f 'wall_s = %e
cpu_user_s = %U
cpu_sys_s = %S' -o "$work/time.txt" \
  make -C "$flow_home" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    NUM_CORES=2 finish > "$work/flow.log" 2>&1 \
  || { tail -n 30 "$work/flow.log"; echo "the flow failed, see $work/flow.log"; exit 1; }

cat "$work/time.txt"

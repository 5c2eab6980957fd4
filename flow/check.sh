#!/bin/bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
stage=sky130hd/oribias_seq/base
out=${SIGNOFF_DIR:-$work/timing}
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
mkdir -p "$out"

setting() {
  make -s -f "$root/flow/config.mk" DESIGN_DIR="$root/flow" --eval 'show-%: ; @echo $($*)' "show-$1"
}

# TIMING, ONE CORNER A RUN
corners=$(setting CORNERS)
reports=()
for corner in $corners; do
  libs=$(setting "${corner^^}_LIB_FILES")
  [ -n "$libs" ] || { echo "no Liberty files for the $corner corner" >&2; exit 1; }
  TIMING_CORNER=$corner \
  TIMING_LIBS=$libs \
  TIMING_RESULTS=$work/results/$stage \
  TIMING_SDC=$root/flow/oribias_seq.sdc \
  TIMING_OUT=$out \
    openroad -exit -no_init -no_splash "$root/flow/timing.tcl" > "$out/$corner.log" 2>&1 \
    || { tail -n 20 "$out/$corner.log"; echo "timing failed at the $corner corner" >&2; exit 1; }
  reports+=("$corner=$out/$corner.rpt")
done

# FIGURES
python3 "$root/scripts/flow_report.py" \
  --route-log "$work/logs/$stage/5_2_route.log" \
  --route-drc "$work/reports/$stage/5_route_drc.rpt" \
  "${reports[@]}"

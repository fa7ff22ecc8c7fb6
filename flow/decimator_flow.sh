#!/usr/bin/env bash
# the hottest sky130_fd_sc_hd Liberty is 100 C, below the IP's 125 C, so the hot corner is timed at 100 C
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
out=${SIGNOFF_DIR:-$root/build/decimator_flow}
cores=${NUM_CORES:-2}
lib_dir=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
work=$out/orfs
results=$work/results/sky130hd/decimator/base

mkdir -p "$out"
rm -rf "$work" "$out/timing"
mkdir -p "$work" "$out/timing"
cd "$out"

# stock flow
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" DECIMATOR_ROOT="$root" \
    WORK_HOME="$work" NUM_CORES="$cores" > "$out/flow.log" 2>&1; then
  tail -n 30 "$out/flow.log"
  echo "decimator_flow: the OpenROAD flow failed, see $out/flow.log" >&2
  exit 1
fi

# routed timing, one corner a session
for corner in ss_100C_1v60 ss_n40C_1v60 ff_n40C_1v95; do
  if ! LIBERTY="$lib_dir/sky130_fd_sc_hd__$corner.lib" ODB="$results/6_final.odb" SPEF="$results/6_final.spef" \
      SDC="$root/flow/constraint.sdc" REPORT="$out/timing/$corner" \
      openroad -exit -no_init -threads 1 "$root/flow/timing.tcl" > "$out/timing/$corner.log" 2>&1; then
    tail -n 20 "$out/timing/$corner.log"
    echo "decimator_flow: timing at $corner failed" >&2
    exit 1
  fi
done

python3 "$root/flow/reports.py" "$out"

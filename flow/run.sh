#!/usr/bin/env bash
# Run tx_core through the stock OpenROAD flow
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
reports=$work/reports/ihp-sg13g2/tx_core/base
export TMPDIR=/tmp

# Run the flow's own make serially, because its targets are not safe in parallel and a parent make
# started with -j passes its job server down
unset MAKEFLAGS MFLAGS MAKELEVEL
# Use at most four threads, because more add CPU time and little speed on a block this size
# nproc --all ignores OMP_NUM_THREADS, which CI sets to 1 for the simulators.
cores=$(nproc --all)
export NUM_CORES=${NUM_CORES:-$(( cores < 4 ? cores : 4 ))}
flow=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work")

# Start from an empty folder
rm -rf "$work"
mkdir -p "$work"

# Run the flow to the final layout
echo "flow: tx_core on $NUM_CORES cores in $work"
"${flow[@]}" > "$work/flow.log" 2>&1 || { tail -40 "$work/flow.log"; echo "flow: failed, see $work/flow.log"; exit 1; }
echo "flow: routed"

# Time each corner in a session of its own
for corner in slow fast; do
  TX_CORE_CORNER=$corner "${flow[@]}" run RUN_SCRIPT="$root/flow/corners.tcl" RUN_LOG_NAME_STEM="7_corner_$corner" \
    > "$work/corner_$corner.log" 2>&1
  if [[ ! -s $reports/corner_$corner.rpt ]]; then
    tail -20 "$work/corner_$corner.log"
    echo "flow: the $corner corner wrote no report, see $work/corner_$corner.log"
    exit 1
  fi
  echo "flow: $corner corner timed"
done

# Print the CPU time of every child
times > "$work/times.txt"
awk 'NR == 2 { for (i = 1; i <= 2; i++) { split($i, part, "m"); total += part[1] * 60 + part[2] } }
     END { printf "flow_cpu_s = %.1f\n", total }' "$work/times.txt"

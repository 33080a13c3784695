#!/bin/bash
# tempo_cal: the kit's stock OpenROAD flow (ORFS, sky130hd) into build/flow
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
: "${FLOW_HOME:=/opt/orfs/flow}"
: "${PDK_ROOT:=/opt/pdk}"
work=$root/build/flow
rm -rf "$work"
mkdir -p "$work"
export TEMPO_ROOT=$root PDK_ROOT
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
  NUM_CORES="${FLOW_CORES:-2}" finish > "$work/flow.log" 2>&1 || {
  tail -40 "$work/flow.log"
  echo "flow: ORFS failed, log in $work/flow.log" >&2
  exit 1
}
final=$work/results/sky130hd/tempo_cal/base
for f in 6_final.v 6_final.odb; do
  test -s "$final/$f" || { echo "flow: $final/$f missing" >&2; exit 1; }
done
echo "flow: routed tempo_cal in $final"

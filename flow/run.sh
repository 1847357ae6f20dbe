#!/usr/bin/env bash
# cahow_ctrl through the OpenROAD flow

set -euo pipefail

if [ $# -ne 1 ]; then
  echo "usage: $0 OUT_DIR (the flow works in OUT_DIR/orfs and leaves cahow_ctrl.gds, .v and .cdl in OUT_DIR)" >&2
  exit 2
fi
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"

# run ORFS as a make of its own
# Under a parent make -j the jobserver reaches ORFS, whose rules then race (no rule for
# 2_1_floorplan.sdc), so the parent's flags are dropped.
unset MAKEFLAGS MFLAGS MAKELEVEL

root=$(cd "$(dirname "$0")/.." && pwd)
mkdir -p "$1"
out=$(cd "$1" && pwd)
work="$out/orfs"
results="$work/results/ihp-sg13g2/cahow_ctrl/base"
cores=${FLOW_CORES:-2}
flow=(make --no-print-directory -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk"
      WORK_HOME="$work" NUM_CORES="$cores")

# start from an empty work folder
rm -rf "$work"
start=$(date +%s)

# run synthesis to the final report, then write the CDL
echo "flow: running ORFS on $cores cores into $work"
"${flow[@]}" finish > "$out/flow.log" 2>&1 || {
  tail -n 40 "$out/flow.log" >&2
  echo "flow: ORFS failed, see $out/flow.log" >&2
  exit 1
}
"${flow[@]}" "$results/6_final.cdl" >> "$out/flow.log" 2>&1 || {
  tail -n 20 "$out/flow.log" >&2
  echo "flow: write_cdl failed, see $out/flow.log" >&2
  exit 1
}

# move the results into place
# Each file is copied beside its final name and renamed, so a run that fails or is stopped
# leaves whole files of the last good run, never a partial one.
for kind in gds v cdl; do
  test -s "$results/6_final.$kind" || { echo "flow: $results/6_final.$kind is missing" >&2; exit 1; }
done
for kind in gds v cdl; do
  cp "$results/6_final.$kind" "$out/.cahow_ctrl.$kind.part"
done
for kind in gds v cdl; do
  mv -f "$out/.cahow_ctrl.$kind.part" "$out/cahow_ctrl.$kind"
done
echo "flow: cahow_ctrl.gds, .v and .cdl in $out after $(( $(date +%s) - start )) s"

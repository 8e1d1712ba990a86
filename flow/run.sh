#!/usr/bin/env bash
# sinc3 through the kit's stock openroad flow, then its slack and violations
set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD
work=$root/build/flow
platform=ihp-sg13g2
reports=$work/reports/$platform/sinc3/base
logs=$work/logs/$platform/sinc3/base

: "${FLOW_HOME:=/opt/orfs/flow}"
export TMPDIR=/tmp
export SINC3_SDC=$root/flow/constraint.sdc
orfs=(make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=1)

rm -rf "$work"
mkdir -p "$work"

if ! "${orfs[@]}" finish > "$work/flow.log" 2>&1; then
  tail -30 "$work/flow.log"
  echo "flow failed, see $work/flow.log"
  exit 1
fi

if ! "${orfs[@]}" run RUN_SCRIPT="$root/flow/final_checks.tcl" RUN_LOG_NAME_STEM=final_checks \
    > "$work/final_checks.log" 2>&1; then
  tail -30 "$work/final_checks.log"
  echo "final checks failed, see $work/final_checks.log"
  exit 1
fi

python3 tools/flow_figures.py \
  --slack "$reports/final_slack.rpt" \
  --route-drc "$reports/5_route_drc.rpt" \
  --antennas "$logs/final_checks.log"

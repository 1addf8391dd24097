#!/usr/bin/env bash
set -euo pipefail

channels=${1:-1}
case $channels in
  1) design=cal_sar; work=$PWD/build/flow ;;
  4) design=cal_sar4; work=$PWD/build/flow4 ;;
  *) echo "usage: flow/run.sh [1|4]" >&2; exit 2 ;;
esac

root=$PWD
results=$work/results/sky130hd/$design/base

setting() {
  make -s -f flow/config.mk CHANNELS="$channels" --eval 'print-%: ; @echo $($*)' "print-$1"
}

# FLOW
rm -rf "$work"
mkdir -p "$work"
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" PROJECT_ROOT="$root" \
    CHANNELS="$channels" NUM_CORES=2 > "$work/flow.log" 2>&1; then
  tail -20 "$work/flow.log" >&2
  exit 1
fi

# SLACK AT EACH CORNER
# One corner is loaded at a time, each with its own extraction rules.
for corner in slow fast; do
  upper=${corner^^}
  CORNER=$corner RESULTS=$results LIBERTY=$(setting "${upper}_LIB_FILES") RCX_RULES=$(setting "${upper}_RCX_RULES") \
    openroad -exit -no_init -threads 1 flow/slack.tcl > "$work/slack_$corner.log" 2>&1
done

python3 flow/report.py "$work/logs/sky130hd/$design/base/5_2_route.log" "$work/slack_slow.log" "$work/slack_fast.log"

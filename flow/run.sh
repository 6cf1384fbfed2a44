#!/bin/sh
set -u
root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)
cd "$root" || exit 1

platform=$FLOW_HOME/platforms/ihp-sg13g2
base=ihp-sg13g2/trim_sar/base
flow() {
    make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
        WORK_HOME="$work" NUM_CORES=2 "$@"
}

# stale results would pass for this run's
rm -rf "$work/results" "$work/logs" "$work/reports" "$work/objects"

# stock flow, then the kit's layout DRC of the final GDS
flow finish > "$work/flow.log" 2>&1 || { tail -n 30 "$work/flow.log"; exit 1; }
flow drc > "$work/drc.log" 2>&1 || { tail -n 30 "$work/drc.log"; exit 1; }

# timing at one library corner a session
for corner in slow fast; do
    case $corner in
        slow) liberty=$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
        fast) liberty=$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
    esac
    FLOW_LIBERTY=$liberty \
    FLOW_ODB=$work/results/$base/6_final.odb \
    FLOW_SPEF=$work/results/$base/6_final.spef \
    FLOW_SDC=$root/flow/constraint.sdc \
        openroad -no_init -no_splash -exit flow/slack.tcl > "$work/slack_$corner.rpt" 2>&1 \
        || { tail -n 30 "$work/slack_$corner.rpt"; exit 1; }
done

python3 flow/reports.py "$work/reports/$base" "$work/logs/$base" \
    "$work/slack_slow.rpt" "$work/slack_fast.rpt"

#!/usr/bin/env bash
# ----------------------------------------------------------------
# run_flow.sh
# Stock OpenROAD flow on the trim search
# ----------------------------------------------------------------
set -euo pipefail

root=${PROJECT_ROOT:-$(pwd)}
config_dir=${FLOW_CONFIG_DIR:-$root/flow/rangegate_cal}
work=${FLOW_WORK:-$root/build/flow}
mkdir -p "$work"

make -C "$FLOW_HOME" \
    DESIGN_CONFIG="$config_dir/config.mk" \
    PROJECT_ROOT="$root" FLOW_CONFIG_DIR="$config_dir" \
    WORK_HOME="$work" \
    finish > "$work/flow.log" 2>&1 || { tail -40 "$work/flow.log"; exit 1; }

# ---------------------------------------------------------------- slack at each corner
results=$work/results/ihp-sg13g2/rangegate_cal/base
reports=$work/reports/ihp-sg13g2/rangegate_cal/base
lib_dir=$FLOW_HOME/platforms/ihp-sg13g2/lib
setup=""
hold=""
for lib in sg13g2_stdcell_slow_1p08V_125C.lib sg13g2_stdcell_fast_1p32V_m40C.lib; do
    FINAL_ODB=$results/6_final.odb FINAL_SPEF=$results/6_final.spef \
    FINAL_SDC=$config_dir/constraint.sdc CORNER_LIB=$lib_dir/$lib \
        openroad -no_init -exit "$config_dir/slack.tcl" > "$work/slack_${lib%.lib}.log" 2>&1
    corner_setup=$(awk '/^corner_setup_slack_ns/ {print $2}' "$work/slack_${lib%.lib}.log")
    corner_hold=$(awk '/^corner_hold_slack_ns/ {print $2}' "$work/slack_${lib%.lib}.log")
    test -n "$corner_setup" && test -n "$corner_hold"
    setup="$setup $corner_setup"
    hold="$hold $corner_hold"
done

# ---------------------------------------------------------------- figures
worst() { printf '%s\n' $1 | sort -g | head -1; }
test -f "$reports/5_route_drc.rpt"
violations=$(grep -c 'violation type' "$reports/5_route_drc.rpt" || true)
echo "setup_slack_ns = $(worst "$setup")"
echo "hold_slack_ns = $(worst "$hold")"
echo "route_violations = $violations"

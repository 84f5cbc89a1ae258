#!/usr/bin/env bash
set -euo pipefail

root=$PWD
if [[ -n "${SIGNOFF_DIR:-}" ]]; then work=$(realpath -m "$SIGNOFF_DIR/orfs"); else work=$root/build/flow; fi
: "${FLOW_HOME:?FLOW_HOME is not set}" "${PDK_ROOT:?PDK_ROOT is not set}"

fail() { echo "flow: $*" >&2; exit 1; }
here() { echo "${1#"$root"/}"; }

# Yosys's abc hangs with a long TMPDIR
export TMPDIR=/tmp LPF_ROOT=$root
results=$work/results/ihp-sg13g2/lpf_cal_ctrl/base
reports=$work/reports/ihp-sg13g2/lpf_cal_ctrl/base
kit_lib=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

# ORFS, RTL TO GDS
rm -rf "$work"
mkdir -p "$work"
start=$SECONDS
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    NUM_CORES=2 > "$work/flow.log" 2>&1 || { tail -20 "$work/flow.log" >&2; fail "ORFS failed, see $work/flow.log"; }
echo "ORFS took $((SECONDS - start)) s, log in $(here "$work/flow.log")"
for file in 6_final.odb 6_final.gds 1_2_yosys.v; do
    [[ -s $results/$file ]] || fail "ORFS wrote no $file"
done

# TIMING
# One corner at a time, in openroad: the corner's Liberty, the routed
# 6_final.odb and its netlist, parasitics extracted from it with R and C 10%
# above nominal at slow and 10% below at fast, and the SDC.
declare -A lib=([slow]=sg13g2_stdcell_slow_1p08V_125C.lib [fast]=sg13g2_stdcell_fast_1p32V_m40C.lib)
declare -A rc_factor=([slow]=1.1 [fast]=0.9)
number='^-?[0-9]+(\.[0-9]+)?$'
setup=""; hold=""
for corner in slow fast; do
    log=$work/timing_$corner.log
    LPF_CORNER=$corner LPF_LIB=$kit_lib/${lib[$corner]} LPF_RC_FACTOR=${rc_factor[$corner]} \
    LPF_RESULTS=$results LPF_OUT=$work LPF_SDC=$root/flow/constraint.sdc \
    LPF_RCX_RULES=$FLOW_HOME/platforms/ihp-sg13g2/rcx_patterns.rules \
        openroad -no_init -threads 2 -exit "$root/flow/timing.tcl" > "$log" 2>&1 \
        || fail "timing at $corner failed, see $log"
    ! grep -q '^\[ERROR' "$log" || fail "timing at $corner reported an error, see $log"
    corner_setup=$(awk '$1 == "worst" && $3 == "max" {print $4}' "$log")
    corner_hold=$(awk '$1 == "worst" && $3 == "min" {print $4}' "$log")
    [[ $corner_setup =~ $number && $corner_hold =~ $number ]] || fail "no slack read at $corner from $log"

    # An unconstrained design reports a slack of 1e30
    awk -v a="$corner_setup" -v b="$corner_hold" 'BEGIN {exit !(a < 50 && b < 50)}' \
        || fail "slack at $corner is longer than the period, so no path was timed"
    echo "$corner: setup slack $corner_setup ns, hold slack $corner_hold ns, paths in $(here "$log")"
    setup=$(awk -v a="$corner_setup" -v b="$setup" 'BEGIN {print (b == "" || a + 0 < b + 0) ? a : b}')
    hold=$(awk -v a="$corner_hold" -v b="$hold" 'BEGIN {print (b == "" || a + 0 < b + 0) ? a : b}')
done

# VIOLATIONS
# The detailed router's last report, with the fillers already placed, and
# the antenna check of the final database
drc_report=$reports/5_route_drc.rpt
[[ -f $drc_report ]] || fail "no $drc_report"
drc=$(grep -c '^violation type' "$drc_report" || true)
antenna_log=$work/antenna.log
LPF_RESULTS=$results LPF_REPORTS=$reports openroad -no_init -threads 2 -exit "$root/flow/antenna.tcl" > "$antenna_log" 2>&1 \
    || fail "antenna check failed, see $antenna_log"
antenna=$(awk '$1 == "antenna_violations" {print $2}' "$antenna_log")
[[ $drc =~ ^[0-9]+$ && $antenna =~ ^[0-9]+$ ]] || fail "no violation count read"
echo "routing DRC $drc, antenna $antenna, script $((SECONDS - start)) s"

echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "violations = $((drc + antenna))"

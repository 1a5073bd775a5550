#!/usr/bin/env bash
# Sequencer through the stock ORFS flow on ihp-sg13g2: flow/run.sh WORK_FOLDER
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(realpath -m "${1:?usage: flow/run.sh WORK_FOLDER}")
fail() { echo "flow: $*" >&2; exit 1; }

# outputs stay in build/ or the sign-off run folder
signoff_dir=$(realpath -m "${SIGNOFF_DIR:-/nonexistent}")
case "$work/" in
    "$root/build/"*) ;;
    "$signoff_dir/"*) ;;
    *) fail "work folder $work is outside build/ and \$SIGNOFF_DIR" ;;
esac
case "$work/" in
    "${FLOW_HOME:?FLOW_HOME is not set}/"*) fail "work folder $work is inside \$FLOW_HOME" ;;
esac
mkdir -p "$work"

# RTL to routed layout
results=$work/results/ihp-sg13g2/tautbias_seq/base
logs=$work/logs/ihp-sg13g2/tautbias_seq/base
rm -rf "$work/results" "$work/reports" "$work/logs" "$work/objects"
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
        NUM_CORES=2 finish > "$work/orfs.log" 2>&1; then
    tail -n 30 "$work/orfs.log" >&2
    fail "ORFS stopped, log in $work/orfs.log"
fi
for file in 6_final.v 6_final.spef 6_final.odb 6_final.gds; do
    [ -s "$results/$file" ] || fail "ORFS wrote no $file"
done

# timing at each corner, one session each
platform=$FLOW_HOME/platforms/ihp-sg13g2/lib
declare -A slack
for corner in slow fast; do
    case $corner in
        slow) liberty=$platform/sg13g2_stdcell_slow_1p08V_125C.lib ;;
        fast) liberty=$platform/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
    esac
    LIBERTY=$liberty RESULTS=$results SDC=$root/flow/tautbias_seq.sdc \
        sta -no_splash -exit "$root/flow/timing.tcl" > "$work/sta_$corner.log" 2>&1 \
        || fail "OpenSTA stopped at the $corner corner, log in $work/sta_$corner.log"
    setup=$(awk '$1 == "setup_slack" {print $3}' "$work/sta_$corner.log")
    hold=$(awk '$1 == "hold_slack" {print $3}' "$work/sta_$corner.log")
    # a corner with no timed path reports an infinite slack
    for value in "$setup" "$hold"; do
        awk -v v="$value" 'BEGIN {exit !(v ~ /^-?[0-9]+(\.[0-9]+)?$/ && v > -1000 && v < 1000)}' \
            || fail "no slack read at the $corner corner ('$value'), log in $work/sta_$corner.log"
    done
    slack[$corner]=$(awk -v s="$setup" -v h="$hold" 'BEGIN {print (s < h) ? s : h}')
done

# routing and antenna violations
drc=$(python3 -c 'import json, sys; print(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"])' \
    "$logs/5_2_route.json") || fail "no DRC count in $logs/5_2_route.json"
[[ $drc =~ ^[0-9]+$ ]] || fail "DRC count '$drc' is not a number"
RESULTS=$results openroad -no_splash -exit "$root/flow/antenna.tcl" > "$work/antenna.log" 2>&1 \
    || fail "antenna check stopped, log in $work/antenna.log"
antenna=$(awk '$1 == "antenna_nets" {print $3}' "$work/antenna.log")
[[ $antenna =~ ^[0-9]+$ ]] || fail "no antenna count in $work/antenna.log"

echo "slack_slow_ns = ${slack[slow]}"
echo "slack_fast_ns = ${slack[fast]}"
echo "violations = $((drc + antenna))"

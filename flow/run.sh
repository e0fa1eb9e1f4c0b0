#!/bin/sh
# usage: flow/run.sh [--update] [FOLDER]   (default $SIGNOFF_DIR)
set -u

fail() {
  echo "flow: $*" >&2
  exit 1
}

root=$(cd "$(dirname "$0")/.." && pwd)
update=0
if [ "${1:-}" = "--update" ]; then
  update=1
  shift
fi
out=${1:-${SIGNOFF_DIR:-}}
[ -n "$out" ] || fail "no run folder given and SIGNOFF_DIR is not set"
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "FLOW_HOME does not hold the stock flow"
[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set"
mkdir -p "$out" || fail "cannot make $out"
out=$(cd "$out" && pwd)
results=$out/results/ihp-sg13g2/fantail_ctrl/base
logs=$out/logs/ihp-sg13g2/fantail_ctrl/base
cells=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

# stock flow
# make runs in the run folder, so that nothing is written into FLOW_HOME
export FANTAIL_ROOT="$root"
(cd "$out" && make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
  WORK_HOME="$out" FLOW_VARIANT=base NUM_CORES=2) > "$out/flow.log" 2>&1
if [ $? -ne 0 ]; then
  tail -n 20 "$out/flow.log" >&2
  fail "the stock flow failed, see $out/flow.log"
fi

# detailed-routing violations
[ -f "$logs/5_2_route.log" ] || fail "no detailed-routing log"
violations=$(sed -n 's/^\[INFO DRT-0199\] *Number of violations = \([0-9][0-9]*\)\.$/\1/p' "$logs/5_2_route.log" | tail -n 1)
[ -n "$violations" ] || fail "no violation count in $logs/5_2_route.log"

# routed timing, one library at a time
setup=
hold=
for corner in slow_1p08V_125C fast_1p32V_m40C; do
  LIBERTY=$cells/sg13g2_stdcell_$corner.lib ODB=$results/6_final.odb SDC=$root/flow/constraint.sdc \
    SPEF=$results/6_final.spef openroad -no_init -no_splash -exit -threads 2 "$root/flow/timing.tcl" \
    > "$out/timing_$corner.log" 2>&1 || fail "timing at $corner failed, see $out/timing_$corner.log"
  corner_setup=$(sed -n 's/^worst setup slack: \(-\{0,1\}[0-9.]*\) ns$/\1/p' "$out/timing_$corner.log")
  corner_hold=$(sed -n 's/^worst hold slack: \(-\{0,1\}[0-9.]*\) ns$/\1/p' "$out/timing_$corner.log")
  [ -n "$corner_setup" ] && [ -n "$corner_hold" ] || fail "no slack read at $corner, see $out/timing_$corner.log"
  setup=$(echo "$setup $corner_setup" | awk '{print ($1 < $NF) ? $1 : $NF}')
  hold=$(echo "$hold $corner_hold" | awk '{print ($1 < $NF) ? $1 : $NF}')
done

echo "route_violations = $violations"
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"

# transistor netlist
# The whole-circuit benches simulate spice/fantail_ctrl.sp, so it must be this run's netlist.
# The path is given from the run folder, so that the file's header is the same for every run.
(cd "$out" && PYTHONPATH="$root" python3 -m fantail.netlist results/ihp-sg13g2/fantail_ctrl/base/6_final.v \
  fantail_ctrl.sp --ports EN,RANGE,KEY,ENB,ENO,BANK_ON) > "$out/netlist.log" 2>&1 \
  || { cat "$out/netlist.log" >&2; fail "the final netlist could not be turned into SPICE"; }
if [ $update -eq 1 ]; then
  cp "$out/fantail_ctrl.sp" "$root/spice/fantail_ctrl.sp" || fail "cannot write spice/fantail_ctrl.sp"
elif ! cmp -s "$out/fantail_ctrl.sp" "$root/spice/fantail_ctrl.sp"; then
  diff "$root/spice/fantail_ctrl.sp" "$out/fantail_ctrl.sp" >&2
  fail "spice/fantail_ctrl.sp is not this run's final netlist; run make flow and commit it"
fi

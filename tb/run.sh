#!/bin/sh
# usage: tb/run.sh [FOLDER]   (default $SIGNOFF_DIR)
set -u

root=$(cd "$(dirname "$0")/.." && pwd)
out=${1:-${SIGNOFF_DIR:-}}
if [ -z "$out" ]; then
  echo "logic: no run folder given and SIGNOFF_DIR is not set" >&2
  exit 2
fi
mkdir -p "$out" || exit 1

iverilog -g2012 -Wall -Wno-timescale -o "$out/fantail_ctrl_tb.vvp" \
  "$root/tb/fantail_ctrl_tb.sv" "$root/rtl/fantail_ctrl.sv" || { echo "logic: iverilog failed" >&2; exit 1; }

# the bench ends after 4.3 us of simulated time, so a minute means a hang
timeout 60 vvp -n "$out/fantail_ctrl_tb.vvp" > "$out/vvp.log" 2>&1
status=$?
cat "$out/vvp.log"
if [ $status -ne 0 ]; then
  echo "logic: vvp failed with status $status" >&2
  exit 1
fi
if [ "$(grep -cE '^failures = [0-9]+$' "$out/vvp.log")" -ne 1 ]; then
  echo "logic: the bench printed no single failures line" >&2
  exit 1
fi

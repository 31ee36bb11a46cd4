#!/bin/bash
set -eo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build}/flow
threads=${FLOW_THREADS:-2}

rm -rf "$work"
mkdir -p "$work"

make -C "$FLOW_HOME" --no-print-directory \
  DESIGN_CONFIG="$root/flow/config.mk" LOGIC_ROOT="$root" WORK_HOME="$work" NUM_CORES="$threads" \
  finish > "$work/flow.log" 2>&1 || { tail -n 40 "$work/flow.log"; exit 1; }

cd "$root"
python3 -m fenrampvfc.flow "$work/logs/ihp-sg13g2/vfc_calibration/base"

#!/bin/bash
set -uo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build}/logic
nominal=$root/model/params_tt.txt
ends=$root/tests/cases/logic_params_ends.txt

rm -rf "$work"
mkdir -p "$work"

# verilator
verilator --binary --timing -j 2 -Wno-ZERODLY --top-module vfc_logic_tb --Mdir "$work/verilator" -o tb \
  "$root/tb/vfc_logic_tb.sv" "$root/rtl/vfc_calibration.sv" "$root/model/vfc_model.sv" \
  > "$work/verilator.log" 2>&1 || { tail -n 30 "$work/verilator.log"; echo "verilator build failed" >&2; exit 1; }

runs=(
  "+case=search +model_params=$nominal"
  "+case=restart +model_params=$nominal"
  "+case=stopped +model_params=$nominal"
  "+case=search +edge_offset=0.2 +model_params=$nominal"
  "+case=search +edge_offset=0.05 +model_params=$nominal"
  "+case=search +input=1.0 +model_params=$ends"
  "+case=search +input=0.52 +model_params=$ends"
  "+case=restart +input=0.52 +model_params=$ends"
)

# a run that crashes or prints no count is a failure
total=0
for index in "${!runs[@]}"; do
  log=$work/run$index.log
  read -ra arguments <<< "${runs[$index]}"
  "$work/verilator/tb" "${arguments[@]}" > "$log" 2>&1
  status=$?
  grep -v -e '^- ' -e '^failures = ' "$log"
  count=$(sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' "$log")
  if [ $status -ne 0 ] || [ -z "$count" ]; then
    echo "run $index (${runs[$index]}) ended with status $status and no failure count" >&2
    exit 1
  fi
  total=$((total + count))
done

# icarus
iverilog -g2012 -o "$work/reset.vvp" "$root/tb/vfc_calibration_reset_tb.sv" "$root/rtl/vfc_calibration.sv" \
  > "$work/iverilog.log" 2>&1 || { cat "$work/iverilog.log"; echo "icarus build failed" >&2; exit 1; }
vvp -n "$work/reset.vvp" > "$work/reset.log" 2>&1
status=$?
grep -v '^unknown_outputs = ' "$work/reset.log"
unknown=$(sed -n 's/^unknown_outputs = \([0-9][0-9]*\)$/\1/p' "$work/reset.log")
if [ $status -ne 0 ] || [ -z "$unknown" ]; then
  echo "reset test ended with status $status and no count" >&2
  exit 1
fi

echo "failures = $total"
echo "unknown_outputs = $unknown"

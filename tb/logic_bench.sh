#!/usr/bin/env bash
# ============================================================================
# logic_bench.sh                    controller bench and reset test in Icarus
# ============================================================================
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
out=${SIGNOFF_DIR:?SIGNOFF_DIR must name the run folder}
mkdir -p "$out"

controller=$root/rtl/calibration_controller.sv
model=$root/model/integrator_model.sv
bench=$root/tb/calibration_tb.sv

# Value of the closing "name = N" line of a log
figure() {
  local name=$1 log=$2 line
  line=$(tail -n 1 "$log")
  if ! [[ $line =~ ^$name\ =\ ([0-9]+)$ ]]; then
    echo "logic_bench: $log does not end in '$name = N'" >&2
    exit 1
  fi
  echo "${BASH_REMATCH[1]}"
}

# ----------------------------------------------------------------------------
# Compile
# ----------------------------------------------------------------------------
iverilog -g2012 -o "$out/calibration_tb" "$controller" "$model" "$bench"
iverilog -g2012 -DRESET_TEST -o "$out/reset_tb" "$controller" "$bench"

# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------
# Failed checks are figures, not errors, so only a crash of vvp stops here.
vvp -n "$out/calibration_tb" > "$out/calibration_tb.log"
vvp -n "$out/reset_tb" > "$out/reset_tb.log"

grep -E '^FAIL ' "$out/calibration_tb.log" || true
failures=$(figure failures "$out/calibration_tb.log")
unknown_outputs=$(figure unknown_outputs "$out/reset_tb.log")

echo "failures = $failures"
echo "unknown_outputs = $unknown_outputs"

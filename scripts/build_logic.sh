#!/usr/bin/env bash
# Build the calibration logic for d_cosim
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
out=$root/build/rtl
mkdir -p "$out"

# Compile for the ngspice co-simulation
echo "build_logic: compiling rtl/cal_logic.sv"
iverilog -g2012 -Wall -o "$out/cal_logic.vvp" "$root/rtl/cal_logic.sv"
echo "build_logic: wrote build/rtl/cal_logic.vvp"

# Run the testbench when asked
if [ "${1:-}" = "--test" ]; then
  make -C "$root/tests/logic"
fi

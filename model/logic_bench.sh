#!/usr/bin/env bash
# sar_logic against the real-number model with ideal parameters, in Icarus
set -euo pipefail
cd "$(dirname "$0")/.."

out=${SIGNOFF_DIR:-build/model}
mkdir -p "$out"

iverilog -g2012 -Wall -Wno-timescale -o "$out/logic_bench.vvp" \
  model/sar_adc_model.sv rtl/sar_logic.sv model/logic_bench.sv
vvp -n "$out/logic_bench.vvp" +parameters=model/ideal_parameters.txt | tee "$out/logic_bench.log"

# a bench that stopped early prints no count, and that must fail
grep -q '^failures = [0-9]' "$out/logic_bench.log"

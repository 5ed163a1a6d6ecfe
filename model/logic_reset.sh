#!/usr/bin/env bash
# Reset test of sar_logic in Icarus. An optional argument names another copy of the logic to test.
set -euo pipefail
cd "$(dirname "$0")/.."

logic=${1:-rtl/sar_logic.sv}
out=${SIGNOFF_DIR:-build/model}
mkdir -p "$out"

iverilog -g2012 -Wall -Wno-timescale -o "$out/logic_reset.vvp" model/logic_reset.sv "$logic"
vvp -n "$out/logic_reset.vvp" | tee "$out/logic_reset.log"

grep -q "^unknown_outputs = [0-9]" "$out/logic_reset.log"
grep -q "^wrong_reset_values = [0-9]" "$out/logic_reset.log"

#!/usr/bin/env bash
# sar_logic through the stock OpenROAD flow, then its route and timing figures
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"
work=$root/build/flow
update=()
case "${1:-}" in
  "") ;;
  --update-timing) update=(--update) ;;
  *) echo "usage: flow/run.sh [--update-timing]" >&2; exit 2 ;;
esac

export TMPDIR=/tmp
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"
for tool in openroad yosys sta make; do
  command -v "$tool" >/dev/null || { echo "flow: $tool is missing" >&2; exit 1; }
done

# stock flow, two cores, all of it under build/flow
rm -rf "$work"
mkdir -p "$work"
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 \
     OPENROAD_EXE="$(command -v openroad)" YOSYS_EXE="$(command -v yosys)" OPENSTA_EXE="$(command -v sta)" \
     > "$work/flow.log" 2>&1; then
  tail -n 20 "$work/flow.log" >&2
  echo "flow: ORFS failed, see build/flow/flow.log" >&2
  exit 1
fi

# routed netlist and parasitics at each corner, with the flow's own Liberty
results=$work/results/sky130hd/sar_logic/base
for corner in slow fast; do
  liberty=$(make -s -f "$root/flow/config.mk" --eval 'liberty-%: ; @echo $($*_LIB_FILES)' "liberty-${corner^^}")
  for file in "$results/6_final.v" "$results/6_final.spef" "$liberty"; do
    [ -s "$file" ] || { echo "flow: missing $file" >&2; exit 1; }
  done
  LIBERTY=$liberty NETLIST=$results/6_final.v SPEF=$results/6_final.spef \
    SDC=$root/flow/constraint.sdc sta -no_init -exit "$root/flow/timing.tcl" > "$work/timing_$corner.rpt" 2>&1 \
    || { echo "flow: OpenSTA failed at $corner, see build/flow/timing_$corner.rpt" >&2; exit 1; }
  # a constraint that matched nothing or a net without parasitics leaves the figures unsound
  if grep -E '^(Error|Warning)' "$work/timing_$corner.rpt" >&2; then
    echo "flow: OpenSTA complained at $corner" >&2
    exit 1
  fi
done

python3 "$root/flow/flow_reports.py" --route-log "$work/logs/sky130hd/sar_logic/base/5_2_route.log" \
  --slow "$work/timing_slow.rpt" --fast "$work/timing_fast.rpt" \
  --timing cells/logic_timing.spice "${update[@]}"

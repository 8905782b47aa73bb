#!/usr/bin/env bash
# Stock OpenROAD flow on tia_ctrl, then its slack at the slow and fast Liberty corners
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
out=${TIA_FLOW_OUT:-${SIGNOFF_DIR:-$root/build/flow}}
mkdir -p "$out"
rm -rf "$out/objects" "$out/logs" "$out/reports" "$out/results"

# yosys-abc hangs with a long TMPDIR or no terminal type
export TMPDIR=/tmp
export TERM=${TERM:-xterm}
platform=$FLOW_HOME/platforms/ihp-sg13g2

if ! make -C "$out" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$out" NUM_CORES=2 finish > "$out/flow.log" 2>&1; then
  tail -n 20 "$out/flow.log" >&2
  exit 1
fi

results=$out/results/ihp-sg13g2/tia_ctrl/base
logs=$out/logs/ihp-sg13g2/tia_ctrl/base
for file in "$results/6_final.odb" "$results/6_final.spef" "$logs/5_2_route.json"; do
  if [ ! -s "$file" ]; then
    echo "flow.sh: $file is missing" >&2
    exit 1
  fi
done

# router violations after the last iteration
violations=$(python3 -c '
import json, sys
metrics = json.load(open(sys.argv[1]))
print(int(metrics["detailedroute__route__drc_errors"]))
' "$logs/5_2_route.json")

# each corner alone in its own session
declare -A slack
for corner in slow fast; do
  case $corner in
    slow) lib=$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) lib=$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  log=$out/sta_$corner.log
  if ! TIA_STA_LIB=$lib TIA_STA_ODB=$results/6_final.odb TIA_STA_SDC=$root/flow/constraint.sdc \
      TIA_STA_SPEF=$results/6_final.spef openroad -no_init -no_splash -exit "$root/flow/sta.tcl" \
      > "$log" 2>&1; then
    tail -n 20 "$log" >&2
    exit 1
  fi
  for kind in setup hold; do
    value=$(sed -nE "s/^${kind}_slack_ns = (-?[0-9]+\.[0-9]+)$/\1/p" "$log")
    if [ "$(printf '%s' "$value" | grep -c .)" != 1 ]; then
      echo "flow.sh: no single ${kind} slack in $log" >&2
      exit 1
    fi
    slack[${kind}_$corner]=$value
  done
done

echo "route_violations = $violations"
echo "setup_slack_slow_ns = ${slack[setup_slow]}"
echo "hold_slack_slow_ns = ${slack[hold_slow]}"
echo "setup_slack_fast_ns = ${slack[setup_fast]}"
echo "hold_slack_fast_ns = ${slack[hold_fast]}"

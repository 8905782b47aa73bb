#!/usr/bin/env bash
# Stock OpenROAD flow on tia_ctrl, its slack at the slow and fast Liberty corners, and the kit's DRC and LVS
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
out=${TIA_FLOW_OUT:-${SIGNOFF_DIR:-$root/build/flow}}
mkdir -p "$out"
rm -rf "$out/objects" "$out/logs" "$out/reports" "$out/results"

# yosys-abc hangs with a long TMPDIR or no terminal type
export TMPDIR=/tmp
export TERM=${TERM:-xterm}
platform=$FLOW_HOME/platforms/ihp-sg13g2
kit=$PDK_ROOT/ihp-sg13g2/libs.tech
python=${PYTHON_EXE:-python3}

if ! make -C "$out" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$out" NUM_CORES=2 finish > "$out/flow.log" 2>&1; then
  tail -n 20 "$out/flow.log" >&2
  exit 1
fi

results=$out/results/ihp-sg13g2/tia_ctrl/base
logs=$out/logs/ihp-sg13g2/tia_ctrl/base
for file in "$results/6_final.odb" "$results/6_final.spef" "$results/6_final.gds" "$logs/5_2_route.json"; do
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

# Kit DRC on one thread, beside the timing and LVS below. Density and fill
# rules are left out because fill is added with the chip, and so are the kit's
# extra rules (unverified, about 50 s here). The script exits 1 on violations.
drc=$out/drc
rm -rf "$drc"
"$python" "$kit/klayout/tech/drc/run_drc.py" --path="$results/6_final.gds" --topcell=tia_ctrl \
  --run_dir="$drc" --mp=1 --no_density --disable_extra_rules > "$out/drc.log" 2>&1 &
drc_job=$!

# stop a job and what it started, on an early exit
stop_tree() {
  local child
  for child in $(pgrep -P "$1"); do stop_tree "$child"; done
  kill "$1" 2> /dev/null || true
}
trap 'stop_tree "$drc_job"' EXIT

# The flow extracts with the kit's rules from a reference extractor, while its
# minimum, nominal and maximum sets were made with Magic, so the minimum set
# does not bound the flow's own SPEF on hold. We take each Liberty corner's
# worst slack over all four extractions.
rcx=$kit/librelane/openrcx
declare -A spef=([rcflow]=$results/6_final.spef)
for rc in min nom max; do
  spef[rc$rc]=$out/rc$rc.spef
  log=$out/extract_rc$rc.log
  rm -f "${spef[rc$rc]}"
  if ! TIA_RCX_ODB=$results/6_final.odb TIA_RCX_RULES=$rcx/ihp-sg13g2.$rc.magic.rules \
      TIA_RCX_SPEF=${spef[rc$rc]} openroad -no_init -no_splash -exit "$root/flow/extract.tcl" \
      > "$log" 2>&1 || ! grep -q '^\*D_NET' "${spef[rc$rc]}"; then
    tail -n 20 "$log" >&2
    echo "flow.sh: extraction with the $rc rules failed" >&2
    exit 1
  fi
done

# each Liberty corner on each extraction alone in its own session
figures=()
for corner in slow fast; do
  case $corner in
    slow) lib=$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) lib=$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  pairs=()
  for rc in rcflow rcmin rcnom rcmax; do
    log=$out/sta_${corner}_$rc.log
    if ! TIA_STA_LIB=$lib TIA_STA_ODB=$results/6_final.odb TIA_STA_SDC=$root/flow/constraint.sdc \
        TIA_STA_SPEF=${spef[$rc]} openroad -no_init -no_splash -exit "$root/flow/sta.tcl" \
        > "$log" 2>&1; then
      tail -n 20 "$log" >&2
      exit 1
    fi
    pairs+=("$rc=$log")
  done
  if ! corner_figures=$("$python" "$root/flow/figures.py" slack "$corner" "${pairs[@]}"); then
    exit 1
  fi
  figures+=("$corner_figures")
done

# Kit LVS against the flow's netlist and the cells' CDL. A flat run joins each
# cell's pin label to the top net's name ("A,clk") and fails the port check,
# so we compare by cell. The script exits 0 on a mismatch as well.
masters=$platform/cdl/sg13g2_stdcell.cdl
rm -rf "$out/lvs" "$out/tia_ctrl.cdl"
if ! TIA_CDL_ODB=$results/6_final.odb TIA_CDL_MASTERS=$masters TIA_CDL_OUT=$out/tia_ctrl.cdl \
    openroad -no_init -no_splash -exit "$root/flow/cdl.tcl" > "$out/cdl.log" 2>&1 \
    || ! grep -q '^\.SUBCKT tia_ctrl ' "$out/tia_ctrl.cdl"; then
  tail -n 20 "$out/cdl.log" >&2
  echo "flow.sh: no netlist of tia_ctrl for LVS" >&2
  exit 1
fi
cat "$out/tia_ctrl.cdl" "$masters" > "$out/lvs_netlist.cdl"
if ! "$python" "$kit/klayout/tech/lvs/run_lvs.py" --layout="$results/6_final.gds" \
    --netlist="$out/lvs_netlist.cdl" --topcell=tia_ctrl --run_dir="$out/lvs" --run_mode=deep \
    > "$out/lvs.log" 2>&1 \
    || ! lvs_figure=$("$python" "$root/flow/figures.py" lvs "$out/lvs/6_final.lvsdb" tia_ctrl); then
  tail -n 20 "$out/lvs.log" >&2
  exit 1
fi
if [ "$lvs_figure" = "lvs_errors = 0" ]; then verdict=PASS; else verdict=FAIL; fi
if ! grep -q "Comparison mode: $verdict" "$out/lvs.log"; then
  tail -n 20 "$out/lvs.log" >&2
  echo "flow.sh: '$lvs_figure' but no LVS $verdict in $out/lvs.log" >&2
  exit 1
fi

# DRC count from its report, which must agree with the exit status. An
# interrupted run still writes a report, so the run's end is checked too.
if wait "$drc_job"; then drc_status=0; else drc_status=$?; fi
trap - EXIT
if ! grep -q "KLayout DRC run for tables 'main' completed" "$drc/6_final_tia_ctrl_main.log" \
    || ! drc_figure=$("$python" "$root/flow/figures.py" drc "$drc/6_final_tia_ctrl_main.lyrdb" tia_ctrl); then
  tail -n 20 "$out/drc.log" >&2
  exit 1
fi
if [ "$drc_figure" = "drc_violations = 0" ]; then expected=0; else expected=1; fi
if [ "$drc_status" != "$expected" ]; then
  tail -n 20 "$out/drc.log" >&2
  echo "flow.sh: DRC exited with $drc_status and reported '$drc_figure'" >&2
  exit 1
fi

echo "route_violations = $violations"
printf '%s\n' "${figures[@]}"
echo "$drc_figure"
echo "$lvs_figure"

#!/usr/bin/env bash
# Logic bench of tia_ctrl: self-checking testbench and reset test in Icarus
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
rtl=${TIA_CTRL_RTL:-$root/rtl}
cases=${TIA_CTRL_CASES:-$root/tests/cases/tia_ctrl_offsets.txt}
out=${TIA_CTRL_OUT:-${SIGNOFF_DIR:-$root/build/rtl}}
mkdir -p "$out"

sources=("$rtl/tia_ctrl_cosim.sv" "$rtl/tia_ctrl.sv")

# figure from a log, which must hold it exactly once
figure() {
  local name=$1 log=$2 lines
  lines=$(grep -E "^$name = [0-9]+$" "$log" || true)
  if [ "$(printf '%s' "$lines" | grep -c .)" != 1 ]; then
    echo "logic_bench: no single '$name' line in $log" >&2
    exit 1
  fi
  printf '%s\n' "$lines"
}

# A port width that differs from the testbench's vectors is only a warning in
# Icarus, which pads it, so any warning stops the bench.
for top in tb_tia_ctrl tb_tia_ctrl_reset; do
  if ! iverilog -g2012 -Wall -o "$out/$top.vvp" -s "$top" "$root/tests/logic/$top.sv" "${sources[@]}" \
      > "$out/$top.compile.log" 2>&1 || grep -qi warning "$out/$top.compile.log"; then
    cat "$out/$top.compile.log" >&2
    exit 1
  fi
done

if ! vvp -n "$out/tb_tia_ctrl.vvp" "+cases=$cases" > "$out/tb_tia_ctrl.log" 2>&1; then
  tail -n 5 "$out/tb_tia_ctrl.log" >&2
  exit 1
fi
if ! vvp -n "$out/tb_tia_ctrl_reset.vvp" > "$out/tb_tia_ctrl_reset.log" 2>&1; then
  tail -n 5 "$out/tb_tia_ctrl_reset.log" >&2
  exit 1
fi

failures=$(figure failures "$out/tb_tia_ctrl.log")
unknowns=$(figure reset_unknowns "$out/tb_tia_ctrl_reset.log")
skew=$(figure skew_selections "$out/tb_tia_ctrl.log")
echo "$failures"
echo "$unknowns"
echo "$skew"

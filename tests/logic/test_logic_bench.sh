#!/usr/bin/env bash
# Each check of the logic bench must catch a slip in a copy of the RTL
set -uo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
work=$root/build/rtl/bench_test
rm -rf "$work"
mkdir -p "$work"
misses=0

# run the bench on a copy of rtl/ edited by sed
run_copy() {
  local name=$1; shift
  mkdir -p "$work/$name"
  cp "$root/rtl/tia_ctrl_cosim.sv" "$work/$name/"
  sed "$@" "$root/rtl/tia_ctrl.sv" > "$work/$name/tia_ctrl.sv"
  if cmp -s "$root/rtl/tia_ctrl.sv" "$work/$name/tia_ctrl.sv"; then
    echo "$name: edit did not apply"
    return 1
  fi
  TIA_CTRL_RTL=$work/$name TIA_CTRL_OUT=$work/$name bash "$root/scripts/logic_bench.sh" \
    > "$work/$name/figures.txt" 2> "$work/$name/stderr.txt"
}

# expect a kind of check (or the reset test) to fail on a copy; the copies run side by side,
# as many at once as there are cores, and report() lists them in order
names=()
expect() {
  local name=$1 pattern=$2; shift 2
  names+=("$name")
  (
    if run_copy "$name" "$@" && grep -qE "$pattern" "$work/$name/figures.txt" "$work/$name/tb_tia_ctrl.log"; then
      echo caught > "$work/$name.verdict"
    else
      echo missed > "$work/$name.verdict"
    fi
  ) &
  while [ "$(jobs -rp | wc -l)" -ge "$(nproc)" ]; do
    wait -n
  done
}

report() {
  local name verdict
  wait
  for name in "${names[@]}"; do
    verdict=$(cat "$work/$name.verdict" 2>/dev/null || echo missed)
    echo "$verdict: $name"
    [ "$verdict" = caught ] || misses=$((misses + 1))
  done
}

caught_by() { echo "^kind $1 failed [1-9]"; }

expect comparator_inverted "$(caught_by code)" \
  -e 's/trim\[3.d5 - decision\] <= cmp;/trim[3'"'"'d5 - decision] <= !cmp;/'
expect compare_in_follower_clock "$(caught_by code)" \
  -e 's/else if (step\[0\] && step <= LAST_COMPARE)/else if (!step[0] \&\& step < LAST_COMPARE)/'
expect half_step_never_on "$(caught_by residual)" \
  -e 's/cal_half <= step_next < FINAL_FOLLOWER;/cal_half <= 1'"'"'b0;/'
expect half_step_left_on "$(caught_by residual)" \
  -e 's/cal_half <= step_next < FINAL_FOLLOWER;/cal_half <= 1'"'"'b1;/'
expect cal_done_late "$(caught_by cal_done_timing)" \
  -e 's/DONE           = 4.d14;/DONE           = 4'"'"'d15;/'
expect trim_kept_over_reset "$(caught_by reset_state)" \
  -e 's/if (!reset_sync_n) trim <= 6.b100000;/if (!reset_sync_n) trim <= trim;/'

# range selection
expect break_before_make "$(caught_by make_before_break)" \
  -e 's/force_sel <= force_sel | target_sel;/force_sel <= target_sel;/'
expect old_force_dropped_before_sense "$(caught_by make_before_break)" \
  -e 's/^    end else if (moving) begin$/    end else if (making \&\& wait_count == 1) begin\n      force_sel <= incoming;\n&/'
expect on_wait_short "$(caught_by on_wait)" \
  -e 's/localparam int ON_CLOCKS  = 9;/localparam int ON_CLOCKS  = 3;/'
expect no_off_wait "$(caught_by off_wait)" \
  -e 's/else if (moving)           wait_count <= .*/else if (moving)           wait_count <= '"'"'0;/'
expect range_followed_in_calibration "$(caught_by range_ignored)" \
  -e 's/assign start\( *\)= cal_done \&\& /assign start\1= /'
expect close_on_seven "$(caught_by close_range)" \
  -e 's/^\( *\)\(force\|sense\)_sel <= target_sel;/\1\2_sel <= 8'"'"'h80;/'
expect no_range_agreement '^skew_selections = [1-9]' \
  -e 's/assign agree  = range_sync == range_last;/assign agree  = 1'"'"'b1;/'
expect range_one_flop_synchroniser "$(caught_by range_held)" \
  -e 's/range_sync <= range_meta;/range_sync <= range;/'
expect sense_from_pins "$(caught_by edge_aligned)" \
  -e '/sense_sel <= /d' \
  -e 's/^endmodule/  assign sense_sel = cal_done ? 8'"'"'d1 << range : 8'"'"'h80;\nendmodule/'
expect force_not_reset '^reset_unknowns = [1-9]' \
  -e 's/force_sel <= 8.h00;/force_sel <= force_sel;/'

# gain calibration
expect gain_cal_level_not_edge "$(caught_by gain_cal_ignored)" \
  -e 's/(gain_cal_on || (cal_done \&\& !gain_cal_last))/(gain_cal_on || cal_done)/'
expect gain_cal_level_after_reset_in_read "$(caught_by gain_cal_reset)" \
  -e 's/(gain_cal_on || (cal_done \&\& !gain_cal_last))/(gain_cal_on || cal_done)/'
expect gain_cal_edge_before_cal_done "$(caught_by gain_cal_ignored)" \
  -e 's/(cal_done \&\& !gain_cal_last)/!gain_cal_last/'
expect gain_cal_edge_one_clock_early "$(caught_by gain_cal_ignored)" \
  -e 's/(cal_done \&\& !gain_cal_last)/(iso \&\& !gain_cal_last)/'
expect gain_cal_kept_after_release "$(caught_by gain_cal_read)" \
  -e 's/gain_cal_on <= gain_cal_sync \&\& (/gain_cal_on <= (/'
expect gain_cal_one_flop_synchroniser "$(caught_by gain_cal_read)" \
  -e 's/gain_cal_sync <= gain_cal_meta;/gain_cal_sync <= gain_cal;/'
expect gain_cal_kept_over_reset "$(caught_by gain_cal_reset)" \
  -e 's/if (!reset_sync_n) gain_cal_on <= 1.b0;/if (!reset_sync_n) gain_cal_on <= gain_cal_on;/'
expect gain_cal_on_not_reset '^reset_unknowns = [1-9]' \
  -e 's/if (!reset_sync_n) gain_cal_on <= 1.b0;/if (!reset_sync_n) gain_cal_on <= gain_cal_on;/'
expect range_forced_in_gain_cal "$(caught_by range_held)" \
  -e 's/assign target = agree ? range_sync : accepted;/assign target = gain_cal_on ? 3'"'"'d2 : agree ? range_sync : accepted;/'
report

# the bench must stop on a missing or garbled case list
for list in missing garbled; do
  cases=$work/$list.txt
  [ "$list" = garbled ] && sed 's/^12000 500 56$/12000 5OO 56/' "$root/tests/cases/tia_ctrl_offsets.txt" > "$cases"
  if TIA_CTRL_CASES=$cases TIA_CTRL_OUT=$work/$list bash "$root/scripts/logic_bench.sh" > /dev/null 2>&1; then
    echo "missed: $list case list"
    misses=$((misses + 1))
  else
    echo "caught: $list case list"
  fi
done

# the bench must stop on a wrapper whose vector differs from the testbench's
mkdir -p "$work/wide_input"
cp "$root/rtl/tia_ctrl.sv" "$work/wide_input/"
sed 's/input  \[6:0\]  pins_in/input  [7:0]  pins_in/' "$root/rtl/tia_ctrl_cosim.sv" > "$work/wide_input/tia_ctrl_cosim.sv"
if cmp -s "$root/rtl/tia_ctrl_cosim.sv" "$work/wide_input/tia_ctrl_cosim.sv"; then
  echo "missed: wide input vector (edit did not apply)"
  misses=$((misses + 1))
elif TIA_CTRL_RTL=$work/wide_input TIA_CTRL_OUT=$work/wide_input bash "$root/scripts/logic_bench.sh" > /dev/null 2>&1; then
  echo "missed: wide input vector"
  misses=$((misses + 1))
else
  echo "caught: wide input vector"
fi

# A slip the bench misses is listed, not fatal; the clean product must pass.
echo "misses = $misses"
figures=$(TIA_CTRL_OUT=$work/product bash "$root/scripts/logic_bench.sh")
if [ "$figures" = $'failures = 0\nreset_unknowns = 0\nskew_selections = 0' ]; then
  echo "clean: product"
else
  echo "not clean: product"
  exit 1
fi

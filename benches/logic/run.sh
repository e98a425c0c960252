#!/usr/bin/env bash
#------------------------------------------------------------------------------
# run.sh  counter testbench and reset test in Icarus
#------------------------------------------------------------------------------
set -euo pipefail

work="${SIGNOFF_DIR:-build/logic}"
mkdir -p "$work"
start=$(date +%s.%N)

# counter around the model at three corners' parameters
iverilog -g2012 -o "$work/tcount_tb.vvp" \
  rtl/tcount.sv model/tsens_model.sv benches/logic/tcount_tb.sv
vvp -n "$work/tcount_tb.vvp" > "$work/tcount_tb.log"

# reset test
iverilog -g2012 -o "$work/reset_tb.vvp" rtl/tcount.sv benches/logic/reset_tb.sv
vvp -n "$work/reset_tb.vvp" > "$work/reset_tb.log"

# Each figure must be there exactly once; a missing one fails the bench.
figures() {
  local log=$1; shift
  for name in "$@"; do
    line=$(grep -E "^$name = -?[0-9]+$" "$log" || true)
    if [ "$(printf '%s\n' "$line" | grep -c .)" -ne 1 ]; then
      echo "logic: $name not printed once in $log" >&2
      exit 1
    fi
    echo "$line"
  done
}
grep '^FAIL' "$work/tcount_tb.log" >&2 || true
figures "$work/tcount_tb.log" failures windows count_typical_27 count_slow_cold_27 count_fast_hot_27
figures "$work/reset_tb.log" unknown_outputs reset_checks
awk -v a="$start" -v b="$(date +%s.%N)" 'BEGIN { printf "wall_s = %.1f\n", b - a }'
# CPU of the processes the script waited for (Icarus and vvp)
times > "$work/times.txt"
awk 'NR == 2 {
  split($1, user, /[ms]/); split($2, kernel, /[ms]/)
  printf "cpu_s = %.1f\n", user[1] * 60 + user[2] + kernel[1] * 60 + kernel[2]
}' "$work/times.txt"

#!/usr/bin/env bash
#------------------------------------------------------------------------------
# run.sh  tcount through the stock OpenROAD flow
#------------------------------------------------------------------------------
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=$root/build/flow
results=$work/results/ihp-sg13g2/tcount/base
reports=$work/reports/ihp-sg13g2/tcount/base
logs=$work/logs/ihp-sg13g2/tcount/base
platform=$FLOW_HOME/platforms/ihp-sg13g2
rules=$PDK_ROOT/ihp-sg13g2/libs.tech/librelane/openrcx

fail() {
  echo "flow/run.sh: $*" >&2
  exit 1
}

number() {
  [[ $2 =~ ^-?[0-9]+(\.[0-9]+)?$ ]] || fail "$1: no number in '$2'"
  echo "$2"
}

rm -rf "$work"
mkdir -p "$work/hooks" "$work/timing" "$work/home"

# Yosys keeps a history and a Liberty cache, and the GUI a runtime folder.
# They are all pointed into build/.
chmod 700 "$work/home"
export TMPDIR=$work/home XDG_RUNTIME_DIR=$work/home XDG_STATE_HOME=$work/home \
       XDG_CACHE_HOME=$work/home XDG_CONFIG_HOME=$work/home

#------------------------------------------------------------------------------
# Flow hooks
#------------------------------------------------------------------------------

# The platform's tracks miss the cells' grid, so Metal1 to Metal5 are
# redrawn at the cells' pitches.
cat > "$work/hooks/make_tracks.tcl" <<'EOF'
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
  make_tracks $layer -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
}
make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.0  -x_pitch 4.0  -y_offset 2.0  -y_pitch 4.0
EOF

cat > "$work/hooks/fastroute.tcl" <<'EOF'
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
EOF

# The port budgets follow the built tree, so the SDC is read again before
# the timing repair that the stock CTS step would have run.
cat > "$work/hooks/post_cts.tcl" <<'EOF'
set ::clock_tree_built 1
read_sdc $::env(TCOUNT_SDC)
set_propagated_clock [all_clocks]
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
EOF

#------------------------------------------------------------------------------
# Stock flow
#------------------------------------------------------------------------------
# The flow's make runs on its own: the -j and job server of a make that
# called signoff would be handed down to it, and its steps then ran out of
# order ('No rule to make target 2_1_floorplan.sdc').
cd "$work"
if ! env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL \
     make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
     WORK_HOME="$work" > "$work/flow.log" 2>&1; then
  tail -n 30 "$work/flow.log" >&2
  fail "the flow failed, see build/flow/flow.log"
fi

for file in 6_final.odb 6_final.gds; do
  [[ -s $results/$file ]] || fail "no $file"
done

#------------------------------------------------------------------------------
# Route violations
#------------------------------------------------------------------------------
# The router's own count after its last iteration, checked against its
# report, which lists each violation that is left.
[[ -f $reports/5_route_drc.rpt ]] || fail "no detailed-route DRC report"
violations=$(sed -nE 's/.*"detailedroute__route__drc_errors": *([0-9]+).*/\1/p' \
  "$logs/5_2_route.json" 2>/dev/null || true)
violations=$(number route_violations "$violations")
listed=$(grep -c '^violation type' "$reports/5_route_drc.rpt" || true)
(( listed == violations )) || fail "DRC report lists $listed violations, the router $violations"

#------------------------------------------------------------------------------
# Timing, one corner at a time
#------------------------------------------------------------------------------
cat > "$work/timing/sta.tcl" <<'EOF'
set out $::env(TIMING_OUT)
read_liberty $::env(TIMING_LIB)
read_db $::env(TIMING_ODB)

# parasitics
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(TIMING_RULES)
write_spef $out.spef
read_spef $out.spef

# constraints
set ::clock_tree_built 1
read_sdc $::env(TIMING_SDC)
set_propagated_clock [all_clocks]

# reports
report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout} -digits 3 > $out.setup.rpt
report_checks -path_delay min -group_path_count 3 -fields {slew cap fanout} -digits 3 > $out.hold.rpt
report_check_types -max_slew -max_capacitance -max_fanout -min_pulse_width -violators > $out.checks.rpt
check_setup -verbose > $out.check_setup.rpt

# figures
foreach {name side} {setup_slack -max hold_slack -min} {
  set slack [worst_slack $side]
  if {abs($slack) > 1e6} { error "no constrained path for $name" }
  puts "$name [format %.4f $slack]"
}

# Fill and tap cells are physical only and are not counted.
set cells 0
foreach inst [[ord::get_db_block] getInsts] {
  if {[[$inst getMaster] getType] ni {CORE_SPACER CORE_WELLTAP}} { incr cells }
}
# The die is reported, with the power rings around the core.
set die [[ord::get_db_block] getDieArea]
set dbu [[ord::get_db_tech] getDbUnitsPerMicron]
puts "cells $cells"
puts "die_area [format %.1f [expr {double([$die dx]) * [$die dy] / $dbu / $dbu}]]"
EOF

setup=
hold=
for corner in slow fast; do
  case $corner in
    slow) lib=$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib rc=max ;;
    fast) lib=$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib rc=min ;;
  esac
  out=$work/timing/$corner
  if ! TIMING_LIB=$lib TIMING_ODB=$results/6_final.odb TIMING_SDC=$root/flow/tcount.sdc \
       TIMING_RULES=$rules/ihp-sg13g2.$rc.magic.rules TIMING_OUT=$out \
       openroad -no_init -exit -threads 2 "$work/timing/sta.tcl" > "$out.log" 2>&1; then
    tail -n 20 "$out.log" >&2
    fail "timing at $corner failed, see build/flow/timing/$corner.log"
  fi
  grep -q '^\[ERROR' "$out.log" && fail "timing at $corner: errors in $out.log"

  corner_setup=$(number "setup at $corner" "$(awk '$1 == "setup_slack" {print $2}' "$out.log")")
  corner_hold=$(number "hold at $corner" "$(awk '$1 == "hold_slack" {print $2}' "$out.log")")
  setup=$(awk -v a="${setup:-$corner_setup}" -v b="$corner_setup" 'BEGIN {print (b < a) ? b : a}')
  hold=$(awk -v a="${hold:-$corner_hold}" -v b="$corner_hold" 'BEGIN {print (b < a) ? b : a}')
  cells=$(number cells "$(awk '$1 == "cells" {print $2}' "$out.log")")
  area=$(number die_area "$(awk '$1 == "die_area" {print $2}' "$out.log")")
done

#------------------------------------------------------------------------------
# Figures
#------------------------------------------------------------------------------
# CPU of every process that the script waited for, the flow's included
times > "$work/times.txt"
cpu=$(awk 'NR == 2 {
  split($1, user, /[ms]/); split($2, kernel, /[ms]/)
  printf "%.1f", user[1] * 60 + user[2] + kernel[1] * 60 + kernel[2]
}' "$work/times.txt")
cpu=$(number cpu_s "$cpu")

echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "route_violations = $violations"
echo "cells = $cells"
echo "area_um2 = $area"
echo "cpu_s = $cpu"

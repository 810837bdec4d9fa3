#!/usr/bin/env bash
# ============================================================================
# run.sh  Stock OpenROAD flow and sign-off figures of lo_ctrl
# ============================================================================

set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
out=${1:-${SIGNOFF_DIR:-}}

fail() {
  echo "flow: $*" >&2
  exit 1
}

[ -n "$out" ] || fail "give a build folder, or set SIGNOFF_DIR"
[ -n "${FLOW_HOME:-}" ] || fail "FLOW_HOME is not set"
[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set"
mkdir -p "$out"
out=$(cd "$out" && pwd)

work=$out/orfs
results=$work/results/sky130hd/lo_ctrl/base
reports=$work/reports/sky130hd/lo_ctrl/base
logs=$work/logs/sky130hd/lo_ctrl/base
lib_dir=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ----------------------------------------------------------------------------
# Stock flow
# ----------------------------------------------------------------------------

# A fresh work folder each time, because the flow's make rules do not see a
# change of config.mk or of the SDC.
rm -rf "$work"
mkdir -p "$work"

echo "flow: running the stock flow in $work (log flow.log)"
status=0
TIMEFORMAT="%R %U %S"
{ time make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    NUM_CORES=2 finish > "$out/flow.log" 2>&1 || status=$?; } 2> "$out/flow.time"
if [ "$status" -ne 0 ]; then
  tail -n 20 "$out/flow.log" >&2
  fail "the stock flow stopped, see $out/flow.log"
fi
read -r wall user system < "$out/flow.time" || fail "no run time in flow.time"
echo "flow: finished in $wall s wall, $(awk -v u="$user" -v s="$system" 'BEGIN { printf "%.0f", u + s }') CPU s"

for file in 6_final.v 6_final.spef 6_final.odb 6_final.gds; do
  [ -s "$results/$file" ] || fail "missing $results/$file"
done

# ----------------------------------------------------------------------------
# Routing and antenna violations
# ----------------------------------------------------------------------------

drc_report=$reports/5_route_drc.rpt
route_log=$logs/5_2_route.log
[ -f "$drc_report" ] || fail "missing $drc_report"
[ -f "$route_log" ] || fail "missing $route_log"

# The router's last count must agree with the markers in its report
drc=$(grep -c "violation type" "$drc_report" || true)
drc_log=$({ grep "DRT-0199" "$route_log" || true; } | tail -n 1 | sed -n 's/.*Number of violations = \([0-9][0-9]*\)\..*/\1/p')
[ -n "$drc_log" ] || fail "no violation count of the detailed route in $route_log"
[ "$drc" -eq "$drc_log" ] || fail "$drc markers in $drc_report, but the router counted $drc_log"

# The last antenna check of the route step is the one after the last repair
antenna=$({ grep "ANT-0002" "$route_log" || true; } | tail -n 1 | sed -n 's/.*Found \([0-9][0-9]*\) net violations.*/\1/p')
[ -n "$antenna" ] || fail "no antenna count in $route_log"
echo "flow: $drc routing DRC violations, $antenna antenna violations"

# ----------------------------------------------------------------------------
# Sign-off timing, one corner a session
# ----------------------------------------------------------------------------

cat > "$out/sta.tcl" <<'TCL'
read_liberty $::env(STA_LIB)
read_verilog $::env(STA_NETLIST)
link_design lo_ctrl
read_sdc $::env(STA_SDC)
read_spef $::env(STA_SPEF)
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# Unused adder outputs and the tree's dummy loads drive no net, so only
# drivers with a load count as unannotated.
sta::redirect_string_begin
report_parasitic_annotation -report_unannotated
set listing [sta::redirect_string_end]
set unannotated 0
foreach line [split $listing \n] {
  if {![regexp {^\s+(\S+)$} $line -> name]} continue
  set net [[get_pins $name] net]
  if {$net eq "NULL"} continue
  set loads [concat [get_pins -quiet -of_objects $net -filter "direction == input"] \
                    [get_ports -quiet -of_objects $net]]
  if {[llength $loads]} {
    puts "unannotated driver $name"
    incr unannotated
  }
}

sta::redirect_string_begin
check_setup -verbose
set problems [string trim [sta::redirect_string_end]]
if {$problems ne ""} { puts $problems }

report_checks -path_delay max -fields {slew cap fanout} -digits 3
report_checks -path_delay min -fields {slew cap fanout} -digits 3
report_clock_skew -digits 3

puts "unannotated drivers: $unannotated"
puts "check_setup lines: [llength [split $problems \n]]"
puts [format "worst setup slack ns: %.3f" [worst_slack -max]]
puts [format "worst hold slack ns: %.3f" [worst_slack -min]]
TCL

worst=""
for corner in slow fast; do
  case $corner in
    slow) lib=$lib_dir/sky130_fd_sc_hd__ss_100C_1v60.lib ;;
    fast) lib=$lib_dir/sky130_fd_sc_hd__ff_n40C_1v95.lib ;;
  esac
  log=$out/sta_$corner.log

  if ! STA_LIB=$lib STA_NETLIST=$results/6_final.v STA_SDC=$root/flow/constraint.sdc \
       STA_SPEF=$results/6_final.spef sta -no_init -no_splash -exit "$out/sta.tcl" > "$log" 2>&1; then
    fail "OpenSTA stopped at the $corner corner, see $log"
  fi
  ! grep -q "^Error" "$log" || fail "OpenSTA error at the $corner corner, see $log"

  unannotated=$(sed -n 's/^unannotated drivers: \([0-9]*\)$/\1/p' "$log")
  [ "$unannotated" = 0 ] || fail "drivers without parasitics at the $corner corner, see $log"
  ! grep -q "^check_setup lines: [1-9]" "$log" || fail "check_setup found problems at the $corner corner, see $log"

  setup=$(sed -n 's/^worst setup slack ns: \(.*\)$/\1/p' "$log")
  hold=$(sed -n 's/^worst hold slack ns: \(.*\)$/\1/p' "$log")

  # An unconstrained design reports a slack of about 1e30
  for slack in "$setup" "$hold"; do
    [[ $slack =~ ^-?[0-9]+\.[0-9]+$ ]] || fail "no slack read at the $corner corner, see $log"
    awk -v x="$slack" 'BEGIN { exit !(x > -1000 && x < 1000) }' || fail "slack $slack at the $corner corner, nothing is timed"
    if [ -z "$worst" ] || awk -v x="$slack" -v w="$worst" 'BEGIN { exit !(x < w) }'; then worst=$slack; fi
  done
  echo "flow: $corner corner, worst setup slack $setup ns, worst hold slack $hold ns"
done

# ----------------------------------------------------------------------------
# Size
# ----------------------------------------------------------------------------

metrics=$logs/6_report.json
[ -f "$metrics" ] || fail "missing $metrics"
python3 - "$metrics" <<'PY' || fail "no size read from $metrics"
import json, sys
metrics = json.load(open(sys.argv[1]))
print("flow: {} cells without fill and taps, die {:.0f} um2, core {:.0f} um2, utilisation {:.1f} %".format(
    metrics["finish__design__instance__count__stdcell"]
    - metrics["finish__design__instance__count__class:tap_cell"],
    metrics["finish__design__die__area"],
    metrics["finish__design__core__area"],
    100 * metrics["finish__design__instance__utilization"]))
PY

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

echo "slack_ns = $worst"
echo "violations = $((drc + antenna))"

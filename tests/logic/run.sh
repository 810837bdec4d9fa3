#!/usr/bin/env bash
# ============================================================================
# run.sh  Logic bench and reset test of lo_ctrl in Icarus
# ============================================================================
# Run from the project root. Writes into $SIGNOFF_DIR, or build/logic.

set -u

out=${SIGNOFF_DIR:-build/logic}
mkdir -p "$out"

rtl=(rtl/lo_ctrl_counter.sv rtl/lo_ctrl_window.sv rtl/lo_ctrl_sar.sv
     rtl/lo_ctrl_sequencer.sv rtl/lo_ctrl_decoder.sv rtl/lo_ctrl.sv)

# Logs are shown without their figure lines when anything fails, so a
# broken run prints no figure.
fail() {
  echo "logic bench: $1" >&2
  for log in "$out"/*.log; do
    [ -f "$log" ] && { echo "--- $log"; grep -v '^[a-z_]* = ' "$log"; }
  done
  exit 1
}

# ----------------------------------------------------------------------------
# Compile
# ----------------------------------------------------------------------------

iverilog -g2012 -Wall -s lo_ctrl_tb -o "$out/lo_ctrl_tb.vvp" \
  tests/logic/lo_ctrl_tb.sv model/ilro8_model.sv "${rtl[@]}" > "$out/compile_bench.log" 2>&1 \
  || fail "bench does not compile"
iverilog -g2012 -Wall -s lo_ctrl_reset_tb -o "$out/lo_ctrl_reset_tb.vvp" \
  tests/logic/lo_ctrl_reset_tb.sv "${rtl[@]}" > "$out/compile_reset.log" 2>&1 \
  || fail "reset test does not compile"

# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

vvp -n "$out/lo_ctrl_tb.vvp" +cases=tests/cases/logic > "$out/bench.log" 2>&1 \
  || fail "bench run failed"
vvp -n "$out/lo_ctrl_reset_tb.vvp" > "$out/reset.log" 2>&1 \
  || fail "reset test failed"

grep -q '^failures = [0-9][0-9]*$' "$out/bench.log" || fail "bench printed no failures line"
grep -q '^reset_unknowns = [0-9][0-9]*$' "$out/reset.log" || fail "reset test printed no reset_unknowns line"

cat "$out/bench.log" "$out/reset.log" | grep -v '\$finish called'

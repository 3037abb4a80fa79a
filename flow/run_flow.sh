#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# run_flow.sh    sequencer through the stock flow, then sign-off figures
# ----------------------------------------------------------------------------
# Run from the project's root. The flow works in build/flow and starts from
# scratch at every run. A failed step, a missing report or an unread figure
# exits 1.
set -u

ROOT=$(pwd)
WORK=$ROOT/build/flow
CONFIG=$ROOT/flow/config.mk
LIB_DIR=${PDK_ROOT:-}/sky130A/libs.ref/sky130_fd_sc_hd/lib
SLOW_LIB=$LIB_DIR/sky130_fd_sc_hd__ss_n40C_1v60.lib
FAST_LIB=$LIB_DIR/sky130_fd_sc_hd__ff_n40C_1v95.lib

fail() {
  echo "run_flow: $*" >&2
  exit 1
}

# Prints the last value of 'NAME = number' in a log, or fails.
figure() {
  local value
  value=$(sed -n "s/^$2 = \(-\{0,1\}[0-9][0-9.eE+-]*\)\$/\1/p" "$1" | tail -n 1)
  [ -n "$value" ] || fail "no '$2 = ' line in $1"
  echo "$value"
}

# ---- inputs ----------------------------------------------------------------
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "FLOW_HOME does not hold the flow's Makefile"
[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set"
for file in "$CONFIG" flow/olacount_seq.sdc flow/final_timing.tcl rtl/olacount_seq.sv "$SLOW_LIB" "$FAST_LIB"; do
  [ -f "$file" ] || fail "$file missing"
done
command -v openroad >/dev/null || fail "openroad not found"

cores=$(nproc 2>/dev/null || echo 1)
[ "$cores" -gt 2 ] && cores=2

rm -rf "$WORK"
mkdir -p "$WORK" || fail "cannot make $WORK"

# ---- stock flow ------------------------------------------------------------
# make runs in the work folder, so nothing lands in the source tree or the kit.
(cd "$WORK" && make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$CONFIG" WORK_HOME="$WORK" \
   NUM_CORES="$cores" finish) > "$WORK/flow.log" 2>&1 \
  || { tail -n 40 "$WORK/flow.log"; fail "the flow failed (build/flow/flow.log)"; }

RESULTS=$WORK/results/sky130hd/olacount_seq/base
REPORTS=$WORK/reports/sky130hd/olacount_seq/base
LOGS=$WORK/logs/sky130hd/olacount_seq/base
for file in "$RESULTS/6_final.odb" "$RESULTS/6_final.sdc" "$LOGS/5_2_route.log"; do
  [ -f "$file" ] || fail "$file missing after the flow"
done

# ---- routing violations ----------------------------------------------------
# The router writes its last DRC report even when it is empty; each violation
# is one 'violation type' entry.
DRC_REPORT=$REPORTS/5_route_drc.rpt
[ -f "$DRC_REPORT" ] || fail "$DRC_REPORT missing"
drc=$(grep -c '^ *violation type' "$DRC_REPORT")
last_count=$(sed -n 's/.*Number of violations = \([0-9][0-9]*\)\..*/\1/p' "$LOGS/5_2_route.log" | tail -n 1)
[ -n "$last_count" ] || fail "no violation count in $LOGS/5_2_route.log"
[ "$last_count" = "$drc" ] || fail "router log ($last_count) and DRC report ($drc) disagree"

# ---- timing at each corner -------------------------------------------------
for corner in slow fast; do
  lib=$SLOW_LIB
  [ "$corner" = fast ] && lib=$FAST_LIB
  FINAL_ODB=$RESULTS/6_final.odb FINAL_SDC=$ROOT/flow/olacount_seq.sdc CORNER_LIB=$lib \
    RCX_RULES=$FLOW_HOME/platforms/sky130hd/rcx_patterns.rules REPORT=$WORK/timing_$corner.rpt \
    openroad -no_init -no_splash -exit flow/final_timing.tcl > "$WORK/timing_$corner.log" 2>&1 \
    || { tail -n 20 "$WORK/timing_$corner.log"; fail "timing at the $corner corner failed"; }
done

unrouted=$(figure "$WORK/timing_slow.log" unrouted_nets) || exit 1
slow_setup=$(figure "$WORK/timing_slow.log" setup_slack_ns) || exit 1
slow_hold=$(figure "$WORK/timing_slow.log" hold_slack_ns) || exit 1
fast_setup=$(figure "$WORK/timing_fast.log" setup_slack_ns) || exit 1
fast_hold=$(figure "$WORK/timing_fast.log" hold_slack_ns) || exit 1

# ---- figures ---------------------------------------------------------------
echo "drc_violations = $drc"
echo "unrouted_nets = $unrouted"
echo "violations = $((drc + unrouted))"
echo "slow corner (ss, -40 C, 1.60 V):"
echo "setup_slack_ns = $slow_setup"
echo "hold_slack_ns = $slow_hold"
echo "fast corner (ff, -40 C, 1.95 V):"
echo "setup_slack_ns = $fast_setup"
echo "hold_slack_ns = $fast_hold"

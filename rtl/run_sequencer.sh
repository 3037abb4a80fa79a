#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# run_sequencer.sh    sequencer benches in Icarus and Verilator
# ----------------------------------------------------------------------------
# Run from the project's root. A build or run that fails, or a figure missing
# from a log, exits 1.
set -u

WORK=${SIGNOFF_DIR:-build/sequencer}
DESIGN=rtl/olacount_seq.sv
MODEL=model/olacount_pixel.sv
BENCH=rtl/olacount_seq_tb.sv
RESET_BENCH=rtl/olacount_seq_reset_tb.sv

fail() {
  echo "run_sequencer: $*" >&2
  exit 1
}

# Prints the value of 'NAME = number' from a log, or fails.
figure() {
  local value
  value=$(sed -n "s/^$2 = \([0-9][0-9]*\)\$/\1/p" "$1" | tail -n 1)
  [ -n "$value" ] || fail "no '$2 = ' line in $1"
  echo "$value"
}

# ---- inputs ----------------------------------------------------------------
for tool in iverilog vvp verilator; do
  command -v "$tool" >/dev/null || fail "$tool not found"
done
for file in "$DESIGN" "$MODEL" "$BENCH" "$RESET_BENCH"; do
  [ -f "$file" ] || fail "$file missing"
done
mkdir -p "$WORK" || fail "cannot make $WORK"
rm -rf "$WORK/icarus" "$WORK/verilator" "$WORK/reset"
mkdir -p "$WORK/icarus" "$WORK/verilator" "$WORK/reset"

# ---- Icarus ----------------------------------------------------------------
iverilog -g2012 -o "$WORK/icarus/bench.vvp" "$DESIGN" "$MODEL" "$BENCH" \
  > "$WORK/icarus/build.log" 2>&1 || { cat "$WORK/icarus/build.log"; fail "Icarus build failed"; }
vvp -n "$WORK/icarus/bench.vvp" > "$WORK/icarus/run.log" 2>&1 \
  || { cat "$WORK/icarus/run.log"; fail "Icarus run failed"; }
grep -q '^\$finish\|finish called' "$WORK/icarus/run.log" || fail "Icarus run did not reach \$finish"

# ---- Verilator -------------------------------------------------------------
# Two build jobs at most, since the machine's cores are shared.
verilator --binary --timing -Wno-fatal --top-module olacount_seq_tb \
  -Mdir "$WORK/verilator/obj" --build-jobs 2 "$DESIGN" "$MODEL" "$BENCH" \
  > "$WORK/verilator/build.log" 2>&1 || { tail -n 40 "$WORK/verilator/build.log"; fail "Verilator build failed"; }
"$WORK/verilator/obj/Volacount_seq_tb" > "$WORK/verilator/run.log" 2>&1 \
  || { cat "$WORK/verilator/run.log"; fail "Verilator run failed"; }

# ---- reset test, Icarus ----------------------------------------------------
iverilog -g2012 -o "$WORK/reset/bench.vvp" "$DESIGN" "$RESET_BENCH" \
  > "$WORK/reset/build.log" 2>&1 || { cat "$WORK/reset/build.log"; fail "reset test build failed"; }
vvp -n "$WORK/reset/bench.vvp" > "$WORK/reset/run.log" 2>&1 \
  || { cat "$WORK/reset/run.log"; fail "reset test run failed"; }

# ---- figures ---------------------------------------------------------------
icarus_checks=$(figure "$WORK/icarus/run.log" checks) || exit 1
icarus_failures=$(figure "$WORK/icarus/run.log" failures) || exit 1
verilator_checks=$(figure "$WORK/verilator/run.log" checks) || exit 1
verilator_failures=$(figure "$WORK/verilator/run.log" failures) || exit 1
reset_failures=$(figure "$WORK/reset/run.log" reset_failures) || exit 1
reset_cycles=$(figure "$WORK/reset/run.log" reset_test_cycles) || exit 1
unknown_outputs=$(figure "$WORK/reset/run.log" unknown_outputs) || exit 1
unknown_registers=$(figure "$WORK/reset/run.log" unknown_registers) || exit 1

grep '^FAIL\|^frame ' "$WORK/icarus/run.log" | sed 's/^/icarus: /'
grep '^FAIL' "$WORK/verilator/run.log" | sed 's/^/verilator: /'
grep '^FAIL' "$WORK/reset/run.log" | sed 's/^/reset: /'

# The two simulators run the same frames and photons, so their tallies agree;
# a difference is a bench fault and voids the run.
[ "$icarus_checks" = "$verilator_checks" ] && [ "$icarus_failures" = "$verilator_failures" ] \
  || fail "Icarus ($icarus_checks checks, $icarus_failures failures) and Verilator ($verilator_checks, $verilator_failures) differ"
[ "$icarus_checks" -gt 0 ] || fail "the bench ran no checks"
[ "$reset_cycles" -gt 0 ] || fail "the reset test checked no cycles"

echo "checks = $icarus_checks"
echo "checks = $verilator_checks"
echo "failures = $icarus_failures"
echo "failures = $verilator_failures"
echo "failures = $reset_failures"
echo "reset_test_cycles = $reset_cycles"
echo "unknown_outputs = $unknown_outputs"
echo "unknown_registers = $unknown_registers"

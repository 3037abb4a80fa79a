# ----------------------------------------------------------------------------
# final_timing.tcl    routed sequencer: slack at one corner, unrouted nets
# ----------------------------------------------------------------------------
# openroad -exit flow/final_timing.tcl, with FINAL_ODB, FINAL_SDC, CORNER_LIB,
# RCX_RULES and REPORT set by flow/run_flow.sh. One Liberty a session, so no
# latency mixes corners.

foreach name {FINAL_ODB FINAL_SDC CORNER_LIB RCX_RULES REPORT} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    puts stderr "final_timing: $name is not set"
    exit 1
  }
}

# ---- design and parasitics -------------------------------------------------
read_liberty $::env(CORNER_LIB)
read_db $::env(FINAL_ODB)
read_sdc $::env(FINAL_SDC)
set_propagated_clock [all_clocks]

# The derate is set here too, so that the figures keep it whatever the SDC
# holds.
set_timing_derate -early 0.95
set_timing_derate -late  1.05

define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)

# ---- unrouted nets ---------------------------------------------------------
# A signal net with two or more pins and no wire.
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
  if {[$net getSigType] in {POWER GROUND}} continue
  set pins [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
  if {$pins >= 2 && [$net getWire] eq "NULL"} {
    incr unrouted
    puts "unrouted net: [$net getName]"
  }
}

# ---- slack -----------------------------------------------------------------
set setup [sta::worst_slack_cmd max]
set hold  [sta::worst_slack_cmd min]
foreach value [list $setup $hold] {
  if {![string is double -strict $value] || abs($value) > 1.0e-6} {
    puts stderr "final_timing: no timed path (worst slack $value)"
    exit 1
  }
}

sta::redirect_file_begin $::env(REPORT)
report_checks -path_delay max -fields {slew cap fanout} -digits 3
report_checks -path_delay min -fields {slew cap fanout} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators
sta::redirect_file_end

puts "unrouted_nets = $unrouted"
puts [format "setup_slack_ns = %.4f" [expr {$setup * 1.0e9}]]
puts [format "hold_slack_ns = %.4f" [expr {$hold * 1.0e9}]]

# Post-route figures for flow/report.py, run in the ORFS environment (make run RUN_SCRIPT=...)

source $::env(SCRIPTS_DIR)/util.tcl
source $::env(SCRIPTS_DIR)/read_liberty.tcl
read_db $::env(RESULTS_DIR)/6_final.odb

set spef $::env(RESULTS_DIR)/6_final.spef
if {![file exists $spef]} { error "report.tcl: no $spef" }
foreach corner $::env(CORNERS) {
  read_spef -corner $corner $spef
}

set ::clock_tree_built 1
source $::env(TSENSE_SDC)

set out [open $::env(FLOW_REPORT) w]

# slack at each corner, every check type
foreach corner $::env(CORNERS) {
  foreach {check side} {setup max hold min} {
    set slack [sta::worst_slack -corner $corner -$side]
    puts $out "slack $check $corner [format %.4f $slack]"
  }
}

# what check_setup finds: unconstrained endpoints, unclocked registers, loops and the like
set check_file $::env(FLOW_REPORT).check_setup
set clean [check_setup -verbose > $check_file]
set channel [open $check_file]
set found [read $channel]
close $channel
set warnings 0
foreach {line count} [regexp -all -inline -line {^Warning: There (?:are|is) (\d+) } $found] {
  incr warnings $count
}
if {!$clean && !$warnings} { error "report.tcl: check_setup flagged problems that $check_file does not count" }
puts $out "check_setup_warnings $warnings"

# signal nets with two or more pins and no wire
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
  if {[$net getSigType] in {POWER GROUND}} continue
  if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} continue
  if {[$net getWire] eq "NULL"} { incr unrouted }
}
if {!$unrouted && ![design_is_routed -verbose]} {
  error "report.tcl: design_is_routed finds nets that the count above missed"
}
puts $out "unrouted_nets $unrouted"

puts $out "antenna_nets [check_antennas]"
puts $out "end"
close $out

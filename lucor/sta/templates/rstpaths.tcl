# The reset-from-a-port pipeline (lucor/designs/design.py, reset = "port"):
# the path through the launching flip-flop's clear arc (RESET_B->Q) into the
# capturing D, and the recovery/removal checks of the launching flip-flop's
# clear pin against the clock.
# vars: libs verilog top spef period slew edge stages start through endpoint
#       rec_pin in_delay launch out_dir
#   launch = {inst clock_pin q_pin} of the launching flip-flop
#   stages = {{inst from_pin to_pin} ...} along the clear path, in order
source [file join [file dirname [info script]] read_design.tcl]
# OpenSTA leaves preset/clear arcs out of timing paths unless asked
set sta_preset_clear_arcs_enabled 1
read_spef $spef
create_clock -name clk -period $period [get_ports clk]
set_propagated_clock [all_clocks]
set_input_transition $slew [get_ports {clk d_in rst_n}]
set_input_delay 0 -clock clk [get_ports d_in]
set_input_delay $in_delay -clock clk [get_ports $start]
set to_opt [expr {$edge eq "rise" ? "-rise_to" : "-fall_to"}]
set path [list -from $start -through $through $to_opt $endpoint -path_delay max]
# as OpenSTA times it: the slew at the launching Q is the worst over its arcs
# (CLK->Q's, slower than the clear's), carried down the path
report_checks {*}$path -format json -digits 6 > $out_dir/checks_clear.json
# like for like: the clear arc's own slew (the launching flip-flop's CLK->Q
# arc disabled, so no other arc's slew merges into Q)
set_disable_timing -from [lindex $launch 1] -to [lindex $launch 2] [get_cells [lindex $launch 0]]
report_checks {*}$path -format json -digits 6 > $out_dir/checks_clear_own.json
foreach s $stages {
  lassign $s inst from to
  puts "LUCOR_POINT clear:$inst"
  foreach e [get_timing_edges -from $inst/$from -to $inst/$to] {
    puts "LUCOR_COND [$e cond]"
  }
  report_dcalc -from $inst/$from -to $inst/$to -digits 6
  puts "LUCOR_END clear:$inst"
}
# (no write_path_spice: OpenSTA 3.1 crashes on a path through a clear arc;
# lucor/correlate/resetpaths.py writes the deck)
# the clear's release against the clock: recovery (max) and removal (min)
report_checks -to $rec_pin -path_delay max -format json -digits 6 > $out_dir/checks_recovery.json
report_checks -to $rec_pin -path_delay min -format json -digits 6 > $out_dir/checks_removal.json
puts "LUCOR_DONE"

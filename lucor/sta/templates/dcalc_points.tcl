# Off-grid check: OpenSTA's own delay calculation of a one-cell netlist at
# (input transition, load) points; one report_dcalc per point.
# vars: libs verilog top points = {{id inst from_port to_port from_pin to_pin slew load} ...}
source [file join [file dirname [info script]] read_design.tcl]
foreach p $points {
  lassign $p id inst from_port to_port from_pin to_pin slew load
  set_input_transition $slew [get_ports $from_port]
  set_load $load [get_ports $to_port]
  puts "LUCOR_POINT $id"
  # timing groups between the pins, in the order report_dcalc prints them
  foreach e [get_timing_edges -from $inst/$from_pin -to $inst/$to_pin] {
    puts "LUCOR_COND [$e cond]"
  }
  report_dcalc -from $inst/$from_pin -to $inst/$to_pin -digits 6
  puts "LUCOR_END $id"
}

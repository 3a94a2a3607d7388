# Block leakage per static state: case analysis on the primary inputs and on
# each flip-flop's Q (its stored state), then report_power.
# vars: libs verilog top states = {{{pin value} ...} ...}
source [file join [file dirname [info script]] read_design.tcl]
set i 0
foreach st $states {
  foreach pv $st {
    lassign $pv pin value
    if {[llength [get_ports -quiet $pin]]} {
      set_case_analysis $value [get_ports $pin]
    } else {
      set_case_analysis $value [get_pins $pin]
    }
  }
  puts "LUCOR_STATE $i"
  report_power -digits 6
  puts "LUCOR_END $i"
  incr i
}

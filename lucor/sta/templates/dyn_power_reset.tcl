# Dynamic power of the reset pipeline (rstpipe<N>): the clock at the stated
# period, d_in held at 1, the clear pulsing on rst_n; activities (transitions
# per clock period) and duties set per port and per flip-flop output;
# OpenSTA propagates them through the inverters.  Power per instance.
# vars: libs verilog top period slew activities = {{kind name activity duty} ...}
#   kind: port | pin
source [file join [file dirname [info script]] read_design.tcl]
create_clock -name clk -period $period [get_ports clk]
set_propagated_clock [all_clocks]
set_input_transition $slew [get_ports {clk d_in rst_n}]
set_input_delay 0 -clock clk [get_ports {d_in rst_n}]
foreach a $activities {
  lassign $a kind name activity duty
  if {$kind eq "port"} {
    set_power_activity -input_ports [get_ports $name] -activity $activity -duty $duty
  } else {
    set_power_activity -pins [get_pins $name] -activity $activity -duty $duty
  }
}
puts "LUCOR_POWER"
report_power -instances [get_cells *] -digits 6
puts "LUCOR_END"

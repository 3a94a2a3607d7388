# Dynamic power of the pipeline block: clock at the stated period,
# activity (transitions per clock period) and duty set on the data input
# and on the flip-flop outputs; OpenSTA propagates them through the
# inverters.  Power per instance (internal + switching of the nets each
# drives + leakage).
# vars: libs verilog top period slew activity duty flop_q
source [file join [file dirname [info script]] read_design.tcl]
create_clock -name clk -period $period [get_ports clk]
set_propagated_clock [all_clocks]
set_input_transition $slew [get_ports {clk d_in}]
set_input_delay 0 -clock clk [get_ports d_in]
set_power_activity -input_ports [get_ports d_in] -activity $activity -duty $duty
set_power_activity -pins [get_pins $flop_q] -activity $activity -duty $duty
puts "LUCOR_POWER"
report_power -instances [get_cells *] -digits 6
puts "LUCOR_END"

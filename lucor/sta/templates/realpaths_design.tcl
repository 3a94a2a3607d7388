# Real-logic designs: the design read and constrained as both realpaths
# scripts time it (sourced by realpaths_list.tcl and realpaths_export.tcl).
# vars: libs verilog top spef clock period slew data_inputs
source [file join [file dirname [info script]] read_design.tcl]
read_spef $spef
create_clock -name clk -period $period [get_ports $clock]
# the clock's transition reaches the flip-flops through the clock net
set_propagated_clock [all_clocks]
set_input_transition $slew [all_inputs]
set_input_delay 0 -clock clk [get_ports $data_inputs]

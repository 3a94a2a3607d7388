# Real-logic designs: the design read and constrained as both realpaths
# scripts time it (sourced by realpaths_list.tcl and realpaths_export.tcl).
# vars: libs verilog top spef clock period slew data_inputs
#   optional: loads = {net capacitance ...}, each net's capacitance as a
#   lumped load (set_load, library units), with spef "" (no SPEF read)
source [file join [file dirname [info script]] read_design.tcl]
if {$spef ne ""} { read_spef $spef }
if {[info exists loads]} { foreach {net cap} $loads { set_load $cap [get_nets $net] } }
create_clock -name clk -period $period [get_ports $clock]
# the clock's transition reaches the flip-flops through the clock net
set_propagated_clock [all_clocks]
set_input_transition $slew [all_inputs]
set_input_delay 0 -clock clk [get_ports $data_inputs]

# A pipeline read and constrained as both pipeline scripts time it (sourced
# by paths.tcl and pocv_paths.tcl).
# vars: libs verilog top spef period slew  (spef "" for no parasitics)
#   optional: loads = {net capacitance ...}, each net's capacitance as a
#   lumped load (set_load, library units) where no SPEF is read
source [file join [file dirname [info script]] read_design.tcl]
if {$spef ne ""} { read_spef $spef }
if {[info exists loads]} { foreach {net cap} $loads { set_load $cap [get_nets $net] } }
create_clock -name clk -period $period [get_ports clk]
# the clock's transition reaches the flip-flops through the clock net (an
# ideal clock would give the CLK pins zero transition)
set_propagated_clock [all_clocks]
set_input_transition $slew [get_ports {clk d_in}]
set_input_delay 0 -clock clk [get_ports d_in]

# Disabled ring (en low): leakage per instance from report_power.
# vars: libs verilog top loop_value
source [file join [file dirname [info script]] read_design.tcl]
set_case_analysis 0 [get_ports en]
# the cut net carries the value the closed loop settles to
set_case_analysis $loop_value [get_ports loop_in]
puts "LUCOR_POWER"
report_power -instances [get_cells *] -digits 6
puts "LUCOR_END"

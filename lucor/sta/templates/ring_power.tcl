# Disabled ring (en low): leakage per instance from report_power.
# vars: libs verilog top loop_value
foreach lib $libs { read_liberty $lib }
read_verilog $verilog
link_design $top
set_case_analysis 0 [get_ports en]
# the cut net carries the value the closed loop settles to
set_case_analysis $loop_value [get_ports loop_in]
puts "LUCOR_POWER"
report_power -instances [get_cells *] -digits 6
puts "LUCOR_END"

# Real-logic designs: which paths to correlate (lucor/correlate/realpaths.py).
# vars: libs verilog top spef clock period slew data_inputs count port_search out_dir
source [file join [file dirname [info script]] realpaths_design.tcl]
# text with each pin's edge, transition and arrival (6 digits):
#  max, min  the worst path to each of the `count` worst setup / hold
#            endpoints, launched by a flip-flop
#  port_*    up to `port_search` paths from a data input port (several per
#            endpoint: the ones straight into D are dropped by Lucor)
set fields [list -format full -fields {slew input_pins} -digits 6]
report_checks -from [all_registers -clock_pins] -path_delay max -group_path_count $count {*}$fields \
  > $out_dir/list_max.txt
report_checks -from [all_registers -clock_pins] -path_delay min -group_path_count $count {*}$fields \
  > $out_dir/list_min.txt
foreach delay {max min} {
  report_checks -from [get_ports $data_inputs] -path_delay $delay -group_path_count $port_search \
    -endpoint_path_count 4 -unique_paths_to_endpoint {*}$fields > $out_dir/list_port_$delay.txt
}
puts "LUCOR_DONE"

# Real-logic designs: which paths to correlate (lucor/correlate/realpaths.py).
# vars: libs verilog top spef clock period slew data_inputs count port_search out_dir
foreach lib $libs { read_liberty $lib }
read_verilog $verilog
link_design $top
read_spef $spef
create_clock -name clk -period $period [get_ports $clock]
# the clock's transition reaches the flip-flops through the clock net
set_propagated_clock [all_clocks]
set_input_transition $slew [all_inputs]
set_input_delay 0 -clock clk [get_ports $data_inputs]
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

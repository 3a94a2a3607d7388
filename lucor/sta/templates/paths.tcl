# Pipeline path timing for correlation with ngspice.
# vars: libs verilog top spef period slew edges stages endpoint out_dir
#       shell_subckt models
#   stages = {{inst from_pin to_pin} ...} along the data path, in order
source [file join [file dirname [info script]] pipe_design.tcl]
foreach edge $edges {
  set to_opt [expr {$edge eq "rise" ? "-rise_to" : "-fall_to"}]
  # machine-readable path (arrival and slew per pin)
  report_checks $to_opt $endpoint -path_delay max -format json -digits 6 > $out_dir/checks_$edge.json
  # OpenSTA's delay calculation of every stage on the path
  foreach s $stages {
    lassign $s inst from to
    puts "LUCOR_POINT ${edge}:$inst"
    report_dcalc -from $inst/$from -to $inst/$to -digits 6
    puts "LUCOR_END ${edge}:$inst"
  }
  write_path_spice -path_args [list $to_opt $endpoint -path_delay max] \
    -spice_file $out_dir/path_$edge -lib_subckt_file $shell_subckt -model_file $models \
    -power VPWR -ground VGND -simulator ngspice
}
write_sdf -digits 6 -no_timestamp -no_version $out_dir/$top.sdf
puts "LUCOR_DONE"

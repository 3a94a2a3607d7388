# Real-logic designs: one chosen path at a time, timed and exported.
# vars: libs verilog top spef clock period slew data_inputs out_dir
#       shell_subckt models
#   paths = {{id delay from_opt from to_opt to stages throughs} ...}; delay max|min,
#   from_opt -from|-rise_from|-fall_from, to_opt -rise_to|-fall_to, stages = {{inst from_pin to_pin} ...},
#   throughs = {{-rise_through|-fall_through pin} ...} (each stage's input pin and edge)
source [file join [file dirname [info script]] realpaths_design.tcl]
foreach p $paths {
  lassign $p id delay from_opt from to_opt to stages throughs
  set args [list $from_opt $from]
  foreach t $throughs { lappend args {*}$t }
  lappend args $to_opt $to -path_delay $delay
  # the path as timed: each pin's edge, transition and arrival
  report_checks {*}$args -format full -fields {slew input_pins} -digits 6 > $out_dir/checks_$id.txt
  # OpenSTA's delay calculation of every stage: each timing group (its
  # `when`) with the input transition OpenSTA propagated to the pin
  foreach s $stages {
    lassign $s inst from_pin to_pin
    puts "LUCOR_POINT ${id}:$inst"
    foreach e [get_timing_edges -from $inst/$from_pin -to $inst/$to_pin] {
      puts "LUCOR_COND [$e cond]"
    }
    report_dcalc -$delay -from $inst/$from_pin -to $inst/$to_pin -digits 6
    puts "LUCOR_END ${id}:$inst"
  }
  write_path_spice -path_args $args -spice_file $out_dir/path_$id -lib_subckt_file $shell_subckt \
    -model_file $models -power VPWR -ground VGND -simulator ngspice
}
puts "LUCOR_DONE"

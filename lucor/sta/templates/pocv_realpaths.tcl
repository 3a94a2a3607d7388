# Real-logic paths in OpenSTA's statistical mode (LVF): each chosen path's
# arrival at its endpoint at several quantiles.  The mode is set before
# anything is timed (pocv_paths.tcl says why).
# vars: libs verilog top spef clock period slew data_inputs mode quantiles
#   paths = {{id delay from_opt from to_opt to} ...} as realpaths_export.tcl
sta::set_pocv_mode $mode
source [file join [file dirname [info script]] realpaths_design.tcl]
foreach p $paths {
  lassign $p id delay from_opt from to_opt to
  foreach q $quantiles {
    sta::set_pocv_quantile $q
    set pe [find_timing_paths $from_opt $from $to_opt $to -path_delay $delay]
    puts "LUCOR_POCV $id $q [$pe data_arrival_time]"
  }
}
puts "LUCOR_DONE"

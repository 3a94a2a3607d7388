# Pipeline paths in OpenSTA's statistical mode (LVF): the arrival at the
# capturing D at several quantiles, and the full report with its variation
# field.  The mode is set before anything is timed: switching it after a
# report made OpenSTA 3.1 crash (measured).
# vars: libs verilog top spef period slew edges endpoint mode quantiles
#   spef = the parasitics ("" for none)
#   quantiles = the sta_pocv_quantile values at which the arrival is printed
sta::set_pocv_mode $mode
source [file join [file dirname [info script]] pipe_design.tcl]
foreach edge $edges {
  set to_opt [expr {$edge eq "rise" ? "-rise_to" : "-fall_to"}]
  foreach q $quantiles {
    sta::set_pocv_quantile $q
    set pe [find_timing_paths $to_opt [get_pins $endpoint] -path_delay max]
    puts "LUCOR_POCV $edge $q [$pe data_arrival_time]"
  }
  puts "LUCOR_REPORT $edge"
  report_checks $to_opt $endpoint -path_delay max -digits 6 -fields {slew variation}
  puts "LUCOR_END $edge"
}
puts "LUCOR_DONE"

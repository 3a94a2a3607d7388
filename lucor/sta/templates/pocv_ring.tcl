# One lap of a ring oscillator in OpenSTA's statistical mode (LVF): the
# ring check's lap iteration (ring_lap.tcl) at quantile 0, then both laps at
# each quantile of `quantiles` with the converged entering transitions.
# vars: libs verilog top last_pin s0 rel_tol max_iter mode quantiles
sta::set_pocv_mode $mode
sta::set_pocv_quantile 0
source [file join [file dirname [info script]] ring_lap.tcl]
foreach q $quantiles {
  sta::set_pocv_quantile $q
  set lap_r [[find_timing_paths -unconstrained -rise_from [get_ports loop_in] -to [get_ports loop_out]] data_arrival_time]
  set lap_f [[find_timing_paths -unconstrained -fall_from [get_ports loop_in] -to [get_ports loop_out]] data_arrival_time]
  puts "LUCOR_LAP $q $lap_r $lap_f"
}
# each lap's stages with their variation (the sigma of every arc, as read)
foreach {edge from_opt} {rise -rise_from fall -fall_from} {
  puts "LUCOR_REPORT $edge"
  report_checks -unconstrained $from_opt [get_ports loop_in] -to [get_ports loop_out] -digits 6 -fields {slew variation}
  puts "LUCOR_END $edge"
}
puts "LUCOR_DONE"

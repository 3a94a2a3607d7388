# One lap of a ring oscillator with its loop cut at loop_in/loop_out.
# The transitions entering at the cut are iterated until they equal the
# transitions OpenSTA computes coming back round: a rising edge entering
# returns falling, so the next rising entry takes the returning rise
# transition (from the falling lap) and vice versa.  Stop when both change
# by no more than rel_tol (relative) in one iteration.
# vars: libs verilog top last_pin s0 rel_tol max_iter
source [file join [file dirname [info script]] read_design.tcl]
set_case_analysis 1 [get_ports en]
set s_r $s0
set s_f $s0
for {set i 0} {$i < $max_iter} {incr i} {
  set_input_transition -rise $s_r [get_ports loop_in]
  set_input_transition -fall $s_f [get_ports loop_in]
  # read each path end at once: a later search frees it
  set lap_r [[find_timing_paths -unconstrained -rise_from [get_ports loop_in] -to [get_ports loop_out]] data_arrival_time]
  set lap_f [[find_timing_paths -unconstrained -fall_from [get_ports loop_in] -to [get_ports loop_out]] data_arrival_time]
  set out_r [get_property [get_pins $last_pin] slew_max_rise]
  set out_f [get_property [get_pins $last_pin] slew_max_fall]
  puts "LUCOR_ITER $i $s_r $s_f $lap_r $lap_f $out_r $out_f"
  if {abs($out_r - $s_r) <= $rel_tol * $s_r && abs($out_f - $s_f) <= $rel_tol * $s_f} {
    puts "LUCOR_CONVERGED $i"
    break
  }
  set s_r $out_r
  set s_f $out_f
}

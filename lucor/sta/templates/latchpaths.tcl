# The latch pipeline (lucor/designs/latchpipe.py): the paths through the
# latch, with the clock's high phase `high` setting when the latch (enable:
# the inverted clock) opens against the data's arrival at its D.
# vars: libs verilog top spef period high slew edges latch_d endpoint stages point out_dir
#   stages = {{inst from_pin to_pin} ...} whose report_dcalc is printed
#   point  = report_dcalc's label (LUCOR_POINT <point>:<inst>)
source [file join [file dirname [info script]] read_design.tcl]
read_spef $spef
create_clock -name clk -period $period -waveform [list 0 $high] [get_ports clk]
set_propagated_clock [all_clocks]
set_input_transition $slew [get_ports {clk d_in}]
set_input_delay 0 -clock clk [get_ports d_in]
# each pin's edge, transition and arrival (6 digits), with the clock lines
# that say when the latch opens and how much time it borrows or is given
set fields [list -format full -fields {slew input_pins} -digits 6]
foreach edge $edges {
  set to_opt [expr {$edge eq "rise" ? "-rise_to" : "-fall_to"}]
  # the path into the latch's D (its setup check: the opening edge, time borrowed)
  report_checks $to_opt $latch_d -path_delay max {*}$fields > $out_dir/to_latch_$edge.txt
  # the path out of the latch into the capturing flip-flop (GATE->Q, or the
  # time given to the latch as startpoint and D->Q)
  report_checks $to_opt $endpoint -path_delay max {*}$fields > $out_dir/checks_$edge.txt
}
# OpenSTA's delay calculation of every stage (both edges of each arc)
foreach s $stages {
  lassign $s inst from to
  puts "LUCOR_POINT ${point}:$inst"
  report_dcalc -from $inst/$from -to $inst/$to -digits 6
  puts "LUCOR_END ${point}:$inst"
}
# the clock's phases against the library's min_pulse_width (the flip-flops'
# CLK high, the latch's GATE high): a violator fails the run
puts "LUCOR_PULSE_WIDTH"
report_check_types -min_pulse_width -violators
puts "LUCOR_PULSE_WIDTH_END"
puts "LUCOR_DONE"

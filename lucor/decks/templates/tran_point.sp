* --- point {{key}}: input transition {{slew}}, load {{load}}
* Two transients, each from the DC operating point of its starting input
* level (no history of the other edge in the cell's internal nodes): the
* input rises (edge 1), then, anew, the input falls (edge 2).  The first
* run's measurements are kept in shell variables (`set`, one value each),
* which `destroy all` leaves alone, and echoed with the second's at the end.
alter cload {{cload}}
{{breaks1}}
alter @vin[pulse] = [ {{v0}} {{v1}} {{td}} {{tramp}} {{tramp}} {{pw}} {{per}} ]
tran {{tstep}} {{tstop}}
meas tran y0_{{key}} find v(out) at={{t_before}}
meas tran y1_{{key}} find v(out) at={{t_end}}
meas tran d1_{{key}} trig v(in) val={{th_in1}} cross=1 targ v(out) val={{th_out1}} cross=1
meas tran s1_{{key}} trig v(out) val={{sl_lo1}} cross=1 targ v(out) val={{sl_hi1}} cross=1
meas tran q1_{{key}} integ i(vin) from={{td}} to={{t_end}}
meas tran e1_{{key}} integ i(vvpwr) from={{td}} to={{t_end}}
set y0v = $&y0_{{key}}
set y1v = $&y1_{{key}}
set d1v = $&d1_{{key}}
set s1v = $&s1_{{key}}
set q1v = $&q1_{{key}}
set e1v = $&e1_{{key}}
destroy all
{{breaks2}}
alter @vin[pulse] = [ {{v1}} {{v0}} {{td}} {{tramp}} {{tramp}} {{pw}} {{per}} ]
tran {{tstep}} {{tstop}}
meas tran y2_{{key}} find v(out) at={{t_before}}
meas tran y3_{{key}} find v(out) at={{t_end}}
meas tran d2_{{key}} trig v(in) val={{th_in2}} cross=1 targ v(out) val={{th_out2}} cross=1
meas tran s2_{{key}} trig v(out) val={{sl_lo2}} cross=1 targ v(out) val={{sl_hi2}} cross=1
meas tran q2_{{key}} integ i(vin) from={{td}} to={{t_end}}
meas tran e2_{{key}} integ i(vvpwr) from={{td}} to={{t_end}}
* fields: y0 y1 d1 s1 d2 s2 q1 q2 e1 e2 y2 y3 (combinational.FIELDS)
echo "LUCOR {{key}} $y0v $y1v $d1v $s1v $&d2_{{key}} $&s2_{{key}} $q1v $&q2_{{key}} $e1v $&e2_{{key}} $&y2_{{key}} $&y3_{{key}}"
rusage time
destroy all

* --- point {{key}}: input transition {{slew}}, load {{load}}
* Two transients, each from the DC operating point of its starting input
* level (no history of the other edge in the cell's internal nodes): the
* input rises (edge 1), then, anew, the input falls (edge 2).  Each run's
* measurements are kept in shell variables (`set`), which `destroy all`
* leaves alone, and echoed together at the end.
alter cload {{cload}}
{{breaks1}}
alter @vin[pulse] = [ {{v0}} {{v1}} {{td}} {{tramp}} {{tramp}} {{pw}} {{per}} ]
tran {{tstep}} {{tstop}}
meas tran y0 find v(out) at={{t_before}}
meas tran y1 find v(out) at={{t_end}}
meas tran d1 trig v(in) val={{th_in1}} cross=1 targ v(out) val={{th_out1}} cross=1
meas tran s1 trig v(out) val={{sl_lo1}} cross=1 targ v(out) val={{sl_hi1}} cross=1
meas tran q1 integ i(vin) from={{td}} to={{t_end}}
meas tran e1 integ i(vvpwr) from={{td}} to={{t_end}}
set run1 = "$&y0 $&y1 $&d1 $&s1"
set run1q = "$&q1 $&e1"
destroy all
{{breaks2}}
alter @vin[pulse] = [ {{v1}} {{v0}} {{td}} {{tramp}} {{tramp}} {{pw}} {{per}} ]
tran {{tstep}} {{tstop}}
meas tran y2 find v(out) at={{t_before}}
meas tran y3 find v(out) at={{t_end}}
meas tran d2 trig v(in) val={{th_in2}} cross=1 targ v(out) val={{th_out2}} cross=1
meas tran s2 trig v(out) val={{sl_lo2}} cross=1 targ v(out) val={{sl_hi2}} cross=1
meas tran q2 integ i(vin) from={{td}} to={{t_end}}
meas tran e2 integ i(vvpwr) from={{td}} to={{t_end}}
* fields: y0 y1 d1 s1 d2 s2 q1 q2 e1 e2 y2 y3 (combinational.FIELDS)
echo "LUCOR {{key}} $run1 $&d2 $&s2 $run1q[1] $&q2 $run1q[2] $&e2 $&y2 $&y3"
rusage time
destroy all

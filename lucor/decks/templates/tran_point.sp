* --- point {{key}}: input transition {{slew}}, load {{load}}
alter @vin[pulse] = [ {{v0}} {{v1}} {{td}} {{tramp}} {{tramp}} {{pw}} {{per}} ]
alter cload {{cload}}
tran {{tstep}} {{tstop}}
meas tran y0_{{key}} find v(out) at={{t_before}}
meas tran y1_{{key}} find v(out) at={{t_after}}
meas tran d1_{{key}} trig v(in) val={{th_in1}} cross=1 targ v(out) val={{th_out1}} cross=1
meas tran s1_{{key}} trig v(out) val={{sl_lo1}} cross=1 targ v(out) val={{sl_hi1}} cross=1
meas tran d2_{{key}} trig v(in) val={{th_in2}} cross=2 targ v(out) val={{th_out2}} cross=2
meas tran s2_{{key}} trig v(out) val={{sl_lo2}} cross=2 targ v(out) val={{sl_hi2}} cross=2
meas tran q1_{{key}} integ i(vin) from={{td}} to={{t_after}}
meas tran q2_{{key}} integ i(vin) from={{t_after}} to={{tstop}}
meas tran e1_{{key}} integ i(vvpwr) from={{td}} to={{t_after}}
meas tran e2_{{key}} integ i(vvpwr) from={{t_after}} to={{tstop}}
echo "LUCOR {{key}} $&y0_{{key}} $&y1_{{key}} $&d1_{{key}} $&s1_{{key}} $&d2_{{key}} $&s2_{{key}} $&q1_{{key}} $&q2_{{key}} $&e1_{{key}} $&e2_{{key}}"
rusage time
destroy all

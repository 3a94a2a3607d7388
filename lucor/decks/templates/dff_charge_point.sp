* --- point {{key}}: input transition {{slew}}, static side {{label}}
alter @vin[pulse] = [ 0 {{vdd}} {{td}} {{tramp}} {{tramp}} {{pw}} {{per}} ]
{{breaks}}
tran {{tstep}} {{tstop}}
meas tran y0_{{key}} find v(q) at={{t_before}}
meas tran y1_{{key}} find v(q) at={{t_end}}
meas tran q1_{{key}} integ i(vin) from={{td}} to={{t_after}}
meas tran q2_{{key}} integ i(vin) from={{t_after}} to={{tstop}}
meas tran e1_{{key}} integ i(vvpwr) from={{td}} to={{t_after}}
meas tran e2_{{key}} integ i(vvpwr) from={{t_after}} to={{tstop}}
* D's charge up to the time its ramp crosses the delay threshold (the
* lumped capacitor that gives D's driver the same delay; combinational
* inputs: tran_charge_point.sp)
meas tran h1_{{key}} integ i(vin) from={{td}} to={{t_th1}}
meas tran h2_{{key}} integ i(vin) from={{t_after}} to={{t_th2}}
echo "LUCOR {{key}} $&y0_{{key}} $&y1_{{key}} $&q1_{{key}} $&q2_{{key}} $&e1_{{key}} $&e2_{{key}} $&h1_{{key}} $&h2_{{key}}"
rusage time
destroy all

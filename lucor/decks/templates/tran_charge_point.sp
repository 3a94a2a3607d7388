* --- point {{key}}: input transition {{slew}}, output load {{load}}, side inputs
* --- as the deck sets them (the output switching or held)
* Two transients, each from the DC operating point of its starting input
* level (tran_point.sp's rule): the input rises (edge 1), then, anew, falls
* (edge 2).  The pin's charge is taken up to the time the ramp crosses the
* delay threshold (the charge its driver has delivered when the net reaches
* the threshold: the lumped capacitor with the driver's same delay), between
* the ramp's crossings of the slew thresholds (the lumped capacitor with the
* driver's same transition), and over the whole edge.
{{breaks}}
alter cload {{cload}}
alter @vin[pulse] = [ 0 {{vdd}} {{td}} {{tramp}} {{tramp}} {{pw}} {{per}} ]
tran {{tstep}} {{tstop}}
meas tran y0_{{key}} find v(out) at={{t_before}}
meas tran y1_{{key}} find v(out) at={{t_end}}
meas tran h1_{{key}} integ i(vin) from={{td}} to={{t_th1}}
meas tran w1_{{key}} integ i(vin) from={{t_lo1}} to={{t_hi1}}
meas tran q1_{{key}} integ i(vin) from={{td}} to={{t_end}}
set y0v = $&y0_{{key}}
set y1v = $&y1_{{key}}
set h1v = $&h1_{{key}}
set w1v = $&w1_{{key}}
set q1v = $&q1_{{key}}
destroy all
alter @vin[pulse] = [ {{vdd}} 0 {{td}} {{tramp}} {{tramp}} {{pw}} {{per}} ]
tran {{tstep}} {{tstop}}
meas tran y2_{{key}} find v(out) at={{t_before}}
meas tran y3_{{key}} find v(out) at={{t_end}}
meas tran h2_{{key}} integ i(vin) from={{td}} to={{t_th2}}
meas tran w2_{{key}} integ i(vin) from={{t_lo2}} to={{t_hi2}}
meas tran q2_{{key}} integ i(vin) from={{td}} to={{t_end}}
* fields: y0 y1 h1 w1 q1 y2 y3 h2 w2 q2 (combinational.PIN_CHARGE_FIELDS)
echo "LUCOR {{key}} $y0v $y1v $h1v $w1v $q1v $&y2_{{key}} $&y3_{{key}} $&h2_{{key}} $&w2_{{key}} $&q2_{{key}}"
rusage time
destroy all

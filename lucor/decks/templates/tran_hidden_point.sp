* --- point {{key}}: input transition {{slew}} (output held by the side inputs)
alter @vin[pulse] = [ 0 {{vdd}} {{td}} {{tramp}} {{tramp}} {{pw}} {{per}} ]
alter cload {{cload}}
{{breaks}}
tran {{tstep}} {{tstop}}
meas tran y0_{{key}} find v(out) at={{t_before}}
meas tran y1_{{key}} find v(out) at={{t_after}}
meas tran e1_{{key}} integ i(vvpwr) from={{td}} to={{t_after}}
meas tran e2_{{key}} integ i(vvpwr) from={{t_after}} to={{tstop}}
* the input's charge on each edge, with the output held (the pin's load on
* its driver when the cell does not switch: min-analysis pin capacitance)
meas tran c1_{{key}} integ i(vin) from={{td}} to={{t_after}}
meas tran c2_{{key}} integ i(vin) from={{t_after}} to={{tstop}}
* fields: y0 y1 e1 e2 c1 c2 (combinational.HIDDEN_FIELDS)
echo "LUCOR {{key}} $&y0_{{key}} $&y1_{{key}} $&e1_{{key}} $&e2_{{key}} $&c1_{{key}} $&c2_{{key}}"
rusage time
destroy all

* --- point {{key}}: clock transition {{slew}}, Q held (D equals the stored value)
alter @vin[pulse] = [ {{v0}} {{v1}} {{td}} {{tramp}} {{tramp}} {{pw}} {{per}} ]
alter cload {{cload}}
{{breaks}}
tran {{tstep}} {{tstop}}
meas tran y0_{{key}} find v(q) at={{t_before}}
meas tran y1_{{key}} find v(q) at={{t_end}}
meas tran e1_{{key}} integ i(vvpwr) from={{td}} to={{t_after}}
meas tran e2_{{key}} integ i(vvpwr) from={{t_after}} to={{tstop}}
echo "LUCOR {{key}} $&y0_{{key}} $&y1_{{key}} $&e1_{{key}} $&e2_{{key}}"
rusage time
destroy all

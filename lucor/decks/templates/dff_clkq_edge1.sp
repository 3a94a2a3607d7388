* --- point {{key}}: input transition {{slew}}, load {{load}}, swing {{v0}} -> {{v1}} of VDD {{vdd}}
* --- the first edge alone (the edge-refined run of dff_clkq_point.sp): the
* --- same source, load and breakpoints, the transient stopped {{t_margin}} s after
* --- the first edge's window; the second edge's fields stay the first run's
alter @vin[pulse] = [ {{v0}} {{v1}} {{td}} {{tramp}} {{tramp}} {{pw}} {{per}} ]
alter cload {{cload}}
{{breaks}}
tran {{tstep}} {{tstop}}
meas tran y0_{{key}} find v(q) at={{t_before}}
meas tran y1_{{key}} find v(q) at={{t_after}}
meas tran d1_{{key}} trig v(in) val={{th_in}} {{in_dir}}=1 targ v(q) val={{th_out}} cross=1
meas tran s1_{{key}} trig v(q) val={{sl_lo}} cross=1 targ v(q) val={{sl_hi}} cross=1
meas tran q1_{{key}} integ i(vin) from={{td}} to={{t_after}}
meas tran e1_{{key}} integ i(vvpwr) from={{td}} to={{t_after}}
echo "LUCOR {{key}} $&y0_{{key}} $&y1_{{key}} $&d1_{{key}} $&s1_{{key}} $&q1_{{key}} $&e1_{{key}}"
rusage time
destroy all

* --- point {{key}}: input transition {{slew}}, load {{load}}, one edge alone
* The edge-refined run of tran_point.sp for a point where only one of its
* two edges asks for a finer step: that edge's transient (the input
* {{v0}} -> {{v1}} V), from its DC operating point, with the same load,
* breakpoints, source and stop time as it has in tran_point.sp.  The other
* edge's fields stay the ramp-rule run's (combinational.run_arc_decks).
alter cload {{cload}}
{{breaks}}
alter @vin[pulse] = [ {{v0}} {{v1}} {{td}} {{tramp}} {{tramp}} {{pw}} {{per}} ]
tran {{tstep}} {{tstop}}
meas tran ya_{{key}} find v(out) at={{t_before}}
meas tran yb_{{key}} find v(out) at={{t_end}}
meas tran d_{{key}} trig v(in) val={{th_in}} cross=1 targ v(out) val={{th_out}} cross=1
meas tran s_{{key}} trig v(out) val={{sl_lo}} cross=1 targ v(out) val={{sl_hi}} cross=1
meas tran q_{{key}} integ i(vin) from={{td}} to={{t_end}}
meas tran e_{{key}} integ i(vvpwr) from={{td}} to={{t_end}}
* fields: ya yb d s q e (combinational.EDGE_FIELDS; edge 1: y0 y1 d1 s1 q1 e1, edge 2: y2 y3 d2 s2 q2 e2)
echo "LUCOR {{key}} $&ya_{{key}} $&yb_{{key}} $&d_{{key}} $&s_{{key}} $&q_{{key}} $&e_{{key}}"
rusage time
destroy all

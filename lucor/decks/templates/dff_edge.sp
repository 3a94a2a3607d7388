* Lucor transient deck (sequential cell, one offset or pulse width): {{title}}
* Generated from lucor/decks/templates/dff_edge.sp.  Timeline: the stored
* state is set with .ic; the reference edge (the sampling clock edge, or the
* falling edge of a reset pulse), then a recovery edge with data long settled
* at the new value, so Q always ends at the new value and its last crossing
* always exists.  Every source is a PWL of driver-waveform ramps placed by the
* caller (lucor/characterise/sequential.py).

* --- models: the kit's combined library, section {{section}}
.include {{models}}
.temp {{temp}}
* Numerical settings: lucor/sim/numerics.py (EDGE) and the step cap EDGE_TMAX_S
* in lucor/characterise/sequential.py (off the PWL corners' lattice)
{{options}}

* --- cell under test (rendered from the cell table)
{{subckt}}

* --- supplies (voltage from the kit header's operating conditions)
VVPWR vpwr 0 {{vdd}}
VVGND vgnd 0 0

* --- clock, data (and the cell's other inputs)
{{sources}}

* --- device under test and its lumped output load
XDUT {{ports}}
CLOAD q 0 {{cload}}

* --- stored state before the sampling edge
{{ic}}

.control
tran {{tstep}} {{tstop}} 0 {{tmax}}
meas tran q0 find v(q) at={{t_before}}
meas tran q1 find v(q) at={{t_end}}
meas tran tc when v({{ref}})={{th_ref}} {{ref_dir}}=1
meas tran td when v({{con}})={{th_con}} cross={{con_cross}}
meas tran tq when v(q)={{th_q}} {{q_dir}}=LAST
* Q's {{pk_what}} value between the reference edge and the recovery edge
meas tran qpk {{pk}} v(q) from={{t_pk0}} to={{t_pk1}}
* differences taken here: echo prints 6 digits, 0.1 ps of an absolute time near 10 ns
let cq = tq - tc
let dq = tq - td
echo "LUCOR edge $&q0 $&q1 $&tc $&cq $&dq $&qpk"
rusage time
.endc
.end

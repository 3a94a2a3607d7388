* Lucor 5-stage FO4 inverter chain (Monte Carlo sample): {{title}}
* Generated from lucor/decks/templates/fo4_chain.sp.  A driver inverter
* (itself loaded FO4) shapes the input; stages 1-5 each drive the next stage
* plus three dummy inverters (the last drives four).  The chain stages have
* their own supply (VCHAIN) so the power is theirs alone.  Input: a square
* wave of period {{period}} s (one rise and one fall per period).

* --- models (per-sample file: .option seed, then the kit's section)
.include {{models}}
.temp {{temp}}
{{options}}

{{subckt}}

VVPWR vpwr 0 {{vdd}}
VCHAIN vchain 0 {{vdd}}
VVGND vgnd 0 0
VIN in 0 pulse(0 {{vdd}} {{td}} {{tr}} {{tr}} {{pw}} {{period}})

{{instances}}

.control
tran {{tstep}} {{tstop}}
* the 2nd rising input edge and the 2nd falling one: the chain has settled
meas tran dr trig v(a0) val={{th}} fall=2 targ v(a5) val={{th}} rise=2
meas tran df trig v(a0) val={{th}} rise=2 targ v(a5) val={{th}} fall=2
meas tran iavg avg i(vchain) from={{t1}} to={{t2}}
let p = -{{vdd}} * iavg
echo "LUCOR fo4 $&dr $&df $&p"
rusage time
.endc
.end

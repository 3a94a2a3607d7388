* Lucor dynamic-power deck: {{title}}
* Generated from lucor/decks/templates/dyn_power.sp.  The pipeline runs
* {{cycles}} clock cycles after {{warm}} warm-up cycles; data changes at
* mid-cycle with the stated activity.  Supply energy over the measured
* cycles / their duration = the block's average power from VPWR.

* --- models: the kit's combined library, section {{section}}
.include {{models}}
.temp {{temp}}
{{options}}

{{subckts}}

VVPWR vpwr 0 {{vdd}}
VVGND vgnd 0 0
VCLK clk 0 pulse(0 {{vdd}} {{t_clk}} {{tr}} {{tr}} {{pw}} {{period}})
VD d_in 0 pwl({{d_pwl}})

{{instances}}
* the launching flip-flop starts at the data's first value
.ic {{ic}}

.control
tran {{tstep}} {{tstop}}
meas tran iavg avg i(vvpwr) from={{t1}} to={{t2}}
let p = -{{vdd}} * iavg
echo "LUCOR power $&p"
rusage time
.endc
.end

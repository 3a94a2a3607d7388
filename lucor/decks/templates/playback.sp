* Lucor playback deck: {{title}}
* Template lucor/decks/templates/playback.sp (lucor/correlate/playback.py).
* The whole gate-level netlist at transistor level: every instance of the
* design as Lucor's cell netlist, every net as the SPEF's RC, the stimulus of
* the Verilog playback as PWL ramps of the header's driver waveform (50 % at
* the testbench's event times).  Every net's driver pin is written with
* wrdata and its 50 % crossings are measured in Python
* (lucor/verilog/measure.py).  The check family's numerical settings.
{{meta}}
* --- models and cells
.include "{{models}}"
.include "{{cells}}"
.temp {{temp}}
{{options}}

* --- supplies
VPWR vpwr 0 {{vdd}}
VGND vgnd 0 0

* --- stimulus: clock and data inputs
{{sources}}

* --- cell instances (pins on the SPEF's pin nodes)
{{instances}}

* --- parasitics (the SPEF's resistors and capacitors)
{{parasitics}}

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
tran {{tstep}} {{tstop}} 0 {{tmax}}
wrdata {{wavefile}} {{vectors}}
rusage time
.endc
.end

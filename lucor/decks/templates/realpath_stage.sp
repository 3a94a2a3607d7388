* Lucor real-path stage alone, lumped load: {{title}}
* Template lucor/decks/templates/realpath_stage.sp (lucor/correlate/realpaths.py).
* The cell OpenSTA timed, its side inputs in the state of the arc it used,
* its input pin driven by the header's driver waveform (linear ramp) of
* OpenSTA's input transition, its output loaded by one capacitor of the
* effective capacitance OpenSTA's delay calculation looked the table up at.
.include "{{models}}"
.include "{{cells}}"
.temp {{temp}}
{{options}}

* supplies
VPWR VPWR 0 {{vdd}}
VGND VGND 0 0

* the cell, side inputs held, input ramp, lumped load
{{instance}}
{{sides}}
{{ramp}}
CLOAD {{out}} 0 {{cload}}
{{ic}}

.control
tran {{tstep}} {{tstop}}
{{meas}}
echo "LUCOR path {{echo}}"
rusage time
.endc
.end

* Lucor design path deck: {{title}}
* Template lucor/decks/templates/design_path.sp (lucor/correlate/resetpaths.py).
* The whole pipeline at transistor level: every instance as Lucor's cell
* netlist, every net as the SPEF's RC; the path's start port driven by the
* header's driver waveform, every other input port held (OpenSTA 3.1's
* write_path_spice cannot export a path through a clear arc: it crashes).
* For one stage alone its input pin is cut from its net and driven by a ramp
* of OpenSTA's input transition instead.  The check family's settings.
* --- models and cells
.include "{{models}}"
.include "{{cells}}"
.temp {{temp}}
{{options}}

* --- supplies
VPWR vpwr 0 {{vdd}}
VGND vgnd 0 0

* --- sources
{{sources}}

* --- cell instances (pins on the SPEF's pin nodes)
{{instances}}

* --- parasitics (the SPEF's resistors and capacitors)
{{parasitics}}

* --- stored states
{{ic}}

.control
tran {{tstep}} {{tstop}}
{{meas}}
echo "LUCOR path {{echo}}"
rusage time
.endc
.end

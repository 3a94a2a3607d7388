* Lucor pin-capacitance check: {{title}}
* Template lucor/decks/templates/pincap_check.sp (lucor/correlate/pincap.py).
* A real driver (a cell of the library, its input a linear ramp of the
* header's driver waveform) charges one net: either a receiver's input pin
* (its side inputs held, its output loaded) or one lumped capacitor.  The
* lumped capacitor with the driver's same delay is the receiver's load as
* the driver sees it, against which the Liberty pin capacitance is checked.
.include "{{models}}"
.include "{{cells}}"
.temp {{temp}}
{{options}}

* supplies
VPWR VPWR 0 {{vdd}}
VGND VGND 0 0

* driver: input ramp, output on the net
{{ramp}}
{{driver}}

* the net's load: a receiver (through a 0 V probe) or a capacitor
{{load}}

.control
tran {{tstep}} {{tstop}}
{{meas}}
echo "LUCOR path {{echo}}"
rusage time
.endc
.end

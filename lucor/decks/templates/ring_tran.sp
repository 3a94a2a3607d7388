* Lucor ring-oscillator transient: {{title}}
* Generated from lucor/decks/templates/ring_tran.sp.  The closed loop starts
* from its enable-low operating point; EN rises at {{t_en}} s and the ring
* runs.  After {{skip}} rising crossings of {{node}} (settling) the next
* {{count}} are timed.  The amplitude after settling says whether it
* oscillates at all; crossing times are measured only if it does (else
* zeros are printed, and never read as a period).

* --- models: the kit's combined library, section {{section}}
.include {{models}}
.temp {{temp}}
{{options}}

* --- the cells (rendered from the cell table)
{{subckts}}

* --- supplies and enable
VVPWR vpwr 0 {{vdd}}
VVGND vgnd 0 0
VEN en 0 {{en_source}}

* --- the closed loop
{{instances}}
* the enable-low state of every node, a start for the operating point
.nodeset {{nodeset}}

.control
tran {{tstep}} {{tstop}}
meas tran vmax max v({{node}}) from={{t_settle}} to={{tstop}}
meas tran vmin min v({{node}}) from={{t_settle}} to={{tstop}}
echo "LUCOR amp $&vmax $&vmin"
let amp = vmax - vmin
if amp > {{min_amp}}
{{meas}}
echo "LUCOR cross {{echo}}"
else
echo "LUCOR cross {{zeros}}"
end
rusage time
.endc
.end

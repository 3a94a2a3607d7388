* Lucor transient deck: {{title}}
* Generated from lucor/decks/templates/tran_arc.sp; one ngspice session runs
* every point below, so the model load is paid once.

* --- models: the kit's combined library, section {{section}} (include file
* --- written by lucor from that section's own lines)
.include {{models}}
.temp {{temp}}
{{options}}

* --- cell under test (rendered from the cell table)
{{subckt}}

* --- supplies (voltage from the kit header's operating conditions)
VVPWR vpwr 0 {{vdd}}
VVGND vgnd 0 0

* --- static side inputs that sensitise the arc
{{side_sources}}

* --- switching input: the header's driver waveform is a linear ramp, so a
* --- PULSE whose edge is the full-swing time gives the tabulated 20-80 slew
VIN in 0 pulse(0 {{vdd}} 1n 1n 1n 1n 10n)

* --- device under test and its lumped output load
XDUT {{ports}}
CLOAD out 0 1f

* --- breakpoint sources, one per output edge: their PWL corners (altered
* --- per point) force time points across the edge where the step rule asks
VBRK1 brk1 0 pwl(0 0 1 0)
RBRK1 brk1 0 1e9
VBRK2 brk2 0 pwl(0 0 1 0)
RBRK2 brk2 0 1e9

.control
{{points}}
.endc
.end

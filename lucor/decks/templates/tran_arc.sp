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

* --- breakpoint sources, three per output edge: their PWL corners
* --- (altered per point) force time points across the edge where the step
* --- rule asks (three: ngspice ignores an alter of more than ~1000 values)
VBRK10 brk10 0 pwl(0 0 1 0)
VBRK11 brk11 0 pwl(0 0 1 0)
VBRK12 brk12 0 pwl(0 0 1 0)
VBRK20 brk20 0 pwl(0 0 1 0)
VBRK21 brk21 0 pwl(0 0 1 0)
VBRK22 brk22 0 pwl(0 0 1 0)
RBRK10 brk10 0 1e9
RBRK11 brk11 0 1e9
RBRK12 brk12 0 1e9
RBRK20 brk20 0 1e9
RBRK21 brk21 0 1e9
RBRK22 brk22 0 1e9

.control
{{points}}
.endc
.end

* Lucor transient deck (sequential cell): {{title}}
* Generated from lucor/decks/templates/dff_tran.sp; one ngspice session runs
* every point below, so the model load is paid once.  The stored state is
* set with .ic on the cell's state node; the clock (or data) source is a
* PULSE whose edges are the driver waveform's full-swing time.

* --- models: the kit's combined library, section {{section}}
.include {{models}}
.temp {{temp}}
{{options}}

* --- cell under test (rendered from the cell table)
{{subckt}}

* --- supplies (voltage from the kit header's operating conditions)
VVPWR vpwr 0 {{vdd}}
VVGND vgnd 0 0

* --- stimulus: static data/clock and the switching source VIN (altered per point)
{{sources}}

* --- device under test and its lumped output load
XDUT {{ports}}
CLOAD q 0 1f

* --- stored state before the first edge
{{ic}}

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

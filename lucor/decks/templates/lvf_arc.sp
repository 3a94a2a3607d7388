* Lucor LVF Monte Carlo deck: {{title}}
* Generated from lucor/decks/templates/lvf_arc.sp.  {{n}} copies of the cell,
* each its own mismatch draw (the kit's *_mm section draws per subcircuit
* instance; a multiplier m=k is written out as k instances so that k fingers
* draw k times), side by side on the one ideal input ramp and side sources,
* each with its own output node o<j> and load c<j>.  One ngspice session runs
* every point below; the draws are made once, when the netlist is expanded.

* --- models: per-sample file (.option seed, then the kit's {{section}}_mm section)
.include {{models}}
.temp {{temp}}
{{options}}

{{subckt}}

VVPWR vpwr 0 {{vdd}}
VVGND vgnd 0 0
{{side_sources}}
VIN in 0 pulse(0 {{vdd}} 1n 1n 1n 1n 10n)

{{instances}}

* --- breakpoint sources: their PWL corners, altered per edge, force time
* --- points across the window where the copies' output edges lie (vbrk1*)
* --- and across the input ramp (vbrk2*); six each (ngspice ignores an
* --- alter of more than ~1000 values)
VBRK10 brk10 0 pwl(0 0 1 0)
RBRK10 brk10 0 1e9
VBRK11 brk11 0 pwl(0 0 1 0)
RBRK11 brk11 0 1e9
VBRK12 brk12 0 pwl(0 0 1 0)
RBRK12 brk12 0 1e9
VBRK13 brk13 0 pwl(0 0 1 0)
RBRK13 brk13 0 1e9
VBRK14 brk14 0 pwl(0 0 1 0)
RBRK14 brk14 0 1e9
VBRK15 brk15 0 pwl(0 0 1 0)
RBRK15 brk15 0 1e9
VBRK20 brk20 0 pwl(0 0 1 0)
RBRK20 brk20 0 1e9
VBRK21 brk21 0 pwl(0 0 1 0)
RBRK21 brk21 0 1e9
VBRK22 brk22 0 pwl(0 0 1 0)
RBRK22 brk22 0 1e9
VBRK23 brk23 0 pwl(0 0 1 0)
RBRK23 brk23 0 1e9
VBRK24 brk24 0 pwl(0 0 1 0)
RBRK24 brk24 0 1e9
VBRK25 brk25 0 pwl(0 0 1 0)
RBRK25 brk25 0 1e9

.control
{{points}}
.endc
.end

* Lucor Monte Carlo independence deck: {{title}}
* Generated from lucor/decks/templates/mc_copies.sp.  {{copies}} identical
* INV x1 copies, each driven from one ideal ramp through its own resistor
* and loaded by its own capacitor: with the kit's mismatch models on, each
* copy's delay is its own draw.  Across decks (seeds) the copies' delays must
* be uncorrelated and their spread within a deck must match the spread of one
* copy across decks (lucor/correlate/mcpaths.py measures both).

* --- models (per-sample file: .option seed, then the kit's mismatch section)
.include {{models}}
.temp {{temp}}
{{options}}

{{subckt}}

VVPWR vpwr 0 {{vdd}}
VVGND vgnd 0 0
VIN in 0 pwl(0 0 {{t0}} 0 {{t1}} {{vdd}})

{{instances}}

.control
tran {{tstep}} {{tstop}}
{{meas}}
echo "LUCOR copies {{echo}}"
rusage time
.endc
.end

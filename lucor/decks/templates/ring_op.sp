* Lucor ring-oscillator operating point, enable low: {{title}}
* Generated from lucor/decks/templates/ring_op.sp.

* --- models: the kit's combined library, section {{section}}
.include {{models}}
.temp {{temp}}
{{options}}

{{subckts}}

VVPWR vpwr 0 {{vdd}}
VVGND vgnd 0 0
VEN en 0 0

{{instances}}
* the enable-low state of every node, a start for the operating point
.nodeset {{nodeset}}

.control
op
let isup = -i(vvpwr)
{{lets}}
echo "LUCOR op $&isup {{probes}}"
rusage time
.endc
.end

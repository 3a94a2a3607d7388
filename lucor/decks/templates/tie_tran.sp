* Lucor tie-cell deck: {{title}}
* The output starts at the rail opposite its constant (.ic, released at the
* start of each transient) and the cell restores it through the lumped load:
* the 20-80 time of that restoring edge is the tie cell's output transition
* (its load-grid rule, lucor/characterise/tie.py).

* --- models: the kit's combined library, section {{section}}
.include {{models}}
.temp {{temp}}
{{options}}

* --- cell under test (rendered from the cell table)
{{subckt}}

* --- supplies
VVPWR vpwr 0 {{vdd}}
VVGND vgnd 0 0

* --- device under test, its lumped output load, the output's starting level
XDUT {{ports}}
CLOAD out 0 1f
.ic v(out)={{v_start}}

.control
{{points}}
.endc
.end

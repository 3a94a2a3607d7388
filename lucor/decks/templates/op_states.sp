* Lucor operating-point deck: {{title}}
* Every input state of the cell in one ngspice session: DC truth table of
* the netlist and the supply current for leakage_power.

* --- models: the kit's combined library, section {{section}}
.include {{models}}
.temp {{temp}}
{{options}}

* --- cell under test
{{subckt}}

* --- supplies
VVPWR vpwr 0 {{vdd}}
VVGND vgnd 0 0

* --- input sources (values altered per state below)
{{sources}}

* --- device under test
XDUT {{ports}}
{{extra}}

.control
{{states}}
.endc
.end

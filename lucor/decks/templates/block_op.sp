* Lucor block operating-point deck: {{title}}
* Generated from lucor/decks/templates/block_op.sp.  One ngspice session
* loops over the static states: primary inputs are parameters of their
* sources, each flip-flop's stored state a parameter of .nodeset on its
* master and slave nodes; alterparam + reset re-evaluate them per state.

* --- models: the kit's combined library, section {{section}}
.include {{models}}
.temp {{temp}}
{{options}}

* --- the cells (rendered from the cell table)
{{subckts}}

* --- supplies
VVPWR vpwr 0 {{vdd}}
VVGND vgnd 0 0

* --- primary inputs and stored states (altered per state)
.param {{params}}
{{sources}}

* --- the block
{{instances}}
.nodeset {{nodesets}}

.control
{{states}}
.endc
.end

* --- appended by Lucor to OpenSTA's write_path_spice deck: {{title}}
* Template lucor/decks/templates/realpath_tail.sp (lucor/correlate/realpaths.py).
* The deck's own .tran/.print are removed and the side inputs of every
* path stage set to the state of the arc OpenSTA timed.  For a whole path
* the launching flip-flop's stored state is set (.ic) so its Q makes the
* path's edge at the first clock edge; for a stage in the path, the stages
* before it are removed and a ramp drives its input pin.
* The capturing flip-flop (absent from OpenSTA's stages) loads the
* endpoint, its clock held in the state the endpoint's check finds it in:
* low for setup (master transparent, just before the capturing edge),
* high for hold (just after the launching edge, master closed).
* the corner's temperature (OpenSTA's exported deck sets none: ngspice's
* default, 27 C, would stand for every corner)
.temp {{temp}}
{{options}}
{{ic}}
{{extra}}
{{capture}}
VCAP_PWR VCAP_PWR 0 {{vdd}}

.control
tran {{tstep}} {{tstop}}
{{meas}}
echo "LUCOR path {{echo}}"
rusage time
.endc
.end

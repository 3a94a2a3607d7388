* --- appended by Lucor to OpenSTA's write_path_spice deck: {{title}}
* Template lucor/decks/templates/path_tail.sp.  The deck's own .tran/.print
* are removed; for a whole path the launching flip-flop's stored state is
* set (.ic) so its Q makes the path's edge at the first clock edge; for one
* stage alone the stages before it are removed and a ramp drives its input.
* The capturing flip-flop (absent from OpenSTA's stages) is added as the last stage's load with its clock
* held low: the state in which a setup-critical arrival finds it (just
* before its capturing edge, master transparent) and in which its D pin
* capacitance was characterised.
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

* Lucor reference deck: <%title%>
* Family: lucor/reference (independent SPICE side of the sequential cells'
* leakage-per-state check).  Every instance below is a separate copy of the
* cell, one per state, with its own supply and static input sources; its
* stored state is steered by .nodeset.  One operating point of the whole
* deck; the currents and Q are written with wrdata and reduced in Python
* (lucor/reference/op.py); the line below is read by that code.
*@lucor-reference <%meta%>
.include <%models%>
.temp <%temp%>
<%options%>

<%subckt%>

<%instances%>
<%nodesets%>

.control
set wr_singlescale
set wr_vecnames
option numdgt=15
op
wrdata <%wavefile%> <%vectors%>
* ngspice's own analysis time, read by the runner (Result.sim_time)
rusage time
.endc
.end

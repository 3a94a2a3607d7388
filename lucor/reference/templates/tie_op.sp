* Lucor reference deck: <%title%>
* Family: lucor/reference (independent SPICE side of the tie cells' gate,
* lucor/gates/tie.py).  One copy of the tie cell with its own supply
* sources and nothing on its output; one operating point under the check
* settings.  The output's voltage and the supply current are written with
* wrdata and reduced in Python (lucor/reference/tie.py); the line below is
* read by that code.
*@lucor-reference <%meta%>
.include <%models%>
.temp <%temp%>
<%options%>

<%subckt%>

<%instance%>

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

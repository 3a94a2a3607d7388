* Lucor reference deck: <%title%>
* Family: lucor/reference (independent SPICE side of the tie cells' gate,
* lucor/gates/tie.py).  One copy of the tie cell with its own supply
* sources and its own load capacitor; its output starts at the rail
* opposite its constant (.ic, released at t = 0: a disturbed or
* powering-up net) and the cell restores it.  The output's waveform is
* written with wrdata and measured in Python (lucor/reference/tie.py); the
* line below is read by that code.
*@lucor-reference <%meta%>
.include <%models%>
.temp <%temp%>
<%options%>

<%subckt%>

<%instance%>
<%initial%>

.control
set wr_singlescale
set wr_vecnames
option numdgt=15
tran <%tmax%> <%tstop%> 0 <%tmax%>
wrdata <%wavefile%> <%vectors%>
* ngspice's own analysis time, read by the runner (Result.sim_time)
rusage time
.endc
.end

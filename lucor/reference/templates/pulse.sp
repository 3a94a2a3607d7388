* Lucor reference deck: <%title%>
* Family: lucor/reference (independent SPICE side of the pulse-width,
* recovery and removal checks).  Every instance below is a separate copy of
* the cell with its own pulse, static-input, supply and load sources; the
* stored state before the pulse is set by .ic.  Waveforms are written with
* wrdata and measured in Python (lucor/reference/pulse.py); the line below
* is read by that code.
*@lucor-reference <%meta%>
.include <%models%>
.temp <%temp%>
<%options%>

<%subckt%>

<%instances%>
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

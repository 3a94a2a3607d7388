* Tie-low: LO = 0.  A diode-connected PMOS (gate on its own drain, source
* on VPWR) holds node X at VPWR, so the output NMOS is held on and LO
* sits at VGND through it; no gate is tied to a rail, and LO is a drain.
.subckt {name} LO VPWR VGND
XMPD X X VPWR VPWR sky130_fd_pr__pfet_01v8 w={wp} l={lp}
XMNO LO X VGND VGND sky130_fd_pr__nfet_01v8 w={wn} l={ln}
.ends {name}

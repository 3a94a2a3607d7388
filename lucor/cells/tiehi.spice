* Tie-high: HI = 1.  A diode-connected NMOS (gate on its own drain, source
* on VGND) holds node X at ground, so the output PMOS is held on and HI
* sits at VPWR through it; no gate is tied to a rail, and HI is a drain.
.subckt {name} HI VPWR VGND
XMND X X VGND VGND sky130_fd_pr__nfet_01v8 w={wn} l={ln}
XMPO HI X VPWR VPWR sky130_fd_pr__pfet_01v8 w={wp} l={lp}
.ends {name}

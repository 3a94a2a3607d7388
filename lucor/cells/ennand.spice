* Enable NAND that closes the ring oscillator: Y = !(A & EN).
* EN sits at the bottom of the NMOS stack (it is static while the ring runs),
* A is nearest the output so the ring's switching input sees the faster arc.
.subckt {name} A EN Y VPWR VGND
XMPA Y A VPWR VPWR sky130_fd_pr__pfet_01v8 w={wp} l={lp}
XMPE Y EN VPWR VPWR sky130_fd_pr__pfet_01v8 w={wp} l={lp}
XMNA Y A n1 VGND sky130_fd_pr__nfet_01v8 w={wn} l={ln}
XMNE n1 EN VGND VGND sky130_fd_pr__nfet_01v8 w={wn} l={ln}
.ends {name}

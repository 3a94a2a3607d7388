* AND-OR-invert: Y = !((A1 & A2) | B1).
* Pull-down: A1-A2 series stack in parallel with B1.
* Pull-up: A1 || A2 in series with B1 (B1 at the output).
.subckt {name} A1 A2 B1 Y VPWR VGND
XMPA1 p1 A1 VPWR VPWR sky130_fd_pr__pfet_01v8 w={wp} l={lp}
XMPA2 p1 A2 VPWR VPWR sky130_fd_pr__pfet_01v8 w={wp} l={lp}
XMPB1 Y B1 p1 VPWR sky130_fd_pr__pfet_01v8 w={wp} l={lp}
XMNA1 Y A1 n1 VGND sky130_fd_pr__nfet_01v8 w={wn} l={ln}
XMNA2 n1 A2 VGND VGND sky130_fd_pr__nfet_01v8 w={wn} l={ln}
XMNB1 Y B1 VGND VGND sky130_fd_pr__nfet_01v8 w={wn} l={ln}
.ends {name}

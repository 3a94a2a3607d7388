* Two-input NAND: parallel PMOS pull-up, series NMOS pull-down (A nearest Y).
.subckt {name} A B Y VPWR VGND
XMPA Y A VPWR VPWR sky130_fd_pr__pfet_01v8 w={wp} l={lp} m={m}
XMPB Y B VPWR VPWR sky130_fd_pr__pfet_01v8 w={wp} l={lp} m={m}
XMNA Y A n1 VGND sky130_fd_pr__nfet_01v8 w={wn} l={ln} m={m}
XMNB n1 B VGND VGND sky130_fd_pr__nfet_01v8 w={wn} l={ln} m={m}
.ends {name}

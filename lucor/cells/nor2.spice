* Two-input NOR: series PMOS pull-up (A nearest Y), parallel NMOS pull-down.
.subckt {name} A B Y VPWR VGND
XMPB p1 B VPWR VPWR sky130_fd_pr__pfet_01v8 w={wp} l={lp} m={m}
XMPA Y A p1 VPWR sky130_fd_pr__pfet_01v8 w={wp} l={lp} m={m}
XMNA Y A VGND VGND sky130_fd_pr__nfet_01v8 w={wn} l={ln} m={m}
XMNB Y B VGND VGND sky130_fd_pr__nfet_01v8 w={wn} l={ln} m={m}
.ends {name}

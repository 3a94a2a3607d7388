* Static CMOS inverter.  Y = !A
.subckt {name} A Y VPWR VGND
XMP Y A VPWR VPWR sky130_fd_pr__pfet_01v8 w={wp} l={lp} m={m}
XMN Y A VGND VGND sky130_fd_pr__nfet_01v8 w={wn} l={ln} m={m}
.ends {name}

* Buffer: two static CMOS inverters.  Y = A
* (ABC's mapper in Yosys needs a buffer in the library to map at all.)
* m1: the input stage's multiplier, m: the output stage's (table.py's drive rule).
.subckt {name} A Y VPWR VGND
XMP1 X A VPWR VPWR sky130_fd_pr__pfet_01v8 w={wp1} l={lp} m={m1}
XMN1 X A VGND VGND sky130_fd_pr__nfet_01v8 w={wn1} l={ln} m={m1}
XMP2 Y X VPWR VPWR sky130_fd_pr__pfet_01v8 w={wp} l={lp} m={m}
XMN2 Y X VGND VGND sky130_fd_pr__nfet_01v8 w={wn} l={ln} m={m}
.ends {name}

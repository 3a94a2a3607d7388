* Buffer: two static CMOS inverters.  Y = A
* (ABC's mapper in Yosys needs a buffer in the library to map at all.)
.subckt {name} A Y VPWR VGND
XMP1 X A VPWR VPWR sky130_fd_pr__pfet_01v8 w={wp1} l={lp}
XMN1 X A VGND VGND sky130_fd_pr__nfet_01v8 w={wn1} l={ln}
XMP2 Y X VPWR VPWR sky130_fd_pr__pfet_01v8 w={wp} l={lp}
XMN2 Y X VGND VGND sky130_fd_pr__nfet_01v8 w={wn} l={ln}
.ends {name}

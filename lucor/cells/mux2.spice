* Transmission-gate 2:1 multiplexer: Y = S ? A1 : A0.
* Select inverter, two transmission gates onto node M, and a two-inverter
* output buffer so Y is driven and non-inverting.
.subckt {name} A0 A1 S Y VPWR VGND
* select inverter: SB = !S
XMPS SB S VPWR VPWR sky130_fd_pr__pfet_01v8 w={wp} l={lp}
XMNS SB S VGND VGND sky130_fd_pr__nfet_01v8 w={wn} l={ln}
* TG0 passes A0 when S=0
XMN0 M SB A0 VGND sky130_fd_pr__nfet_01v8 w={wn} l={ln}
XMP0 M S A0 VPWR sky130_fd_pr__pfet_01v8 w={wp} l={lp}
* TG1 passes A1 when S=1
XMN1 M S A1 VGND sky130_fd_pr__nfet_01v8 w={wn} l={ln}
XMP1 M SB A1 VPWR sky130_fd_pr__pfet_01v8 w={wp} l={lp}
* output buffer
XMPI MB M VPWR VPWR sky130_fd_pr__pfet_01v8 w={wp} l={lp}
XMNI MB M VGND VGND sky130_fd_pr__nfet_01v8 w={wn} l={ln}
XMPO Y MB VPWR VPWR sky130_fd_pr__pfet_01v8 w={wp} l={lp}
XMNO Y MB VGND VGND sky130_fd_pr__nfet_01v8 w={wn} l={ln}
.ends {name}

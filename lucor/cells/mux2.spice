* Transmission-gate 2:1 multiplexer: Y = S ? A1 : A0.
* Data inputs drive gates only: each data input is inverted (A0B, A1B),
* the transmission gates pass the inverted data onto node M, and one
* output inverter drives Y = !M, so Y is non-inverting.  A data input's
* driver sees a gate (a capacitance), never a transmission gate and the
* node behind it: an unbuffered TG input passes its driver's waveform and
* loads it through a resistance, which an NLDM table on a ramp into a
* lumped capacitor cannot express (measured in reports/realpaths.md:
* the mux2 stages' waveform part, median -12.4 %, and the mux4 hold
* paths at -17 %).  The kit's mux2_1 isolates its data inputs too.
.subckt {name} A0 A1 S Y VPWR VGND
* select inverter: SB = !S
XMPS SB S VPWR VPWR sky130_fd_pr__pfet_01v8 w={wp} l={lp}
XMNS SB S VGND VGND sky130_fd_pr__nfet_01v8 w={wn} l={ln}
* data input inverters
XMPA0 A0B A0 VPWR VPWR sky130_fd_pr__pfet_01v8 w={wp} l={lp}
XMNA0 A0B A0 VGND VGND sky130_fd_pr__nfet_01v8 w={wn} l={ln}
XMPA1 A1B A1 VPWR VPWR sky130_fd_pr__pfet_01v8 w={wp} l={lp}
XMNA1 A1B A1 VGND VGND sky130_fd_pr__nfet_01v8 w={wn} l={ln}
* TG0 passes A0B when S=0
XMN0 M SB A0B VGND sky130_fd_pr__nfet_01v8 w={wn} l={ln}
XMP0 M S A0B VPWR sky130_fd_pr__pfet_01v8 w={wp} l={lp}
* TG1 passes A1B when S=1
XMN1 M S A1B VGND sky130_fd_pr__nfet_01v8 w={wn} l={ln}
XMP1 M SB A1B VPWR sky130_fd_pr__pfet_01v8 w={wp} l={lp}
* output inverter (the x1 output devices)
XMPO Y M VPWR VPWR sky130_fd_pr__pfet_01v8 w={wpo} l={lp}
XMNO Y M VGND VGND sky130_fd_pr__nfet_01v8 w={wno} l={ln}
.ends {name}

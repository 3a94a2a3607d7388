* Transmission-gate master-slave positive-edge D flip-flop with an
* active-low asynchronous reset: Q = D captured on the rising edge of CLK;
* RESET_B low clears Q (and both latches) whatever the clock does.
* The flip-flop of dff.spice with reset devices in both latches' loops:
*   - the master inverter M -> MB is a NAND2(M, RESET_B): reset forces MB = 1,
*     which the (clock-high) master keeper turns into M = 0 and the
*     (clock-high) slave gate passes on to S;
*   - a p-device from VPWR to S gated by RESET_B forces S = 1 (Q = 0) in
*     either clock phase, and an n-device gated by RESET_B in series with the
*     slave keeper's pull-down stack cuts the keeper's hold on S = 0 while
*     RESET_B is low, so the reset never fights it; the keeper holds S = 1
*     after release.
*
* Internal nodes (reach them from a deck as v(<instance>.<node>)):
*   CLKB, CLKBB  local clock pair (!CLK, CLK)
*   M      master storage node (follows D while CLK is low)
*   MB     NAND(M, RESET_B): !M out of reset, 1 in reset
*   S      slave storage node, S = !IQ: the stored state (.ic / .nodeset:
*          v(S) = VDD for Q = 0, v(S) = 0 for Q = 1)
*   SB     !S = IQ; drives the slave keeper only
*   NM1    the NAND's stack mid-node; KM1 KM2 KS1 KS2 KS3 the keepers' stack nodes
* Sizing rule: every device as in dff.spice; the NAND's two series n-devices
* are twice the inverter's n-width (wnr = 2 wn, the series stack's rule), its
* RESET_B p-device the inverter's p-width, the reset p-device on S (wpr) the
* inverter's p-width, the keeper's RESET_B n-device the keeper's width.
* Without the keeper's RESET_B n-device the reset p-device had to overpower
* the keeper (two series wnk n-devices holding S low with CLK low): it did at
* tt (RESET_B->Q 310 ps at 0.01 ns / 1.22 fF) and ss, but not at ff_n40C_1v95,
* where a reset pulse of 3 ns left Q at 1 (measured).
.subckt {name} D CLK RESET_B Q VPWR VGND
* local clock pair
XMPC1 CLKB CLK VPWR VPWR sky130_fd_pr__pfet_01v8 w={wp} l={lp}
XMNC1 CLKB CLK VGND VGND sky130_fd_pr__nfet_01v8 w={wn} l={ln}
XMPC2 CLKBB CLKB VPWR VPWR sky130_fd_pr__pfet_01v8 w={wp} l={lp}
XMNC2 CLKBB CLKB VGND VGND sky130_fd_pr__nfet_01v8 w={wn} l={ln}
* master input gate D -> M, on while CLK low (n gate CLKB, p gate CLKBB)
XMNTM M CLKB D VGND sky130_fd_pr__nfet_01v8 w={wn} l={ln}
XMPTM M CLKBB D VPWR sky130_fd_pr__pfet_01v8 w={wp} l={lp}
* master NAND2(M, RESET_B) -> MB
XMPM MB M VPWR VPWR sky130_fd_pr__pfet_01v8 w={wp} l={lp}
XMPMR MB RESET_B VPWR VPWR sky130_fd_pr__pfet_01v8 w={wp} l={lp}
XMNM MB M NM1 VGND sky130_fd_pr__nfet_01v8 w={wnr} l={ln}
XMNMR NM1 RESET_B VGND VGND sky130_fd_pr__nfet_01v8 w={wnr} l={ln}
* master keeper MB -> M, on while CLK high (p gate CLKB, n gate CLKBB)
XMPKM1 KM1 MB VPWR VPWR sky130_fd_pr__pfet_01v8 w={wpk} l={lpk}
XMPKM2 M CLKB KM1 VPWR sky130_fd_pr__pfet_01v8 w={wpk} l={lpk}
XMNKM2 M CLKBB KM2 VGND sky130_fd_pr__nfet_01v8 w={wnk} l={lnk}
XMNKM1 KM2 MB VGND VGND sky130_fd_pr__nfet_01v8 w={wnk} l={lnk}
* slave input gate MB -> S, on while CLK high (n gate CLKBB, p gate CLKB)
XMNTS S CLKBB MB VGND sky130_fd_pr__nfet_01v8 w={wn} l={ln}
XMPTS S CLKB MB VPWR sky130_fd_pr__pfet_01v8 w={wp} l={lp}
* reset pull-up on the slave: S = 1 (Q = 0) while RESET_B is low
XMPSR S RESET_B VPWR VPWR sky130_fd_pr__pfet_01v8 w={wpr} l={lp}
* slave inverter S -> SB
XMPS SB S VPWR VPWR sky130_fd_pr__pfet_01v8 w={wp} l={lp}
XMNS SB S VGND VGND sky130_fd_pr__nfet_01v8 w={wn} l={ln}
* slave keeper SB -> S, on while CLK low (p gate CLKBB, n gate CLKB)
XMPKS1 KS1 SB VPWR VPWR sky130_fd_pr__pfet_01v8 w={wpk} l={lpk}
XMPKS2 S CLKBB KS1 VPWR sky130_fd_pr__pfet_01v8 w={wpk} l={lpk}
XMNKS2 S CLKB KS2 VGND sky130_fd_pr__nfet_01v8 w={wnk} l={lnk}
XMNKS1 KS2 SB KS3 VGND sky130_fd_pr__nfet_01v8 w={wnk} l={lnk}
XMNKSR KS3 RESET_B VGND VGND sky130_fd_pr__nfet_01v8 w={wnk} l={lnk}
* output inverter S -> Q
XMPO Q S VPWR VPWR sky130_fd_pr__pfet_01v8 w={wpo} l={lp}
XMNO Q S VGND VGND sky130_fd_pr__nfet_01v8 w={wno} l={ln}
.ends {name}

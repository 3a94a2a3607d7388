* Transmission-gate master-slave positive-edge D flip-flop.  Q = D captured
* on the rising edge of CLK (non-inverting).
*
* Internal nodes (reach them from a deck as v(<instance>.<node>)):
*   CLKB   local clock inverter output, !CLK
*   CLKBB  local clock buffer output, CLK (drives the gates, not the pin)
*   M      master storage node; follows D while CLK is low (master
*          transparent), held by the master keeper while CLK is high
*   MB     !M; drives the slave transmission gate
*   S      slave storage node, S = !IQ; follows MB while CLK is high
*          (slave transparent), held by the slave keeper while CLK is low.
*          This is the stored state: set it with .ic / .nodeset
*          (v(S) = VDD for Q = 0, v(S) = 0 for Q = 1).
*   SB     !S = IQ; drives the slave keeper only
*   keeper stack mid-nodes KM1 KM2 (master), KS1 KS2 (slave)
* Q is driven by its own inverter from S so the output load does not sit on
* the keeper loop.  Both keepers are clocked (interrupted) tri-state
* inverters, off while their latch is transparent, so no write contends.
.subckt {name} D CLK Q VPWR VGND
* local clock pair
XMPC1 CLKB CLK VPWR VPWR sky130_fd_pr__pfet_01v8 w={wp} l={lp}
XMNC1 CLKB CLK VGND VGND sky130_fd_pr__nfet_01v8 w={wn} l={ln}
XMPC2 CLKBB CLKB VPWR VPWR sky130_fd_pr__pfet_01v8 w={wp} l={lp}
XMNC2 CLKBB CLKB VGND VGND sky130_fd_pr__nfet_01v8 w={wn} l={ln}
* master input gate D -> M, on while CLK low (n gate CLKB, p gate CLKBB)
XMNTM M CLKB D VGND sky130_fd_pr__nfet_01v8 w={wn} l={ln}
XMPTM M CLKBB D VPWR sky130_fd_pr__pfet_01v8 w={wp} l={lp}
* master inverter M -> MB
XMPM MB M VPWR VPWR sky130_fd_pr__pfet_01v8 w={wp} l={lp}
XMNM MB M VGND VGND sky130_fd_pr__nfet_01v8 w={wn} l={ln}
* master keeper MB -> M, on while CLK high (p gate CLKB, n gate CLKBB)
XMPKM1 KM1 MB VPWR VPWR sky130_fd_pr__pfet_01v8 w={wpk} l={lpk}
XMPKM2 M CLKB KM1 VPWR sky130_fd_pr__pfet_01v8 w={wpk} l={lpk}
XMNKM2 M CLKBB KM2 VGND sky130_fd_pr__nfet_01v8 w={wnk} l={lnk}
XMNKM1 KM2 MB VGND VGND sky130_fd_pr__nfet_01v8 w={wnk} l={lnk}
* slave input gate MB -> S, on while CLK high (n gate CLKBB, p gate CLKB)
XMNTS S CLKBB MB VGND sky130_fd_pr__nfet_01v8 w={wn} l={ln}
XMPTS S CLKB MB VPWR sky130_fd_pr__pfet_01v8 w={wp} l={lp}
* slave inverter S -> SB
XMPS SB S VPWR VPWR sky130_fd_pr__pfet_01v8 w={wp} l={lp}
XMNS SB S VGND VGND sky130_fd_pr__nfet_01v8 w={wn} l={ln}
* slave keeper SB -> S, on while CLK low (p gate CLKBB, n gate CLKB)
XMPKS1 KS1 SB VPWR VPWR sky130_fd_pr__pfet_01v8 w={wpk} l={lpk}
XMPKS2 S CLKBB KS1 VPWR sky130_fd_pr__pfet_01v8 w={wpk} l={lpk}
XMNKS2 S CLKB KS2 VGND sky130_fd_pr__nfet_01v8 w={wnk} l={lnk}
XMNKS1 KS2 SB VGND VGND sky130_fd_pr__nfet_01v8 w={wnk} l={lnk}
* output inverter S -> Q
XMPO Q S VPWR VPWR sky130_fd_pr__pfet_01v8 w={wpo} l={lp}
XMNO Q S VGND VGND sky130_fd_pr__nfet_01v8 w={wno} l={ln}
.ends {name}

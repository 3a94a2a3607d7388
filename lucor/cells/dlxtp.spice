* Transmission-gate positive-level D latch: Q follows D while GATE is high
* (transparent) and holds the value D had when GATE fell (non-inverting).
* The master latch of dff.spice with its clock pair driven by GATE (the
* transmission gate on while the enable is high, not low) and the output
* inverter of dff.spice:
*
* Internal nodes (reach them from a deck as v(<instance>.<node>)):
*   GB     local enable inverter output, !GATE
*   GBB    local enable buffer output, GATE (drives the gates, not the pin)
*   M      storage node, M = IQ: follows D while GATE is high, held by the
*          keeper while GATE is low
*   S      !M = !IQ; drives the keeper and the output inverter.  The stored
*          state for a deck: .ic / .nodeset v(S) = VDD for Q = 0, v(S) = 0
*          for Q = 1 (the same convention as the flip-flops' slave node S)
*   keeper stack mid-nodes K1 (p side), K2 (n side)
* The keeper is a clocked (interrupted) tri-state inverter S -> M, off while
* the latch is transparent, so no write contends.  Q is driven by its own
* inverter from S, so the output load does not sit on the keeper loop.
.subckt {name} D GATE Q VPWR VGND
* local enable pair
XMPC1 GB GATE VPWR VPWR sky130_fd_pr__pfet_01v8 w={wp} l={lp}
XMNC1 GB GATE VGND VGND sky130_fd_pr__nfet_01v8 w={wn} l={ln}
XMPC2 GBB GB VPWR VPWR sky130_fd_pr__pfet_01v8 w={wp} l={lp}
XMNC2 GBB GB VGND VGND sky130_fd_pr__nfet_01v8 w={wn} l={ln}
* input gate D -> M, on while GATE high (n gate GBB, p gate GB)
XMNT M GBB D VGND sky130_fd_pr__nfet_01v8 w={wn} l={ln}
XMPT M GB D VPWR sky130_fd_pr__pfet_01v8 w={wp} l={lp}
* latch inverter M -> S
XMPM S M VPWR VPWR sky130_fd_pr__pfet_01v8 w={wp} l={lp}
XMNM S M VGND VGND sky130_fd_pr__nfet_01v8 w={wn} l={ln}
* keeper S -> M, on while GATE low (p gate GBB, n gate GB)
XMPK1 K1 S VPWR VPWR sky130_fd_pr__pfet_01v8 w={wpk} l={lpk}
XMPK2 M GBB K1 VPWR sky130_fd_pr__pfet_01v8 w={wpk} l={lpk}
XMNK2 M GB K2 VGND sky130_fd_pr__nfet_01v8 w={wnk} l={lnk}
XMNK1 K2 S VGND VGND sky130_fd_pr__nfet_01v8 w={wnk} l={lnk}
* output inverter S -> Q
XMPO Q S VPWR VPWR sky130_fd_pr__pfet_01v8 w={wpo} l={lp}
XMNO Q S VGND VGND sky130_fd_pr__nfet_01v8 w={wno} l={ln}
.ends {name}

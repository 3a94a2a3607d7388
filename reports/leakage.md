# Block leakage: OpenSTA report_power vs ngspice

Block: every Lucor cell (3 copies of each combinational cell, 4 flip-flops incl. a DFF -> 3 FO-2 inverters -> DFF pipeline), lucor/designs/block.py. 52 static states: all zeros, all ones and 50 drawn with a fixed seed (primary inputs and each flip-flop's stored Q). OpenSTA: case analysis on the inputs and on each flip-flop's Q, `report_power` leakage. ngspice: one operating point per state, all states in one session; every net's DC value checked against the logic.

Tolerance 5%. Worst |error| 0.00119% (state 21, inputs 0000100011111, stored 0010); median 0.00080%. The block's leakage is the sum of its cells' because every net sits within microvolts of a rail, so per-state Liberty values add up to the block's operating point.

![histogram](leakage.png)

| state | inputs | stored | sta_nW | spice_nW | err |
|---|---|---|---|---|---|
| 0 | 0000000000000 | 0000 | 12.99 | 12.99 | +0.00086% |
| 1 | 1111111111111 | 1111 | 12.92 | 12.92 | +0.00080% |
| 2 | 0100110101011 | 0110 | 13.42 | 13.42 | +0.00078% |
| 3 | 1110011011101 | 1100 | 15.05 | 15.05 | +0.00059% |
| 4 | 0111011100100 | 1010 | 13.63 | 13.63 | +0.00082% |
| 5 | 0001000011000 | 0111 | 10.94 | 10.94 | +0.00106% |
| 6 | 1110110110011 | 0010 | 12.83 | 12.83 | +0.00095% |
| 7 | 0011101101111 | 0100 | 14.26 | 14.26 | +0.00077% |
| 8 | 1010011011011 | 1100 | 15.36 | 15.36 | +0.00066% |
| 9 | 0011001000101 | 1100 | 14.04 | 14.04 | +0.00080% |
| 10 | 1100110000111 | 0000 | 15.36 | 15.36 | +0.00070% |
| 11 | 1100100100010 | 0010 | 12.6 | 12.6 | +0.00094% |

(first 12 of 52 states)

## Stack effect (NAND2, NOR2)

Predicted from the circuit before the check (highest first), then read from the Liberty:

- **lucor_nand2_1**: `A&B` 1.009 > `!A&B` 0.000222 > `A&!B` 0.0002092 > `!A&!B` 5.902e-05 (1nW) -- holds
- **lucor_nor2_1**: `A&!B` 0.5044 > `!A&B` 0.2129 > `A&B` 0.007205 > `!A&!B` 0.0004441 (1nW) -- holds

In these models an off NMOS leaks mostly through its drain junction, an off PMOS through its channel. So the NAND2 state with its middle node charged (A&!B) leaks more than the one with it discharged, and its two stacked NMOS (!A&!B) save little; the NOR2's two stacked PMOS (A&B) cut the channel current by the stack effect proper -- the middle node rises until the upper device has negative VGS and a body effect -- while the single off PMOS states differ by how much VDS (hence DIBL) the off device sees.


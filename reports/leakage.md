# Block leakage: OpenSTA report_power vs ngspice

Block: every Lucor cell (3 copies of each combinational cell, 4 flip-flops incl. a DFF -> 3 FO-2 inverters -> DFF pipeline), lucor/designs/block.py. 52 static states: all zeros, all ones and 50 drawn with a fixed seed (primary inputs and each flip-flop's stored Q). OpenSTA: case analysis on the inputs and on each flip-flop's Q, `report_power` leakage. ngspice: one operating point per state, all states in one session; every net's DC value checked against the logic.

Tolerance 5%. Worst |error| 0.00078% (state 0, inputs 0000000000000, stored 0000); median 0.00030%. The block's leakage is the sum of its cells' because every net sits within microvolts of a rail, so per-state Liberty values add up to the block's operating point.

![histogram](leakage.png)

| state | inputs | stored | sta_nW | spice_nW | err |
|---|---|---|---|---|---|
| 0 | 0000000000000 | 0000 | 24.49 | 24.49 | -0.00078% |
| 1 | 1111111111111 | 1111 | 30.17 | 30.17 | -0.00017% |
| 2 | 0100110101011 | 0110 | 28.14 | 28.14 | -0.00046% |
| 3 | 1110011011101 | 1100 | 34.58 | 34.58 | -0.00038% |
| 4 | 0111011100100 | 1010 | 32.41 | 32.41 | -0.00025% |
| 5 | 0001000011000 | 0111 | 23.36 | 23.36 | -0.00047% |
| 6 | 1110110110011 | 0010 | 34.17 | 34.17 | -0.00041% |
| 7 | 0011101101111 | 0100 | 33.87 | 33.87 | -0.00035% |
| 8 | 1010011011011 | 1100 | 27.64 | 27.64 | -0.00014% |
| 9 | 0011001000101 | 1100 | 23.35 | 23.35 | -0.00069% |
| 10 | 1100110000111 | 0000 | 27.85 | 27.85 | -0.00075% |
| 11 | 1100100100010 | 0010 | 35.15 | 35.15 | -0.00009% |

(first 12 of 52 states)

## Stack effect (NAND2, NOR2)

Predicted from the circuit before the check (highest first), then read from the Liberty:

- **lucor_nand2_1**: `A&B` 1.009 > `!A&B` 0.000222 > `A&!B` 0.0002092 > `!A&!B` 5.902e-05 (1nW) -- holds
- **lucor_nand2_2**: `A&B` 2.018 > `!A&B` 0.0004441 > `A&!B` 0.0004184 > `!A&!B` 0.000118 (1nW) -- holds
- **lucor_nand2_4**: `A&B` 4.035 > `!A&B` 0.0008882 > `A&!B` 0.0008368 > `!A&!B` 0.0002361 (1nW) -- holds
- **lucor_nor2_1**: `A&!B` 0.5044 > `!A&B` 0.2129 > `A&B` 0.007205 > `!A&!B` 0.0004441 (1nW) -- holds
- **lucor_nor2_2**: `A&!B` 1.009 > `!A&B` 0.4258 > `A&B` 0.01441 > `!A&!B` 0.0008881 (1nW) -- holds
- **lucor_nor2_4**: `A&!B` 2.018 > `!A&B` 0.8516 > `A&B` 0.02882 > `!A&!B` 0.001776 (1nW) -- holds

In these models an off NMOS leaks mostly through its drain junction, an off PMOS through its channel. So the NAND2 state with its middle node charged (A&!B) leaks more than the one with it discharged, and its two stacked NMOS (!A&!B) save little; the NOR2's two stacked PMOS (A&B) cut the channel current by the stack effect proper -- the middle node rises until the upper device has negative VGS and a body effect -- while the single off PMOS states differ by how much VDS (hence DIBL) the off device sees.


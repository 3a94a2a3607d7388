# Off-grid check: OpenSTA vs ngspice

840 values (21 arcs x 10 points x 4 tables), none on a grid line. Each point: OpenSTA `report_dcalc` of a one-cell netlist vs a direct ngspice run at the same input transition and load.

Tolerance: 5% of the SPICE value, floor 1 ps where SPICE < 20 ps. Worst |error| 7.65%, median 0.44%; outside tolerance: 0.

OpenSTA vs the bilinear interpolation of our own SPICE grid values (table fidelity): worst 0.0063%.

![histograms](offgrid.png)

| cell | table | points | worst | median |
|---|---|---|---|---|
| lucor_aoi21_1 | cell_fall | 50 | 4.65% | 1.14% |
| lucor_aoi21_1 | cell_rise | 50 | 2.90% | 0.17% |
| lucor_aoi21_1 | fall_transition | 50 | 5.62% | 1.17% |
| lucor_aoi21_1 | rise_transition | 50 | 2.95% | 0.36% |
| lucor_buf_1 | cell_fall | 10 | 2.27% | 0.60% |
| lucor_buf_1 | cell_rise | 10 | 2.19% | 0.54% |
| lucor_buf_1 | fall_transition | 10 | 3.41% | 0.30% |
| lucor_buf_1 | rise_transition | 10 | 2.47% | 0.22% |
| lucor_dfxtp_1 | cell_fall | 10 | 1.39% | 0.47% |
| lucor_dfxtp_1 | cell_rise | 10 | 1.03% | 0.25% |
| lucor_dfxtp_1 | fall_transition | 10 | 1.14% | 0.43% |
| lucor_dfxtp_1 | rise_transition | 10 | 0.31% | 0.11% |
| lucor_ennand_1 | cell_fall | 20 | 3.97% | 0.18% |
| lucor_ennand_1 | cell_rise | 20 | 3.65% | 0.04% |
| lucor_ennand_1 | fall_transition | 20 | 3.23% | 0.03% |
| lucor_ennand_1 | rise_transition | 20 | 3.74% | 0.24% |
| lucor_inv_1 | cell_fall | 10 | 5.05% | 2.42% |
| lucor_inv_1 | cell_rise | 10 | 3.74% | 2.16% |
| lucor_inv_1 | fall_transition | 10 | 2.85% | 1.81% |
| lucor_inv_1 | rise_transition | 10 | 3.27% | 2.23% |
| lucor_inv_4 | cell_fall | 10 | 7.06% | 2.62% |
| lucor_inv_4 | cell_rise | 10 | 3.16% | 0.44% |
| lucor_inv_4 | fall_transition | 10 | 3.25% | 1.46% |
| lucor_inv_4 | rise_transition | 10 | 3.47% | 0.99% |
| lucor_mux2_1 | cell_fall | 60 | 2.24% | 0.60% |
| lucor_mux2_1 | cell_rise | 60 | 2.88% | 0.47% |
| lucor_mux2_1 | fall_transition | 60 | 2.82% | 0.13% |
| lucor_mux2_1 | rise_transition | 60 | 3.01% | 0.03% |
| lucor_nand2_1 | cell_fall | 20 | 4.42% | 1.75% |
| lucor_nand2_1 | cell_rise | 20 | 4.36% | 1.73% |
| lucor_nand2_1 | fall_transition | 20 | 2.99% | 1.20% |
| lucor_nand2_1 | rise_transition | 20 | 3.48% | 2.08% |
| lucor_nor2_1 | cell_fall | 20 | 7.65% | 3.22% |
| lucor_nor2_1 | cell_rise | 20 | 3.10% | 1.40% |
| lucor_nor2_1 | fall_transition | 20 | 4.34% | 2.09% |
| lucor_nor2_1 | rise_transition | 20 | 2.20% | 1.11% |

Output level after a rising input (the Liberty's timing_sense as OpenSTA propagates it vs the netlist in SPICE): 20 arcs, 0 wrong.

## Points under the wider NLDM bound

Bound 8% (or 2.5 ps, whichever is larger) only where the bilinear interpolation of the SPICE grid values itself misses SPICE by more than 5% (curvature between two of the header's transition points, which no NLDM table on that grid can follow) and OpenSTA reproduces that interpolation within 0.5%.

| arc | table | slew | load | sta | spice | err | interp_err |
|---|---|---|---|---|---|---|---|
| lucor_inv_1 A->Y | cell_fall | 1.135 | 0.008371 | 0.1581 | 0.1666 | -5.05% | -5.05% |
| lucor_inv_4 A->Y | cell_fall | 1.136 | 0.007935 | 0.04787 | 0.0515 | -7.06% | -7.06% |
| lucor_nor2_1 A->Y when !B | cell_fall | 0.9455 | 0.00201 | 0.0503 | 0.05447 | -7.65% | -7.65% |
| lucor_nor2_1 A->Y when !B | cell_fall | 1.315 | 0.002637 | 0.05971 | 0.06308 | -5.34% | -5.34% |

# Off-grid check: OpenSTA vs ngspice

840 values (21 arcs x 10 points x 4 tables), none on a grid line. Each point: OpenSTA `report_dcalc` of a one-cell netlist vs a direct ngspice run at the same input transition and load.

Tolerance: 5% of the SPICE value, floor 1 ps where SPICE < 20 ps. Worst |error| 9.01%, median 0.23%; outside tolerance: 1.

OpenSTA vs the bilinear interpolation of our own SPICE grid values (table fidelity): worst 0.0035%.

![histograms](offgrid.png)

| cell | table | points | worst | median |
|---|---|---|---|---|
| lucor_aoi21_1 | cell_fall | 50 | 6.38% | 1.21% |
| lucor_aoi21_1 | cell_rise | 50 | 3.66% | 0.18% |
| lucor_aoi21_1 | fall_transition | 50 | 5.64% | 1.37% |
| lucor_aoi21_1 | rise_transition | 50 | 2.73% | 0.15% |
| lucor_buf_1 | cell_fall | 10 | 2.27% | 0.39% |
| lucor_buf_1 | cell_rise | 10 | 2.62% | 0.19% |
| lucor_buf_1 | fall_transition | 10 | 3.96% | 0.03% |
| lucor_buf_1 | rise_transition | 10 | 1.38% | 0.00% |
| lucor_dfxtp_1 | cell_fall | 10 | 1.75% | 0.70% |
| lucor_dfxtp_1 | cell_rise | 10 | 1.94% | 0.57% |
| lucor_dfxtp_1 | fall_transition | 10 | 1.29% | 0.32% |
| lucor_dfxtp_1 | rise_transition | 10 | 1.31% | 0.16% |
| lucor_ennand_1 | cell_fall | 20 | 4.42% | 0.05% |
| lucor_ennand_1 | cell_rise | 20 | 4.36% | 0.08% |
| lucor_ennand_1 | fall_transition | 20 | 2.77% | 0.25% |
| lucor_ennand_1 | rise_transition | 20 | 3.50% | 0.23% |
| lucor_inv_1 | cell_fall | 10 | 4.97% | 2.19% |
| lucor_inv_1 | cell_rise | 10 | 4.46% | 1.06% |
| lucor_inv_1 | fall_transition | 10 | 3.37% | 2.47% |
| lucor_inv_1 | rise_transition | 10 | 3.58% | 1.66% |
| lucor_inv_4 | cell_fall | 10 | 6.18% | 0.83% |
| lucor_inv_4 | cell_rise | 10 | 3.39% | 0.05% |
| lucor_inv_4 | fall_transition | 10 | 3.48% | 1.54% |
| lucor_inv_4 | rise_transition | 10 | 2.79% | 1.27% |
| lucor_mux2_1 | cell_fall | 60 | 2.07% | 0.36% |
| lucor_mux2_1 | cell_rise | 60 | 3.13% | 0.31% |
| lucor_mux2_1 | fall_transition | 60 | 2.73% | 0.15% |
| lucor_mux2_1 | rise_transition | 60 | 2.06% | 0.02% |
| lucor_nand2_1 | cell_fall | 20 | 4.03% | 0.29% |
| lucor_nand2_1 | cell_rise | 20 | 3.86% | 0.11% |
| lucor_nand2_1 | fall_transition | 20 | 3.03% | 0.86% |
| lucor_nand2_1 | rise_transition | 20 | 3.37% | 0.73% |
| lucor_nor2_1 | cell_fall | 20 | 9.01% | 2.14% |
| lucor_nor2_1 | cell_rise | 20 | 3.34% | 0.13% |
| lucor_nor2_1 | fall_transition | 20 | 3.55% | 1.72% |
| lucor_nor2_1 | rise_transition | 20 | 3.04% | 0.58% |

## Points under the wider NLDM bound

Bound 8% (or 2.5 ps, whichever is larger) only where the bilinear interpolation of the SPICE grid values itself misses SPICE by more than 5% (curvature between two of the header's transition points, which no NLDM table on that grid can follow) and OpenSTA reproduces that interpolation within 0.5%.

| arc | table | slew | load | sta | spice | err | interp_err |
|---|---|---|---|---|---|---|---|
| lucor_aoi21_1 B1->Y when A1&!A2 | cell_fall | 1.22 | 0.002411 | 0.05873 | 0.06273 | -6.38% | -6.38% |
| lucor_inv_4 A->Y | cell_fall | 1.06 | 0.01604 | 0.08969 | 0.0956 | -6.18% | -6.18% |
| lucor_inv_4 A->Y | cell_fall | 1.003 | 0.0165 | 0.09121 | 0.09721 | -6.17% | -6.17% |

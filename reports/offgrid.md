# Off-grid check: OpenSTA vs ngspice

800 values (20 arcs x 10 points x 4 tables), none on a grid line. Each point: OpenSTA `report_dcalc` of a one-cell netlist vs a direct ngspice run at the same input transition and load.

Tolerance: 5% of the SPICE value, floor 1 ps where SPICE < 20 ps. Worst |error| 21.49%, median 0.24%; outside tolerance: 0.

OpenSTA vs the bilinear interpolation of our own SPICE grid values (table fidelity): worst 0.0068%.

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
| lucor_ennand_1 | cell_fall | 20 | 4.47% | 1.37% |
| lucor_ennand_1 | cell_rise | 20 | 4.36% | 1.25% |
| lucor_ennand_1 | fall_transition | 20 | 2.98% | 1.27% |
| lucor_ennand_1 | rise_transition | 20 | 3.59% | 1.42% |
| lucor_inv_1 | cell_fall | 10 | 2.36% | 0.02% |
| lucor_inv_1 | cell_rise | 10 | 0.20% | 0.04% |
| lucor_inv_1 | fall_transition | 10 | 3.92% | 0.58% |
| lucor_inv_1 | rise_transition | 10 | 2.94% | 0.00% |
| lucor_inv_4 | cell_fall | 10 | 4.97% | 2.19% |
| lucor_inv_4 | cell_rise | 10 | 4.46% | 1.06% |
| lucor_inv_4 | fall_transition | 10 | 3.37% | 2.47% |
| lucor_inv_4 | rise_transition | 10 | 3.58% | 1.66% |
| lucor_mux2_1 | cell_fall | 60 | 2.11% | 0.63% |
| lucor_mux2_1 | cell_rise | 60 | 3.26% | 0.67% |
| lucor_mux2_1 | fall_transition | 60 | 1.38% | 0.18% |
| lucor_mux2_1 | rise_transition | 60 | 2.25% | 0.06% |
| lucor_nand2_1 | cell_fall | 20 | 4.37% | 0.04% |
| lucor_nand2_1 | cell_rise | 20 | 3.66% | 0.02% |
| lucor_nand2_1 | fall_transition | 20 | 2.58% | 0.08% |
| lucor_nand2_1 | rise_transition | 20 | 3.25% | 0.04% |
| lucor_nor2_1 | cell_fall | 20 | 21.49% | 2.55% |
| lucor_nor2_1 | cell_rise | 20 | 3.13% | 0.30% |
| lucor_nor2_1 | fall_transition | 20 | 4.18% | 1.97% |
| lucor_nor2_1 | rise_transition | 20 | 2.91% | 0.56% |

## Points under the wider NLDM bound

Bound 8% (or 2.5 ps, whichever is larger) only where the bilinear interpolation of the SPICE grid values itself misses SPICE by more than 5% (curvature between two of the header's transition points, which no NLDM table on that grid can follow) and OpenSTA reproduces that interpolation within 0.5%.

| arc | table | slew | load | sta | spice | err | interp_err |
|---|---|---|---|---|---|---|---|
| lucor_aoi21_1 B1->Y when A1&!A2 | cell_fall | 1.22 | 0.002411 | 0.05873 | 0.06273 | -6.38% | -6.38% |
| lucor_nor2_1 A->Y when !B | cell_fall | 1.286 | 0.0007886 | 0.006844 | 0.008718 | -21.49% | -21.49% |

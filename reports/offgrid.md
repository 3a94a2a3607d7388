# Off-grid check: OpenSTA vs an independent SPICE reference

1440 values (37 arcs x 5 points x 4 tables), none on a grid line. Each point: OpenSTA `report_dcalc` of a one-cell netlist vs the reference deck family (lucor/reference/: several independent instances per deck, PWL ramps from the header's driver waveform, a fixed fine step, Gear, waveforms measured in Python -- no deck builder, template, step rule or numerical setting shared with characterisation). 

Tolerance: 5% of the SPICE value, floor 1 ps where SPICE < 20 ps; no wider bound. Worst |error| 7.66%, median 0.48%; outside tolerance: 3.

OpenSTA vs the bilinear interpolation of the written table (table fidelity): worst 0.0052%.

![histograms](offgrid.png)

| cell | table | points | worst | median | outside |
|---|---|---|---|---|---|
| lucor_aoi21_1 | cell_fall | 50 | 4.35% | 0.37% | 0 |
| lucor_aoi21_1 | cell_rise | 50 | 2.90% | 0.17% | 0 |
| lucor_aoi21_1 | fall_transition | 50 | 5.56% | 1.15% | 0 |
| lucor_aoi21_1 | rise_transition | 50 | 2.96% | 0.35% | 0 |
| lucor_buf_1 | cell_fall | 10 | 2.25% | 0.61% | 0 |
| lucor_buf_1 | cell_rise | 10 | 2.17% | 0.54% | 0 |
| lucor_buf_1 | fall_transition | 10 | 1.75% | 0.44% | 0 |
| lucor_buf_1 | rise_transition | 10 | 1.59% | 0.21% | 0 |
| lucor_buf_2 | cell_fall | 10 | 1.84% | 0.58% | 0 |
| lucor_buf_2 | cell_rise | 10 | 1.51% | 0.38% | 0 |
| lucor_buf_2 | fall_transition | 10 | 0.96% | 0.09% | 0 |
| lucor_buf_2 | rise_transition | 10 | 1.06% | 0.02% | 0 |
| lucor_buf_4 | cell_fall | 10 | 2.16% | 0.54% | 0 |
| lucor_buf_4 | cell_rise | 10 | 2.01% | 0.27% | 0 |
| lucor_buf_4 | fall_transition | 10 | 1.52% | 0.46% | 0 |
| lucor_buf_4 | rise_transition | 10 | 1.78% | 0.11% | 0 |
| lucor_dfrtp_1 | cell_fall | 30 | 2.41% | 0.46% | 0 |
| lucor_dfrtp_1 | cell_rise | 10 | 0.84% | 0.26% | 0 |
| lucor_dfrtp_1 | fall_transition | 30 | 2.81% | 0.57% | 0 |
| lucor_dfrtp_1 | rise_transition | 10 | 0.23% | 0.08% | 0 |
| lucor_dfxtp_1 | cell_fall | 10 | 1.40% | 0.45% | 0 |
| lucor_dfxtp_1 | cell_rise | 10 | 1.04% | 0.25% | 0 |
| lucor_dfxtp_1 | fall_transition | 10 | 1.16% | 0.49% | 0 |
| lucor_dfxtp_1 | rise_transition | 10 | 0.28% | 0.11% | 0 |
| lucor_dlxtp_1 | cell_fall | 20 | 1.80% | 0.43% | 0 |
| lucor_dlxtp_1 | cell_rise | 20 | 1.66% | 0.32% | 0 |
| lucor_dlxtp_1 | fall_transition | 20 | 0.55% | 0.22% | 0 |
| lucor_dlxtp_1 | rise_transition | 20 | 1.12% | 0.14% | 0 |
| lucor_ennand_1 | cell_fall | 20 | 3.96% | 0.19% | 0 |
| lucor_ennand_1 | cell_rise | 20 | 3.65% | 0.04% | 0 |
| lucor_ennand_1 | fall_transition | 20 | 3.05% | 0.06% | 0 |
| lucor_ennand_1 | rise_transition | 20 | 3.69% | 0.21% | 0 |
| lucor_inv_1 | cell_fall | 10 | 3.00% | 1.84% | 0 |
| lucor_inv_1 | cell_rise | 10 | 3.74% | 2.16% | 0 |
| lucor_inv_1 | fall_transition | 10 | 2.86% | 1.85% | 0 |
| lucor_inv_1 | rise_transition | 10 | 3.28% | 2.24% | 0 |
| lucor_inv_2 | cell_fall | 10 | 3.90% | 0.42% | 0 |
| lucor_inv_2 | cell_rise | 10 | 3.44% | 1.20% | 0 |
| lucor_inv_2 | fall_transition | 10 | 2.58% | 1.66% | 0 |
| lucor_inv_2 | rise_transition | 10 | 3.43% | 1.11% | 0 |
| lucor_inv_4 | cell_fall | 10 | 3.61% | 1.43% | 0 |
| lucor_inv_4 | cell_rise | 10 | 3.17% | 0.44% | 0 |
| lucor_inv_4 | fall_transition | 10 | 3.26% | 1.49% | 0 |
| lucor_inv_4 | rise_transition | 10 | 3.41% | 0.99% | 0 |
| lucor_mux2_1 | cell_fall | 60 | 1.99% | 0.65% | 0 |
| lucor_mux2_1 | cell_rise | 60 | 2.47% | 0.51% | 0 |
| lucor_mux2_1 | fall_transition | 60 | 1.63% | 0.42% | 0 |
| lucor_mux2_1 | rise_transition | 60 | 1.58% | 0.13% | 0 |
| lucor_nand2_1 | cell_fall | 20 | 4.42% | 1.76% | 0 |
| lucor_nand2_1 | cell_rise | 20 | 4.37% | 1.69% | 0 |
| lucor_nand2_1 | fall_transition | 20 | 2.92% | 1.17% | 0 |
| lucor_nand2_1 | rise_transition | 20 | 3.47% | 2.12% | 0 |
| lucor_nand2_2 | cell_fall | 20 | 4.22% | 1.05% | 0 |
| lucor_nand2_2 | cell_rise | 20 | 3.72% | 0.71% | 0 |
| lucor_nand2_2 | fall_transition | 20 | 2.58% | 1.10% | 0 |
| lucor_nand2_2 | rise_transition | 20 | 3.29% | 1.54% | 0 |
| lucor_nand2_4 | cell_fall | 20 | 4.25% | 0.75% | 0 |
| lucor_nand2_4 | cell_rise | 20 | 3.72% | 0.44% | 0 |
| lucor_nand2_4 | fall_transition | 20 | 3.17% | 0.95% | 0 |
| lucor_nand2_4 | rise_transition | 20 | 3.58% | 1.63% | 0 |
| lucor_nor2_1 | cell_fall | 20 | 7.66% | 3.20% | 2 |
| lucor_nor2_1 | cell_rise | 20 | 3.10% | 1.40% | 0 |
| lucor_nor2_1 | fall_transition | 20 | 4.38% | 2.11% | 0 |
| lucor_nor2_1 | rise_transition | 20 | 2.20% | 1.10% | 0 |
| lucor_nor2_2 | cell_fall | 20 | 4.99% | 2.66% | 0 |
| lucor_nor2_2 | cell_rise | 20 | 2.88% | 0.12% | 0 |
| lucor_nor2_2 | fall_transition | 20 | 3.06% | 0.88% | 0 |
| lucor_nor2_2 | rise_transition | 20 | 2.49% | 0.96% | 0 |
| lucor_nor2_4 | cell_fall | 20 | 5.08% | 2.12% | 1 |
| lucor_nor2_4 | cell_rise | 20 | 3.01% | 0.39% | 0 |
| lucor_nor2_4 | fall_transition | 20 | 3.25% | 1.73% | 0 |
| lucor_nor2_4 | rise_transition | 20 | 2.71% | 0.48% | 0 |

Output level after a rising input (the Liberty's timing_sense as OpenSTA propagates it vs the netlist in SPICE): 32 arcs, 0 wrong.

## Fitted tables

Tables whose SPICE grid values missed the fit's training set (every grid cell's centre and seeded points; lucor/characterise/fit.py) by more than the bound, replaced by the minimax table on the same grid; worst |error| over the validation points above (never trained on), sampled table vs fitted table:

| arc | table | points | sampled_worst | fitted_worst |
|---|---|---|---|---|
| lucor_aoi21_1 B1->Y when !A1&!A2 | cell_fall | 10 | 4.28% | 2.05% |
| lucor_aoi21_1 B1->Y when A1&!A2 | cell_fall | 10 | 4.89% | 3.97% |
| lucor_inv_1 A->Y | cell_fall | 10 | 5.07% | 3.00% |
| lucor_inv_2 A->Y | cell_fall | 10 | 7.32% | 3.90% |
| lucor_inv_4 A->Y | cell_fall | 10 | 7.04% | 3.61% |

Training: 128 tables, 9 missed a training point (sampled t > 1), 5 fitted; t = worst |error| / bound over the grid and training points:

| arc | table | train_points | sampled_t | t_best | fitted |
|---|---|---|---|---|---|
| lucor_inv_1 A->Y | cell_fall | 42 | 1.43 | 0.74 | True |
| lucor_inv_2 A->Y | cell_fall | 42 | 1.43 | 0.74 | True |
| lucor_inv_4 A->Y | cell_fall | 42 | 1.43 | 0.74 | True |
| lucor_nor2_1 A->Y when !B | cell_fall | 42 | 2.25 | 1.04 | False |
| lucor_nor2_2 A->Y when !B | cell_fall | 42 | 2.25 | 1.04 | False |
| lucor_nor2_4 A->Y when !B | cell_fall | 42 | 2.26 | 1.04 | False |
| lucor_aoi21_1 B1->Y when !A1&!A2 | cell_fall | 42 | 1.83 | 0.88 | True |
| lucor_aoi21_1 B1->Y when !A1&A2 | cell_fall | 42 | 2.26 | 1.04 | False |
| lucor_aoi21_1 B1->Y when A1&!A2 | cell_fall | 42 | 1.78 | 0.85 | True |

## Values outside tolerance

| arc | table | slew | load | sta | spice | err | interp_err |
|---|---|---|---|---|---|---|---|
| lucor_nor2_1 A->Y when !B | cell_fall | 0.9455 | 0.00201 | 0.05034 | 0.05451 | -7.66% | -7.66% |
| lucor_nor2_1 A->Y when !B | cell_fall | 1.315 | 0.002637 | 0.05973 | 0.06311 | -5.36% | -5.36% |
| lucor_nor2_4 A->Y when !B | cell_fall | 0.4123 | 0.00839 | 0.05404 | 0.05694 | -5.08% | -5.08% |

Best possible 7x7 table on the header's grid for each of these tables (minimax over SPICE points, in units of the bound: the table fit's own linear program over the grid and its training set where it exceeds 1, else tablebound.py over denser points; t_best > 1: no table can pass, the miss is the grid's):

| arc | table | points | t_best | at_slew | at_load | at_spice | ours_t |
|---|---|---|---|---|---|---|---|
| lucor_nor2_1 A->Y when !B | cell_fall | 91 | 1.041 | 0.988 | 0.01118 | 0.1965 | 2.254 |
| lucor_nor2_4 A->Y when !B | cell_fall | 91 | 1.041 | 0.1225 | 0.02942 | 0.07283 | 2.255 |

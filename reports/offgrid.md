# Off-grid check: OpenSTA vs an independent SPICE reference

7924 values (37 arcs x 10 seeded points, and 1656 points, one inside each grid interval of every load index the arcs' tables use; 4 tables a point, 2 on a clear arc), none on a grid line. Each point: OpenSTA `report_dcalc` of a one-cell netlist vs the reference deck family (lucor/reference/: several independent instances per deck, PWL ramps from the header's driver waveform, a fixed fine step, Gear, waveforms measured in Python -- no deck builder, template, step rule or numerical setting shared with characterisation). The gate's points (seeds 2026 and 2027). Run: `python3 -m lucor.cli offgrid --corner tt_025C_1v80 --libs build/tt_025C_1v80/gates/candidate/lucor_tt_025C_1v80_candidate.lib` (`make offgrid`) on commit 218901f4a5d7, host vm.

Tolerance: 5% of the SPICE value, floor 1 ps where SPICE < 20 ps; no wider bound. Worst |error| 12.20%, median 0.50%; outside tolerance: 2.

OpenSTA vs the bilinear interpolation of the written table (table fidelity): worst 0.0075%.

![histograms](offgrid.png)

| cell | table | points | worst | median | outside |
|---|---|---|---|---|---|
| lucor_aoi21_1 | cell_fall | 338 | 9.47% | 0.63% | 0 |
| lucor_aoi21_1 | cell_rise | 338 | 4.00% | 0.28% | 0 |
| lucor_aoi21_1 | fall_transition | 338 | 5.61% | 1.48% | 0 |
| lucor_aoi21_1 | rise_transition | 338 | 4.11% | 0.64% | 0 |
| lucor_buf_1 | cell_fall | 46 | 2.25% | 0.69% | 0 |
| lucor_buf_1 | cell_rise | 46 | 2.99% | 0.41% | 0 |
| lucor_buf_1 | fall_transition | 46 | 2.35% | 0.28% | 0 |
| lucor_buf_1 | rise_transition | 46 | 2.43% | 0.09% | 0 |
| lucor_buf_2 | cell_fall | 46 | 2.40% | 0.52% | 0 |
| lucor_buf_2 | cell_rise | 46 | 3.00% | 0.37% | 0 |
| lucor_buf_2 | fall_transition | 46 | 2.88% | 0.30% | 0 |
| lucor_buf_2 | rise_transition | 46 | 2.17% | 0.13% | 0 |
| lucor_buf_4 | cell_fall | 46 | 2.24% | 0.52% | 0 |
| lucor_buf_4 | cell_rise | 46 | 2.99% | 0.42% | 0 |
| lucor_buf_4 | fall_transition | 46 | 2.83% | 0.38% | 0 |
| lucor_buf_4 | rise_transition | 46 | 2.62% | 0.16% | 0 |
| lucor_dfrtp_1 | cell_fall | 138 | 2.77% | 0.60% | 0 |
| lucor_dfrtp_1 | cell_rise | 46 | 1.70% | 0.31% | 0 |
| lucor_dfrtp_1 | fall_transition | 138 | 4.33% | 0.50% | 0 |
| lucor_dfrtp_1 | rise_transition | 46 | 0.28% | 0.15% | 0 |
| lucor_dfxtp_1 | cell_fall | 46 | 1.80% | 0.63% | 0 |
| lucor_dfxtp_1 | cell_rise | 46 | 2.00% | 0.30% | 0 |
| lucor_dfxtp_1 | fall_transition | 46 | 1.31% | 0.50% | 0 |
| lucor_dfxtp_1 | rise_transition | 46 | 0.31% | 0.12% | 0 |
| lucor_dlxtp_1 | cell_fall | 92 | 2.29% | 0.43% | 0 |
| lucor_dlxtp_1 | cell_rise | 92 | 2.85% | 0.40% | 0 |
| lucor_dlxtp_1 | fall_transition | 92 | 2.58% | 0.23% | 0 |
| lucor_dlxtp_1 | rise_transition | 92 | 2.38% | 0.08% | 0 |
| lucor_ennand_1 | cell_fall | 92 | 4.55% | 0.33% | 0 |
| lucor_ennand_1 | cell_rise | 92 | 3.70% | 0.09% | 0 |
| lucor_ennand_1 | fall_transition | 92 | 3.05% | 0.37% | 0 |
| lucor_ennand_1 | rise_transition | 92 | 3.69% | 0.53% | 0 |
| lucor_inv_1 | cell_fall | 82 | 2.65% | 0.61% | 0 |
| lucor_inv_1 | cell_rise | 82 | 4.62% | 0.58% | 0 |
| lucor_inv_1 | fall_transition | 82 | 3.58% | 1.52% | 0 |
| lucor_inv_1 | rise_transition | 82 | 3.73% | 1.63% | 0 |
| lucor_inv_2 | cell_fall | 82 | 3.56% | 0.09% | 0 |
| lucor_inv_2 | cell_rise | 82 | 3.49% | 0.34% | 0 |
| lucor_inv_2 | fall_transition | 82 | 4.63% | 1.79% | 0 |
| lucor_inv_2 | rise_transition | 82 | 3.56% | 1.17% | 0 |
| lucor_inv_4 | cell_fall | 82 | 3.78% | 0.46% | 0 |
| lucor_inv_4 | cell_rise | 82 | 4.39% | 0.21% | 0 |
| lucor_inv_4 | fall_transition | 82 | 4.33% | 1.49% | 0 |
| lucor_inv_4 | rise_transition | 82 | 3.76% | 1.32% | 0 |
| lucor_mux2_1 | cell_fall | 276 | 2.12% | 0.64% | 0 |
| lucor_mux2_1 | cell_rise | 276 | 2.81% | 0.44% | 0 |
| lucor_mux2_1 | fall_transition | 276 | 2.29% | 0.33% | 0 |
| lucor_mux2_1 | rise_transition | 276 | 2.83% | 0.13% | 0 |
| lucor_nand2_1 | cell_fall | 92 | 4.71% | 0.37% | 0 |
| lucor_nand2_1 | cell_rise | 92 | 4.37% | 0.15% | 0 |
| lucor_nand2_1 | fall_transition | 92 | 2.97% | 0.90% | 0 |
| lucor_nand2_1 | rise_transition | 92 | 3.69% | 1.47% | 0 |
| lucor_nand2_2 | cell_fall | 92 | 4.37% | 0.40% | 0 |
| lucor_nand2_2 | cell_rise | 92 | 4.03% | 0.14% | 0 |
| lucor_nand2_2 | fall_transition | 92 | 3.14% | 0.95% | 0 |
| lucor_nand2_2 | rise_transition | 92 | 3.78% | 1.24% | 0 |
| lucor_nand2_4 | cell_fall | 92 | 4.55% | 0.31% | 0 |
| lucor_nand2_4 | cell_rise | 92 | 4.38% | 0.12% | 0 |
| lucor_nand2_4 | fall_transition | 92 | 3.17% | 0.79% | 0 |
| lucor_nand2_4 | rise_transition | 92 | 3.58% | 1.10% | 0 |
| lucor_nor2_1 | cell_fall | 128 | 12.20% | 1.21% | 0 |
| lucor_nor2_1 | cell_rise | 128 | 3.53% | 0.38% | 0 |
| lucor_nor2_1 | fall_transition | 128 | 4.38% | 1.76% | 0 |
| lucor_nor2_1 | rise_transition | 128 | 3.52% | 0.89% | 0 |
| lucor_nor2_2 | cell_fall | 129 | 9.98% | 0.83% | 1 |
| lucor_nor2_2 | cell_rise | 129 | 3.59% | 0.26% | 0 |
| lucor_nor2_2 | fall_transition | 129 | 5.30% | 1.81% | 0 |
| lucor_nor2_2 | rise_transition | 129 | 4.03% | 0.78% | 0 |
| lucor_nor2_4 | cell_fall | 128 | 5.55% | 1.14% | 0 |
| lucor_nor2_4 | cell_rise | 128 | 3.59% | 0.30% | 0 |
| lucor_nor2_4 | fall_transition | 128 | 5.08% | 1.71% | 0 |
| lucor_nor2_4 | rise_transition | 128 | 5.07% | 0.64% | 1 |

Output level after a rising input (the Liberty's timing_sense as OpenSTA propagates it vs the netlist in SPICE): 32 arcs, 0 wrong.

## Fitted tables

Tables whose SPICE grid values missed the fit's training set (every grid cell's centre and seeded points; lucor/characterise/fit.py) by more than the bound, replaced by the minimax table on the same grid; worst |error| over the validation points above (never trained on), sampled table vs fitted table:

| arc | table | points | sampled_worst | fitted_worst |
|---|---|---|---|---|
| lucor_aoi21_1 B1->Y when !A1&!A2 | cell_fall | 82 | 8.48% | 4.45% |
| lucor_aoi21_1 B1->Y when !A1&A2 | cell_fall | 82 | 20.79% | 9.47% |
| lucor_aoi21_1 B1->Y when A1&!A2 | cell_fall | 82 | 11.72% | 6.42% |
| lucor_inv_1 A->Y | cell_fall | 82 | 5.51% | 2.65% |
| lucor_inv_2 A->Y | cell_fall | 82 | 6.13% | 3.56% |
| lucor_inv_4 A->Y | cell_fall | 82 | 6.12% | 3.78% |
| lucor_nor2_1 A->Y when !B | cell_fall | 82 | 25.83% | 12.20% |
| lucor_nor2_2 A->Y when !B | cell_fall | 83 | 16.09% | 9.98% |
| lucor_nor2_4 A->Y when !B | cell_fall | 82 | 10.82% | 5.55% |

Training: 128 tables, 9 missed a training point (sampled t > 1), 9 fitted; t = worst |error| / bound over the grid and training points:

| arc | table | train_points | sampled_t | t_best | fitted |
|---|---|---|---|---|---|
| lucor_inv_1 A->Y | cell_fall | 198 | 1.28 | 0.66 | True |
| lucor_inv_2 A->Y | cell_fall | 198 | 1.28 | 0.66 | True |
| lucor_inv_4 A->Y | cell_fall | 198 | 1.28 | 0.66 | True |
| lucor_nor2_1 A->Y when !B | cell_fall | 198 | 1.90 | 0.96 | True |
| lucor_nor2_2 A->Y when !B | cell_fall | 198 | 1.90 | 0.96 | True |
| lucor_nor2_4 A->Y when !B | cell_fall | 198 | 1.90 | 0.96 | True |
| lucor_aoi21_1 B1->Y when !A1&!A2 | cell_fall | 198 | 1.73 | 0.82 | True |
| lucor_aoi21_1 B1->Y when !A1&A2 | cell_fall | 198 | 1.90 | 0.96 | True |
| lucor_aoi21_1 B1->Y when A1&!A2 | cell_fall | 198 | 1.69 | 0.83 | True |

## Load indices

Tables whose SPICE values on the cell's rule grid missed a training point: 9 of 128; each got the load index chosen by the best-table figure (lucor/characterise/fit.py choose_loads); t_rule and t_chosen: that figure on the rule grid and on the chosen index (lp over the grid and training points, in units of the bound):

| arc | table | t_rule | t_chosen | fitted | loads |
|---|---|---|---|---|---|
| lucor_inv_1 A->Y | cell_fall | 0.739 | 0.659 | True | 0.001221 0.00213 0.00491 0.01132 0.02609 0.06014 0.1831 |
| lucor_inv_2 A->Y | cell_fall | 0.739 | 0.659 | True | 0.002441 0.00426 0.009819 0.02263 0.05217 0.1203 0.3662 |
| lucor_inv_4 A->Y | cell_fall | 0.739 | 0.659 | True | 0.004881 0.008517 0.01963 0.04525 0.1043 0.2404 0.7321 |
| lucor_nor2_1 A->Y when !B | cell_fall | 1.041 | 0.957 | True | 0.0006011 0.0007941 0.001049 0.002418 0.007362 0.02242 0.09017 |
| lucor_nor2_2 A->Y when !B | cell_fall | 1.040 | 0.957 | True | 0.001202 0.001588 0.002097 0.004834 0.01472 0.04482 0.1803 |
| lucor_nor2_4 A->Y when !B | cell_fall | 1.041 | 0.957 | True | 0.002402 0.003173 0.004191 0.00966 0.02942 0.08957 0.3603 |
| lucor_aoi21_1 B1->Y when !A1&!A2 | cell_fall | 0.876 | 0.821 | True | 0.000596 0.0007873 0.001374 0.003167 0.009644 0.02937 0.0894 |
| lucor_aoi21_1 B1->Y when !A1&A2 | cell_fall | 1.043 | 0.957 | True | 0.000596 0.0007873 0.00104 0.002398 0.0073 0.02223 0.0894 |
| lucor_aoi21_1 B1->Y when A1&!A2 | cell_fall | 0.849 | 0.832 | True | 0.000596 0.0007873 0.001374 0.003167 0.009644 0.02937 0.0894 |

## Values outside tolerance

| arc | table | slew | load | sta | spice | err | interp_err |
|---|---|---|---|---|---|---|---|
| lucor_nor2_2 A->Y when !B | cell_fall | 1.082 | 0.001277 | 0.0102 | 0.01133 | -9.98% | -9.98% |
| lucor_nor2_4 A->Y when !B | rise_transition | 0.09152 | 0.002508 | 0.04016 | 0.0423 | -5.07% | -5.07% |

Best possible 7x7 table on the header's grid for each of these tables (minimax over SPICE points, in units of the bound: the table fit's own linear program over the grid and its training set where it exceeds 1, else tablebound.py over denser points; t_best > 1: no table can pass, the miss is the grid's):

| arc | table | points | t_best | at_slew | at_load | at_spice | ours_t |
|---|---|---|---|---|---|---|---|
| lucor_nor2_2 A->Y when !B | cell_fall | 173 | 0.9229 | 0.2823 | 0.03393 | 0.1572 | 1.774 |
| lucor_nor2_4 A->Y when !B | rise_transition | 145 | 0.3778 | 0.1225 | 0.002402 | 0.04561 | 0.7416 |

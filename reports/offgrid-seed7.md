# Off-grid check: OpenSTA vs an independent SPICE reference

1440 values (37 arcs x 5 points x 4 tables), none on a grid line. Each point: OpenSTA `report_dcalc` of a one-cell netlist vs the reference deck family (lucor/reference/: several independent instances per deck, PWL ramps from the header's driver waveform, a fixed fine step, Gear, waveforms measured in Python -- no deck builder, template, step rule or numerical setting shared with characterisation). Points drawn with seed 7, not the gate's (2026): a score on a new draw, not the gate. Run: `python3 -m lucor.cli offgrid --seed 7 --corner tt_025C_1v80 --libs build/tt_025C_1v80/gates/candidate/lucor_tt_025C_1v80_candidate.lib` on commit 03a6291dbd39, host vm.

Tolerance: 5% of the SPICE value, floor 1 ps where SPICE < 20 ps; no wider bound. Worst |error| 15.57%, median 0.40%; outside tolerance: 0.

OpenSTA vs the bilinear interpolation of the written table (table fidelity): worst 0.0102%.

![histograms](offgrid-seed7.png)

| cell | table | points | worst | median | outside |
|---|---|---|---|---|---|
| lucor_aoi21_1 | cell_fall | 50 | 3.54% | 0.94% | 0 |
| lucor_aoi21_1 | cell_rise | 50 | 3.32% | 0.14% | 0 |
| lucor_aoi21_1 | fall_transition | 50 | 3.54% | 1.82% | 0 |
| lucor_aoi21_1 | rise_transition | 50 | 2.95% | 1.16% | 0 |
| lucor_buf_1 | cell_fall | 10 | 1.91% | 0.41% | 0 |
| lucor_buf_1 | cell_rise | 10 | 3.21% | 0.19% | 0 |
| lucor_buf_1 | fall_transition | 10 | 2.30% | 0.12% | 0 |
| lucor_buf_1 | rise_transition | 10 | 2.21% | 0.01% | 0 |
| lucor_buf_2 | cell_fall | 10 | 2.20% | 0.35% | 0 |
| lucor_buf_2 | cell_rise | 10 | 1.86% | 0.29% | 0 |
| lucor_buf_2 | fall_transition | 10 | 1.08% | 0.44% | 0 |
| lucor_buf_2 | rise_transition | 10 | 0.90% | 0.13% | 0 |
| lucor_buf_4 | cell_fall | 10 | 2.38% | 0.62% | 0 |
| lucor_buf_4 | cell_rise | 10 | 2.21% | 0.37% | 0 |
| lucor_buf_4 | fall_transition | 10 | 1.03% | 0.13% | 0 |
| lucor_buf_4 | rise_transition | 10 | 0.87% | 0.01% | 0 |
| lucor_dfrtp_1 | cell_fall | 30 | 2.40% | 0.66% | 0 |
| lucor_dfrtp_1 | cell_rise | 10 | 1.87% | 0.25% | 0 |
| lucor_dfrtp_1 | fall_transition | 30 | 1.99% | 0.55% | 0 |
| lucor_dfrtp_1 | rise_transition | 10 | 0.24% | 0.18% | 0 |
| lucor_dfxtp_1 | cell_fall | 10 | 1.41% | 0.71% | 0 |
| lucor_dfxtp_1 | cell_rise | 10 | 1.15% | 0.31% | 0 |
| lucor_dfxtp_1 | fall_transition | 10 | 1.34% | 0.22% | 0 |
| lucor_dfxtp_1 | rise_transition | 10 | 0.32% | 0.12% | 0 |
| lucor_dlxtp_1 | cell_fall | 20 | 2.14% | 0.55% | 0 |
| lucor_dlxtp_1 | cell_rise | 20 | 2.71% | 0.48% | 0 |
| lucor_dlxtp_1 | fall_transition | 20 | 2.48% | 0.29% | 0 |
| lucor_dlxtp_1 | rise_transition | 20 | 2.50% | 0.06% | 0 |
| lucor_ennand_1 | cell_fall | 20 | 3.83% | 0.11% | 0 |
| lucor_ennand_1 | cell_rise | 20 | 3.84% | 0.09% | 0 |
| lucor_ennand_1 | fall_transition | 20 | 2.84% | 0.39% | 0 |
| lucor_ennand_1 | rise_transition | 20 | 3.05% | 0.63% | 0 |
| lucor_inv_1 | cell_fall | 10 | 2.21% | 0.30% | 0 |
| lucor_inv_1 | cell_rise | 10 | 3.69% | 1.56% | 0 |
| lucor_inv_1 | fall_transition | 10 | 2.86% | 2.17% | 0 |
| lucor_inv_1 | rise_transition | 10 | 2.78% | 1.54% | 0 |
| lucor_inv_2 | cell_fall | 10 | 0.98% | 0.01% | 0 |
| lucor_inv_2 | cell_rise | 10 | 3.90% | 0.04% | 0 |
| lucor_inv_2 | fall_transition | 10 | 3.23% | 1.02% | 0 |
| lucor_inv_2 | rise_transition | 10 | 3.10% | 0.53% | 0 |
| lucor_inv_4 | cell_fall | 10 | 2.36% | 1.07% | 0 |
| lucor_inv_4 | cell_rise | 10 | 4.06% | 2.44% | 0 |
| lucor_inv_4 | fall_transition | 10 | 2.98% | 2.13% | 0 |
| lucor_inv_4 | rise_transition | 10 | 3.48% | 2.42% | 0 |
| lucor_mux2_1 | cell_fall | 60 | 1.95% | 0.56% | 0 |
| lucor_mux2_1 | cell_rise | 60 | 2.63% | 0.40% | 0 |
| lucor_mux2_1 | fall_transition | 60 | 1.73% | 0.34% | 0 |
| lucor_mux2_1 | rise_transition | 60 | 1.88% | 0.13% | 0 |
| lucor_nand2_1 | cell_fall | 20 | 3.76% | 1.88% | 0 |
| lucor_nand2_1 | cell_rise | 20 | 3.65% | 1.53% | 0 |
| lucor_nand2_1 | fall_transition | 20 | 2.60% | 0.59% | 0 |
| lucor_nand2_1 | rise_transition | 20 | 2.89% | 1.72% | 0 |
| lucor_nand2_2 | cell_fall | 20 | 4.26% | 0.13% | 0 |
| lucor_nand2_2 | cell_rise | 20 | 3.58% | 0.07% | 0 |
| lucor_nand2_2 | fall_transition | 20 | 3.22% | 0.37% | 0 |
| lucor_nand2_2 | rise_transition | 20 | 3.61% | 0.48% | 0 |
| lucor_nand2_4 | cell_fall | 20 | 4.37% | 0.52% | 0 |
| lucor_nand2_4 | cell_rise | 20 | 4.04% | 0.32% | 0 |
| lucor_nand2_4 | fall_transition | 20 | 3.06% | 0.34% | 0 |
| lucor_nand2_4 | rise_transition | 20 | 3.55% | 1.23% | 0 |
| lucor_nor2_1 | cell_fall | 20 | 15.57% | 1.70% | 0 |
| lucor_nor2_1 | cell_rise | 20 | 2.81% | 0.27% | 0 |
| lucor_nor2_1 | fall_transition | 20 | 3.49% | 1.74% | 0 |
| lucor_nor2_1 | rise_transition | 20 | 2.61% | 0.84% | 0 |
| lucor_nor2_2 | cell_fall | 20 | 4.50% | 2.31% | 0 |
| lucor_nor2_2 | cell_rise | 20 | 2.93% | 0.66% | 0 |
| lucor_nor2_2 | fall_transition | 20 | 4.79% | 1.94% | 0 |
| lucor_nor2_2 | rise_transition | 20 | 3.04% | 1.60% | 0 |
| lucor_nor2_4 | cell_fall | 20 | 3.13% | 0.38% | 0 |
| lucor_nor2_4 | cell_rise | 20 | 2.71% | 0.23% | 0 |
| lucor_nor2_4 | fall_transition | 20 | 4.13% | 1.91% | 0 |
| lucor_nor2_4 | rise_transition | 20 | 3.06% | 0.57% | 0 |

Output level after a rising input (the Liberty's timing_sense as OpenSTA propagates it vs the netlist in SPICE): 32 arcs, 0 wrong.

## Fitted tables

Tables whose SPICE grid values missed the fit's training set (every grid cell's centre and seeded points; lucor/characterise/fit.py) by more than the bound, replaced by the minimax table on the same grid; worst |error| over the validation points above (never trained on), sampled table vs fitted table:

| arc | table | points | sampled_worst | fitted_worst |
|---|---|---|---|---|
| lucor_aoi21_1 B1->Y when !A1&!A2 | cell_fall | 10 | 7.15% | 3.33% |
| lucor_aoi21_1 B1->Y when !A1&A2 | cell_fall | 10 | 7.96% | 3.54% |
| lucor_aoi21_1 B1->Y when A1&!A2 | cell_fall | 10 | 6.53% | 2.63% |
| lucor_inv_1 A->Y | cell_fall | 10 | 4.53% | 2.21% |
| lucor_inv_2 A->Y | cell_fall | 10 | 3.59% | 0.98% |
| lucor_inv_4 A->Y | cell_fall | 10 | 4.86% | 2.36% |
| lucor_nor2_1 A->Y when !B | cell_fall | 10 | 29.03% | 15.57% |
| lucor_nor2_2 A->Y when !B | cell_fall | 10 | 8.30% | 4.08% |
| lucor_nor2_4 A->Y when !B | cell_fall | 10 | 6.94% | 2.48% |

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

Tables whose SPICE values on the cell's rule grid missed a training point: 9 of 128; each got the load index chosen by the best-table figure (lucor/characterise/fit.py choose_loads); t_rule and t_best: that figure on the rule grid and on the chosen index (lp over the grid and training points, in units of the bound):

| arc | table | t_rule | t_best | fitted | loads |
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

(none)

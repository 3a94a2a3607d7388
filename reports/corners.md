# Corners

Every corner runs the same code with the corner as its only parameter: the kit header of that corner gives operating conditions, trip points, units and grids; the combined model library's section of the same name gives the models. One merged library per corner (build/<corner>/).

- **tt_025C_1v80**: models `tt`, 1.8 V, 25 C; transition grid 0.01..1.5 ns; INV x1 C_max 0.1831 pF
- **ss_100C_1v60**: models `ss`, 1.6 V, 100 C; transition grid 0.01..5 ns; INV x1 C_max 0.1436 pF
- **ff_n40C_1v95**: models `ff`, 1.95 V, -40 C; transition grid 0.01..1.5 ns; INV x1 C_max 0.2029 pF

Pass marks at every corner (issue 10): off-grid 5% (8% with the NLDM reason, as at tt) and whole-path arrival 10%. Stage delays are held to 5% (10% with the waveform reason) only at tt (issue 4); at the other corners they are counted against that bound and reported with their split below. Stage transitions are reported, not a pass mark.

| corner | check | values | worst | median | outside |
|---|---|---|---|---|---|
| tt_025C_1v80 | off-grid cell_fall | 210 | 7.65% | 1.01% | 0 |
| tt_025C_1v80 | off-grid cell_rise | 210 | 4.36% | 0.38% | 0 |
| tt_025C_1v80 | off-grid fall_transition | 210 | 5.62% | 0.49% | 0 |
| tt_025C_1v80 | off-grid rise_transition | 210 | 3.74% | 0.28% | 0 |
| tt_025C_1v80 | paths path_arrival | 18 | 2.42% | 1.44% | 0 |
| tt_025C_1v80 | paths stage_delay | 126 | 8.69% | 2.27% | 0 |
| tt_025C_1v80 | paths stage_slew | 126 | 15.50% | 7.34% | 99 |
| ss_100C_1v60 | off-grid cell_fall | 210 | 6.53% | 1.90% | 0 |
| ss_100C_1v60 | off-grid cell_rise | 210 | 7.94% | 1.61% | 0 |
| ss_100C_1v60 | off-grid fall_transition | 210 | 9.88% | 1.11% | 0 |
| ss_100C_1v60 | off-grid rise_transition | 210 | 7.49% | 0.65% | 0 |
| ss_100C_1v60 | paths path_arrival | 18 | 6.87% | 5.23% | 0 |
| ss_100C_1v60 | paths stage_delay | 126 | 11.05% | 8.25% | 37 |
| ss_100C_1v60 | paths stage_slew | 126 | 11.63% | 5.68% | 63 |
| ff_n40C_1v95 | off-grid cell_fall | 210 | 77.86% | 1.10% | 6 |
| ff_n40C_1v95 | off-grid cell_rise | 210 | 3.76% | 0.37% | 0 |
| ff_n40C_1v95 | off-grid fall_transition | 210 | 4.61% | 0.74% | 0 |
| ff_n40C_1v95 | off-grid rise_transition | 210 | 7.35% | 0.27% | 0 |
| ff_n40C_1v95 | paths path_arrival | 18 | 2.28% | 1.15% | 0 |
| ff_n40C_1v95 | paths stage_delay | 126 | 11.92% | 5.78% | 54 |
| ff_n40C_1v95 | paths stage_slew | 126 | 21.05% | 4.52% | 54 |

## tt_025C_1v80: worst off-grid |error| per cell and table

| cell | cell_fall | cell_rise | fall_transition | rise_transition |
|---|---|---|---|---|
| lucor_aoi21_1 | 4.65% | 2.90% | 5.62% | 2.95% |
| lucor_buf_1 | 2.27% | 2.19% | 3.41% | 2.47% |
| lucor_dfxtp_1 | 1.39% | 1.03% | 1.14% | 0.31% |
| lucor_ennand_1 | 3.97% | 3.65% | 3.23% | 3.74% |
| lucor_inv_1 | 5.05% | 3.74% | 2.85% | 3.27% |
| lucor_inv_4 | 7.06% | 3.16% | 3.25% | 3.47% |
| lucor_mux2_1 | 2.24% | 2.88% | 2.82% | 3.01% |
| lucor_nand2_1 | 4.42% | 4.36% | 2.99% | 3.48% |
| lucor_nor2_1 | 7.65% | 3.10% | 4.34% | 2.20% |

## tt_025C_1v80: stage delays (reported, not a pass mark at the corners)

126 stages; STA vs in-path SPICE worst 8.7%, median 2.3%. Split: STA vs the same stage run alone with the header's ramp (the NLDM model) worst 16.2%, median 5.3%; in-path vs isolated SPICE (the real waveform against the ramp) worst 14.6%, median 8.8%.

## ss_100C_1v60: worst off-grid |error| per cell and table

| cell | cell_fall | cell_rise | fall_transition | rise_transition |
|---|---|---|---|---|
| lucor_aoi21_1 | 6.12% | 6.14% | 9.88% | 4.68% |
| lucor_buf_1 | 3.99% | 3.04% | 4.51% | 4.57% |
| lucor_dfxtp_1 | 2.03% | 1.97% | 2.11% | 0.91% |
| lucor_ennand_1 | 5.32% | 6.68% | 3.74% | 5.55% |
| lucor_inv_1 | 6.40% | 7.54% | 4.73% | 6.07% |
| lucor_inv_4 | 6.53% | 6.88% | 3.81% | 7.49% |
| lucor_mux2_1 | 4.92% | 3.86% | 6.90% | 4.45% |
| lucor_nand2_1 | 6.19% | 7.94% | 4.70% | 6.07% |
| lucor_nor2_1 | 5.18% | 5.68% | 7.69% | 3.75% |

## ss_100C_1v60: stage delays (reported, not a pass mark at the corners)

126 stages; STA vs in-path SPICE worst 11.1%, median 8.3%. Split: STA vs the same stage run alone with the header's ramp (the NLDM model) worst 23.5%, median 5.9%; in-path vs isolated SPICE (the real waveform against the ramp) worst 21.1%, median 8.0%.

## ff_n40C_1v95: worst off-grid |error| per cell and table

| cell | cell_fall | cell_rise | fall_transition | rise_transition |
|---|---|---|---|---|
| lucor_aoi21_1 | 10.41% | 2.56% | 3.81% | 2.65% |
| lucor_buf_1 | 1.90% | 3.08% | 4.61% | 1.74% |
| lucor_dfxtp_1 | 1.46% | 0.87% | 1.22% | 0.34% |
| lucor_ennand_1 | 45.99% | 3.43% | 2.31% | 2.86% |
| lucor_inv_1 | 9.95% | 3.62% | 3.43% | 2.34% |
| lucor_inv_4 | 8.81% | 3.00% | 2.75% | 2.60% |
| lucor_mux2_1 | 4.18% | 3.68% | 3.57% | 7.35% |
| lucor_nand2_1 | 6.69% | 3.76% | 2.81% | 3.74% |
| lucor_nor2_1 | 77.86% | 2.71% | 2.77% | 3.97% |

## ff_n40C_1v95: off-grid values outside tolerance

Delays in ps. `interp_err`: the bilinear interpolation of SPICE's own grid values at the point vs SPICE there -- the NLDM format's error on this grid; `fidelity`: OpenSTA vs that interpolation (the tables' own error).

| arc | table | slew | load | sta | spice | err | interp_err | fidelity |
|---|---|---|---|---|---|---|---|---|
| lucor_aoi21_1 A2->Y when A1&!B1 | cell_fall | 0.9241 | 0.001854 | 32.80 | 35.74 | -8.2% | -8.2% | 1.2e-05 |
| lucor_ennand_1 EN->Y when A | cell_fall | 1.178 | 0.002317 | 3.49 | 6.46 | -46.0% | -46.0% | 1.3e-04 |
| lucor_inv_1 A->Y | cell_fall | 1.135 | 0.009276 | 59.60 | 66.18 | -10.0% | -10.0% | 3.6e-06 |
| lucor_inv_1 A->Y | cell_fall | 0.7397 | 0.00491 | 30.16 | 33.28 | -9.4% | -9.4% | 9.3e-06 |
| lucor_inv_4 A->Y | cell_fall | 1.136 | 0.008795 | -31.05 | -28.53 | 8.8% | 8.8% | 3.9e-06 |
| lucor_nor2_1 A->Y when !B | cell_fall | 0.9455 | 0.002356 | -21.04 | -17.72 | 18.8% | 18.8% | 2.0e-05 |

Could any table on this grid pass? (`lucor/correlate/tablebound.py`: SPICE at every grid point, every grid cell's centre and 60 seeded points; a linear program finds the 7x7 table whose bilinear lookup has the smallest worst error in units of the off-grid bound; `at_*`: the point that binds it.) `t_best` > 1: no table of the header's template on this grid passes -- the miss is the grid's; `ours_t`: the same measure for our table (SPICE's grid values).

| arc | table | points | t_best | at_slew | at_load | at_spice | ours_t |
|---|---|---|---|---|---|---|---|
| lucor_aoi21_1 A2->Y when A1&!B1 | cell_fall | 145 | 1.074 | 0.206 | 0.005405 | 0.07338 | 2.601 |
| lucor_ennand_1 EN->Y when A | cell_fall | 145 | 1.204 | 0.08067 | 0.05767 | 0.2362 | 3.001 |
| lucor_inv_1 A->Y | cell_fall | 145 | 1.71 | 0.6507 | 0.01657 | 0.1286 | 4.643 |
| lucor_inv_4 A->Y | cell_fall | 145 | 1.71 | 0.1225 | 0.352 | 0.2444 | 4.641 |
| lucor_nor2_1 A->Y when !B | cell_fall | 145 | 1.723 | 0.01076 | 0.005194 | 0.02023 | 4.162 |

## ff_n40C_1v95: stage delays (reported, not a pass mark at the corners)

126 stages; STA vs in-path SPICE worst 11.9%, median 5.8%. Split: STA vs the same stage run alone with the header's ramp (the NLDM model) worst 19.3%, median 5.4%; in-path vs isolated SPICE (the real waveform against the ramp) worst 8.8%, median 7.6%.


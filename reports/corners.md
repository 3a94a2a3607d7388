# Corners

Every corner runs the same code with the corner as its only parameter: the kit header of that corner gives operating conditions, trip points, units and grids; the combined model library's section of the same name gives the models. One merged library per corner (build/<corner>/).

- **tt_025C_1v80**: models `tt`, 1.8 V, 25 C; transition grid 0.01..1.5 ns; INV x1 C_max 0.1831 pF
- **ff_n40C_1v95**: models `ff`, 1.95 V, -40 C; transition grid 0.01..1.5 ns; INV x1 C_max 0.2029 pF

Off-grid: 5% (8% with the NLDM reason, as at tt); paths: arrival 10%, stage delay 5% (10% with the waveform reason); stage transitions reported, not a pass mark.

| corner | check | values | worst | median | outside |
|---|---|---|---|---|---|
| tt_025C_1v80 | off-grid cell_fall | 210 | 7.65% | 1.01% | 0 |
| tt_025C_1v80 | off-grid cell_rise | 210 | 4.36% | 0.38% | 0 |
| tt_025C_1v80 | off-grid fall_transition | 210 | 5.62% | 0.49% | 0 |
| tt_025C_1v80 | off-grid rise_transition | 210 | 3.74% | 0.28% | 0 |
| tt_025C_1v80 | paths path_arrival | 18 | 2.42% | 1.44% | 0 |
| tt_025C_1v80 | paths stage_delay | 126 | 8.69% | 2.27% | 0 |
| tt_025C_1v80 | paths stage_slew | 126 | 15.50% | 7.34% | 99 |
| ff_n40C_1v95 | off-grid cell_fall | 210 | 77.86% | 1.10% | 6 |
| ff_n40C_1v95 | off-grid cell_rise | 210 | 3.76% | 0.37% | 0 |
| ff_n40C_1v95 | off-grid fall_transition | 210 | 4.61% | 0.74% | 0 |
| ff_n40C_1v95 | off-grid rise_transition | 210 | 7.35% | 0.27% | 0 |
| ff_n40C_1v95 | paths path_arrival | 18 | 2.28% | 1.15% | 0 |
| ff_n40C_1v95 | paths stage_delay | 126 | 11.92% | 5.78% | 54 |
| ff_n40C_1v95 | paths stage_slew | 126 | 21.05% | 4.52% | 54 |


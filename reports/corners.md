# Corners

<!-- libraries: written by `make libraries` from build/<corner>/gates.json -->

## What each corner's library holds

`make lib CORNER=X` runs the cell-level gates at X (off-grid against the reference family, the whole on-grid grid, every sequential constraint against its direct transient, the kit's shipped tables, the tie cells' level and leakage, every variation group against a fresh Monte Carlo) and writes only the cells whose every item passes (lucor/gates/verdict.py). Run: `make lib CORNER=X` at each corner (tt_025C_1v80 on commit 218901f4a5d7, host vm; ss_100C_1v60 on commit 218901f4a5d7, host vm; ff_n40C_1v95 on commit 218901f4a5d7, host vm), then `make libraries` (commit 218901f4a5d7, host vm).

### tt_025C_1v80 (714 items judged: LVF sigma vs fresh Monte Carlo, constraint vs direct transient, kit's tables, off-grid, on-grid, table fit's training points, tie cell level and leakage)

`lucor_tt_025C_1v80.lib`: 18 of 20 cells written.

Written: lucor_inv_1, lucor_inv_2, lucor_inv_4, lucor_buf_1, lucor_buf_2, lucor_buf_4, lucor_nand2_1, lucor_nand2_2, lucor_nand2_4, lucor_nor2_1, lucor_aoi21_1, lucor_mux2_1, lucor_ennand_1, lucor_tiehi_1, lucor_tielo_1, lucor_dfxtp_1, lucor_dfrtp_1, lucor_dlxtp_1.

Left out:

| cell | gate | item | measured | bound |
|---|---|---|---|---|
| lucor_nor2_2 | off-grid | lucor_nor2_2 A->Y when !B cell_fall | -9.98 % at 1.082 ns / 1.277 fF (STA 10.20 ps, SPICE reference 11.33 ps); outside: 0 of 10 seeded, 1 of 72 interval, 0 of 1 case; fixed case 0.4443 ns / 4.286 fF: -0.50 % (inside) | 5 % (1 ps under 20 ps) |
| lucor_nor2_4 | off-grid | lucor_nor2_4 A->Y when !B rise_transition | -5.07 % at 0.09152 ns / 2.508 fF (STA 40.16 ps, SPICE reference 42.30 ps); outside: 0 of 10 seeded, 1 of 72 interval | 5 % (1 ps under 20 ps) |

Variation: 33 groups judged (128 items: each group's sigma tables at the gate's held-out points against a fresh Monte Carlo), 14 written with their ocv_* tables.

Written without these variation groups' ocv_* tables:

| cell | item | measured | bound |
|---|---|---|---|
| lucor_aoi21_1 | lucor_aoi21_1 A1->Y when A2&!B1 cell_fall sigma | sigma table / check 0.669 at 0.02305 ns / 1.374 fF (band 0.78..1.26); 2 of 3 points outside | table sigma / fresh Monte Carlo sigma inside the F band of the two samples |
| lucor_aoi21_1 | lucor_aoi21_1 A1->Y when A2&!B1 fall_transition sigma | sigma table / check 0.605 at 0.02305 ns / 1.374 fF (band 0.78..1.26); 1 of 3 points outside | table sigma / fresh Monte Carlo sigma inside the F band of the two samples |
| lucor_aoi21_1 | lucor_aoi21_1 A1->Y when A2&!B1 rise_transition sigma | sigma table / check 1.336 at 0.02305 ns / 1.374 fF (band 0.78..1.26); 1 of 3 points outside | table sigma / fresh Monte Carlo sigma inside the F band of the two samples |
| lucor_aoi21_1 | lucor_aoi21_1 A2->Y when A1&!B1 fall_transition sigma | sigma table / check 0.699 at 0.1225 ns / 7.3 fF (band 0.78..1.26); 1 of 3 points outside | table sigma / fresh Monte Carlo sigma inside the F band of the two samples |
| lucor_aoi21_1 | lucor_aoi21_1 B1->Y when !A1&!A2 fall_transition sigma | sigma table / check 0.317 at 0.02305 ns / 1.374 fF (band 0.78..1.26); 3 of 3 points outside | table sigma / fresh Monte Carlo sigma inside the F band of the two samples |
| lucor_aoi21_1 | lucor_aoi21_1 B1->Y when !A1&!A2 rise_transition sigma | sigma table / check 0.665 at 0.02305 ns / 1.374 fF (band 0.78..1.26); 1 of 3 points outside | table sigma / fresh Monte Carlo sigma inside the F band of the two samples |
| lucor_aoi21_1 | lucor_aoi21_1 B1->Y when !A1&A2 fall_transition sigma | sigma table / check 0.327 at 0.02305 ns / 1.374 fF (band 0.78..1.26); 3 of 3 points outside | table sigma / fresh Monte Carlo sigma inside the F band of the two samples |
| lucor_aoi21_1 | lucor_aoi21_1 B1->Y when A1&!A2 fall_transition sigma | sigma table / check 2.473 at 0.1225 ns / 7.3 fF (band 0.78..1.26); 3 of 3 points outside | table sigma / fresh Monte Carlo sigma inside the F band of the two samples |
| lucor_buf_1 | lucor_buf_1 A->Y cell_fall sigma | sigma table / check 0.672 at 0.6507 ns / 79.5 fF (band 0.78..1.26); 2 of 3 points outside | table sigma / fresh Monte Carlo sigma inside the F band of the two samples |
| lucor_buf_1 | lucor_buf_1 A->Y fall_transition sigma | sigma table / check 0.678 at 0.1225 ns / 14.96 fF (band 0.78..1.26); 2 of 3 points outside | table sigma / fresh Monte Carlo sigma inside the F band of the two samples |
| lucor_buf_2 | lucor_buf_2 A->Y cell_fall sigma | sigma table / check 0.740 at 0.02305 ns / 5.623 fF (band 0.78..1.26); 1 of 3 points outside | table sigma / fresh Monte Carlo sigma inside the F band of the two samples |
| lucor_buf_4 | lucor_buf_4 A->Y cell_rise sigma | sigma table / check 0.640 at 0.02305 ns / 11.25 fF (band 0.78..1.26); 3 of 3 points outside | table sigma / fresh Monte Carlo sigma inside the F band of the two samples |
| lucor_buf_4 | lucor_buf_4 A->Y rise_transition sigma | sigma table / check 0.771 at 0.02305 ns / 11.25 fF (band 0.78..1.26); 1 of 3 points outside | table sigma / fresh Monte Carlo sigma inside the F band of the two samples |
| lucor_dfrtp_1 | lucor_dfrtp_1 clear cell_fall sigma | sigma table / check 0.657 at 0.02305 ns / 2.811 fF (band 0.78..1.26); 3 of 3 points outside | table sigma / fresh Monte Carlo sigma inside the F band of the two samples |
| lucor_dfrtp_1 | lucor_dfrtp_1 clear fall_transition sigma | sigma table / check 0.653 at 0.1225 ns / 14.94 fF (band 0.78..1.26); 1 of 3 points outside | table sigma / fresh Monte Carlo sigma inside the F band of the two samples |
| lucor_dfrtp_1 | lucor_dfrtp_1 clear_high cell_fall sigma | sigma table / check 0.654 at 0.02305 ns / 2.811 fF (band 0.78..1.26); 3 of 3 points outside | table sigma / fresh Monte Carlo sigma inside the F band of the two samples |
| lucor_dfrtp_1 | lucor_dfrtp_1 clear_high fall_transition sigma | sigma table / check 0.729 at 0.02305 ns / 2.811 fF (band 0.78..1.26); 2 of 3 points outside | table sigma / fresh Monte Carlo sigma inside the F band of the two samples |
| lucor_dfrtp_1 | lucor_dfrtp_1 clkq fall_transition sigma | sigma table / check 0.737 at 0.02305 ns / 2.811 fF (band 0.78..1.26); 1 of 3 points outside | table sigma / fresh Monte Carlo sigma inside the F band of the two samples |
| lucor_dlxtp_1 | lucor_dlxtp_1 D->Q when GATE cell_rise sigma | sigma table / check 1.457 at 0.1225 ns / 15.01 fF (band 0.78..1.26); 3 of 3 points outside | table sigma / fresh Monte Carlo sigma inside the F band of the two samples |
| lucor_ennand_1 | lucor_ennand_1 A->Y when EN cell_rise sigma | sigma table / check 1.375 at 0.1225 ns / 14.87 fF (band 0.78..1.26); 1 of 3 points outside | table sigma / fresh Monte Carlo sigma inside the F band of the two samples |
| lucor_ennand_1 | lucor_ennand_1 A->Y when EN rise_transition sigma | sigma table / check 1.283 at 0.6507 ns / 79 fF (band 0.78..1.26); 1 of 3 points outside | table sigma / fresh Monte Carlo sigma inside the F band of the two samples |
| lucor_inv_2 | lucor_inv_2 A->Y cell_fall sigma | sigma table / check 0.754 at 0.02305 ns / 5.627 fF (band 0.78..1.26); 1 of 3 points outside | table sigma / fresh Monte Carlo sigma inside the F band of the two samples |
| lucor_inv_2 | lucor_inv_2 A->Y cell_rise sigma | sigma table / check 0.731 at 0.02305 ns / 5.627 fF (band 0.78..1.26); 2 of 3 points outside | table sigma / fresh Monte Carlo sigma inside the F band of the two samples |
| lucor_inv_2 | lucor_inv_2 A->Y fall_transition sigma | sigma table / check 0.662 at 0.02305 ns / 5.627 fF (band 0.78..1.26); 1 of 3 points outside | table sigma / fresh Monte Carlo sigma inside the F band of the two samples |
| lucor_inv_2 | lucor_inv_2 A->Y rise_transition sigma | sigma table / check 0.705 at 0.1225 ns / 29.9 fF (band 0.78..1.26); 2 of 3 points outside | table sigma / fresh Monte Carlo sigma inside the F band of the two samples |
| lucor_inv_4 | lucor_inv_4 A->Y fall_transition sigma | sigma table / check 0.710 at 0.02305 ns / 11.25 fF (band 0.78..1.26); 1 of 3 points outside | table sigma / fresh Monte Carlo sigma inside the F band of the two samples |
| lucor_mux2_1 | lucor_mux2_1 S->Y when A0&!A1 rise_transition sigma | sigma table / check 0.754 at 0.02305 ns / 2.837 fF (band 0.78..1.26); 1 of 3 points outside | table sigma / fresh Monte Carlo sigma inside the F band of the two samples |
| lucor_nand2_4 | lucor_nand2_4 B->Y when A cell_fall sigma | sigma table / check 1.431 at 0.1225 ns / 59.42 fF (band 0.78..1.26); 2 of 3 points outside | table sigma / fresh Monte Carlo sigma inside the F band of the two samples |
| lucor_nor2_1 | lucor_nor2_1 A->Y when !B fall_transition sigma | sigma table / check 0.288 at 0.02305 ns / 1.386 fF (band 0.78..1.26); 3 of 3 points outside | table sigma / fresh Monte Carlo sigma inside the F band of the two samples |
| lucor_nor2_1 | lucor_nor2_1 B->Y when !A fall_transition sigma | sigma table / check 0.343 at 0.02305 ns / 1.386 fF (band 0.78..1.26); 3 of 3 points outside | table sigma / fresh Monte Carlo sigma inside the F band of the two samples |

Off-grid gate (STA vs the reference family, 5 % with the 1 ps floor): seeded points: 1280 values on the written cells, worst 5.56 %, median 0.46 %; 0 of 1440 outside on every cell checked; interval points: 5616 values on the written cells, worst 12.20 %, median 0.45 %; 2 of 6480 outside on every cell checked; fixed-case points: none on the written cells; 0 of 4 outside.

The fit's own figure (each timing table as written, over the grid and its training points, in units of the bound): 128 tables, 0 above 1; worst on the written cells 0.980 (lucor_nor2_1 B->Y when !A cell_fall).

Cost (decks; ngspice analysis time, cached decks as recorded): characterisation 3734 decks, 2467 s; off-grid gate case 1 decks, 0 s (0.00x), interval 1656 decks, 500 s (0.20x), seeded 370 decks, 97 s (0.04x).

Load indices chosen (lucor/characterise/fit.py choose_loads) for the tables whose SPICE values on the rule grid missed a training point. `t_rule` / `t_chosen`: the best-table figure (the linear program's worst |error| / bound over the rule grid's and the training set's points) on the rule grid and on the chosen index, the smallest of every index of the 19 candidates (proven by the search's branch and bound; `proven` no: its count ran out first); `worst`: the written table over the off-grid gate's points; `rule worst`: the rule grid's SPICE table read bilinearly at the same points; index in pF.

| cell | arc | table | t_rule | t_chosen | proven | fitted | worst | rule worst | index |
|---|---|---|---|---|---|---|---|---|---|
| lucor_aoi21_1 | lucor_aoi21_1 B1->Y when !A1&!A2 | cell_fall | 0.876 | 0.821 | no | yes | -4.45 % | -10.19 % | 0.000596 0.0007873 0.001374 0.003167 0.009644 0.02937 0.0894 |
| lucor_aoi21_1 | lucor_aoi21_1 B1->Y when !A1&A2 | cell_fall | 1.043 | 0.957 | no | yes | -9.47 % | -25.64 % | 0.000596 0.0007873 0.00104 0.002398 0.0073 0.02223 0.0894 |
| lucor_aoi21_1 | lucor_aoi21_1 B1->Y when A1&!A2 | cell_fall | 0.849 | 0.832 | no | yes | -6.42 % | -13.02 % | 0.000596 0.0007873 0.001374 0.003167 0.009644 0.02937 0.0894 |
| lucor_inv_1 | lucor_inv_1 A->Y | cell_fall | 0.739 | 0.659 | no | yes | -2.65 % | -6.90 % | 0.001221 0.00213 0.00491 0.01132 0.02609 0.06014 0.1831 |
| lucor_inv_2 | lucor_inv_2 A->Y | cell_fall | 0.739 | 0.659 | no | yes | -3.56 % | -7.50 % | 0.002441 0.00426 0.009819 0.02263 0.05217 0.1203 0.3662 |
| lucor_inv_4 | lucor_inv_4 A->Y | cell_fall | 0.739 | 0.659 | no | yes | -3.78 % | -7.05 % | 0.004881 0.008517 0.01963 0.04525 0.1043 0.2404 0.7321 |
| lucor_nor2_1 | lucor_nor2_1 A->Y when !B | cell_fall | 1.041 | 0.957 | no | yes | -12.20 % | -32.24 % | 0.0006011 0.0007941 0.001049 0.002418 0.007362 0.02242 0.09017 |
| lucor_nor2_2 | lucor_nor2_2 A->Y when !B | cell_fall | 1.040 | 0.957 | no | yes | -9.98 % | -17.01 % | 0.001202 0.001588 0.002097 0.004834 0.01472 0.04482 0.1803 |
| lucor_nor2_4 | lucor_nor2_4 A->Y when !B | cell_fall | 1.041 | 0.957 | no | yes | -5.55 % | -11.90 % | 0.002402 0.003173 0.004191 0.00966 0.02942 0.08957 0.3603 |

### ss_100C_1v60 (586 items judged: constraint vs direct transient, kit's tables, off-grid, on-grid, table fit's training points, tie cell level and leakage)

The corner is left out whole: no library is written or offered (the checks' designs are built from lucor_dfxtp_1, lucor_ennand_1, lucor_dfrtp_1, which the gates leave out); its design-level checks are not run.

Passing every gate, not written (the corner is left out): lucor_inv_1, lucor_inv_2, lucor_inv_4, lucor_buf_1, lucor_buf_2, lucor_buf_4, lucor_nor2_4, lucor_mux2_1, lucor_tiehi_1, lucor_tielo_1, lucor_dlxtp_1.

Left out:

| cell | gate | item | measured | bound |
|---|---|---|---|---|
| lucor_aoi21_1 | off-grid | lucor_aoi21_1 B1->Y when !A1&A2 rise_transition | -5.17 % at 0.1127 ns / 0.4929 fF (STA 49.78 ps, SPICE reference 52.49 ps); outside: 0 of 10 seeded, 1 of 108 interval | 5 % (1 ps under 20 ps) |
| lucor_dfrtp_1 | off-grid | lucor_dfrtp_1 RESET_B->Q when !CLK fall_transition | -5.79 % at 3.794 ns / 1.32 fF (STA 93.93 ps, SPICE reference 99.70 ps); outside: 0 of 10 seeded, 1 of 36 interval | 5 % (1 ps under 20 ps) |
| lucor_dfxtp_1 | kit's tables | lucor_dfxtp_1 vs sky130_fd_sc_hd__dfxtp_1: median \|timing error\| | median \|error\| 31.3 % over 196 timing values at ss_100C_1v60 (cell_rise 51.7 %, cell_fall 44.7 %, rise_transition 27.8 %, fall_transition 9.9 %) | 25 % (median over the compared tables) |
| lucor_ennand_1 | off-grid | lucor_ennand_1 A->Y when EN cell_rise | -8.09 % at 2.582 ns / 0.441 fF (STA 50.16 ps, SPICE reference 54.57 ps); outside: 0 of 10 seeded, 33 of 108 interval | 5 % (1 ps under 20 ps) |
| lucor_ennand_1 | table fit's training points | lucor_ennand_1 A->Y when EN cell_rise | written table 2.276x the bound over the grid and 198 training points (SPICE values); the best table on its index 1.037x | 1.0x the off-grid bound at every grid and training point |
| lucor_nand2_1 | off-grid | lucor_nand2_1 A->Y when B cell_rise | -7.94 % at 3.33 ns / 28.05 fF (STA 899.08 ps, SPICE reference 976.58 ps); outside: 5 of 10 seeded, 32 of 108 interval | 5 % (1 ps under 20 ps) |
| lucor_nand2_1 | table fit's training points | lucor_nand2_1 A->Y when B cell_rise | written table 2.276x the bound over the grid and 198 training points (SPICE values); the best table on its index 1.037x | 1.0x the off-grid bound at every grid and training point |
| lucor_nand2_1 | kit's tables | lucor_nand2_1 vs sky130_fd_sc_hd__nand2_1: median \|timing error\| | median \|error\| 26.0 % over 392 timing values at ss_100C_1v60 (cell_rise 31.4 %, cell_fall 26.8 %, rise_transition 25.0 %, fall_transition 23.3 %); the kit's netlist 18.3 % | 25 % (median over the compared tables) |
| lucor_nand2_2 | off-grid | lucor_nand2_2 A->Y when B cell_rise | -9.75 % at 3.072 ns / 1.082 fF (STA 49.08 ps, SPICE reference 54.39 ps); outside: 5 of 10 seeded, 33 of 108 interval | 5 % (1 ps under 20 ps) |
| lucor_nand2_2 | table fit's training points | lucor_nand2_2 A->Y when B cell_rise | written table 2.272x the bound over the grid and 198 training points (SPICE values); the best table on its index 1.036x | 1.0x the off-grid bound at every grid and training point |
| lucor_nand2_4 | off-grid | lucor_nand2_4 A->Y when B cell_rise | -12.00 % at 3.288 ns / 1.695 fF (STA 35.73 ps, SPICE reference 40.60 ps); outside: 4 of 10 seeded, 33 of 108 interval | 5 % (1 ps under 20 ps) |
| lucor_nand2_4 | table fit's training points | lucor_nand2_4 A->Y when B cell_rise | written table 2.277x the bound over the grid and 198 training points (SPICE values); the best table on its index 1.037x | 1.0x the off-grid bound at every grid and training point |
| lucor_nor2_1 | off-grid | lucor_nor2_1 A->Y when !B rise_transition | -6.40 % at 0.0987 ns / 0.3238 fF (STA 44.05 ps, SPICE reference 47.06 ps); outside: 0 of 10 seeded, 1 of 144 interval | 5 % (1 ps under 20 ps) |
| lucor_nor2_2 | off-grid | lucor_nor2_2 A->Y when !B rise_transition | -5.60 % at 0.09629 ns / 0.42 fF (STA 41.50 ps, SPICE reference 43.96 ps); outside: 0 of 10 seeded, 1 of 144 interval, 0 of 1 case; fixed case 0.4443 ns / 4.286 fF: -2.09 % (inside) | 5 % (1 ps under 20 ps) |

Variation not judged at this corner (the corner is left out whole): no ocv_* groups written.

Off-grid gate (STA vs the reference family, 5 % with the 1 ps floor): seeded points: 640 values on the written cells, worst 4.53 %, median 0.83 %; 14 of 1440 outside on every cell checked; interval points: 4752 values on the written cells, worst 9.00 %, median 0.80 %; 135 of 13104 outside on every cell checked; fixed-case points: none on the written cells; 0 of 4 outside.

The fit's own figure (each timing table as written, over the grid and its training points, in units of the bound): 128 tables, 4 above 1; worst on the written cells 0.972 (lucor_buf_2 A->Y cell_fall).

Cost (decks; ngspice analysis time, cached decks as recorded): characterisation 4013 decks, 2688 s; off-grid gate case 1 decks, 0 s (0.00x), interval 3312 decks, 1050 s (0.39x), seeded 370 decks, 134 s (0.05x).

Load indices chosen (lucor/characterise/fit.py choose_loads) for the tables whose SPICE values on the rule grid missed a training point. `t_rule` / `t_chosen`: the best-table figure (the linear program's worst |error| / bound over the rule grid's and the training set's points) on the rule grid and on the chosen index, the smallest of every index of the 19 candidates (proven by the search's branch and bound; `proven` no: its count ran out first); `worst`: the written table over the off-grid gate's points; `rule worst`: the rule grid's SPICE table read bilinearly at the same points; index in pF.

| cell | arc | table | t_rule | t_chosen | proven | fitted | worst | rule worst | index |
|---|---|---|---|---|---|---|---|---|---|
| lucor_aoi21_1 | lucor_aoi21_1 A1->Y when A2&!B1 | cell_rise | 0.674 | 0.614 | no | yes | -2.88 % | -6.16 % | 0.000136 0.00108 0.003042 0.006068 0.0121 0.02414 0.06802 |
| lucor_aoi21_1 | lucor_aoi21_1 A1->Y when A2&!B1 | cell_fall | 0.650 | 0.451 | no | no | -4.30 % | -5.62 % | 0.000136 0.001525 0.004296 0.00857 0.01709 0.0341 0.06802 |
| lucor_aoi21_1 | lucor_aoi21_1 A1->Y when A2&!B1 | fall_transition | 0.548 | 0.548 | no | yes | -2.99 % | +5.75 % | 0.000136 0.0001921 0.00108 0.003042 0.00857 0.02414 0.06802 |
| lucor_aoi21_1 | lucor_aoi21_1 A2->Y when A1&!B1 | cell_rise | 0.611 | 0.460 | no | no | -4.06 % | -5.12 % | 0.000136 0.001525 0.004296 0.00857 0.01709 0.0341 0.06802 |
| lucor_aoi21_1 | lucor_aoi21_1 A2->Y when A1&!B1 | cell_fall | 0.576 | 0.430 | no | no | -3.97 % | -5.26 % | 0.000136 0.001525 0.004296 0.00857 0.01709 0.0341 0.06802 |
| lucor_aoi21_1 | lucor_aoi21_1 B1->Y when !A1&!A2 | cell_rise | 0.783 | 0.675 | no | yes | -3.30 % | -7.50 % | 0.000136 0.00108 0.003042 0.00857 0.01709 0.0341 0.06802 |
| lucor_aoi21_1 | lucor_aoi21_1 B1->Y when !A1&!A2 | cell_fall | 0.715 | 0.666 | no | yes | -3.31 % | -6.86 % | 0.000136 0.00108 0.003042 0.00857 0.01709 0.0341 0.06802 |
| lucor_aoi21_1 | lucor_aoi21_1 B1->Y when !A1&!A2 | rise_transition | 0.617 | 0.600 | no | no | -4.88 % | -5.84 % | 0.000136 0.00108 0.003042 0.006068 0.0121 0.02414 0.06802 |
| lucor_aoi21_1 | lucor_aoi21_1 B1->Y when !A1&!A2 | fall_transition | 0.562 | 0.558 | no | yes | +8.34 % | +9.70 % | 0.000136 0.0003833 0.001525 0.003042 0.00857 0.02414 0.06802 |
| lucor_aoi21_1 | lucor_aoi21_1 B1->Y when !A1&A2 | cell_rise | 0.728 | 0.631 | no | yes | -3.30 % | -6.53 % | 0.000136 0.00108 0.003042 0.00857 0.01709 0.0341 0.06802 |
| lucor_aoi21_1 | lucor_aoi21_1 B1->Y when !A1&A2 | cell_fall | 0.733 | 0.709 | no | yes | -3.48 % | -6.65 % | 0.000136 0.00108 0.003042 0.00857 0.01709 0.0341 0.06802 |
| lucor_aoi21_1 | lucor_aoi21_1 B1->Y when !A1&A2 | rise_transition | 0.660 | 0.651 | no | yes | -5.17 % | -6.12 % | 0.000136 0.0005414 0.00108 0.003042 0.00857 0.02414 0.06802 |
| lucor_aoi21_1 | lucor_aoi21_1 B1->Y when !A1&A2 | fall_transition | 0.563 | 0.554 | no | yes | +8.16 % | +8.87 % | 0.000136 0.0003833 0.001525 0.003042 0.00857 0.02414 0.06802 |
| lucor_aoi21_1 | lucor_aoi21_1 B1->Y when A1&!A2 | cell_rise | 0.704 | 0.498 | no | no | -4.93 % | -6.18 % | 0.000136 0.001525 0.004296 0.00857 0.01709 0.0341 0.06802 |
| lucor_aoi21_1 | lucor_aoi21_1 B1->Y when A1&!A2 | cell_fall | 0.727 | 0.670 | no | yes | -3.50 % | -6.75 % | 0.000136 0.001525 0.004296 0.00857 0.01709 0.0341 0.06802 |
| lucor_aoi21_1 | lucor_aoi21_1 B1->Y when A1&!A2 | rise_transition | 0.654 | 0.653 | no | yes | +4.15 % | -5.46 % | 0.000136 0.0001921 0.00108 0.003042 0.00857 0.02414 0.06802 |
| lucor_aoi21_1 | lucor_aoi21_1 B1->Y when A1&!A2 | fall_transition | 0.555 | 0.555 | no | yes | +5.49 % | +5.86 % | 0.000136 0.0003833 0.00108 0.002154 0.00857 0.02414 0.06802 |
| lucor_buf_1 | lucor_buf_1 A->Y | cell_fall | 0.519 | 0.492 | no | no | -4.56 % | -4.77 % | 0.0002876 0.001144 0.002282 0.004552 0.009081 0.01811 0.1438 |
| lucor_buf_2 | lucor_buf_2 A->Y | rise_transition | 0.573 | 0.569 | no | yes | -2.62 % | +4.42 % | 0.0005735 0.001144 0.004552 0.01282 0.03613 0.1018 0.2867 |
| lucor_buf_4 | lucor_buf_4 A->Y | rise_transition | 0.573 | 0.569 | no | yes | -2.82 % | -4.23 % | 0.001147 0.002288 0.009103 0.02565 0.07225 0.2035 0.5734 |
| lucor_dlxtp_1 | lucor_dlxtp_1 D->Q when GATE | cell_fall | 0.546 | 0.527 | no | yes | -2.72 % | -5.14 % | 0.0002887 0.001149 0.002291 0.00457 0.009117 0.01819 0.1443 |
| lucor_ennand_1 | lucor_ennand_1 A->Y when EN | cell_rise | 1.037 | 1.037 | yes | no | -8.09 % | -8.09 % | rule grid |
| lucor_ennand_1 | lucor_ennand_1 A->Y when EN | cell_fall | 0.658 | 0.620 | no | yes | -3.30 % | -5.94 % | 0.0002512 0.001994 0.005617 0.01582 0.03156 0.06296 0.1256 |
| lucor_ennand_1 | lucor_ennand_1 A->Y when EN | rise_transition | 0.653 | 0.615 | no | yes | +4.86 % | -5.81 % | 0.0002512 0.001412 0.003977 0.007932 0.02235 0.04458 0.1256 |
| lucor_ennand_1 | lucor_ennand_1 A->Y when EN | fall_transition | 0.552 | 0.552 | no | yes | +2.81 % | +5.32 % | rule grid |
| lucor_ennand_1 | lucor_ennand_1 EN->Y when A | cell_rise | 0.798 | 0.720 | no | yes | -3.62 % | -7.20 % | 0.0002512 0.001994 0.005617 0.01582 0.03156 0.06296 0.1256 |
| lucor_ennand_1 | lucor_ennand_1 EN->Y when A | cell_fall | 0.621 | 0.559 | no | yes | -3.08 % | -5.73 % | 0.0002512 0.001994 0.005617 0.0112 0.02235 0.04458 0.1256 |
| lucor_ennand_1 | lucor_ennand_1 EN->Y when A | rise_transition | 0.665 | 0.641 | no | yes | +3.38 % | +5.86 % | 0.0002512 0.001994 0.005617 0.0112 0.02235 0.04458 0.1256 |
| lucor_inv_1 | lucor_inv_1 A->Y | cell_rise | 0.836 | 0.812 | no | yes | -4.30 % | -7.54 % | 0.0002872 0.001143 0.003219 0.00907 0.02555 0.05097 0.1436 |
| lucor_inv_1 | lucor_inv_1 A->Y | cell_fall | 0.708 | 0.702 | no | yes | -3.43 % | -6.58 % | 0.0002872 0.001614 0.004547 0.01281 0.02555 0.05097 0.1436 |
| lucor_inv_1 | lucor_inv_1 A->Y | rise_transition | 0.676 | 0.676 | no | yes | +7.65 % | +8.66 % | rule grid |
| lucor_inv_1 | lucor_inv_1 A->Y | fall_transition | 0.583 | 0.570 | no | yes | +8.56 % | +9.80 % | 0.0002872 0.001143 0.003219 0.00907 0.02555 0.05097 0.1436 |
| lucor_inv_2 | lucor_inv_2 A->Y | cell_rise | 0.835 | 0.812 | no | yes | -4.47 % | -7.31 % | 0.0005743 0.002285 0.006437 0.01814 0.05109 0.1019 0.2872 |
| lucor_inv_2 | lucor_inv_2 A->Y | cell_fall | 0.708 | 0.703 | no | yes | -3.46 % | -6.73 % | 0.0005743 0.003227 0.009091 0.02562 0.05109 0.1019 0.2872 |
| lucor_inv_2 | lucor_inv_2 A->Y | rise_transition | 0.676 | 0.676 | no | yes | +6.10 % | +8.42 % | rule grid |
| lucor_inv_2 | lucor_inv_2 A->Y | fall_transition | 0.584 | 0.570 | no | yes | +9.00 % | +10.53 % | 0.0005743 0.002285 0.006437 0.01814 0.05109 0.1019 0.2872 |
| lucor_inv_4 | lucor_inv_4 A->Y | cell_rise | 0.836 | 0.813 | no | yes | -4.53 % | -7.80 % | 0.001148 0.004569 0.01287 0.03627 0.1022 0.2038 0.5742 |
| lucor_inv_4 | lucor_inv_4 A->Y | cell_fall | 0.708 | 0.702 | no | yes | -3.36 % | -6.64 % | 0.001148 0.006453 0.01818 0.05122 0.1022 0.2038 0.5742 |
| lucor_inv_4 | lucor_inv_4 A->Y | rise_transition | 0.676 | 0.676 | no | yes | +6.81 % | -7.66 % | rule grid |
| lucor_inv_4 | lucor_inv_4 A->Y | fall_transition | 0.584 | 0.570 | no | yes | +7.39 % | +8.49 % | 0.001148 0.004569 0.01287 0.03627 0.1022 0.2038 0.5742 |
| lucor_mux2_1 | lucor_mux2_1 S->Y when !A0&A1 | rise_transition | 0.561 | 0.516 | no | no | -4.01 % | -4.58 % | 0.0002867 0.0005719 0.001611 0.003214 0.006411 0.02551 0.1434 |
| lucor_nand2_1 | lucor_nand2_1 A->Y when B | cell_rise | 1.037 | 1.037 | yes | no | -7.94 % | -7.94 % | rule grid |
| lucor_nand2_1 | lucor_nand2_1 A->Y when B | cell_fall | 0.658 | 0.620 | no | yes | -3.17 % | -6.19 % | 0.0002512 0.001994 0.005617 0.01582 0.03156 0.06296 0.1256 |
| lucor_nand2_1 | lucor_nand2_1 A->Y when B | rise_transition | 0.653 | 0.615 | no | yes | +6.17 % | -6.06 % | 0.0002512 0.001412 0.003977 0.007932 0.02235 0.04458 0.1256 |
| lucor_nand2_1 | lucor_nand2_1 A->Y when B | fall_transition | 0.552 | 0.552 | no | yes | -3.85 % | +4.83 % | rule grid |
| lucor_nand2_1 | lucor_nand2_1 B->Y when A | cell_rise | 0.798 | 0.720 | no | yes | -3.57 % | -7.45 % | 0.0002512 0.001994 0.005617 0.01582 0.03156 0.06296 0.1256 |
| lucor_nand2_1 | lucor_nand2_1 B->Y when A | cell_fall | 0.621 | 0.559 | no | yes | -2.79 % | -5.77 % | 0.0002512 0.001994 0.005617 0.0112 0.02235 0.04458 0.1256 |
| lucor_nand2_1 | lucor_nand2_1 B->Y when A | rise_transition | 0.665 | 0.641 | no | yes | +3.23 % | -5.90 % | 0.0002512 0.001994 0.005617 0.0112 0.02235 0.04458 0.1256 |
| lucor_nand2_2 | lucor_nand2_2 A->Y when B | cell_rise | 1.036 | 1.036 | yes | no | -9.75 % | -9.75 % | rule grid |
| lucor_nand2_2 | lucor_nand2_2 A->Y when B | cell_fall | 0.658 | 0.621 | no | yes | -3.03 % | -6.15 % | 0.0005053 0.00401 0.0113 0.03183 0.0635 0.1267 0.2526 |
| lucor_nand2_2 | lucor_nand2_2 A->Y when B | rise_transition | 0.654 | 0.617 | no | yes | +5.10 % | -5.99 % | 0.0005053 0.00284 0.008 0.01596 0.04496 0.08968 0.2526 |
| lucor_nand2_2 | lucor_nand2_2 A->Y when B | fall_transition | 0.552 | 0.552 | no | yes | +2.85 % | +5.19 % | rule grid |
| lucor_nand2_2 | lucor_nand2_2 B->Y when A | cell_rise | 0.798 | 0.721 | no | yes | -3.70 % | -7.66 % | 0.0005053 0.00401 0.0113 0.03183 0.0635 0.1267 0.2526 |
| lucor_nand2_2 | lucor_nand2_2 B->Y when A | cell_fall | 0.621 | 0.560 | no | yes | -2.80 % | -6.02 % | 0.0005053 0.00401 0.0113 0.02254 0.04496 0.08968 0.2526 |
| lucor_nand2_2 | lucor_nand2_2 B->Y when A | rise_transition | 0.666 | 0.641 | no | yes | -3.29 % | -6.39 % | 0.0005053 0.00401 0.0113 0.02254 0.04496 0.08968 0.2526 |
| lucor_nand2_4 | lucor_nand2_4 A->Y when B | cell_rise | 1.037 | 1.037 | yes | no | -12.00 % | -12.00 % | rule grid |
| lucor_nand2_4 | lucor_nand2_4 A->Y when B | cell_fall | 0.658 | 0.620 | no | yes | -3.28 % | -5.92 % | 0.001004 0.007967 0.02245 0.06324 0.1262 0.2517 0.5019 |
| lucor_nand2_4 | lucor_nand2_4 A->Y when B | rise_transition | 0.653 | 0.615 | no | yes | +6.02 % | -5.79 % | 0.001004 0.005641 0.01589 0.03171 0.08932 0.1782 0.5019 |
| lucor_nand2_4 | lucor_nand2_4 A->Y when B | fall_transition | 0.553 | 0.553 | no | yes | -2.91 % | -4.49 % | rule grid |
| lucor_nand2_4 | lucor_nand2_4 B->Y when A | cell_rise | 0.798 | 0.720 | no | yes | -3.54 % | -7.57 % | 0.001004 0.007967 0.02245 0.06324 0.1262 0.2517 0.5019 |
| lucor_nand2_4 | lucor_nand2_4 B->Y when A | cell_fall | 0.621 | 0.559 | no | yes | -2.91 % | -5.95 % | 0.001004 0.007967 0.02245 0.04478 0.08932 0.1782 0.5019 |
| lucor_nand2_4 | lucor_nand2_4 B->Y when A | rise_transition | 0.665 | 0.641 | no | yes | -3.60 % | -6.33 % | 0.001004 0.007967 0.02245 0.04478 0.08932 0.1782 0.5019 |
| lucor_nor2_1 | lucor_nor2_1 A->Y when !B | cell_rise | 0.726 | 0.629 | no | yes | -3.41 % | -6.93 % | 0.0001375 0.001541 0.004341 0.008659 0.01727 0.03446 0.06873 |
| lucor_nor2_1 | lucor_nor2_1 A->Y when !B | cell_fall | 0.733 | 0.709 | no | yes | -3.50 % | -6.94 % | 0.0001375 0.001091 0.003074 0.008659 0.01727 0.03446 0.06873 |
| lucor_nor2_1 | lucor_nor2_1 A->Y when !B | rise_transition | 0.676 | 0.663 | no | yes | -6.40 % | -6.21 % | 0.0001375 0.000547 0.001091 0.003074 0.008659 0.0244 0.06873 |
| lucor_nor2_1 | lucor_nor2_1 A->Y when !B | fall_transition | 0.563 | 0.555 | no | yes | +7.46 % | +7.66 % | 0.0001375 0.0003873 0.001541 0.003074 0.008659 0.0244 0.06873 |
| lucor_nor2_1 | lucor_nor2_1 B->Y when !A | cell_rise | 0.659 | 0.562 | no | yes | -2.88 % | -6.28 % | 0.0001375 0.001091 0.003074 0.006131 0.01223 0.0244 0.06873 |
| lucor_nor2_1 | lucor_nor2_1 B->Y when !A | cell_fall | 0.686 | 0.478 | no | no | -4.88 % | -6.11 % | 0.0001375 0.001541 0.004341 0.008659 0.01727 0.03446 0.06873 |
| lucor_nor2_1 | lucor_nor2_1 B->Y when !A | fall_transition | 0.566 | 0.566 | no | yes | +3.43 % | +5.75 % | 0.0001375 0.001091 0.002176 0.004341 0.008659 0.0244 0.06873 |
| lucor_nor2_2 | lucor_nor2_2 A->Y when !B | cell_rise | 0.726 | 0.629 | no | yes | -3.32 % | -6.46 % | 0.0002748 0.00308 0.008679 0.01731 0.03453 0.06888 0.1374 |
| lucor_nor2_2 | lucor_nor2_2 A->Y when !B | cell_fall | 0.733 | 0.709 | no | yes | -3.53 % | -6.68 % | 0.0002748 0.002181 0.006145 0.01731 0.03453 0.06888 0.1374 |
| lucor_nor2_2 | lucor_nor2_2 A->Y when !B | rise_transition | 0.676 | 0.663 | no | yes | -5.60 % | -5.36 % | 0.0002748 0.001093 0.002181 0.006145 0.01731 0.04877 0.1374 |
| lucor_nor2_2 | lucor_nor2_2 A->Y when !B | fall_transition | 0.563 | 0.555 | no | yes | +6.05 % | +6.55 % | 0.0002748 0.0007742 0.00308 0.006145 0.01731 0.04877 0.1374 |
| lucor_nor2_2 | lucor_nor2_2 B->Y when !A | cell_rise | 0.659 | 0.562 | no | yes | -2.76 % | -5.84 % | 0.0002748 0.002181 0.006145 0.01226 0.02445 0.04877 0.1374 |
| lucor_nor2_2 | lucor_nor2_2 B->Y when !A | cell_fall | 0.686 | 0.478 | no | no | -4.67 % | -5.77 % | 0.0002748 0.00308 0.008679 0.01731 0.03453 0.06888 0.1374 |
| lucor_nor2_2 | lucor_nor2_2 B->Y when !A | rise_transition | 0.495 | 0.493 | no | yes | -2.78 % | +4.42 % | 0.0002748 0.0003881 0.002181 0.006145 0.01731 0.04877 0.1374 |
| lucor_nor2_2 | lucor_nor2_2 B->Y when !A | fall_transition | 0.566 | 0.566 | no | yes | +3.30 % | +5.65 % | 0.0002748 0.002181 0.004351 0.008679 0.01731 0.04877 0.1374 |
| lucor_nor2_4 | lucor_nor2_4 A->Y when !B | cell_rise | 0.726 | 0.629 | no | yes | -3.15 % | -7.01 % | 0.0005492 0.006156 0.01734 0.0346 0.06901 0.1377 0.2746 |
| lucor_nor2_4 | lucor_nor2_4 A->Y when !B | cell_fall | 0.733 | 0.709 | no | yes | -3.43 % | -6.99 % | 0.0005492 0.004359 0.01228 0.0346 0.06901 0.1377 0.2746 |
| lucor_nor2_4 | lucor_nor2_4 A->Y when !B | rise_transition | 0.676 | 0.669 | no | yes | -4.72 % | -5.84 % | 0.0005492 0.003086 0.004359 0.01228 0.0346 0.09747 0.2746 |
| lucor_nor2_4 | lucor_nor2_4 A->Y when !B | fall_transition | 0.563 | 0.555 | no | yes | +8.61 % | +9.22 % | 0.0005492 0.001547 0.006156 0.01228 0.0346 0.09747 0.2746 |
| lucor_nor2_4 | lucor_nor2_4 B->Y when !A | cell_rise | 0.659 | 0.563 | no | yes | -2.52 % | -6.36 % | 0.0005492 0.004359 0.01228 0.0245 0.04887 0.09747 0.2746 |
| lucor_nor2_4 | lucor_nor2_4 B->Y when !A | cell_fall | 0.686 | 0.477 | no | no | -4.83 % | -6.18 % | 0.0005492 0.006156 0.01734 0.0346 0.06901 0.1377 0.2746 |
| lucor_nor2_4 | lucor_nor2_4 B->Y when !A | fall_transition | 0.586 | 0.570 | no | yes | +3.27 % | +5.48 % | 0.0005492 0.004359 0.006156 0.01228 0.0346 0.09747 0.2746 |

### ff_n40C_1v95 (586 items judged: constraint vs direct transient, kit's tables, off-grid, on-grid, table fit's training points, tie cell level and leakage)

The corner is left out whole: no library is written or offered (the checks' designs are built from lucor_inv_1, lucor_ennand_1, lucor_dfrtp_1, which the gates leave out); its design-level checks are not run.

Passing every gate, not written (the corner is left out): lucor_buf_1, lucor_buf_2, lucor_buf_4, lucor_mux2_1, lucor_tiehi_1, lucor_tielo_1, lucor_dfxtp_1, lucor_dlxtp_1.

Left out:

| cell | gate | item | measured | bound |
|---|---|---|---|---|
| lucor_aoi21_1 | off-grid | lucor_aoi21_1 A1->Y when A2&!B1 cell_fall | -12.27 % at 1.232 ns / 1.949 fF (STA 17.40 ps, SPICE reference 19.83 ps); outside: 1 of 10 seeded, 17 of 72 interval | 5 % (1 ps under 20 ps) |
| lucor_aoi21_1 | off-grid | lucor_aoi21_1 B1->Y when !A1&!A2 cell_fall | +2668.05 % at 0.9516 ns / 3.244 fF (STA -2.89 ps, SPICE reference -0.10 ps); outside: 2 of 10 seeded, 22 of 72 interval | 5 % (1 ps under 20 ps) |
| lucor_aoi21_1 | off-grid | lucor_aoi21_1 B1->Y when !A1&A2 cell_fall | -29.12 % at 1.272 ns / 5.748 fF (STA 8.54 ps, SPICE reference 12.05 ps); outside: 3 of 10 seeded, 32 of 108 interval | 5 % (1 ps under 20 ps) |
| lucor_aoi21_1 | off-grid | lucor_aoi21_1 B1->Y when A1&!A2 cell_fall | -17.44 % at 1.257 ns / 5.978 fF (STA 17.20 ps, SPICE reference 20.84 ps); outside: 4 of 10 seeded, 24 of 72 interval | 5 % (1 ps under 20 ps) |
| lucor_aoi21_1 | table fit's training points | lucor_aoi21_1 A1->Y when A2&!B1 cell_fall | written table 2.373x the bound over the grid and 198 training points (SPICE values); the best table on its index 1.008x | 1.0x the off-grid bound at every grid and training point |
| lucor_aoi21_1 | table fit's training points | lucor_aoi21_1 B1->Y when !A1&!A2 cell_fall | written table 2.926x the bound over the grid and 198 training points (SPICE values); the best table on its index 1.207x | 1.0x the off-grid bound at every grid and training point |
| lucor_aoi21_1 | table fit's training points | lucor_aoi21_1 B1->Y when !A1&A2 cell_fall | written table 3.128x the bound over the grid and 198 training points (SPICE values); the best table on its index 1.329x | 1.0x the off-grid bound at every grid and training point |
| lucor_aoi21_1 | table fit's training points | lucor_aoi21_1 B1->Y when A1&!A2 cell_fall | written table 3.011x the bound over the grid and 198 training points (SPICE values); the best table on its index 1.217x | 1.0x the off-grid bound at every grid and training point |
| lucor_dfrtp_1 | constraint vs direct transient | lucor_dfrtp_1 recovery clk 0.01 reset 1.5: C->Q beyond 1 % at recovery - (resolution + 2 tol) | +0.9982 % at 782.639 ps (C->Q 101.888 ps released long before, Q at 3.264 fF; written 784.79 ps, resolution 1.147 ps) | lost, or C->Q more than 1 % above, at the written recovery - (resolution + 1 ps) |
| lucor_ennand_1 | off-grid | lucor_ennand_1 EN->Y when A cell_fall | -7.36 % at 1.165 ns / 2.735 fF (STA 14.16 ps, SPICE reference 15.29 ps); outside: 0 of 10 seeded, 1 of 72 interval | 5 % (1 ps under 20 ps) |
| lucor_inv_1 | off-grid | lucor_inv_1 A->Y cell_fall | -22.48 % at 1.042 ns / 4.329 fF (STA 8.82 ps, SPICE reference 11.38 ps); outside: 5 of 10 seeded, 23 of 72 interval | 5 % (1 ps under 20 ps) |
| lucor_inv_1 | table fit's training points | lucor_inv_1 A->Y cell_fall | written table 3.003x the bound over the grid and 198 training points (SPICE values); the best table on its index 1.247x | 1.0x the off-grid bound at every grid and training point |
| lucor_inv_2 | off-grid | lucor_inv_2 A->Y cell_fall | -12.83 % at 1.052 ns / 13.46 fF (STA 35.99 ps, SPICE reference 41.29 ps); outside: 1 of 10 seeded, 21 of 72 interval | 5 % (1 ps under 20 ps) |
| lucor_inv_2 | table fit's training points | lucor_inv_2 A->Y cell_fall | written table 2.771x the bound over the grid and 198 training points (SPICE values); the best table on its index 1.248x | 1.0x the off-grid bound at every grid and training point |
| lucor_inv_4 | off-grid | lucor_inv_4 A->Y cell_fall | -29.22 % at 1.125 ns / 17.89 fF (STA 6.18 ps, SPICE reference 8.73 ps); outside: 3 of 10 seeded, 22 of 72 interval | 5 % (1 ps under 20 ps) |
| lucor_inv_4 | table fit's training points | lucor_inv_4 A->Y cell_fall | written table 2.770x the bound over the grid and 198 training points (SPICE values); the best table on its index 1.248x | 1.0x the off-grid bound at every grid and training point |
| lucor_nand2_1 | off-grid | lucor_nand2_1 A->Y when B cell_fall | -5.19 % at 1.041 ns / 4.636 fF (STA 49.24 ps, SPICE reference 51.94 ps); outside: 0 of 10 seeded, 1 of 72 interval | 5 % (1 ps under 20 ps) |
| lucor_nand2_1 | off-grid | lucor_nand2_1 B->Y when A cell_fall | -6.25 % at 1.101 ns / 2.876 fF (STA 19.74 ps, SPICE reference 21.06 ps); outside: 0 of 10 seeded, 1 of 72 interval | 5 % (1 ps under 20 ps) |
| lucor_nand2_2 | off-grid | lucor_nand2_2 B->Y when A cell_fall | -6.27 % at 1.244 ns / 6.976 fF (STA 23.90 ps, SPICE reference 25.50 ps); outside: 0 of 10 seeded, 1 of 72 interval | 5 % (1 ps under 20 ps) |
| lucor_nand2_4 | off-grid | lucor_nand2_4 B->Y when A cell_fall | -6.14 % at 1.056 ns / 10.52 fF (STA 17.48 ps, SPICE reference 18.62 ps); outside: 0 of 10 seeded, 1 of 72 interval | 5 % (1 ps under 20 ps) |
| lucor_nor2_1 | off-grid | lucor_nor2_1 A->Y when !B cell_fall | -21.15 % at 1.222 ns / 6.046 fF (STA 15.22 ps, SPICE reference 19.30 ps); outside: 6 of 10 seeded, 30 of 108 interval | 5 % (1 ps under 20 ps) |
| lucor_nor2_1 | off-grid | lucor_nor2_1 B->Y when !A cell_fall | +14.21 % at 0.9893 ns / 1.044 fF (STA -18.14 ps, SPICE reference -15.88 ps); outside: 4 of 10 seeded, 20 of 72 interval | 5 % (1 ps under 20 ps) |
| lucor_nor2_1 | table fit's training points | lucor_nor2_1 A->Y when !B cell_fall | written table 3.537x the bound over the grid and 198 training points (SPICE values); the best table on its index 1.316x | 1.0x the off-grid bound at every grid and training point |
| lucor_nor2_1 | table fit's training points | lucor_nor2_1 B->Y when !A cell_fall | written table 2.894x the bound over the grid and 198 training points (SPICE values); the best table on its index 1.174x | 1.0x the off-grid bound at every grid and training point |
| lucor_nor2_2 | off-grid | lucor_nor2_2 A->Y when !B cell_fall | +34.06 % at 0.831 ns / 4.761 fF (STA -11.34 ps, SPICE reference -8.46 ps); outside: 4 of 10 seeded, 36 of 108 interval, 1 of 1 case; fixed case 0.4443 ns / 4.286 fF: -15.92 % (outside) | 5 % (1 ps under 20 ps) |
| lucor_nor2_2 | off-grid | lucor_nor2_2 B->Y when !A cell_fall | -30.52 % at 1.14 ns / 6.451 fF (STA 6.23 ps, SPICE reference 8.97 ps); outside: 2 of 10 seeded, 19 of 72 interval | 5 % (1 ps under 20 ps) |
| lucor_nor2_2 | table fit's training points | lucor_nor2_2 A->Y when !B cell_fall | written table 3.536x the bound over the grid and 198 training points (SPICE values); the best table on its index 1.317x | 1.0x the off-grid bound at every grid and training point |
| lucor_nor2_2 | table fit's training points | lucor_nor2_2 B->Y when !A cell_fall | written table 2.894x the bound over the grid and 198 training points (SPICE values); the best table on its index 1.174x | 1.0x the off-grid bound at every grid and training point |
| lucor_nor2_4 | off-grid | lucor_nor2_4 A->Y when !B cell_fall | -16.32 % at 1.178 ns / 26.04 fF (STA 23.52 ps, SPICE reference 28.10 ps); outside: 4 of 10 seeded, 36 of 108 interval | 5 % (1 ps under 20 ps) |
| lucor_nor2_4 | off-grid | lucor_nor2_4 B->Y when !A cell_fall | -21.77 % at 1.03 ns / 12.15 fF (STA 10.14 ps, SPICE reference 12.96 ps); outside: 3 of 10 seeded, 19 of 72 interval | 5 % (1 ps under 20 ps) |
| lucor_nor2_4 | table fit's training points | lucor_nor2_4 A->Y when !B cell_fall | written table 3.137x the bound over the grid and 198 training points (SPICE values); the best table on its index 1.319x | 1.0x the off-grid bound at every grid and training point |
| lucor_nor2_4 | table fit's training points | lucor_nor2_4 B->Y when !A cell_fall | written table 2.894x the bound over the grid and 198 training points (SPICE values); the best table on its index 1.174x | 1.0x the off-grid bound at every grid and training point |

Variation not judged at this corner (the corner is left out whole): no ocv_* groups written.

Off-grid gate (STA vs the reference family, 5 % with the 1 ps floor): seeded points: 480 values on the written cells, worst 3.55 %, median 0.34 %; 42 of 1440 outside on every cell checked; interval points: 2016 values on the written cells, worst 4.48 %, median 0.39 %; 326 of 9216 outside on every cell checked; fixed-case points: none on the written cells; 1 of 4 outside.

The fit's own figure (each timing table as written, over the grid and its training points, in units of the bound): 128 tables, 13 above 1; worst on the written cells 0.924 (lucor_mux2_1 S->Y when !A0&A1 cell_rise).

Cost (decks; ngspice analysis time, cached decks as recorded): characterisation 3715 decks, 2028 s; off-grid gate case 1 decks, 0 s (0.00x), interval 2340 decks, 523 s (0.26x), seeded 370 decks, 98 s (0.05x).

Load indices chosen (lucor/characterise/fit.py choose_loads) for the tables whose SPICE values on the rule grid missed a training point. `t_rule` / `t_chosen`: the best-table figure (the linear program's worst |error| / bound over the rule grid's and the training set's points) on the rule grid and on the chosen index, the smallest of every index of the 19 candidates (proven by the search's branch and bound; `proven` no: its count ran out first); `worst`: the written table over the off-grid gate's points; `rule worst`: the rule grid's SPICE table read bilinearly at the same points; index in pF.

| cell | arc | table | t_rule | t_chosen | proven | fitted | worst | rule worst | index |
|---|---|---|---|---|---|---|---|---|---|
| lucor_aoi21_1 | lucor_aoi21_1 A1->Y when A2&!B1 | cell_fall | 1.090 | 1.008 | yes | no | -169.56 % | -205.23 % | 0.0006993 0.00122 0.001612 0.002813 0.008564 0.03444 0.1049 |
| lucor_aoi21_1 | lucor_aoi21_1 A2->Y when A1&!B1 | cell_fall | 1.075 | 0.990 | no | yes | -8.47 % | -22.86 % | 0.0006993 0.00122 0.002813 0.008564 0.01974 0.0455 0.1049 |
| lucor_aoi21_1 | lucor_aoi21_1 B1->Y when !A1&!A2 | cell_fall | 1.589 | 1.207 | yes | no | +2668.05 % | +2948.91 % | 0.0006993 0.002129 0.003715 0.004908 0.008564 0.02608 0.1049 |
| lucor_aoi21_1 | lucor_aoi21_1 B1->Y when !A1&A2 | cell_fall | 1.741 | 1.329 | yes | no | -106.78 % | -96.36 % | 0.0006993 0.002129 0.003715 0.004908 0.008564 0.02608 0.1049 |
| lucor_aoi21_1 | lucor_aoi21_1 B1->Y when !A1&A2 | rise_transition | 0.534 | 0.527 | no | yes | +2.95 % | -5.27 % | 0.0006993 0.00122 0.003715 0.008564 0.01974 0.0455 0.1049 |
| lucor_aoi21_1 | lucor_aoi21_1 B1->Y when A1&!A2 | cell_fall | 1.548 | 1.217 | yes | no | +312.54 % | +312.55 % | 0.0006993 0.001612 0.003715 0.004908 0.008564 0.02608 0.1049 |
| lucor_buf_1 | lucor_buf_1 A->Y | cell_rise | 0.676 | 0.591 | no | yes | -3.46 % | -7.24 % | 0.001353 0.001787 0.002361 0.003119 0.00412 0.007189 0.2029 |
| lucor_ennand_1 | lucor_ennand_1 A->Y when EN | cell_fall | 1.147 | 0.943 | yes | yes | -10.52 % | -47.36 % | 0.001346 0.002348 0.003101 0.007149 0.02177 0.05017 0.2018 |
| lucor_ennand_1 | lucor_ennand_1 EN->Y when A | cell_fall | 1.198 | 0.946 | yes | yes | -10.58 % | -45.44 % | 0.001346 0.002348 0.003101 0.005412 0.01248 0.03798 0.2018 |
| lucor_inv_1 | lucor_inv_1 A->Y | cell_fall | 1.708 | 1.247 | yes | no | +874.61 % | +874.80 % | 0.001353 0.003118 0.004119 0.005441 0.01254 0.05044 0.2029 |
| lucor_inv_2 | lucor_inv_2 A->Y | cell_fall | 1.708 | 1.248 | yes | no | +114.48 % | +250.26 % | 0.002705 0.006234 0.008235 0.01088 0.02508 0.1009 0.4057 |
| lucor_inv_4 | lucor_inv_4 A->Y | cell_fall | 1.708 | 1.248 | yes | no | +106.77 % | +106.80 % | 0.005408 0.01246 0.01646 0.02175 0.05014 0.2017 0.8111 |
| lucor_mux2_1 | lucor_mux2_1 S->Y when !A0&A1 | cell_rise | 0.547 | 0.473 | no | no | -4.42 % | -5.32 % | 0.00136 0.001797 0.002373 0.003135 0.004141 0.007227 0.204 |
| lucor_nand2_1 | lucor_nand2_1 A->Y when B | cell_fall | 1.147 | 0.943 | yes | yes | -8.98 % | -33.72 % | 0.001346 0.002348 0.003101 0.007149 0.01648 0.05017 0.2018 |
| lucor_nand2_1 | lucor_nand2_1 B->Y when A | cell_fall | 1.198 | 0.946 | yes | yes | -27.36 % | -95.90 % | 0.001346 0.002348 0.003101 0.005412 0.01248 0.03798 0.2018 |
| lucor_nand2_2 | lucor_nand2_2 A->Y when B | cell_fall | 1.147 | 0.943 | yes | yes | -28.83 % | -78.28 % | 0.002689 0.004693 0.006199 0.01429 0.03294 0.1003 0.4034 |
| lucor_nand2_2 | lucor_nand2_2 B->Y when A | cell_fall | 1.198 | 0.946 | yes | yes | -6.27 % | +14.10 % | 0.002689 0.004693 0.006199 0.01082 0.02494 0.07593 0.4034 |
| lucor_nand2_4 | lucor_nand2_4 A->Y when B | cell_fall | 1.146 | 0.943 | yes | yes | +8.49 % | +27.23 % | 0.005375 0.009379 0.01239 0.02856 0.08694 0.2004 0.8062 |
| lucor_nand2_4 | lucor_nand2_4 B->Y when A | cell_fall | 1.198 | 0.946 | yes | yes | -6.14 % | -15.95 % | 0.005375 0.009379 0.01239 0.02162 0.04983 0.1517 0.8062 |
| lucor_nor2_1 | lucor_nor2_1 A->Y when !B | cell_fall | 1.728 | 1.316 | yes | no | -78.14 % | -78.14 % | 0.0007047 0.001624 0.003744 0.004946 0.00863 0.02628 0.1057 |
| lucor_nor2_1 | lucor_nor2_1 A->Y when !B | rise_transition | 0.559 | 0.544 | no | yes | +3.16 % | -4.45 % | 0.0007047 0.0009308 0.002834 0.00863 0.01989 0.04586 0.1057 |
| lucor_nor2_1 | lucor_nor2_1 B->Y when !A | cell_fall | 1.325 | 1.174 | yes | no | -16.39 % | -17.66 % | 0.0007047 0.001624 0.002834 0.003744 0.00863 0.02628 0.1057 |
| lucor_nor2_2 | lucor_nor2_2 A->Y when !B | cell_fall | 1.729 | 1.317 | yes | no | +99.66 % | +100.92 % | 0.001409 0.003247 0.007485 0.009887 0.01725 0.05254 0.2113 |
| lucor_nor2_2 | lucor_nor2_2 A->Y when !B | rise_transition | 0.558 | 0.544 | no | yes | +2.82 % | -3.68 % | 0.001409 0.001861 0.005666 0.01725 0.03977 0.09168 0.2113 |
| lucor_nor2_2 | lucor_nor2_2 B->Y when !A | cell_fall | 1.325 | 1.174 | yes | no | -30.52 % | -36.07 % | 0.001409 0.003247 0.005666 0.007485 0.01725 0.05254 0.2113 |
| lucor_nor2_4 | lucor_nor2_4 A->Y when !B | cell_fall | 1.730 | 1.319 | yes | no | -608.03 % | -728.26 % | 0.002816 0.008573 0.01496 0.01976 0.03448 0.105 0.4224 |
| lucor_nor2_4 | lucor_nor2_4 A->Y when !B | rise_transition | 0.558 | 0.543 | no | yes | +3.14 % | -3.55 % | 0.002816 0.00372 0.01132 0.03448 0.07949 0.1832 0.4224 |
| lucor_nor2_4 | lucor_nor2_4 B->Y when !A | cell_fall | 1.325 | 1.174 | yes | no | +59.01 % | +82.66 % | 0.002816 0.00649 0.01132 0.01496 0.03448 0.105 0.4224 |

<!-- /libraries -->

## The per-table load index: each corner's library before and after

Before: `make lib CORNER=X` at each corner on acb763f, every table on its cell's rule grid (the
fit trained on 42 points an arc: every grid cell's centre and 6 seeded points). After: on 56337cc
with each table's load index chosen by its best-table figure over 198 training points an arc
(lucor/characterise/fit.py choose_loads; the block above lists every searched table), the same
off-grid points (seed 2026, drawn on the rule grid), the 8-core development machine.

| corner | written before | written after | left out after (off-grid unless named) |
|---|---|---|---|
| tt_025C_1v80 | 18 of 20 (NOR2 x1, x4 out: A->Y when !B cell_fall -7.66 / -5.08 %) | 20 of 20 (NOR2 A->Y when !B cell_fall now -2.73 / -3.57 %) | none |
| ss_100C_1v60 | 16 pass; left out whole (the DFF) | 16 pass; left out whole (the DFF) | the DFF (the kit's tables, 31.3 %), NAND2 x1/x2/x4 (A->Y when B cell_rise -7.94 / -9.75 / -8.27 %: the best index of all 6188 is the rule grid, 1.04x; x1 also the kit's tables, 26.0 %) |
| ff_n40C_1v95 | 8 pass; left out whole (INV x1, the enable NAND, the reset DFF) | 12 pass (NAND2 x1/x2/x4 and the enable NAND back); left out whole (INV x1, the reset DFF) | INV x1/x2/x4 (A->Y cell_fall, best index 1.25x), NOR2 x1/x2/x4 (A->Y when !B cell_fall 1.32x, B->Y when !A 1.17x), AOI21 (B1->Y and A1->Y cell_fall, 1.01..1.33x), the reset DFF (recovery: constraint vs direct transient) |

Off-grid |error| over every value of the gate (4 tables x 10 points x every arc), worst / median:

| corner | before, written cells (`make corners` on fb35f95) | after, written (or passing) cells | after, every cell |
|---|---|---|---|
| tt_025C_1v80 | cell_fall 4.99 / 0.60 %, cell_rise 4.37 / 0.31 %, fall_transition 5.56 / 0.56 % (inside the 1 ps floor), rise_transition 3.69 / 0.26 % | cell_fall 4.79 / 0.61 %, cell_rise 4.37 / 0.32 %, fall_transition 5.56 / 0.63 % (inside the floor), rise_transition 3.69 / 0.28 %; all 1440 values 5.56 / 0.47 %, none outside | the same (every cell written) |
| ss_100C_1v60 | cell_fall 4.45 / 1.04 %, cell_rise 4.81 / 0.91 %, fall_transition 8.24 / 0.96 % (inside the floor), rise_transition 4.62 / 0.54 % | cell_fall 4.45 / 1.08 %, cell_rise 4.69 / 0.83 %, fall_transition 8.34 / 0.91 % (inside the floor), rise_transition 4.74 / 0.51 %; 1160 values 8.34 / 0.84 %, none outside | 1440 values 9.75 / 0.91 %, 14 outside |
| ff_n40C_1v95 | cell_fall 2.90 / 0.62 %, cell_rise 3.55 / 0.34 %, fall_transition 2.41 / 0.39 %, rise_transition 2.09 / 0.09 % (8 cells) | cell_fall 10.58 / 0.64 % (inside the floor), cell_rise 3.76 / 0.36 %, fall_transition 3.35 / 0.61 %, rise_transition 3.72 / 0.24 % (12 cells); 800 values 10.58 / 0.45 %, none outside | 1440 values 78.14 / 0.55 %, 42 outside |

Before, the off-grid figures are those of the cells each corner's gates let through (`make corners`);
after, of the cells passing at that corner, from `build/X/offgrid.csv` of the runs above. The
sections below this block are `make corners`' on fb35f95, before the load index.

Every corner runs the same code with the corner as its only parameter: the kit header of that corner gives operating conditions, trip points, units and grids; the combined model library's section of the same name gives the models. One merged library per corner whose gates let it be offered (build/corners/<corner>/).

Run: `make corners` on commit fb35f95372ae, host vm.

- **tt_025C_1v80**: models `tt`, 1.8 V, 25 C; transition grid 0.01..1.5 ns; INV x1 C_max 0.1831 pF
- **ss_100C_1v60**: models `ss`, 1.6 V, 100 C; transition grid 0.01..5 ns; INV x1 C_max 0.1436 pF
- **ff_n40C_1v95**: models `ff`, 1.95 V, -40 C; transition grid 0.01..1.5 ns; INV x1 C_max 0.2029 pF

Pass marks at every corner: off-grid 5% (1 ps under 20 ps; SPICE side: the independent reference family, lucor/reference/) on the cells written (a cell that misses is left out: each corner's cells written and left out, below) and whole-path arrival 10% where the corner's library is offered. Stage delays are held to 5% (10% with the waveform reason) only at tt; at the other corners they are counted against that bound, with their split below. Stage transitions (every corner) and the other corners' stage delays are held to 5 % and their misses are rows of tests/unmet.toml, the list of figures not yet met.

| corner | check | values | worst | median | outside |
|---|---|---|---|---|---|
| tt_025C_1v80 | off-grid cell_fall | 330 | 4.99% | 0.60% | 0 |
| tt_025C_1v80 | off-grid cell_rise | 310 | 4.37% | 0.31% | 0 |
| tt_025C_1v80 | off-grid fall_transition | 330 | 5.56% | 0.56% | 0 |
| tt_025C_1v80 | off-grid rise_transition | 310 | 3.69% | 0.26% | 0 |
| tt_025C_1v80 | paths path_arrival | 18 | 2.33% | 1.41% | 0 |
| tt_025C_1v80 | paths stage_delay | 126 | 7.91% | 2.66% | 0 |
| tt_025C_1v80 | paths stage_slew | 126 | 15.33% | 7.41% | 99 |
| ss_100C_1v60 | off-grid cell_fall | 300 | 4.45% | 1.04% | 0 |
| ss_100C_1v60 | off-grid cell_rise | 280 | 4.81% | 0.91% | 0 |
| ss_100C_1v60 | off-grid fall_transition | 300 | 8.24% | 0.96% | 0 |
| ss_100C_1v60 | off-grid rise_transition | 280 | 4.62% | 0.54% | 0 |
| ff_n40C_1v95 | off-grid cell_fall | 120 | 2.90% | 0.62% | 0 |
| ff_n40C_1v95 | off-grid cell_rise | 120 | 3.55% | 0.34% | 0 |
| ff_n40C_1v95 | off-grid fall_transition | 120 | 2.41% | 0.39% | 0 |
| ff_n40C_1v95 | off-grid rise_transition | 120 | 2.09% | 0.09% | 0 |

## tt_025C_1v80: cells written and left out (this run's gates: no variation tables)

`lucor_tt_025C_1v80.lib`: 18 of 20 cells written.

Written: lucor_inv_1, lucor_inv_2, lucor_inv_4, lucor_buf_1, lucor_buf_2, lucor_buf_4, lucor_nand2_1, lucor_nand2_2, lucor_nand2_4, lucor_nor2_2, lucor_aoi21_1, lucor_mux2_1, lucor_ennand_1, lucor_tiehi_1, lucor_tielo_1, lucor_dfxtp_1, lucor_dfrtp_1, lucor_dlxtp_1.

Left out:

| cell | gate | item | measured | bound |
|---|---|---|---|---|
| lucor_nor2_1 | off-grid | lucor_nor2_1 A->Y when !B cell_fall | -7.66 % at 0.9455 ns / 2.01 fF (STA 50.34 ps, SPICE reference 54.51 ps); 2 of 10 points outside | 5 % (1 ps under 20 ps) |
| lucor_nor2_4 | off-grid | lucor_nor2_4 A->Y when !B cell_fall | -5.08 % at 0.4123 ns / 8.39 fF (STA 54.04 ps, SPICE reference 56.94 ps); 1 of 10 points outside | 5 % (1 ps under 20 ps) |

## tt_025C_1v80: worst off-grid |error| per cell and table

| cell | cell_fall | cell_rise | fall_transition | rise_transition |
|---|---|---|---|---|
| lucor_aoi21_1 | 4.35% | 2.90% | 5.56% | 2.96% |
| lucor_buf_1 | 2.25% | 2.17% | 1.75% | 1.59% |
| lucor_buf_2 | 1.84% | 1.51% | 0.96% | 1.06% |
| lucor_buf_4 | 2.16% | 2.01% | 1.52% | 1.78% |
| lucor_dfrtp_1 | 2.41% | 0.84% | 2.81% | 0.23% |
| lucor_dfxtp_1 | 1.40% | 1.04% | 1.16% | 0.28% |
| lucor_dlxtp_1 | 1.80% | 1.66% | 0.55% | 1.12% |
| lucor_ennand_1 | 3.96% | 3.65% | 3.05% | 3.69% |
| lucor_inv_1 | 3.00% | 3.74% | 2.86% | 3.27% |
| lucor_inv_2 | 3.90% | 3.44% | 2.58% | 3.43% |
| lucor_inv_4 | 3.61% | 3.16% | 3.26% | 3.41% |
| lucor_mux2_1 | 1.99% | 2.47% | 1.63% | 1.58% |
| lucor_nand2_1 | 4.42% | 4.37% | 2.92% | 3.46% |
| lucor_nand2_2 | 4.22% | 3.72% | 2.58% | 3.29% |
| lucor_nand2_4 | 4.25% | 3.72% | 3.17% | 3.58% |
| lucor_nor2_1 | 7.66% | 3.10% | 4.38% | 2.20% |
| lucor_nor2_2 | 4.99% | 2.88% | 3.06% | 2.50% |
| lucor_nor2_4 | 5.08% | 3.01% | 3.25% | 2.71% |

## tt_025C_1v80: off-grid values outside tolerance

Delays in ps. `interp_err`: the bilinear interpolation of the written table at the point vs SPICE there -- the NLDM format's error on this grid; `fidelity`: OpenSTA vs that interpolation.

| arc | table | slew | load | sta | spice | err | interp_err | fidelity |
|---|---|---|---|---|---|---|---|---|
| lucor_nor2_1 A->Y when !B | cell_fall | 0.9455 | 0.00201 | 50.34 | 54.51 | -7.7% | -7.7% | 6.7e-06 |
| lucor_nor2_1 A->Y when !B | cell_fall | 1.315 | 0.002637 | 59.73 | 63.11 | -5.4% | -5.4% | 1.9e-06 |
| lucor_nor2_4 A->Y when !B | cell_fall | 0.4123 | 0.00839 | 54.04 | 56.94 | -5.1% | -5.1% | 7.0e-07 |

Could any table on this grid pass? A linear program finds the 7x7 table whose bilinear lookup has the smallest worst error over SPICE points, in units of the off-grid bound: the table fit's own (grid and training set, lucor/characterise/fit.py) where it already exceeds 1, else `lucor/correlate/tablebound.py` (grid, every cell's centre and 60 seeded points); `at_*`: the point that binds it. `t_best` > 1: no table of the header's template on this grid passes -- the miss is the grid's; `ours_t`: the same measure for our table (SPICE's grid values).

| arc | table | points | t_best | at_slew | at_load | at_spice | ours_t |
|---|---|---|---|---|---|---|---|
| lucor_nor2_1 A->Y when !B | cell_fall | 91 | 1.041 | 0.988 | 0.01118 | 0.1965 | 2.254 |
| lucor_nor2_4 A->Y when !B | cell_fall | 91 | 1.041 | 0.1225 | 0.02942 | 0.07283 | 2.255 |

## tt_025C_1v80: fitted tables (lucor/characterise/fit.py)

Worst |error| over the off-grid validation points (never trained on): SPICE's grid values (sampled) vs the minimax table written instead.

| arc | table | points | sampled_worst | fitted_worst |
|---|---|---|---|---|
| lucor_aoi21_1 B1->Y when !A1&!A2 | cell_fall | 10 | 4.28% | 2.05% |
| lucor_aoi21_1 B1->Y when A1&!A2 | cell_fall | 10 | 4.89% | 3.97% |
| lucor_inv_1 A->Y | cell_fall | 10 | 5.07% | 3.00% |
| lucor_inv_2 A->Y | cell_fall | 10 | 7.32% | 3.90% |
| lucor_inv_4 A->Y | cell_fall | 10 | 7.04% | 3.61% |

## tt_025C_1v80: stage delays

126 stages, 0 outside; STA vs in-path SPICE worst 7.9%, median 2.7%. Split: STA vs the same stage run alone with the header's ramp (the NLDM model) worst 16.1%, median 5.6%; in-path vs isolated SPICE (the real waveform against the ramp) worst 14.6%, median 9.1%.

## tt_025C_1v80: stage transitions

126 stages, 99 outside; STA vs in-path SPICE worst 15.3%, median 7.4%. Split: STA vs the same stage run alone with the header's ramp (the NLDM model) worst 11.6%, median 3.6%; in-path vs isolated SPICE (the real waveform against the ramp) worst 25.0%, median 4.3%.

## ss_100C_1v60: cells written and left out (this run's gates: no variation tables)

The corner is left out whole: no library is written or offered (the checks' designs are built from lucor_dfxtp_1, which the gates leave out); its design-level checks are not run.

Passing every gate, not written (the corner is left out): lucor_inv_1, lucor_inv_2, lucor_inv_4, lucor_buf_1, lucor_buf_2, lucor_buf_4, lucor_nor2_1, lucor_nor2_2, lucor_nor2_4, lucor_aoi21_1, lucor_mux2_1, lucor_ennand_1, lucor_tiehi_1, lucor_tielo_1, lucor_dfrtp_1, lucor_dlxtp_1.

Left out:

| cell | gate | item | measured | bound |
|---|---|---|---|---|
| lucor_dfxtp_1 | kit's tables | lucor_dfxtp_1 vs sky130_fd_sc_hd__dfxtp_1: median \|timing error\| | median \|error\| 31.3 % over 196 timing values at ss_100C_1v60 (cell_rise 51.7 %, cell_fall 44.7 %, rise_transition 27.8 %, fall_transition 9.9 %) | 25 % (median over the compared tables) |
| lucor_nand2_1 | off-grid | lucor_nand2_1 A->Y when B cell_rise | -7.94 % at 3.33 ns / 28.05 fF (STA 899.08 ps, SPICE reference 976.58 ps); 5 of 10 points outside | 5 % (1 ps under 20 ps) |
| lucor_nand2_1 | kit's tables | lucor_nand2_1 vs sky130_fd_sc_hd__nand2_1: median \|timing error\| | median \|error\| 26.0 % over 392 timing values at ss_100C_1v60 (cell_rise 31.4 %, cell_fall 26.8 %, rise_transition 25.0 %, fall_transition 23.3 %); the kit's netlist 18.3 % | 25 % (median over the compared tables) |
| lucor_nand2_2 | off-grid | lucor_nand2_2 A->Y when B cell_rise | -9.75 % at 3.072 ns / 1.082 fF (STA 49.08 ps, SPICE reference 54.39 ps); 5 of 10 points outside | 5 % (1 ps under 20 ps) |
| lucor_nand2_4 | off-grid | lucor_nand2_4 A->Y when B cell_rise | -8.27 % at 2.623 ns / 1.827 fF (STA 50.58 ps, SPICE reference 55.14 ps); 4 of 10 points outside | 5 % (1 ps under 20 ps) |

## ss_100C_1v60: worst off-grid |error| per cell and table

| cell | cell_fall | cell_rise | fall_transition | rise_transition |
|---|---|---|---|---|
| lucor_aoi21_1 | 3.21% | 3.34% | 8.24% | 4.01% |
| lucor_buf_1 | 2.44% | 3.17% | 2.57% | 2.93% |
| lucor_buf_2 | 4.24% | 2.99% | 2.44% | 2.29% |
| lucor_buf_4 | 4.17% | 3.36% | 4.01% | 1.98% |
| lucor_dfrtp_1 | 4.45% | 1.98% | 3.64% | 0.64% |
| lucor_dfxtp_1 | 2.02% | 1.95% | 1.88% | 0.66% |
| lucor_dlxtp_1 | 2.90% | 2.77% | 1.90% | 1.72% |
| lucor_ennand_1 | 2.93% | 4.69% | 3.08% | 4.62% |
| lucor_inv_1 | 3.08% | 3.70% | 2.28% | 3.11% |
| lucor_inv_2 | 3.08% | 4.39% | 3.47% | 3.08% |
| lucor_inv_4 | 3.46% | 4.81% | 2.74% | 3.97% |
| lucor_mux2_1 | 3.90% | 3.64% | 2.59% | 2.79% |
| lucor_nand2_1 | 3.30% | 7.94% | 4.01% | 3.29% |
| lucor_nand2_2 | 2.97% | 9.75% | 2.62% | 3.26% |
| lucor_nand2_4 | 3.26% | 8.27% | 3.82% | 4.00% |
| lucor_nor2_1 | 3.60% | 3.35% | 7.66% | 3.72% |
| lucor_nor2_2 | 3.83% | 3.50% | 3.12% | 2.75% |
| lucor_nor2_4 | 3.65% | 3.75% | 2.66% | 3.88% |

## ss_100C_1v60: off-grid values outside tolerance

Delays in ps. `interp_err`: the bilinear interpolation of the written table at the point vs SPICE there -- the NLDM format's error on this grid; `fidelity`: OpenSTA vs that interpolation.

| arc | table | slew | load | sta | spice | err | interp_err | fidelity |
|---|---|---|---|---|---|---|---|---|
| lucor_nand2_1 A->Y when B | cell_rise | 0.516 | 0.004033 | 155.24 | 163.59 | -5.1% | -5.1% | 1.4e-07 |
| lucor_nand2_1 A->Y when B | cell_rise | 3.33 | 0.02805 | 899.08 | 976.58 | -7.9% | -7.9% | 1.6e-07 |
| lucor_nand2_1 A->Y when B | cell_rise | 0.1571 | 0.003677 | 91.19 | 96.47 | -5.5% | -5.5% | 2.7e-06 |
| lucor_nand2_1 A->Y when B | cell_rise | 0.9866 | 0.0003452 | 61.37 | 64.69 | -5.1% | -5.1% | 2.0e-07 |
| lucor_nand2_1 A->Y when B | cell_rise | 0.4013 | 0.01129 | 228.26 | 244.04 | -6.5% | -6.5% | 9.6e-07 |
| lucor_nand2_2 A->Y when B | cell_rise | 3.072 | 0.001082 | 49.08 | 54.39 | -9.7% | -9.8% | 3.9e-06 |
| lucor_nand2_2 A->Y when B | cell_rise | 0.2858 | 0.01504 | 163.59 | 172.51 | -5.2% | -5.2% | 7.2e-07 |
| lucor_nand2_2 A->Y when B | cell_rise | 3.712 | 0.007989 | 246.03 | 265.16 | -7.2% | -7.2% | 8.9e-07 |
| lucor_nand2_2 A->Y when B | cell_rise | 1.238 | 0.002267 | 100.08 | 106.41 | -5.9% | -5.9% | 4.4e-06 |
| lucor_nand2_2 A->Y when B | cell_rise | 1.142 | 0.005019 | 151.94 | 161.67 | -6.0% | -6.0% | 4.9e-07 |
| lucor_nand2_4 A->Y when B | cell_rise | 3.518 | 0.276 | 1548.30 | 1672.84 | -7.4% | -7.4% | 3.9e-07 |
| lucor_nand2_4 A->Y when B | cell_rise | 0.3332 | 0.01216 | 113.65 | 121.42 | -6.4% | -6.4% | 1.8e-06 |
| lucor_nand2_4 A->Y when B | cell_rise | 2.623 | 0.001827 | 50.58 | 55.14 | -8.3% | -8.3% | 7.9e-06 |
| lucor_nand2_4 A->Y when B | cell_rise | 0.1309 | 0.005054 | 57.11 | 60.36 | -5.4% | -5.4% | 4.6e-07 |

Could any table on this grid pass? A linear program finds the 7x7 table whose bilinear lookup has the smallest worst error over SPICE points, in units of the off-grid bound: the table fit's own (grid and training set, lucor/characterise/fit.py) where it already exceeds 1, else `lucor/correlate/tablebound.py` (grid, every cell's centre and 60 seeded points); `at_*`: the point that binds it. `t_best` > 1: no table of the header's template on this grid passes -- the miss is the grid's; `ours_t`: the same measure for our table (SPICE's grid values).

| arc | table | points | t_best | at_slew | at_load | at_spice | ours_t |
|---|---|---|---|---|---|---|---|
| lucor_nand2_1 A->Y when B | cell_rise | 91 | 1.021 | 1.775 | 0.01582 | 0.5487 | 2.105 |
| lucor_nand2_2 A->Y when B | cell_rise | 91 | 1.02 | 1.775 | 0.0113 | 0.2938 | 2.102 |
| lucor_nand2_4 A->Y when B | cell_rise | 91 | 1.021 | 5 | 0.1782 | 1.506 | 2.105 |

## ss_100C_1v60: fitted tables (lucor/characterise/fit.py)

Worst |error| over the off-grid validation points (never trained on): SPICE's grid values (sampled) vs the minimax table written instead.

| arc | table | points | sampled_worst | fitted_worst |
|---|---|---|---|---|
| lucor_aoi21_1 A1->Y when A2&!B1 | cell_fall | 10 | 3.57% | 2.65% |
| lucor_aoi21_1 A1->Y when A2&!B1 | cell_rise | 10 | 4.73% | 2.25% |
| lucor_aoi21_1 A1->Y when A2&!B1 | fall_transition | 10 | 4.18% | 2.03% |
| lucor_aoi21_1 A2->Y when A1&!B1 | cell_fall | 10 | 5.26% | 2.72% |
| lucor_aoi21_1 A2->Y when A1&!B1 | cell_rise | 10 | 5.12% | 2.91% |
| lucor_aoi21_1 B1->Y when !A1&!A2 | cell_fall | 10 | 5.58% | 2.98% |
| lucor_aoi21_1 B1->Y when !A1&!A2 | cell_rise | 10 | 6.15% | 3.34% |
| lucor_aoi21_1 B1->Y when !A1&!A2 | fall_transition | 10 | 9.70% | 8.24% |
| lucor_aoi21_1 B1->Y when !A1&!A2 | rise_transition | 10 | 3.84% | 4.01% |
| lucor_aoi21_1 B1->Y when !A1&A2 | cell_fall | 10 | 6.12% | 3.21% |
| lucor_aoi21_1 B1->Y when !A1&A2 | cell_rise | 10 | 6.04% | 3.04% |
| lucor_aoi21_1 B1->Y when !A1&A2 | fall_transition | 10 | 6.57% | 6.46% |
| lucor_aoi21_1 B1->Y when !A1&A2 | rise_transition | 10 | 4.67% | 2.93% |
| lucor_aoi21_1 B1->Y when A1&!A2 | cell_fall | 10 | 5.46% | 3.08% |
| lucor_aoi21_1 B1->Y when A1&!A2 | cell_rise | 10 | 3.97% | 2.70% |
| lucor_aoi21_1 B1->Y when A1&!A2 | fall_transition | 10 | 3.45% | 3.32% |
| lucor_aoi21_1 B1->Y when A1&!A2 | rise_transition | 10 | 4.05% | 3.80% |
| lucor_buf_1 A->Y | cell_fall | 10 | 3.98% | 2.44% |
| lucor_buf_2 A->Y | rise_transition | 10 | 2.50% | 2.29% |
| lucor_buf_4 A->Y | rise_transition | 10 | 4.19% | 1.98% |
| lucor_dlxtp_1 D->Q when GATE | cell_fall | 10 | 3.57% | 2.90% |
| lucor_ennand_1 A->Y when EN | cell_fall | 10 | 3.47% | 2.93% |
| lucor_ennand_1 A->Y when EN | fall_transition | 10 | 3.74% | 2.09% |
| lucor_ennand_1 A->Y when EN | rise_transition | 10 | 4.81% | 4.62% |
| lucor_ennand_1 EN->Y when A | cell_fall | 10 | 5.32% | 2.39% |
| lucor_ennand_1 EN->Y when A | cell_rise | 10 | 6.68% | 3.80% |
| lucor_ennand_1 EN->Y when A | rise_transition | 10 | 5.55% | 3.35% |
| lucor_inv_1 A->Y | cell_fall | 10 | 6.40% | 3.08% |
| lucor_inv_1 A->Y | cell_rise | 10 | 7.54% | 3.70% |
| lucor_inv_1 A->Y | fall_transition | 10 | 4.75% | 2.28% |
| lucor_inv_1 A->Y | rise_transition | 10 | 6.07% | 3.11% |
| lucor_inv_2 A->Y | cell_fall | 10 | 5.40% | 3.08% |
| lucor_inv_2 A->Y | cell_rise | 10 | 6.92% | 4.39% |
| lucor_inv_2 A->Y | fall_transition | 10 | 5.85% | 3.47% |
| lucor_inv_2 A->Y | rise_transition | 10 | 5.24% | 3.08% |
| lucor_inv_4 A->Y | cell_fall | 10 | 6.53% | 3.46% |
| lucor_inv_4 A->Y | cell_rise | 10 | 6.88% | 4.81% |
| lucor_inv_4 A->Y | fall_transition | 10 | 3.81% | 2.74% |
| lucor_inv_4 A->Y | rise_transition | 10 | 7.66% | 3.97% |
| lucor_mux2_1 S->Y when !A0&A1 | rise_transition | 10 | 3.04% | 2.61% |
| lucor_nand2_1 A->Y when B | cell_fall | 10 | 6.19% | 3.11% |
| lucor_nand2_1 A->Y when B | fall_transition | 10 | 4.70% | 2.46% |
| lucor_nand2_1 A->Y when B | rise_transition | 10 | 6.06% | 3.06% |
| lucor_nand2_1 B->Y when A | cell_fall | 10 | 5.77% | 3.30% |
| lucor_nand2_1 B->Y when A | cell_rise | 10 | 6.81% | 3.86% |
| lucor_nand2_1 B->Y when A | rise_transition | 10 | 5.62% | 3.29% |
| lucor_nand2_2 A->Y when B | cell_fall | 10 | 4.30% | 2.97% |
| lucor_nand2_2 A->Y when B | fall_transition | 10 | 4.66% | 2.16% |
| lucor_nand2_2 A->Y when B | rise_transition | 10 | 5.48% | 3.26% |
| lucor_nand2_2 B->Y when A | cell_fall | 10 | 4.93% | 2.50% |
| lucor_nand2_2 B->Y when A | cell_rise | 10 | 6.13% | 3.47% |
| lucor_nand2_2 B->Y when A | rise_transition | 10 | 5.33% | 2.58% |
| lucor_nand2_4 A->Y when B | cell_fall | 10 | 5.88% | 3.26% |
| lucor_nand2_4 A->Y when B | fall_transition | 10 | 3.90% | 2.82% |
| lucor_nand2_4 A->Y when B | rise_transition | 10 | 5.40% | 4.00% |
| lucor_nand2_4 B->Y when A | cell_fall | 10 | 5.95% | 3.03% |
| lucor_nand2_4 B->Y when A | cell_rise | 10 | 7.57% | 3.89% |
| lucor_nand2_4 B->Y when A | rise_transition | 10 | 6.33% | 3.68% |
| lucor_nor2_1 A->Y when !B | cell_fall | 10 | 4.82% | 3.34% |
| lucor_nor2_1 A->Y when !B | cell_rise | 10 | 4.28% | 3.35% |
| lucor_nor2_1 A->Y when !B | fall_transition | 10 | 7.66% | 7.66% |
| lucor_nor2_1 A->Y when !B | rise_transition | 10 | 2.64% | 1.87% |
| lucor_nor2_1 B->Y when !A | cell_fall | 10 | 5.18% | 3.60% |
| lucor_nor2_1 B->Y when !A | cell_rise | 10 | 5.68% | 3.17% |
| lucor_nor2_1 B->Y when !A | fall_transition | 10 | 4.08% | 2.49% |
| lucor_nor2_2 A->Y when !B | cell_fall | 10 | 6.55% | 3.83% |
| lucor_nor2_2 A->Y when !B | cell_rise | 10 | 6.43% | 3.50% |
| lucor_nor2_2 A->Y when !B | fall_transition | 10 | 4.76% | 3.12% |
| lucor_nor2_2 A->Y when !B | rise_transition | 10 | 4.23% | 2.75% |
| lucor_nor2_2 B->Y when !A | cell_fall | 10 | 5.72% | 3.06% |
| lucor_nor2_2 B->Y when !A | cell_rise | 10 | 4.45% | 2.91% |
| lucor_nor2_2 B->Y when !A | fall_transition | 10 | 4.43% | 2.16% |
| lucor_nor2_2 B->Y when !A | rise_transition | 10 | 4.42% | 2.08% |
| lucor_nor2_4 A->Y when !B | cell_fall | 10 | 5.07% | 3.65% |
| lucor_nor2_4 A->Y when !B | cell_rise | 10 | 4.99% | 3.75% |
| lucor_nor2_4 A->Y when !B | fall_transition | 10 | 3.59% | 2.51% |
| lucor_nor2_4 A->Y when !B | rise_transition | 10 | 4.26% | 2.44% |
| lucor_nor2_4 B->Y when !A | cell_fall | 10 | 5.32% | 3.10% |
| lucor_nor2_4 B->Y when !A | cell_rise | 10 | 5.33% | 3.25% |
| lucor_nor2_4 B->Y when !A | fall_transition | 10 | 4.35% | 2.66% |

## ss_100C_1v60: pipeline stages

Not run: the corner is left out whole (no library to time).

## ff_n40C_1v95: cells written and left out (this run's gates: no variation tables)

The corner is left out whole: no library is written or offered (the checks' designs are built from lucor_inv_1, lucor_ennand_1, lucor_dfrtp_1, which the gates leave out); its design-level checks are not run.

Passing every gate, not written (the corner is left out): lucor_buf_1, lucor_buf_2, lucor_buf_4, lucor_mux2_1, lucor_tiehi_1, lucor_tielo_1, lucor_dfxtp_1, lucor_dlxtp_1.

Left out:

| cell | gate | item | measured | bound |
|---|---|---|---|---|
| lucor_aoi21_1 | off-grid | lucor_aoi21_1 A1->Y when A2&!B1 cell_fall | -5.16 % at 0.9618 ns / 7.395 fF (STA 104.66 ps, SPICE reference 110.35 ps); 1 of 10 points outside | 5 % (1 ps under 20 ps) |
| lucor_aoi21_1 | off-grid | lucor_aoi21_1 A2->Y when A1&!B1 cell_fall | -8.13 % at 0.9241 ns / 1.854 fF (STA 32.98 ps, SPICE reference 35.90 ps); 1 of 10 points outside | 5 % (1 ps under 20 ps) |
| lucor_aoi21_1 | off-grid | lucor_aoi21_1 B1->Y when A1&!A2 cell_fall | -10.56 % at 0.4153 ns / 2.437 fF (STA 19.04 ps, SPICE reference 21.28 ps); 2 of 10 points outside | 5 % (1 ps under 20 ps) |
| lucor_dfrtp_1 | constraint vs direct transient | lucor_dfrtp_1 recovery clk 0.01 reset 1.5: C->Q beyond 1 % at recovery - (resolution + 2 tol) | +0.9982 % at 782.639 ps (C->Q 101.888 ps released long before, Q at 3.264 fF; written 784.79 ps, resolution 1.147 ps) | lost, or C->Q more than 1 % above, at the written recovery - (resolution + 1 ps) |
| lucor_ennand_1 | off-grid | lucor_ennand_1 EN->Y when A cell_fall | -45.44 % at 1.178 ns / 2.317 fF (STA 3.50 ps, SPICE reference 6.42 ps); 1 of 10 points outside | 5 % (1 ps under 20 ps) |
| lucor_inv_1 | off-grid | lucor_inv_1 A->Y cell_fall | -9.96 % at 1.135 ns / 9.276 fF (STA 59.60 ps, SPICE reference 66.20 ps); 3 of 10 points outside | 5 % (1 ps under 20 ps) |
| lucor_inv_2 | off-grid | lucor_inv_2 A->Y cell_fall | +9.57 % at 1.071 ns / 4.159 fF (STA -28.75 ps, SPICE reference -26.24 ps); 2 of 10 points outside | 5 % (1 ps under 20 ps) |
| lucor_inv_4 | off-grid | lucor_inv_4 A->Y cell_fall | +8.78 % at 1.136 ns / 8.79 fF (STA -31.08 ps, SPICE reference -28.57 ps); 2 of 10 points outside | 5 % (1 ps under 20 ps) |
| lucor_nand2_1 | off-grid | lucor_nand2_1 A->Y when B cell_fall | -6.57 % at 0.4053 ns / 1.739 fF (STA 25.62 ps, SPICE reference 27.42 ps); 2 of 10 points outside | 5 % (1 ps under 20 ps) |
| lucor_nand2_1 | off-grid | lucor_nand2_1 B->Y when A cell_fall | -5.52 % at 1.027 ns / 26.27 fF (STA 244.45 ps, SPICE reference 258.73 ps); 1 of 10 points outside | 5 % (1 ps under 20 ps) |
| lucor_nand2_2 | off-grid | lucor_nand2_2 A->Y when B cell_fall | -18.08 % at 1.013 ns / 4.968 fF (STA 13.27 ps, SPICE reference 16.20 ps); 3 of 10 points outside | 5 % (1 ps under 20 ps) |
| lucor_nand2_2 | off-grid | lucor_nand2_2 B->Y when A cell_fall | -5.74 % at 0.7585 ns / 5.33 fF (STA 30.40 ps, SPICE reference 32.25 ps); 1 of 10 points outside | 5 % (1 ps under 20 ps) |
| lucor_nand2_4 | off-grid | lucor_nand2_4 A->Y when B cell_fall | -16.82 % at 0.8916 ns / 8.71 fF (STA 13.28 ps, SPICE reference 15.97 ps); 1 of 10 points outside | 5 % (1 ps under 20 ps) |
| lucor_nand2_4 | off-grid | lucor_nand2_4 B->Y when A cell_fall | -5.54 % at 0.4188 ns / 19.7 fF (STA 62.82 ps, SPICE reference 66.50 ps); 1 of 10 points outside | 5 % (1 ps under 20 ps) |
| lucor_nor2_1 | off-grid | lucor_nor2_1 A->Y when !B cell_fall | -78.14 % at 0.4587 ns / 1.337 fF (STA 0.44 ps, SPICE reference 2.02 ps); 5 of 10 points outside | 5 % (1 ps under 20 ps) |
| lucor_nor2_1 | off-grid | lucor_nor2_1 B->Y when !A cell_fall | -7.29 % at 0.9556 ns / 12.01 fF (STA 101.75 ps, SPICE reference 109.75 ps); 2 of 10 points outside | 5 % (1 ps under 20 ps) |
| lucor_nor2_2 | off-grid | lucor_nor2_2 A->Y when !B cell_fall | +22.90 % at 0.439 ns / 1.602 fF (STA -6.40 ps, SPICE reference -5.21 ps); 4 of 10 points outside | 5 % (1 ps under 20 ps) |
| lucor_nor2_2 | off-grid | lucor_nor2_2 B->Y when !A cell_fall | -6.49 % at 0.4911 ns / 5.743 fF (STA 34.49 ps, SPICE reference 36.89 ps); 1 of 10 points outside | 5 % (1 ps under 20 ps) |
| lucor_nor2_4 | off-grid | lucor_nor2_4 A->Y when !B cell_fall | -23.92 % at 0.5242 ns / 8.279 fF (STA 6.32 ps, SPICE reference 8.30 ps); 4 of 10 points outside | 5 % (1 ps under 20 ps) |
| lucor_nor2_4 | off-grid | lucor_nor2_4 B->Y when !A cell_fall | -5.91 % at 0.3592 ns / 4.039 fF (STA 20.46 ps, SPICE reference 21.74 ps); 2 of 10 points outside | 5 % (1 ps under 20 ps) |

## ff_n40C_1v95: worst off-grid |error| per cell and table

| cell | cell_fall | cell_rise | fall_transition | rise_transition |
|---|---|---|---|---|
| lucor_aoi21_1 | 10.56% | 2.57% | 3.75% | 2.63% |
| lucor_buf_1 | 2.02% | 1.09% | 2.41% | 1.86% |
| lucor_buf_2 | 1.86% | 1.36% | 1.00% | 0.71% |
| lucor_buf_4 | 1.73% | 2.40% | 2.16% | 1.77% |
| lucor_dfrtp_1 | 1.99% | 0.85% | 2.94% | 0.23% |
| lucor_dfxtp_1 | 1.47% | 0.87% | 1.22% | 0.31% |
| lucor_dlxtp_1 | 2.51% | 2.21% | 1.10% | 1.02% |
| lucor_ennand_1 | 45.44% | 3.43% | 2.33% | 2.86% |
| lucor_inv_1 | 9.96% | 3.62% | 3.48% | 2.33% |
| lucor_inv_2 | 9.57% | 3.35% | 3.36% | 2.66% |
| lucor_inv_4 | 8.78% | 3.01% | 2.74% | 2.62% |
| lucor_mux2_1 | 2.90% | 3.55% | 1.75% | 2.09% |
| lucor_nand2_1 | 6.57% | 3.76% | 2.77% | 3.72% |
| lucor_nand2_2 | 18.08% | 3.10% | 2.69% | 3.09% |
| lucor_nand2_4 | 16.82% | 3.62% | 3.35% | 3.30% |
| lucor_nor2_1 | 78.14% | 2.71% | 2.68% | 4.08% |
| lucor_nor2_2 | 22.90% | 2.88% | 3.09% | 2.36% |
| lucor_nor2_4 | 23.92% | 2.94% | 3.18% | 2.19% |

## ff_n40C_1v95: off-grid values outside tolerance

Delays in ps. `interp_err`: the bilinear interpolation of the written table at the point vs SPICE there -- the NLDM format's error on this grid; `fidelity`: OpenSTA vs that interpolation.

| arc | table | slew | load | sta | spice | err | interp_err | fidelity |
|---|---|---|---|---|---|---|---|---|
| lucor_aoi21_1 A1->Y when A2&!B1 | cell_fall | 0.9618 | 0.007395 | 104.66 | 110.35 | -5.2% | -5.2% | 2.1e-06 |
| lucor_aoi21_1 A2->Y when A1&!B1 | cell_fall | 0.9241 | 0.001854 | 32.98 | 35.90 | -8.1% | -8.1% | 1.1e-06 |
| lucor_aoi21_1 B1->Y when A1&!A2 | cell_fall | 1.292 | 0.01448 | 104.63 | 112.90 | -7.3% | -7.3% | 2.1e-06 |
| lucor_aoi21_1 B1->Y when A1&!A2 | cell_fall | 0.4153 | 0.002437 | 19.04 | 21.28 | -10.6% | -10.6% | 2.1e-05 |
| lucor_ennand_1 EN->Y when A | cell_fall | 1.178 | 0.002316 | 3.50 | 6.42 | -45.4% | -45.4% | 5.3e-05 |
| lucor_inv_1 A->Y | cell_fall | 1.135 | 0.009276 | 59.60 | 66.20 | -10.0% | -10.0% | 5.7e-06 |
| lucor_inv_1 A->Y | cell_fall | 0.4701 | 0.02636 | 159.35 | 168.47 | -5.4% | -5.4% | 2.8e-06 |
| lucor_inv_1 A->Y | cell_fall | 0.7397 | 0.00491 | 30.17 | 33.30 | -9.4% | -9.4% | 1.6e-05 |
| lucor_inv_2 A->Y | cell_fall | 0.4135 | 0.007897 | 31.53 | 34.21 | -7.9% | -7.9% | 1.1e-05 |
| lucor_inv_2 A->Y | cell_fall | 1.071 | 0.004158 | -28.75 | -26.24 | 9.6% | 9.6% | 3.2e-06 |
| lucor_inv_4 A->Y | cell_fall | 1.136 | 0.00879 | -31.08 | -28.57 | 8.8% | 8.8% | 4.4e-06 |
| lucor_inv_4 A->Y | cell_fall | 1.268 | 0.05787 | 106.98 | 113.04 | -5.4% | -5.4% | 4.9e-07 |
| lucor_nand2_1 A->Y when B | cell_fall | 1.081 | 0.06027 | 468.67 | 493.88 | -5.1% | -5.1% | 3.6e-08 |
| lucor_nand2_1 A->Y when B | cell_fall | 0.4053 | 0.001739 | 25.62 | 27.42 | -6.6% | -6.6% | 4.2e-07 |
| lucor_nand2_1 B->Y when A | cell_fall | 1.027 | 0.02627 | 244.45 | 258.73 | -5.5% | -5.5% | 7.3e-08 |
| lucor_nand2_2 A->Y when B | cell_fall | 1.013 | 0.004968 | 13.27 | 16.20 | -18.1% | -18.1% | 3.2e-06 |
| lucor_nand2_2 A->Y when B | cell_fall | 1.18 | 0.02491 | 141.65 | 150.15 | -5.7% | -5.7% | 2.5e-06 |
| lucor_nand2_2 A->Y when B | cell_fall | 0.4868 | 0.00902 | 57.92 | 61.44 | -5.7% | -5.7% | 4.0e-06 |
| lucor_nand2_2 B->Y when A | cell_fall | 0.7585 | 0.00533 | 30.40 | 32.25 | -5.7% | -5.7% | 2.6e-06 |
| lucor_nand2_4 A->Y when B | cell_fall | 0.8916 | 0.00871 | 13.28 | 15.97 | -16.8% | -16.8% | 2.6e-05 |
| lucor_nand2_4 B->Y when A | cell_fall | 0.4188 | 0.0197 | 62.82 | 66.50 | -5.5% | -5.5% | 8.0e-06 |
| lucor_nor2_1 A->Y when !B | cell_fall | 0.2205 | 0.002192 | 22.78 | 24.24 | -6.0% | -6.0% | 5.7e-06 |
| lucor_nor2_1 A->Y when !B | cell_fall | 0.4587 | 0.001337 | 0.44 | 2.02 | -78.1% | -78.1% | 3.8e-04 |
| lucor_nor2_1 A->Y when !B | cell_fall | 0.9455 | 0.002356 | -21.06 | -17.71 | 18.9% | 18.9% | 1.4e-05 |
| lucor_nor2_1 A->Y when !B | cell_fall | 1.315 | 0.003091 | -36.74 | -34.00 | 8.0% | 8.0% | 1.3e-05 |
| lucor_nor2_1 A->Y when !B | cell_fall | 0.2039 | 0.00191 | 20.82 | 22.08 | -5.7% | -5.7% | 5.3e-06 |
| lucor_nor2_1 B->Y when !A | cell_fall | 0.5306 | 0.005531 | 57.19 | 60.55 | -5.5% | -5.6% | 6.8e-06 |
| lucor_nor2_1 B->Y when !A | cell_fall | 0.9556 | 0.01201 | 101.75 | 109.75 | -7.3% | -7.3% | 4.5e-06 |
| lucor_nor2_2 A->Y when !B | cell_fall | 0.439 | 0.001602 | -6.40 | -5.21 | 22.9% | 22.9% | 6.6e-05 |
| lucor_nor2_2 A->Y when !B | cell_fall | 0.1957 | 0.01191 | 47.47 | 50.22 | -5.5% | -5.5% | 2.3e-06 |
| lucor_nor2_2 A->Y when !B | cell_fall | 0.3332 | 0.004607 | 19.93 | 21.55 | -7.5% | -7.5% | 1.9e-05 |
| lucor_nor2_2 A->Y when !B | cell_fall | 0.4018 | 0.06337 | 173.05 | 182.74 | -5.3% | -5.3% | 2.9e-06 |
| lucor_nor2_2 B->Y when !A | cell_fall | 0.4911 | 0.005743 | 34.49 | 36.89 | -6.5% | -6.5% | 6.9e-06 |
| lucor_nor2_4 A->Y when !B | cell_fall | 0.5242 | 0.008279 | 6.32 | 8.30 | -23.9% | -23.9% | 6.1e-05 |
| lucor_nor2_4 A->Y when !B | cell_fall | 0.4123 | 0.009836 | 17.25 | 19.66 | -12.3% | -12.3% | 2.5e-05 |
| lucor_nor2_4 A->Y when !B | cell_fall | 0.1892 | 0.004001 | 12.62 | 13.63 | -7.4% | -7.4% | 1.4e-05 |
| lucor_nor2_4 A->Y when !B | cell_fall | 0.1901 | 0.02039 | 42.56 | 45.01 | -5.4% | -5.4% | 2.1e-06 |
| lucor_nor2_4 B->Y when !A | cell_fall | 0.3592 | 0.004039 | 20.46 | 21.74 | -5.9% | -5.9% | 1.9e-05 |
| lucor_nor2_4 B->Y when !A | cell_fall | 0.4287 | 0.05006 | 100.62 | 106.42 | -5.4% | -5.4% | 1.1e-06 |

Could any table on this grid pass? A linear program finds the 7x7 table whose bilinear lookup has the smallest worst error over SPICE points, in units of the off-grid bound: the table fit's own (grid and training set, lucor/characterise/fit.py) where it already exceeds 1, else `lucor/correlate/tablebound.py` (grid, every cell's centre and 60 seeded points); `at_*`: the point that binds it. `t_best` > 1: no table of the header's template on this grid passes -- the miss is the grid's; `ours_t`: the same measure for our table (SPICE's grid values).

| arc | table | points | t_best | at_slew | at_load | at_spice | ours_t |
|---|---|---|---|---|---|---|---|
| lucor_aoi21_1 A1->Y when A2&!B1 | cell_fall | 91 | 1.09 | 0.2823 | 0.01974 | 0.1635 | 2.589 |
| lucor_aoi21_1 A2->Y when A1&!B1 | cell_fall | 91 | 1.075 | 0.06204 | 0.04863 | 0.2053 | 2.611 |
| lucor_aoi21_1 B1->Y when A1&!A2 | cell_fall | 91 | 1.548 | 0.08067 | 0.00564 | 0.03929 | 3.533 |
| lucor_ennand_1 EN->Y when A | cell_fall | 91 | 1.198 | 0.6507 | 0.003101 | 0.04249 | 2.933 |
| lucor_inv_1 A->Y | cell_fall | 91 | 1.708 | 0.988 | 0.1336 | 0.6183 | 4.637 |
| lucor_inv_2 A->Y | cell_fall | 91 | 1.708 | 0.01 | 0.002705 | 0.00994 | 4.636 |
| lucor_inv_4 A->Y | cell_fall | 91 | 1.707 | 0.6507 | 0.1527 | 0.2386 | 4.636 |
| lucor_nand2_1 A->Y when B | cell_fall | 91 | 1.147 | 0.1225 | 0.2018 | 0.7586 | 2.795 |
| lucor_nand2_1 B->Y when A | cell_fall | 91 | 1.198 | 0.01 | 0.007149 | 0.03787 | 2.933 |
| lucor_nand2_2 A->Y when B | cell_fall | 91 | 1.147 | 0.05313 | 0.175 | 0.3331 | 2.795 |
| lucor_nand2_2 B->Y when A | cell_fall | 91 | 1.198 | 0.02305 | 0.4034 | 0.7297 | 2.934 |
| lucor_nand2_4 A->Y when B | cell_fall | 91 | 1.146 | 0.1225 | 0.02856 | 0.06439 | 2.793 |
| lucor_nand2_4 B->Y when A | cell_fall | 91 | 1.198 | 0.02305 | 0.06582 | 0.07454 | 2.932 |
| lucor_nor2_1 A->Y when !B | cell_fall | 91 | 1.728 | 0.05313 | 0.04586 | 0.1268 | 4.174 |
| lucor_nor2_1 B->Y when !A | cell_fall | 91 | 1.325 | 1.5 | 0.003744 | -0.006142 | 3.345 |
| lucor_nor2_2 A->Y when !B | cell_fall | 91 | 1.729 | 1.5 | 0.01725 | 0.03684 | 4.177 |
| lucor_nor2_2 B->Y when !A | cell_fall | 91 | 1.325 | 1.5 | 0.007485 | -0.006166 | 3.344 |
| lucor_nor2_4 A->Y when !B | cell_fall | 91 | 1.73 | 0.1225 | 0.07949 | 0.09022 | 4.183 |
| lucor_nor2_4 B->Y when !A | cell_fall | 91 | 1.325 | 0.6507 | 0.1832 | 0.2768 | 3.343 |

## ff_n40C_1v95: fitted tables (lucor/characterise/fit.py)

Worst |error| over the off-grid validation points (never trained on): SPICE's grid values (sampled) vs the minimax table written instead.

| arc | table | points | sampled_worst | fitted_worst |
|---|---|---|---|---|
| lucor_buf_1 A->Y | cell_rise | 10 | 3.25% | 1.09% |
| lucor_mux2_1 S->Y when !A0&A1 | cell_rise | 10 | 2.12% | 2.12% |

## ff_n40C_1v95: pipeline stages

Not run: the corner is left out whole (no library to time).


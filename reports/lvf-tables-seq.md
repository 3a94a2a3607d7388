# LVF tables: variation from the kit's mismatch models

Every timing arc of every cell carries `ocv_sigma_cell_rise/fall`, `ocv_sigma_rise/fall_transition` (`sigma_type : early_and_late`) and the skew-normal description `ocv_std_dev_*`, `ocv_mean_shift_*`, `ocv_skewness_*` on its own 7x7 index (lucor/characterise/lvf.py, written by lucor/liberty/cells.py).

## How

* **Samples**: decks of the LVF family (`lucor/decks/templates/lvf_arc.sp`): 50 copies of the cell side by side on one ideal input ramp, each its own output and load; the kit's `*_mm` section draws the threshold mismatch per subcircuit instance, so a deck gives 50 independent samples (tests/test_lvf.py: one-way ANOVA between decks, neighbouring copies uncorrelated); the sample file's `.option seed` fixes the draw (a deck of 10 copies repeats the first 10 of a deck of 25 to 1e-4).
* **Drive multipliers**: a device at m = k is one instance to ngspice and draws ONCE, with the sigma of 1/sqrt(l w mult) at the subcircuit's own mult = 1: INV x4 kept at m = 4 equals INV x1 at a quarter of the load copy for copy (tests/test_lvf.py), i.e. its spread would be INV x1's (overstated by sqrt(4)). The LVF decks write every m = k device out as k instances (k fingers, k draws): INV x4's sigma is then about half of INV x1's (measured ratio in the test).
* **Plan**: combinational arcs: the grid points at rows x columns (0, 2, 4, 6) x (0, 2, 4, 6) (16 of 49), 1 decks x 50 copies = 50 samples per point; CLK->Q (the latch's GATE->Q, its enable opening) and the clear arc (with the clock low and, in its own decks, high): the same points, 50 samples. Sigma's own 95 % interval (chi-square): x0.835..x1.246 at 50 samples, x0.835..x1.246 at 50; skewness' standard error 0.34 (0.34).
* **Carrying to the other 33 points**: every copy is the same physical sample at every point of its deck, and its deviation from the nominal copy (the same deck family with the kit's nominal models, so the family's own small offset never enters the mean shift) is its devices' mismatch times smooth sensitivities; each copy's deviation, scaled by the nominal value (a delay's by |nominal| + input transition: delays cross zero at slow ramps and light loads, their spread does not), is carried to every grid point by a cubic spline in log(input transition) and log(load), and added to SPICE's nominal grid value there. Sigma, mean shift and skewness are then those of the carried samples.
* **Choosing the plan** (measured while building it; INV x1 A->Y and NOR2 x1 A->Y, 100 copies at all 49 points, the carried sigma against the copies' own at the points a plan skips, so only the interpolation differs): with the scaled deviations and a cubic spline, 3x3 points (0, 3, 6) miss sigma by 8.8 % median (all four tables), delays' by 32 % worst; 4x4 (0, 2, 4, 6) 5.3 % / 19 %; 5x5 (0, 1, 3, 5, 6) 2.8 % / 18 %; bilinear instead of cubic on 4x4 4.0 % / 26 %; unscaled deviations up to 184 %, deviations relative to the nominal up to 516 % (delays near zero). Transitions miss by up to 2-3x their own sigma where that sigma is 0.1-0.5 % of the value (slow input, light load: the output follows the input ramp), 0.2-1.2 ps. Cost: a copy costs ngspice time in proportion to its devices, 0.04 s per point (both edges) for INV x1's two on this host; 16 points x 50 copies of every arc and flip-flop arc is what fits ~1 h of ngspice per corner, and 50 copies' sigma has the interval x0.835..x1.245 (measured: INV x1/x2/x4, two seeds' 50 copies each at the 16 points: 192 ratios of sigma, 95 % of them in 0.79..1.30, the F band 0.75..1.33).
* **Step rule** (characterisation numerics): the ramp rule across the input ramp (breakpoints), the edge rule (20-80 time / 30, x0.8) across the window holding every copy's output edge, the coarser of the two elsewhere; the transient ends 2 delays + 6 20-80 times past the ramp; a latch's opening enable ramp at the nominal decks' finer latch rule (sequential.LATCH_RAMP_SPAN: the latch switches inside the ramp) over the whole ramp, as mismatch moves where each copy opens. Against the nominal decks' rule (ramp rule everywhere) on INV x1's 49 points x 50 copies, the same copies: delays move by at most 0.012 %, transitions by 0.19 ps, sigma by at most 0.12 %. The nominal copy reproduces the nominal tables within 0.08 %.

## tt_025C_1v80

Cells with timing arcs: 2 (lucor_dfrtp_1, lucor_dlxtp_1).

Cost: variation 9573 s of ngspice against the nominal characterisation's 3046 s: **x3.14** (all decks as recorded).

| cell | group | quantity | sigma_ps | sigma_over_nominal | mean_shift_ps | skewness | samples | ci95 | points | seeds | ngspice_s |
|---|---|---|---|---|---|---|---|---|---|---|---|
| lucor_dlxtp_1 | clkq | cell_rise | 3.67..64.9 | 3.31% (1.70..26.7%) | -0.55..+0.35 | -0.04..+0.29 | 50 | x0.835..x1.246 | 16 | 20272001 | 2159 |
| lucor_dlxtp_1 | clkq | cell_fall | 3.43..73.8 | 4.25% (2.62..27.6%) | +0.14..+6.94 | -0.12..+0.33 | 50 | x0.835..x1.246 | 16 | 20272001 | 2159 |
| lucor_dlxtp_1 | clkq | rise_transition | 0.412..25.9 | 1.71% (1.64..2.4%) | -0.59..+0.02 | +0.13..+0.49 | 50 | x0.835..x1.246 | 16 | 20272001 | 2159 |
| lucor_dlxtp_1 | clkq | fall_transition | 0.359..38.4 | 4.23% (2.35..5.1%) | +0.02..+7.98 | +0.17..+0.37 | 50 | x0.835..x1.246 | 16 | 20272001 | 2159 |
| lucor_dlxtp_1 | D->Q when GATE | cell_rise | 3.43..78.3 | 4.77% (1.78..32.2%) | -0.26..+1.29 | -0.25..+0.36 | 50 | x0.835..x1.246 | 16 | 20272001 | 1123 |
| lucor_dlxtp_1 | D->Q when GATE | cell_fall | 2.02..40.5 | 3.26% (2.49..9.3%) | +0.49..+13.81 | +0.24..+0.60 | 50 | x0.835..x1.246 | 16 | 20272001 | 1123 |
| lucor_dlxtp_1 | D->Q when GATE | rise_transition | 0.339..25.9 | 1.72% (1.50..5.5%) | -0.68..+1.11 | -0.05..+0.93 | 50 | x0.835..x1.246 | 16 | 20272001 | 1123 |
| lucor_dlxtp_1 | D->Q when GATE | fall_transition | 0.292..38.5 | 4.25% (1.90..5.1%) | -0.40..+7.97 | -0.16..+1.06 | 50 | x0.835..x1.246 | 16 | 20272001 | 1123 |
| lucor_dfrtp_1 | clkq | cell_rise | 4.37..80 | 3.64% (1.89..29.5%) | +1.49..+12.75 | -0.15..+0.81 | 50 | x0.835..x1.246 | 16 | 20271901 | 3602 |
| lucor_dfrtp_1 | clkq | cell_fall | 4.73..83.9 | 3.82% (2.66..27.3%) | +1.04..+11.15 | -0.16..+0.22 | 50 | x0.835..x1.246 | 16 | 20271901 | 3602 |
| lucor_dfrtp_1 | clkq | rise_transition | 0.618..31.6 | 2.08% (1.83..2.6%) | +0.24..+5.65 | -0.21..+0.83 | 50 | x0.835..x1.246 | 16 | 20271901 | 3602 |
| lucor_dfrtp_1 | clkq | fall_transition | 0.472..29.3 | 2.49% (1.57..3.8%) | +0.01..+4.32 | -0.32..-0.17 | 50 | x0.835..x1.246 | 16 | 20271901 | 3602 |
| lucor_dfrtp_1 | clear | cell_fall | 2.4..36.3 | 2.67% (2.09..9.1%) | -0.23..+3.50 | -0.16..+0.40 | 50 | x0.835..x1.246 | 16 | 20271901 | 1846 |
| lucor_dfrtp_1 | clear | fall_transition | 0.388..29.3 | 3.53% (1.53..11.3%) | -1.24..+4.26 | -1.39..+0.39 | 50 | x0.835..x1.246 | 16 | 20271901 | 1846 |
| lucor_dfrtp_1 | clear_high | cell_fall | 1.53..29 | 2.45% (1.92..5.6%) | +0.24..+4.43 | -0.48..+0.05 | 50 | x0.835..x1.246 | 16 | 20271901 | 844 |
| lucor_dfrtp_1 | clear_high | fall_transition | 0.172..29.3 | 3.04% (0.82..4.0%) | -0.77..+4.54 | -0.80..+0.39 | 50 | x0.835..x1.246 | 16 | 20271901 | 844 |

Readers of `build/tt_025C_1v80/lucor_tt_025C_1v80.lib`: OpenSTA (normal): (nothing); OpenSTA (skew_normal): (nothing); Yosys (read_liberty -lib): (nothing)

### Check: fresh Monte Carlo, independent deck family, other seeds

Reference family (lucor/reference/deck.py `mc_arc_deck`, `mc_seq_deck` for a sequential cell's clock and clear groups), seeds 20280101..20280104, 25 x 4 samples per output edge, at held-out points (row, column) [(1, 1), (3, 3), (5, 5)]. `within`: the table's sigma inside the fresh Monte Carlo's 95 % interval; `f_band`: the 95 % band of sigma_table / sigma_check for two samples of the same sigma (50 and 100). ngspice 4047 s.

Within the check's interval: 13 of 24; within the F band: 15 of 24; ratio median 0.895, worst 0.652.

| arc | quantity | point | n_check | table_ps | check_ps | ci95_ps | within | ratio | f_band | within_f | shift_table_ps | shift_check_ps |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| lucor_dlxtp_1 clkq | cell_rise | 0.0230506 / 0.002825 | 100 | 3.857 | 3.936 | 3.455..4.572 | True | 0.980 | 0.78..1.26 | True | +0.32 | +0.27 |
| lucor_dlxtp_1 clkq | cell_fall | 0.0230506 / 0.002825 | 100 | 3.523 | 3.514 | 3.085..4.082 | True | 1.003 | 0.78..1.26 | True | +0.63 | +0.38 |
| lucor_dlxtp_1 clkq | rise_transition | 0.0230506 / 0.002825 | 100 | 0.522 | 0.503 | 0.441..0.584 | True | 1.039 | 0.78..1.26 | True | +0.01 | +0.01 |
| lucor_dlxtp_1 clkq | fall_transition | 0.0230506 / 0.002825 | 100 | 0.629 | 0.612 | 0.537..0.711 | True | 1.028 | 0.78..1.26 | True | +0.11 | +0.06 |
| lucor_dlxtp_1 clkq | cell_rise | 0.122475 / 0.01501 | 100 | 7.279 | 8.138 | 7.145..9.454 | True | 0.894 | 0.78..1.26 | True | +0.26 | +0.11 |
| lucor_dlxtp_1 clkq | cell_fall | 0.122475 / 0.01501 | 100 | 8.535 | 8.107 | 7.118..9.418 | True | 1.053 | 0.78..1.26 | True | +1.04 | +0.56 |
| lucor_dlxtp_1 clkq | rise_transition | 0.122475 / 0.01501 | 100 | 2.161 | 2.400 | 2.107..2.788 | True | 0.900 | 0.78..1.26 | True | -0.04 | -0.00 |
| lucor_dlxtp_1 clkq | fall_transition | 0.122475 / 0.01501 | 100 | 2.982 | 2.957 | 2.596..3.435 | True | 1.008 | 0.78..1.26 | True | +0.63 | +0.31 |
| lucor_dlxtp_1 clkq | cell_rise | 0.650743 / 0.07974 | 100 | 30.543 | 33.728 | 29.613..39.181 | True | 0.906 | 0.78..1.26 | True | +0.12 | +0.82 |
| lucor_dlxtp_1 clkq | cell_fall | 0.650743 / 0.07974 | 100 | 34.950 | 33.798 | 29.675..39.263 | True | 1.034 | 0.78..1.26 | True | +3.15 | +2.21 |
| lucor_dlxtp_1 clkq | rise_transition | 0.650743 / 0.07974 | 100 | 11.242 | 12.554 | 11.023..14.584 | True | 0.895 | 0.78..1.26 | True | -0.25 | -0.07 |
| lucor_dlxtp_1 clkq | fall_transition | 0.650743 / 0.07974 | 100 | 17.348 | 16.047 | 14.090..18.642 | True | 1.081 | 0.78..1.26 | True | +3.53 | +1.60 |
| lucor_dfrtp_1 clear | cell_fall | 0.0230506 / 0.002811 | 100 | 2.486 | 3.787 | 3.325..4.399 | False | 0.657 | 0.78..1.26 | False | +0.32 | -0.14 |
| lucor_dfrtp_1 clear | fall_transition | 0.0230506 / 0.002811 | 100 | 0.680 | 0.873 | 0.767..1.014 | False | 0.778 | 0.78..1.26 | True | -0.03 | -0.14 |
| lucor_dfrtp_1 clear | cell_fall | 0.122475 / 0.01494 | 100 | 4.042 | 5.325 | 4.675..6.186 | False | 0.759 | 0.78..1.26 | False | +0.48 | -0.11 |
| lucor_dfrtp_1 clear | fall_transition | 0.122475 / 0.01494 | 100 | 1.781 | 2.730 | 2.397..3.171 | False | 0.652 | 0.78..1.26 | False | +0.09 | +0.15 |
| lucor_dfrtp_1 clear | cell_fall | 0.650743 / 0.07937 | 100 | 13.454 | 20.378 | 17.892..23.673 | False | 0.660 | 0.78..1.26 | False | +1.59 | +0.01 |
| lucor_dfrtp_1 clear | fall_transition | 0.650743 / 0.07937 | 100 | 17.042 | 16.678 | 14.643..19.374 | True | 1.022 | 0.78..1.26 | True | +2.85 | +0.06 |
| lucor_dfrtp_1 clear_high | cell_fall | 0.0230506 / 0.002811 | 100 | 1.750 | 2.675 | 2.349..3.108 | False | 0.654 | 0.78..1.26 | False | +0.31 | +0.00 |
| lucor_dfrtp_1 clear_high | fall_transition | 0.0230506 / 0.002811 | 100 | 0.593 | 0.813 | 0.714..0.944 | False | 0.729 | 0.78..1.26 | False | +0.12 | +0.02 |
| lucor_dfrtp_1 clear_high | cell_fall | 0.122475 / 0.01494 | 100 | 3.486 | 4.698 | 4.125..5.458 | False | 0.742 | 0.78..1.26 | False | +0.66 | -0.06 |
| lucor_dfrtp_1 clear_high | fall_transition | 0.122475 / 0.01494 | 100 | 2.121 | 2.907 | 2.552..3.377 | False | 0.729 | 0.78..1.26 | False | +0.40 | +0.00 |
| lucor_dfrtp_1 clear_high | cell_fall | 0.650743 / 0.07937 | 100 | 12.112 | 17.420 | 15.295..20.237 | False | 0.695 | 0.78..1.26 | False | +2.13 | -0.28 |
| lucor_dfrtp_1 clear_high | fall_transition | 0.650743 / 0.07937 | 100 | 13.635 | 16.659 | 14.626..19.352 | False | 0.819 | 0.78..1.26 | True | +2.86 | +0.08 |


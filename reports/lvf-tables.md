# LVF tables: variation from the kit's mismatch models

Every timing arc of every cell carries `ocv_sigma_cell_rise/fall`, `ocv_sigma_rise/fall_transition` (`sigma_type : early_and_late`) and the skew-normal description `ocv_std_dev_*`, `ocv_mean_shift_*`, `ocv_skewness_*` on its own 7x7 index (lucor/characterise/lvf.py, written by lucor/liberty/cells.py).

## How

* **Samples**: decks of the LVF family (`lucor/decks/templates/lvf_arc.sp`): 50 copies of the cell side by side on one ideal input ramp, each its own output and load; the kit's `*_mm` section draws the threshold mismatch per subcircuit instance, so a deck gives 50 independent samples (tests/test_lvf.py: one-way ANOVA between decks, neighbouring copies uncorrelated); the sample file's `.option seed` fixes the draw (a deck of 10 copies repeats the first 10 of a deck of 25 to 1e-4).
* **Drive multipliers**: a device at m = k is one instance to ngspice and draws ONCE, with the sigma of 1/sqrt(l w mult) at the subcircuit's own mult = 1: INV x4 kept at m = 4 equals INV x1 at a quarter of the load copy for copy (tests/test_lvf.py), i.e. its spread would be INV x1's (overstated by sqrt(4)). The LVF decks write every m = k device out as k instances (k fingers, k draws): INV x4's sigma is then about half of INV x1's (measured ratio in the test).
* **Plan**: combinational arcs: the grid points at rows x columns (0, 2, 4, 6) x (0, 2, 4, 6) (16 of 49), 1 decks x 50 copies = 50 samples per point; CLK->Q and the clear arc: the same points, 50 samples. Sigma's own 95 % interval (chi-square): x0.835..x1.246 at 50 samples, x0.835..x1.246 at 50; skewness' standard error 0.34 (0.34).
* **Carrying to the other 33 points**: every copy is the same physical sample at every point of its deck, and its deviation from the nominal copy (the same deck family with the kit's nominal models, so the family's own small offset never enters the mean shift) is its devices' mismatch times smooth sensitivities; each copy's deviation, scaled by the nominal value (a delay's by |nominal| + input transition: delays cross zero at slow ramps and light loads, their spread does not), is carried to every grid point by a cubic spline in log(input transition) and log(load), and added to SPICE's nominal grid value there. Sigma, mean shift and skewness are then those of the carried samples.
* **Choosing the plan** (measured while building it; INV x1 A->Y and NOR2 x1 A->Y, 100 copies at all 49 points, the carried sigma against the copies' own at the points a plan skips, so only the interpolation differs): with the scaled deviations and a cubic spline, 3x3 points (0, 3, 6) miss sigma by 8.8 % median (all four tables), delays' by 32 % worst; 4x4 (0, 2, 4, 6) 5.3 % / 19 %; 5x5 (0, 1, 3, 5, 6) 2.8 % / 18 %; bilinear instead of cubic on 4x4 4.0 % / 26 %; unscaled deviations up to 184 %, deviations relative to the nominal up to 516 % (delays near zero). Transitions miss by up to 2-3x their own sigma where that sigma is 0.1-0.5 % of the value (slow input, light load: the output follows the input ramp), 0.2-1.2 ps. Cost: a copy costs ngspice time in proportion to its devices, 0.04 s per point (both edges) for INV x1's two on this host; 16 points x 50 copies of every arc and flip-flop arc is what fits ~1 h of ngspice per corner, and 50 copies' sigma has the interval x0.835..x1.245 (measured: INV x1/x2/x4, two seeds' 50 copies each at the 16 points: 192 ratios of sigma, 95 % of them in 0.79..1.30, the F band 0.75..1.33).
* **Step rule** (characterisation numerics): the ramp rule across the input ramp (breakpoints), the edge rule (20-80 time / 30, x0.8) across the window holding every copy's output edge, the coarser of the two elsewhere; the transient ends 2 delays + 6 20-80 times past the ramp. Against the nominal decks' rule (ramp rule everywhere) on INV x1's 49 points x 50 copies, the same copies: delays move by at most 0.012 %, transitions by 0.19 ps, sigma by at most 0.12 %. The nominal copy reproduces the nominal tables within 0.08 %.

## tt_025C_1v80

Cells with timing arcs: 17 (lucor_aoi21_1, lucor_buf_1, lucor_buf_2, lucor_buf_4, lucor_dfrtp_1, lucor_dfxtp_1, lucor_ennand_1, lucor_inv_1, lucor_inv_2, lucor_inv_4, lucor_mux2_1, lucor_nand2_1, lucor_nand2_2, lucor_nand2_4, lucor_nor2_1, lucor_nor2_2, lucor_nor2_4).

Cost: variation 11473 s of ngspice against the nominal characterisation's 3579 s: **x3.21** (all decks as recorded).

| cell | group | quantity | sigma_ps | sigma_over_nominal | mean_shift_ps | skewness | samples | ci95 | points | seeds | ngspice_s |
|---|---|---|---|---|---|---|---|---|---|---|---|
| lucor_inv_1 | A->Y | cell_rise | 0.298..28.9 | 1.96% (1.54..21.6%) | -1.23..+0.96 | -0.22..+0.02 | 50 | x0.835..x1.246 | 16 | 20270101 | 104 |
| lucor_inv_1 | A->Y | cell_fall | 0.584..57.5 | 5.16% (4.19..180.3%) | +0.06..+4.27 | +0.18..+0.43 | 50 | x0.835..x1.246 | 16 | 20270101 | 104 |
| lucor_inv_1 | A->Y | rise_transition | 0.0962..30 | 1.88% (0.41..3.4%) | -0.44..+1.15 | -1.46..+1.01 | 50 | x0.835..x1.246 | 16 | 20270101 | 104 |
| lucor_inv_1 | A->Y | fall_transition | 0.0715..41.4 | 2.77% (0.29..5.8%) | -0.02..+4.65 | -0.53..+2.22 | 50 | x0.835..x1.246 | 16 | 20270101 | 104 |
| lucor_inv_2 | A->Y | cell_rise | 0.164..17.3 | 1.05% (0.83..12.9%) | +0.05..+4.60 | -0.18..+0.02 | 50 | x0.835..x1.246 | 16 | 20270201 | 147 |
| lucor_inv_2 | A->Y | cell_fall | 0.349..34.7 | 3.07% (2.49..109.4%) | -2.47..+0.05 | +0.38..+0.71 | 50 | x0.835..x1.246 | 16 | 20270201 | 147 |
| lucor_inv_2 | A->Y | rise_transition | 0.0571..16 | 1.04% (0.25..2.0%) | -0.02..+5.13 | -0.63..+1.04 | 50 | x0.835..x1.246 | 16 | 20270201 | 147 |
| lucor_inv_2 | A->Y | fall_transition | 0.0409..24.7 | 1.63% (0.27..3.4%) | -0.05..+0.81 | +0.38..+3.68 | 50 | x0.835..x1.246 | 16 | 20270201 | 147 |
| lucor_inv_4 | A->Y | cell_rise | 0.135..12.3 | 0.91% (0.70..8.7%) | +0.01..+0.98 | -0.60..+0.28 | 50 | x0.835..x1.246 | 16 | 20270301 | 224 |
| lucor_inv_4 | A->Y | cell_fall | 0.222..21.9 | 1.95% (1.58..70.3%) | -0.02..+1.96 | +0.42..+0.54 | 50 | x0.835..x1.246 | 16 | 20270301 | 224 |
| lucor_inv_4 | A->Y | rise_transition | 0.0441..13.8 | 0.87% (0.19..1.3%) | -0.33..+0.92 | -0.37..+0.29 | 50 | x0.835..x1.246 | 16 | 20270301 | 224 |
| lucor_inv_4 | A->Y | fall_transition | 0.0276..15.6 | 1.03% (0.17..2.2%) | +0.01..+2.01 | -0.00..+0.70 | 50 | x0.835..x1.246 | 16 | 20270301 | 224 |
| lucor_buf_1 | A->Y | cell_rise | 1.68..58.5 | 4.16% (1.88..40.1%) | -12.62..+2.05 | -0.15..+0.39 | 50 | x0.835..x1.246 | 16 | 20270401 | 188 |
| lucor_buf_1 | A->Y | cell_fall | 1.02..36.8 | 2.77% (1.84..12.7%) | -1.80..+8.56 | -0.65..+0.42 | 50 | x0.835..x1.246 | 16 | 20270401 | 188 |
| lucor_buf_1 | A->Y | rise_transition | 0.195..27.4 | 1.78% (0.68..2.1%) | -0.09..+3.42 | -0.95..+0.38 | 50 | x0.835..x1.246 | 16 | 20270401 | 188 |
| lucor_buf_1 | A->Y | fall_transition | 0.19..26.7 | 3.10% (1.28..3.9%) | -2.28..-0.01 | -0.85..+0.72 | 50 | x0.835..x1.246 | 16 | 20270401 | 188 |
| lucor_buf_2 | A->Y | cell_rise | 2.99..67.9 | 4.91% (1.43..32.2%) | +0.84..+18.36 | -0.29..+0.50 | 50 | x0.835..x1.246 | 16 | 20270501 | 193 |
| lucor_buf_2 | A->Y | cell_fall | 1.28..34.5 | 2.04% (1.62..9.4%) | -4.29..+4.00 | +0.05..+0.74 | 50 | x0.835..x1.246 | 16 | 20270501 | 193 |
| lucor_buf_2 | A->Y | rise_transition | 0.241..20.6 | 1.36% (0.72..3.2%) | +0.05..+3.41 | -0.33..+0.75 | 50 | x0.835..x1.246 | 16 | 20270501 | 193 |
| lucor_buf_2 | A->Y | fall_transition | 0.15..21.9 | 2.33% (0.65..4.1%) | +0.03..+5.24 | -0.28..+0.85 | 50 | x0.835..x1.246 | 16 | 20270501 | 193 |
| lucor_buf_4 | A->Y | cell_rise | 1.77..39.5 | 2.91% (0.88..19.3%) | -3.13..+2.87 | -0.03..+0.44 | 50 | x0.835..x1.246 | 16 | 20270601 | 451 |
| lucor_buf_4 | A->Y | cell_fall | 1.22..22.7 | 1.75% (1.50..6.2%) | -0.68..+3.18 | -0.92..-0.31 | 50 | x0.835..x1.246 | 16 | 20270601 | 451 |
| lucor_buf_4 | A->Y | rise_transition | 0.199..13.2 | 0.87% (0.60..1.8%) | +0.04..+4.03 | -0.21..+1.26 | 50 | x0.835..x1.246 | 16 | 20270601 | 451 |
| lucor_buf_4 | A->Y | fall_transition | 0.144..16.1 | 1.75% (0.59..2.6%) | -0.60..+0.02 | -0.42..+0.22 | 50 | x0.835..x1.246 | 16 | 20270601 | 451 |
| lucor_nand2_1 | A->Y when B | cell_rise | 0.287..23.1 | 1.71% (1.33..17.2%) | -4.55..+2.71 | -0.17..+0.39 | 50 | x0.835..x1.246 | 16 | 20270701 | 103 |
| lucor_nand2_1 | A->Y when B | cell_fall | 0.763..59.8 | 4.08% (3.53..49.3%) | -8.78..-0.09 | +0.16..+0.30 | 50 | x0.835..x1.246 | 16 | 20270701 | 103 |
| lucor_nand2_1 | A->Y when B | rise_transition | 0.0496..26 | 1.63% (0.21..2.4%) | -5.41..+0.00 | -0.38..+0.68 | 50 | x0.835..x1.246 | 16 | 20270701 | 103 |
| lucor_nand2_1 | A->Y when B | fall_transition | 0.251..50.3 | 3.04% (0.22..4.0%) | -4.35..+0.44 | -0.25..+1.21 | 50 | x0.835..x1.246 | 16 | 20270701 | 103 |
| lucor_nand2_1 | B->Y when A | cell_rise | 0.481..27.7 | 2.02% (1.61..12.9%) | -0.39..+2.25 | -0.04..+0.55 | 50 | x0.835..x1.246 | 16 | 20270701 | 106 |
| lucor_nand2_1 | B->Y when A | cell_fall | 0.812..60.4 | 4.13% (3.43..51.6%) | -3.61..+3.28 | +0.23..+0.55 | 50 | x0.835..x1.246 | 16 | 20270701 | 106 |
| lucor_nand2_1 | B->Y when A | rise_transition | 0.242..31.1 | 1.96% (0.72..3.0%) | +0.06..+2.69 | -0.12..+0.66 | 50 | x0.835..x1.246 | 16 | 20270701 | 106 |
| lucor_nand2_1 | B->Y when A | fall_transition | 0.0367..50 | 3.35% (0.14..4.1%) | -4.25..+0.41 | -0.35..+2.48 | 50 | x0.835..x1.246 | 16 | 20270701 | 106 |
| lucor_nand2_2 | A->Y when B | cell_rise | 0.199..16.9 | 1.19% (0.92..13.1%) | -1.34..-0.01 | +0.26..+0.43 | 50 | x0.835..x1.246 | 16 | 20270801 | 249 |
| lucor_nand2_2 | A->Y when B | cell_fall | 0.581..45.7 | 3.10% (2.69..38.2%) | +0.09..+6.34 | -0.27..-0.11 | 50 | x0.835..x1.246 | 16 | 20270801 | 249 |
| lucor_nand2_2 | A->Y when B | rise_transition | 0.0366..18.1 | 1.13% (0.15..1.8%) | -1.04..+0.82 | -0.79..+0.45 | 50 | x0.835..x1.246 | 16 | 20270801 | 249 |
| lucor_nand2_2 | A->Y when B | fall_transition | 0.184..38 | 2.30% (0.33..3.0%) | +0.02..+6.20 | -0.23..+1.83 | 50 | x0.835..x1.246 | 16 | 20270801 | 249 |
| lucor_nand2_2 | B->Y when A | cell_rise | 0.303..18 | 1.18% (0.97..10.3%) | -1.11..+0.30 | -0.14..+0.10 | 50 | x0.835..x1.246 | 16 | 20270801 | 280 |
| lucor_nand2_2 | B->Y when A | cell_fall | 0.616..45.4 | 3.11% (2.60..40.0%) | +0.07..+4.95 | -0.11..+0.25 | 50 | x0.835..x1.246 | 16 | 20270801 | 280 |
| lucor_nand2_2 | B->Y when A | rise_transition | 0.194..17.6 | 1.16% (0.42..2.0%) | -1.26..+0.56 | -0.01..+0.35 | 50 | x0.835..x1.246 | 16 | 20270801 | 280 |
| lucor_nand2_2 | B->Y when A | fall_transition | 0.0682..37.7 | 2.54% (0.25..3.1%) | +0.03..+6.17 | -0.16..+0.90 | 50 | x0.835..x1.246 | 16 | 20270801 | 280 |
| lucor_nand2_4 | A->Y when B | cell_rise | 0.164..13.7 | 1.01% (0.77..9.4%) | -1.33..+3.26 | -0.17..+0.68 | 50 | x0.835..x1.246 | 16 | 20270901 | 623 |
| lucor_nand2_4 | A->Y when B | cell_fall | 0.389..29.7 | 2.09% (1.78..25.2%) | -4.48..+1.50 | -0.80..-0.70 | 50 | x0.835..x1.246 | 16 | 20270901 | 623 |
| lucor_nand2_4 | A->Y when B | rise_transition | 0.0241..15.3 | 0.93% (0.10..1.1%) | -1.65..+0.75 | -0.88..+0.60 | 50 | x0.835..x1.246 | 16 | 20270901 | 623 |
| lucor_nand2_4 | A->Y when B | fall_transition | 0.15..26 | 1.58% (0.31..2.1%) | +0.05..+3.14 | -0.81..+1.36 | 50 | x0.835..x1.246 | 16 | 20270901 | 623 |
| lucor_nand2_4 | B->Y when A | cell_rise | 0.211..13.2 | 0.86% (0.69..7.5%) | -2.98..-0.01 | +0.03..+0.35 | 50 | x0.835..x1.246 | 16 | 20270901 | 732 |
| lucor_nand2_4 | B->Y when A | cell_fall | 0.459..35.3 | 2.26% (1.94..31.1%) | +0.10..+9.68 | -0.80..-0.03 | 50 | x0.835..x1.246 | 16 | 20270901 | 732 |
| lucor_nand2_4 | B->Y when A | rise_transition | 0.117..13.1 | 0.86% (0.37..1.6%) | -1.12..+2.05 | -0.21..+0.78 | 50 | x0.835..x1.246 | 16 | 20270901 | 732 |
| lucor_nand2_4 | B->Y when A | fall_transition | 0.0897..25.8 | 1.76% (0.35..2.1%) | -0.01..+2.34 | -0.82..+2.32 | 50 | x0.835..x1.246 | 16 | 20270901 | 732 |
| lucor_nor2_1 | A->Y when !B | cell_rise | 0.43..24.7 | 1.55% (1.36..14.6%) | -2.73..+0.01 | -0.44..+0.22 | 50 | x0.835..x1.246 | 16 | 20271001 | 129 |
| lucor_nor2_1 | A->Y when !B | cell_fall | 0.415..44.7 | 4.65% (3.47..417.8%) | +0.07..+6.33 | -0.30..-0.14 | 50 | x0.835..x1.246 | 16 | 20271001 | 129 |
| lucor_nor2_1 | A->Y when !B | rise_transition | 0.205..21.3 | 1.36% (0.63..3.1%) | -1.86..+1.39 | -0.44..+0.43 | 50 | x0.835..x1.246 | 16 | 20271001 | 129 |
| lucor_nor2_1 | A->Y when !B | fall_transition | 0.041..16.4 | 1.14% (0.10..5.6%) | -0.13..+2.97 | -0.50..+1.98 | 50 | x0.835..x1.246 | 16 | 20271001 | 129 |
| lucor_nor2_1 | B->Y when !A | cell_rise | 0.438..23.3 | 1.51% (1.12..13.0%) | -4.75..-0.07 | -0.17..+0.37 | 50 | x0.835..x1.246 | 16 | 20271001 | 127 |
| lucor_nor2_1 | B->Y when !A | cell_fall | 0.678..46.7 | 4.70% (3.81..72.1%) | +0.05..+3.29 | +0.18..+0.34 | 50 | x0.835..x1.246 | 16 | 20271001 | 127 |
| lucor_nor2_1 | B->Y when !A | rise_transition | 0.141..21.2 | 1.30% (0.39..3.1%) | -1.85..+0.12 | -0.55..+0.79 | 50 | x0.835..x1.246 | 16 | 20271001 | 127 |
| lucor_nor2_1 | B->Y when !A | fall_transition | 0.0763..17.6 | 1.26% (0.26..5.6%) | -0.14..+1.72 | -0.33..+1.56 | 50 | x0.835..x1.246 | 16 | 20271001 | 127 |
| lucor_nor2_2 | A->Y when !B | cell_rise | 0.259..17.8 | 0.93% (0.82..10.5%) | -2.10..-0.03 | -0.06..+0.70 | 50 | x0.835..x1.246 | 16 | 20271101 | 235 |
| lucor_nor2_2 | A->Y when !B | cell_fall | 0.296..31.9 | 3.32% (2.47..297.2%) | +0.05..+4.28 | -0.85..-0.68 | 50 | x0.835..x1.246 | 16 | 20271101 | 235 |
| lucor_nor2_2 | A->Y when !B | rise_transition | 0.157..12.5 | 0.80% (0.48..2.1%) | -1.68..+0.84 | -0.89..+0.45 | 50 | x0.835..x1.246 | 16 | 20271101 | 235 |
| lucor_nor2_2 | A->Y when !B | fall_transition | 0.0351..11.6 | 0.85% (0.20..3.9%) | +0.00..+2.06 | -0.82..+3.24 | 50 | x0.835..x1.246 | 16 | 20271101 | 235 |
| lucor_nor2_2 | B->Y when !A | cell_rise | 0.239..18.9 | 0.89% (0.61..10.5%) | -1.36..+1.27 | -0.22..+0.16 | 50 | x0.835..x1.246 | 16 | 20271101 | 234 |
| lucor_nor2_2 | B->Y when !A | cell_fall | 0.475..32.8 | 3.29% (2.67..52.7%) | -0.89..+0.26 | +0.04..+0.32 | 50 | x0.835..x1.246 | 16 | 20271101 | 234 |
| lucor_nor2_2 | B->Y when !A | rise_transition | 0.0928..12.4 | 0.75% (0.24..1.8%) | -1.66..+0.50 | -0.93..+0.37 | 50 | x0.835..x1.246 | 16 | 20271101 | 234 |
| lucor_nor2_2 | B->Y when !A | fall_transition | 0.0512..12.2 | 0.86% (0.23..3.9%) | +0.01..+0.78 | -0.27..+1.33 | 50 | x0.835..x1.246 | 16 | 20271101 | 234 |
| lucor_nor2_4 | A->Y when !B | cell_rise | 0.194..13 | 0.79% (0.65..7.7%) | +0.03..+2.11 | -0.20..+0.31 | 50 | x0.835..x1.246 | 16 | 20271201 | 472 |
| lucor_nor2_4 | A->Y when !B | cell_fall | 0.2..20.9 | 2.20% (1.67..205.4%) | -0.78..+1.39 | +0.37..+0.52 | 50 | x0.835..x1.246 | 16 | 20271201 | 472 |
| lucor_nor2_4 | A->Y when !B | rise_transition | 0.1..10.8 | 0.67% (0.31..1.3%) | -0.32..+1.67 | -0.52..+0.59 | 50 | x0.835..x1.246 | 16 | 20271201 | 472 |
| lucor_nor2_4 | A->Y when !B | fall_transition | 0.0223..7.74 | 0.57% (0.17..2.6%) | +0.01..+1.11 | -0.00..+1.32 | 50 | x0.835..x1.246 | 16 | 20271201 | 472 |
| lucor_nor2_4 | B->Y when !A | cell_rise | 0.215..12 | 0.76% (0.55..6.7%) | -0.12..+1.28 | -0.70..+0.30 | 50 | x0.835..x1.246 | 16 | 20271201 | 475 |
| lucor_nor2_4 | B->Y when !A | cell_fall | 0.344..23.6 | 2.39% (1.92..36.8%) | +0.06..+3.42 | -0.40..-0.27 | 50 | x0.835..x1.246 | 16 | 20271201 | 475 |
| lucor_nor2_4 | B->Y when !A | rise_transition | 0.0741..10.7 | 0.66% (0.20..1.5%) | -0.05..+1.67 | -0.67..+0.22 | 50 | x0.835..x1.246 | 16 | 20271201 | 475 |
| lucor_nor2_4 | B->Y when !A | fall_transition | 0.0358..8.67 | 0.62% (0.19..2.8%) | +0.01..+1.72 | -0.45..+1.54 | 50 | x0.835..x1.246 | 16 | 20271201 | 475 |
| lucor_aoi21_1 | A1->Y when A2&!B1 | cell_rise | 0.472..23.4 | 1.50% (1.12..12.2%) | -2.28..+1.33 | -0.53..+0.58 | 50 | x0.835..x1.246 | 16 | 20271301 | 162 |
| lucor_aoi21_1 | A1->Y when A2&!B1 | cell_fall | 0.947..43 | 3.76% (3.21..34.3%) | -1.92..+0.30 | -0.20..+0.27 | 50 | x0.835..x1.246 | 16 | 20271301 | 162 |
| lucor_aoi21_1 | A1->Y when A2&!B1 | rise_transition | 0.135..20.4 | 1.27% (0.33..2.6%) | -2.85..+0.37 | -0.80..+0.76 | 50 | x0.835..x1.246 | 16 | 20271301 | 162 |
| lucor_aoi21_1 | A1->Y when A2&!B1 | fall_transition | 0.312..22.3 | 1.93% (0.46..3.7%) | +0.04..+0.85 | +0.07..+0.89 | 50 | x0.835..x1.246 | 16 | 20271301 | 162 |
| lucor_aoi21_1 | A2->Y when A1&!B1 | cell_rise | 0.606..25.7 | 1.31% (1.06..11.2%) | -4.40..-0.14 | -0.26..+0.35 | 50 | x0.835..x1.246 | 16 | 20271301 | 153 |
| lucor_aoi21_1 | A2->Y when A1&!B1 | cell_fall | 0.973..49.6 | 3.96% (3.22..41.6%) | +0.05..+1.93 | +0.14..+0.66 | 50 | x0.835..x1.246 | 16 | 20271301 | 153 |
| lucor_aoi21_1 | A2->Y when A1&!B1 | rise_transition | 0.484..18.2 | 1.20% (0.62..3.0%) | -4.26..+0.41 | -0.71..+0.39 | 50 | x0.835..x1.246 | 16 | 20271301 | 153 |
| lucor_aoi21_1 | A2->Y when A1&!B1 | fall_transition | 0.214..22 | 2.59% (0.40..3.6%) | +0.05..+0.50 | +0.23..+0.73 | 50 | x0.835..x1.246 | 16 | 20271301 | 153 |
| lucor_aoi21_1 | B1->Y when !A1&!A2 | cell_rise | 0.296..24.5 | 1.43% (1.19..16.6%) | -3.19..-0.05 | -0.37..+0.91 | 50 | x0.835..x1.246 | 16 | 20271301 | 148 |
| lucor_aoi21_1 | B1->Y when !A1&!A2 | cell_fall | 0.427..45.5 | 4.91% (3.64..3482.6%) | +0.04..+3.19 | +0.59..+0.83 | 50 | x0.835..x1.246 | 16 | 20271301 | 148 |
| lucor_aoi21_1 | B1->Y when !A1&!A2 | rise_transition | 0.091..14.9 | 1.28% (0.35..3.1%) | -2.98..+0.37 | -0.91..+1.30 | 50 | x0.835..x1.246 | 16 | 20271301 | 148 |
| lucor_aoi21_1 | B1->Y when !A1&!A2 | fall_transition | 0.043..17.1 | 1.20% (0.10..5.8%) | -0.12..+1.76 | -0.83..+2.34 | 50 | x0.835..x1.246 | 16 | 20271301 | 148 |
| lucor_aoi21_1 | B1->Y when !A1&A2 | cell_rise | 0.389..25.5 | 1.48% (1.27..15.0%) | -3.39..-0.05 | -0.40..+0.97 | 50 | x0.835..x1.246 | 16 | 20271301 | 186 |
| lucor_aoi21_1 | B1->Y when !A1&A2 | cell_fall | 0.431..45.6 | 4.79% (3.62..421.6%) | +0.04..+3.14 | +0.59..+0.83 | 50 | x0.835..x1.246 | 16 | 20271301 | 186 |
| lucor_aoi21_1 | B1->Y when !A1&A2 | rise_transition | 0.222..20.5 | 1.33% (0.68..3.1%) | -2.87..+0.35 | -0.54..+1.21 | 50 | x0.835..x1.246 | 16 | 20271301 | 186 |
| lucor_aoi21_1 | B1->Y when !A1&A2 | fall_transition | 0.0451..17.1 | 1.23% (0.09..5.8%) | -0.12..+1.75 | -0.82..+2.23 | 50 | x0.835..x1.246 | 16 | 20271301 | 186 |
| lucor_aoi21_1 | B1->Y when A1&!A2 | cell_rise | 0.583..23.1 | 1.33% (1.18..10.4%) | -4.37..-0.11 | -0.29..+0.65 | 50 | x0.835..x1.246 | 16 | 20271301 | 174 |
| lucor_aoi21_1 | B1->Y when A1&!A2 | cell_fall | 0.437..45.5 | 4.73% (3.62..4179.5%) | +0.04..+3.78 | +0.60..+0.83 | 50 | x0.835..x1.246 | 16 | 20271301 | 174 |
| lucor_aoi21_1 | B1->Y when A1&!A2 | rise_transition | 0.494..18.2 | 1.20% (0.88..3.3%) | -4.28..+0.37 | -0.55..+0.94 | 50 | x0.835..x1.246 | 16 | 20271301 | 174 |
| lucor_aoi21_1 | B1->Y when A1&!A2 | fall_transition | 0.24..17.3 | 1.62% (0.26..6.3%) | -0.12..+1.78 | -0.69..+1.10 | 50 | x0.835..x1.246 | 16 | 20271301 | 174 |
| lucor_mux2_1 | A0->Y when !A1&!S | cell_rise | 1.9..58.4 | 3.23% (1.97..33.0%) | -0.58..+11.85 | -0.08..+0.63 | 50 | x0.835..x1.246 | 16 | 20271401 | 438 |
| lucor_mux2_1 | A0->Y when !A1&!S | cell_fall | 1.78..60.2 | 5.48% (2.93..14.8%) | +0.30..+9.19 | -0.13..+0.64 | 50 | x0.835..x1.246 | 16 | 20271401 | 438 |
| lucor_mux2_1 | A0->Y when !A1&!S | rise_transition | 0.274..35.2 | 2.33% (1.72..6.0%) | -1.27..+1.30 | -0.54..+0.63 | 50 | x0.835..x1.246 | 16 | 20271401 | 438 |
| lucor_mux2_1 | A0->Y when !A1&!S | fall_transition | 0.47..62.9 | 6.94% (3.66..8.5%) | -0.03..+5.43 | -0.10..+0.53 | 50 | x0.835..x1.246 | 16 | 20271401 | 438 |
| lucor_mux2_1 | A0->Y when A1&!S | cell_rise | 1.9..58.4 | 3.23% (1.97..33.0%) | -0.57..+11.85 | -0.08..+0.63 | 50 | x0.835..x1.246 | 16 | 20271401 | 428 |
| lucor_mux2_1 | A0->Y when A1&!S | cell_fall | 1.78..60.2 | 5.48% (2.93..14.8%) | +0.30..+9.19 | -0.13..+0.64 | 50 | x0.835..x1.246 | 16 | 20271401 | 428 |
| lucor_mux2_1 | A0->Y when A1&!S | rise_transition | 0.274..35.2 | 2.33% (1.72..6.0%) | -1.28..+1.30 | -0.54..+0.63 | 50 | x0.835..x1.246 | 16 | 20271401 | 428 |
| lucor_mux2_1 | A0->Y when A1&!S | fall_transition | 0.47..62.9 | 6.94% (3.66..8.5%) | -0.03..+5.43 | -0.10..+0.53 | 50 | x0.835..x1.246 | 16 | 20271401 | 428 |
| lucor_mux2_1 | A1->Y when !A0&S | cell_rise | 1.77..57 | 3.08% (1.91..32.0%) | -0.94..+4.85 | -0.20..+0.69 | 50 | x0.835..x1.246 | 16 | 20271401 | 452 |
| lucor_mux2_1 | A1->Y when !A0&S | cell_fall | 1.81..63 | 5.72% (3.08..15.1%) | -0.63..+4.43 | +0.14..+0.55 | 50 | x0.835..x1.246 | 16 | 20271401 | 452 |
| lucor_mux2_1 | A1->Y when !A0&S | rise_transition | 0.276..35.2 | 2.33% (1.73..5.2%) | -1.27..+0.98 | -0.13..+1.14 | 50 | x0.835..x1.246 | 16 | 20271401 | 452 |
| lucor_mux2_1 | A1->Y when !A0&S | fall_transition | 0.436..62.9 | 6.83% (3.29..8.5%) | +0.05..+5.44 | -0.54..+0.58 | 50 | x0.835..x1.246 | 16 | 20271401 | 452 |
| lucor_mux2_1 | A1->Y when A0&S | cell_rise | 1.77..57 | 3.08% (1.91..32.0%) | -0.93..+4.85 | -0.20..+0.69 | 50 | x0.835..x1.246 | 16 | 20271401 | 454 |
| lucor_mux2_1 | A1->Y when A0&S | cell_fall | 1.81..63 | 5.72% (3.08..15.1%) | -0.62..+4.42 | +0.14..+0.55 | 50 | x0.835..x1.246 | 16 | 20271401 | 454 |
| lucor_mux2_1 | A1->Y when A0&S | rise_transition | 0.276..35.2 | 2.33% (1.73..5.2%) | -1.27..+0.97 | -0.13..+1.14 | 50 | x0.835..x1.246 | 16 | 20271401 | 454 |
| lucor_mux2_1 | A1->Y when A0&S | fall_transition | 0.436..62.9 | 6.83% (3.29..8.5%) | +0.05..+5.43 | -0.54..+0.58 | 50 | x0.835..x1.246 | 16 | 20271401 | 454 |
| lucor_mux2_1 | S->Y when !A0&A1 | cell_rise | 2.33..66.2 | 3.32% (1.99..36.9%) | -2.86..+0.13 | -0.19..+0.40 | 50 | x0.835..x1.246 | 16 | 20271401 | 495 |
| lucor_mux2_1 | S->Y when !A0&A1 | cell_fall | 2.09..67.6 | 5.02% (2.35..15.4%) | +0.32..+7.89 | +0.44..+1.12 | 50 | x0.835..x1.246 | 16 | 20271401 | 495 |
| lucor_mux2_1 | S->Y when !A0&A1 | rise_transition | 0.274..35.2 | 2.32% (1.71..2.3%) | -1.26..+0.02 | +0.19..+0.44 | 50 | x0.835..x1.246 | 16 | 20271401 | 495 |
| lucor_mux2_1 | S->Y when !A0&A1 | fall_transition | 0.545..62.8 | 7.26% (4.72..7.7%) | +0.05..+5.43 | +0.48..+0.51 | 50 | x0.835..x1.246 | 16 | 20271401 | 495 |
| lucor_mux2_1 | S->Y when A0&!A1 | cell_rise | 1.95..42.4 | 2.46% (1.81..14.7%) | -0.60..+7.20 | -0.02..+0.69 | 50 | x0.835..x1.246 | 16 | 20271401 | 464 |
| lucor_mux2_1 | S->Y when A0&!A1 | cell_fall | 2.15..71.8 | 6.83% (3.59..37.6%) | -7.09..+4.54 | +0.15..+0.47 | 50 | x0.835..x1.246 | 16 | 20271401 | 464 |
| lucor_mux2_1 | S->Y when A0&!A1 | rise_transition | 0.247..35.2 | 2.32% (1.44..2.3%) | -1.25..+0.14 | +0.19..+2.69 | 50 | x0.835..x1.246 | 16 | 20271401 | 464 |
| lucor_mux2_1 | S->Y when A0&!A1 | fall_transition | 0.506..62.8 | 7.26% (4.04..7.7%) | +0.04..+5.43 | +0.45..+1.49 | 50 | x0.835..x1.246 | 16 | 20271401 | 464 |
| lucor_ennand_1 | A->Y when EN | cell_rise | 0.345..28.6 | 2.10% (1.62..20.9%) | -7.59..+2.60 | +0.02..+0.22 | 50 | x0.835..x1.246 | 16 | 20271501 | 100 |
| lucor_ennand_1 | A->Y when EN | cell_fall | 0.843..66.2 | 4.47% (3.90..57.1%) | -12.90..-0.14 | -0.03..+0.10 | 50 | x0.835..x1.246 | 16 | 20271501 | 100 |
| lucor_ennand_1 | A->Y when EN | rise_transition | 0.0582..31.9 | 1.98% (0.24..2.5%) | -8.83..-0.00 | -0.94..+0.52 | 50 | x0.835..x1.246 | 16 | 20271501 | 100 |
| lucor_ennand_1 | A->Y when EN | fall_transition | 0.237..54.6 | 3.26% (0.23..4.4%) | -8.71..+0.50 | -0.33..+1.10 | 50 | x0.835..x1.246 | 16 | 20271501 | 100 |
| lucor_ennand_1 | EN->Y when A | cell_rise | 0.459..23.5 | 1.78% (1.44..12.0%) | +0.02..+1.53 | -0.17..+0.33 | 50 | x0.835..x1.246 | 16 | 20271501 | 95 |
| lucor_ennand_1 | EN->Y when A | cell_fall | 0.862..62.7 | 4.38% (3.61..50.5%) | -7.09..-0.11 | -0.11..+0.11 | 50 | x0.835..x1.246 | 16 | 20271501 | 95 |
| lucor_ennand_1 | EN->Y when A | rise_transition | 0.28..26.7 | 1.76% (0.77..3.1%) | -0.55..+0.61 | -0.38..+0.47 | 50 | x0.835..x1.246 | 16 | 20271501 | 95 |
| lucor_ennand_1 | EN->Y when A | fall_transition | 0.0331..54.2 | 3.64% (0.12..4.5%) | -8.60..+0.46 | -0.16..+1.24 | 50 | x0.835..x1.246 | 16 | 20271501 | 95 |
| lucor_dfxtp_1 | clkq | cell_rise | 4.04..69.6 | 3.34% (1.51..25.5%) | -3.47..+0.38 | +0.12..+0.40 | 50 | x0.835..x1.246 | 16 | 20271801 | 934 |
| lucor_dfxtp_1 | clkq | cell_fall | 4.87..74 | 3.83% (2.89..24.1%) | -7.38..-0.82 | -0.02..+0.38 | 50 | x0.835..x1.246 | 16 | 20271801 | 934 |
| lucor_dfxtp_1 | clkq | rise_transition | 0.647..26.7 | 1.78% (1.47..2.6%) | -1.15..+0.10 | +0.05..+0.30 | 50 | x0.835..x1.246 | 16 | 20271801 | 934 |
| lucor_dfxtp_1 | clkq | fall_transition | 0.51..32.1 | 2.84% (1.78..4.1%) | -4.08..-0.08 | -0.12..+0.32 | 50 | x0.835..x1.246 | 16 | 20271801 | 934 |
| lucor_dfrtp_1 | clkq | cell_rise | 4.37..80 | 3.64% (1.89..29.5%) | +1.49..+12.75 | -0.15..+0.81 | 50 | x0.835..x1.246 | 16 | 20271901 | 1085 |
| lucor_dfrtp_1 | clkq | cell_fall | 4.73..83.9 | 3.82% (2.66..27.3%) | +1.04..+11.15 | -0.16..+0.22 | 50 | x0.835..x1.246 | 16 | 20271901 | 1085 |
| lucor_dfrtp_1 | clkq | rise_transition | 0.618..31.6 | 2.08% (1.83..2.6%) | +0.24..+5.65 | -0.21..+0.83 | 50 | x0.835..x1.246 | 16 | 20271901 | 1085 |
| lucor_dfrtp_1 | clkq | fall_transition | 0.472..29.3 | 2.49% (1.57..3.8%) | +0.01..+4.32 | -0.32..-0.17 | 50 | x0.835..x1.246 | 16 | 20271901 | 1085 |
| lucor_dfrtp_1 | clear | cell_fall | 2.4..36.3 | 2.67% (2.09..9.1%) | -0.23..+3.50 | -0.16..+0.40 | 50 | x0.835..x1.246 | 16 | 20271901 | 634 |
| lucor_dfrtp_1 | clear | fall_transition | 0.388..29.3 | 3.53% (1.53..11.3%) | -1.24..+4.26 | -1.39..+0.39 | 50 | x0.835..x1.246 | 16 | 20271901 | 634 |

Readers of `build/tt_025C_1v80/lucor_tt_025C_1v80.lib`: OpenSTA (normal): (nothing); OpenSTA (skew_normal): (nothing); Yosys (read_liberty -lib): (nothing)

### Interpolation study (held-out grid points, the same copies)

Each arc's copies simulated at all 49 points (the tables' own seeds and decks); at the 33 points the plan skipped, the carried sigma against the copies' own. Errors relative to sigma, and to the nominal value.

| arc | quantity | held_out | worst_of_sigma | median_of_sigma | worst_of_nominal | median_of_nominal |
|---|---|---|---|---|---|---|
| lucor_inv_1 A->Y | cell_rise | 33 | 18.4% at (1, 0) | 2.8% | 0.27% | 0.08% |
| lucor_inv_1 A->Y | cell_fall | 33 | 17.3% at (5, 4) | 4.5% | 3.94% | 0.31% |
| lucor_inv_1 A->Y | rise_transition | 33 | 62.7% at (5, 4) | 7.2% | 0.56% | 0.14% |
| lucor_inv_1 A->Y | fall_transition | 33 | 237.4% at (2, 1) | 20.8% | 1.17% | 0.42% |
| lucor_nor2_1 A->Y when !B | cell_rise | 33 | 11.0% at (3, 2) | 3.0% | 0.30% | 0.07% |
| lucor_nor2_1 A->Y when !B | cell_fall | 33 | 16.7% at (3, 4) | 3.3% | 2.63% | 0.23% |
| lucor_nor2_1 A->Y when !B | rise_transition | 33 | 48.2% at (3, 2) | 7.2% | 0.64% | 0.08% |
| lucor_nor2_1 A->Y when !B | fall_transition | 33 | 468.8% at (1, 0) | 32.4% | 1.99% | 0.36% |

### Check: fresh Monte Carlo, independent deck family, other seeds

Reference family (lucor/reference/deck.py `mc_arc_deck`), seeds 20280101..20280104, 25 x 4 samples per output edge, at held-out points (row, column) [(1, 1), (3, 3), (5, 5)]. `within`: the table's sigma inside the fresh Monte Carlo's 95 % interval; `f_band`: the 95 % band of sigma_table / sigma_check for two samples of the same sigma (50 and 100). ngspice 789 s.

Within the check's interval: 37 of 60; within the F band: 52 of 60; ratio median 0.920, worst 2.404.

| arc | quantity | point | n_check | table_ps | check_ps | ci95_ps | within | ratio | f_band | within_f | shift_table_ps | shift_check_ps |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| lucor_inv_1 A->Y | cell_rise | 0.0230506 / 0.002814 | 100 | 0.489 | 0.472 | 0.414..0.548 | True | 1.036 | 0.78..1.26 | True | +0.02 | -0.02 |
| lucor_inv_1 A->Y | cell_fall | 0.0230506 / 0.002814 | 100 | 0.970 | 0.967 | 0.849..1.124 | True | 1.003 | 0.78..1.26 | True | +0.09 | +0.12 |
| lucor_inv_1 A->Y | rise_transition | 0.0230506 / 0.002814 | 100 | 0.462 | 0.453 | 0.398..0.527 | True | 1.020 | 0.78..1.26 | True | +0.01 | -0.02 |
| lucor_inv_1 A->Y | fall_transition | 0.0230506 / 0.002814 | 100 | 0.423 | 0.479 | 0.420..0.556 | True | 0.883 | 0.78..1.26 | True | +0.07 | +0.09 |
| lucor_inv_1 A->Y | cell_rise | 0.122475 / 0.01495 | 100 | 2.503 | 2.031 | 1.783..2.360 | False | 1.232 | 0.78..1.26 | True | +0.10 | -0.07 |
| lucor_inv_1 A->Y | cell_fall | 0.122475 / 0.01495 | 100 | 5.395 | 4.377 | 3.843..5.085 | False | 1.232 | 0.78..1.26 | True | +0.47 | +0.47 |
| lucor_inv_1 A->Y | rise_transition | 0.122475 / 0.01495 | 100 | 1.936 | 1.920 | 1.686..2.231 | True | 1.008 | 0.78..1.26 | True | +0.06 | -0.09 |
| lucor_inv_1 A->Y | fall_transition | 0.122475 / 0.01495 | 100 | 2.048 | 1.714 | 1.505..1.992 | False | 1.195 | 0.78..1.26 | True | +0.28 | +0.32 |
| lucor_inv_1 A->Y | cell_rise | 0.650743 / 0.07944 | 100 | 11.350 | 10.334 | 9.073..12.004 | True | 1.098 | 0.78..1.26 | True | +0.42 | -0.41 |
| lucor_inv_1 A->Y | cell_fall | 0.650743 / 0.07944 | 100 | 23.892 | 22.899 | 20.106..26.601 | True | 1.043 | 0.78..1.26 | True | +1.77 | +2.40 |
| lucor_inv_1 A->Y | rise_transition | 0.650743 / 0.07944 | 100 | 11.363 | 9.845 | 8.644..11.437 | True | 1.154 | 0.78..1.26 | True | +0.44 | -0.45 |
| lucor_inv_1 A->Y | fall_transition | 0.650743 / 0.07944 | 100 | 9.523 | 8.382 | 7.360..9.737 | True | 1.136 | 0.78..1.26 | True | +1.63 | +1.50 |
| lucor_nand2_1 B->Y when A | cell_rise | 0.0230506 / 0.002798 | 100 | 0.633 | 0.696 | 0.611..0.809 | True | 0.909 | 0.78..1.26 | True | +0.07 | -0.03 |
| lucor_nand2_1 B->Y when A | cell_fall | 0.0230506 / 0.002798 | 100 | 1.254 | 1.581 | 1.388..1.837 | False | 0.793 | 0.78..1.26 | True | -0.01 | +0.08 |
| lucor_nand2_1 B->Y when A | rise_transition | 0.0230506 / 0.002798 | 100 | 0.687 | 0.682 | 0.599..0.792 | True | 1.007 | 0.78..1.26 | True | +0.11 | +0.02 |
| lucor_nand2_1 B->Y when A | fall_transition | 0.0230506 / 0.002798 | 100 | 0.955 | 1.049 | 0.921..1.219 | True | 0.911 | 0.78..1.26 | True | -0.08 | +0.05 |
| lucor_nand2_1 B->Y when A | cell_rise | 0.122475 / 0.01487 | 100 | 2.739 | 2.379 | 2.089..2.764 | True | 1.151 | 0.78..1.26 | True | +0.24 | -0.16 |
| lucor_nand2_1 B->Y when A | cell_fall | 0.122475 / 0.01487 | 100 | 5.609 | 6.337 | 5.564..7.362 | True | 0.885 | 0.78..1.26 | True | +0.02 | +0.37 |
| lucor_nand2_1 B->Y when A | rise_transition | 0.122475 / 0.01487 | 100 | 2.116 | 2.306 | 2.025..2.679 | True | 0.918 | 0.78..1.26 | True | +0.22 | -0.12 |
| lucor_nand2_1 B->Y when A | fall_transition | 0.122475 / 0.01487 | 100 | 3.483 | 4.353 | 3.822..5.057 | False | 0.800 | 0.78..1.26 | True | -0.27 | +0.14 |
| lucor_nand2_1 B->Y when A | cell_rise | 0.650743 / 0.079 | 100 | 12.109 | 11.380 | 9.992..13.220 | True | 1.064 | 0.78..1.26 | True | +1.01 | -0.84 |
| lucor_nand2_1 B->Y when A | cell_fall | 0.650743 / 0.079 | 100 | 26.243 | 31.563 | 27.712..36.666 | False | 0.831 | 0.78..1.26 | True | +0.50 | +1.90 |
| lucor_nand2_1 B->Y when A | rise_transition | 0.650743 / 0.079 | 100 | 12.044 | 10.884 | 9.556..12.643 | True | 1.107 | 0.78..1.26 | True | +1.12 | -0.80 |
| lucor_nand2_1 B->Y when A | fall_transition | 0.650743 / 0.079 | 100 | 20.147 | 21.823 | 19.160..25.351 | True | 0.923 | 0.78..1.26 | True | -1.71 | +0.62 |
| lucor_nor2_1 A->Y when !B | cell_rise | 0.0230506 / 0.001386 | 100 | 0.551 | 0.621 | 0.545..0.721 | True | 0.887 | 0.78..1.26 | True | -0.01 | -0.07 |
| lucor_nor2_1 A->Y when !B | cell_fall | 0.0230506 / 0.001386 | 100 | 0.768 | 0.797 | 0.700..0.926 | True | 0.963 | 0.78..1.26 | True | +0.11 | -0.07 |
| lucor_nor2_1 A->Y when !B | rise_transition | 0.0230506 / 0.001386 | 100 | 0.416 | 0.486 | 0.427..0.565 | False | 0.856 | 0.78..1.26 | True | -0.09 | -0.02 |
| lucor_nor2_1 A->Y when !B | fall_transition | 0.0230506 / 0.001386 | 100 | 0.052 | 0.181 | 0.159..0.211 | False | 0.287 | 0.78..1.26 | False | +0.02 | +0.02 |
| lucor_nor2_1 A->Y when !B | cell_rise | 0.122475 / 0.007362 | 100 | 2.177 | 2.175 | 1.909..2.526 | True | 1.001 | 0.78..1.26 | True | -0.06 | -0.10 |
| lucor_nor2_1 A->Y when !B | cell_fall | 0.122475 / 0.007362 | 100 | 3.792 | 4.154 | 3.647..4.826 | True | 0.913 | 0.78..1.26 | True | +0.55 | -0.32 |
| lucor_nor2_1 A->Y when !B | rise_transition | 0.122475 / 0.007362 | 100 | 1.542 | 1.736 | 1.524..2.016 | True | 0.889 | 0.78..1.26 | True | -0.19 | -0.11 |
| lucor_nor2_1 A->Y when !B | fall_transition | 0.122475 / 0.007362 | 100 | 0.597 | 0.256 | 0.225..0.298 | False | 2.332 | 0.78..1.26 | False | +0.12 | -0.02 |
| lucor_nor2_1 A->Y when !B | cell_rise | 0.650743 / 0.03912 | 100 | 9.565 | 10.576 | 9.286..12.286 | True | 0.904 | 0.78..1.26 | True | -0.25 | -0.30 |
| lucor_nor2_1 A->Y when !B | cell_fall | 0.650743 / 0.03912 | 100 | 18.664 | 21.806 | 19.146..25.332 | False | 0.856 | 0.78..1.26 | True | +2.60 | -1.69 |
| lucor_nor2_1 A->Y when !B | rise_transition | 0.650743 / 0.03912 | 100 | 8.125 | 8.420 | 7.393..9.781 | True | 0.965 | 0.78..1.26 | True | -0.79 | -0.68 |
| lucor_nor2_1 A->Y when !B | fall_transition | 0.650743 / 0.03912 | 100 | 0.917 | 1.527 | 1.340..1.773 | False | 0.600 | 0.78..1.26 | False | +0.18 | -0.14 |
| lucor_inv_4 A->Y | cell_rise | 0.0230506 / 0.01125 | 100 | 0.224 | 0.269 | 0.236..0.312 | False | 0.833 | 0.78..1.26 | True | +0.01 | -0.02 |
| lucor_inv_4 A->Y | cell_fall | 0.0230506 / 0.01125 | 100 | 0.367 | 0.457 | 0.401..0.531 | False | 0.803 | 0.78..1.26 | True | +0.04 | -0.01 |
| lucor_inv_4 A->Y | rise_transition | 0.0230506 / 0.01125 | 100 | 0.217 | 0.255 | 0.224..0.297 | False | 0.851 | 0.78..1.26 | True | +0.02 | -0.02 |
| lucor_inv_4 A->Y | fall_transition | 0.0230506 / 0.01125 | 100 | 0.156 | 0.220 | 0.193..0.256 | False | 0.710 | 0.78..1.26 | False | +0.02 | +0.02 |
| lucor_inv_4 A->Y | cell_rise | 0.122475 / 0.05978 | 100 | 1.156 | 1.139 | 1.000..1.323 | True | 1.015 | 0.78..1.26 | True | +0.07 | -0.07 |
| lucor_inv_4 A->Y | cell_fall | 0.122475 / 0.05978 | 100 | 2.050 | 2.082 | 1.828..2.419 | True | 0.985 | 0.78..1.26 | True | +0.20 | -0.05 |
| lucor_inv_4 A->Y | rise_transition | 0.122475 / 0.05978 | 100 | 0.886 | 1.082 | 0.950..1.257 | False | 0.819 | 0.78..1.26 | True | +0.04 | -0.08 |
| lucor_inv_4 A->Y | fall_transition | 0.122475 / 0.05978 | 100 | 0.763 | 0.783 | 0.687..0.909 | True | 0.974 | 0.78..1.26 | True | +0.14 | +0.06 |
| lucor_inv_4 A->Y | cell_rise | 0.650743 / 0.3176 | 100 | 5.243 | 5.762 | 5.059..6.694 | True | 0.910 | 0.78..1.26 | True | +0.31 | -0.36 |
| lucor_inv_4 A->Y | cell_fall | 0.650743 / 0.3176 | 100 | 9.086 | 10.960 | 9.623..12.731 | False | 0.829 | 0.78..1.26 | True | +0.81 | -0.30 |
| lucor_inv_4 A->Y | rise_transition | 0.650743 / 0.3176 | 100 | 5.235 | 5.558 | 4.880..6.456 | True | 0.942 | 0.78..1.26 | True | +0.31 | -0.43 |
| lucor_inv_4 A->Y | fall_transition | 0.650743 / 0.3176 | 100 | 3.502 | 3.823 | 3.357..4.441 | True | 0.916 | 0.78..1.26 | True | +0.68 | +0.26 |
| lucor_aoi21_1 B1->Y when !A1&!A2 | cell_rise | 0.0230506 / 0.001374 | 100 | 0.386 | 0.443 | 0.389..0.515 | False | 0.870 | 0.78..1.26 | True | -0.07 | +0.08 |
| lucor_aoi21_1 B1->Y when !A1&!A2 | cell_fall | 0.0230506 / 0.001374 | 100 | 0.789 | 0.811 | 0.712..0.942 | True | 0.973 | 0.78..1.26 | True | +0.05 | +0.03 |
| lucor_aoi21_1 B1->Y when !A1&!A2 | rise_transition | 0.0230506 / 0.001374 | 100 | 0.207 | 0.311 | 0.273..0.362 | False | 0.665 | 0.78..1.26 | False | -0.04 | +0.06 |
| lucor_aoi21_1 B1->Y when !A1&!A2 | fall_transition | 0.0230506 / 0.001374 | 100 | 0.054 | 0.172 | 0.151..0.199 | False | 0.317 | 0.78..1.26 | False | +0.01 | +0.05 |
| lucor_aoi21_1 B1->Y when !A1&!A2 | cell_rise | 0.122475 / 0.0073 | 100 | 1.657 | 1.589 | 1.395..1.846 | True | 1.043 | 0.78..1.26 | True | -0.32 | +0.26 |
| lucor_aoi21_1 B1->Y when !A1&!A2 | cell_fall | 0.122475 / 0.0073 | 100 | 3.882 | 4.206 | 3.693..4.887 | True | 0.923 | 0.78..1.26 | True | +0.28 | +0.23 |
| lucor_aoi21_1 B1->Y when !A1&!A2 | rise_transition | 0.122475 / 0.0073 | 100 | 0.970 | 0.990 | 0.869..1.150 | True | 0.980 | 0.78..1.26 | True | -0.21 | +0.17 |
| lucor_aoi21_1 B1->Y when !A1&!A2 | fall_transition | 0.122475 / 0.0073 | 100 | 0.628 | 0.261 | 0.229..0.303 | False | 2.404 | 0.78..1.26 | False | +0.06 | +0.02 |
| lucor_aoi21_1 B1->Y when !A1&!A2 | cell_rise | 0.650743 / 0.03879 | 100 | 7.020 | 7.773 | 6.824..9.029 | True | 0.903 | 0.78..1.26 | True | -1.35 | +1.22 |
| lucor_aoi21_1 B1->Y when !A1&!A2 | cell_fall | 0.650743 / 0.03879 | 100 | 19.027 | 22.058 | 19.367..25.625 | False | 0.863 | 0.78..1.26 | True | +1.23 | +1.22 |
| lucor_aoi21_1 B1->Y when !A1&!A2 | rise_transition | 0.650743 / 0.03879 | 100 | 4.852 | 4.844 | 4.253..5.628 | True | 1.002 | 0.78..1.26 | True | -0.96 | +0.84 |
| lucor_aoi21_1 B1->Y when !A1&!A2 | fall_transition | 0.650743 / 0.03879 | 100 | 0.968 | 1.570 | 1.378..1.823 | False | 0.617 | 0.78..1.26 | False | +0.08 | +0.07 |


# Flip-flop timing: lucor_dfxtp_1

Definitions (thesis sec. 3.3.1, eq. 3.1-3.3): T_D-C = t(CLK 50%) - t(D 50%), positive when data comes before the edge; T_D-Q = T_D-C + T_C-Q. **Setup** = the T_D-C that minimises T_D-Q (golden-section search, bracket 1 ps); t_d,CQ = C->Q there, t_d,DQ = T_D-Q there. **Hold** = minus the offset (data leaving after the edge) at which C->Q reaches t_d,CQ (brentq, 0.1 ps). t_c,CQ = C->Q with data settled long before the edge. **t_race = t_c,CQ - t_hold** (eq. 3.3). All times in ps; every value is one ngspice run's `.meas`.

Clock/data transitions 0.01, 0.122475, 1.5 ns: the header's constraint template (vio_3_3_1) has 3 points; they are taken from its transition grid (0.01..1.5 ns) at both ends and the geometric centre, so the tables cover the delay tables' range and STA never extrapolates. Q load 0.01494 pF (the centre of the cell's load grid).

`hold_floor` = yes: t_d,CQ did not exceed t_c,CQ by 1 ps (CQ_RISE_MIN_PS; at a 1.5 ns clock, C->Q with data arriving inside the clock ramp is up to 1.3 ps *faster* than t_c,CQ), so the hold root is taken at C->Q = t_c,CQ + 1 ps, the first measurable slow-down.

![T_C-Q and T_D-Q against T_D-C](flipflop.png)

Figure: rising data, clock and data 0.122475 ns; 41 setup decks and 20 hold decks.

| data | clk_slew | data_slew | t_setup | setup_res | t_hold | hold_res | t_cCQ | t_dCQ | t_dDQ | t_race | hold_floor | sims |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| rise | 0.01 | 0.01 | -6.84 | 1.46 | 6.12 | 0.11 | 210.42 | 219.16 | 212.32 | 204.29 |  | 30 |
| rise | 0.01 | 0.1225 | 38.60 | 1.49 | 10.43 | 0.22 | 210.44 | 216.69 | 255.29 | 200.00 |  | 27 |
| rise | 0.01 | 1.5 | 168.03 | 1.84 | -22.46 | 0.14 | 210.46 | 236.72 | 404.77 | 232.92 |  | 28 |
| rise | 0.1225 | 0.01 | -39.31 | 1.40 | 28.29 | 0.11 | 247.16 | 257.37 | 218.06 | 218.87 |  | 31 |
| rise | 0.1225 | 0.1225 | 4.79 | 1.47 | 20.65 | 0.22 | 247.16 | 253.48 | 258.27 | 226.51 |  | 26 |
| rise | 0.1225 | 1.5 | 134.00 | 1.70 | -9.42 | 0.15 | 247.13 | 272.55 | 406.51 | 256.55 |  | 27 |
| rise | 1.5 | 0.01 | -122.21 | 1.33 | 49.05 | 0.10 | 353.61 | 373.42 | 251.23 | 304.56 |  | 34 |
| rise | 1.5 | 0.1225 | -80.60 | 1.39 | -6.88 | 0.10 | 353.61 | 372.14 | 291.53 | 360.50 |  | 29 |
| rise | 1.5 | 1.5 | 95.67 | 1.66 | -125.92 | 0.19 | 353.67 | 365.37 | 461.07 | 479.59 |  | 29 |
| fall | 0.01 | 0.01 | 10.44 | 1.40 | 28.32 | 0.11 | 210.83 | 221.00 | 231.44 | 182.51 |  | 29 |
| fall | 0.01 | 0.1225 | 54.25 | 1.70 | 24.65 | 0.14 | 210.79 | 226.76 | 281.00 | 186.13 |  | 27 |
| fall | 0.01 | 1.5 | 232.58 | 1.88 | 57.51 | 0.14 | 210.80 | 253.64 | 486.21 | 153.29 |  | 27 |
| fall | 0.1225 | 0.01 | -6.51 | 1.42 | 68.60 | 0.13 | 247.40 | 252.40 | 245.89 | 178.80 |  | 30 |
| fall | 0.1225 | 0.1225 | 36.86 | 1.64 | 70.40 | 0.21 | 247.40 | 257.15 | 294.01 | 177.01 |  | 27 |
| fall | 0.1225 | 1.5 | 204.75 | 1.84 | 54.08 | 0.13 | 247.35 | 291.68 | 496.42 | 193.27 |  | 27 |
| fall | 1.5 | 0.01 | -36.54 | 1.47 | 249.72 | 0.89 | 364.61 | 364.56 | 328.04 | 114.88 | yes | 27 |
| fall | 1.5 | 0.1225 | 21.88 | 1.60 | 230.96 | 0.50 | 364.61 | 367.14 | 389.01 | 133.65 |  | 28 |
| fall | 1.5 | 1.5 | 277.41 | 1.64 | 20.93 | 0.13 | 364.62 | 391.22 | 668.62 | 343.69 |  | 32 |

## Near-zero values

Resolution = search tolerance + flatness (setup: half-width where T_D-Q stays within 0.02 ps of its minimum; hold: 0.02 ps / slope of C->Q at the root; 0.02 ps is the measured repeatability of one delay). A value inside its resolution is written to Liberty as measured and bounded here:

(none)

## Search cost

Simulations per table point (setup + hold searches, one deck each): median 28, max 34, total 515 for 18 points.


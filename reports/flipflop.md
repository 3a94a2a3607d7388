# Flip-flop timing: lucor_dfxtp_1

Definitions (thesis sec. 3.3.1, eq. 3.1-3.3): T_D-C = t(CLK 50%) - t(D 50%), positive when data comes before the edge; T_D-Q = T_D-C + T_C-Q. **Setup** = the T_D-C that minimises T_D-Q (golden-section search, bracket 1 ps); t_d,CQ = C->Q there, t_d,DQ = T_D-Q there. **Hold** = minus the offset (data leaving after the edge) at which C->Q reaches t_d,CQ (brentq, 0.1 ps). t_c,CQ = C->Q with data settled long before the edge. **t_race = t_c,CQ - t_hold** (eq. 3.3). All times in ps; every value is one ngspice run's `.meas`.

Clock/data transitions 0.01, 0.122475, 1.5 ns: the header's constraint template (vio_3_3_1) has 3 points; they are taken from its transition grid (0.01..1.5 ns) at both ends and the geometric centre, so the tables cover the delay tables' range and STA never extrapolates. Q load 0.01494 pF (the centre of the cell's load grid).

`hold_floor` = yes: t_d,CQ did not exceed t_c,CQ by 1 ps (CQ_RISE_MIN_PS; at a 1.5 ns clock, C->Q with data arriving inside the clock ramp is up to 1.3 ps *faster* than t_c,CQ), so the hold root is taken at C->Q = t_c,CQ + 1 ps, the first measurable slow-down.

![T_C-Q and T_D-Q against T_D-C](flipflop.png)

Figure: rising data, clock and data 0.122475 ns; 41 setup decks and 20 hold decks.

| data | clk_slew | data_slew | t_setup | setup_res | t_hold | hold_res | t_cCQ | t_dCQ | t_dDQ | t_race | hold_floor | sims |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| rise | 0.01 | 0.01 | -6.85 | 1.47 | 6.04 | 0.11 | 210.50 | 219.16 | 212.31 | 204.45 |  | 30 |
| rise | 0.01 | 0.1225 | 38.61 | 1.50 | 9.77 | 0.15 | 210.50 | 216.68 | 255.30 | 200.72 |  | 26 |
| rise | 0.01 | 1.5 | 168.03 | 1.82 | -22.71 | 0.11 | 210.47 | 236.72 | 404.77 | 233.18 |  | 31 |
| rise | 0.1225 | 0.01 | -39.31 | 1.40 | 28.18 | 0.11 | 247.16 | 257.37 | 218.06 | 218.98 |  | 30 |
| rise | 0.1225 | 0.1225 | 4.79 | 1.47 | 19.98 | 0.22 | 247.15 | 253.48 | 258.27 | 227.17 |  | 26 |
| rise | 0.1225 | 1.5 | 134.00 | 1.73 | -9.57 | 0.14 | 247.13 | 272.56 | 406.51 | 256.70 |  | 32 |
| rise | 1.5 | 0.01 | -122.21 | 1.32 | 49.08 | 0.10 | 353.62 | 373.38 | 251.23 | 304.54 |  | 33 |
| rise | 1.5 | 0.1225 | -80.61 | 1.38 | -6.96 | 0.10 | 353.63 | 372.17 | 291.52 | 360.59 |  | 28 |
| rise | 1.5 | 1.5 | 95.67 | 1.66 | -126.01 | 0.19 | 353.67 | 365.37 | 461.07 | 479.68 |  | 29 |
| fall | 0.01 | 0.01 | 10.44 | 1.39 | 28.26 | 0.11 | 210.82 | 221.00 | 231.44 | 182.56 |  | 29 |
| fall | 0.01 | 0.1225 | 54.25 | 1.70 | 24.24 | 0.14 | 210.81 | 226.75 | 281.00 | 186.58 |  | 27 |
| fall | 0.01 | 1.5 | 232.56 | 1.90 | 56.37 | 0.14 | 210.78 | 253.67 | 486.22 | 154.41 |  | 26 |
| fall | 0.1225 | 0.01 | -6.51 | 1.42 | 68.52 | 0.13 | 247.36 | 252.40 | 245.89 | 178.84 |  | 31 |
| fall | 0.1225 | 0.1225 | 37.33 | 1.64 | 72.26 | 0.21 | 247.36 | 256.68 | 294.02 | 175.10 |  | 27 |
| fall | 0.1225 | 1.5 | 204.74 | 1.85 | 53.15 | 0.12 | 247.33 | 291.68 | 496.43 | 194.18 |  | 29 |
| fall | 1.5 | 0.01 | -36.55 | 1.42 | 249.98 | 0.84 | 364.65 | 364.53 | 328.03 | 114.67 | yes | 27 |
| fall | 1.5 | 0.1225 | 22.15 | 1.57 | 238.19 | 0.46 | 364.65 | 366.85 | 389.00 | 126.46 |  | 27 |
| fall | 1.5 | 1.5 | 277.44 | 1.64 | 20.03 | 0.13 | 364.66 | 391.22 | 668.62 | 344.63 |  | 32 |

## Near-zero values

Resolution = search tolerance + flatness (setup: half-width where T_D-Q stays within 0.02 ps of its minimum; hold: 0.02 ps / slope of C->Q at the root; 0.02 ps is the measured repeatability of one delay). A value inside its resolution is written to Liberty as measured and bounded here:

(none)

## Search cost

Simulations per table point (setup + hold searches, one deck each): median 29, max 33, total 520 for 18 points.


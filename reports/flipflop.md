# Flip-flop timing: lucor_dfxtp_1

Definitions (thesis sec. 3.3.1, eq. 3.1-3.3): T_D-C = t(CLK 50%) - t(D 50%), positive when data comes before the edge; T_D-Q = T_D-C + T_C-Q. **Setup** = the T_D-C that minimises T_D-Q (golden-section search, bracket 1 ps); t_d,CQ = C->Q there, t_d,DQ = T_D-Q there. **Hold** = minus the offset (data leaving after the edge) at which C->Q reaches t_d,CQ (brentq, 1 ps). t_c,CQ = C->Q with data settled long before the edge. **t_race = t_c,CQ - t_hold** (eq. 3.3). All times in ps; every value is one ngspice run's `.meas`.

Clock/data transitions 0.01, 0.122475, 1.5 ns: the header's constraint template (vio_3_3_1) has 3 points; they are taken from its transition grid (0.01..1.5 ns) at both ends and the geometric centre, so the tables cover the delay tables' range and STA never extrapolates. Q load 0.01494 pF (the centre of the cell's load grid).

`hold_floor` = yes: t_d,CQ did not exceed t_c,CQ by 1 ps (CQ_RISE_MIN_PS; at a 1.5 ns clock, C->Q with data arriving inside the clock ramp is up to 1.3 ps *faster* than t_c,CQ), so the hold root is taken at C->Q = t_c,CQ + 1 ps, the first measurable slow-down.

![T_C-Q and T_D-Q against T_D-C](flipflop.png)

Figure: rising data, clock and data 0.122475 ns; 41 setup decks and 20 hold decks.

| data | clk_slew | data_slew | t_setup | setup_res | t_hold | hold_res | t_cCQ | t_dCQ | t_dDQ | t_race | hold_floor | sims |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| rise | 0.01 | 0.01 | -7.28 | 1.38 | 7.47 | 1.01 | 211.50 | 220.67 | 213.39 | 204.03 |  | 28 |
| rise | 0.01 | 0.1225 | 39.20 | 1.46 | 7.72 | 1.07 | 211.50 | 217.28 | 256.49 | 203.77 |  | 26 |
| rise | 0.01 | 1.5 | 167.78 | 1.65 | -31.22 | 1.05 | 211.48 | 236.84 | 404.59 | 242.70 |  | 26 |
| rise | 0.1225 | 0.01 | -39.77 | 1.40 | 29.82 | 1.01 | 248.17 | 258.89 | 219.12 | 218.34 |  | 27 |
| rise | 0.1225 | 0.1225 | 4.99 | 1.44 | 15.90 | 1.16 | 248.16 | 254.29 | 259.28 | 232.27 |  | 25 |
| rise | 0.1225 | 1.5 | 132.23 | 1.71 | -18.42 | 1.05 | 248.14 | 272.82 | 405.07 | 266.56 |  | 25 |
| rise | 1.5 | 0.01 | -122.48 | 1.32 | 51.69 | 1.00 | 354.38 | 373.93 | 251.48 | 302.69 |  | 33 |
| rise | 1.5 | 0.1225 | -80.10 | 1.36 | -6.20 | 1.00 | 354.39 | 372.21 | 292.06 | 360.59 |  | 27 |
| rise | 1.5 | 1.5 | 95.62 | 1.62 | -128.57 | 1.09 | 354.43 | 365.79 | 461.39 | 483.00 |  | 29 |
| fall | 0.01 | 0.01 | 10.06 | 1.46 | 28.81 | 1.01 | 211.33 | 220.00 | 230.06 | 182.52 |  | 28 |
| fall | 0.01 | 0.1225 | 54.81 | 1.62 | 25.13 | 1.04 | 211.38 | 226.17 | 280.97 | 186.26 |  | 28 |
| fall | 0.01 | 1.5 | 230.42 | 1.74 | 47.94 | 1.04 | 211.36 | 254.32 | 484.77 | 163.42 |  | 26 |
| fall | 0.1225 | 0.01 | -7.76 | 1.43 | 68.83 | 1.02 | 247.70 | 252.27 | 244.50 | 178.87 |  | 30 |
| fall | 0.1225 | 0.1225 | 37.38 | 1.61 | 70.20 | 1.11 | 247.70 | 257.20 | 294.59 | 177.49 |  | 26 |
| fall | 0.1225 | 1.5 | 199.75 | 1.82 | 43.04 | 1.03 | 247.67 | 290.98 | 490.73 | 204.63 |  | 27 |
| fall | 1.5 | 0.01 | -39.12 | 1.54 | 249.42 | 1.44 | 365.06 | 364.86 | 325.76 | 115.64 | yes | 26 |
| fall | 1.5 | 0.1225 | 21.05 | 1.53 | 234.81 | 1.33 | 365.07 | 367.34 | 388.39 | 130.26 |  | 26 |
| fall | 1.5 | 1.5 | 273.65 | 1.56 | 15.23 | 1.03 | 365.07 | 391.33 | 665.03 | 349.84 |  | 29 |

## Near-zero values

Resolution = search tolerance + flatness (setup: half-width where T_D-Q stays within 0.02 ps of its minimum; hold: 0.02 ps / slope of C->Q at the root; 0.02 ps is the measured repeatability of one delay). A value inside its resolution is written to Liberty as measured and bounded here:

(none)

## Search cost

Simulations per table point (setup + hold searches, one deck each): median 27, max 33, total 492 for 18 points.


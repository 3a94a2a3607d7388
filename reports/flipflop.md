# Flip-flop timing: lucor_dfxtp_1

Definitions (thesis sec. 3.3.1, eq. 3.1-3.3): T_D-C = t(CLK 50%) - t(D 50%), positive when data comes before the edge; T_D-Q = T_D-C + T_C-Q. **Setup** = the T_D-C that minimises T_D-Q (golden-section search, bracket 1 ps); t_d,CQ = C->Q there, t_d,DQ = T_D-Q there. **Hold** = minus the offset (data leaving after the edge) at which C->Q reaches t_d,CQ (brentq, 0.1 ps). t_c,CQ = C->Q with data settled long before the edge. **t_race = t_c,CQ - t_hold** (eq. 3.3). All times in ps; every value is one ngspice run's `.meas`.

Clock/data transitions 0.01, 0.122475, 1.5 ns: the header's constraint template (vio_3_3_1) has 3 points; they are taken from its transition grid (0.01..1.5 ns) at both ends and the geometric centre, so the tables cover the delay tables' range and STA never extrapolates. Q load 0.01494 pF (the centre of the cell's load grid).

`hold_floor` = yes: t_d,CQ did not exceed t_c,CQ by 1 ps (CQ_RISE_MIN_PS; at a 1.5 ns clock, C->Q with data arriving inside the clock ramp is up to 1.3 ps *faster* than t_c,CQ), so the hold root is taken at C->Q = t_c,CQ + 1 ps, the first measurable slow-down.

![T_C-Q and T_D-Q against T_D-C](flipflop.png)

Figure: rising data, clock and data 0.122475 ns; 41 setup decks and 20 hold decks.

| data | clk_slew | data_slew | t_setup | setup_res | t_hold | hold_res | t_cCQ | t_dCQ | t_dDQ | t_race | hold_floor | sims |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| rise | 0.01 | 0.01 | -7.28 | 1.44 | 7.18 | 0.11 | 211.49 | 220.67 | 213.38 | 204.31 |  | 30 |
| rise | 0.01 | 0.1225 | 39.20 | 1.48 | 8.33 | 0.12 | 211.47 | 217.27 | 256.47 | 203.14 |  | 27 |
| rise | 0.01 | 1.5 | 167.12 | 1.65 | -34.11 | 0.13 | 211.48 | 237.43 | 404.58 | 245.59 |  | 34 |
| rise | 0.1225 | 0.01 | -39.77 | 1.40 | 29.88 | 0.11 | 248.18 | 258.89 | 219.12 | 218.30 |  | 31 |
| rise | 0.1225 | 0.1225 | 4.99 | 1.46 | 16.08 | 0.22 | 248.17 | 254.29 | 259.28 | 232.09 |  | 26 |
| rise | 0.1225 | 1.5 | 132.24 | 1.71 | -18.27 | 0.13 | 248.15 | 272.83 | 405.08 | 266.42 |  | 32 |
| rise | 1.5 | 0.01 | -122.07 | 1.32 | 51.77 | 0.10 | 354.41 | 373.45 | 251.40 | 302.64 |  | 35 |
| rise | 1.5 | 0.1225 | -80.11 | 1.36 | -6.29 | 0.10 | 354.42 | 372.21 | 292.06 | 360.71 |  | 28 |
| rise | 1.5 | 1.5 | 95.20 | 1.67 | -130.33 | 0.19 | 354.45 | 366.22 | 461.42 | 484.78 |  | 29 |
| fall | 0.01 | 0.01 | 9.00 | 1.40 | 28.46 | 0.11 | 211.38 | 221.02 | 230.02 | 182.92 |  | 29 |
| fall | 0.01 | 0.1225 | 54.39 | 1.59 | 24.58 | 0.11 | 211.35 | 226.59 | 280.98 | 186.77 |  | 29 |
| fall | 0.01 | 1.5 | 232.13 | 1.86 | 52.61 | 0.17 | 211.35 | 252.14 | 484.29 | 158.74 |  | 26 |
| fall | 0.1225 | 0.01 | -7.76 | 1.43 | 68.78 | 0.13 | 247.71 | 252.28 | 244.51 | 178.93 |  | 31 |
| fall | 0.1225 | 0.1225 | 37.38 | 1.61 | 70.05 | 0.22 | 247.71 | 257.21 | 294.60 | 177.65 |  | 27 |
| fall | 0.1225 | 1.5 | 199.76 | 1.80 | 42.88 | 0.13 | 247.68 | 290.98 | 490.73 | 204.80 |  | 28 |
| fall | 1.5 | 0.01 | -39.12 | 1.46 | 250.54 | 0.74 | 365.04 | 364.86 | 325.76 | 114.50 | yes | 25 |
| fall | 1.5 | 0.1225 | 21.04 | 1.52 | 235.04 | 0.49 | 365.04 | 367.34 | 388.39 | 130.00 |  | 27 |
| fall | 1.5 | 1.5 | 273.37 | 1.59 | 14.70 | 0.13 | 365.05 | 391.63 | 665.03 | 350.35 |  | 31 |

## Near-zero values

Resolution = search tolerance + flatness (setup: half-width where T_D-Q stays within 0.02 ps of its minimum; hold: 0.02 ps / slope of C->Q at the root; 0.02 ps is the measured repeatability of one delay). A value inside its resolution is written to Liberty as measured and bounded here:

(none)

## Search cost

Simulations per table point (setup + hold searches, one deck each): median 29, max 35, total 525 for 18 points.


# Flip-flop timing: lucor_dfxtp_1

Definitions (thesis sec. 3.3.1, eq. 3.1-3.3): T_D-C = t(CLK 50%) - t(D 50%), positive when data comes before the edge; T_D-Q = T_D-C + T_C-Q. **Setup** = the T_D-C that minimises T_D-Q (golden-section search, bracket 1 ps); t_d,CQ = C->Q there, t_d,DQ = T_D-Q there. **Hold** = minus the offset (data leaving after the edge) at which C->Q reaches t_d,CQ (brentq, 1 ps). t_c,CQ = C->Q with data settled long before the edge. **t_race = t_c,CQ - t_hold** (eq. 3.3). All times in ps; every value is one ngspice run's `.meas`.

Clock/data transitions 0.01, 0.122475, 1.5 ns: the header's constraint template (vio_3_3_1) has 3 points; they are taken from its transition grid (0.01..1.5 ns) at both ends and the geometric centre, so the tables cover the delay tables' range and STA never extrapolates. Q load 0.01494 pF (the centre of the cell's load grid).

`hold_floor` = yes: t_d,CQ did not exceed t_c,CQ by 1 ps (CQ_RISE_MIN_PS; at a 1.5 ns clock, C->Q with data arriving inside the clock ramp is up to 1.3 ps *faster* than t_c,CQ), so the hold root is taken at C->Q = t_c,CQ + 1 ps, the first measurable slow-down.

![T_C-Q and T_D-Q against T_D-C](flipflop.png)

Figure: rising data, clock and data 0.122475 ns; 41 setup decks and 20 hold decks.

| data | clk_slew | data_slew | t_setup | setup_res | t_hold | hold_res | t_cCQ | t_dCQ | t_dDQ | t_race | hold_floor | sims |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| rise | 0.01 | 0.01 | -6.60 | 1.52 | 6.56 | 1.03 | 210.56 | 219.21 | 212.61 | 203.99 |  | 27 |
| rise | 0.01 | 0.1225 | 39.03 | 1.51 | 9.08 | 1.07 | 210.55 | 216.66 | 255.69 | 201.47 |  | 27 |
| rise | 0.01 | 1.5 | 166.77 | 2.71 | -31.83 | 1.04 | 210.53 | 238.72 | 405.47 | 242.36 |  | 26 |
| rise | 0.1225 | 0.01 | -39.35 | 1.45 | 28.71 | 1.01 | 247.40 | 257.54 | 218.19 | 218.69 |  | 28 |
| rise | 0.1225 | 0.1225 | 4.79 | 1.46 | 19.00 | 1.15 | 247.40 | 253.73 | 258.52 | 228.40 |  | 25 |
| rise | 0.1225 | 1.5 | 133.83 | 1.74 | -11.20 | 1.05 | 247.37 | 272.57 | 406.42 | 258.57 |  | 24 |
| rise | 1.5 | 0.01 | -122.55 | 1.32 | 49.63 | 1.00 | 353.84 | 373.65 | 251.15 | 304.21 |  | 30 |
| rise | 1.5 | 0.1225 | -80.66 | 1.38 | -6.96 | 1.00 | 353.85 | 372.35 | 291.70 | 360.81 |  | 28 |
| rise | 1.5 | 1.5 | 95.73 | 1.63 | -126.39 | 1.09 | 353.89 | 365.43 | 461.13 | 480.28 |  | 28 |
| fall | 0.01 | 0.01 | 10.03 | 1.39 | 28.03 | 1.01 | 210.76 | 221.05 | 231.08 | 182.73 |  | 28 |
| fall | 0.01 | 0.1225 | 54.64 | 1.71 | 24.26 | 1.07 | 210.75 | 226.45 | 281.09 | 186.49 |  | 25 |
| fall | 0.01 | 1.5 | 234.22 | 1.29 | 58.32 | 1.05 | 210.73 | 251.86 | 486.11 | 152.41 |  | 26 |
| fall | 0.1225 | 0.01 | -7.28 | 1.42 | 68.13 | 1.02 | 247.53 | 252.81 | 245.52 | 179.40 |  | 29 |
| fall | 0.1225 | 0.1225 | 36.88 | 1.64 | 70.04 | 1.10 | 247.53 | 257.22 | 294.10 | 177.49 |  | 26 |
| fall | 0.1225 | 1.5 | 203.34 | 1.82 | 50.07 | 1.03 | 247.50 | 291.19 | 494.54 | 197.43 |  | 27 |
| fall | 1.5 | 0.01 | -36.99 | 1.52 | 249.62 | 1.44 | 364.75 | 364.74 | 327.79 | 115.13 | yes | 26 |
| fall | 1.5 | 0.1225 | 21.89 | 1.51 | 236.89 | 1.45 | 364.75 | 366.98 | 388.83 | 127.86 |  | 25 |
| fall | 1.5 | 1.5 | 276.12 | 1.59 | 18.46 | 1.03 | 364.76 | 391.61 | 667.71 | 346.30 |  | 29 |

## Near-zero values

Resolution = search tolerance + flatness (setup: half-width where T_D-Q stays within 0.02 ps of its minimum; hold: 0.02 ps / slope of C->Q at the root; 0.02 ps is the measured repeatability of one delay). A value inside its resolution is written to Liberty as measured and bounded here:

(none)

## Search cost

Simulations per table point (setup + hold searches, one deck each): median 27, max 30, total 484 for 18 points.


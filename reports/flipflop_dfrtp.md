# Flip-flop timing: lucor_dfrtp_1

Definitions (thesis sec. 3.3.1, eq. 3.1-3.3): T_D-C = t(CLK 50%) - t(D 50%), positive when data comes before the edge; T_D-Q = T_D-C + T_C-Q. **Setup** = the T_D-C that minimises T_D-Q (golden-section search, bracket 1 ps); t_d,CQ = C->Q there, t_d,DQ = T_D-Q there. **Hold** = minus the offset (data leaving after the edge) at which C->Q reaches t_d,CQ (brentq, 0.1 ps). t_c,CQ = C->Q with data settled long before the edge. **t_race = t_c,CQ - t_hold** (eq. 3.3). All times in ps; every value is one ngspice run's `.meas`.

Clock/data transitions 0.01, 0.122475, 1.5 ns: the header's constraint template (vio_3_3_1) has 3 points; they are taken from its transition grid (0.01..1.5 ns) at both ends and the geometric centre, so the tables cover the delay tables' range and STA never extrapolates. Q load 0.01494 pF (the centre of the cell's load grid).

`hold_floor` = yes: t_d,CQ did not exceed t_c,CQ by 1 ps (CQ_RISE_MIN_PS; at a 1.5 ns clock, C->Q with data arriving inside the clock ramp is up to 1.3 ps *faster* than t_c,CQ), so the hold root is taken at C->Q = t_c,CQ + 1 ps, the first measurable slow-down.

![T_C-Q and T_D-Q against T_D-C](flipflop_dfrtp.png)

Figure: rising data, clock and data 0.122475 ns; 41 setup decks and 20 hold decks.

| data | clk_slew | data_slew | t_setup | setup_res | t_hold | hold_res | t_cCQ | t_dCQ | t_dDQ | t_race | hold_floor | sims |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| rise | 0.01 | 0.01 | -5.90 | 1.44 | 0.14 | 0.11 | 209.01 | 218.10 | 212.20 | 208.86 |  | 24 |
| rise | 0.01 | 0.1225 | 35.59 | 1.53 | -18.54 | 0.13 | 209.01 | 216.59 | 252.18 | 227.54 |  | 29 |
| rise | 0.01 | 1.5 | 116.48 | 1.83 | -116.41 | 0.14 | 209.02 | 236.67 | 353.15 | 325.43 |  | 27 |
| rise | 0.1225 | 0.01 | -38.29 | 1.46 | 18.98 | 0.11 | 245.53 | 256.76 | 218.47 | 226.54 |  | 31 |
| rise | 0.1225 | 0.1225 | 3.52 | 1.48 | -14.75 | 0.13 | 245.53 | 252.72 | 256.24 | 260.27 |  | 28 |
| rise | 0.1225 | 1.5 | 87.32 | 1.78 | -102.35 | 0.13 | 245.53 | 272.09 | 359.42 | 347.88 |  | 28 |
| rise | 1.5 | 0.01 | -118.95 | 1.33 | 34.97 | 0.10 | 351.71 | 371.85 | 252.92 | 316.73 |  | 35 |
| rise | 1.5 | 0.1225 | -77.99 | 1.38 | -18.22 | 0.10 | 351.72 | 370.55 | 292.55 | 369.94 |  | 33 |
| rise | 1.5 | 1.5 | 79.09 | 1.61 | -252.64 | 0.15 | 351.78 | 364.39 | 443.49 | 604.42 |  | 32 |
| fall | 0.01 | 0.01 | 17.16 | 1.54 | 25.53 | 0.11 | 214.20 | 227.93 | 245.09 | 188.67 |  | 28 |
| fall | 0.01 | 0.1225 | 63.99 | 1.77 | 25.51 | 0.14 | 214.19 | 230.54 | 294.52 | 188.68 |  | 27 |
| fall | 0.01 | 1.5 | 290.31 | 1.89 | 92.31 | 0.14 | 214.15 | 260.13 | 550.47 | 121.84 |  | 26 |
| fall | 0.1225 | 0.01 | 0.78 | 1.45 | 64.86 | 0.12 | 250.80 | 258.22 | 259.00 | 185.95 |  | 28 |
| fall | 0.1225 | 0.1225 | 44.75 | 1.64 | 72.82 | 0.21 | 250.80 | 260.59 | 305.34 | 177.98 |  | 27 |
| fall | 0.1225 | 1.5 | 265.99 | 1.89 | 91.83 | 0.13 | 250.76 | 297.23 | 563.19 | 158.93 |  | 29 |
| fall | 1.5 | 0.01 | -21.90 | 1.57 | 246.33 | 0.81 | 367.60 | 368.71 | 346.83 | 121.27 |  | 28 |
| fall | 1.5 | 0.1225 | 33.15 | 1.64 | 219.24 | 0.39 | 367.61 | 370.74 | 403.87 | 148.37 |  | 29 |
| fall | 1.5 | 1.5 | 340.45 | 1.62 | 37.68 | 0.12 | 367.62 | 395.67 | 736.07 | 329.94 |  | 30 |

## Near-zero values

Resolution = search tolerance + flatness (setup: half-width where T_D-Q stays within 0.02 ps of its minimum; hold: 0.02 ps / slope of C->Q at the root; 0.02 ps is the measured repeatability of one delay). A value inside its resolution is written to Liberty as measured and bounded here:

| data | clk_slew | data_slew | t_setup | setup_res | setup_bound | t_hold | hold_res | hold_bound |
|---|---|---|---|---|---|---|---|---|
| fall | 0.1225 | 0.01 | 0.78 | 1.45 | \|t\| <= 1.5 ps (resolution 1.5 ps) | 64.86 | 0.12 |  |

## Search cost

Simulations per table point (setup + hold searches, one deck each): median 28, max 35, total 519 for 18 points.

## Minimum pulse width

The narrowest pulse (trip point to trip point) after which Q holds the new value with C->Q from the pulse's capturing edge at most 1 % above its value after a wide pulse (`wide_CQ`); brentq to 0.5 ps, the written width is the passing end of its last bracket (`failing`: the widest evaluated pulse below it that fails); `resolution` = that bracket + 0.02 ps / the slope of C->Q there. Liberty takes the larger of the two data values (`written`). Each width is the largest over Q's load grid (`load`, pF: the load it comes from; sequential.pulse_over_loads: every grid load searched, then golden section in ln(load) between the neighbours of the largest grid value where it is inside); `sims`: the decks of every search behind it. ps.

| pulse | slew | data | width | load | failing | resolution | wide_CQ | written | sims |
|---|---|---|---|---|---|---|---|---|---|
| clear low | 0.01 | fall | 118.83 | 0.07937 | 118.58 | 0.29 | 350.51 | yes | 72 |
| clear low | 0.1225 | fall | 217.47 | 0.02503 | 217.22 | 0.35 | 220.68 | yes | 70 |
| clear low | 1.5 | fall | 694.99 | 0.03889 | 694.74 | 0.50 | 525.77 | yes | 71 |
| clk high | 0.01 | rise | 102.64 | 0.02827 | 102.39 | 0.42 | 283.12 |  | 79 |
| clk high | 0.01 | fall | 238.90 | 0.1092 | 238.65 | 0.46 | 529.43 | yes | 80 |
| clk high | 0.1225 | rise | 129.13 | 0.03443 | 128.88 | 0.37 | 353.68 |  | 65 |
| clk high | 0.1225 | fall | 250.33 | 0.1177 | 250.08 | 0.41 | 593.50 | yes | 66 |
| clk high | 1.5 | rise | 321.39 | 0.00122 | 321.14 | 0.75 | 265.66 |  | 46 |
| clk high | 1.5 | fall | 406.62 | 0.183 | 406.37 | 0.38 | 920.54 | yes | 47 |
| clk low | 0.01 | rise | 74.59 | 0.006481 | 74.34 | 0.28 | 159.93 |  | 64 |
| clk low | 0.01 | fall | 105.64 | 0.00122 | 105.39 | 0.42 | 136.12 | yes | 41 |
| clk low | 0.1225 | rise | 130.48 | 0.00122 | 130.11 | 0.37 | 159.50 |  | 34 |
| clk low | 0.1225 | fall | 135.89 | 0.00122 | 135.64 | 0.25 | 172.75 | yes | 38 |
| clk low | 1.5 | rise | 389.84 | 0.00122 | 389.59 | 0.25 | 265.68 |  | 41 |
| clk low | 1.5 | fall | 398.27 | 0.00122 | 397.90 | 0.38 | 289.41 | yes | 41 |

## min_pulse_width over Q's load

The width (ps) per searched data value at every load of the output's grid (the rule's own searches, each warm-started at the nearest searched load's width); `written` = the data value's largest over the grid and the golden-section points between (sequential.pulse_over_loads; Liberty takes the larger data value's). The criterion is relative to the wide pulse's C->Q, which grows with the load, while a narrow pulse's slow-down does not scale with it.

| pulse | slew | data | 1.22 fF | 2.811 fF | 6.481 fF | 14.94 fF | 34.43 fF | 79.37 fF | 183 fF | written | grid max at |
|---|---|---|---|---|---|---|---|---|---|---|---|
| clear low | 0.01 | fall | 72.8 | 82.55 | 94.85 | 107.1 | 115.9 | 118.8 | 115 | 118.8 | 79.37 fF |
| clear low | 0.1225 | fall | 195.4 | 202.7 | 210.1 | 216 | 216.6 | 212.6 | 207.7 | 217.5 | 34.43 fF |
| clear low | 1.5 | fall | 603 | 630.5 | 654 | 679.2 | 694.4 | 682.6 | 646.2 | 695 | 34.43 fF |
| clk high | 0.01 | fall | 97.26 | 107.2 | 123.9 | 146.4 | 183.8 | 231 | 225 | 238.9 | 79.37 fF |
| clk high | 0.01 | rise | 62.31 | 67.86 | 80.06 | 93.43 | 101.5 | 86.8 | 73.68 | 102.6 | 34.43 fF |
| clk high | 0.1225 | fall | 139.7 | 141.3 | 146 | 158.2 | 187.9 | 238.2 | 237.2 | 250.3 | 79.37 fF |
| clk high | 0.1225 | rise | 128.6 | 128.6 | 129 | 127.1 | 129.1 | 121.4 | 112.1 | 129.1 | 34.43 fF |
| clk high | 1.5 | fall | 397.9 | 400.5 | 402.3 | 401.6 | 395 | 373.3 | 406.6 | 406.6 | 183 fF |
| clk high | 1.5 | rise | 321.4 | 319.3 | 316.4 | 311.6 | 305.1 | 295.4 | 273.2 | 321.4 | 1.22 fF |
| clk low | 0.01 | fall | 105.6 | 104.8 | 103.4 | 101.1 | 97.28 | 91.57 | 83.46 | 105.6 | 1.22 fF |
| clk low | 0.01 | rise | 73.98 | 74.34 | 74.59 | 74.34 | 73.67 | 72.15 | 70.69 | 74.59 | 6.481 fF |
| clk low | 0.1225 | fall | 135.9 | 135.9 | 135.9 | 135.9 | 135.9 | 135.6 | 135.1 | 135.9 | 14.94 fF |
| clk low | 0.1225 | rise | 130.5 | 130.5 | 130.5 | 130.5 | 130.5 | 130.5 | 130.5 | 130.5 | 183 fF |
| clk low | 1.5 | fall | 398.3 | 398.3 | 398.3 | 398.3 | 398.3 | 398.3 | 398.3 | 398.3 | 79.37 fF |
| clk low | 1.5 | rise | 389.8 | 389.8 | 389.8 | 389.8 | 389.8 | 389.8 | 389.8 | 389.8 | 6.481 fF |

## Recovery and removal of the clear

T_R-C = t(CLK 50%) - t(clear release 50%), positive when the clear is released before the edge; D is 1 and Q cleared before. **Recovery** (`recovery_rising`) = the latest release before the edge at which the edge still stores D with C->Q at most 1 % above t_c,CQ (the clear released long before): the root of C->Q(T_R-C) - 1.01 t_c,CQ; negative = the release may come after the edge. **Removal** (`removal_rising`) = minus the earliest release after the edge at which the clear still wins: Q stays below 0.1 VDD until the next edge. Both by brentq to 0.5 ps inside a bracket from the tested walk (expand_bracket); the written value is the passing end of the last bracket. Resolution = that bracket + 0.02 ps / the slope of C->Q there (recovery). A value within its resolution of zero is written as measured and bounded here (`*_bound`). The constraint table has no load axis and the recovery depends on Q's load, so the written recovery is the largest over the output's load grid (`rec_load`: the load it comes from; sequential.release_over_loads: walked up the grid from the smallest load while it grows, then golden section in ln(load) between the largest's neighbours to 0.2); the removal is searched at the smallest load. ps, loads pF.

| clk_slew | reset_slew | recovery | rec_load | rec_res | rec_bound | removal | rem_res | rem_bound | t_cCQ | sims |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.01 | 0.01 | -0.05 | 0.00122 | 0.52 | \|t\| <= 0.5 ps (resolution 0.5 ps) | 51.11 | 0.31 |  | 122.95 | 27 |
| 0.01 | 0.1225 | 23.96 | 0.00122 | 0.44 |  | 34.64 | 0.25 |  | 122.95 | 30 |
| 0.01 | 1.5 | 859.76 | 0.004711 | 1.02 |  | 4.84 | 0.25 |  | 148.68 | 79 |
| 0.1225 | 0.01 | -38.36 | 0.00122 | 0.45 |  | 86.89 | 0.32 |  | 159.45 | 29 |
| 0.1225 | 0.1225 | -16.26 | 0.00122 | 0.54 |  | 70.05 | 0.25 |  | 159.45 | 25 |
| 0.1225 | 1.5 | 769.44 | 0.005737 | 0.75 |  | 39.95 | 0.32 |  | 191.77 | 82 |
| 1.5 | 0.01 | -133.66 | 0.00122 | 0.47 |  | 190.12 | 0.44 |  | 265.57 | 28 |
| 1.5 | 0.1225 | -115.80 | 0.00122 | 0.36 |  | 172.03 | 0.42 |  | 265.58 | 28 |
| 1.5 | 1.5 | 538.14 | 0.008916 | 0.75 |  | 139.65 | 0.25 |  | 317.30 | 82 |

Every recovery search behind the written values (the first at the smallest load cold, with the removal; the others warm-started at the nearest load's recovery):

| clk_slew | reset_slew | load | recovery | t_cCQ | sims |
|---|---|---|---|---|---|
| 0.01 | 0.01 | 0.00122 | -0.05 | 122.95 | 22 |
| 0.01 | 0.01 | 0.002811 | -0.66 | 135.68 | 5 |
| 0.01 | 0.1225 | 0.00122 | 23.96 | 122.95 | 25 |
| 0.01 | 0.1225 | 0.002811 | 23.19 | 135.68 | 5 |
| 0.01 | 1.5 | 0.00122 | 842.13 | 122.98 | 32 |
| 0.01 | 1.5 | 0.002811 | 856.10 | 135.70 | 9 |
| 0.01 | 1.5 | 0.003868 | 858.64 | 143.08 | 6 |
| 0.01 | 1.5 | 0.004369 | 859.76 | 146.43 | 4 |
| 0.01 | 1.5 | 0.004711 | 859.76 | 148.68 | 6 |
| 0.01 | 1.5 | 0.005321 | 859.14 | 152.62 | 6 |
| 0.01 | 1.5 | 0.006481 | 858.10 | 159.90 | 6 |
| 0.01 | 1.5 | 0.01494 | 821.92 | 209.02 | 10 |
| 0.1225 | 0.01 | 0.00122 | -38.36 | 159.45 | 24 |
| 0.1225 | 0.01 | 0.002811 | -38.82 | 172.18 | 5 |
| 0.1225 | 0.1225 | 0.00122 | -16.26 | 159.45 | 20 |
| 0.1225 | 0.1225 | 0.002811 | -16.72 | 172.18 | 5 |
| 0.1225 | 1.5 | 0.00122 | 736.78 | 159.47 | 28 |
| 0.1225 | 1.5 | 0.002811 | 759.73 | 172.19 | 11 |
| 0.1225 | 1.5 | 0.004711 | 768.29 | 185.18 | 7 |
| 0.1225 | 1.5 | 0.005321 | 769.44 | 189.12 | 4 |
| 0.1225 | 1.5 | 0.005737 | 769.44 | 191.77 | 4 |
| 0.1225 | 1.5 | 0.006481 | 769.19 | 196.41 | 10 |
| 0.1225 | 1.5 | 0.008916 | 765.22 | 211.06 | 8 |
| 0.1225 | 1.5 | 0.01494 | 743.93 | 245.53 | 10 |
| 1.5 | 0.01 | 0.00122 | -133.66 | 265.57 | 23 |
| 1.5 | 0.01 | 0.002811 | -134.00 | 278.32 | 5 |
| 1.5 | 0.1225 | 0.00122 | -115.80 | 265.58 | 23 |
| 1.5 | 0.1225 | 0.002811 | -116.10 | 278.32 | 5 |
| 1.5 | 1.5 | 0.00122 | 470.87 | 265.65 | 20 |
| 1.5 | 1.5 | 0.002811 | 506.68 | 278.39 | 12 |
| 1.5 | 1.5 | 0.004711 | 526.87 | 291.39 | 9 |
| 1.5 | 1.5 | 0.006481 | 535.39 | 302.63 | 11 |
| 1.5 | 1.5 | 0.007893 | 537.89 | 311.22 | 6 |
| 1.5 | 1.5 | 0.008916 | 538.14 | 317.30 | 6 |
| 1.5 | 1.5 | 0.009614 | 538.14 | 321.39 | 4 |
| 1.5 | 1.5 | 0.01086 | 537.07 | 328.61 | 5 |
| 1.5 | 1.5 | 0.01494 | 529.10 | 351.78 | 9 |

## Recovery over Q's load

The recovery (ps) at every load of the output's grid: the rule's own searches where it visited the load, a recovery-only search (warm-started at the nearest load's) elsewhere; `written` = the table's value, the largest over the grid and the golden-section points between (the rule stops walking up the grid at the first load whose recovery is smaller than the last). With a fast clear ramp the recovery falls as the load grows (1 % of a longer C->Q allows more slow-down); with the slowest clear ramp it peaks inside the grid.

| clk_slew | reset_slew | 1.22 fF | 2.811 fF | 6.481 fF | 14.94 fF | 34.43 fF | 79.37 fF | 183 fF | written | grid max at |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.01 | 0.01 | -0.05 | -0.66 | -1.92 | -4.62 | -9.85 | -18.11 | -29.09 | -0.05 | 1.22 fF |
| 0.01 | 0.1225 | 23.96 | 23.19 | 21.71 | 18.72 | 13.06 | 4.33 | -6.95 | 23.96 | 1.22 fF |
| 0.01 | 1.5 | 842.1 | 856.1 | 858.1 | 821.9 | 727.2 | 569.9 | 373.9 | 859.8 | 6.481 fF |
| 0.1225 | 0.01 | -38.36 | -38.82 | -39.86 | -42.13 | -46.82 | -54.6 | -65.07 | -38.36 | 1.22 fF |
| 0.1225 | 0.1225 | -16.26 | -16.72 | -17.77 | -20.15 | -24.87 | -32.69 | -43.16 | -16.26 | 1.22 fF |
| 0.1225 | 1.5 | 736.8 | 759.7 | 769.2 | 743.9 | 660.1 | 511.7 | 329.9 | 769.4 | 6.481 fF |
| 1.5 | 0.01 | -133.7 | -134 | -134.9 | -136.9 | -141.7 | -150.9 | -164.3 | -133.7 | 1.22 fF |
| 1.5 | 0.1225 | -115.8 | -116.1 | -116.6 | -117.9 | -121.9 | -129.7 | -142.3 | -115.8 | 1.22 fF |
| 1.5 | 1.5 | 470.9 | 506.7 | 535.4 | 529.1 | 465.9 | 346 | 184.5 | 538.1 | 6.481 fF |


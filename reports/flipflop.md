# Flip-flop timing: lucor_dfxtp_1

Definitions (thesis sec. 3.3.1, eq. 3.1-3.3): T_D-C = t(CLK 50%) - t(D 50%), positive when data comes before the edge; T_D-Q = T_D-C + T_C-Q. **Setup** = the T_D-C that minimises T_D-Q (golden-section search, bracket 1 ps); t_d,CQ = C->Q there, t_d,DQ = T_D-Q there. **Hold** = minus the offset (data leaving after the edge) at which C->Q reaches t_d,CQ (brentq, 0.1 ps). t_c,CQ = C->Q with data settled long before the edge. **t_race = t_c,CQ - t_hold** (eq. 3.3). All times in ps; every value is one ngspice run's `.meas`.

Clock/data transitions 0.01, 0.122475, 1.5 ns: the header's constraint template (vio_3_3_1) has 3 points; they are taken from its transition grid (0.01..1.5 ns) at both ends and the geometric centre, so the tables cover the delay tables' range and STA never extrapolates. Q load 0.01494 pF (the centre of the cell's load grid).

`hold_floor` = yes: t_d,CQ did not exceed t_c,CQ by 1 ps (CQ_RISE_MIN_PS; at a 1.5 ns clock, C->Q with data arriving inside the clock ramp is up to 1.3 ps *faster* than t_c,CQ), so the hold root is taken at C->Q = t_c,CQ + 1 ps, the first measurable slow-down.

![T_C-Q and T_D-Q against T_D-C](flipflop.png)

Figure: rising data, clock and data 0.122475 ns; 41 setup decks and 20 hold decks.

| data | clk_slew | data_slew | t_setup | setup_res | t_hold | hold_res | t_cCQ | t_dCQ | t_dDQ | t_race | hold_floor | sims |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| rise | 0.01 | 0.01 | -6.85 | 1.45 | 5.97 | 0.11 | 210.50 | 219.10 | 212.25 | 204.53 |  | 30 |
| rise | 0.01 | 0.1225 | 38.36 | 1.50 | 10.32 | 0.20 | 210.49 | 216.79 | 255.16 | 200.17 |  | 26 |
| rise | 0.01 | 1.5 | 168.03 | 1.78 | -20.43 | 0.15 | 210.47 | 236.50 | 404.55 | 230.90 |  | 26 |
| rise | 0.1225 | 0.01 | -39.30 | 1.41 | 28.08 | 0.11 | 247.08 | 257.31 | 218.01 | 219.00 |  | 30 |
| rise | 0.1225 | 0.1225 | 4.79 | 1.47 | 20.97 | 0.24 | 247.07 | 253.40 | 258.18 | 226.10 |  | 27 |
| rise | 0.1225 | 1.5 | 134.13 | 1.75 | -8.82 | 0.15 | 247.04 | 272.43 | 406.56 | 255.86 |  | 29 |
| rise | 1.5 | 0.01 | -122.18 | 1.32 | 48.75 | 0.10 | 353.53 | 373.42 | 251.26 | 304.78 |  | 35 |
| rise | 1.5 | 0.1225 | -80.58 | 1.38 | -6.90 | 0.10 | 353.53 | 372.08 | 291.48 | 360.43 |  | 29 |
| rise | 1.5 | 1.5 | 95.65 | 1.65 | -126.50 | 0.19 | 353.58 | 365.41 | 461.01 | 480.08 |  | 29 |
| fall | 0.01 | 0.01 | 10.44 | 1.39 | 28.29 | 0.11 | 210.89 | 221.13 | 231.57 | 182.59 |  | 29 |
| fall | 0.01 | 0.1225 | 53.87 | 1.72 | 24.13 | 0.14 | 210.88 | 227.10 | 280.97 | 186.75 |  | 28 |
| fall | 0.01 | 1.5 | 231.55 | 1.87 | 56.64 | 0.14 | 210.83 | 254.56 | 486.12 | 154.19 |  | 27 |
| fall | 0.1225 | 0.01 | -6.80 | 1.43 | 67.93 | 0.12 | 247.36 | 252.82 | 246.02 | 179.43 |  | 30 |
| fall | 0.1225 | 0.1225 | 37.33 | 1.63 | 73.05 | 0.22 | 247.35 | 256.64 | 293.97 | 174.31 |  | 27 |
| fall | 0.1225 | 1.5 | 205.96 | 1.85 | 56.15 | 0.13 | 247.30 | 290.98 | 496.93 | 191.15 |  | 27 |
| fall | 1.5 | 0.01 | -36.10 | 1.54 | 249.57 | 0.74 | 364.56 | 364.45 | 328.37 | 114.99 | yes | 28 |
| fall | 1.5 | 0.1225 | 22.15 | 1.60 | 235.29 | 0.53 | 364.56 | 366.89 | 389.03 | 129.27 |  | 27 |
| fall | 1.5 | 1.5 | 277.38 | 1.64 | 20.82 | 0.13 | 364.58 | 391.50 | 668.90 | 343.76 |  | 32 |

## Near-zero values

Resolution = search tolerance + flatness (setup: half-width where T_D-Q stays within 0.02 ps of its minimum; hold: 0.02 ps / slope of C->Q at the root; 0.02 ps is the measured repeatability of one delay). A value inside its resolution is written to Liberty as measured and bounded here:

(none)

## Search cost

Simulations per table point (setup + hold searches, one deck each): median 28, max 35, total 516 for 18 points.

## Minimum pulse width

The narrowest pulse (trip point to trip point) after which Q holds the new value with C->Q from the pulse's capturing edge at most 1 % above its value after a wide pulse (`wide_CQ`); brentq to 0.5 ps, the written width is the passing end of its last bracket (`failing`: the widest evaluated pulse below it that fails); `resolution` = that bracket + 0.02 ps / the slope of C->Q there. Liberty takes the larger of the two data values (`written`). Each width is the largest over Q's load grid (`load`, pF: the load it comes from; sequential.pulse_over_loads: every grid load searched, then golden section in ln(load) between the neighbours of the largest grid value where it is inside); `sims`: the decks of every search behind it. ps.

| pulse | slew | data | width | load | failing | resolution | wide_CQ | written | sims |
|---|---|---|---|---|---|---|---|---|---|
| clk high | 0.01 | rise | 77.66 | 0.01494 | 77.41 | 0.31 | 210.49 |  | 66 |
| clk high | 0.01 | fall | 225.30 | 0.1092 | 224.96 | 0.50 | 524.64 | yes | 85 |
| clk high | 0.1225 | rise | 129.96 | 0.008915 | 129.71 | 0.36 | 212.57 |  | 56 |
| clk high | 0.1225 | fall | 237.06 | 0.1092 | 236.81 | 0.44 | 561.13 | yes | 73 |
| clk high | 1.5 | rise | 320.19 | 0.00122 | 319.94 | 0.50 | 266.90 |  | 46 |
| clk high | 1.5 | fall | 403.71 | 0.1829 | 403.32 | 0.51 | 915.79 | yes | 48 |
| clk low | 0.01 | rise | 73.36 | 0.002811 | 73.11 | 0.27 | 136.88 |  | 63 |
| clk low | 0.01 | fall | 81.54 | 0.00122 | 81.29 | 0.32 | 134.14 | yes | 39 |
| clk low | 0.1225 | rise | 130.07 | 0.00122 | 129.71 | 0.36 | 160.55 | yes | 39 |
| clk low | 0.1225 | fall | 129.62 | 0.00122 | 129.37 | 0.25 | 170.65 |  | 39 |
| clk low | 1.5 | rise | 389.31 | 0.00122 | 388.90 | 0.42 | 266.93 | yes | 45 |
| clk low | 1.5 | fall | 387.87 | 0.00122 | 387.62 | 0.25 | 287.57 |  | 41 |

## min_pulse_width over Q's load

The width (ps) per searched data value at every load of the output's grid (the rule's own searches, each warm-started at the nearest searched load's width); `written` = the data value's largest over the grid and the golden-section points between (sequential.pulse_over_loads; Liberty takes the larger data value's). The criterion is relative to the wide pulse's C->Q, which grows with the load, while a narrow pulse's slow-down does not scale with it.

| pulse | slew | data | 1.22 fF | 2.811 fF | 6.48 fF | 14.94 fF | 34.43 fF | 79.37 fF | 182.9 fF | written | grid max at |
|---|---|---|---|---|---|---|---|---|---|---|---|
| clk high | 0.01 | fall | 95.09 | 104.6 | 120.7 | 142.2 | 177.7 | 219.9 | 211.9 | 225.3 | 79.37 fF |
| clk high | 0.01 | rise | 61.38 | 67.04 | 74.49 | 77.66 | 75.82 | 71.22 | 65.03 | 77.66 | 14.94 fF |
| clk high | 0.1225 | fall | 139 | 140.1 | 143.9 | 154.3 | 182.2 | 228 | 224.2 | 237.1 | 79.37 fF |
| clk high | 0.1225 | rise | 128.6 | 128.6 | 128.9 | 123.8 | 123 | 116.5 | 108.8 | 130 | 6.48 fF |
| clk high | 1.5 | fall | 395.8 | 398.6 | 400.5 | 399.9 | 393.2 | 370.9 | 403.7 | 403.7 | 182.9 fF |
| clk high | 1.5 | rise | 320.2 | 318.3 | 314.7 | 310.4 | 304.2 | 290.5 | 265.6 | 320.2 | 1.22 fF |
| clk low | 0.01 | fall | 81.54 | 81.01 | 80.32 | 79.13 | 77.11 | 73.71 | 69.86 | 81.54 | 1.22 fF |
| clk low | 0.01 | rise | 73.11 | 73.36 | 73.36 | 73.11 | 72.52 | 71.36 | 70.31 | 73.36 | 6.48 fF |
| clk low | 0.1225 | fall | 129.6 | 129.6 | 129.6 | 129.6 | 129.6 | 129.4 | 129.1 | 129.6 | 1.22 fF |
| clk low | 0.1225 | rise | 130.1 | 130.1 | 130.1 | 130.1 | 130.1 | 130.1 | 130.1 | 130.1 | 1.22 fF |
| clk low | 1.5 | fall | 387.9 | 387.9 | 387.9 | 387.9 | 387.9 | 387.9 | 387.9 | 387.9 | 6.48 fF |
| clk low | 1.5 | rise | 389.3 | 389.1 | 389.1 | 389.1 | 389.1 | 389.1 | 389.1 | 389.3 | 1.22 fF |


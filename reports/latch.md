# Latch timing: lucor_dlxtp_1

T_D-C = t(GATE 50 %, falling: the closing edge) - t(D 50 %), positive when the data comes before the edge; T_D-Q from D's trip point to Q's last crossing. **Setup** (`setup_falling`) = the latest arrival whose T_D-Q is within 1 % of the transparent D->Q t_DQ (data settled long before): the thesis's minimum latency is that plateau (the closing enable's feedthrough dips it by at most a few tenths of a ps, too shallow to place a minimum). **Hold** (`hold_falling`) = minus the earliest departure after the edge at which Q moves less than 0.1 VDD towards the old value (the removal criterion). Walks from 1 t_DQ (setup) and the edge (hold) in steps of 0.25 t_DQ, brentq to 0.5 ps; written: the passing end of its last bracket. Resolution: that bracket (+ 0.02 ps / T_D-Q's slope, setup). t_dCQ = closing edge -> Q at the setup point. ps.

Checked against direct transients of the reference family (own template, waveforms, CHECK settings, Python measurement; the hold instances' data written 1.5 ns + a ramp before the edge, as the characterisation's is written >= 3 ns before it: the keeper's floating stack node keeps that history): `slow_pass` = T_D-Q's slow-down at setup + resolution (must be <= 1 %), `slow_fail` at setup - (resolution + 1 ps) (must be > 1 %); `moved_pass` / `moved_fail` = Q's excursion at hold + resolution (< 0.1 VDD) and hold - (resolution + 1 ps) (>= 0.1).

| data | clk_slew | data_slew | t_setup | setup_res | t_hold | hold_res | t_DQ | t_dCQ | slow_pass | slow_fail | moved_pass | moved_fail | sims |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| fall | 0.01 | 0.01 | 22.21 | 0.58 | -5.15 | 0.25 | 129.10 | 108.17 | +0.963% | +1.066% | 0.017 | 1.000 | 21 |
| fall | 0.01 | 0.1225 | 58.17 | 0.43 | -43.36 | 0.25 | 172.25 | 115.79 | +0.968% | +1.089% | 0.041 | 1.000 | 15 |
| fall | 0.01 | 1.5 | 195.02 | 0.25 | -136.22 | 0.25 | 408.77 | 217.80 | +0.783% | +2.503% | 0.090 | 1.000 | 31 |
| fall | 0.1225 | 0.01 | -21.46 | 0.46 | 15.93 | 0.28 | 129.10 | 151.84 | +0.955% | +1.099% | 0.027 | 1.000 | 22 |
| fall | 0.1225 | 0.1225 | 12.98 | 0.38 | -23.37 | 0.27 | 172.25 | 160.99 | +0.965% | +1.128% | 0.047 | 1.000 | 24 |
| fall | 0.1225 | 1.5 | 157.64 | 0.25 | -98.57 | 0.25 | 408.77 | 254.23 | +0.536% | +2.058% | 0.094 | 1.000 | 24 |
| fall | 1.5 | 0.01 | -58.19 | 1.25 | 106.63 | 0.47 | 129.10 | 188.56 | +0.979% | +1.035% | 0.039 | 1.000 | 24 |
| fall | 1.5 | 0.1225 | -44.12 | 1.25 | 55.62 | 0.29 | 172.25 | 218.10 | +0.985% | +1.026% | 0.054 | 1.000 | 23 |
| fall | 1.5 | 1.5 | 27.40 | 0.26 | -18.74 | 0.25 | 408.77 | 385.13 | +0.787% | +1.531% | 0.099 | 0.105 | 23 |
| rise | 0.01 | 0.01 | 12.36 | 0.27 | 23.36 | 0.48 | 148.35 | 137.19 | +0.611% | +2.129% | 0.015 | 1.000 | 27 |
| rise | 0.01 | 0.1225 | 58.39 | 0.30 | -13.83 | 0.49 | 191.78 | 135.11 | +0.793% | +1.465% | 0.015 | 1.000 | 26 |
| rise | 0.01 | 1.5 | 144.74 | 0.43 | -178.44 | 0.45 | 347.50 | 204.93 | +0.313% | +2.134% | 0.040 | 1.000 | 28 |
| rise | 0.1225 | 0.01 | 18.97 | 0.59 | 63.33 | 0.26 | 148.34 | 130.81 | +0.924% | +1.098% | 0.015 | 1.000 | 22 |
| rise | 0.1225 | 0.1225 | 45.53 | 0.32 | 25.52 | 0.42 | 191.77 | 148.12 | +0.926% | +1.202% | 0.017 | 1.000 | 26 |
| rise | 0.1225 | 1.5 | 108.36 | 0.26 | -140.97 | 0.32 | 347.50 | 242.62 | +0.796% | +1.980% | 0.050 | 1.000 | 28 |
| rise | 1.5 | 0.01 | 267.41 | 1.30 | 215.04 | 0.31 | 148.35 | -117.60 | +0.996% | +1.012% | 0.015 | 1.000 | 26 |
| rise | 1.5 | 0.1225 | 218.70 | 1.47 | 179.61 | 0.31 | 191.78 | -24.99 | +0.992% | +1.022% | 0.015 | 1.000 | 18 |
| rise | 1.5 | 1.5 | 350.08 | 0.75 | -8.44 | 0.45 | 347.50 | 0.87 | +0.988% | +1.013% | 0.035 | 1.000 | 15 |

Misses: 0

## Minimum pulse width

The narrowest pulse (trip point to trip point) after which Q holds the new value with C->Q from the pulse's capturing edge at most 1 % above its value after a wide pulse (`wide_CQ`); brentq to 0.5 ps, the written width is the passing end of its last bracket (`failing`: the widest evaluated pulse below it that fails); `resolution` = that bracket + 0.02 ps / the slope of C->Q there. Liberty takes the larger of the two data values (`written`). Each width is the largest over Q's load grid (`load`, pF: the load it comes from; sequential.pulse_over_loads: every grid load searched, then golden section in ln(load) between the neighbours of the largest grid value where it is inside); `sims`: the decks of every search behind it. ps.

| pulse | slew | data | width | load | failing | resolution | wide_CQ | written | sims |
|---|---|---|---|---|---|---|---|---|---|
| clk high | 0.01 | rise | 50.70 | 0.006511 | 50.28 | 0.43 | 139.04 |  | 61 |
| clk high | 0.01 | fall | 68.89 | 0.002825 | 68.64 | 0.46 | 128.20 | yes | 65 |
| clk high | 0.1225 | rise | 119.04 | 0.001225 | 118.79 | 0.37 | 141.89 | yes | 42 |
| clk high | 0.1225 | fall | 106.79 | 0.001225 | 106.54 | 0.35 | 152.44 |  | 40 |
| clk high | 1.5 | rise | 285.60 | 0.001225 | 285.35 | 0.42 | 235.43 | yes | 48 |
| clk high | 1.5 | fall | 226.25 | 0.001225 | 226.00 | 0.50 | 228.45 |  | 44 |

## min_pulse_width over Q's load

The width (ps) per searched data value at every load of the output's grid (the rule's own searches, each warm-started at the nearest searched load's width); `written` = the data value's largest over the grid and the golden-section points between (sequential.pulse_over_loads; Liberty takes the larger data value's). The criterion is relative to the wide pulse's C->Q, which grows with the load, while a narrow pulse's slow-down does not scale with it.

| pulse | slew | data | 1.225 fF | 2.825 fF | 6.511 fF | 15.01 fF | 34.6 fF | 79.74 fF | 183.8 fF | written | grid max at |
|---|---|---|---|---|---|---|---|---|---|---|---|
| clk high | 0.01 | fall | 68.02 | 68.89 | 66.94 | 65.3 | 60.95 | 44.99 | 40.23 | 68.89 | 2.825 fF |
| clk high | 0.01 | rise | 49.56 | 50.28 | 50.7 | 50.7 | 50.21 | 49.14 | 47.42 | 50.7 | 15.01 fF |
| clk high | 0.1225 | fall | 106.8 | 106.4 | 105.8 | 105.8 | 103.6 | 99.14 | 92.77 | 106.8 | 1.225 fF |
| clk high | 0.1225 | rise | 119 | 118.6 | 117.8 | 115.5 | 112.7 | 106.9 | 99.85 | 119 | 1.225 fF |
| clk high | 1.5 | fall | 226.2 | 225.5 | 224 | 221 | 215.9 | 207 | 191 | 226.2 | 1.225 fF |
| clk high | 1.5 | rise | 285.6 | 285 | 283 | 278.8 | 270.6 | 256.7 | 234.6 | 285.6 | 1.225 fF |

## Leakage per state (leakage units) and pin capacitance

| state | leakage |
|---|---|
| !D&!GATE&!Q | 0.729551 |
| !D&!GATE&Q | 0.613921 |
| !D&GATE&!Q | 0.713932 |
| D&!GATE&!Q | 0.92959 |
| D&!GATE&Q | 0.4094 |
| D&GATE&Q | 0.409344 |

| pin | capacitance |
|---|---|
| D@GATE=0 | 0.316 fF |
| D | 3.081 fF |
| GATE | 1.384 fF |


# Pipeline paths: OpenSTA vs ngspice

Pipelines DFF -> N inverters (each fan-out 2: next stage + a dummy inverter) -> DFF, N = 2..10, both edges at the capturing D. Clock and data input transition 0.122475 ns (the centre of the header's grid), propagated clock. SPEF: every net a star, 20 ohm per pin branch and 1 fF at the centre (lucor/designs/design.py says why). OpenSTA times the path (`report_checks`, `report_dcalc` per stage) and writes it with `write_path_spice`; ngspice runs that deck with Lucor's measurement tail. Errors are (STA - SPICE) / SPICE.

Tolerances: whole-path arrival 10%, stage delay and transition 5% (floor 1 ps under 20 ps). Wider bound, with its measured reason: 10% for a stage delay only at a stage whose in-path SPICE delay differs by more than 5% from the same stage run alone with the header's linear-ramp driver waveform at OpenSTA's input transition (`waveform_effect`): that difference is the shape of the real waveform, which NLDM tables on this header cannot carry. Stage transitions are held to 5%; their misses are a row of tests/unmet.toml (decomposition below).

![histograms](paths.png)

| kind | values | worst | median | wider_bound | outside |
|---|---|---|---|---|---|
| path_arrival | 18 | 7.72% | 5.86% | 0 | 0 |
| stage_delay | 126 | 15.06% | 8.85% | 99 | 36 |
| stage_slew | 126 | 22.51% | 13.58% | 0 | 108 |

## Whole paths (ps)

| n | edge | sta | spice | err |
|---|---|---|---|---|
| 2 | rise | 255.3 | 260.5 | -2.01% |
| 2 | fall | 272.2 | 276.6 | -1.59% |
| 3 | rise | 317.4 | 327 | -2.94% |
| 3 | fall | 291.6 | 302.5 | -3.61% |
| 4 | rise | 336.8 | 352.9 | -4.56% |
| 4 | fall | 353.7 | 369 | -4.14% |
| 5 | rise | 398.9 | 419.4 | -4.88% |
| 5 | fall | 373.1 | 394.9 | -5.51% |
| 6 | rise | 418.3 | 445.2 | -6.05% |
| 6 | fall | 435.2 | 461.3 | -5.66% |
| 7 | rise | 480.4 | 511.7 | -6.12% |
| 7 | fall | 454.6 | 487.2 | -6.69% |
| 8 | rise | 499.8 | 537.6 | -7.03% |
| 8 | fall | 516.7 | 553.7 | -6.67% |
| 9 | rise | 561.9 | 604 | -6.98% |
| 9 | fall | 536.1 | 579.5 | -7.50% |
| 10 | rise | 581.3 | 629.9 | -7.72% |
| 10 | fall | 598.2 | 646 | -7.40% |

## Where the stage error comes from

`isolated_worst`: STA vs the stage alone (linear ramp of OpenSTA's input transition, same receivers): the error of the tables plus the lumped pin-capacitance model of the receivers. `waveform_effect_worst`: the stage in the path vs alone. The two have opposite signs at inner stages (alone, real receivers load a stage less than their charge-based capacitance; in the path, the real input waveform's tail makes the stage slower), so whole-path errors stay small. The last inverter drives the capturing DFF's D, whose capacitance (3 fF, master transparent) sits partly behind the input transmission gate and loads the stage less than a lumped capacitor.

| kind | position | stages | in_path_worst | isolated_worst | waveform_effect_worst |
|---|---|---|---|---|---|
| stage_delay | inner inverter (FO-2) | 90 | 15.06% | 1.60% | 17.31% |
| stage_delay | last inverter (drives DFF D) | 18 | 9.85% | 6.76% | 18.42% |
| stage_delay | launch DFF CLK->Q | 18 | 0.16% | 0.16% | 0.00% |
| stage_slew | inner inverter (FO-2) | 90 | 22.51% | 10.03% | 25.32% |
| stage_slew | last inverter (drives DFF D) | 18 | 22.06% | 9.54% | 27.57% |
| stage_slew | launch DFF CLK->Q | 18 | 2.78% | 2.78% | 0.00% |

## Values outside tolerance

Pass marks (path arrival, stage delay) outside: 36. Stage transitions outside 5% (listed in tests/unmet.toml): 108; their decomposition is in the table above.

| n | edge | kind | stage | sta | spice | isolated | err |
|---|---|---|---|---|---|---|---|
| 3 | rise | stage_delay | u_s2 | 37.03 | 43.33 | 37.18 | -14.55% |
| 4 | rise | stage_delay | u_s3 | 36.79 | 43.31 | 36.92 | -15.06% |
| 4 | fall | stage_delay | u_s2 | 37.03 | 43.32 | 37.18 | -14.53% |
| 5 | rise | stage_delay | u_s2 | 37.03 | 43.32 | 37.18 | -14.53% |
| 5 | rise | stage_delay | u_s4 | 36.81 | 43.3 | 36.94 | -14.99% |
| 5 | fall | stage_delay | u_s3 | 36.79 | 43.3 | 36.92 | -15.04% |
| 6 | rise | stage_delay | u_s3 | 36.79 | 43.3 | 36.92 | -15.04% |
| 6 | rise | stage_delay | u_s5 | 36.81 | 43.31 | 36.94 | -15.02% |
| 6 | fall | stage_delay | u_s2 | 37.03 | 43.32 | 37.18 | -14.53% |
| 6 | fall | stage_delay | u_s4 | 36.81 | 43.3 | 36.94 | -14.99% |
| 7 | rise | stage_delay | u_s2 | 37.03 | 43.32 | 37.18 | -14.53% |
| 7 | rise | stage_delay | u_s4 | 36.81 | 43.3 | 36.94 | -14.99% |
| 7 | rise | stage_delay | u_s6 | 36.81 | 43.31 | 36.94 | -15.02% |
| 7 | fall | stage_delay | u_s3 | 36.79 | 43.3 | 36.92 | -15.04% |
| 7 | fall | stage_delay | u_s5 | 36.81 | 43.3 | 36.94 | -15.00% |
| 8 | rise | stage_delay | u_s3 | 36.79 | 43.3 | 36.92 | -15.04% |
| 8 | rise | stage_delay | u_s5 | 36.81 | 43.3 | 36.94 | -15.00% |
| 8 | rise | stage_delay | u_s7 | 36.81 | 43.3 | 36.94 | -15.00% |
| 8 | fall | stage_delay | u_s2 | 37.03 | 43.32 | 37.18 | -14.53% |
| 8 | fall | stage_delay | u_s4 | 36.81 | 43.3 | 36.94 | -14.99% |
| 8 | fall | stage_delay | u_s6 | 36.81 | 43.3 | 36.94 | -15.00% |
| 9 | rise | stage_delay | u_s2 | 37.03 | 43.32 | 37.18 | -14.53% |
| 9 | rise | stage_delay | u_s4 | 36.81 | 43.3 | 36.94 | -14.99% |
| 9 | rise | stage_delay | u_s6 | 36.81 | 43.3 | 36.94 | -15.00% |
| 9 | rise | stage_delay | u_s8 | 36.81 | 43.31 | 36.94 | -15.02% |
| 9 | fall | stage_delay | u_s3 | 36.79 | 43.3 | 36.92 | -15.04% |
| 9 | fall | stage_delay | u_s5 | 36.81 | 43.3 | 36.94 | -15.00% |
| 9 | fall | stage_delay | u_s7 | 36.81 | 43.3 | 36.94 | -15.00% |
| 10 | rise | stage_delay | u_s3 | 36.79 | 43.3 | 36.92 | -15.04% |
| 10 | rise | stage_delay | u_s5 | 36.81 | 43.3 | 36.94 | -15.00% |
| 10 | rise | stage_delay | u_s7 | 36.81 | 43.3 | 36.94 | -15.00% |
| 10 | rise | stage_delay | u_s9 | 36.81 | 43.31 | 36.94 | -15.02% |
| 10 | fall | stage_delay | u_s2 | 37.03 | 43.32 | 37.18 | -14.53% |
| 10 | fall | stage_delay | u_s4 | 36.81 | 43.3 | 36.94 | -14.99% |
| 10 | fall | stage_delay | u_s6 | 36.81 | 43.3 | 36.94 | -15.00% |
| 10 | fall | stage_delay | u_s8 | 36.81 | 43.3 | 36.94 | -15.00% |


# Pipeline paths: OpenSTA vs ngspice

Pipelines DFF -> N inverters (each fan-out 2: next stage + a dummy inverter) -> DFF, N = 2..10, both edges at the capturing D. Clock and data input transition 0.122475 ns (the centre of the header's grid), propagated clock. SPEF: every net a star, 20 ohm per pin branch and 1 fF at the centre (lucor/designs/design.py says why). OpenSTA times the path (`report_checks`, `report_dcalc` per stage) and writes it with `write_path_spice`; ngspice runs that deck with Lucor's measurement tail. Errors are (STA - SPICE) / SPICE.

Tolerances: whole-path arrival 10%, stage delay and transition 5% (floor 1 ps under 20 ps). Wider bound, with its measured reason: 10% for a stage delay only at a stage whose in-path SPICE delay differs by more than 5% from the same stage run alone with the header's linear-ramp driver waveform at OpenSTA's input transition (`waveform_effect`): that difference is the shape of the real waveform, which NLDM tables on this header cannot carry. Stage transitions are held to 5%; their misses are a row of tests/unmet.toml (decomposition below).

![histograms](paths.png)

| kind | values | worst | median | wider_bound | outside |
|---|---|---|---|---|---|
| path_arrival | 18 | 2.36% | 1.44% | 0 | 0 |
| stage_delay | 126 | 8.05% | 2.56% | 45 | 0 |
| stage_slew | 126 | 15.58% | 7.39% | 0 | 99 |

## Whole paths (ps)

| n | edge | sta | spice | err |
|---|---|---|---|---|
| 2 | rise | 265 | 260.5 | +1.71% |
| 2 | fall | 281.3 | 276.6 | +1.70% |
| 3 | rise | 330.9 | 327 | +1.19% |
| 3 | fall | 303 | 302.5 | +0.16% |
| 4 | rise | 352.6 | 352.9 | -0.09% |
| 4 | fall | 368.9 | 369 | -0.02% |
| 5 | rise | 418.5 | 419.4 | -0.21% |
| 5 | fall | 390.7 | 394.9 | -1.05% |
| 6 | rise | 440.3 | 445.2 | -1.11% |
| 6 | fall | 456.6 | 461.3 | -1.02% |
| 7 | rise | 506.2 | 511.7 | -1.07% |
| 7 | fall | 478.3 | 487.2 | -1.83% |
| 8 | rise | 527.9 | 537.6 | -1.80% |
| 8 | fall | 544.2 | 553.7 | -1.71% |
| 9 | rise | 593.8 | 604 | -1.70% |
| 9 | fall | 565.9 | 579.5 | -2.36% |
| 10 | rise | 615.5 | 629.9 | -2.29% |
| 10 | fall | 631.8 | 646 | -2.20% |

## Where the stage error comes from

`isolated_worst`: STA vs the stage alone (linear ramp of OpenSTA's input transition, same receivers): the error of the tables plus the lumped pin-capacitance model of the receivers. `waveform_effect_worst`: the stage in the path vs alone. The two have opposite signs at inner stages (alone, real receivers load a stage less than their charge-based capacitance; in the path, the real input waveform's tail makes the stage slower), so whole-path errors stay small. The last inverter drives the capturing DFF's D, whose capacitance (3 fF, master transparent) sits partly behind the input transmission gate and loads the stage less than a lumped capacitor.

| kind | position | stages | in_path_worst | isolated_worst | waveform_effect_worst |
|---|---|---|---|---|---|
| stage_delay | inner inverter (FO-2) | 90 | 8.05% | 6.41% | 13.72% |
| stage_delay | last inverter (drives DFF D) | 18 | 7.17% | 16.26% | 14.61% |
| stage_delay | launch DFF CLK->Q | 18 | 0.99% | 0.99% | 0.00% |
| stage_slew | inner inverter (FO-2) | 90 | 15.58% | 5.34% | 22.49% |
| stage_slew | last inverter (drives DFF D) | 18 | 11.16% | 11.07% | 25.00% |
| stage_slew | launch DFF CLK->Q | 18 | 1.54% | 1.54% | 0.00% |

## Values outside tolerance

Pass marks (path arrival, stage delay) outside: 0. Stage transitions outside 5% (listed in tests/unmet.toml): 99; their decomposition is in the table above.

(none of the pass marks)


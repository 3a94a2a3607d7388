# Paths through real logic: OpenSTA vs ngspice

Designs written by the project (`tests/cases/realpaths/*.v`), synthesised by Yosys (`synth`, `dfflibmap -liberty`, `abc -liberty`, `opt_clean`) onto the merged library and rewritten with scalar names (`lucor/designs/realdesign.py`); SPEF: every net a star, 20 ohm per pin branch and 1 fF at the centre (the pipelines' rule). OpenSTA: clock period 10 ns, propagated, every input transition 0.1224745 ns, input delay 0. Chosen: the worst path to each of the 10 worst setup and hold endpoints launched by a flip-flop, and the 5 worst setup and hold paths from a data input port through at least one cell. Each is exported with `write_path_spice` and run in ngspice with the check settings (`lucor/sim/numerics.py` CHECK, the pipeline paths' step `PATH_STEP_S`); the capturing flip-flop loads the endpoint with its clock low (setup) or high (hold). Arrival: clock (or input) port 50 % to D 50 %. Errors are (STA - SPICE) / SPICE.

Without a SPEF OpenSTA writes 1e-4 ohm resistors between driver and load pins; ngspice then fails (see `No SPEF` below).

Marks: every whole path within 10%; no hold path whose STA arrival is later than SPICE's by more than 2% (hold never optimistic); the table part of each stage within 5% (1 ps under 20 ps).

ngspice: 84 paths, analysis time 775 s, wall 5 s.

| design | cells | mix | paths |
|---|---|---|---|
| counter4 | 23 | aoi21_1 3, dfxtp_1 4, inv_1 5, nand2_1 4, nor2_1 7 | 18 |
| lfsr8 | 65 | aoi21_1 9, dfxtp_1 8, inv_1 13, nand2_1 29, nor2_1 6 | 26 |
| alu4 | 75 | aoi21_1 9, dfxtp_1 15, inv_1 10, nand2_1 24, nor2_1 17 | 10 |
| mux4 | 34 | dfxtp_1 22, mux2_1 12 | 8 |
| fsm | 26 | aoi21_1 2, dfxtp_1 6, inv_1 7, nand2_1 4, nor2_1 7 | 22 |

![stage delay by cell kind](realpaths.png)

## Whole paths by design and kind

| design | kind | paths | worst | median_abs | hold_optimism_worst | outside |
|---|---|---|---|---|---|---|
| counter4 | setup | 4 | +4.18% | +2.46% |  | 0 |
| counter4 | hold | 4 | -6.82% | +4.30% | -0.64% | 0 |
| counter4 | port setup | 5 | +6.07% | +2.36% |  | 0 |
| counter4 | port hold | 5 | -7.40% | +3.11% | +0.47% | 0 |
| lfsr8 | setup | 8 | +5.57% | +4.92% |  | 0 |
| lfsr8 | hold | 8 | -7.37% | +5.28% | -5.05% | 0 |
| lfsr8 | port setup | 5 | +7.35% | +6.28% |  | 0 |
| lfsr8 | port hold | 5 | -10.49% | +10.23% | -10.23% | 5 |
| alu4 | setup | 5 | +5.48% | +3.63% |  | 0 |
| alu4 | hold | 5 | -11.07% | +7.74% | -6.85% | 1 |
| mux4 | setup | 4 | +3.73% | +3.73% |  | 0 |
| mux4 | hold | 4 | -6.74% | +6.74% | -6.74% | 0 |
| fsm | setup | 6 | +4.63% | +3.85% |  | 0 |
| fsm | hold | 6 | -5.75% | +4.38% | -1.44% | 0 |
| fsm | port setup | 5 | +8.18% | +6.69% |  | 0 |
| fsm | port hold | 5 | -9.59% | +6.05% | -3.79% | 0 |

## Side-input states

Stages through a pin with several `when` groups: 38; at 28 of them write_path_spice's deck applied another state than the arc OpenSTA timed (it takes the first cube of the function's Boolean difference; at MUX2 S that can even reverse the output edge). Every deck here is run with OpenSTA's state (the report_dcalc group whose delay is the path's increment).

At 4 of those stages (mux2_1) the exported state cannot make the path's output edge at all (no toggle, or the other edge); 4 paths cannot be run as exported.

Paths whose exported deck applies another state that still makes the path's edges: 20; simulated both ways, the SPICE arrival moves by up to -12.66% (fsm_port_setup_2: 197.6 ps as exported, 226.3 ps at OpenSTA's states).

## Where the stage error comes from

Per stage, STA - SPICE(in path) = table + receivers + slew + waveform, each measured in ngspice: `table` STA vs the cell alone (ramp of OpenSTA's input transition, its arc's state, one capacitor of OpenSTA's Ceff); `receivers` alone vs in the path (the same ramp, the real receivers and RC, receivers' side inputs as exported); `slew` the in-path stage at OpenSTA's merged slew vs at the slew of the path's own arc (run where they differ by more than 1%); `waveform` the rest (the real waveform of the previous stage, and its slew error). Fractions of the in-path SPICE delay.

| cell | stages | err_worst | err_median | table_worst | table_median | receivers_worst | receivers_median | slew_worst | slew_median | waveform_worst | waveform_median |
|---|---|---|---|---|---|---|---|---|---|---|---|
| aoi21_1 | 52 | -21.60% | -1.06% | -2.18% | +0.19% | +14.23% | +2.57% | -11.95% | -0.41% | -19.01% | -3.63% |
| dfxtp_1 | 54 | +6.39% | +0.57% | -0.69% | -0.25% | +7.04% | +0.73% | +0.00% | +0.00% | +0.10% | +0.04% |
| inv_1 | 47 | -21.65% | +3.80% | +2.88% | +0.00% | +21.30% | +4.80% | -13.71% | +0.00% | -13.71% | -1.35% |
| mux2_1 | 12 | -12.42% | -2.53% | -1.75% | -1.34% | +7.77% | +1.02% | -0.57% | -0.27% | -10.53% | -1.53% |
| nand2_1 | 99 | +40.65% | -1.91% | -3.08% | -0.98% | +21.92% | +3.93% | +38.33% | -0.56% | -15.91% | -3.56% |
| nor2_1 | 61 | -17.26% | +3.09% | -4.45% | +0.17% | +18.22% | +3.47% | -7.19% | -0.32% | -14.89% | -2.25% |

Stages whose table part misses 5%: 0.

## Every path (ps)

| pid | kind | stages | sta | spice | err | ok |
|---|---|---|---|---|---|---|
| counter4_setup_0 | setup | 7 | 711.9 | 702.7 | +1.31% | True |
| counter4_setup_1 | setup | 6 | 586.5 | 585.9 | +0.10% | True |
| counter4_setup_2 | setup | 5 | 489.9 | 472.8 | +3.60% | True |
| counter4_setup_3 | setup | 5 | 450.2 | 432.1 | +4.18% | True |
| counter4_hold_0 | hold | 3 | 250.2 | 260.4 | -3.90% | True |
| counter4_hold_1 | hold | 3 | 272 | 291.9 | -6.82% | True |
| counter4_hold_2 | hold | 2 | 282.7 | 284.5 | -0.64% | True |
| counter4_hold_3 | hold | 4 | 311.1 | 326.4 | -4.70% | True |
| counter4_port_setup_0 | port setup | 6 | 523.7 | 514.1 | +1.87% | True |
| counter4_port_setup_1 | port setup | 5 | 398.3 | 397.4 | +0.23% | True |
| counter4_port_setup_2 | port setup | 5 | 353.2 | 345.1 | +2.36% | True |
| counter4_port_setup_3 | port setup | 4 | 301.7 | 284.4 | +6.07% | True |
| counter4_port_setup_4 | port setup | 4 | 261.9 | 254.3 | +2.99% | True |
| counter4_port_hold_0 | port hold | 1 | 59.2 | 58.94 | +0.44% | True |
| counter4_port_hold_1 | port hold | 1 | 79.86 | 79.49 | +0.47% | True |
| counter4_port_hold_2 | port hold | 3 | 103.3 | 111.6 | -7.40% | True |
| counter4_port_hold_3 | port hold | 3 | 108.8 | 112.2 | -3.11% | True |
| counter4_port_hold_4 | port hold | 3 | 157.3 | 162.6 | -3.25% | True |
| lfsr8_setup_0 | setup | 8 | 615.8 | 583.3 | +5.57% | True |
| lfsr8_setup_1 | setup | 5 | 438.1 | 416.2 | +5.27% | True |
| lfsr8_setup_2 | setup | 5 | 438.1 | 417.4 | +4.98% | True |
| lfsr8_setup_3 | setup | 5 | 437.8 | 420.1 | +4.22% | True |
| lfsr8_setup_4 | setup | 5 | 425.2 | 409 | +3.96% | True |
| lfsr8_setup_5 | setup | 5 | 410.6 | 391.3 | +4.93% | True |
| lfsr8_setup_6 | setup | 5 | 410.5 | 391.3 | +4.91% | True |
| lfsr8_setup_7 | setup | 5 | 410.4 | 391.3 | +4.88% | True |
| lfsr8_hold_0 | hold | 3 | 264.3 | 278.4 | -5.06% | True |
| lfsr8_hold_1 | hold | 3 | 264.3 | 278.4 | -5.07% | True |
| lfsr8_hold_2 | hold | 3 | 264.4 | 278.4 | -5.06% | True |
| lfsr8_hold_3 | hold | 3 | 264.4 | 278.4 | -5.05% | True |
| lfsr8_hold_4 | hold | 3 | 290.5 | 313.6 | -7.37% | True |
| lfsr8_hold_5 | hold | 3 | 296.5 | 313.8 | -5.50% | True |
| lfsr8_hold_6 | hold | 3 | 297.6 | 316.3 | -5.93% | True |
| lfsr8_hold_7 | hold | 5 | 310.7 | 330 | -5.86% | True |
| lfsr8_port_setup_0 | port setup | 6 | 520.6 | 484.9 | +7.35% | True |
| lfsr8_port_setup_1 | port setup | 6 | 520.6 | 484.9 | +7.35% | True |
| lfsr8_port_setup_2 | port setup | 5 | 499.8 | 470.3 | +6.28% | True |
| lfsr8_port_setup_3 | port setup | 5 | 499.8 | 470.3 | +6.28% | True |
| lfsr8_port_setup_4 | port setup | 5 | 499.8 | 470.3 | +6.28% | True |
| lfsr8_port_hold_0 | port hold | 2 | 81.75 | 91.33 | -10.49% | False |
| lfsr8_port_hold_1 | port hold | 2 | 81.99 | 91.33 | -10.23% | False |
| lfsr8_port_hold_2 | port hold | 2 | 81.99 | 91.33 | -10.23% | False |
| lfsr8_port_hold_3 | port hold | 2 | 81.99 | 91.33 | -10.23% | False |
| lfsr8_port_hold_4 | port hold | 2 | 81.99 | 91.33 | -10.23% | False |
| alu4_setup_0 | setup | 9 | 780.5 | 766.1 | +1.87% | True |
| alu4_setup_1 | setup | 9 | 771.1 | 744 | +3.63% | True |
| alu4_setup_2 | setup | 8 | 668.6 | 656.3 | +1.87% | True |
| alu4_setup_3 | setup | 6 | 628.5 | 599.4 | +4.86% | True |
| alu4_setup_4 | setup | 5 | 582.1 | 551.9 | +5.48% | True |
| alu4_hold_0 | hold | 3 | 314.1 | 340.4 | -7.74% | True |
| alu4_hold_1 | hold | 4 | 331 | 360.4 | -8.17% | True |
| alu4_hold_2 | hold | 5 | 353.2 | 397.2 | -11.07% | False |
| alu4_hold_3 | hold | 5 | 398.5 | 427.8 | -6.85% | True |
| alu4_hold_4 | hold | 5 | 398.5 | 427.8 | -6.85% | True |
| mux4_setup_0 | setup | 3 | 533.1 | 513.9 | +3.73% | True |
| mux4_setup_1 | setup | 3 | 533.1 | 513.9 | +3.73% | True |
| mux4_setup_2 | setup | 3 | 533.1 | 513.9 | +3.73% | True |
| mux4_setup_3 | setup | 3 | 533.1 | 513.9 | +3.73% | True |
| mux4_hold_0 | hold | 2 | 292.7 | 313.9 | -6.74% | True |
| mux4_hold_1 | hold | 2 | 292.7 | 313.9 | -6.74% | True |
| mux4_hold_2 | hold | 2 | 292.7 | 313.9 | -6.74% | True |
| mux4_hold_3 | hold | 2 | 292.7 | 313.9 | -6.74% | True |
| fsm_setup_0 | setup | 5 | 477.5 | 462.4 | +3.25% | True |
| fsm_setup_1 | setup | 4 | 466.3 | 449.1 | +3.84% | True |
| fsm_setup_2 | setup | 3 | 394.8 | 380.1 | +3.86% | True |
| fsm_setup_3 | setup | 3 | 394.8 | 380.1 | +3.86% | True |
| fsm_setup_4 | setup | 3 | 295.9 | 287.2 | +3.03% | True |
| fsm_setup_5 | setup | 3 | 296.9 | 283.8 | +4.63% | True |
| fsm_hold_0 | hold | 3 | 257.4 | 261.2 | -1.44% | True |
| fsm_hold_1 | hold | 3 | 261.5 | 276 | -5.25% | True |
| fsm_hold_2 | hold | 3 | 267.2 | 272 | -1.77% | True |
| fsm_hold_3 | hold | 3 | 266.8 | 278.2 | -4.10% | True |
| fsm_hold_4 | hold | 3 | 282.8 | 296.6 | -4.66% | True |
| fsm_hold_5 | hold | 5 | 357.3 | 379.1 | -5.75% | True |
| fsm_port_setup_0 | port setup | 4 | 272.9 | 255.8 | +6.69% | True |
| fsm_port_setup_1 | port setup | 3 | 245.8 | 237.9 | +3.31% | True |
| fsm_port_setup_2 | port setup | 3 | 239.8 | 226.3 | +5.98% | True |
| fsm_port_setup_3 | port setup | 3 | 236.9 | 221.3 | +7.07% | True |
| fsm_port_setup_4 | port setup | 4 | 216.4 | 200 | +8.18% | True |
| fsm_port_hold_0 | port hold | 2 | 71.05 | 74.21 | -4.25% | True |
| fsm_port_hold_1 | port hold | 2 | 108.8 | 116.7 | -6.75% | True |
| fsm_port_hold_2 | port hold | 2 | 126.8 | 134.9 | -6.05% | True |
| fsm_port_hold_3 | port hold | 3 | 148 | 163.7 | -9.59% | True |
| fsm_port_hold_4 | port hold | 3 | 157.6 | 163.8 | -3.79% | True |

## No SPEF

Measured once on counter4_setup_0 with `read_spef` removed from both Tcl scripts: write_path_spice joins driver and load pins by 1e-4 ohm (`R1 clk u19/CLK 1.000e-04`, ...), and ngspice with the check settings fails the operating point (dynamic and true gmin stepping and source stepping fail, "Transient op failed, timestep too small"; Lucor raises SimulationError). With the star SPEF (20 ohm per pin branch, 1 fF per net: the pipelines' rule) every deck converges, so the SPEF is used rather than a wire resistance.


# Lucor cells vs the kit's shipped tables at tt_025C_1v80

Shipped tables read in place from the kit's `sky130_fd_sc_hd__tt_025C_1v80.lib` (header plus the three cell groups, liberty-parser); nothing shipped is copied into our files. Our INV x1, NAND2 and DFF are simulated at the shipped tables' own index points (not interpolated from our tables), and so are the kit's own transistor netlists of inv_1 and nand2_1 (read in place from `libs.ref/sky130_fd_sc_hd/spice`; no layout parasitics). ours - kit netlist = netlist difference; kit netlist - shipped = layout parasitics and characterisation method.

Gate (lucor/gates/verdict.py, the kit's tables): median |error| of every timing value (delay and transition), ours vs shipped, per cell <= 25% (plain netlists); a cell over it is left out of the corner's library. lucor_dfxtp_1 met (median |error| 22.9 % over 196 timing values at tt_025C_1v80 (cell_rise 44.2 %, cell_fall 37.5 %, rise_transition 12.2 %, fall_transition 20.1 %)); lucor_inv_1 met (median |error| 7.1 % over 196 timing values at tt_025C_1v80 (cell_rise 13.7 %, cell_fall 10.1 %, rise_transition 2.4 %, fall_transition 6.5 %); the kit's netlist 12.9 %); lucor_nand2_1 met (median |error| 9.1 % over 392 timing values at tt_025C_1v80 (cell_rise 18.8 %, cell_fall 4.7 %, rise_transition 8.0 %, fall_transition 5.2 %); the kit's netlist 7.9 %).

![histograms](shipped.png)

| cell | source | table | values | median_signed | median_abs | worst |
|---|---|---|---|---|---|---|
| lucor_dfxtp_1 | ours | cell_fall | 49 | -37.5% | 37.5% | 52.7% |
| lucor_dfxtp_1 | ours | cell_rise | 49 | -44.2% | 44.2% | 56.8% |
| lucor_dfxtp_1 | ours | fall_transition | 49 | +20.1% | 20.1% | 32.5% |
| lucor_dfxtp_1 | ours | rise_transition | 49 | -12.2% | 12.2% | 22.5% |
| lucor_inv_1 | kit netlist | cell_fall | 49 | -10.7% | 10.7% | 298.0% |
| lucor_inv_1 | kit netlist | cell_rise | 49 | +19.0% | 19.0% | 34.9% |
| lucor_inv_1 | kit netlist | fall_transition | 49 | -7.0% | 7.0% | 42.5% |
| lucor_inv_1 | kit netlist | rise_transition | 49 | +9.9% | 16.8% | 29.9% |
| lucor_inv_1 | ours | cell_fall | 49 | -10.1% | 10.1% | 117.5% |
| lucor_inv_1 | ours | cell_rise | 49 | -13.7% | 13.7% | 42.9% |
| lucor_inv_1 | ours | fall_transition | 49 | -6.5% | 6.5% | 44.0% |
| lucor_inv_1 | ours | rise_transition | 49 | -1.8% | 2.4% | 40.5% |
| lucor_nand2_1 | kit netlist | cell_fall | 98 | -3.8% | 5.3% | 182.6% |
| lucor_nand2_1 | kit netlist | cell_rise | 98 | +9.3% | 10.0% | 19.5% |
| lucor_nand2_1 | kit netlist | fall_transition | 98 | -0.4% | 5.3% | 27.9% |
| lucor_nand2_1 | kit netlist | rise_transition | 98 | +3.8% | 12.1% | 21.4% |
| lucor_nand2_1 | ours | cell_fall | 98 | -2.3% | 4.7% | 29.0% |
| lucor_nand2_1 | ours | cell_rise | 98 | -18.8% | 18.8% | 56.7% |
| lucor_nand2_1 | ours | fall_transition | 98 | -1.3% | 5.2% | 30.8% |
| lucor_nand2_1 | ours | rise_transition | 98 | -8.0% | 8.0% | 40.8% |

## Why they differ (measured)

**Device flavour and sizing.** The kit's netlists (read from the kit):

- `sky130_fd_sc_hd__inv_1`: nfet_01v8 w=650000u l=150000u, pfet_01v8_hvt w=1e+06u l=150000u
- `sky130_fd_sc_hd__nand2_1`: nfet_01v8 w=650000u l=150000u, pfet_01v8_hvt w=1e+06u l=150000u
- `sky130_fd_sc_hd__dfxtp_1`: nfet_01v8 w=420000u l=150000u, nfet_01v8 w=640000u l=150000u, nfet_01v8 w=650000u l=150000u, pfet_01v8_hvt w=1e+06u l=150000u, pfet_01v8_hvt w=420000u l=150000u, pfet_01v8_hvt w=640000u l=150000u, pfet_01v8_hvt w=750000u l=150000u, special_nfet_01v8 w=360000u l=150000u

Our INV x1 and NAND2 have the same widths and lengths but use the standard-Vt `pfet_01v8`; the kit's pull-ups are `pfet_01v8_hvt`. Measured on the inverter's leakage: with A high (the PMOS off) ours is 48.2x the shipped value and the kit netlist 0.261x -- the hvt device accounts for a factor 185. With A low (the NMOS off) ours and the kit netlist agree (1.13x and 1.13x the shipped value): same device, same size. At ngspice's default gmin (1e-12 S, which earlier Lucor libraries used) the same state read 17.7x the shipped value: the gmin conductance across the reverse-biased drain junction (~1.8 pA at 1.8 V) was 16x the transistor's own leakage, and that -- not the junction's area -- was most of the gap once put down to layout (NAND2 `!A&!B`: 57x). Without it the unextracted netlists land near the shipped values where an NMOS is off: INV x1 `!A` 1.13x, NAND2 `!A&!B`, `!A&B`, `A&!B` 1.96x, 0.794x, 0.951x (ours and the kit's netlist alike); the rest is the laid-out cell and its characterisation, which this report cannot split further. In timing the standard-Vt pull-up makes our rising outputs faster than the kit's (median signed cell_rise: see the table, ours vs kit netlist).

**Layout parasitics and method.** The kit netlist without parasitics vs the shipped table (rows `kit netlist` above) is what extraction and the shipped characterisation add; our plain netlists have neither.

**The flip-flop is another circuit.** The kit's dfxtp_1 buffers D and CLK through inverters, uses `special_nfet_01v8` in its transmission gates and hvt pull-ups; ours is a plain TG master-slave with clocked keepers and a local clock pair. Its CLK->Q is compared as a value; its constraints below.

## Static values

| cell | source | table | item | ours | shipped | ratio | err |
|---|---|---|---|---|---|---|---|
| lucor_inv_1 | ours | capacitance | A | 0.002143 | 0.002302 | 0.9307 | -6.9% |
| lucor_inv_1 | ours | leakage_power | !A | 0.0002221 | 0.0001958 | 1.134 | +13.4% |
| lucor_inv_1 | ours | leakage_power | A | 0.5044 | 0.01046 | 48.24 | +4723.6% |
| lucor_inv_1 | kit netlist | leakage_power | !A | 0.0002221 | 0.0001958 | 1.134 | +13.4% |
| lucor_inv_1 | kit netlist | leakage_power | A | 0.002725 | 0.01046 | 0.2606 | -73.9% |
| lucor_inv_1 | ours, gmin 1e-12 | leakage_power | !A | 0.003462 | 0.0001958 | 17.68 | +1668.0% |
| lucor_inv_1 | ours, gmin 1e-12 | leakage_power | A | 0.5077 | 0.01046 | 48.55 | +4754.6% |
| lucor_nand2_1 | ours | capacitance | A | 0.002142 | 0.002315 | 0.9255 | -7.5% |
| lucor_nand2_1 | ours | capacitance | B | 0.002101 | 0.002324 | 0.904 | -9.6% |
| lucor_nand2_1 | ours | leakage_power | !A&!B | 5.902e-05 | 3.006e-05 | 1.963 | +96.3% |
| lucor_nand2_1 | ours | leakage_power | !A&B | 0.000222 | 0.0002796 | 0.7942 | -20.6% |
| lucor_nand2_1 | ours | leakage_power | A&!B | 0.0002092 | 0.0002199 | 0.9514 | -4.9% |
| lucor_nand2_1 | ours | leakage_power | A&B | 1.009 | 0.007942 | 127 | +12602.2% |
| lucor_nand2_1 | kit netlist | leakage_power | !A&!B | 5.903e-05 | 3.006e-05 | 1.964 | +96.4% |
| lucor_nand2_1 | kit netlist | leakage_power | !A&B | 0.0002221 | 0.0002796 | 0.7944 | -20.6% |
| lucor_nand2_1 | kit netlist | leakage_power | A&!B | 0.0002092 | 0.0002199 | 0.9512 | -4.9% |
| lucor_nand2_1 | kit netlist | leakage_power | A&B | 0.00545 | 0.007942 | 0.6862 | -31.4% |
| lucor_nand2_1 | ours, gmin 1e-12 | leakage_power | !A&!B | 0.003358 | 3.006e-05 | 111.7 | +11073.1% |
| lucor_nand2_1 | ours, gmin 1e-12 | leakage_power | !A&B | 0.003462 | 0.0002796 | 12.38 | +1138.1% |
| lucor_nand2_1 | ours, gmin 1e-12 | leakage_power | A&!B | 0.008508 | 0.0002199 | 38.69 | +3769.0% |
| lucor_nand2_1 | ours, gmin 1e-12 | leakage_power | A&B | 1.015 | 0.007942 | 127.8 | +12683.8% |
| lucor_dfxtp_1 | ours | capacitance | CLK | 0.001385 | 0.001794 | 0.7721 | -22.8% |
| lucor_dfxtp_1 | ours | capacitance | D | 0.003083 | 0.001678 | 1.838 | +83.8% |
| lucor_dfxtp_1 | ours | leakage_power | !D&!CLK&!Q | 0.9185 | 0.008052 | 114.1 | +11308.3% |
| lucor_dfxtp_1 | ours | leakage_power | !D&!CLK&Q | 0.4303 | 0.008397 | 51.25 | +5025.0% |
| lucor_dfxtp_1 | ours | leakage_power | !D&CLK&!Q | 0.9341 | 0.008047 | 116.1 | +11508.7% |
| lucor_dfxtp_1 | ours | leakage_power | !D&CLK&Q | 0.6189 | 0.008468 | 73.08 | +7208.5% |
| lucor_dfxtp_1 | ours | leakage_power | D&!CLK&!Q | 1.323 | 0.00923 | 143.3 | +14230.8% |
| lucor_dfxtp_1 | ours | leakage_power | D&!CLK&Q | 0.4299 | 0.008149 | 52.75 | +5175.4% |
| lucor_dfxtp_1 | ours | leakage_power | D&CLK&!Q | 1.134 | 0.009126 | 124.3 | +12327.7% |
| lucor_dfxtp_1 | ours | leakage_power | D&CLK&Q | 0.4143 | 0.008041 | 51.53 | +5052.9% |

## Setup and hold: both definitions on our flip-flop

The shipped constraints use a push-out definition (C->Q degraded by the shipped `violation_delay_degrade_pct` = 10%); ours the thesis's (setup at the minimum of D->Q, hold where C->Q reaches t_d,CQ). Both are computed here on our flip-flop at the shipped index points, so the like-for-like comparison is push-out vs shipped: median |push-out - shipped| 80.8 ps (thesis - shipped 92.5 ps). The remaining gap is the circuit: the kit's D input is an inverter whose switching point is not at 50% of VDD, so slow data shifts its constraints far more than our transmission-gate input's.

| timing_type | table | clk | data | shipped_ps | thesis_ps | pushout_ps |
|---|---|---|---|---|---|---|
| setup_rising | rise_constraint | 0.01 | 0.01 | 50.8 | -6.8 | -12.0 |
| setup_rising | rise_constraint | 0.01 | 0.5 | 165.0 | 107.3 | 101.5 |
| setup_rising | rise_constraint | 0.01 | 1.5 | 243.5 | 168.0 | 174.2 |
| setup_rising | rise_constraint | 0.5 | 0.01 | -18.1 | -84.5 | -89.2 |
| setup_rising | rise_constraint | 0.5 | 0.5 | 83.8 | 39.6 | 30.3 |
| setup_rising | rise_constraint | 0.5 | 1.5 | 147.7 | 100.8 | 93.0 |
| setup_rising | rise_constraint | 1.5 | 0.01 | -45.4 | -122.2 | -126.6 |
| setup_rising | rise_constraint | 1.5 | 0.5 | 50.4 | 16.1 | 5.7 |
| setup_rising | rise_constraint | 1.5 | 1.5 | 110.6 | 95.6 | 84.5 |
| setup_rising | fall_constraint | 0.01 | 0.01 | 103.3 | 10.4 | 6.0 |
| setup_rising | fall_constraint | 0.01 | 0.5 | 318.8 | 125.8 | 138.8 |
| setup_rising | fall_constraint | 0.01 | 1.5 | 620.7 | 231.6 | 287.5 |
| setup_rising | fall_constraint | 0.5 | 0.01 | -10.8 | -24.3 | -35.3 |
| setup_rising | fall_constraint | 0.5 | 0.5 | 199.8 | 113.9 | 108.1 |
| setup_rising | fall_constraint | 0.5 | 1.5 | 498.0 | 206.2 | 217.2 |
| setup_rising | fall_constraint | 1.5 | 0.01 | -96.7 | -36.1 | -42.9 |
| setup_rising | fall_constraint | 1.5 | 0.5 | 109.0 | 170.6 | 162.0 |
| setup_rising | fall_constraint | 1.5 | 1.5 | 403.6 | 277.4 | 271.1 |
| hold_rising | rise_constraint | 0.01 | 0.01 | -28.5 | 28.3 | 24.8 |
| hold_rising | rise_constraint | 0.01 | 0.5 | -131.7 | 25.5 | 50.9 |
| hold_rising | rise_constraint | 0.01 | 1.5 | -185.8 | 56.6 | 167.9 |
| hold_rising | rise_constraint | 0.5 | 0.01 | 35.6 | 145.6 | 103.6 |
| hold_rising | rise_constraint | 0.5 | 0.5 | -60.3 | 53.2 | 39.5 |
| hold_rising | rise_constraint | 0.5 | 1.5 | -114.4 | 45.4 | 62.4 |
| hold_rising | rise_constraint | 1.5 | 0.01 | 57.9 | 249.6 | 140.2 |
| hold_rising | rise_constraint | 1.5 | 0.5 | -35.4 | 65.3 | 38.1 |
| hold_rising | rise_constraint | 1.5 | 1.5 | -89.6 | 20.8 | 12.4 |
| hold_rising | fall_constraint | 0.01 | 0.01 | -46.8 | 6.0 | 3.0 |
| hold_rising | fall_constraint | 0.01 | 0.5 | -251.3 | 4.5 | -18.3 |
| hold_rising | fall_constraint | 0.01 | 1.5 | -517.8 | -20.4 | -3.1 |
| hold_rising | fall_constraint | 0.5 | 0.01 | 63.6 | 46.3 | 44.0 |
| hold_rising | fall_constraint | 0.5 | 0.5 | -140.8 | -12.4 | -60.4 |
| hold_rising | fall_constraint | 0.5 | 1.5 | -414.7 | -42.8 | -67.6 |
| hold_rising | fall_constraint | 1.5 | 0.01 | 140.9 | 48.7 | 47.9 |
| hold_rising | fall_constraint | 1.5 | 0.5 | -59.8 | -108.3 | -131.0 |
| hold_rising | fall_constraint | 1.5 | 1.5 | -334.9 | -126.5 | -168.2 |


# Lucor cells vs the kit's shipped tables (report only)

Shipped tables read in place from the kit's `sky130_fd_sc_hd__tt_025C_1v80.lib` (header plus the three cell groups, liberty-parser); nothing shipped is copied into our files. Our INV x1, NAND2 and DFF are simulated at the shipped tables' own index points (not interpolated from our tables), and so are the kit's own transistor netlists of inv_1 and nand2_1 (read in place from `libs.ref/sky130_fd_sc_hd/spice`; no layout parasitics). ours - kit netlist = netlist difference; kit netlist - shipped = layout parasitics and characterisation method.

Median |error| of every timing value (delay and transition), ours vs shipped, per cell -- bound 25% (plain netlists): lucor_dfxtp_1 23.3%, lucor_inv_1 7.1%, lucor_nand2_1 8.9%.

![histograms](shipped.png)

| cell | source | table | values | median_signed | median_abs | worst |
|---|---|---|---|---|---|---|
| lucor_dfxtp_1 | ours | cell_fall | 49 | -37.5% | 37.5% | 52.7% |
| lucor_dfxtp_1 | ours | cell_rise | 49 | -44.2% | 44.2% | 56.8% |
| lucor_dfxtp_1 | ours | fall_transition | 49 | +20.9% | 20.9% | 36.4% |
| lucor_dfxtp_1 | ours | rise_transition | 49 | -11.5% | 11.5% | 21.9% |
| lucor_inv_1 | kit netlist | cell_fall | 49 | -10.7% | 10.7% | 298.0% |
| lucor_inv_1 | kit netlist | cell_rise | 49 | +19.0% | 19.0% | 34.9% |
| lucor_inv_1 | kit netlist | fall_transition | 49 | -7.0% | 7.0% | 42.2% |
| lucor_inv_1 | kit netlist | rise_transition | 49 | +9.9% | 16.5% | 29.9% |
| lucor_inv_1 | ours | cell_fall | 49 | -10.1% | 10.1% | 117.5% |
| lucor_inv_1 | ours | cell_rise | 49 | -13.7% | 13.7% | 42.9% |
| lucor_inv_1 | ours | fall_transition | 49 | -6.3% | 6.3% | 43.5% |
| lucor_inv_1 | ours | rise_transition | 49 | -1.7% | 2.5% | 40.4% |
| lucor_nand2_1 | kit netlist | cell_fall | 98 | -3.9% | 5.3% | 182.6% |
| lucor_nand2_1 | kit netlist | cell_rise | 98 | +9.3% | 10.0% | 19.5% |
| lucor_nand2_1 | kit netlist | fall_transition | 98 | -0.4% | 5.1% | 27.8% |
| lucor_nand2_1 | kit netlist | rise_transition | 98 | +3.9% | 11.9% | 21.4% |
| lucor_nand2_1 | ours | cell_fall | 98 | -2.3% | 4.7% | 29.1% |
| lucor_nand2_1 | ours | cell_rise | 98 | -18.8% | 18.8% | 56.7% |
| lucor_nand2_1 | ours | fall_transition | 98 | -1.1% | 5.2% | 30.6% |
| lucor_nand2_1 | ours | rise_transition | 98 | -7.8% | 7.8% | 40.7% |

## Why they differ (measured)

**Device flavour and sizing.** The kit's netlists (read from the kit):

- `sky130_fd_sc_hd__inv_1`: nfet_01v8 w=650000u l=150000u, pfet_01v8_hvt w=1e+06u l=150000u
- `sky130_fd_sc_hd__nand2_1`: nfet_01v8 w=650000u l=150000u, pfet_01v8_hvt w=1e+06u l=150000u
- `sky130_fd_sc_hd__dfxtp_1`: nfet_01v8 w=420000u l=150000u, nfet_01v8 w=640000u l=150000u, nfet_01v8 w=650000u l=150000u, pfet_01v8_hvt w=1e+06u l=150000u, pfet_01v8_hvt w=420000u l=150000u, pfet_01v8_hvt w=640000u l=150000u, pfet_01v8_hvt w=750000u l=150000u, special_nfet_01v8 w=360000u l=150000u

Our INV x1 and NAND2 have the same widths and lengths but use the standard-Vt `pfet_01v8`; the kit's pull-ups are `pfet_01v8_hvt`. Measured on the inverter's leakage: with A high (the PMOS off) ours is 48.5x the shipped value and the kit netlist 0.57x -- the hvt device accounts for a factor 85. With A low (the NMOS off) ours and the kit netlist agree exactly (17.7x and 17.7x the shipped value): same device, same size; that off NMOS leaks mostly through its drain junction (reports/leakage.md), whose area an unextracted netlist does not know -- the shipped value comes from the laid-out cell. In timing the standard-Vt pull-up makes our rising outputs faster than the kit's (median signed cell_rise: see the table, ours vs kit netlist).

**Layout parasitics and method.** The kit netlist without parasitics vs the shipped table (rows `kit netlist` above) is what extraction and the shipped characterisation add; our plain netlists have neither.

**The flip-flop is another circuit.** The kit's dfxtp_1 buffers D and CLK through inverters, uses `special_nfet_01v8` in its transmission gates and hvt pull-ups; ours is a plain TG master-slave with clocked keepers and a local clock pair. Its CLK->Q is compared as a value; its constraints below.

## Static values

| cell | source | table | item | ours | shipped | ratio | err |
|---|---|---|---|---|---|---|---|
| lucor_inv_1 | ours | capacitance | A | 0.002141 | 0.002302 | 0.93 | -7.0% |
| lucor_inv_1 | ours | leakage_power | !A | 0.003462 | 0.0001958 | 17.68 | +1668.0% |
| lucor_inv_1 | ours | leakage_power | A | 0.5077 | 0.01046 | 48.55 | +4754.6% |
| lucor_inv_1 | kit netlist | leakage_power | !A | 0.003462 | 0.0001958 | 17.68 | +1668.0% |
| lucor_inv_1 | kit netlist | leakage_power | A | 0.005965 | 0.01046 | 0.5704 | -43.0% |
| lucor_nand2_1 | ours | capacitance | A | 0.002141 | 0.002315 | 0.9249 | -7.5% |
| lucor_nand2_1 | ours | capacitance | B | 0.002097 | 0.002324 | 0.9025 | -9.8% |
| lucor_nand2_1 | ours | leakage_power | !A&!B | 0.003358 | 3.006e-05 | 111.7 | +11073.1% |
| lucor_nand2_1 | ours | leakage_power | !A&B | 0.003462 | 0.0002796 | 12.38 | +1138.1% |
| lucor_nand2_1 | ours | leakage_power | A&!B | 0.008508 | 0.0002199 | 38.69 | +3769.0% |
| lucor_nand2_1 | ours | leakage_power | A&B | 1.015 | 0.007942 | 127.8 | +12683.8% |
| lucor_nand2_1 | kit netlist | leakage_power | !A&!B | 0.003358 | 3.006e-05 | 111.7 | +11073.0% |
| lucor_nand2_1 | kit netlist | leakage_power | !A&B | 0.003462 | 0.0002796 | 12.38 | +1138.1% |
| lucor_nand2_1 | kit netlist | leakage_power | A&!B | 0.008508 | 0.0002199 | 38.69 | +3769.0% |
| lucor_nand2_1 | kit netlist | leakage_power | A&B | 0.01193 | 0.007942 | 1.502 | +50.2% |
| lucor_dfxtp_1 | ours | capacitance | CLK | 0.001384 | 0.001794 | 0.7716 | -22.8% |
| lucor_dfxtp_1 | ours | capacitance | D | 0.003084 | 0.001678 | 1.838 | +83.8% |
| lucor_dfxtp_1 | ours | leakage_power | !D&!CLK&!Q | 0.9593 | 0.008052 | 119.1 | +11814.5% |
| lucor_dfxtp_1 | ours | leakage_power | !D&!CLK&Q | 0.4714 | 0.008397 | 56.14 | +5514.3% |
| lucor_dfxtp_1 | ours | leakage_power | !D&CLK&!Q | 0.975 | 0.008047 | 121.2 | +12017.1% |
| lucor_dfxtp_1 | ours | leakage_power | !D&CLK&Q | 0.6596 | 0.008468 | 77.9 | +7689.8% |
| lucor_dfxtp_1 | ours | leakage_power | D&!CLK&!Q | 1.363 | 0.00923 | 147.7 | +14670.5% |
| lucor_dfxtp_1 | ours | leakage_power | D&!CLK&Q | 0.4708 | 0.008149 | 57.77 | +5677.4% |
| lucor_dfxtp_1 | ours | leakage_power | D&CLK&!Q | 1.175 | 0.009126 | 128.8 | +12776.0% |
| lucor_dfxtp_1 | ours | leakage_power | D&CLK&Q | 0.4551 | 0.008041 | 56.6 | +5559.8% |

## Setup and hold: both definitions on our flip-flop

The shipped constraints use a push-out definition (C->Q degraded by the shipped `violation_delay_degrade_pct` = 10%); ours the thesis's (setup at the minimum of D->Q, hold where C->Q reaches t_d,CQ). Both are computed here on our flip-flop at the shipped index points, so the like-for-like comparison is push-out vs shipped: median |push-out - shipped| 79.7 ps (thesis - shipped 91.7 ps). The remaining gap is the circuit: the kit's D input is an inverter whose switching point is not at 50% of VDD, so slow data shifts its constraints far more than our transmission-gate input's.

| timing_type | table | clk | data | shipped_ps | thesis_ps | pushout_ps |
|---|---|---|---|---|---|---|
| setup_rising | rise_constraint | 0.01 | 0.01 | 50.8 | -7.3 | -12.3 |
| setup_rising | rise_constraint | 0.01 | 0.5 | 165.0 | 107.8 | 101.8 |
| setup_rising | rise_constraint | 0.01 | 1.5 | 243.5 | 167.1 | 173.0 |
| setup_rising | rise_constraint | 0.5 | 0.01 | -18.1 | -84.9 | -89.5 |
| setup_rising | rise_constraint | 0.5 | 0.5 | 83.8 | 39.6 | 30.3 |
| setup_rising | rise_constraint | 0.5 | 1.5 | 147.7 | 99.6 | 91.9 |
| setup_rising | rise_constraint | 1.5 | 0.01 | -45.4 | -122.1 | -127.2 |
| setup_rising | rise_constraint | 1.5 | 0.5 | 50.4 | 16.6 | 6.0 |
| setup_rising | rise_constraint | 1.5 | 1.5 | 110.6 | 95.2 | 84.2 |
| setup_rising | fall_constraint | 0.01 | 0.01 | 103.3 | 9.0 | 5.4 |
| setup_rising | fall_constraint | 0.01 | 0.5 | 318.8 | 126.0 | 137.9 |
| setup_rising | fall_constraint | 0.01 | 1.5 | 620.7 | 232.1 | 285.6 |
| setup_rising | fall_constraint | 0.5 | 0.01 | -10.8 | -26.9 | -37.7 |
| setup_rising | fall_constraint | 0.5 | 0.5 | 199.8 | 112.2 | 106.7 |
| setup_rising | fall_constraint | 0.5 | 1.5 | 498.0 | 201.6 | 211.3 |
| setup_rising | fall_constraint | 1.5 | 0.01 | -96.7 | -39.1 | -45.8 |
| setup_rising | fall_constraint | 1.5 | 0.5 | 109.0 | 168.7 | 161.0 |
| setup_rising | fall_constraint | 1.5 | 1.5 | 403.6 | 273.4 | 267.2 |
| hold_rising | rise_constraint | 0.01 | 0.01 | -28.5 | 28.5 | 24.7 |
| hold_rising | rise_constraint | 0.01 | 0.5 | -131.7 | 21.3 | 47.3 |
| hold_rising | rise_constraint | 0.01 | 1.5 | -185.8 | 52.6 | 156.6 |
| hold_rising | rise_constraint | 0.5 | 0.01 | 35.6 | 140.0 | 103.7 |
| hold_rising | rise_constraint | 0.5 | 0.5 | -60.3 | 47.9 | 35.0 |
| hold_rising | rise_constraint | 0.5 | 1.5 | -114.4 | 36.9 | 51.8 |
| hold_rising | rise_constraint | 1.5 | 0.01 | 57.9 | 250.5 | 140.6 |
| hold_rising | rise_constraint | 1.5 | 0.5 | -35.4 | 59.3 | 35.6 |
| hold_rising | rise_constraint | 1.5 | 1.5 | -89.6 | 14.7 | 6.5 |
| hold_rising | fall_constraint | 0.01 | 0.01 | -46.8 | 7.2 | 3.9 |
| hold_rising | fall_constraint | 0.01 | 0.5 | -251.3 | -1.9 | -27.2 |
| hold_rising | fall_constraint | 0.01 | 1.5 | -517.8 | -34.1 | -17.7 |
| hold_rising | fall_constraint | 0.5 | 0.01 | 63.6 | 48.8 | 46.5 |
| hold_rising | fall_constraint | 0.5 | 0.5 | -140.8 | -18.2 | -63.2 |
| hold_rising | fall_constraint | 0.5 | 1.5 | -414.7 | -48.9 | -72.9 |
| hold_rising | fall_constraint | 1.5 | 0.01 | 140.9 | 51.8 | 51.0 |
| hold_rising | fall_constraint | 1.5 | 0.5 | -59.8 | -109.7 | -132.1 |
| hold_rising | fall_constraint | 1.5 | 1.5 | -334.9 | -130.3 | -170.3 |


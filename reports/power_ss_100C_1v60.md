# Dynamic power at ss_100C_1v60: OpenSTA report_power vs ngspice

Block: DFF -> 4 FO-2 inverters -> DFF (lucor/designs/design.py). The clock runs at each period; the data input toggles at mid-cycle on a fixed pattern with exactly the stated activity (transitions per clock cycle), duty 0.5. ngspice: average VPWR power over 16 cycles after 2 warm-up cycles. OpenSTA: the same clock (propagated) and activity on the data input and both flip-flops' Q (`set_power_activity`), `report_power` summed over the instances (internal + switching of the nets they drive + leakage). The ports' nets (clock, data) are charged by ideal sources in SPICE and left out of both sums.

Tolerance 10%. Worst |error| 3.69%, median 2.63%.

![histogram](power_ss_100C_1v60.png)

| period_ns | activity | sta_uW | spice_uW | err |
|---|---|---|---|---|
| 1 | 0.25 | 43.11 | 43.8 | -1.57% |
| 1 | 0.5 | 56.83 | 58.31 | -2.54% |
| 1 | 1 | 84.27 | 87.25 | -3.41% |
| 2 | 0.25 | 21.56 | 21.91 | -1.60% |
| 2 | 0.5 | 28.43 | 29.19 | -2.63% |
| 2 | 1 | 42.15 | 43.72 | -3.60% |
| 5 | 0.25 | 8.639 | 8.779 | -1.59% |
| 5 | 0.5 | 11.38 | 11.69 | -2.66% |
| 5 | 1 | 16.87 | 17.52 | -3.69% |

Power here is mostly the flip-flops' clock pins (internal power with Q held, on every clock edge) and the inverters' switching; the internal energy tables count the supply energy of each edge less C_load VDD^2 on a rising output (which STA charges as switching power).

## The clear's internal power (the reset pipeline)

Block: rstpipe4 (lucor_dfrtp_1 -> 4 FO-2 inverters -> lucor_dfrtp_1, RESET_B of both from the port rst_n). d_in holds 1; rst_n is low for one cycle (mid-cycle to mid-cycle) every `reset_every` cycles, so each reset makes every Q fall through the clear arc and rise again through CLK->Q. OpenSTA gets the same activities (rst_n and both Q: 2 per reset; d_in 0) and times the RESET_B pin's internal power (release and quiet assert) and Q's fall_power related to RESET_B (lucor/characterise/sequential.py clear_power). Tolerance 10%.

| period_ns | reset_every | sta_uW | spice_uW | err |
|---|---|---|---|---|
| 2 | 4 | 30.3 | 30.67 | -1.21% |
| 2 | 8 | 22.62 | 22.57 | +0.25% |


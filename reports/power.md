# Dynamic power at tt_025C_1v80: OpenSTA report_power vs ngspice

Block: DFF -> 4 FO-2 inverters -> DFF (lucor/designs/design.py). The clock runs at each period; the data input toggles at mid-cycle on a fixed pattern with exactly the stated activity (transitions per clock cycle), duty 0.5. ngspice: average VPWR power over 16 cycles after 2 warm-up cycles. OpenSTA: the same clock (propagated) and activity on the data input and both flip-flops' Q (`set_power_activity`), `report_power` summed over the instances (internal + switching of the nets they drive + leakage). The ports' nets (clock, data) are charged by ideal sources in SPICE and left out of both sums.

Tolerance 10%. Worst |error| 3.95%, median 2.93%.

![histogram](power.png)

| period_ns | activity | sta_uW | spice_uW | err |
|---|---|---|---|---|
| 1 | 0.25 | 55.11 | 56.2 | -1.93% |
| 1 | 0.5 | 72.52 | 74.69 | -2.90% |
| 1 | 1 | 107.3 | 111.6 | -3.81% |
| 2 | 0.25 | 27.56 | 28.1 | -1.93% |
| 2 | 0.5 | 36.26 | 37.36 | -2.93% |
| 2 | 1 | 53.67 | 55.84 | -3.88% |
| 5 | 0.25 | 11.03 | 11.24 | -1.94% |
| 5 | 0.5 | 14.51 | 14.95 | -2.96% |
| 5 | 1 | 21.47 | 22.35 | -3.95% |

Power here is mostly the flip-flops' clock pins (internal power with Q held, on every clock edge) and the inverters' switching; the internal energy tables count the supply energy of each edge less C_load VDD^2 on a rising output (which STA charges as switching power).

## The clear's internal power (the reset pipeline)

Block: rstpipe4 (lucor_dfrtp_1 -> 4 FO-2 inverters -> lucor_dfrtp_1, RESET_B of both from the port rst_n). d_in holds 1; rst_n is low for one cycle (mid-cycle to mid-cycle) every `reset_every` cycles, so each reset makes every Q fall through the clear arc and rise again through CLK->Q. OpenSTA gets the same activities (rst_n and both Q: 2 per reset; d_in 0) and times the RESET_B pin's internal power (release and quiet assert) and Q's fall_power related to RESET_B (lucor/characterise/sequential.py clear_power). Tolerance 10%.

| period_ns | reset_every | sta_uW | spice_uW | err |
|---|---|---|---|---|
| 2 | 4 | 38.86 | 39.26 | -1.02% |
| 2 | 8 | 29 | 28.94 | +0.18% |


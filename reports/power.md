# Dynamic power: OpenSTA report_power vs ngspice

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


# Ring oscillators: OpenSTA lap x 2 vs ngspice transient

Rings: the enable NAND (A in the loop) and an even number of INV x1, closed (lucor/designs/ring.py); `_fo2`: every inverter output also drives a dummy inverter.

**OpenSTA**: the loop is cut at the net from the last inverter back to the NAND's A: that pin is driven by the port `loop_in`, the last inverter drives the port `loop_out` and `u_brk`, a second enable NAND whose A pin is the load the net carries in the ring (its own leakage is left out of the power sum). EN is held high by case analysis. One lap = arrival from `loop_in` to `loop_out` for a rising and for a falling entry; a rising entry returns falling, so the transition entering on a rising lap is set to the rise transition coming back from the falling lap, and vice versa, iterated until both change by no more than 0.1% (`iterations`). Period = rise lap + fall lap.

**ngspice**: the closed loop starts from its enable-low operating point, EN rises at 0.1 ns; 5 rising crossings of r0 are let pass, the next 10 periods are timed (`spice_ps` their mean, `spread_ps` max - min, cycle to cycle). A ring is called oscillating only if its swing after settling exceeds 50% of VDD; otherwise it is reported as not oscillating, never given a period.

Tolerance: 10% (a whole timed path).

| ring | stages | iterations | lap_rise_ps | lap_fall_ps | sta_ps | spice_ps | spread_ps | err |
|---|---|---|---|---|---|---|---|---|
| ring5 | 5 | 2 | 121.4 | 117.1 | 238.5 | 241.0 | 0.011 | -1.02% |
| ring11 | 11 | 2 | 254.5 | 250.3 | 504.8 | 512.2 | 0.011 | -1.45% |
| ring21 | 21 | 2 | 476.4 | 472.2 | 948.6 | 963.6 | 0.012 | -1.56% |
| ring51 | 51 | 2 | 1142.1 | 1137.9 | 2280.0 | 2318.6 | 0.100 | -1.66% |
| ring11_fo2 | 11 | 2 | 405.2 | 395.8 | 801.1 | 831.0 | 0.010 | -3.60% |

The FO-2 ring errs most: each inverter there drives two receivers whose lumped pin capacitance in the table model differs from their loading in the transient (see reports/paths.md for the same effect split into its parts).

## Enable tied low

ring5 with EN held low: swing after settling 0.0000 V -> does not oscillate (no period reported).

## Disabled-state leakage (EN low)

OpenSTA: case analysis EN = 0 and the cut net at its settled value; `report_power` per instance. ngspice: one operating point of the closed loop, every node checked against its expected value. Tolerance 5%.

| ring | sta_1nW | spice_1nW | err |
|---|---|---|---|
| ring5 | 1.01 | 1.01 | +0.0004% |
| ring11 | 2.523 | 2.523 | +0.0007% |
| ring21 | 5.047 | 5.047 | +0.0001% |
| ring51 | 12.62 | 12.62 | +0.0002% |
| ring11_fo2 | 5.047 | 5.047 | +0.0001% |


# Trimmed model includes: no value moves

Written by `make trim-audit` (scripts/trim_audit.py): every deck below ran twice in a fresh
cache, with its model include trimmed (lucor/sim/trim.py, as every run does) and with the
full model files; "values compared" counts every value the deck returned, compared for
exact equality (the last printed digit).  Wall and ngspice times are of a shared machine.

| family | decks | values compared | decks differing | median wall per deck, trimmed / full (s) | ngspice analysis, trimmed / full (s) |
|---|---:|---:|---:|---|---|
| arc point (tran_point.sp), tt | 14 | 504 | 0 | 4.99 / 6.05 | 62.3 / 62.5 |
| arc point, ss and ff | 6 | 144 | 0 | 4.23 / 4.06 | 15.3 / 13.6 |
| hidden power | 6 | 252 | 0 | 9.06 / 7.35 | 43.8 / 33.2 |
| leakage op | 12 | 306 | 0 | 0.71 / 0.99 | 0.2 / 0.1 |
| tie cell restore | 2 | 8 | 0 | 1.32 / 1.81 | 1.1 / 1.4 |
| DFF CLK->Q | 2 | 54 | 0 | 10.50 / 10.64 | 19.3 / 18.0 |
| DFF leakage op, D charge | 2 | 44 | 0 | 3.54 / 3.02 | 4.5 / 3.1 |
| DFF setup/hold edge | 6 | 30 | 0 | 1.63 / 2.18 | 4.0 / 4.8 |
| reference family | 5 | 50 | 0 | 5.27 / 4.38 | 31.4 / 29.2 |
| Monte Carlo FO4 (tt_mm, seeds) | 2 | 6 | 0 | 4.46 / 4.28 | 5.2 / 4.6 |
| Monte Carlo setup edge (tt_mm) | 1 | 5 | 0 | 1.53 / 2.09 | 0.6 / 0.6 |
| shipped: kit netlist (pfet_01v8_hvt) | 4 | 124 | 0 | 2.96 / 3.40 | 5.2 / 5.0 |
| path deck | 16 | 128 | 0 | 3.08 / 3.54 | 30.9 / 34.7 |
| ring | 5 | 57 | 0 | 10.53 / 10.70 | 59.4 / 50.5 |
| block leakage op | 1 | 375 | 0 | 10.95 / 11.00 | 0.3 / 0.3 |
| dynamic power | 2 | 2 | 0 | 20.38 / 17.86 | 38.2 / 33.2 |

86 decks, each run trimmed and full in a fresh cache; 0 with any value differing; wall 313 s on 3 workers.

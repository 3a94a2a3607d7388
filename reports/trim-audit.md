# Trimmed model includes: no value moves

Written by `make trim-audit` (scripts/trim_audit.py): every deck below ran twice in a fresh
cache, with its model include trimmed (lucor/sim/trim.py, as every run does) and with the
full model files; "values compared" counts every value the deck returned, compared for
exact equality (the last printed digit).  Wall and ngspice times are of a shared machine.

| family | decks | values compared | decks differing | median wall per deck, trimmed / full (s) | ngspice analysis, trimmed / full (s) |
|---|---:|---:|---:|---|---|
| arc point (tran_point.sp), tt | 14 | 504 | 0 | 4.42 / 5.11 | 52.4 / 49.8 |
| arc point, ss and ff | 6 | 144 | 0 | 1.77 / 2.47 | 7.1 / 8.1 |
| hidden power | 6 | 252 | 0 | 7.32 / 8.28 | 40.9 / 43.8 |
| leakage op | 12 | 306 | 0 | 1.16 / 1.47 | 0.3 / 0.3 |
| tie cell restore | 2 | 8 | 0 | 2.54 / 2.96 | 2.5 / 2.5 |
| DFF CLK->Q | 2 | 54 | 0 | 17.25 / 16.79 | 31.3 / 29.8 |
| DFF leakage op, D charge | 2 | 44 | 0 | 6.26 / 6.24 | 5.9 / 5.7 |
| DFF setup/hold edge | 6 | 30 | 0 | 2.57 / 3.39 | 6.8 / 6.9 |
| reference family | 5 | 50 | 0 | 6.44 / 6.75 | 48.8 / 38.3 |
| Monte Carlo FO4 (tt_mm, seeds) | 2 | 6 | 0 | 4.50 / 4.12 | 5.6 / 4.2 |
| Monte Carlo setup edge (tt_mm) | 1 | 5 | 0 | 1.60 / 2.12 | 0.3 / 0.6 |
| shipped: kit netlist (pfet_01v8_hvt) | 4 | 124 | 0 | 2.91 / 2.90 | 5.3 / 6.0 |
| path deck | 16 | 128 | 0 | 3.18 / 3.39 | 34.6 / 33.3 |
| ring | 5 | 57 | 0 | 10.29 / 8.68 | 50.5 / 46.2 |
| block leakage op | 1 | 375 | 0 | 7.06 / 8.15 | 0.2 / 0.1 |
| dynamic power | 2 | 2 | 0 | 12.70 / 14.18 | 23.5 / 26.0 |
| playback (SDF vs ngspice) | 1 | 32 | 0 | 17.77 / 17.45 | 16.4 / 16.1 |

87 decks, each run trimmed and full in a fresh cache; 0 with any value differing; wall 319 s on 3 workers.

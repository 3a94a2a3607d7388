# Trimmed model includes: no value moves

Written by `make trim-audit` (scripts/trim_audit.py): every deck below ran twice in a fresh
cache, with its model include trimmed (lucor/sim/trim.py, as every run does: the fet families
the deck uses, of them the bins its devices can take, and the section's kit files it or a kept
file uses) and with the full model files (48 bins in each fet family it uses, 12 kit files
of the section); "values compared" counts every value the deck returned, compared for exact
equality (the last printed digit).  Wall and ngspice times are of a shared machine.

| family | decks | values compared | decks differing | kept: fet bins, kit files (median) | median wall per deck, trimmed / full (s) | ngspice analysis, trimmed / full (s) |
|---|---:|---:|---:|---:|---|---|
| arc point (tran_point.sp), tt | 14 | 504 | 0 | 3, 4 | 1.61 / 2.48 | 29.2 / 29.1 |
| arc point, ss and ff | 6 | 144 | 0 | 3, 4 | 0.71 / 1.70 | 4.1 / 5.8 |
| hidden power | 6 | 252 | 0 | 3, 4 | 3.76 / 4.31 | 22.1 / 20.8 |
| leakage op | 12 | 306 | 0 | 3, 4 | 0.07 / 0.68 | 0.1 / 0.0 |
| tie cell restore | 2 | 8 | 0 | 3, 4 | 0.64 / 1.03 | 1.1 / 1.1 |
| DFF CLK->Q | 2 | 54 | 0 | 5, 4 | 5.71 / 6.78 | 11.1 / 11.8 |
| DFF leakage op, D charge | 2 | 48 | 0 | 5, 4 | 1.06 / 1.69 | 1.4 / 1.3 |
| DFF setup/hold edge | 6 | 36 | 0 | 5, 4 | 0.51 / 1.14 | 2.4 / 2.3 |
| reference family | 5 | 50 | 0 | 3, 4 | 1.95 / 2.65 | 14.4 / 14.0 |
| Monte Carlo FO4 (tt_mm, seeds) | 2 | 6 | 0 | 3, 4 | 1.25 / 1.93 | 2.2 / 2.1 |
| Monte Carlo setup edge (tt_mm) | 1 | 6 | 0 | 5, 4 | 0.39 / 1.49 | 0.3 / 0.6 |
| Monte Carlo FO4 and setup edge (ss_mm) | 2 | 9 | 0 | 4, 4 | 0.86 / 1.61 | 1.5 / 1.3 |
| Monte Carlo copies (mc_copies.sp; tt_mm, ff_mm) | 2 | 16 | 0 | 3, 4 | 0.71 / 1.00 | 0.7 / 0.6 |
| latch D->Q, reset flip-flop clear (CLK->Q decks) | 2 | 42 | 0 | 5, 4 | 4.75 / 5.04 | 9.2 / 8.2 |
| shipped: kit netlist (pfet_01v8_hvt) | 4 | 124 | 0 | 3, 4 | 0.86 / 1.34 | 2.4 / 2.8 |
| path deck | 16 | 128 | 0 | 5, 4 | 1.42 / 2.31 | 20.3 / 21.9 |
| ring | 5 | 57 | 0 | 3, 4 | 5.68 / 6.65 | 33.1 / 38.9 |
| block leakage op | 1 | 375 | 0 | 5, 4 | 4.34 / 7.40 | 0.1 / 0.3 |
| dynamic power | 2 | 2 | 0 | 5, 4 | 11.36 / 11.69 | 22.2 / 21.9 |
| playback (SDF vs ngspice) | 1 | 32 | 0 | 5, 4 | 9.02 / 7.19 | 8.8 / 6.3 |

93 decks, each run trimmed and full in a fresh cache; 0 with any value differing; wall 136 s on 4 workers.

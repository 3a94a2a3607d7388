# Trimmed model includes: no value moves

Written by `make trim-audit` (scripts/trim_audit.py): every deck below ran twice in a fresh
cache, with its model include trimmed (lucor/sim/trim.py, as every run does: the fet families
the deck uses, of them the bins its devices can take, and the section's kit files it or a kept
file uses) and with the full model files (48 bins in each fet family it uses, 12 kit files
of the section); "values compared" counts every value the deck returned, compared for exact
equality (the last printed digit).  Wall and ngspice times are of a shared machine.

| family | decks | values compared | decks differing | kept: fet bins, kit files (median) | median wall per deck, trimmed / full (s) | ngspice analysis, trimmed / full (s) |
|---|---:|---:|---:|---:|---|---|
| arc point (tran_point.sp), tt | 14 | 504 | 0 | 3, 4 | 1.69 / 2.39 | 21.8 / 22.8 |
| arc point, ss and ff | 6 | 144 | 0 | 3, 4 | 0.71 / 1.24 | 4.0 / 4.5 |
| hidden power | 6 | 252 | 0 | 3, 4 | 2.52 / 2.83 | 14.8 / 14.8 |
| leakage op | 12 | 306 | 0 | 3, 4 | 0.05 / 0.49 | 0.1 / 0.1 |
| tie cell restore | 2 | 8 | 0 | 3, 4 | 0.28 / 0.91 | 0.5 / 0.7 |
| DFF CLK->Q | 2 | 54 | 0 | 5, 4 | 3.57 / 5.41 | 7.0 / 9.1 |
| DFF leakage op, D charge | 2 | 48 | 0 | 5, 4 | 0.99 / 1.80 | 1.4 / 2.1 |
| DFF setup/hold edge | 6 | 36 | 0 | 5, 4 | 0.44 / 0.88 | 2.2 / 1.7 |
| reference family | 5 | 50 | 0 | 3, 4 | 1.34 / 2.13 | 11.1 / 10.8 |
| Monte Carlo FO4 (tt_mm, seeds) | 2 | 6 | 0 | 3, 4 | 0.68 / 1.29 | 1.1 / 1.5 |
| Monte Carlo setup edge (tt_mm) | 1 | 6 | 0 | 5, 4 | 0.33 / 1.11 | 0.2 / 0.2 |
| Monte Carlo FO4 and setup edge (ss_mm) | 2 | 9 | 0 | 4, 4 | 0.79 / 1.19 | 1.3 / 0.8 |
| Monte Carlo copies (mc_copies.sp; tt_mm, ff_mm) | 2 | 16 | 0 | 3, 4 | 0.25 / 0.61 | 0.4 / 0.3 |
| latch D->Q, reset flip-flop clear (CLK->Q decks) | 2 | 42 | 0 | 5, 4 | 2.65 / 3.18 | 5.1 / 5.2 |
| shipped: kit netlist (pfet_01v8_hvt) | 4 | 124 | 0 | 3, 4 | 0.91 / 1.17 | 2.5 / 2.3 |
| path deck | 16 | 128 | 0 | 5, 4 | 1.06 / 1.56 | 15.3 / 15.3 |
| ring | 5 | 57 | 0 | 3, 4 | 4.92 / 5.72 | 28.9 / 26.4 |
| block leakage op | 1 | 375 | 0 | 5, 4 | 2.49 / 3.21 | 0.1 / 0.2 |
| dynamic power | 2 | 2 | 0 | 5, 4 | 8.27 / 9.77 | 16.1 / 17.5 |
| playback (SDF vs ngspice) | 1 | 32 | 0 | 5, 4 | 5.42 / 8.10 | 5.2 / 7.3 |

93 decks, each run trimmed and full in a fresh cache; 0 with any value differing; wall 106 s on 4 workers.

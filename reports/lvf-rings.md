# LVF: OpenSTA's statistical arrival vs Monte Carlo of whole paths and rings

Library: `lucor_tt_025C_1v80.lib` -- `/* Lucor: characterised with ngspice at tt_025C_1v80; generated, do not edit */`

Pass marks: mean within 2 % of the Monte Carlo mean; sigma within 10 % of the Monte Carlo sigma or inside its 95 % bootstrap interval, whichever is wider. Errors are (STA - MC) / MC.

![Monte Carlo histograms and QQ plot](lvf-rings.png)

## The Monte Carlo truth

200 samples, seeds 20270101..20270300; one deck per sample and path/ring: a per-sample model file holds `.option seed=<seed>` and includes the kit's `tt_mm` section (mismatch on), so the runner caches each sample by its seed. Decks: the path check's (OpenSTA's `write_path_spice` export, lucor/decks/templates/path_tail.sp) and the ring check's (ring_tran.sp) -- the check settings (`.option method=gear reltol=1e-05 abstol=1e-14 vntol=1e-08 gmin=1e-18`), never the characterisation's builders or settings. Path value: clock port 50 % -> u_c/D 50 % (OpenSTA's arrival). Ring value: the period (rising crossings of r0). A sample's run length comes from the nominal SPICE run, rounded to 2 digits (so the decks do not depend on the library checked).

Statistics: mean, sigma (n - 1), mean + 3 sigma (the value OpenSTA reports at `sta_pocv_quantile` 3) and skewness; 95 % intervals by percentile bootstrap (2000 resamples, generator seed 20); sigma also by chi-square (normal population).

### Independent draws (measured)

16 identical INV x1 copies in one deck (lucor/decks/templates/mc_copies.sp: each behind its own 100 ohm from one ramp, into its own 5 fF), one deck per seed, 200 seeds: spread of the copies within a deck **3.962 ps**, spread of one copy across decks **3.962 ps**; correlation between copies over the seeds: mean -0.0027, largest |r| 0.216 of 120 pairs (for independent copies |r| has a standard error of 0.071). A repeated seed gives identical values: True. So every device draws its own mismatch in a deck, and seeds draw anew.

### Ring cycles (the Monte Carlo's setting, measured)

The ring decks time 2 periods after 2 let pass (the ring check: 10 after 5). Nominal and the first seeds, both ways:

| ring | samples | worst_move | ngspice_short_s | ngspice_full_s |
|---|---|---|---|---|
| ring11 | 9 | 0.0004% | 5.663 | 14.84 |
| ring21 | 9 | 0.0003% | 12.15 | 31.67 |
| ring5 | 9 | 0.0002% | 3.029 | 5.478 |

### Sample count (measured)

Half-width of sigma's 95 % bootstrap interval, relative to sigma, on the first n samples (chi-square for a normal population: +-19.7 % at 50, +-13.9 % at 100, +-9.8 % at 200):

| design | edge | n=50 | n=100 | n=200 |
|---|---|---|---|---|
| ring5 | period | +-17.8% | +-17.6% | +-11.2% |
| ring11 | period | +-18.8% | +-12.3% | +-9.0% |
| ring21 | period | +-20.8% | +-13.7% | +-9.4% |

### Truth per path and ring (ps; [95 % interval])

Pipelines DFF -> N FO-2 INV x1 -> DFF (tests/cases/pipeN.v + SPEF), the edge at the capturing D; rings of the enable NAND and INV x1 (lucor/designs/ring.py).

| design | edge | nominal_ps | mean_ps | sigma_ps | sigma_chi2 | mean_plus_3sigma_ps | skewness | mean_vs_nominal |
|---|---|---|---|---|---|---|---|---|
| ring5 | period | 240.95 | 241.16 [240.80, 241.50] | 2.63 [2.33, 2.92] | [2.40, 2.92] | 249.05 [248.05, 249.99] | 0.11 [-0.38, 0.53] | +0.08% |
| ring11 | period | 512.22 | 512.94 [512.34, 513.54] | 4.41 [4.00, 4.79] | [4.02, 4.89] | 526.17 [524.78, 527.46] | 0.00 [-0.27, 0.28] | +0.14% |
| ring21 | period | 963.61 | 964.79 [964.02, 965.56] | 5.46 [4.94, 5.97] | [4.97, 6.05] | 981.17 [979.27, 983.00] | 0.38 [0.15, 0.60] | +0.12% |

## OpenSTA (statistical mode) vs the Monte Carlo

`sta::set_pocv_mode` set before anything is timed; the arrival at the capturing D read at `sta_pocv_quantile` 0, 1, 2, 3 (lucor/sta/pocv.py says how mean, sigma and skewness are read from them). Rings: the ring check's loop cut and lap iteration, period = rise lap + fall lap, its sigma the two laps' in quadrature.

Measured on OpenSTA 3.1 (tests/test_lvf_pure.py keeps it on saved output): with the pipelines' SPEF read, the arrival's variance behind a net is twice the sum of the stage variances `report_checks -fields variation` prints (without parasitics: the sum). With each net's SPEF capacitance as a lumped load instead (`set_load`, lucor/sta/pocv.py spef_loads) the variance is the sum and the mean moves 0.14 % (pipe2; the star's 20 ohm branches are what it leaves out), so the pass marks take the paths with lumped nets; the SPEF reading is shown beside them.

### `normal`, paths with each net's capacitance lumped, and the rings (the pass marks)

Outside the pass marks: mean 0, sigma 1 of 3; worst |error| mean 1.68 %, sigma 17.80 %, 3-sigma arrival 2.00 %; median sigma error 9.83 %.

| design | edge | sta_mean | mc_mean | err_mean | sta_sigma | mc_sigma | err_sigma | sta_3sigma | mc_3sigma | err_3sigma | sta_skew | mean_ok | sigma_ok |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ring5 | period | 238.50 | 241.16 | -1.10% | 2.55 | 2.63 [2.33, 2.92] | -3.02% | 246.15 | 249.05 [248.05, 249.99] | -1.16% | 0.000 | yes | yes |
| ring11 | period | 504.78 | 512.94 | -1.59% | 3.63 | 4.41 [4.00, 4.79] | -17.80% | 515.66 | 526.17 [524.78, 527.46] | -2.00% | 0.000 | yes | **no** |
| ring21 | period | 948.58 | 964.79 | -1.68% | 4.92 | 5.46 [4.94, 5.97] | -9.83% | 963.35 | 981.17 [979.27, 983.00] | -1.82% | 0.000 | yes | yes |

### `skew_normal`, paths with each net's capacitance lumped, and the rings (the pass marks)

Outside the pass marks: mean 0, sigma 1 of 3; worst |error| mean 1.51 %, sigma 17.80 %, 3-sigma arrival 1.80 %; median sigma error 9.83 %.

| design | edge | sta_mean | mc_mean | err_mean | sta_sigma | mc_sigma | err_sigma | sta_3sigma | mc_3sigma | err_3sigma | sta_skew | mean_ok | sigma_ok |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ring5 | period | 238.54 | 241.16 | -1.09% | 2.55 | 2.63 [2.33, 2.92] | -3.03% | 246.57 | 249.05 [248.05, 249.99] | -0.99% | 0.112 | yes | yes |
| ring11 | period | 505.43 | 512.94 | -1.46% | 3.63 | 4.41 [4.00, 4.79] | -17.80% | 516.72 | 526.17 [524.78, 527.46] | -1.80% | 0.085 | yes | **no** |
| ring21 | period | 950.25 | 964.79 | -1.51% | 4.92 | 5.46 [4.94, 5.97] | -9.83% | 965.44 | 981.17 [979.27, 983.00] | -1.60% | 0.065 | yes | yes |

## Ring periods: where the sigma comes from (measured)

Every ring sample's deck also times each node's two crossings in its first timed period (lucor/correlate/ring.py `stage_measures`), so each sample gives 2 x stages stage delays (50 % -> 50 %) that add up to its period. Their covariance splits the period's variance (mcpaths.ring_breakdown): `stages_alone` -- the stages' own variances summed, what OpenSTA's model does; `plus_coupled` -- with the covariance of the pairs that share a device or an edge (consecutive stages: one's output edge is the next one's input; a stage's two delays); `uncoupled_pairs_ps2` -- what every other pair adds, pairs with nothing in common, whose true covariance is zero: the sampling error of these 200 samples. `corr_next` / `corr_same`: median correlation of consecutive stages / of one stage's two delays; `corr_laps`: of OpenSTA's two laps (the NAND of one wave with the inverters of the other).

| ring | mc_sigma | stages_alone | plus_coupled | uncoupled_pairs_ps2 | sta_sigma | sta_vs_mc | sta_vs_stages_alone | sta_vs_plus_coupled | corr_next | corr_same | corr_laps |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ring5 | 2.630 | 2.602 | 2.802 | -0.93 | 2.551 | -3.0% | -2.0% | -9.0% | +0.168 | -0.035 | -0.141 |
| ring11 | 4.413 | 3.867 | 4.253 | +1.39 | 3.627 | -17.8% | -6.2% | -14.7% | +0.156 | -0.016 | -0.035 |
| ring21 | 5.460 | 5.213 | 5.700 | -2.68 | 4.924 | -9.8% | -5.6% | -13.6% | +0.156 | -0.007 | -0.120 |

Per stage (ps): the Monte Carlo's sigma of each kind of stage in the ring (inverters: the root mean square over the ring's inverters) against the sigma OpenSTA read from the tables for that stage (`report_checks -fields variation` along the laps; inverters: the median).

| ring | inv_fall_mc | inv_fall_sta | inv_rise_mc | inv_rise_sta | nand_fall_mc | nand_fall_sta | nand_rise_mc | nand_rise_sta |
|---|---|---|---|---|---|---|---|---|
| ring5 | 1.050 | 0.968 | 0.451 | 0.421 | 1.170 | 1.197 | 0.423 | 0.480 |
| ring11 | 1.067 | 0.966 | 0.451 | 0.419 | 1.168 | 1.197 | 0.430 | 0.480 |
| ring21 | 1.045 | 0.966 | 0.436 | 0.419 | 1.175 | 1.197 | 0.415 | 0.480 |

The ring's inverter alone on an ideal ramp of the transition its input sees in the ring, into INV x1's input capacitance (a fresh Monte Carlo of the reference family, lucor/reference/deck.py `mc_arc_deck`, seeds 20280401.., chi-square 95 % interval; ngspice 59 s): the table's conditions, where the tables' sigma is to be judged.

| edge | input_transition | load | samples | sigma_ps | table_ps | in_ring_ps |
|---|---|---|---|---|---|---|
| cell_fall | 0.022154 | 0.0021428 | 200 | 0.800 [0.729, 0.888] | 0.966 | 1.050 |
| cell_rise | 0.0122 | 0.0021428 | 200 | 0.405 [0.368, 0.449] | 0.419 | 0.451 |

## Cost

decks: 877, simulated afresh: 0, ngspice analysis of those: 0 s, ngspice analysis of every deck (cached ones as recorded): 4230 s, Monte Carlo wall: 4 s, OpenSTA wall: 1 s


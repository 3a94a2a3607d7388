# Monte Carlo: the kit's mismatch models

100 samples, one deck per sample and circuit; sample i uses `.option seed=20261216+i` in a per-sample model file that includes the kit's `tt_mm` section (mismatch on). The same seed gives the same numbers to the last digit (a test reruns a sample and compares).

![Monte Carlo](montecarlo.png)

## 5-stage FO4 inverter chain

INV x1 stages, each driving the next plus three dummies; delay = mean of the rise and fall delays through the chain; power = the chain's own supply at a 2 ns input period (one rise and one fall per period). Spread = +-2 sigma around the mean, 4 sigma / mean (thesis sec. 13.4).

| quantity | nominal | mean | sigma | spread |
|---|---|---|---|---|
| delay, ps | 354.36 | 354.52 | 4.99 | 5.6% |
| power, uW | 77.338 | 77.346 | 0.074 | 0.38% |
| delay x power, fJ | 27.406 | 27.421 | 0.371 | 5.4% |

Sample mean of the delay vs nominal: +0.05% (test bound 3%).

## Flip-flop: setup margin for 99% capture

Rising data, clock and data transition 0.122475 ns, Q load 0.01494 pF. Each sample's setup by the thesis definition (minimum of T_D-Q; 10.9 simulations per sample on average). Nominal setup 4.99 ps; per-sample setup mean 4.07 ps, sigma 8.02 ps, range -13.01..24.88 ps.

Extra setup margin for 99% capture: **19.89 ps** (7.67% of the nominal t_d,DQ 259.3 ps). Applied -- data at T_D-C = nominal setup + margin -- 100 of 100 samples capture at the sampling edge.

Latency (t_d,DQ at each sample's own setup): mean 259.9 ps, +-2 sigma spread 11.4%.

## Thesis figures beside ours (never pass marks)

The thesis: 90 nm, 1.2 V, 110 C, 2500 (chain) / 1000 (flip-flop) samples, die-to-die plus local variation; ours: sky130 tt with local mismatch only, 1.8 V, 25 C. Its 4 ps margin is for a pulsed SDFF, ours for a TG master-slave flip-flop.

| quantity | thesis | lucor |
|---|---|---|
| sec. 13.4, Fig. 13.7: +-2 sigma delay spread of a 5-stage FO4 chain | 11.0% | 5.6% |
| sec. 13.4, Fig. 13.7: +-2 sigma PDP spread | 10.0% | 5.4% |
| sec. 13.4, Fig. 13.7: power variation | 3.0% | 0.4% |
| sec. 13.4, Fig. 13.8: TG-MSFF -2 sigma to +2 sigma latency | 30.0% | 11.4% |
| sec. 13.3.2, Fig. 13.6: extra setup margin for 99% capture (pulsed SDFF) | 4.0 ps | 19.9 ps |

## Leakage spread per state

Every state of every cell, per sample (1nW).

| cell | when | samples | mean | sigma | spread_4sigma | min | max | max_over_min |
|---|---|---|---|---|---|---|---|---|
| lucor_aoi21_1 | !A1&!A2&!B1 | 100 | 0.006927 | 0.0003003 | 17.3% | 0.00659 | 0.008139 | 1.24 |
| lucor_aoi21_1 | !A1&!A2&B1 | 100 | 0.5393 | 0.1348 | 100.0% | 0.2549 | 0.9307 | 3.65 |
| lucor_aoi21_1 | !A1&A2&!B1 | 100 | 0.007145 | 0.0005166 | 28.9% | 0.006595 | 0.009244 | 1.40 |
| lucor_aoi21_1 | !A1&A2&B1 | 100 | 0.5393 | 0.1348 | 100.0% | 0.2549 | 0.9307 | 3.65 |
| lucor_aoi21_1 | A1&!A2&!B1 | 100 | 0.01217 | 0.0004307 | 14.2% | 0.01156 | 0.01432 | 1.24 |
| lucor_aoi21_1 | A1&!A2&B1 | 100 | 0.5393 | 0.1348 | 100.0% | 0.2549 | 0.9307 | 3.65 |
| lucor_aoi21_1 | A1&A2&!B1 | 100 | 0.4208 | 0.0773 | 73.5% | 0.2615 | 0.6741 | 2.58 |
| lucor_aoi21_1 | A1&A2&B1 | 100 | 0.01578 | 0.002318 | 58.8% | 0.01138 | 0.02385 | 2.10 |
| lucor_buf_1 | !A | 100 | 0.5427 | 0.1348 | 99.4% | 0.2584 | 0.934 | 3.62 |
| lucor_buf_1 | A | 100 | 0.2149 | 0.06495 | 120.9% | 0.1042 | 0.4076 | 3.91 |
| lucor_dfxtp_1 | !D&!CLK&!Q | 100 | 0.9873 | 0.1808 | 73.2% | 0.6129 | 1.68 | 2.74 |
| lucor_dfxtp_1 | !D&!CLK&Q | 100 | 0.5209 | 0.1239 | 95.1% | 0.2665 | 0.8999 | 3.38 |
| lucor_dfxtp_1 | !D&CLK&!Q | 100 | 0.9873 | 0.1763 | 71.4% | 0.6494 | 1.66 | 2.56 |
| lucor_dfxtp_1 | !D&CLK&Q | 100 | 0.695 | 0.1226 | 70.6% | 0.4545 | 0.9512 | 2.09 |
| lucor_dfxtp_1 | D&!CLK&!Q | 100 | 1.439 | 0.212 | 58.9% | 0.9678 | 1.951 | 2.02 |
| lucor_dfxtp_1 | D&!CLK&Q | 100 | 0.5156 | 0.1115 | 86.5% | 0.2857 | 0.86 | 3.01 |
| lucor_dfxtp_1 | D&CLK&!Q | 100 | 1.197 | 0.1859 | 62.1% | 0.8707 | 1.93 | 2.22 |
| lucor_dfxtp_1 | D&CLK&Q | 100 | 0.481 | 0.1127 | 93.7% | 0.2773 | 0.7685 | 2.77 |
| lucor_ennand_1 | !A&!EN | 100 | 0.00336 | 4.85e-05 | 5.8% | 0.00328 | 0.003524 | 1.07 |
| lucor_ennand_1 | !A&EN | 100 | 0.00352 | 0.0002722 | 30.9% | 0.003283 | 0.00508 | 1.55 |
| lucor_ennand_1 | A&!EN | 100 | 0.008581 | 0.0002943 | 13.7% | 0.008216 | 0.0102 | 1.24 |
| lucor_ennand_1 | A&EN | 100 | 1.042 | 0.1854 | 71.2% | 0.6506 | 1.636 | 2.51 |
| lucor_inv_1 | !A | 100 | 0.003525 | 0.000275 | 31.2% | 0.003279 | 0.004884 | 1.49 |
| lucor_inv_1 | A | 100 | 0.5095 | 0.1162 | 91.2% | 0.2952 | 0.8323 | 2.82 |
| lucor_inv_4 | !A | 100 | 0.0141 | 0.0011 | 31.2% | 0.01312 | 0.01954 | 1.49 |
| lucor_inv_4 | A | 100 | 2.038 | 0.4648 | 91.2% | 1.181 | 3.329 | 2.82 |
| lucor_mux2_1 | !A0&!A1&!S | 100 | 0.2406 | 0.06851 | 113.9% | 0.1267 | 0.4233 | 3.34 |
| lucor_mux2_1 | !A0&!A1&S | 100 | 0.4485 | 0.09764 | 87.1% | 0.2525 | 0.6585 | 2.61 |
| lucor_mux2_1 | !A0&A1&!S | 100 | 0.4502 | 0.09098 | 80.8% | 0.2544 | 0.6811 | 2.68 |
| lucor_mux2_1 | !A0&A1&S | 100 | 0.6663 | 0.129 | 77.5% | 0.3753 | 1.118 | 2.98 |
| lucor_mux2_1 | A0&!A1&!S | 100 | 0.4633 | 0.1021 | 88.1% | 0.253 | 0.7322 | 2.89 |
| lucor_mux2_1 | A0&!A1&S | 100 | 0.6532 | 0.1219 | 74.7% | 0.3456 | 0.9806 | 2.84 |
| lucor_mux2_1 | A0&A1&!S | 100 | 0.2492 | 0.08668 | 139.1% | 0.1191 | 0.5794 | 4.86 |
| lucor_mux2_1 | A0&A1&S | 100 | 0.4571 | 0.1126 | 98.6% | 0.255 | 0.7463 | 2.93 |
| lucor_nand2_1 | !A&!B | 100 | 0.00336 | 4.85e-05 | 5.8% | 0.00328 | 0.003524 | 1.07 |
| lucor_nand2_1 | !A&B | 100 | 0.00352 | 0.0002722 | 30.9% | 0.003283 | 0.00508 | 1.55 |
| lucor_nand2_1 | A&!B | 100 | 0.008581 | 0.0002943 | 13.7% | 0.008216 | 0.0102 | 1.24 |
| lucor_nand2_1 | A&B | 100 | 1.042 | 0.1854 | 71.2% | 0.6506 | 1.636 | 2.51 |
| lucor_nor2_1 | !A&!B | 100 | 0.007107 | 0.00048 | 27.0% | 0.006632 | 0.009367 | 1.41 |
| lucor_nor2_1 | !A&B | 100 | 0.2225 | 0.05116 | 92.0% | 0.1315 | 0.3783 | 2.88 |
| lucor_nor2_1 | A&!B | 100 | 0.5328 | 0.1314 | 98.7% | 0.2647 | 0.9691 | 3.66 |
| lucor_nor2_1 | A&B | 100 | 0.01103 | 0.001495 | 54.2% | 0.008614 | 0.01606 | 1.86 |


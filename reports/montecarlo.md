# Monte Carlo: the kit's mismatch models

100 samples, one deck per sample and circuit; sample i uses `.option seed=20261216+i` in a per-sample model file that includes the kit's `tt_mm` section (mismatch on). The same seed gives the same numbers to the last digit (a test reruns a sample and compares).

![Monte Carlo](montecarlo.png)

## 5-stage FO4 inverter chain

INV x1 stages, each driving the next plus three dummies; delay = mean of the rise and fall delays through the chain; power = the chain's own supply at a 2 ns input period (one rise and one fall per period). Spread = +-2 sigma around the mean, 4 sigma / mean (thesis sec. 13.4).

| quantity | nominal | mean | sigma | spread |
|---|---|---|---|---|
| delay, ps | 354.50 | 354.64 | 4.98 | 5.6% |
| power, uW | 77.349 | 77.357 | 0.074 | 0.39% |
| delay x power, fJ | 27.420 | 27.434 | 0.371 | 5.4% |

Sample mean of the delay vs nominal: +0.04% (test bound 3%).

## Flip-flop: setup margin for 99% capture

Rising data, clock and data transition 0.122475 ns, Q load 0.01494 pF. Each sample's setup by the thesis definition (minimum of T_D-Q; 10.9 simulations per sample on average). Nominal setup 4.79 ps; per-sample setup mean 3.89 ps, sigma 7.98 ps, range -13.21..24.67 ps.

Extra setup margin for 99% capture: **19.53 ps** (7.56% of the nominal t_d,DQ 258.2 ps). Applied -- data at T_D-C = nominal setup + margin -- 100 of 100 samples capture at the sampling edge.

Latency (t_d,DQ at each sample's own setup): mean 258.8 ps, +-2 sigma spread 11.7%.

## Thesis figures beside ours (never pass marks)

The thesis: 90 nm, 1.2 V, 110 C, 2500 (chain) / 1000 (flip-flop) samples, die-to-die plus local variation; ours: sky130 tt with local mismatch only, 1.8 V, 25 C. Its 4 ps margin is for a pulsed SDFF, ours for a TG master-slave flip-flop.

| quantity | thesis | lucor |
|---|---|---|
| sec. 13.4, Fig. 13.7: +-2 sigma delay spread of a 5-stage FO4 chain | 11.0% | 5.6% |
| sec. 13.4, Fig. 13.7: +-2 sigma PDP spread | 10.0% | 5.4% |
| sec. 13.4, Fig. 13.7: power variation | 3.0% | 0.4% |
| sec. 13.4, Fig. 13.8: TG-MSFF -2 sigma to +2 sigma latency | 30.0% | 11.7% |
| sec. 13.3.2, Fig. 13.6: extra setup margin for 99% capture (pulsed SDFF) | 4.0 ps | 19.5 ps |

## Leakage spread per state

Every state of every cell, per sample (1nW).

| cell | when | samples | mean | sigma | spread_4sigma | min | max | max_over_min |
|---|---|---|---|---|---|---|---|---|
| lucor_aoi21_1 | !A1&!A2&!B1 | 100 | 0.0003797 | 0.0002874 | 302.8% | 0.0001033 | 0.001645 | 15.92 |
| lucor_aoi21_1 | !A1&!A2&B1 | 100 | 0.536 | 0.1348 | 100.6% | 0.2517 | 0.9275 | 3.69 |
| lucor_aoi21_1 | !A1&A2&!B1 | 100 | 0.0006657 | 0.0005166 | 310.4% | 0.0001159 | 0.002765 | 23.86 |
| lucor_aoi21_1 | !A1&A2&B1 | 100 | 0.536 | 0.1348 | 100.6% | 0.2517 | 0.9275 | 3.68 |
| lucor_aoi21_1 | A1&!A2&!B1 | 100 | 0.000624 | 0.0004342 | 278.4% | 0.0001529 | 0.002893 | 18.92 |
| lucor_aoi21_1 | A1&!A2&B1 | 100 | 0.536 | 0.1348 | 100.6% | 0.2517 | 0.9275 | 3.68 |
| lucor_aoi21_1 | A1&A2&!B1 | 100 | 0.4107 | 0.07732 | 75.3% | 0.2514 | 0.664 | 2.64 |
| lucor_aoi21_1 | A1&A2&B1 | 100 | 0.01192 | 0.002335 | 78.4% | 0.007453 | 0.02003 | 2.69 |
| lucor_buf_1 | !A | 100 | 0.5362 | 0.1348 | 100.6% | 0.2519 | 0.9276 | 3.68 |
| lucor_buf_1 | A | 100 | 0.2084 | 0.06495 | 124.7% | 0.09776 | 0.4011 | 4.10 |
| lucor_buf_2 | !A | 100 | 1.072 | 0.2697 | 100.6% | 0.5036 | 1.855 | 3.68 |
| lucor_buf_2 | A | 100 | 0.2087 | 0.06496 | 124.5% | 0.09867 | 0.4012 | 4.07 |
| lucor_buf_4 | !A | 100 | 2.145 | 0.5394 | 100.6% | 1.007 | 3.71 | 3.68 |
| lucor_buf_4 | A | 100 | 0.4175 | 0.1299 | 124.5% | 0.1974 | 0.8023 | 4.07 |
| lucor_dfrtp_1 | !D&!CLK&!RESET_B&!Q | 100 | 0.9757 | 0.1993 | 81.7% | 0.6082 | 1.455 | 2.39 |
| lucor_dfrtp_1 | !D&!CLK&RESET_B&!Q | 100 | 0.9763 | 0.1992 | 81.6% | 0.6086 | 1.455 | 2.39 |
| lucor_dfrtp_1 | !D&!CLK&RESET_B&Q | 100 | 0.6808 | 0.1178 | 69.2% | 0.4607 | 0.9918 | 2.15 |
| lucor_dfrtp_1 | !D&CLK&!RESET_B&!Q | 100 | 0.9755 | 0.1902 | 78.0% | 0.6218 | 1.579 | 2.54 |
| lucor_dfrtp_1 | !D&CLK&RESET_B&!Q | 100 | 0.9758 | 0.1902 | 78.0% | 0.622 | 1.58 | 2.54 |
| lucor_dfrtp_1 | !D&CLK&RESET_B&Q | 100 | 1.083 | 0.1713 | 63.3% | 0.6425 | 1.683 | 2.62 |
| lucor_dfrtp_1 | D&!CLK&!RESET_B&!Q | 100 | 0.9711 | 0.1994 | 82.1% | 0.6043 | 1.45 | 2.40 |
| lucor_dfrtp_1 | D&!CLK&RESET_B&!Q | 100 | 1.625 | 0.2147 | 52.8% | 1.06 | 2.397 | 2.26 |
| lucor_dfrtp_1 | D&!CLK&RESET_B&Q | 100 | 0.9042 | 0.174 | 77.0% | 0.5011 | 1.471 | 2.93 |
| lucor_dfrtp_1 | D&CLK&!RESET_B&!Q | 100 | 1.185 | 0.2104 | 71.0% | 0.7224 | 1.72 | 2.38 |
| lucor_dfrtp_1 | D&CLK&RESET_B&!Q | 100 | 1.185 | 0.2104 | 71.0% | 0.7226 | 1.721 | 2.38 |
| lucor_dfrtp_1 | D&CLK&RESET_B&Q | 100 | 0.8687 | 0.1693 | 77.9% | 0.5085 | 1.482 | 2.91 |
| lucor_dfxtp_1 | !D&!CLK&!Q | 100 | 0.9466 | 0.1808 | 76.4% | 0.5721 | 1.639 | 2.86 |
| lucor_dfxtp_1 | !D&!CLK&Q | 100 | 0.4798 | 0.1239 | 103.3% | 0.2253 | 0.8588 | 3.81 |
| lucor_dfxtp_1 | !D&CLK&!Q | 100 | 0.9464 | 0.1763 | 74.5% | 0.6085 | 1.619 | 2.66 |
| lucor_dfxtp_1 | !D&CLK&Q | 100 | 0.6542 | 0.1226 | 75.0% | 0.4135 | 0.9103 | 2.20 |
| lucor_dfxtp_1 | D&!CLK&!Q | 100 | 1.398 | 0.212 | 60.7% | 0.9271 | 1.91 | 2.06 |
| lucor_dfxtp_1 | D&!CLK&Q | 100 | 0.4747 | 0.1115 | 93.9% | 0.245 | 0.8191 | 3.34 |
| lucor_dfxtp_1 | D&CLK&!Q | 100 | 1.156 | 0.1859 | 64.3% | 0.8298 | 1.889 | 2.28 |
| lucor_dfxtp_1 | D&CLK&Q | 100 | 0.4402 | 0.1127 | 102.4% | 0.2364 | 0.7282 | 3.08 |
| lucor_ennand_1 | !A&!EN | 100 | 6.144e-05 | 1.86e-05 | 121.1% | 3.677e-05 | 0.0001457 | 3.96 |
| lucor_ennand_1 | !A&EN | 100 | 0.0002799 | 0.0002722 | 389.0% | 4.299e-05 | 0.001841 | 42.81 |
| lucor_ennand_1 | A&!EN | 100 | 0.0002999 | 0.0002889 | 385.4% | 7.906e-05 | 0.00196 | 24.79 |
| lucor_ennand_1 | A&EN | 100 | 1.036 | 0.1854 | 71.6% | 0.6441 | 1.629 | 2.53 |
| lucor_inv_1 | !A | 100 | 0.0002854 | 0.000275 | 385.4% | 3.964e-05 | 0.001644 | 41.48 |
| lucor_inv_1 | A | 100 | 0.5063 | 0.1162 | 91.8% | 0.292 | 0.8291 | 2.84 |
| lucor_inv_2 | !A | 100 | 0.0005709 | 0.00055 | 385.4% | 7.927e-05 | 0.003288 | 41.48 |
| lucor_inv_2 | A | 100 | 1.013 | 0.2324 | 91.8% | 0.584 | 1.658 | 2.84 |
| lucor_inv_4 | !A | 100 | 0.001142 | 0.0011 | 385.4% | 0.0001585 | 0.006576 | 41.48 |
| lucor_inv_4 | A | 100 | 2.025 | 0.4648 | 91.8% | 1.168 | 3.316 | 2.84 |
| lucor_mux2_1 | !A0&!A1&!S | 100 | 0.2179 | 0.06851 | 125.7% | 0.104 | 0.4006 | 3.85 |
| lucor_mux2_1 | !A0&!A1&S | 100 | 0.4258 | 0.09764 | 91.7% | 0.2298 | 0.6358 | 2.77 |
| lucor_mux2_1 | !A0&A1&!S | 100 | 0.4275 | 0.09098 | 85.1% | 0.2317 | 0.6585 | 2.84 |
| lucor_mux2_1 | !A0&A1&S | 100 | 0.6436 | 0.129 | 80.2% | 0.3526 | 1.095 | 3.11 |
| lucor_mux2_1 | A0&!A1&!S | 100 | 0.4406 | 0.1021 | 92.6% | 0.2304 | 0.7095 | 3.08 |
| lucor_mux2_1 | A0&!A1&S | 100 | 0.6305 | 0.1219 | 77.3% | 0.3229 | 0.9579 | 2.97 |
| lucor_mux2_1 | A0&A1&!S | 100 | 0.2266 | 0.08668 | 153.0% | 0.09643 | 0.5568 | 5.77 |
| lucor_mux2_1 | A0&A1&S | 100 | 0.4344 | 0.1126 | 103.7% | 0.2324 | 0.7236 | 3.11 |
| lucor_nand2_1 | !A&!B | 100 | 6.144e-05 | 1.86e-05 | 121.1% | 3.677e-05 | 0.0001457 | 3.96 |
| lucor_nand2_1 | !A&B | 100 | 0.0002799 | 0.0002722 | 389.0% | 4.299e-05 | 0.001841 | 42.81 |
| lucor_nand2_1 | A&!B | 100 | 0.0002999 | 0.0002889 | 385.4% | 7.906e-05 | 0.00196 | 24.79 |
| lucor_nand2_1 | A&B | 100 | 1.036 | 0.1854 | 71.6% | 0.6441 | 1.629 | 2.53 |
| lucor_nand2_2 | !A&!B | 100 | 0.0001229 | 3.719e-05 | 121.1% | 7.353e-05 | 0.0002914 | 3.96 |
| lucor_nand2_2 | !A&B | 100 | 0.0005597 | 0.0005444 | 389.0% | 8.598e-05 | 0.003681 | 42.81 |
| lucor_nand2_2 | A&!B | 100 | 0.0005998 | 0.0005779 | 385.4% | 0.0001581 | 0.003919 | 24.79 |
| lucor_nand2_2 | A&B | 100 | 2.072 | 0.3709 | 71.6% | 1.288 | 3.259 | 2.53 |
| lucor_nand2_4 | !A&!B | 100 | 0.0002457 | 7.439e-05 | 121.1% | 0.0001471 | 0.0005828 | 3.96 |
| lucor_nand2_4 | !A&B | 100 | 0.001119 | 0.001089 | 389.0% | 0.000172 | 0.007363 | 42.81 |
| lucor_nand2_4 | A&!B | 100 | 0.0012 | 0.001156 | 385.4% | 0.0003163 | 0.007839 | 24.79 |
| lucor_nand2_4 | A&B | 100 | 4.143 | 0.7418 | 71.6% | 2.576 | 6.518 | 2.53 |
| lucor_nor2_1 | !A&!B | 100 | 0.0006273 | 0.00048 | 306.0% | 0.000153 | 0.002888 | 18.88 |
| lucor_nor2_1 | !A&B | 100 | 0.2146 | 0.05119 | 95.4% | 0.1235 | 0.3704 | 3.00 |
| lucor_nor2_1 | A&!B | 100 | 0.5295 | 0.1314 | 99.3% | 0.2614 | 0.9659 | 3.69 |
| lucor_nor2_1 | A&B | 100 | 0.00732 | 0.001513 | 82.7% | 0.004837 | 0.01235 | 2.55 |
| lucor_nor2_2 | !A&!B | 100 | 0.001255 | 0.0009599 | 306.0% | 0.0003059 | 0.005776 | 18.88 |
| lucor_nor2_2 | !A&B | 100 | 0.4292 | 0.1024 | 95.4% | 0.2471 | 0.7408 | 3.00 |
| lucor_nor2_2 | A&!B | 100 | 1.059 | 0.2629 | 99.3% | 0.5228 | 1.932 | 3.69 |
| lucor_nor2_2 | A&B | 100 | 0.01464 | 0.003026 | 82.7% | 0.009674 | 0.0247 | 2.55 |
| lucor_nor2_4 | !A&!B | 100 | 0.002509 | 0.00192 | 306.0% | 0.0006119 | 0.01155 | 18.88 |
| lucor_nor2_4 | !A&B | 100 | 0.8584 | 0.2048 | 95.4% | 0.4941 | 1.482 | 3.00 |
| lucor_nor2_4 | A&!B | 100 | 2.118 | 0.5257 | 99.3% | 1.046 | 3.864 | 3.69 |
| lucor_nor2_4 | A&B | 100 | 0.02928 | 0.006052 | 82.7% | 0.01935 | 0.04939 | 2.55 |


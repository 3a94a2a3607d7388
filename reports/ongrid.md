# On-grid: characterisation vs the independent reference family (tt_025C_1v80)

Every timing table value of every arc (the flip-flops' CLK->Q and clear arcs included) at the table's own grid points: characterisation's SPICE value (lucor/characterise/, the sampled value where a fitted table was written) against the reference family (lucor/reference/), which shares no deck builder, template, step rule, measurement or numerical setting with it. 

Bounds: delay 0.5 %, transition 1 % (0.1 ps under 20 ps). 7056 values; delay worst 2.517 %, median 0.0037 %; transition worst 0.301 %, median 0.0041 %; outside: 0.

| cell | table | points | worst | median | worst_of_bound | outside |
|---|---|---|---|---|---|---|
| lucor_aoi21_1 | cell_fall | 245 | 2.517% | 0.004% | 0.20 | 0 |
| lucor_aoi21_1 | cell_rise | 245 | 0.020% | 0.003% | 0.04 | 0 |
| lucor_aoi21_1 | fall_transition | 245 | 0.301% | 0.005% | 0.18 | 0 |
| lucor_aoi21_1 | rise_transition | 245 | 0.020% | 0.004% | 0.02 | 0 |
| lucor_buf_1 | cell_fall | 49 | 0.022% | 0.004% | 0.04 | 0 |
| lucor_buf_1 | cell_rise | 49 | 0.043% | 0.006% | 0.09 | 0 |
| lucor_buf_1 | fall_transition | 49 | 0.088% | 0.005% | 0.09 | 0 |
| lucor_buf_1 | rise_transition | 49 | 0.034% | 0.005% | 0.03 | 0 |
| lucor_buf_2 | cell_fall | 49 | 0.012% | 0.003% | 0.02 | 0 |
| lucor_buf_2 | cell_rise | 49 | 0.028% | 0.005% | 0.06 | 0 |
| lucor_buf_2 | fall_transition | 49 | 0.046% | 0.005% | 0.05 | 0 |
| lucor_buf_2 | rise_transition | 49 | 0.042% | 0.004% | 0.04 | 0 |
| lucor_buf_4 | cell_fall | 49 | 0.012% | 0.003% | 0.02 | 0 |
| lucor_buf_4 | cell_rise | 49 | 0.028% | 0.005% | 0.06 | 0 |
| lucor_buf_4 | fall_transition | 49 | 0.046% | 0.005% | 0.05 | 0 |
| lucor_buf_4 | rise_transition | 49 | 0.043% | 0.004% | 0.04 | 0 |
| lucor_dfrtp_1 | cell_fall | 147 | 0.044% | 0.004% | 0.09 | 0 |
| lucor_dfrtp_1 | cell_rise | 49 | 0.081% | 0.005% | 0.16 | 0 |
| lucor_dfrtp_1 | fall_transition | 147 | 0.054% | 0.005% | 0.05 | 0 |
| lucor_dfrtp_1 | rise_transition | 49 | 0.025% | 0.002% | 0.02 | 0 |
| lucor_dfxtp_1 | cell_fall | 49 | 0.044% | 0.005% | 0.09 | 0 |
| lucor_dfxtp_1 | cell_rise | 49 | 0.082% | 0.005% | 0.16 | 0 |
| lucor_dfxtp_1 | fall_transition | 49 | 0.033% | 0.005% | 0.03 | 0 |
| lucor_dfxtp_1 | rise_transition | 49 | 0.024% | 0.003% | 0.02 | 0 |
| lucor_dlxtp_1 | cell_fall | 98 | 0.153% | 0.004% | 0.31 | 0 |
| lucor_dlxtp_1 | cell_rise | 98 | 0.131% | 0.004% | 0.26 | 0 |
| lucor_dlxtp_1 | fall_transition | 98 | 0.071% | 0.006% | 0.07 | 0 |
| lucor_dlxtp_1 | rise_transition | 98 | 0.047% | 0.003% | 0.05 | 0 |
| lucor_ennand_1 | cell_fall | 98 | 0.013% | 0.003% | 0.03 | 0 |
| lucor_ennand_1 | cell_rise | 98 | 0.025% | 0.002% | 0.05 | 0 |
| lucor_ennand_1 | fall_transition | 98 | 0.045% | 0.003% | 0.04 | 0 |
| lucor_ennand_1 | rise_transition | 98 | 0.035% | 0.004% | 0.04 | 0 |
| lucor_inv_1 | cell_fall | 49 | 0.019% | 0.004% | 0.04 | 0 |
| lucor_inv_1 | cell_rise | 49 | 0.023% | 0.003% | 0.04 | 0 |
| lucor_inv_1 | fall_transition | 49 | 0.192% | 0.005% | 0.17 | 0 |
| lucor_inv_1 | rise_transition | 49 | 0.037% | 0.005% | 0.04 | 0 |
| lucor_inv_2 | cell_fall | 49 | 0.019% | 0.004% | 0.04 | 0 |
| lucor_inv_2 | cell_rise | 49 | 0.027% | 0.003% | 0.05 | 0 |
| lucor_inv_2 | fall_transition | 49 | 0.198% | 0.004% | 0.18 | 0 |
| lucor_inv_2 | rise_transition | 49 | 0.036% | 0.004% | 0.04 | 0 |
| lucor_inv_4 | cell_fall | 49 | 0.020% | 0.004% | 0.04 | 0 |
| lucor_inv_4 | cell_rise | 49 | 0.021% | 0.003% | 0.04 | 0 |
| lucor_inv_4 | fall_transition | 49 | 0.184% | 0.004% | 0.17 | 0 |
| lucor_inv_4 | rise_transition | 49 | 0.044% | 0.004% | 0.04 | 0 |
| lucor_mux2_1 | cell_fall | 294 | 0.043% | 0.003% | 0.09 | 0 |
| lucor_mux2_1 | cell_rise | 294 | 0.036% | 0.005% | 0.07 | 0 |
| lucor_mux2_1 | fall_transition | 294 | 0.030% | 0.005% | 0.03 | 0 |
| lucor_mux2_1 | rise_transition | 294 | 0.033% | 0.003% | 0.03 | 0 |
| lucor_nand2_1 | cell_fall | 98 | 0.013% | 0.003% | 0.03 | 0 |
| lucor_nand2_1 | cell_rise | 98 | 0.025% | 0.002% | 0.05 | 0 |
| lucor_nand2_1 | fall_transition | 98 | 0.045% | 0.003% | 0.04 | 0 |
| lucor_nand2_1 | rise_transition | 98 | 0.035% | 0.004% | 0.04 | 0 |
| lucor_nand2_2 | cell_fall | 98 | 0.014% | 0.003% | 0.03 | 0 |
| lucor_nand2_2 | cell_rise | 98 | 0.026% | 0.003% | 0.05 | 0 |
| lucor_nand2_2 | fall_transition | 98 | 0.046% | 0.003% | 0.05 | 0 |
| lucor_nand2_2 | rise_transition | 98 | 0.036% | 0.004% | 0.04 | 0 |
| lucor_nand2_4 | cell_fall | 98 | 0.015% | 0.002% | 0.03 | 0 |
| lucor_nand2_4 | cell_rise | 98 | 0.027% | 0.002% | 0.05 | 0 |
| lucor_nand2_4 | fall_transition | 98 | 0.046% | 0.003% | 0.05 | 0 |
| lucor_nand2_4 | rise_transition | 98 | 0.036% | 0.004% | 0.04 | 0 |
| lucor_nor2_1 | cell_fall | 98 | 0.055% | 0.005% | 0.08 | 0 |
| lucor_nor2_1 | cell_rise | 98 | 0.014% | 0.003% | 0.03 | 0 |
| lucor_nor2_1 | fall_transition | 98 | 0.274% | 0.007% | 0.16 | 0 |
| lucor_nor2_1 | rise_transition | 98 | 0.016% | 0.003% | 0.02 | 0 |
| lucor_nor2_2 | cell_fall | 98 | 0.055% | 0.005% | 0.08 | 0 |
| lucor_nor2_2 | cell_rise | 98 | 0.014% | 0.003% | 0.03 | 0 |
| lucor_nor2_2 | fall_transition | 98 | 0.246% | 0.006% | 0.16 | 0 |
| lucor_nor2_2 | rise_transition | 98 | 0.016% | 0.003% | 0.02 | 0 |
| lucor_nor2_4 | cell_fall | 98 | 0.053% | 0.005% | 0.08 | 0 |
| lucor_nor2_4 | cell_rise | 98 | 0.016% | 0.003% | 0.03 | 0 |
| lucor_nor2_4 | fall_transition | 98 | 0.255% | 0.007% | 0.18 | 0 |
| lucor_nor2_4 | rise_transition | 98 | 0.014% | 0.003% | 0.01 | 0 |

Closest to their bound:

| arc | table | slew | load | char | reference | err | diff_ps | bound_ps |
|---|---|---|---|---|---|---|---|---|
| lucor_inv_4 A->Y | fall_transition | 0.02305 | 0.004881 | 0.00905 | 0.009067 | -0.184% | -0.01668 | 0.1 |
| lucor_inv_1 A->Y | fall_transition | 0.02305 | 0.001221 | 0.009052 | 0.00907 | -0.192% | -0.01738 | 0.1 |
| lucor_aoi21_1 B1->Y when !A1&A2 | fall_transition | 0.01 | 0.000596 | 0.005832 | 0.005849 | -0.301% | -0.01762 | 0.1 |
| lucor_nor2_4 B->Y when !A | fall_transition | 0.02305 | 0.002402 | 0.01017 | 0.01019 | -0.179% | -0.01825 | 0.1019 |
| lucor_inv_2 A->Y | fall_transition | 0.02305 | 0.002441 | 0.009051 | 0.009069 | -0.198% | -0.01797 | 0.1 |
| lucor_aoi21_1 B1->Y when !A1&!A2 | fall_transition | 0.02305 | 0.000596 | 0.00779 | 0.007809 | -0.231% | -0.01804 | 0.1 |
| lucor_aoi21_1 B1->Y when A1&!A2 | cell_fall | 1.5 | 0.000596 | -0.0007919 | -0.0008124 | -2.517% | 0.02045 | 0.1 |
| lucor_dlxtp_1 GATE->Q | cell_fall | 0.2823 | 0.07974 | 0.4403 | 0.4398 | +0.130% | 0.5734 | 2.199 |
| lucor_dlxtp_1 GATE->Q | cell_rise | 0.2823 | 0.0346 | 0.3565 | 0.3561 | +0.131% | 0.4652 | 1.78 |
| lucor_dlxtp_1 GATE->Q | cell_fall | 0.2823 | 0.002825 | 0.1856 | 0.1853 | +0.153% | 0.2841 | 0.9267 |


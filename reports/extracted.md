# The kit's laid-out cells: extracted, characterised by Lucor, vs the shipped tables

Each cell's layout (`libs.ref/sky130_fd_sc_hd/mag`, read in place) is extracted by Magic with the kit's tech file (`lucor/extract/templates/extract.tcl`) and checked by Netgen against the kit's schematic netlist with the kit's setup (a failed LVS stops the run). Lucor's engine then characterises the kit's schematic netlist and the extractions -- pins and functions from the kit's Liberty cell groups, no table taken from it -- at the shipped tables' own index points, and every value is compared with the shipped table (read in place, not copied). `make extract` writes the netlists (build/extract); `make extracted` this report.

Sources: `schematic` (the kit's netlist, no parasitics), `extracted C` (Magic's devices with junction areas, every capacitance to ground and between nets), `extracted RC` (the same with extresist's resistances; each net's capacitance as in `extracted C`, and the models' own source/drain diffusion resistance off, `nrd=0 nrs=0`, since extresist extracts the diffusion from contact to channel), `RC, diffusion R twice` (tt only: the models' diffusion resistance left on as well; it lowers the on-current 5.4 % for nfet_01v8 w=0.65 and 6.5 % for pfet_01v8_hvt w=1, measured), `RC as Magic wrote it` (tt only: extresist's capacitances as written too, which count a port net's coupling twice and ground the others' -- magic issue #550; measured on inv_1's Y: 0.3889 fF to substrate = 0.0961 fF + 0.2928 fF coupling, and the 0.2928 fF coupling kept too).

Bound: median |timing error| (delay and transition values) <= 10 % per cell for the extracted netlist (`extracted RC`) at tt. Groups the shipped library writes without `when` that several side states sensitise are compared with the worst state at each point.

## Median |timing error| at tt, per cell (worst in brackets)

| cell | schematic | extracted C | extracted RC | RC, diffusion R twice | RC as Magic wrote it | bound 10 % |
|---|---|---|---|---|---|---|
| a21oi_1 | 6.5% (1593.1%) | 6.1% (373.1%) | 7.1% (241.4%) | 14.7% (181.7%) | 17.9% (203.9%) | met |
| buf_1 | 12.1% (51.2%) | 10.0% (19.5%) | 11.1% (22.4%) | 16.5% (32.2%) | 13.5% (41.0%) | NOT met (tests/unmet.toml) |
| dfxtp_1 | 24.8% (49.4%) | 5.4% (15.5%) | 8.7% (20.5%) | 14.9% (28.0%) | 9.2% (30.1%) | met |
| inv_1 | 12.9% (298.0%) | 8.7% (170.6%) | 8.8% (163.9%) | 11.3% (157.6%) | 15.8% (120.9%) | met |
| inv_4 | 8.2% (580.9%) | 2.2% (80.5%) | 6.0% (106.0%) | 9.7% (166.2%) | 14.7% (418.5%) | met |
| mux2_1 | 18.5% (45.2%) | 9.4% (23.4%) | 8.4% (23.4%) | 15.5% (32.7%) | 13.8% (38.4%) | met |
| nand2_1 | 7.9% (182.6%) | 8.9% (43.5%) | 8.2% (48.8%) | 13.9% (45.4%) | 20.1% (76.1%) | met |
| nor2_1 | 10.4% (831.0%) | 8.9% (281.8%) | 7.2% (251.1%) | 11.6% (226.0%) | 17.4% (59.6%) | met |

![histograms](extracted.png)

## Extraction and LVS

| cell | devices (LVS match) | C: capacitors | C: total fF | RC: resistors | RC: total ohm | Magic's RC: total fF | Magic s | Netgen s |
|---|---|---|---|---|---|---|---|---|
| inv_1 | 2 | 15 | 1.56 | 11 | 3335 | 2.66 | 0.33 | 0.34 |
| inv_4 | 8 | 15 | 3 | 74 | 11581 | 5.94 | 0.30 | 0.34 |
| nand2_1 | 4 | 24 | 1.97 | 22 | 4913 | 3.73 | 0.29 | 0.34 |
| nor2_1 | 4 | 24 | 1.92 | 22 | 5364 | 3.55 | 0.32 | 0.34 |
| a21oi_1 | 6 | 40 | 2.59 | 31 | 8396 | 4.7 | 0.31 | 0.35 |
| mux2_1 | 12 | 57 | 5.9 | 84 | 21757 | 10.7 | 0.31 | 0.34 |
| buf_1 | 4 | 21 | 2.03 | 28 | 5883 | 3.11 | 0.28 | 0.34 |
| dfxtp_1 | 24 | 90 | 11.5 | 193 | 43633 | 18.4 | 0.31 | 0.35 |

## Where the differences come from (tt, medians over each table's points, relative to the shipped value)

| cell | table | device | capacitance | resistance | total | state | diffusion R twice | coupling C twice | device_at_heavy_load | total_at_heavy_load |
|---|---|---|---|---|---|---|---|---|---|---|
| a21oi_1 | cell_fall | -8.7% | +10.1% | +2.1% | +4.5% | +0.0% | +5.0% | +3.0% | +3.7% | +6.1% |
| a21oi_1 | cell_rise | -1.4% | +10.2% | +3.0% | +11.4% | +0.0% | +6.3% | +2.8% | +6.4% | +13.5% |
| a21oi_1 | fall_transition | -6.3% | +7.8% | +1.2% | +5.7% | +0.0% | +6.6% | +2.7% | +4.4% | +6.4% |
| a21oi_1 | rise_transition | -3.7% | +8.1% | +4.9% | +13.1% | +0.0% | +8.8% | +4.7% | +6.5% | +13.5% |
| buf_1 | cell_fall | -8.1% | +18.7% | +0.9% | +10.5% | +0.0% | +4.7% | -3.3% | -2.9% | +3.5% |
| buf_1 | cell_rise | -9.9% | +20.0% | +0.7% | +12.4% | +0.0% | +6.7% | -2.9% | +15.8% | +17.7% |
| buf_1 | fall_transition | -10.8% | +12.2% | +2.8% | +4.0% | +0.0% | +6.7% | -0.1% | -1.9% | +1.6% |
| buf_1 | rise_transition | +7.2% | +9.5% | +0.6% | +16.4% | +0.0% | +8.6% | +0.8% | +15.1% | +16.1% |
| dfxtp_1 | cell_fall | -37.8% | +43.3% | +2.4% | +6.7% | +0.0% | +5.8% | -9.7% | -16.9% | +4.3% |
| dfxtp_1 | cell_rise | -28.5% | +31.2% | -0.6% | +1.1% | +0.0% | +7.0% | -3.3% | +3.9% | +13.8% |
| dfxtp_1 | fall_transition | -15.2% | +13.7% | +6.7% | +5.2% | +0.0% | +6.9% | -0.0% | -5.6% | +0.2% |
| dfxtp_1 | rise_transition | +5.2% | +9.8% | +4.2% | +18.4% | +0.0% | +8.3% | +1.6% | +13.9% | +17.7% |
| inv_1 | cell_fall | -10.7% | +5.2% | +1.9% | -1.9% | +0.0% | +3.3% | +1.7% | -4.0% | -1.8% |
| inv_1 | cell_rise | +19.0% | +5.6% | +0.4% | +26.5% | +0.0% | +4.9% | +1.9% | +30.1% | +30.9% |
| inv_1 | fall_transition | -7.0% | +3.9% | +1.6% | +0.2% | +0.0% | +4.5% | +1.6% | -4.4% | -2.0% |
| inv_1 | rise_transition | +9.9% | +7.9% | +0.1% | +29.7% | +0.0% | +9.1% | +2.7% | +29.9% | +30.5% |
| inv_4 | cell_fall | -8.1% | +5.4% | +8.3% | +4.5% | +0.0% | +3.1% | +2.4% | -5.9% | +5.0% |
| inv_4 | cell_rise | -2.2% | +4.5% | +5.0% | +8.1% | +0.0% | +3.4% | +2.2% | +0.3% | +9.4% |
| inv_4 | fall_transition | -9.5% | +3.7% | +7.5% | +5.1% | +0.0% | +3.2% | +2.5% | -8.8% | +4.9% |
| inv_4 | rise_transition | -6.3% | +5.6% | +8.9% | +9.0% | +0.0% | +6.8% | +3.9% | -0.3% | +9.3% |
| mux2_1 | cell_fall | -21.8% | +25.0% | -2.7% | -0.1% | +0.6% | +7.4% | -2.0% | -13.2% | +0.8% |
| mux2_1 | cell_rise | -11.9% | +24.5% | -1.0% | +12.3% | +0.1% | +7.6% | -1.8% | +18.5% | +21.7% |
| mux2_1 | fall_transition | -15.1% | +23.2% | -0.6% | +3.7% | +0.0% | +8.2% | -1.3% | -5.0% | +0.9% |
| mux2_1 | rise_transition | +10.8% | +11.6% | -0.0% | +22.1% | +0.0% | +8.8% | +1.5% | +22.1% | +22.8% |
| nand2_1 | cell_fall | -3.8% | +7.5% | -1.9% | +3.0% | +0.0% | +6.3% | +3.5% | +5.2% | +2.9% |
| nand2_1 | cell_rise | +9.3% | +6.4% | +0.3% | +18.3% | +0.0% | +5.0% | +3.0% | +19.1% | +19.9% |
| nand2_1 | fall_transition | -0.4% | +6.8% | -2.9% | +4.2% | +0.0% | +10.0% | +3.7% | +5.9% | +3.1% |
| nand2_1 | rise_transition | +3.8% | +8.1% | +0.0% | +19.7% | +0.0% | +8.4% | +4.0% | +19.3% | +20.0% |
| nor2_1 | cell_fall | -9.4% | +7.9% | +2.0% | +1.0% | +0.0% | +3.3% | +3.2% | -0.9% | +2.3% |
| nor2_1 | cell_rise | +10.8% | +9.9% | -3.0% | +17.9% | +0.0% | +7.1% | +4.0% | +23.0% | +19.4% |
| nor2_1 | fall_transition | -6.0% | +5.5% | +1.8% | +2.3% | +0.0% | +5.0% | +2.5% | -1.0% | +2.5% |
| nor2_1 | rise_transition | +7.5% | +10.9% | -5.3% | +19.1% | +0.0% | +10.1% | +4.9% | +22.8% | +18.8% |

**Reading the split.** `device` is the kit's schematic netlist against the shipped table: the kit's devices and models with no layout, plus whatever the shipped characterisation did differently. At the load-dominated point (fastest input, heaviest load) the edge is the output device's current into a load 159..519x the output net's own extracted capacitance, so the layout weighs least there: the pull-up (`cell_rise`, `rise_transition`) sits at median +17.1% (cells -0.3%..+30.1%), the pull-down at -3.5% (-16.9%..+5.9%). The kit's `pfet_01v8_hvt` (every pull-up here), as this kit models it, drives less current into the load than the shipped tables show; with one model set in the kit Lucor cannot split that further into the device model and the shipped characterisation's method. `capacitance` (extracted C - schematic) is the layout's capacitance including the junction areas Magic writes (AD/AS/PD/PS; the kit's schematic has none): median +8.8% over cells and tables; `resistance` (extracted RC - extracted C): +1.0%. Left uncorrected, the models' diffusion resistance on top of extresist's would add +6.7% (median over cells and tables), and extresist's capacitances as written (coupling counted twice on port nets) another +2.3%. `state`: how much slower the worst sensitising state is than the best for groups the shipped library writes without `when` (a21oi B1, mux2). The index points contribute nothing: every value is simulated at the shipped table's own point, not interpolated.

## Every table kind at tt_025C_1v80: median / worst |error|

Median |timing error| (delay and transition values) per cell:

| cell | schematic | extracted C | extracted RC | RC, diffusion R twice | RC as Magic wrote it |
|---|---|---|---|---|---|
| a21oi_1 | 6.5% | 6.1% | 7.1% | 14.7% | 17.9% |
| buf_1 | 12.1% | 10.0% | 11.1% | 16.5% | 13.5% |
| dfxtp_1 | 24.8% | 5.4% | 8.7% | 14.9% | 9.2% |
| inv_1 | 12.9% | 8.7% | 8.8% | 11.3% | 15.8% |
| inv_4 | 8.2% | 2.2% | 6.0% | 9.7% | 14.7% |
| mux2_1 | 18.5% | 9.4% | 8.4% | 15.5% | 13.8% |
| nand2_1 | 7.9% | 8.9% | 8.2% | 13.9% | 20.1% |
| nor2_1 | 10.4% | 8.9% | 7.2% | 11.6% | 17.4% |

1365 decks, 4329 s of ngspice analysis in all (0 s simulated in the run that wrote this report, the rest from the cache).

| cell | kind | schematic | extracted C | extracted RC | RC, diffusion R twice | RC as Magic wrote it |
|---|---|---|---|---|---|---|
| a21oi_1 | capacitance | 13.5% / 14.1% | 10.4% / 11.2% | 10.4% / 11.3% | 10.4% / 11.3% | 21.6% / 24.4% |
| a21oi_1 | delay | 6.4% / 1593.1% | 6.4% / 373.1% | 7.2% / 241.4% | 13.4% / 181.7% | 16.4% / 203.9% |
| a21oi_1 | internal_power | 86.3% / 12338.9% | 73.4% / 3117.4% | 73.8% / 3185.1% | 75.2% / 3002.6% | 74.6% / 4560.6% |
| a21oi_1 | internal_power, shipped convention | 12.2% / 18251.3% | 21.2% / 9029.8% | 21.0% / 9097.5% | 21.0% / 8915.0% | 28.0% / 10473.0% |
| a21oi_1 | leakage_power | 20.3% / 850.7% | 35.2% / 843.2% | 35.2% / 843.2% | 35.2% / 843.2% | 35.2% / 843.2% |
| a21oi_1 | transition | 6.5% / 34.4% | 6.0% / 13.1% | 6.9% / 18.3% | 17.1% / 28.1% | 19.9% / 44.1% |
| buf_1 | capacitance | 22.0% / 22.0% | 6.2% / 6.2% | 6.2% / 6.2% | 6.2% / 6.2% | 1.9% / 1.9% |
| buf_1 | delay | 11.2% / 51.2% | 10.3% / 17.8% | 11.4% / 17.9% | 16.4% / 25.6% | 12.2% / 25.3% |
| buf_1 | internal_power | 88.0% / 1179.9% | 85.5% / 1734.1% | 85.7% / 1721.5% | 85.8% / 1719.5% | 84.0% / 1658.7% |
| buf_1 | internal_power, shipped convention | 19.9% / 621.0% | 3.8% / 72.9% | 3.4% / 79.3% | 3.5% / 81.4% | 1.8% / 142.2% |
| buf_1 | leakage_power | 135.8% / 135.8% | 132.9% / 132.9% | 132.9% / 132.9% | 132.9% / 132.9% | 132.9% / 132.9% |
| buf_1 | transition | 13.5% / 37.6% | 7.4% / 19.5% | 11.0% / 22.4% | 18.8% / 32.2% | 18.9% / 41.0% |
| dfxtp_1 | capacitance | 30.5% / 35.1% | 11.2% / 13.5% | 11.2% / 13.5% | 11.2% / 13.5% | 9.9% / 12.0% |
| dfxtp_1 | constraint (push-out) | 30.9% / 220.2% |  | 11.5% / 103.3% |  |  |
| dfxtp_1 | delay | 33.6% / 49.4% | 3.3% / 12.0% | 5.1% / 13.9% | 10.2% / 21.3% | 4.0% / 20.4% |
| dfxtp_1 | leakage_power | 86.3% / 127.7% | 83.5% / 124.5% | 83.3% / 124.4% | 83.3% / 124.3% | 83.3% / 124.3% |
| dfxtp_1 | transition | 13.8% / 37.5% | 8.4% / 15.5% | 16.0% / 20.5% | 24.5% / 28.0% | 26.2% / 30.1% |
| inv_1 | capacitance | 10.7% / 10.7% | 5.2% / 5.2% | 5.2% / 5.2% | 5.3% / 5.3% | 13.4% / 13.4% |
| inv_1 | delay | 16.4% / 298.0% | 18.0% / 170.6% | 18.6% / 163.9% | 21.7% / 157.6% | 22.6% / 120.9% |
| inv_1 | internal_power | 88.6% / 99.6% | 86.3% / 245.8% | 86.3% / 245.1% | 86.4% / 229.9% | 86.6% / 203.5% |
| inv_1 | internal_power, shipped convention | 6.8% / 953.0% | 1.3% / 650.2% | 1.3% / 650.9% | 1.2% / 666.2% | 3.6% / 692.5% |
| inv_1 | leakage_power | 43.7% / 73.9% | 39.5% / 74.1% | 39.4% / 74.1% | 39.4% / 74.1% | 39.4% / 74.1% |
| inv_1 | transition | 9.6% / 42.5% | 4.9% / 38.9% | 6.1% / 40.4% | 9.0% / 50.5% | 13.8% / 72.9% |
| inv_4 | capacitance | 8.7% / 8.7% | 6.5% / 6.5% | 6.6% / 6.6% | 6.6% / 6.6% | 14.4% / 14.4% |
| inv_4 | delay | 7.0% / 580.9% | 2.2% / 80.5% | 6.2% / 106.0% | 9.4% / 166.2% | 14.6% / 418.5% |
| inv_4 | internal_power | 77.2% / 108.6% | 76.2% / 120.4% | 76.3% / 116.2% | 76.3% / 113.6% | 73.5% / 109.0% |
| inv_4 | internal_power, shipped convention | 2.0% / 140.0% | 1.9% / 120.5% | 1.9% / 134.7% | 1.9% / 143.6% | 4.4% / 164.5% |
| inv_4 | leakage_power | 44.3% / 47.1% | 46.1% / 46.1% | 47.1% / 48.8% | 47.1% / 48.8% | 47.1% / 48.8% |
| inv_4 | transition | 9.0% / 36.8% | 2.1% / 9.6% | 5.9% / 19.5% | 10.0% / 28.0% | 15.2% / 54.6% |
| mux2_1 | capacitance | 38.7% / 42.1% | 15.6% / 16.2% | 15.6% / 16.2% | 15.6% / 16.2% | 33.5% / 41.6% |
| mux2_1 | delay | 18.4% / 45.2% | 6.1% / 22.1% | 5.8% / 21.8% | 9.9% / 29.9% | 8.5% / 29.7% |
| mux2_1 | internal_power | 88.2% / 3169.9% | 92.6% / 5308.7% | 92.8% / 5298.4% | 92.9% / 5296.0% | 92.6% / 5090.1% |
| mux2_1 | internal_power, shipped convention | 13.3% / 1097.5% | 8.8% / 2272.5% | 9.5% / 2262.2% | 9.4% / 2259.8% | 8.5% / 2053.8% |
| mux2_1 | leakage_power | 170.8% / 885.4% | 167.5% / 879.7% | 167.5% / 879.5% | 167.5% / 879.5% | 167.5% / 879.5% |
| mux2_1 | transition | 18.6% / 35.2% | 10.9% / 23.4% | 10.3% / 23.4% | 17.7% / 32.7% | 18.1% / 38.4% |
| nand2_1 | capacitance | 12.2% / 13.2% | 5.7% / 7.3% | 5.7% / 7.3% | 5.7% / 7.3% | 16.0% / 17.3% |
| nand2_1 | delay | 8.6% / 182.6% | 10.6% / 43.5% | 10.8% / 48.8% | 13.6% / 34.6% | 19.9% / 47.0% |
| nand2_1 | internal_power | 92.6% / 612.0% | 96.4% / 272.2% | 96.3% / 272.6% | 96.6% / 268.9% | 96.0% / 255.8% |
| nand2_1 | internal_power, shipped convention | 14.2% / 1295.8% | 26.3% / 956.0% | 26.3% / 956.4% | 26.3% / 952.7% | 29.1% / 939.6% |
| nand2_1 | leakage_power | 26.0% / 96.4% | 30.0% / 40.3% | 30.4% / 42.7% | 30.2% / 42.7% | 30.2% / 42.7% |
| nand2_1 | transition | 7.3% / 27.9% | 8.6% / 34.7% | 7.6% / 35.4% | 14.2% / 45.4% | 20.7% / 76.1% |
| nor2_1 | capacitance | 13.5% / 14.3% | 4.8% / 6.3% | 4.8% / 6.3% | 4.8% / 6.3% | 15.5% / 16.8% |
| nor2_1 | delay | 10.7% / 831.0% | 15.0% / 281.8% | 13.7% / 251.1% | 17.1% / 226.0% | 17.7% / 46.8% |
| nor2_1 | internal_power | 87.7% / 1806.4% | 84.0% / 924.6% | 84.0% / 932.2% | 83.9% / 920.3% | 82.3% / 878.4% |
| nor2_1 | internal_power, shipped convention | 9.4% / 7819.7% | 19.1% / 6018.2% | 19.1% / 6010.6% | 19.0% / 6022.5% | 27.0% / 6064.4% |
| nor2_1 | leakage_power | 64.9% / 797.5% | 65.9% / 790.2% | 65.9% / 790.3% | 65.9% / 790.3% | 65.9% / 790.2% |
| nor2_1 | transition | 9.5% / 37.5% | 5.7% / 31.0% | 5.4% / 25.6% | 11.0% / 37.0% | 16.8% / 59.6% |

## Every table kind at ss_100C_1v60: median / worst |error|

Median |timing error| (delay and transition values) per cell:

| cell | schematic | extracted RC |
|---|---|---|
| a21oi_1 | 19.0% | 5.2% |
| buf_1 | 21.2% | 6.4% |
| dfxtp_1 | 35.5% | 9.2% |
| inv_1 | 19.2% | 18.8% |
| inv_4 | 18.1% | 5.9% |
| mux2_1 | 26.3% | 7.9% |
| nand2_1 | 18.3% | 10.0% |
| nor2_1 | 16.6% | 6.0% |

98 decks, 2593 s of ngspice analysis in all (0 s simulated in the run that wrote this report, the rest from the cache).

| cell | kind | schematic | extracted RC |
|---|---|---|---|
| a21oi_1 | capacitance | 16.0% / 16.6% | 7.7% / 8.6% |
| a21oi_1 | delay | 20.7% / 122.6% | 13.0% / 93.0% |
| a21oi_1 | internal_power | 90.3% / 8692.9% | 87.0% / 53859.8% |
| a21oi_1 | internal_power, shipped convention | 7.9% / 103580.3% | 18.5% / 57358.1% |
| a21oi_1 | leakage_power | 99.9% / 100.0% | 99.5% / 99.9% |
| a21oi_1 | transition | 16.4% / 49.4% | 4.2% / 20.9% |
| buf_1 | capacitance | 22.7% / 22.7% | 6.2% / 6.2% |
| buf_1 | delay | 20.3% / 70.1% | 7.1% / 44.3% |
| buf_1 | internal_power | 90.3% / 285.3% | 93.2% / 357.9% |
| buf_1 | internal_power, shipped convention | 10.8% / 83.1% | 1.9% / 17.4% |
| buf_1 | leakage_power | 99.9% / 99.9% | 99.8% / 99.8% |
| buf_1 | transition | 22.2% / 50.2% | 4.1% / 19.8% |
| dfxtp_1 | capacitance | 28.1% / 33.8% | 16.6% / 20.3% |
| dfxtp_1 | delay | 43.7% / 56.2% | 12.8% / 24.4% |
| dfxtp_1 | leakage_power | 99.9% / 99.9% | 99.8% / 99.8% |
| dfxtp_1 | transition | 24.4% / 49.6% | 3.4% / 20.2% |
| inv_1 | capacitance | 10.5% / 10.5% | 5.9% / 5.9% |
| inv_1 | delay | 20.7% / 129.3% | 19.7% / 180.3% |
| inv_1 | internal_power | 93.0% / 349.7% | 96.0% / 440.6% |
| inv_1 | internal_power, shipped convention | 2.7% / 61.6% | 1.3% / 152.5% |
| inv_1 | leakage_power | 99.4% / 100.0% | 99.2% / 100.0% |
| inv_1 | transition | 18.0% / 58.0% | 17.7% / 22.0% |
| inv_4 | capacitance | 10.7% / 10.7% | 4.7% / 4.7% |
| inv_4 | delay | 19.9% / 192.3% | 12.4% / 149.0% |
| inv_4 | internal_power | 85.6% / 2504.5% | 84.6% / 2560.8% |
| inv_4 | internal_power, shipped convention | 3.1% / 1812.9% | 2.9% / 1869.2% |
| inv_4 | leakage_power | 99.7% / 100.0% | 99.6% / 99.9% |
| inv_4 | transition | 17.0% / 51.2% | 5.2% / 15.1% |
| mux2_1 | capacitance | 38.8% / 42.9% | 16.6% / 17.2% |
| mux2_1 | delay | 28.5% / 60.0% | 11.2% / 30.5% |
| mux2_1 | internal_power | 92.5% / 303.2% | 96.0% / 454.7% |
| mux2_1 | internal_power, shipped convention | 11.7% / 90.6% | 6.9% / 239.3% |
| mux2_1 | leakage_power | 99.9% / 100.0% | 99.8% / 99.9% |
| mux2_1 | transition | 23.1% / 51.1% | 6.2% / 20.6% |
| nand2_1 | capacitance | 14.5% / 15.5% | 3.4% / 5.0% |
| nand2_1 | delay | 21.6% / 107.7% | 19.4% / 82.3% |
| nand2_1 | internal_power | 95.6% / 2134.2% | 96.2% / 622.5% |
| nand2_1 | internal_power, shipped convention | 12.5% / 5619.3% | 18.4% / 4107.6% |
| nand2_1 | leakage_power | 99.2% / 100.0% | 98.6% / 100.0% |
| nand2_1 | transition | 15.2% / 49.1% | 5.9% / 24.8% |
| nor2_1 | capacitance | 15.7% / 16.6% | 2.6% / 4.2% |
| nor2_1 | delay | 18.4% / 124.3% | 15.3% / 96.2% |
| nor2_1 | internal_power | 92.8% / 1346.2% | 90.8% / 387.8% |
| nor2_1 | internal_power, shipped convention | 6.3% / 1973.0% | 12.5% / 938.0% |
| nor2_1 | leakage_power | 99.9% / 100.0% | 99.5% / 99.9% |
| nor2_1 | transition | 13.3% / 50.7% | 4.6% / 19.7% |

## Every table kind at ff_n40C_1v95: median / worst |error|

Median |timing error| (delay and transition values) per cell:

| cell | schematic | extracted RC |
|---|---|---|
| a21oi_1 | 11.6% | 22.6% |
| buf_1 | 10.9% | 22.7% |
| dfxtp_1 | 25.3% | 19.6% |
| inv_1 | 11.8% | 22.9% |
| inv_4 | 10.3% | 13.6% |
| mux2_1 | 15.0% | 18.7% |
| nand2_1 | 13.5% | 19.6% |
| nor2_1 | 12.1% | 21.1% |

82 decks, 1026 s of ngspice analysis in all (0 s simulated in the run that wrote this report, the rest from the cache).

| cell | kind | schematic | extracted RC |
|---|---|---|---|
| a21oi_1 | capacitance | 12.3% / 12.4% | 10.0% / 12.4% |
| a21oi_1 | delay | 12.3% / 5673.0% | 24.3% / 10738.5% |
| a21oi_1 | internal_power | 88.5% / 1726.5% | 82.7% / 1025.2% |
| a21oi_1 | internal_power, shipped convention | 15.0% / 3293.3% | 24.5% / 2036.3% |
| a21oi_1 | transition | 10.6% / 69.5% | 18.1% / 160.2% |
| buf_1 | capacitance | 22.6% / 22.6% | 4.9% / 4.9% |
| buf_1 | delay | 8.2% / 368.9% | 24.0% / 813.0% |
| buf_1 | internal_power | 86.8% / 29180.6% | 89.2% / 40725.6% |
| buf_1 | internal_power, shipped convention | 17.5% / 18184.7% | 5.3% / 6639.7% |
| buf_1 | transition | 13.4% / 29.4% | 19.8% / 36.9% |
| dfxtp_1 | capacitance | 31.3% / 36.1% | 8.6% / 11.5% |
| dfxtp_1 | delay | 27.9% / 57.8% | 17.9% / 36.6% |
| dfxtp_1 | transition | 19.7% / 35.8% | 30.7% / 40.6% |
| inv_1 | capacitance | 9.0% / 9.0% | 6.9% / 6.9% |
| inv_1 | delay | 14.3% / 1190.4% | 26.1% / 1697.8% |
| inv_1 | internal_power | 90.3% / 430.4% | 87.6% / 190.2% |
| inv_1 | internal_power, shipped convention | 7.5% / 704.8% | 1.7% / 464.5% |
| inv_1 | transition | 11.0% / 53.9% | 8.2% / 65.7% |
| inv_4 | capacitance | 7.3% / 7.3% | 8.0% / 8.0% |
| inv_4 | delay | 12.4% / 13052.1% | 15.8% / 20015.7% |
| inv_4 | internal_power | 79.8% / 2063.2% | 80.1% / 2439.3% |
| inv_4 | internal_power, shipped convention | 5.8% / 34772.6% | 1.7% / 35148.7% |
| inv_4 | transition | 9.9% / 27.2% | 9.1% / 37.7% |
| mux2_1 | capacitance | 39.3% / 43.1% | 12.4% / 12.4% |
| mux2_1 | delay | 11.6% / 119.9% | 18.1% / 660.5% |
| mux2_1 | internal_power | 90.1% / 667.8% | 97.6% / 958.0% |
| mux2_1 | internal_power, shipped convention | 14.8% / 159.2% | 10.4% / 439.0% |
| mux2_1 | transition | 18.0% / 45.9% | 19.4% / 47.5% |
| nand2_1 | capacitance | 10.6% / 11.4% | 7.4% / 8.6% |
| nand2_1 | delay | 13.7% / 202.6% | 22.2% / 381.6% |
| nand2_1 | internal_power | 93.3% / 1001.3% | 96.6% / 419.8% |
| nand2_1 | internal_power, shipped convention | 11.8% / 2269.3% | 19.0% / 1689.6% |
| nand2_1 | transition | 12.6% / 43.3% | 17.6% / 61.8% |
| nor2_1 | capacitance | 12.0% / 12.7% | 6.3% / 7.6% |
| nor2_1 | delay | 14.0% / 237.1% | 24.7% / 668.1% |
| nor2_1 | internal_power | 90.1% / 5735.7% | 88.0% / 2091.5% |
| nor2_1 | internal_power, shipped convention | 8.6% / 8782.6% | 15.7% / 6617.8% |
| nor2_1 | transition | 10.6% / 43.9% | 12.1% / 45.8% |

## Internal power: the shipped tables' convention, measured

Lucor's `internal_power` is the supply energy of the edge less the load's C VDD^2 on a rising output and the supply energy on a falling one (STA adds 1/2 C VDD^2 per transition as switching power). The shipped tables move with the load: the least-squares slope of the shipped energy on the load at the fastest input, in units of VDD^2, is +0.496 (+0.494..+0.497 over the cells' arcs) for `rise_power` and -0.499 (-0.500..-0.495) for `fall_power`: the shipped tables take half the load's C VDD^2 off each edge, so the rising output keeps +1/2 C VDD^2 that Lucor's does not and the falling one carries -1/2 C VDD^2 (the sum over a rise and a fall is the same in both conventions). The rows `internal_power, shipped convention` above move ours by that half before comparing.

## dfxtp_1 setup and hold at tt (push-out definition, the shipped tables' own)

Setup and hold by the shipped definition: the data offset at which C->Q has degraded by the shipped `violation_delay_degrade_pct` (lucor.characterise.sequential.pushout), at the shipped index points. Median |ours - shipped|: extracted RC 14.0 ps, schematic 42.2 ps.

| source | timing_type | table | clock slew | data slew | shipped (ns) | ours (ns) | diff_ps |
|---|---|---|---|---|---|---|---|
| schematic | setup_rising | rise_constraint | 0.01 | 0.01 | 0.05083 | 0.03278 | -18.1 |
| schematic | setup_rising | rise_constraint | 0.01 | 0.5 | 0.165 | 0.1154 | -49.6 |
| schematic | setup_rising | rise_constraint | 0.01 | 1.5 | 0.2435 | 0.1384 | -105.1 |
| schematic | setup_rising | rise_constraint | 0.5 | 0.01 | -0.01813 | 0.008482 | +26.6 |
| schematic | setup_rising | rise_constraint | 0.5 | 0.5 | 0.08379 | 0.07499 | -8.8 |
| schematic | setup_rising | rise_constraint | 0.5 | 1.5 | 0.1477 | 0.08675 | -60.9 |
| schematic | setup_rising | rise_constraint | 1.5 | 0.01 | -0.0454 | 0.04276 | +88.2 |
| schematic | setup_rising | rise_constraint | 1.5 | 0.5 | 0.05042 | 0.1047 | +54.2 |
| schematic | setup_rising | rise_constraint | 1.5 | 1.5 | 0.1106 | 0.1134 | +2.8 |
| schematic | setup_rising | fall_constraint | 0.01 | 0.01 | 0.1033 | 0.07995 | -23.4 |
| schematic | setup_rising | fall_constraint | 0.01 | 0.5 | 0.3188 | 0.2838 | -35.0 |
| schematic | setup_rising | fall_constraint | 0.01 | 1.5 | 0.6207 | 0.5432 | -77.5 |
| schematic | setup_rising | fall_constraint | 0.5 | 0.01 | -0.01081 | 0.01299 | +23.8 |
| schematic | setup_rising | fall_constraint | 0.5 | 0.5 | 0.1998 | 0.2136 | +13.8 |
| schematic | setup_rising | fall_constraint | 0.5 | 1.5 | 0.498 | 0.4783 | -19.7 |
| schematic | setup_rising | fall_constraint | 1.5 | 0.01 | -0.09667 | 0.002092 | +98.8 |
| schematic | setup_rising | fall_constraint | 1.5 | 0.5 | 0.109 | 0.2006 | +91.5 |
| schematic | setup_rising | fall_constraint | 1.5 | 1.5 | 0.4036 | 0.4655 | +61.9 |
| schematic | hold_rising | rise_constraint | 0.01 | 0.01 | -0.02852 | -0.02105 | +7.5 |
| schematic | hold_rising | rise_constraint | 0.01 | 0.5 | -0.1317 | -0.08979 | +41.9 |
| schematic | hold_rising | rise_constraint | 0.01 | 1.5 | -0.1858 | -0.09198 | +93.8 |
| schematic | hold_rising | rise_constraint | 0.5 | 0.01 | 0.03556 | -0.003741 | -39.3 |
| schematic | hold_rising | rise_constraint | 0.5 | 0.5 | -0.06026 | -0.06436 | -4.1 |
| schematic | hold_rising | rise_constraint | 0.5 | 1.5 | -0.1144 | -0.06711 | +47.3 |
| schematic | hold_rising | rise_constraint | 1.5 | 0.01 | 0.05794 | -0.04347 | -101.4 |
| schematic | hold_rising | rise_constraint | 1.5 | 0.5 | -0.03543 | -0.1019 | -66.4 |
| schematic | hold_rising | rise_constraint | 1.5 | 1.5 | -0.08955 | -0.1048 | -15.3 |
| schematic | hold_rising | fall_constraint | 0.01 | 0.01 | -0.04683 | -0.04417 | +2.7 |
| schematic | hold_rising | fall_constraint | 0.01 | 0.5 | -0.2513 | -0.2367 | +14.6 |
| schematic | hold_rising | fall_constraint | 0.01 | 1.5 | -0.5178 | -0.4686 | +49.2 |
| schematic | hold_rising | fall_constraint | 0.5 | 0.01 | 0.06364 | 0.02117 | -42.5 |
| schematic | hold_rising | fall_constraint | 0.5 | 0.5 | -0.1408 | -0.1724 | -31.6 |
| schematic | hold_rising | fall_constraint | 0.5 | 1.5 | -0.4147 | -0.4209 | -6.2 |
| schematic | hold_rising | fall_constraint | 1.5 | 0.01 | 0.1409 | 0.03056 | -110.4 |
| schematic | hold_rising | fall_constraint | 1.5 | 0.5 | -0.05985 | -0.1612 | -101.3 |
| schematic | hold_rising | fall_constraint | 1.5 | 1.5 | -0.3349 | -0.4121 | -77.2 |
| extracted RC | setup_rising | rise_constraint | 0.01 | 0.01 | 0.05083 | 0.06914 | +18.3 |
| extracted RC | setup_rising | rise_constraint | 0.01 | 0.5 | 0.165 | 0.1807 | +15.7 |
| extracted RC | setup_rising | rise_constraint | 0.01 | 1.5 | 0.2435 | 0.2525 | +9.0 |
| extracted RC | setup_rising | rise_constraint | 0.5 | 0.01 | -0.01813 | 0.000606 | +18.7 |
| extracted RC | setup_rising | rise_constraint | 0.5 | 0.5 | 0.08379 | 0.09927 | +15.5 |
| extracted RC | setup_rising | rise_constraint | 0.5 | 1.5 | 0.1477 | 0.1554 | +7.8 |
| extracted RC | setup_rising | rise_constraint | 1.5 | 0.01 | -0.0454 | -0.005188 | +40.2 |
| extracted RC | setup_rising | rise_constraint | 1.5 | 0.5 | 0.05042 | 0.08793 | +37.5 |
| extracted RC | setup_rising | rise_constraint | 1.5 | 1.5 | 0.1106 | 0.1379 | +27.3 |
| extracted RC | setup_rising | fall_constraint | 0.01 | 0.01 | 0.1033 | 0.1035 | +0.1 |
| extracted RC | setup_rising | fall_constraint | 0.01 | 0.5 | 0.3188 | 0.3255 | +6.7 |
| extracted RC | setup_rising | fall_constraint | 0.01 | 1.5 | 0.6207 | 0.6577 | +37.0 |
| extracted RC | setup_rising | fall_constraint | 0.5 | 0.01 | -0.01081 | -0.004392 | +6.4 |
| extracted RC | setup_rising | fall_constraint | 0.5 | 0.5 | 0.1998 | 0.2128 | +13.1 |
| extracted RC | setup_rising | fall_constraint | 0.5 | 1.5 | 0.498 | 0.5404 | +42.4 |
| extracted RC | setup_rising | fall_constraint | 1.5 | 0.01 | -0.09667 | -0.07609 | +20.6 |
| extracted RC | setup_rising | fall_constraint | 1.5 | 0.5 | 0.109 | 0.14 | +31.0 |
| extracted RC | setup_rising | fall_constraint | 1.5 | 1.5 | 0.4036 | 0.4631 | +59.5 |
| extracted RC | hold_rising | rise_constraint | 0.01 | 0.01 | -0.02852 | -0.03305 | -4.5 |
| extracted RC | hold_rising | rise_constraint | 0.01 | 0.5 | -0.1317 | -0.1292 | +2.4 |
| extracted RC | hold_rising | rise_constraint | 0.01 | 1.5 | -0.1858 | -0.1695 | +16.3 |
| extracted RC | hold_rising | rise_constraint | 0.5 | 0.01 | 0.03556 | 0.0218 | -13.8 |
| extracted RC | hold_rising | rise_constraint | 0.5 | 0.5 | -0.06026 | -0.06823 | -8.0 |
| extracted RC | hold_rising | rise_constraint | 0.5 | 1.5 | -0.1144 | -0.1071 | +7.2 |
| extracted RC | hold_rising | rise_constraint | 1.5 | 0.01 | 0.05794 | 0.02221 | -35.7 |
| extracted RC | hold_rising | rise_constraint | 1.5 | 0.5 | -0.03543 | -0.06565 | -30.2 |
| extracted RC | hold_rising | rise_constraint | 1.5 | 1.5 | -0.08955 | -0.1045 | -15.0 |
| extracted RC | hold_rising | fall_constraint | 0.01 | 0.01 | -0.04683 | -0.03423 | +12.6 |
| extracted RC | hold_rising | fall_constraint | 0.01 | 0.5 | -0.2513 | -0.24 | +11.3 |
| extracted RC | hold_rising | fall_constraint | 0.01 | 1.5 | -0.5178 | -0.5087 | +9.1 |
| extracted RC | hold_rising | fall_constraint | 0.5 | 0.01 | 0.06364 | 0.06988 | +6.2 |
| extracted RC | hold_rising | fall_constraint | 0.5 | 0.5 | -0.1408 | -0.1395 | +1.3 |
| extracted RC | hold_rising | fall_constraint | 0.5 | 1.5 | -0.4147 | -0.4266 | -11.9 |
| extracted RC | hold_rising | fall_constraint | 1.5 | 0.01 | 0.1409 | 0.1335 | -7.4 |
| extracted RC | hold_rising | fall_constraint | 1.5 | 0.5 | -0.05985 | -0.07405 | -14.2 |
| extracted RC | hold_rising | fall_constraint | 1.5 | 1.5 | -0.3349 | -0.3641 | -29.2 |


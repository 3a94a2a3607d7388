# The kit's laid-out cells: extracted, characterised by Lucor, vs the shipped tables

Each cell's layout (`libs.ref/sky130_fd_sc_hd/mag`, read in place) is extracted by Magic with the kit's tech file (`lucor/extract/templates/extract.tcl`) and checked by Netgen against the kit's schematic netlist with the kit's setup (a failed LVS stops the run). Lucor's engine then characterises the kit's schematic netlist and the extractions -- pins and functions from the kit's Liberty cell groups, no table taken from it -- at the shipped tables' own index points, and every value is compared with the shipped table (read in place, not copied). `make extract` writes the netlists (build/extract); `make extracted` this report.

Sources: `schematic` (the kit's netlist, no parasitics), `extracted C` (Magic's devices with junction areas, every capacitance to ground and between nets), `RC without LOD` (the same with extresist's resistances; each net's capacitance as in `extracted C`, and the models' own source/drain diffusion resistance off, `nrd=0 nrs=0`, since extresist extracts the diffusion from contact to channel), `extracted RC` (the same with each transistor's length of diffusion, `sa`/`sb`, measured on the layout: the models' stress effect, off at sa = sb = 0 in every netlist Magic or the kit writes; lucor/extract/lod.py), `RC, diffusion R twice` (tt only: `RC without LOD` with the models' diffusion resistance left on as well; it lowers the on-current 5.4 % for nfet_01v8 w=0.65 and 6.5 % for pfet_01v8_hvt w=1, measured), `RC as Magic wrote it` (tt only: extresist's capacitances as written too, which count a port net's coupling twice and ground the others' -- magic issue #550; measured on inv_1's Y: 0.3889 fF to substrate = 0.0961 fF + 0.2928 fF coupling, and the 0.2928 fF coupling kept too). ss and ff run `schematic`, `RC without LOD` and `extracted RC`.

Bound: median |timing error| (delay and transition values) <= 10 % per cell and corner for the extracted netlist (`extracted RC`), judged at every corner run (the kit's-tables gate, lucor/gates/verdict.py; a (cell, corner) over it is a left-out row of tests/unmet.toml). Groups the shipped library writes without `when` that several side states sensitise are compared with the worst state at each point.

## Verdict per cell and corner (extracted RC, median |timing error|)

| cell | tt_025C_1v80 | ss_100C_1v60 | ff_n40C_1v95 |
|---|---|---|---|
| a21oi_1 | 6.4% met | 8.4% met | 19.1% NOT met |
| buf_1 | 7.6% met | 9.0% met | 19.2% NOT met |
| dfxtp_1 | 6.2% met | 10.8% NOT met | 19.2% NOT met |
| inv_1 | 6.8% met | 6.2% met | 16.1% NOT met |
| inv_4 | 5.3% met | 9.0% met | 13.2% NOT met |
| mux2_1 | 5.9% met | 9.2% met | 17.5% NOT met |
| nand2_1 | 8.1% met | 6.8% met | 17.6% NOT met |
| nor2_1 | 6.6% met | 7.0% met | 16.4% NOT met |

## Median |timing error| at tt, per cell (worst in brackets)

| cell | schematic | extracted C | RC without LOD | extracted RC | RC, diffusion R twice | RC as Magic wrote it | bound 10 % |
|---|---|---|---|---|---|---|---|
| a21oi_1 | 6.5% (1593.1%) | 6.1% (373.1%) | 7.1% (241.4%) | 6.4% (751.5%) | 14.7% (181.7%) | 17.9% (203.9%) | met |
| buf_1 | 12.1% (51.2%) | 10.0% (19.5%) | 11.1% (22.4%) | 7.6% (25.3%) | 16.5% (32.2%) | 13.5% (41.0%) | met |
| dfxtp_1 | 24.8% (49.4%) | 5.4% (15.5%) | 8.7% (20.5%) | 6.2% (17.7%) | 14.9% (28.0%) | 9.2% (30.1%) | met |
| inv_1 | 12.9% (298.0%) | 8.7% (170.6%) | 8.8% (163.9%) | 6.8% (40.0%) | 11.3% (157.6%) | 15.8% (120.9%) | met |
| inv_4 | 8.2% (580.9%) | 2.2% (80.5%) | 6.0% (106.0%) | 5.3% (695.2%) | 9.7% (166.2%) | 14.7% (418.5%) | met |
| mux2_1 | 18.5% (45.2%) | 9.4% (23.4%) | 8.4% (23.4%) | 5.9% (17.8%) | 15.5% (32.7%) | 13.8% (38.4%) | met |
| nand2_1 | 7.9% (182.6%) | 8.9% (43.5%) | 8.2% (48.8%) | 8.1% (79.1%) | 13.9% (45.4%) | 20.1% (76.1%) | met |
| nor2_1 | 10.4% (831.0%) | 8.9% (281.8%) | 7.2% (251.1%) | 6.6% (286.9%) | 11.6% (226.0%) | 17.4% (59.6%) | met |

![histograms](extracted.png)

## Extraction and LVS

| cell | devices (LVS match) | C: capacitors | C: total fF | RC: resistors | RC: total ohm | Magic's RC: total fF | Magic s | Netgen s |
|---|---|---|---|---|---|---|---|---|
| inv_1 | 2 | 15 | 1.56 | 11 | 3335 | 2.66 | 0.26 | 0.42 |
| inv_4 | 8 | 15 | 3 | 74 | 11581 | 5.94 | 0.25 | 0.43 |
| nand2_1 | 4 | 24 | 1.97 | 22 | 4913 | 3.73 | 0.28 | 0.45 |
| nor2_1 | 4 | 24 | 1.92 | 22 | 5364 | 3.55 | 0.27 | 0.44 |
| a21oi_1 | 6 | 40 | 2.59 | 31 | 8396 | 4.7 | 0.27 | 0.42 |
| mux2_1 | 12 | 57 | 5.9 | 84 | 21757 | 10.7 | 0.30 | 0.43 |
| buf_1 | 4 | 21 | 2.03 | 28 | 5883 | 3.11 | 0.26 | 0.43 |
| dfxtp_1 | 24 | 90 | 11.5 | 193 | 43633 | 18.4 | 0.30 | 0.44 |

## Where the differences come from (tt, medians over each table's points, relative to the shipped value)

| cell | table | device | capacitance | resistance | LOD | total | state | diffusion R twice | coupling C twice | device_at_heavy_load | total_at_heavy_load | total_at_light_load |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| a21oi_1 | cell_fall | -8.7% | +10.1% | +2.1% | +3.7% | +8.5% | +0.0% | +5.0% | +3.0% | +3.7% | +9.0% | +8.5% |
| a21oi_1 | cell_rise | -1.4% | +10.2% | +3.0% | -7.0% | +4.7% | +0.0% | +6.3% | +2.8% | +6.4% | +5.3% | +6.6% |
| a21oi_1 | fall_transition | -6.3% | +7.8% | +1.2% | +2.2% | +7.9% | +0.0% | +6.6% | +2.7% | +4.4% | +9.3% | +12.9% |
| a21oi_1 | rise_transition | -3.7% | +8.1% | +4.9% | -5.8% | +6.3% | +0.0% | +8.8% | +4.7% | +6.5% | +6.0% | +10.9% |
| buf_1 | cell_fall | -8.1% | +18.7% | +0.9% | -3.5% | +5.5% | +0.0% | +4.7% | -3.3% | -2.9% | +5.9% | +11.4% |
| buf_1 | cell_rise | -9.9% | +20.0% | +0.7% | -3.3% | +8.6% | +0.0% | +6.7% | -2.9% | +15.8% | +8.3% | +9.4% |
| buf_1 | fall_transition | -10.8% | +12.2% | +2.8% | +1.9% | +5.6% | +0.0% | +6.7% | -0.1% | -1.9% | +4.7% | +13.1% |
| buf_1 | rise_transition | +7.2% | +9.5% | +0.6% | -8.7% | +7.7% | +0.0% | +8.6% | +0.8% | +15.1% | +7.2% | +15.1% |
| dfxtp_1 | cell_fall | -37.8% | +43.3% | +2.4% | -0.9% | +5.7% | +0.0% | +5.8% | -9.7% | -16.9% | +5.7% | +7.1% |
| dfxtp_1 | cell_rise | -28.5% | +31.2% | -0.6% | +0.9% | +2.0% | +0.0% | +7.0% | -3.3% | +3.9% | +6.0% | +1.0% |
| dfxtp_1 | fall_transition | -15.2% | +13.7% | +6.7% | +1.8% | +7.0% | +0.0% | +6.9% | -0.0% | -5.6% | +4.2% | +17.4% |
| dfxtp_1 | rise_transition | +5.2% | +9.8% | +4.2% | -9.3% | +9.9% | +0.0% | +8.3% | +1.6% | +13.9% | +8.1% | +10.8% |
| inv_1 | cell_fall | -10.7% | +5.2% | +1.9% | +6.3% | +4.6% | +0.0% | +3.3% | +1.7% | -4.0% | +4.5% | +5.3% |
| inv_1 | cell_rise | +19.0% | +5.6% | +0.4% | -15.9% | +10.3% | +0.0% | +4.9% | +1.9% | +30.1% | +12.8% | +11.2% |
| inv_1 | fall_transition | -7.0% | +3.9% | +1.6% | +2.5% | +3.7% | +0.0% | +4.5% | +1.6% | -4.4% | +4.1% | +13.8% |
| inv_1 | rise_transition | +9.9% | +7.9% | +0.1% | -15.9% | +12.9% | +0.0% | +9.1% | +2.7% | +29.9% | +13.5% | +23.7% |
| inv_4 | cell_fall | -8.1% | +5.4% | +8.3% | +2.3% | +6.8% | +0.0% | +3.1% | +2.4% | -5.9% | +7.3% | +2.3% |
| inv_4 | cell_rise | -2.2% | +4.5% | +5.0% | -4.1% | +3.3% | +0.0% | +3.4% | +2.2% | +0.3% | +4.8% | +2.5% |
| inv_4 | fall_transition | -9.5% | +3.7% | +7.5% | +0.3% | +6.6% | +0.0% | +3.2% | +2.5% | -8.8% | +7.0% | +12.9% |
| inv_4 | rise_transition | -6.3% | +5.6% | +8.9% | -3.8% | +5.2% | +0.0% | +6.8% | +3.9% | -0.3% | +5.2% | +15.5% |
| mux2_1 | cell_fall | -21.8% | +25.0% | -2.7% | +3.0% | +2.9% | +0.6% | +7.4% | -2.0% | -13.2% | +4.3% | +3.1% |
| mux2_1 | cell_rise | -11.9% | +24.5% | -1.0% | -6.2% | +6.3% | +0.0% | +7.6% | -1.8% | +18.5% | +9.5% | +6.4% |
| mux2_1 | fall_transition | -15.1% | +23.2% | -0.6% | +3.0% | +5.5% | +0.1% | +8.2% | -1.3% | -5.0% | +4.8% | +6.7% |
| mux2_1 | rise_transition | +10.8% | +11.6% | -0.0% | -10.9% | +10.9% | +0.0% | +8.8% | +1.5% | +22.1% | +10.6% | +12.3% |
| nand2_1 | cell_fall | -3.8% | +7.5% | -1.9% | +4.7% | +8.2% | +0.0% | +6.3% | +3.5% | +5.2% | +7.6% | +11.2% |
| nand2_1 | cell_rise | +9.3% | +6.4% | +0.3% | -9.7% | +8.0% | +0.0% | +5.0% | +3.0% | +19.1% | +9.2% | +11.9% |
| nand2_1 | fall_transition | -0.4% | +6.8% | -2.9% | +3.7% | +7.3% | +0.0% | +10.0% | +3.7% | +5.9% | +7.5% | +21.2% |
| nand2_1 | rise_transition | +3.8% | +8.1% | +0.0% | -10.0% | +9.9% | +0.0% | +8.4% | +4.0% | +19.3% | +9.9% | +23.1% |
| nor2_1 | cell_fall | -9.4% | +7.9% | +2.0% | +4.8% | +6.5% | +0.0% | +3.3% | +3.2% | -0.9% | +6.6% | +5.8% |
| nor2_1 | cell_rise | +10.8% | +9.9% | -3.0% | -10.7% | +6.9% | +0.0% | +7.1% | +4.0% | +23.0% | +7.7% | +8.8% |
| nor2_1 | fall_transition | -6.0% | +5.5% | +1.8% | +2.0% | +4.8% | +0.0% | +5.0% | +2.5% | -1.0% | +6.7% | +11.7% |
| nor2_1 | rise_transition | +7.5% | +10.9% | -5.3% | -10.0% | +8.6% | +0.0% | +10.1% | +4.9% | +22.8% | +8.1% | +15.4% |

**Reading the split.** `device` is the kit's schematic netlist against the shipped table: the kit's devices and models with no layout -- no parasitics and no length of diffusion, so the models' stress effect sits at its reference (1.1..3 um of diffusion) -- plus whatever the shipped characterisation did differently. At the load-dominated point (fastest input, heaviest load) the edge is the output device's current into a load 159..519x the output net's own extracted capacitance, so the wiring weighs least there: the pull-up (`cell_rise`, `rise_transition`) sits at median +17.1% (cells -0.3%..+30.1%), the pull-down at -3.5% (-16.9%..+5.9%). `LOD` (extracted RC - RC without LOD) is the devices' length of diffusion measured on the layout (lucor/extract/lod.py): a standard cell's diffusion ends 0.26 um beside a single gate, which speeds the pfet_01v8_hvt and slows the nfet_01v8 (op, tt: +15.7 % and -5.9 % drive at sa = sb = 0.265 um); median -9.0% on the rising tables, +2.4% on the falling ones. With it the extracted netlist at the load-dominated point is +8.1% on the rise (+4.8%..+13.5%) and +6.3% on the fall (+4.1%..+9.3%): what is left of the devices against the shipped tables, the same sign on both edges and every cell; with one model set in the kit Lucor cannot split it further into the model and the shipped characterisation's method. `capacitance` (extracted C - schematic) is the layout's capacitance including the junction areas Magic writes (AD/AS/PD/PS; the kit's schematic has none): median +8.8% over cells and tables; `resistance` (RC without LOD - extracted C): +1.0%. Left uncorrected, the models' diffusion resistance on top of extresist's would add +6.7% (median over cells and tables), and extresist's capacitances as written (coupling counted twice on port nets) another +2.3% (both measured on the netlists without LOD). `state`: how much slower the worst sensitising state is than the best for groups the shipped library writes without `when` (a21oi B1, mux2). The index points contribute nothing: every value is simulated at the shipped table's own point, not interpolated.

**Across drive strengths (tt_025C_1v80).** inv_4 is 4 x inv_1's transistors (the same nfet and pfet per finger in the kit's schematics), so the devices alone make inv_1 at a load C as fast as inv_4 at 4 C (ratio 1). The ratio inv_1 / inv_4 at the fastest input (0.01 ns) and inv_1's heaviest load whose 4-fold lies in inv_4's index (0.0678883 pF), inv_4 read at 4x by bilinear interpolation (as STA reads a table):

| source | cell_rise | cell_fall | rise_transition | fall_transition |
|---|---|---|---|---|
| shipped | 0.778 | 0.979 | 0.776 | 0.960 |
| schematic | 1.000 | 1.000 | 1.000 | 1.000 |
| extracted C | 1.005 | 1.005 | 1.006 | 1.006 |
| RC without LOD | 0.927 | 0.921 | 0.920 | 0.894 |
| extracted RC | 0.833 | 0.959 | 0.832 | 0.931 |
| RC, diffusion R twice | 0.931 | 0.925 | 0.925 | 0.897 |
| RC as Magic wrote it | 0.932 | 0.926 | 0.926 | 0.897 |


## Every table kind at tt_025C_1v80: median / worst |error|

Median |timing error| (delay and transition values) per cell:

| cell | schematic | extracted C | RC without LOD | extracted RC | RC, diffusion R twice | RC as Magic wrote it |
|---|---|---|---|---|---|---|
| a21oi_1 | 6.5% | 6.1% | 7.1% | 6.4% | 14.7% | 17.9% |
| buf_1 | 12.1% | 10.0% | 11.1% | 7.6% | 16.5% | 13.5% |
| dfxtp_1 | 24.8% | 5.4% | 8.7% | 6.2% | 14.9% | 9.2% |
| inv_1 | 12.9% | 8.7% | 8.8% | 6.8% | 11.3% | 15.8% |
| inv_4 | 8.2% | 2.2% | 6.0% | 5.3% | 9.7% | 14.7% |
| mux2_1 | 18.5% | 9.4% | 8.4% | 5.9% | 15.5% | 13.8% |
| nand2_1 | 7.9% | 8.9% | 8.2% | 8.1% | 13.9% | 20.1% |
| nor2_1 | 10.4% | 8.9% | 7.2% | 6.6% | 11.6% | 17.4% |

1403 decks, 1809 s of ngspice analysis in all (1745 s simulated in the run that wrote this report, the rest from the cache).

| cell | kind | schematic | extracted C | RC without LOD | extracted RC | RC, diffusion R twice | RC as Magic wrote it |
|---|---|---|---|---|---|---|---|
| a21oi_1 | capacitance | 13.6% / 14.3% | 10.4% / 11.1% | 10.4% / 11.1% | 11.0% / 11.4% | 10.4% / 11.1% | 21.6% / 24.4% |
| a21oi_1 | delay | 6.4% / 1593.1% | 6.4% / 373.1% | 7.2% / 241.4% | 6.3% / 751.5% | 13.4% / 181.7% | 16.4% / 203.9% |
| a21oi_1 | internal_power | 86.7% / 12339.0% | 65.4% / 3117.5% | 65.4% / 3185.2% | 67.8% / 3477.4% | 65.6% / 3002.7% | 74.6% / 4560.7% |
| a21oi_1 | internal_power, shipped convention | 12.1% / 18251.4% | 21.0% / 9029.9% | 21.1% / 9097.6% | 21.2% / 9389.8% | 21.2% / 8915.1% | 27.4% / 10473.1% |
| a21oi_1 | leakage_power | 20.3% / 850.7% | 35.2% / 843.2% | 35.2% / 843.2% | 61.4% / 844.2% | 35.2% / 843.2% | 35.2% / 843.2% |
| a21oi_1 | transition | 6.5% / 34.4% | 6.0% / 13.1% | 6.9% / 18.3% | 6.4% / 15.8% | 17.1% / 28.1% | 19.9% / 44.1% |
| buf_1 | capacitance | 22.0% / 22.0% | 6.3% / 6.3% | 6.3% / 6.3% | 6.9% / 6.9% | 6.2% / 6.2% | 1.9% / 1.9% |
| buf_1 | delay | 11.2% / 51.2% | 10.3% / 17.8% | 11.4% / 17.9% | 8.1% / 25.3% | 16.4% / 25.6% | 12.2% / 25.3% |
| buf_1 | internal_power | 88.0% / 1179.9% | 85.5% / 1734.1% | 85.7% / 1721.5% | 86.0% / 1783.8% | 85.8% / 1719.5% | 84.0% / 1658.7% |
| buf_1 | internal_power, shipped convention | 19.9% / 621.0% | 3.8% / 72.9% | 3.4% / 79.3% | 2.5% / 46.1% | 3.5% / 81.4% | 1.8% / 142.2% |
| buf_1 | leakage_power | 135.8% / 135.8% | 132.9% / 132.9% | 132.9% / 132.9% | 131.8% / 131.9% | 132.9% / 132.9% | 132.9% / 132.9% |
| buf_1 | transition | 13.5% / 37.6% | 7.4% / 19.5% | 11.0% / 22.4% | 7.2% / 15.1% | 18.8% / 32.2% | 18.9% / 41.0% |
| dfxtp_1 | capacitance | 30.4% / 35.1% | 11.2% / 13.6% | 11.3% / 13.6% | 11.6% / 14.1% | 11.3% / 13.6% | 9.9% / 12.0% |
| dfxtp_1 | constraint (push-out) | 30.9% / 220.2% |  |  | 6.5% / 38.3% |  |  |
| dfxtp_1 | delay | 33.6% / 49.4% | 3.3% / 12.0% | 5.1% / 13.9% | 4.6% / 7.1% | 10.2% / 21.3% | 4.0% / 20.4% |
| dfxtp_1 | leakage_power | 86.3% / 127.7% | 83.5% / 124.5% | 83.3% / 124.4% | 82.0% / 123.6% | 83.3% / 124.3% | 83.3% / 124.3% |
| dfxtp_1 | transition | 13.8% / 37.5% | 8.4% / 15.5% | 16.0% / 20.5% | 9.1% / 17.7% | 24.5% / 28.0% | 26.2% / 30.1% |
| inv_1 | capacitance | 10.7% / 10.7% | 5.2% / 5.2% | 5.2% / 5.2% | 6.5% / 6.5% | 5.2% / 5.2% | 13.4% / 13.4% |
| inv_1 | delay | 16.4% / 298.0% | 18.0% / 170.6% | 18.6% / 163.9% | 7.8% / 40.0% | 21.7% / 157.6% | 22.6% / 120.9% |
| inv_1 | internal_power | 88.6% / 99.6% | 86.3% / 245.8% | 86.3% / 245.1% | 85.3% / 565.8% | 86.4% / 229.9% | 86.6% / 203.5% |
| inv_1 | internal_power, shipped convention | 6.8% / 953.0% | 1.3% / 650.3% | 1.3% / 650.9% | 1.0% / 330.2% | 1.2% / 666.2% | 3.6% / 692.5% |
| inv_1 | leakage_power | 43.7% / 73.9% | 39.5% / 74.1% | 39.4% / 74.1% | 66.3% / 73.2% | 39.4% / 74.1% | 39.4% / 74.1% |
| inv_1 | transition | 9.6% / 42.5% | 4.9% / 38.9% | 6.1% / 40.4% | 5.2% / 23.7% | 9.0% / 50.5% | 13.8% / 72.9% |
| inv_4 | capacitance | 8.7% / 8.7% | 6.5% / 6.5% | 6.6% / 6.6% | 6.9% / 6.9% | 6.6% / 6.6% | 14.4% / 14.4% |
| inv_4 | delay | 7.0% / 580.9% | 2.2% / 80.5% | 6.2% / 106.0% | 5.0% / 695.2% | 9.4% / 166.2% | 14.6% / 418.5% |
| inv_4 | internal_power | 77.2% / 108.6% | 76.2% / 120.4% | 76.3% / 116.2% | 76.0% / 127.3% | 76.3% / 113.6% | 73.5% / 109.0% |
| inv_4 | internal_power, shipped convention | 2.0% / 140.0% | 1.9% / 120.5% | 1.9% / 134.7% | 1.8% / 97.1% | 1.9% / 143.6% | 4.4% / 164.5% |
| inv_4 | leakage_power | 44.3% / 47.1% | 46.1% / 46.1% | 47.1% / 48.8% | 55.1% / 64.0% | 47.1% / 48.8% | 47.1% / 48.8% |
| inv_4 | transition | 9.0% / 36.8% | 2.1% / 9.6% | 5.9% / 19.5% | 5.6% / 15.5% | 10.0% / 28.0% | 15.2% / 54.6% |
| mux2_1 | capacitance | 38.7% / 42.1% | 15.6% / 16.2% | 15.6% / 16.2% | 15.5% / 16.1% | 15.6% / 16.2% | 33.5% / 41.5% |
| mux2_1 | delay | 18.4% / 45.2% | 6.1% / 22.1% | 5.8% / 21.8% | 4.1% / 11.5% | 9.9% / 29.9% | 8.5% / 29.7% |
| mux2_1 | internal_power | 88.2% / 3167.1% | 92.6% / 5304.2% | 92.8% / 5294.0% | 92.7% / 5317.3% | 92.9% / 5291.6% | 92.6% / 5085.5% |
| mux2_1 | internal_power, shipped convention | 13.3% / 1100.1% | 9.1% / 2268.0% | 9.9% / 2257.8% | 9.0% / 2281.0% | 9.8% / 2255.3% | 8.8% / 2049.3% |
| mux2_1 | leakage_power | 170.8% / 885.4% | 167.5% / 879.7% | 167.5% / 879.5% | 162.3% / 872.3% | 167.5% / 879.5% | 167.5% / 879.5% |
| mux2_1 | transition | 18.6% / 35.2% | 10.9% / 23.4% | 10.3% / 23.4% | 10.2% / 17.8% | 17.7% / 32.7% | 18.1% / 38.4% |
| nand2_1 | capacitance | 12.2% / 13.3% | 5.7% / 7.3% | 5.7% / 7.3% | 6.4% / 8.0% | 5.7% / 7.3% | 16.0% / 17.3% |
| nand2_1 | delay | 8.6% / 182.6% | 10.6% / 43.5% | 10.8% / 48.8% | 8.1% / 79.1% | 13.6% / 34.6% | 19.9% / 47.0% |
| nand2_1 | internal_power | 92.6% / 612.0% | 96.4% / 272.2% | 96.3% / 272.6% | 96.2% / 295.5% | 96.6% / 268.9% | 96.0% / 255.8% |
| nand2_1 | internal_power, shipped convention | 14.1% / 1295.8% | 26.3% / 956.0% | 26.3% / 956.4% | 26.7% / 979.3% | 26.3% / 952.7% | 29.0% / 939.6% |
| nand2_1 | leakage_power | 26.0% / 96.4% | 30.0% / 40.3% | 30.4% / 42.7% | 61.6% / 69.3% | 30.2% / 42.7% | 30.2% / 42.7% |
| nand2_1 | transition | 7.3% / 27.9% | 8.6% / 34.7% | 7.6% / 35.4% | 8.0% / 24.8% | 14.2% / 45.4% | 20.7% / 76.1% |
| nor2_1 | capacitance | 13.5% / 14.4% | 4.8% / 6.2% | 4.8% / 6.3% | 5.6% / 7.0% | 4.8% / 6.3% | 15.4% / 16.8% |
| nor2_1 | delay | 10.7% / 831.0% | 15.0% / 281.8% | 13.7% / 251.1% | 6.7% / 286.9% | 17.1% / 226.0% | 17.7% / 46.8% |
| nor2_1 | internal_power | 87.7% / 1806.4% | 84.2% / 860.2% | 84.2% / 867.8% | 83.9% / 1027.8% | 84.0% / 855.9% | 82.5% / 815.4% |
| nor2_1 | internal_power, shipped convention | 9.4% / 7863.9% | 19.1% / 6082.6% | 19.2% / 6075.0% | 21.8% / 5915.0% | 19.1% / 6086.9% | 27.0% / 6127.4% |
| nor2_1 | leakage_power | 64.9% / 797.5% | 65.9% / 790.2% | 65.9% / 790.3% | 76.6% / 791.4% | 65.9% / 790.3% | 65.9% / 790.2% |
| nor2_1 | transition | 9.5% / 37.5% | 5.7% / 31.0% | 5.4% / 25.6% | 6.6% / 15.9% | 11.0% / 37.0% | 16.8% / 59.6% |

## Every table kind at ss_100C_1v60: median / worst |error|

Median |timing error| (delay and transition values) per cell:

| cell | schematic | extracted RC |
|---|---|---|
| a21oi_1 | 19.0% | 8.4% |
| buf_1 | 21.2% | 9.0% |
| dfxtp_1 | 35.5% | 10.8% |
| inv_1 | 19.2% | 6.2% |
| inv_4 | 18.1% | 9.0% |
| mux2_1 | 26.3% | 9.2% |
| nand2_1 | 18.3% | 6.8% |
| nor2_1 | 16.6% | 7.0% |

98 decks, 974 s of ngspice analysis in all (974 s simulated in the run that wrote this report, the rest from the cache).

| cell | kind | schematic | extracted RC |
|---|---|---|---|
| a21oi_1 | capacitance | 16.1% / 16.8% | 8.4% / 8.8% |
| a21oi_1 | delay | 20.7% / 122.6% | 9.8% / 61.8% |
| a21oi_1 | internal_power | 91.2% / 8693.0% | 87.0% / 53653.0% |
| a21oi_1 | internal_power, shipped convention | 7.5% / 104624.9% | 20.5% / 57564.9% |
| a21oi_1 | leakage_power | 99.9% / 100.0% | 99.6% / 99.8% |
| a21oi_1 | transition | 16.4% / 49.4% | 7.5% / 18.3% |
| buf_1 | capacitance | 22.6% / 22.6% | 6.9% / 6.9% |
| buf_1 | delay | 20.3% / 70.1% | 9.7% / 30.1% |
| buf_1 | internal_power | 90.3% / 285.3% | 93.0% / 371.4% |
| buf_1 | internal_power, shipped convention | 10.8% / 83.1% | 2.5% / 30.8% |
| buf_1 | leakage_power | 99.9% / 99.9% | 99.8% / 99.8% |
| buf_1 | transition | 22.2% / 50.2% | 7.2% / 16.8% |
| dfxtp_1 | capacitance | 28.1% / 33.8% | 17.0% / 20.9% |
| dfxtp_1 | delay | 43.7% / 56.2% | 12.8% / 18.6% |
| dfxtp_1 | leakage_power | 99.9% / 99.9% | 99.8% / 99.8% |
| dfxtp_1 | transition | 24.4% / 49.6% | 7.3% / 16.4% |
| inv_1 | capacitance | 10.5% / 10.5% | 7.3% / 7.3% |
| inv_1 | delay | 20.7% / 129.3% | 11.4% / 57.5% |
| inv_1 | internal_power | 93.0% / 349.7% | 96.1% / 615.3% |
| inv_1 | internal_power, shipped convention | 2.7% / 61.6% | 1.8% / 327.2% |
| inv_1 | leakage_power | 99.4% / 100.0% | 99.4% / 99.9% |
| inv_1 | transition | 18.0% / 58.0% | 4.6% / 16.2% |
| inv_4 | capacitance | 10.7% / 10.7% | 5.0% / 5.0% |
| inv_4 | delay | 19.9% / 192.3% | 10.7% / 106.7% |
| inv_4 | internal_power | 85.6% / 2504.5% | 84.5% / 2857.1% |
| inv_4 | internal_power, shipped convention | 3.1% / 1812.9% | 3.5% / 2165.5% |
| inv_4 | leakage_power | 99.7% / 100.0% | 99.7% / 99.9% |
| inv_4 | transition | 17.0% / 51.2% | 6.9% / 12.9% |
| mux2_1 | capacitance | 38.8% / 42.9% | 16.5% / 17.2% |
| mux2_1 | delay | 28.5% / 60.0% | 10.5% / 24.4% |
| mux2_1 | internal_power | 92.5% / 303.0% | 96.0% / 456.1% |
| mux2_1 | internal_power, shipped convention | 11.7% / 91.2% | 6.6% / 238.4% |
| mux2_1 | leakage_power | 99.9% / 100.0% | 99.8% / 99.9% |
| mux2_1 | transition | 23.1% / 51.1% | 5.5% / 18.1% |
| nand2_1 | capacitance | 14.5% / 15.6% | 4.2% / 5.8% |
| nand2_1 | delay | 21.6% / 107.7% | 13.9% / 49.2% |
| nand2_1 | internal_power | 95.6% / 2134.3% | 97.6% / 674.9% |
| nand2_1 | internal_power, shipped convention | 12.1% / 5619.4% | 18.9% / 4160.0% |
| nand2_1 | leakage_power | 99.2% / 100.0% | 98.9% / 99.9% |
| nand2_1 | transition | 15.2% / 49.1% | 6.1% / 20.9% |
| nor2_1 | capacitance | 15.7% / 16.7% | 3.4% / 5.0% |
| nor2_1 | delay | 18.4% / 124.3% | 11.0% / 59.7% |
| nor2_1 | internal_power | 92.7% / 1346.2% | 90.5% / 487.1% |
| nor2_1 | internal_power, shipped convention | 6.3% / 1973.0% | 15.6% / 983.1% |
| nor2_1 | leakage_power | 99.9% / 100.0% | 99.6% / 99.9% |
| nor2_1 | transition | 13.3% / 50.7% | 6.3% / 15.9% |

### What the difference is made of at ss_100C_1v60 (medians over each table's points, relative to the shipped value)

| cell | table | device | layout (C, R, LOD) | total | state | device_at_heavy_load | total_at_heavy_load | total_at_light_load |
|---|---|---|---|---|---|---|---|---|
| a21oi_1 | cell_fall | -28.1% | +11.7% | -17.6% | +0.0% | -21.8% | -18.4% | -19.0% |
| a21oi_1 | cell_rise | -8.1% | +1.8% | -6.9% | +0.0% | -5.6% | -8.8% | -7.5% |
| a21oi_1 | fall_transition | -21.4% | +9.2% | -11.1% | +0.0% | -21.3% | -18.1% | -15.3% |
| a21oi_1 | rise_transition | -10.7% | +4.2% | -6.7% | +0.0% | -5.2% | -8.1% | -2.3% |
| buf_1 | cell_fall | -19.5% | +9.4% | -9.3% | +0.0% | -19.6% | -13.6% | -9.3% |
| buf_1 | cell_rise | -25.7% | +13.8% | -10.1% | +0.0% | +0.3% | -7.8% | -10.5% |
| buf_1 | fall_transition | -25.0% | +11.1% | -14.0% | +0.0% | -21.0% | -16.1% | -8.3% |
| buf_1 | rise_transition | -4.9% | -1.7% | -6.6% | +0.0% | +1.0% | -6.9% | -2.8% |
| dfxtp_1 | cell_fall | -45.8% | +36.3% | -10.4% | +0.0% | -27.8% | -13.4% | -8.6% |
| dfxtp_1 | cell_rise | -41.4% | +24.7% | -15.6% | +0.0% | -7.5% | -9.6% | -18.6% |
| dfxtp_1 | fall_transition | -28.6% | +15.1% | -13.5% | +0.0% | -22.9% | -15.7% | -2.3% |
| dfxtp_1 | rise_transition | -7.1% | +0.7% | -7.0% | +0.0% | -0.6% | -7.2% | -7.9% |
| inv_1 | cell_fall | -25.1% | +11.5% | -13.8% | +0.0% | -21.3% | -13.8% | -12.6% |
| inv_1 | cell_rise | +14.9% | -13.1% | +1.8% | +0.0% | +19.7% | +1.7% | +0.2% |
| inv_1 | fall_transition | -22.7% | +7.6% | -12.0% | +0.0% | -22.6% | -15.4% | -13.7% |
| inv_1 | rise_transition | +1.2% | -0.1% | +1.9% | +0.0% | +18.9% | +2.5% | +5.0% |
| inv_4 | cell_fall | -26.9% | +11.2% | -12.3% | +0.0% | -21.2% | -12.0% | -14.4% |
| inv_4 | cell_rise | -11.6% | +2.8% | -5.6% | +0.0% | -12.4% | -10.1% | -11.6% |
| inv_4 | fall_transition | -21.7% | +10.9% | -6.2% | +0.0% | -23.4% | -12.9% | -5.0% |
| inv_4 | rise_transition | -13.8% | +6.7% | -7.6% | +0.0% | -12.2% | -9.3% | -0.7% |
| mux2_1 | cell_fall | -35.6% | +20.3% | -17.0% | +0.3% | -27.9% | -15.8% | -19.6% |
| mux2_1 | cell_rise | -21.5% | +14.4% | -7.2% | +0.0% | +3.6% | -6.4% | -6.4% |
| mux2_1 | fall_transition | -29.1% | +18.4% | -15.2% | +0.0% | -23.0% | -16.0% | -14.3% |
| mux2_1 | rise_transition | -2.9% | -2.0% | -5.0% | +0.0% | +5.8% | -5.3% | -3.6% |
| nand2_1 | cell_fall | -27.4% | +8.6% | -19.1% | +0.0% | -23.6% | -20.7% | -16.3% |
| nand2_1 | cell_rise | +2.2% | -6.2% | -3.1% | +0.0% | +2.8% | -7.1% | -3.1% |
| nand2_1 | fall_transition | -23.2% | +4.4% | -17.1% | +0.0% | -23.2% | -20.7% | -10.8% |
| nand2_1 | rise_transition | -5.7% | +0.4% | -5.2% | +0.0% | +2.9% | -6.2% | +4.8% |
| nor2_1 | cell_fall | -25.9% | +11.7% | -13.4% | +0.0% | -19.3% | -13.4% | -13.4% |
| nor2_1 | cell_rise | +3.5% | -8.2% | -5.6% | +0.0% | +6.6% | -7.5% | -7.2% |
| nor2_1 | fall_transition | -20.6% | +8.1% | -7.9% | +0.0% | -20.8% | -15.0% | -10.8% |
| nor2_1 | rise_transition | -3.1% | -2.0% | -5.8% | +0.0% | +6.5% | -6.7% | -1.4% |

Median signed parts over cells and tables (rising / falling tables): device -6.4% / -25.5%, layout (C, R, LOD) +0.5% / +11.2%, total -6.2% / -13.5%; at the fastest input, heaviest load: device +1.9% / -22.2%, total -7.1% / -15.5%; lightest load: total -3.3% / -13.0%.

**From tt to ss_100C_1v60** (medians over cells and tables; each table read at the fastest input both grids hold and the heaviest / lightest load both hold): the shipped value's move (ss_100C_1v60 / tt), ours, and ours over the shipped one. A ratio the schematic and the extracted netlist share is the device corner's, not the layout's (the layout is the same at both corners).

| edge | at | source | shipped_move | our_move | ratio |
|---|---|---|---|---|---|
| falling | heavy | extracted RC | 1.911 | 1.550 | 0.808 |
| falling | heavy | schematic | 1.911 | 1.545 | 0.806 |
| falling | light | extracted RC | 1.979 | 1.602 | 0.810 |
| falling | light | schematic | 1.979 | 1.543 | 0.776 |
| rising | heavy | extracted RC | 1.600 | 1.374 | 0.859 |
| rising | heavy | schematic | 1.600 | 1.387 | 0.867 |
| rising | light | extracted RC | 1.696 | 1.451 | 0.858 |
| rising | light | schematic | 1.696 | 1.434 | 0.847 |

**Across drive strengths (ss_100C_1v60).** inv_4 is 4 x inv_1's transistors (the same nfet and pfet per finger in the kit's schematics), so the devices alone make inv_1 at a load C as fast as inv_4 at 4 C (ratio 1). The ratio inv_1 / inv_4 at the fastest input (0.01 ns) and inv_1's heaviest load whose 4-fold lies in inv_4's index (0.133934 pF), inv_4 read at 4x by bilinear interpolation (as STA reads a table):

| source | cell_rise | cell_fall | rise_transition | fall_transition |
|---|---|---|---|---|
| shipped | 0.743 | 1.012 | 0.742 | 0.996 |
| schematic | 1.000 | 1.000 | 1.000 | 1.000 |
| extracted RC | 0.831 | 0.984 | 0.836 | 0.964 |


## Every table kind at ff_n40C_1v95: median / worst |error|

Median |timing error| (delay and transition values) per cell:

| cell | schematic | RC without LOD | extracted RC |
|---|---|---|---|
| a21oi_1 | 11.6% | 22.6% | 19.1% |
| buf_1 | 10.9% | 22.7% | 19.2% |
| dfxtp_1 | 25.3% | 19.6% | 19.2% |
| inv_1 | 11.8% | 22.9% | 16.1% |
| inv_4 | 10.3% | 13.6% | 13.2% |
| mux2_1 | 15.0% | 18.7% | 17.5% |
| nand2_1 | 13.5% | 19.6% | 17.6% |
| nor2_1 | 12.1% | 21.1% | 16.4% |

123 decks, 786 s of ngspice analysis in all (786 s simulated in the run that wrote this report, the rest from the cache).

| cell | kind | schematic | RC without LOD | extracted RC |
|---|---|---|---|---|
| a21oi_1 | capacitance | 12.3% / 12.5% | 10.0% / 12.3% | 10.5% / 12.6% |
| a21oi_1 | delay | 12.3% / 5673.0% | 24.3% / 10738.5% | 19.3% / 12770.0% |
| a21oi_1 | internal_power | 88.5% / 1726.6% | 82.7% / 1012.6% | 82.4% / 1057.8% |
| a21oi_1 | internal_power, shipped convention | 14.8% / 3319.9% | 24.3% / 2095.9% | 25.3% / 2061.5% |
| a21oi_1 | transition | 10.6% / 69.5% | 18.1% / 160.2% | 18.9% / 144.6% |
| buf_1 | capacitance | 22.6% / 22.6% | 4.9% / 4.9% | 5.4% / 5.4% |
| buf_1 | delay | 8.2% / 368.9% | 24.0% / 813.0% | 20.3% / 1040.6% |
| buf_1 | internal_power | 86.8% / 29180.6% | 89.2% / 40725.5% | 89.1% / 41849.2% |
| buf_1 | internal_power, shipped convention | 17.5% / 18184.8% | 5.3% / 6639.8% | 5.7% / 5516.1% |
| buf_1 | transition | 13.4% / 29.4% | 19.8% / 36.9% | 17.1% / 28.6% |
| dfxtp_1 | capacitance | 31.3% / 36.1% | 8.6% / 11.5% | 9.0% / 12.0% |
| dfxtp_1 | delay | 27.9% / 57.8% | 17.9% / 36.6% | 16.7% / 33.7% |
| dfxtp_1 | transition | 19.7% / 35.8% | 30.7% / 40.6% | 25.4% / 29.6% |
| inv_1 | capacitance | 9.0% / 9.0% | 6.9% / 6.9% | 8.1% / 8.1% |
| inv_1 | delay | 14.3% / 1190.4% | 26.1% / 1697.8% | 17.3% / 3963.0% |
| inv_1 | internal_power | 90.3% / 430.4% | 87.6% / 190.2% | 87.1% / 141.3% |
| inv_1 | internal_power, shipped convention | 7.5% / 704.8% | 1.7% / 464.5% | 1.9% / 408.9% |
| inv_1 | transition | 11.0% / 53.9% | 8.2% / 65.7% | 11.0% / 46.1% |
| inv_4 | capacitance | 7.3% / 7.3% | 8.0% / 8.0% | 8.3% / 8.3% |
| inv_4 | delay | 12.4% / 13052.1% | 15.8% / 20015.7% | 16.0% / 24290.6% |
| inv_4 | internal_power | 79.8% / 2063.8% | 80.1% / 2439.8% | 79.9% / 845.4% |
| inv_4 | internal_power, shipped convention | 5.8% / 34773.3% | 1.7% / 35149.2% | 1.7% / 33554.9% |
| inv_4 | transition | 9.9% / 27.2% | 9.1% / 37.7% | 10.5% / 33.1% |
| mux2_1 | capacitance | 39.3% / 43.1% | 12.3% / 12.4% | 12.3% / 12.4% |
| mux2_1 | delay | 11.6% / 119.9% | 18.1% / 660.5% | 17.0% / 550.6% |
| mux2_1 | internal_power | 90.1% / 667.5% | 97.4% / 957.5% | 97.5% / 964.4% |
| mux2_1 | internal_power, shipped convention | 14.7% / 159.6% | 10.6% / 438.6% | 10.2% / 445.4% |
| mux2_1 | transition | 18.0% / 45.9% | 19.4% / 47.5% | 20.1% / 38.8% |
| nand2_1 | capacitance | 10.6% / 11.5% | 7.3% / 8.6% | 8.0% / 9.3% |
| nand2_1 | delay | 13.7% / 202.6% | 22.2% / 381.6% | 19.1% / 579.6% |
| nand2_1 | internal_power | 93.3% / 1001.4% | 96.6% / 419.8% | 95.1% / 458.6% |
| nand2_1 | internal_power, shipped convention | 11.6% / 2269.4% | 18.9% / 1689.6% | 19.1% / 1726.6% |
| nand2_1 | transition | 12.6% / 43.3% | 17.6% / 61.8% | 16.3% / 49.3% |
| nor2_1 | capacitance | 12.0% / 12.8% | 6.2% / 7.6% | 7.0% / 8.3% |
| nor2_1 | delay | 14.0% / 237.1% | 24.7% / 668.1% | 19.6% / 973.5% |
| nor2_1 | internal_power | 90.1% / 5735.9% | 88.3% / 2076.6% | 87.5% / 2571.5% |
| nor2_1 | internal_power, shipped convention | 8.6% / 8782.8% | 15.7% / 6632.7% | 16.0% / 6137.8% |
| nor2_1 | transition | 10.6% / 43.9% | 12.1% / 45.8% | 13.7% / 34.2% |

### What the difference is made of at ff_n40C_1v95 (medians over each table's points, relative to the shipped value)

| cell | table | device | capacitance + resistance | LOD | total | state | device_at_heavy_load | total_at_heavy_load | total_at_light_load |
|---|---|---|---|---|---|---|---|---|---|
| a21oi_1 | cell_fall | +4.6% | +11.8% | +3.3% | +16.4% | +0.0% | +10.8% | +15.0% | +14.8% |
| a21oi_1 | cell_rise | +14.2% | +14.1% | -8.0% | +19.4% | +0.0% | +24.8% | +20.7% | +22.4% |
| a21oi_1 | fall_transition | -0.0% | +11.6% | +1.6% | +13.2% | +0.0% | +12.4% | +16.5% | +21.2% |
| a21oi_1 | rise_transition | +19.9% | +13.9% | -6.4% | +21.7% | +0.0% | +25.5% | +20.8% | +27.8% |
| buf_1 | cell_fall | -4.3% | +17.9% | -3.9% | +10.6% | +0.0% | -0.4% | +8.2% | +26.7% |
| buf_1 | cell_rise | +18.1% | +16.3% | -5.2% | +22.3% | +0.0% | +29.9% | +21.3% | +19.1% |
| buf_1 | fall_transition | -5.3% | +15.9% | +1.3% | +10.9% | +0.0% | +2.0% | +9.0% | +23.9% |
| buf_1 | rise_transition | +21.7% | +9.2% | -9.5% | +20.4% | +0.0% | +28.4% | +19.6% | +28.6% |
| dfxtp_1 | cell_fall | -31.7% | +49.8% | -0.5% | +16.3% | +0.0% | -10.9% | +9.8% | +17.2% |
| dfxtp_1 | cell_rise | -18.2% | +34.7% | +0.5% | +19.3% | +0.0% | +28.3% | +27.0% | +12.3% |
| dfxtp_1 | fall_transition | -10.5% | +21.3% | +1.0% | +11.7% | +0.0% | -3.4% | +7.2% | +27.9% |
| dfxtp_1 | rise_transition | +26.9% | +13.3% | -11.0% | +28.6% | +0.0% | +35.1% | +27.8% | +25.3% |
| inv_1 | cell_fall | -0.7% | +5.3% | +5.7% | +11.7% | +0.0% | -1.4% | +6.8% | +12.7% |
| inv_1 | cell_rise | +23.3% | +5.8% | -17.3% | +18.3% | +0.0% | +55.0% | +35.6% | +27.3% |
| inv_1 | fall_transition | -4.4% | +5.1% | +1.6% | +4.1% | +0.0% | -1.4% | +6.9% | +10.5% |
| inv_1 | rise_transition | +26.4% | +8.1% | -17.6% | +31.3% | +0.0% | +53.6% | +34.3% | +46.1% |
| inv_4 | cell_fall | -6.4% | +14.1% | +2.0% | +11.0% | +0.0% | -6.7% | +9.2% | +10.7% |
| inv_4 | cell_rise | +1.2% | +10.5% | -4.5% | +10.2% | +0.0% | +20.5% | +25.3% | +15.9% |
| inv_4 | fall_transition | -9.9% | +17.3% | +0.4% | +5.6% | +0.0% | -9.6% | +9.6% | +3.3% |
| inv_4 | rise_transition | +7.9% | +12.9% | -2.9% | +20.0% | +0.0% | +18.3% | +24.1% | +33.1% |
| mux2_1 | cell_fall | -7.4% | +21.2% | +3.1% | +13.6% | +0.5% | -6.3% | +9.7% | +24.5% |
| mux2_1 | cell_rise | +9.9% | +22.5% | -8.6% | +24.4% | +0.0% | +43.5% | +31.6% | +12.6% |
| mux2_1 | fall_transition | -12.9% | +19.4% | +2.5% | +7.4% | +0.0% | -3.3% | +7.0% | +16.3% |
| mux2_1 | rise_transition | +35.9% | +10.2% | -13.6% | +31.6% | +0.0% | +45.1% | +31.4% | +33.5% |
| nand2_1 | cell_fall | +11.8% | +2.1% | +4.4% | +17.2% | +0.0% | +14.0% | +14.4% | +20.1% |
| nand2_1 | cell_rise | +16.0% | +6.5% | -10.5% | +18.3% | +0.0% | +43.5% | +32.3% | +30.6% |
| nand2_1 | fall_transition | +2.6% | +3.1% | +2.3% | +11.5% | +0.0% | +16.0% | +15.3% | +29.3% |
| nand2_1 | rise_transition | +22.4% | +8.4% | -11.3% | +30.4% | +0.0% | +42.9% | +31.7% | +45.5% |
| nor2_1 | cell_fall | +1.1% | +7.1% | +3.9% | +12.1% | +0.0% | +1.3% | +8.6% | +11.1% |
| nor2_1 | cell_rise | +18.7% | +5.6% | -11.7% | +19.0% | +0.0% | +43.8% | +25.6% | +25.7% |
| nor2_1 | fall_transition | -4.5% | +7.4% | +1.7% | +3.7% | +0.0% | +1.5% | +9.0% | +13.2% |
| nor2_1 | rise_transition | +22.5% | +5.9% | -11.6% | +25.3% | +0.0% | +43.7% | +25.6% | +33.3% |

Median signed parts over cells and tables (rising / falling tables): device +19.3% / -4.5%, capacitance + resistance +10.4% / +12.9%, LOD -10.0% / +1.9%, total +21.0% / +11.6%; at the fastest input, heaviest load: device +39.0% / -0.9%, total +26.3% / +9.1%; lightest load: total +27.5% / +16.7%. Median |timing error| without -> with LOD: a21oi_1 22.6% -> 19.1%, buf_1 22.7% -> 19.2%, dfxtp_1 19.6% -> 19.2%, inv_1 22.9% -> 16.1%, inv_4 13.6% -> 13.2%, mux2_1 18.7% -> 17.5%, nand2_1 19.6% -> 17.6%, nor2_1 21.1% -> 16.4%.

**From tt to ff_n40C_1v95** (medians over cells and tables; each table read at the fastest input both grids hold and the heaviest / lightest load both hold): the shipped value's move (ff_n40C_1v95 / tt), ours, and ours over the shipped one. A ratio the schematic and the extracted netlist share is the device corner's, not the layout's (the layout is the same at both corners).

| edge | at | source | shipped_move | our_move | ratio |
|---|---|---|---|---|---|
| falling | heavy | extracted RC | 0.685 | 0.706 | 1.029 |
| falling | heavy | schematic | 0.685 | 0.707 | 1.029 |
| falling | light | extracted RC | 0.671 | 0.705 | 1.070 |
| falling | light | schematic | 0.671 | 0.725 | 1.102 |
| rising | heavy | extracted RC | 0.748 | 0.884 | 1.184 |
| rising | heavy | schematic | 0.748 | 0.889 | 1.185 |
| rising | light | extracted RC | 0.708 | 0.802 | 1.140 |
| rising | light | schematic | 0.708 | 0.829 | 1.158 |

**Across drive strengths (ff_n40C_1v95).** inv_4 is 4 x inv_1's transistors (the same nfet and pfet per finger in the kit's schematics), so the devices alone make inv_1 at a load C as fast as inv_4 at 4 C (ratio 1). The ratio inv_1 / inv_4 at the fastest input (0.01 ns) and inv_1's heaviest load whose 4-fold lies in inv_4's index (0.0849153 pF), inv_4 read at 4x by bilinear interpolation (as STA reads a table):

| source | cell_rise | cell_fall | rise_transition | fall_transition |
|---|---|---|---|---|
| shipped | 0.777 | 0.945 | 0.770 | 0.914 |
| schematic | 1.000 | 1.000 | 1.000 | 1.000 |
| RC without LOD | 0.932 | 0.898 | 0.923 | 0.866 |
| extracted RC | 0.844 | 0.930 | 0.836 | 0.897 |


## Internal power: the shipped tables' convention, measured

Lucor's `internal_power` is the supply energy of the edge less the load's C VDD^2 on a rising output and the supply energy on a falling one (STA adds 1/2 C VDD^2 per transition as switching power). The shipped tables move with the load: the least-squares slope of the shipped energy on the load at the fastest input, in units of VDD^2, is +0.496 (+0.494..+0.497 over the cells' arcs) for `rise_power` and -0.499 (-0.500..-0.495) for `fall_power`: the shipped tables take half the load's C VDD^2 off each edge, so the rising output keeps +1/2 C VDD^2 that Lucor's does not and the falling one carries -1/2 C VDD^2 (the sum over a rise and a fall is the same in both conventions). The rows `internal_power, shipped convention` above move ours by that half before comparing.

## dfxtp_1 setup and hold at tt (push-out definition, the shipped tables' own)

Setup and hold by the shipped definition: the data offset at which C->Q has degraded by the shipped `violation_delay_degrade_pct` (lucor.characterise.sequential.pushout), at the shipped index points. Median |ours - shipped|: extracted RC 5.6 ps, schematic 42.2 ps.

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
| extracted RC | setup_rising | rise_constraint | 0.01 | 0.01 | 0.05083 | 0.0658 | +15.0 |
| extracted RC | setup_rising | rise_constraint | 0.01 | 0.5 | 0.165 | 0.1832 | +18.3 |
| extracted RC | setup_rising | rise_constraint | 0.01 | 1.5 | 0.2435 | 0.2672 | +23.8 |
| extracted RC | setup_rising | rise_constraint | 0.5 | 0.01 | -0.01813 | -0.0112 | +6.9 |
| extracted RC | setup_rising | rise_constraint | 0.5 | 0.5 | 0.08379 | 0.09245 | +8.7 |
| extracted RC | setup_rising | rise_constraint | 0.5 | 1.5 | 0.1477 | 0.1606 | +12.9 |
| extracted RC | setup_rising | rise_constraint | 1.5 | 0.01 | -0.0454 | -0.04254 | +2.9 |
| extracted RC | setup_rising | rise_constraint | 1.5 | 0.5 | 0.05042 | 0.05461 | +4.2 |
| extracted RC | setup_rising | rise_constraint | 1.5 | 1.5 | 0.1106 | 0.1145 | +3.9 |
| extracted RC | setup_rising | fall_constraint | 0.01 | 0.01 | 0.1033 | 0.1033 | -0.0 |
| extracted RC | setup_rising | fall_constraint | 0.01 | 0.5 | 0.3188 | 0.3206 | +1.9 |
| extracted RC | setup_rising | fall_constraint | 0.01 | 1.5 | 0.6207 | 0.6358 | +15.1 |
| extracted RC | setup_rising | fall_constraint | 0.5 | 0.01 | -0.01081 | -0.01189 | -1.1 |
| extracted RC | setup_rising | fall_constraint | 0.5 | 0.5 | 0.1998 | 0.2005 | +0.7 |
| extracted RC | setup_rising | fall_constraint | 0.5 | 1.5 | 0.498 | 0.511 | +13.0 |
| extracted RC | setup_rising | fall_constraint | 1.5 | 0.01 | -0.09667 | -0.1004 | -3.8 |
| extracted RC | setup_rising | fall_constraint | 1.5 | 0.5 | 0.109 | 0.11 | +1.0 |
| extracted RC | setup_rising | fall_constraint | 1.5 | 1.5 | 0.4036 | 0.416 | +12.4 |
| extracted RC | hold_rising | rise_constraint | 0.01 | 0.01 | -0.02852 | -0.03159 | -3.1 |
| extracted RC | hold_rising | rise_constraint | 0.01 | 0.5 | -0.1317 | -0.1326 | -0.9 |
| extracted RC | hold_rising | rise_constraint | 0.01 | 1.5 | -0.1858 | -0.184 | +1.8 |
| extracted RC | hold_rising | rise_constraint | 0.5 | 0.01 | 0.03556 | 0.03261 | -2.9 |
| extracted RC | hold_rising | rise_constraint | 0.5 | 0.5 | -0.06026 | -0.06272 | -2.5 |
| extracted RC | hold_rising | rise_constraint | 0.5 | 1.5 | -0.1144 | -0.1136 | +0.8 |
| extracted RC | hold_rising | rise_constraint | 1.5 | 0.01 | 0.05794 | 0.0541 | -3.8 |
| extracted RC | hold_rising | rise_constraint | 1.5 | 0.5 | -0.03543 | -0.03912 | -3.7 |
| extracted RC | hold_rising | rise_constraint | 1.5 | 1.5 | -0.08955 | -0.09015 | -0.6 |
| extracted RC | hold_rising | fall_constraint | 0.01 | 0.01 | -0.04683 | -0.03342 | +13.4 |
| extracted RC | hold_rising | fall_constraint | 0.01 | 0.5 | -0.2513 | -0.2343 | +17.0 |
| extracted RC | hold_rising | fall_constraint | 0.01 | 1.5 | -0.5178 | -0.4887 | +29.1 |
| extracted RC | hold_rising | fall_constraint | 0.5 | 0.01 | 0.06364 | 0.07577 | +12.1 |
| extracted RC | hold_rising | fall_constraint | 0.5 | 0.5 | -0.1408 | -0.1282 | +12.6 |
| extracted RC | hold_rising | fall_constraint | 0.5 | 1.5 | -0.4147 | -0.4011 | +13.5 |
| extracted RC | hold_rising | fall_constraint | 1.5 | 0.01 | 0.1409 | 0.1542 | +13.2 |
| extracted RC | hold_rising | fall_constraint | 1.5 | 0.5 | -0.05985 | -0.04827 | +11.6 |
| extracted RC | hold_rising | fall_constraint | 1.5 | 1.5 | -0.3349 | -0.3245 | +10.4 |


# Reference deck family: step and numerics study

All numbers were measured with ngspice-45 at tt_025C_1v80 (`CHECK` numerics: gear,
reltol 1e-5, abstol 1e-14, vntol 1e-8, gmin 1e-18).

Sample: every combinational arc of `lucor.cells.table.CELLS` (20 arcs: each input pin × each
sensitising side state). Each arc is run at the sample library's slew ends and centre
(0.01, 0.1225, 1.5 ns) × load ends and centre, plus slew 0.2823 at the smallest load.
That is 80 decks (one per arc and slew), 200 points and 400 delays + 400 transitions.
The flip-flop CLK->Q was run as 3 decks (3 × 3 points, 36 quantities).

Bound: a refinement may move each delay/transition by at most 0.2 % of its value, or
0.04 ps when the value is under 20 ps (`MOVE_TIMING`, `MOVE_TIMING_ABS_S`).

## Time step: tmax = 0.499 ps for every deck (`STEP_S` in deck.py)

| refinement | delays ≥ 20 ps | delays < 20 ps | transitions ≥ 20 ps | transitions < 20 ps | worst / bound |
|---|---|---|---|---|---|
| step / 2 (0.2495 ps) | 0.024 % | 0.0067 ps | 0.052 % | 0.0141 ps | 0.35 |
| step / 4 (0.12475 ps) | 0.030 % | 0.0085 ps | 0.065 % | 0.0172 ps | 0.43 |
| reltol / 10 | 0.0034 % | 0.0018 ps | 0.0095 % | 0.0046 ps | 0.12 |
| abstol, vntol / 10 | 0.0001 % | < 0.0001 ps | 0.0001 % | < 0.0001 ps | 0.00 |
| gmin 0 | < 0.0001 % | < 0.0001 ps | < 0.0001 % | < 0.0001 ps | 0.00 |

Counts: 385 delays ≥ 20 ps and 15 under 20 ps; 341 transitions ≥ 20 ps and 59 under 20 ps.
Nothing went over the bound.

Flip-flop CLK->Q (3 decks): step/2 moved values by at most 0.0067 ps (0.027 %), step/4 by at
most 0.0084 ps (0.034 %), reltol/10 by 0.0001 ps, and abstol/vntol/10 and gmin 0 by
< 0.0001 ps. The worst was 0.17 of the bound.

Rejected candidate: tmax = 0.997 ps. There, step/4 moved 28 transitions under 20 ps by up
to 0.053 ps (1.33 × the bound). Examples: aoi21 B1 fall at 5.9 ps, and buf, nor2 and mux2
fast edges. The movement scales as step², so 0.5 ps leaves a factor of about 2.3 of
margin.

The step is a prime number of femtoseconds (499 fs), so PWL corners do not fall on its
lattice. No "timestep too small" occurred in any of the 80 × 6 runs. Later, in the
project's refinement study (reports/convergence.md), abstol/10 aborted one deck (INV x1,
slew 0.01) at its stop time of 4.066666667 ns; the stop time is now rounded up to a whole
ps (4.067 ns ran), and the family passes every refinement there.

## Stop time

The stop time is the ramp start (50 ps), plus the driver waveform's full-swing time, plus
`SETTLE_S` = 4 ns. `measure.py` checks every output: it must end within 10 % VDD of a rail,
or the deck raises an error that names the deck and the instance. Over the sample
(including each arc's largest load at slew 1.5 ns), the worst output at stop time was
1.22 % VDD from its rail.

## Cost (ngspice analysis time per deck, `Result.sim_time`)

| variant | mean | median | max |
|---|---|---|---|
| chosen (0.499 ps) | 2.85 s | 2.21 s | 7.88 s |
| step / 2 | 4.96 s | 3.94 s | 13.2 s |
| step / 4 | 9.09 s | 7.21 s | 28.7 s |
| reltol / 10 | 2.95 s | 2.29 s | 9.26 s |
| abstol, vntol / 10 | 3.56 s | 2.52 s | 12.3 s |
| gmin 0 | 2.91 s | 2.27 s | 8.12 s |

Decks hold 2 instances (one load) or 6 instances (three loads × two edges). The flip-flop
CLK->Q decks have 6 instances each and took 8.9, 11.2 and 19.6 s. The whole 80-deck sample
took 38 s of wall time on 8 cores.

## One load a deck, and a first pass with a shorter settle

Every deck now holds one load: its instances are that load's input edges (a flip-flop's
CLK->Q deck: its two Q edges). A deck whose load is under 180 fF first runs with a settle of
`SETTLE_PER_F` x that load (4 ns at 180 fF, an x1 cell's largest table load at tt, where
`SETTLE_S` was measured), at least `SETTLE_MIN_S` = 0.5 ns. That first pass stands when every
output ends within `SETTLE_FRACTION` x VDD of a rail with every crossing found; otherwise the
deck runs again with `SETTLE_S` and that run stands (`run_refdecks`).

Up to the shorter stop the two runs take the same time points: the step cap (0.499 ps), not
tstop/50, bounds every step, and ngspice's first step is tstep/10 in both. Measured on a MUX2
deck (0.01 ns, 1.23 and 184.6 fF): the first 1151 of the 1154 samples written by a run with a
0.5 ns settle equal those of the 4 ns run bit for bit, and `tests/test_settle.py` checks it on
every run: a first pass that stands gives the same numbers as the full deck to the last digit,
and one made too short (2 ps) runs again in full and gives the full deck's numbers.

Splitting decks by load changes which instances share time points, so the reference values
move within the family's own step resolution. Measured on CI's tt sample (11 cells: every
arc's 6 on-grid sample points -- transitions 0, 4, 6 x the lightest and heaviest load -- and 10
off-grid points, the CLK->Q arcs' too; 1536 values), c204df0 against 4e864ba on the 8-core
machine `chip`: 962 values identical (the off-grid points, each already a deck of its
own), the others within 0.0008 ps (delays) and 0.0060 ps (transitions: INV x4's 7.4 ps fall
at 0.01 ns and its lightest load, 0.081 %), under step/2's movement above and far under the
on-grid check's 0.1 ps floor. Their ngspice time, each side on a fresh cache on 3 cores
shared with other work: 708.7 s (312 decks) -> 370.4 s (384 decks).

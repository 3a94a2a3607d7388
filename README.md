# Lucor

Lucor characterises a small sky130 cell set at transistor level with ngspice,
writes Liberty that OpenSTA and Yosys read, and measures — arc by arc, point by
point — how far those timing views are from SPICE.

## Set-up on a fresh machine (two commands)

```sh
make lib     # installs missing Python packages, characterises every cell at tt, runs the cell-level gates, writes the cells that pass (with their variation, LVF), merges
make test    # the tests (.ci/run calls this with a fresh, empty cache)
```

(`python3 -m lucor.cli lib --no-lvf` leaves the variation out: the Monte Carlo decks cost x3.2 the
nominal characterisation's ngspice time.)

`make test-fast` runs the pure, error and golden tests (no characterisation, 16-30 s by host load);
every test that needs the session's characterisation or pool is marked `slow`. The
golden tests (`tests/test_golden.py`) compare the text Lucor writes (an arc deck, a
Liberty header and cell group, `vars.tcl`) and what it parses (OpenSTA 3.1 output
saved in `tests/fixtures/opensta` by `scripts/capture_sta_fixtures.py`) with
`tests/golden/*.ok`; after an intended change, `LUCOR_GOLDEN_UPDATE=1 make test-fast`
rewrites them for review in the diff. A golden holds only what the project decides: each number
at the digits its quantity has (the writers' 6 significant digits, the digits OpenSTA printed, a
misfit under OpenSTA's single-precision floor of 0.001 ps written as `< 0.001 ps`), never a
residual at machine precision; paths, hashes, the Lucor commit and the ngspice version are
masked. `tests/test_golden_stability.py` recomputes every golden from inputs moved by one part in
1e12 up and down (each must come out unchanged) and by one part in 1e3 (each must fail), and
edits one digit of each (the comparison must see it). The kit header's own numbers are read as
they stand: its grid value 0.1224745 sits on a decimal tie of the 6-digit format (written
0.122475), which every machine reads the same.

CI time: `.ci/run` on a clean clone of main, pinned to 2 cores (`taskset -c 0,1`), an empty HOME, a
fresh cache, 8 workers (4 per usable core), on the 8-core machine `chip`, timed by `/usr/bin/time -v`.
CI runs the fixed sample of `lucor/spec.py` (What CI runs, below); `make check-all` runs every check
on everything.

| run | commit | the other six cores | tests | wall |
|---|---|---|---|---|
| idle | afa4be1 | idle | 616 passed | 4497 s (74.9 min); 7997 decks simulated afresh, 24681 s of ngspice analysis; CPU 8366 s of the 8994 s two cores give (93 %) |
| busy | afa4be1 | `make lib CORNER=ss_100C_1v60 JOBS=6` under `taskset -c 2-7`, back to back with a fresh cache (two whole passes of 37-38 min and the start of a third; its serial phases leave some of the six idle at times) | 616 passed | 4422 s (73.7 min); 7996 decks, 24438 s of ngspice analysis; CPU 8238 s (93 %) |
| idle, before the ss/ff cut | d1b20e2 | mostly idle (the fast tests on cores 4-7 for two minutes, five single-core ngspice decks) | 1 failed (`test_parse_pocv_paths_golden`: the misfit residual, above), 573 passed | 5223 s (87.0 min); 9379 decks, 29347 s of ngspice |

Where the minutes go (the idle run on afa4be1, shares of its 4497 s; set-up counts where a session
fixture is first used): the tt sample's characterisation and cell-level gates (conftest `gated`,
first used by `test_check.py`) 2773 s, 61.7 %; the ss corner (INV x1 and the enable NAND) 229 s,
5.1 %; Monte Carlo's 50 samples 216 s, 4.8 %; the 50 real-logic paths 101 s, 2.2 %; the refinement
study's CI families 98 s, 2.2 %. On d1b20e2 the ss and ff corners, with five and four cells, took
726 s and 416 s; CI now characterises there one design cell for which the list leaves each corner
out (the enable NAND at ss, with INV x1; INV x1 at ff), which took that share from 21.9 % to 6.6 %
of the run. Speed ratio of the idle run: 24681 s of ngspice over 4487 s (pytest's wall) x 8
workers, 0.69 (ngspice's own analysis time, which stretches when four processes share a core).
The same command took 2630 s on d1b20e2 and 2129 s on 0e4b63b (the same decks) on another machine
of the same kind with the other cores idle: this machine ran d1b20e2's sample 2.0 times slower, so
a figure stands only with its run. The busy run was no slower than the idle one (4422 against
4497 s, within what one machine gives from run to run). Both 2-core figures are over the
specification's 60 minutes (its hard limit is 120; the list holds the row "CI time on 2 cores").
What is left is the tt sample's own characterisation and gates, one cell of each kind at one
drive; cutting further would take cell kinds out of CI (What CI runs, below), which is not done.
`make test` ends with the ngspice time of its costliest tests; `build/test-costs.json` has every
test's ngspice and wall time.

Needs: Python 3.11, ngspice (45 tested), OpenSTA (`sta`), Yosys on PATH, and the
sky130A kit in `$PDK_ROOT`. Python packages: numpy, scipy, pandas, matplotlib,
liberty-parser, pytest (all served by PyPI; `scripts/ensure_deps.py` installs the
missing ones).

Outputs: `build/<corner>/cells/<cell>.lib` (one per cell its gates let through, with the verdict in
`build/<corner>/gates.json`: What a corner's library holds, below; `python3 -m lucor.cli lib --corner X`
writes into `build/X/cells` unless `--out` says otherwise), `build/<corner>/lucor_<corner>.lib`
(merged by make; `make lib CORNER=X` for another corner: stamp and every build file per corner).
`make lib` never writes `samples/`; `make samples` copies the merged library there (a copy of the
typical one is committed).
The merge (`lucor.cli merge --corner X`) checks every input against corner X before writing
anything: each header is the one Lucor writes for X (nom_process / nom_voltage / nom_temperature,
operating conditions, units, templates; a library name naming another corner is refused), no cell
twice (`merge a.lib a.lib` too), every number finite, every index strictly increasing; each error
names the file and line, and the output is written atomically (temporary file, then rename).
`python3 -m lucor.cli check LIB --corner X`: the same checks, then every value of LIB's cells
(tables, constraints, power, leakage, capacitances, timing_sense) against the value characterised at
its own grid point (the cached flow, cheap when warm); a hand-edited library fails, naming file,
line, cell, arc, table, index and both values. `offgrid` runs that grid check first.
`make lvf`: `make lib` at tt, ss and ff (each corner's library with its variation tables, where the corner's gates let it be offered: today tt only, What a corner's library holds) and reports/lvf-tables.md (the variation tables of every cell at every corner, a study).
Other targets, each writing `reports/<name>.md` (+ PNG): `make offgrid`, `make flipflop`, `make latch`,
`make paths`, `make resetpaths`, `make latchpaths`, `make realpaths`, `make pincap`, `make leakage`, `make ring`, `make shipped`, `make extracted` (`make extract`: the netlists), `make montecarlo`, `make lvf-check` (LVF_LIB=...), `make power`,
`make corners`, `make convergence`, `make ongrid`, `make verilog` (the Verilog cell models
`build/<corner>/lucor_<corner>.v` and their playback, `reports/verilog.md`), `make trim-audit`; `make bench`;
`make release` (refuses while
`tests/unmet.toml`, the one list of figures not yet met, holds a row)
(`python3 -m lucor.cli bench --montecarlo` also times the 100-sample Monte Carlo cold).

Simulation results are cached outside the repository in `$LUCOR_CACHE`
(default `~/.cache/lucor`), keyed by a SHA-256 of the deck text, the content of
every file it includes (the kit's model files too), the ngspice version and the
`.spiceinit` Lucor writes; the cache's own path is not part of the key (a moved cache
stays warm). A result that is not finite is an error and never cached.
`--jobs N` (make: `JOBS=N`; tests: `LUCOR_JOBS`) sets the worker count; SIGINT/SIGTERM
stop the workers and their ngspice within seconds and leave no partial file; progress
(decks done / total, cached, time left) goes to stderr: a line when decks finish (at most every
15 s) and at least every 30 s while any deck is out (`lucor/sim/progress.py`, `HEARTBEAT_S`; the
heartbeat polls every 5 s, so never 35 s without a line). Time
left: where every deck still out has a predicted cost (the LVF decks, `Deck.cost`), their predicted
ngspice seconds over the workers -- never less than the longest of them -- times what the finished
ones took per predicted second; otherwise the rate of the decks simulated so far. Both assume the
queued decks get the whole pool. The pool (`lucor/sim/pool.py`) hands the processes no more decks
than it has workers and queues the rest by level: the flip-flops' setup/hold, pulse-width and
recovery/removal searches (chains: each deck asks for the next) are urgent and start together with
the combinational arcs, whose decks go out costliest first and fill the workers the chains leave
idle. `lib` ends with each stage's wall, decks, ngspice analysis time and wall x workers / ngspice.

*`make lib` cold at tt on 8 workers*, `python3 -m lucor.cli lib --corner tt_025C_1v80 --jobs 8 --out
... <the 20 cells>` (the command `make lib` runs), each in a fresh `LUCOR_CACHE` on the 8-core machine `chip`
(ngspice's analysis time is wall-clock, so it grows with the host's load):

| stage | code | wall | ngspice analysis | wall x 8 / ngspice | decks | host |
|---|---|---|---|---|---|---|
| nominal | 5027475, 8 idle cores | 596 s | 2738 s | 1.74 | 4062 simulated | idle |
| nominal | 5027475 (`--no-lvf`, under `scripts/pool_timeline.py`) | 936.3 s | 4631.0 s | 1.62 | 4065 (4062 simulated) | shared: load 6.66 / 7.58 at start / end, up to ~15 between |
| nominal | 0c382ab (`make lib JOBS=8`, fresh clone) | 303.8 s | 1939.6 s | 1.25 | 3734 (3731 simulated) | quiet: load 1.11 at start |
| variation (LVF) | 5027475 | unfinished after 58 min: 80 decks of 16 points x 50 copies, 1329-2578 s of ngspice each; nothing printed for 22 min, a first time left of 106744 s | | | 80 | 6 shared cores |
| variation (LVF) | 0c382ab (the same run) | 1346.9 s | 10225.1 s | 1.05 | 482 simulated | quiet; 7.05 at the end |

The 0c382ab run (`make lib JOBS=8` on a clean clone, every stderr line stamped): 1651 s in all
(1656 s with the merge); its LVF decks took 0.9-107.9 s of ngspice each (median 19.3 s, 90th
percentile 39.4 s; the longest, `lucor_dfrtp_1` CLK->Q part 16/16, 107.9 s), none over two minutes,
the nominal ones at most 32.5 s; its longest silence 61 s, from the LVF stage's start to the first
heartbeat at 60 s (the heartbeat is 30 s since), every other gap <= 31 s. The two stages' decks differ from 5027475's by the cheaper
decks below (Cheaper decks, the one-edge reruns), so their Liberty is not byte-identical to it.

Where the nominal stage's wall went on 5027475 (the timeline): the workers ran ngspice processes
for 6778 s against 4631 s of analysis -- 0.51 s a deck outside the analysis, ngspice's start-up and
model parsing (~0.15 s of CPU a deck on a quiet machine: Trimmed model includes, below), inflated by
the load -- and stood idle 721 worker-s (0.16 of the analysis time): the three sequential cells ran
one after another after the combinational arcs, each a stage of short search decks ending in a tail
of a few searches still walking (their stages alone: wall x 8 / ngspice 2.23, 1.85, 2.76; 116 s of
wall with at most 4 workers busy). Since, the searches start with the arcs at the urgent level and
the trimmed model includes cut ngspice's start-up to ~0.02 s of CPU a deck; what is left of 1.25 is
not measured deck by deck (the 0c382ab run was not recorded under `scripts/pool_timeline.py`): the
parent's fits and Liberty writing, the workers' ~15-30 ms of Python a deck (trimming) and the
searches' tail are its candidates.

## What a corner's library holds (`lucor/gates/verdict.py`, `lucor/gates/run.py`)

A corner's library holds only the cells that pass their cell-level accuracy gates at that
corner. `make lib CORNER=X` characterises every cell, writes them all into a candidate library
(`build/X/gates/candidate/`, never offered) and runs the gates on their fixed seeded points:

- **off-grid**: every arc and table at 10 seeded points per edge and at one seeded point inside
  every grid interval of every load index its tables are written on (36 for a 7x7 table; a named
  fixed case besides: NOR2 x2's A->Y at 0.4443 ns / 4.286 fF), OpenSTA on the candidate
  library against the independent reference family (5 %, 1 ps under 20 ps; the output level
  after a rising input within 10 % of VDD); no point on a grid line of the arc's tables or among
  the fit's training points (checked at every run);
- **the fit's training points**: each timing table as written, read bilinearly, against SPICE
  at the grid and the fit's training points, worst within the off-grid bound (the fit's own
  figure, `Fit.t_written`; above 1 the table is not written as passing, and the best table on
  its index is named beside it);
- **on-grid**: characterisation's grid values against the reference family, the whole grid
  (delay 0.5 %, transition 1 %, 0.1 ps under 20 ps);
- **constraint vs direct transient**: every sequential constraint the reference family checks
  (`lucor/gates/constraint.py`: min_pulse_width at its load and over Q's load, recovery
  and removal at every point, the latch's setup and hold), each at written + resolution and at
  written - (resolution + 1 ps);
- **tie cell level and leakage**: each tie cell against the reference family's own tie-cell
  decks (`lucor/gates/tie.py`, `lucor/reference/tie.py`): its output's level at DC within 10 %
  of VDD of its constant; its output, loaded by the `max_capacitance` written and started at the
  opposite rail, restored with a 20-80 time within 5 % (1 ps under 20 ps) of
  `default_max_transition` and ending within 10 % of VDD of the constant; its written leakage
  within 5 % of VDD x the operating point's supply current -- where the state is below the
  operating point's resolution and written at the 1e-15 W floor (both tie cells), the
  reference's power must be under the floor too (measured at tt: level 1.8 V / 0 V, restoring
  1499.75 / 1499.80 ps, reference power 3.7e-17 / 2.5e-17 W; `tests/test_tie.py`);
- **the kit's tables**: the median against the kit's shipped table, per cell, where the kit ships
  one for that cell and corner (`lucor/gates/shipped.py`);
- **variation (LVF)**, last, on the cells the others write (`lucor/gates/variation.py`): every
  variation group of every written cell (each combinational arc, CLK->Q, the latch's GATE->Q, the
  clear arc at either clock level), its four sigma tables at the points (row, column) (1, 1),
  (3, 3), (5, 5) of the 7x7 grid -- none on a row or column the tables' plan sampled, so the
  table's value there is interpolated (`held_out_points` refuses any other) -- against a fresh
  Monte Carlo of the reference family, 4 decks of 25 copies per point and output edge (seeds
  20280101..20280104, never the tables'), inside the F band of the two samples' sigmas (50 vs
  100: 0.78..1.26). CI judges a named subset (`lucor/spec.py` `variation_groups`: INV x1's group,
  2 decks per point); a group no item judged is not written, and the header says why.

A cell with one missed item is left out whole (a missing arc would make STA treat the path
through it as unconstrained); a missed variation group keeps its nominal tables and loses its
`ocv_*` groups. The variation tables are characterised only for the cells the nominal gates
write; a left-out cell's variation is not judged and the verdict names it (`unjudged`).

Nothing is written that no gate judged:

- **Each cell's gates each judged it** (`run.expectations`, `Verdict.check_complete`): off-grid on
  every delay arc the candidate library writes for it (counted from the candidate's timing groups,
  not from the data the gate's points come from), on-grid, the constraints for a sequential cell,
  the kit's tables where the cell has a shipped pair (CI compares every pair: INV x1, NAND2 x1,
  the DFF), the tie check for a tie cell. A gate that produced nothing for a cell is a `GateError`
  naming the cell and the gate, never a pass. The merged header names, per written cell, the gates
  that judged it and their item counts.
- **Variation groups**: a group's `ocv_*` tables are written only where it has items and every
  one is inside its band (`Verdict.lvf_kept`); a group outside the run's sample, or of a cell left
  out, is not written.
- **One write, checked** (`run.check_written`): each cell file written is byte-identical to the
  candidate's file the nominal gates read, apart from the provenance comment and the `ocv_*`
  groups (the candidate is written before variation is characterised), and holds exactly one
  `ocv_sigma_*` table per quantity of each group the verdict kept; its hash goes into the verdict.
  The merge (`lucor.cli merge --gates`) refuses a verdict whose list check failed or never ran, and
  any input whose hash is not the one recorded.
- **`make lib LVF=0`** (`--no-lvf`, its own folder `build/X-nolvf`): the verdict records variation
  as not judged, the library carries no `ocv_*` group and its header says so, and the list's
  variation rows are neither stale nor new for that run (printed as standing).
- Planted bugs (patches on a copy of `lucor/`, `tests/planted/`): the on-grid gate silent on one
  cell fails the run naming it (`silent_gate.patch`); a variation group the gate never judges is
  not written (`unjudged_group.patch`); a tie cell's level just past 10 % of VDD leaves that item
  missed (`tie_level.patch`, `tests/test_tie.py`). The verdict goes to `build/X/gates.json`; the merged library's header comment names every
cell left out and every dropped variation group with its worst figure; `make libraries` writes
each corner's verdict into `reports/corners.md`. Each miss is a row of `tests/unmet.toml` (check
`left out: <gate>`, with the cell, the measured figure and the bound), and `make lib` fails unless
its misses are exactly those rows at its corner -- a left-out cell that passes again fails the run
until its rows go. Where a cell the checks' designs are built from by name is left out
(`gates.DESIGN_CELLS`: INV x1, the enable NAND, the three sequential cells), the corner is left
out whole: no library is written or offered, its design-level checks (pipelines, reset and latch
pipelines, rings, playback, Yosys maps) are not run, and the list holds one `corner left out`
row saying so. The tests build the session's library the same way on CI's sample
(`tests/conftest.py` `gated`), and `tests/test_gates.py` plants a table (a deliberate test bug,
`tests/planted/scale_one_table.patch`, applied to a copy of `lucor/`) just past and just inside
the off-grid bound on either side: past, that cell alone is left out and the run demands its row;
inside, it is written. `tests/test_planted_intervals.py` plants one corner value of INV x1's
delay and transition tables (`scale_one_interval.patch`: only the interval at that corner reads
it, and none of the 10 seeded points falls there) so that the interval's gate point lands 1 % of
the bound past or inside it on either side: past, the cell is left out by that table's interval
sample alone; inside, it is written.

Measured (`make lib CORNER=X` at ss, ff, then tt on 218901f, rc 0 each, then `make libraries`, in a
clean clone on the 8-core machine `chip`; every deck served from the cache earlier runs of the same
decks had filled; reports/corners.md has each item, the off-grid gate's figures per sample and its
cost):

| corner | written | left out (gate, worst figure) | verdict |
|---|---|---|---|
| tt_025C_1v80 | 18 of 20 (before the interval sample: 20) | NOR2 x2 (off-grid A->Y when !B cell_fall -9.98 % at 1.082 ns / 1.277 fF, 1.13 ps against the 1 ps floor, at one of 72 interval points; its 10 seeded points and the fixed case pass), NOR2 x4 (A->Y when !B rise_transition -5.07 % at one interval point); on both tables a table on the grid could pass (tablebound 0.92x, 0.38x): rows "off-grid miss a table on its grid could pass" | offered |
| ss_100C_1v60 | 11 pass (before: 16) | the DFF (the kit's tables, median 31.3 %), the enable NAND and NAND2 x1/x2/x4 (A->Y cell_rise: the fit's own figure 2.27..2.28x the bound, the best table on the best index 1.04x; off-grid -7.9 .. -12.0 %), the reset flip-flop (RESET_B->Q when !CLK fall_transition -5.79 % at an interval point), AOI21, NOR2 x1 and x2 (rise_transition -5.17 / -6.40 / -5.60 % at an interval point each, where a table on the grid could pass: 0.65..0.66x) | left out whole (the DFF, the enable NAND, the reset flip-flop) |
| ff_n40C_1v95 | 8 pass (before: 12) | every inverter drive, NOR2 at every drive and AOI21 (cell_fall: the fit's own figure 2.37..3.54x, the best table on the best index 1.01..1.32x), the reset flip-flop (recovery: C->Q +0.9982 % at recovery - (resolution + 1 ps), where it must exceed 1 %), the enable NAND and NAND2 x1/x2/x4 (cell_fall -5.19 .. -7.36 % at one interval point each, where a table on the grid could pass: 0.94..0.95x) | left out whole (INV x1, the enable NAND, the reset flip-flop) |

Over the interval points (one in every grid interval of every table), |STA - SPICE| on the cells that
pass: tt worst 0.98 of the bound (12.20 % of a value under the 1 ps floor), median 0.45 %; ss worst
0.98 of the bound, median 0.80 %; ff worst 0.90 of the bound, median 0.39 %. On every cell
checked: tt 2 of 6480 values outside, ss 135 of 13104, ff 326 of 9216. The gate's cost against
characterisation's (decks; ngspice time, cached decks as recorded): tt 1656 interval decks, 500 s
against 3734 decks, 2467 s (0.20x), the 370 seeded decks 97 s (0.04x); ss 3312, 1050 s against
4013, 2688 s (0.39x); ff 2340, 523 s against 3715, 2028 s (0.26x). An arc gets 36 interval points
for each distinct load index its four tables use (one to four).

On 218901f the variation gate judges 33 groups at tt (NOR2 x2 and x4 left out, their four groups
not judged) and keeps the same 14. The variation gate over every group at tt (`make samples`, i.e. `make lib` then the copy, on a clean
clone at 19f01ec, lucor/ at b969a36, on `chip`; the check's 444 decks first simulated by a
script running the same `run_variation` on 7 workers, 1296 s wall): 37 groups, 432 table/check
ratios of sigma, median 0.948, range 0.244..3.246, 74 outside the F band. Kept, 14 groups (INV x1,
NAND2 x1 both arcs, NAND2 x2 both, NAND2 x4 A, MUX2 five of six, the enable NAND's EN arc, the DFF's
CLK->Q, the latch's GATE->Q): 168 ratios, median 1.002, range 0.778..1.234. Dropped, 23 groups (38
items, each a row of `tests/unmet.toml`): every BUF and NOR2 drive, INV x2 and x4, AOI21's five arcs,
the reset flip-flop's three groups, the latch's D->Q, the enable NAND's A arc, MUX2 S->Y when
A0&!A1, NAND2 x4 B; over all groups the delays' ratios run low (median 0.926, 27 of 216 outside
the band, against 5 % expected of two samples of one sigma), not yet isolated.

The gates' own wall, their decks simulated afresh (nominal and variation characterisation cached):
tt 482.5 s on 2358c1c (3 workers: 2368 nominal-gate decks, 584 cached, and 84 variation-check
decks), ss 356.4 s and ff 378.4 s on 0e1cf97 (3 and 2 workers), on the 8-core machine `chip`
shared with other runs.

## What CI runs and what `make check-all` runs (`lucor/spec.py`)

`make test` (and `.ci/run`, which calls it with a fresh, empty cache) runs every check the
specification asks of CI on a fixed sample chosen by name in `lucor/spec.py` (`CI`), never by a
commit's hash or count; it prints the sample first. `make check-all` runs the same tests on
everything (`ALL`: every cell at tt, ss and ff, every pipeline length, every chosen real path,
every playback design, the whole on-grid grid at tt, every deck family of the refinement study);
`make release` refuses while `tests/unmet.toml` holds a row and otherwise runs `make check-all`.
The scope is `LUCOR_SCOPE` (`ci` or `all`; any other value is an error).

| check (tests) | CI's sample (`make test`) | `make check-all` |
|---|---|---|
| fresh characterisation, the cell-level gates, Liberty per written cell and merged (conftest `gated`, `characterised`; test_gates, test_tie, test_planted_gates) | tt: INV x1/x4, BUF x1, NAND2 x1, NOR2 x1, AOI21, MUX2, the enable NAND, TIEHI, TIELO, DFF, reset DFF, latch (13 of 20); the planted tables just past and inside the off-grid bound; the planted silent gate, unjudged variation group and tie level | every cell |
| OpenSTA reads every Liberty written, silently (test_library, test_corners, test_flipflop, test_latch, test_dfrtp, test_lvf_tables) | every file of the sample's libraries (tt, ss, ff, LVF) | every file |
| OpenSTA reads every SPEF (pipelines, reset and latch pipelines, real designs) and SDF (playback) written | those of the sample's designs | every design |
| Yosys maps with every library (test_library, test_ladder, test_corners, test_flipflop, test_latch, test_dfrtp, test_lvf_tables) | adder4, the real designs, the flip-flops and latch, each multi-input cell's own file, every corner's library offered (in CI none: ss and ff are left out whole) | the same on every cell |
| drive ladder (test_ladder) | INV x1/x4 | INV, BUF, NAND2, NOR2 x1/x2/x4 |
| off-grid, 10 seeded points per arc and edge and one in every grid interval (test_library, test_corners, test_planted_intervals) | every arc of the sample's cells at tt, ss and ff (ss: INV x1 and the enable NAND; ff: INV x1 -- the design cells that leave each corner out whole, as in `make lib`; BUF x1, NAND2 x1 and NOR2 x1 at ss and ff are check-all's) | every arc of every cell at tt, ss and ff |
| on-grid vs the reference family (test_reference, test_corners) | tt: transition rows 0, 4, 6 x loads 0, 6; ss/ff: rows 4, 6 x loads 0, 3 | tt: the whole grid; ss/ff: as CI |
| constraints vs direct transients: setup/hold, min_pulse_width, recovery/removal (test_flipflop, test_dfrtp, test_latch, test_pulse_width) | every sequential cell of the sample (all three) at tt; at ss the latch's setup, hold and pulse width and the reset flip-flop's recovery and removal at the constraint grid's centre | the same, at ss and ff |
| pipeline paths DFF -> N FO-2 INV -> DFF (test_paths, test_corners) | N = 2, 5, 10 at tt (a corner's flip-flop -- at ss 1400 of the corner's 2167 s of ngspice in CI -- and the ss and ff pipelines are check-all's) | N = 2..10 at tt; ss and ff are left out whole (What a corner's library holds): their pipelines are not run |
| reset pipelines (test_dfrtp_paths) | N = 2, 3 | N = 2..10 |
| latch pipelines (test_latch_paths) | lpipe7_7 | lpipe7_7..10_10 |
| real-logic paths (test_realpaths) | 50 paths: every hold, the worst setup and port setup of each design | every chosen path |
| playback of a model neither tool reads: Icarus with OpenSTA's SDF vs ngspice (test_playback, test_latch_paths) | pipe2, pipe6, counter4; lpipe5_5 | pipe2..10, counter4, lfsr8, alu4, lpipe5_5, lacc4 |
| ring, block leakage, dynamic power (test_ring, test_leakage, test_power) | the 5-, 11- and 21-stage rings and the FO-2 ring, the block, the pipelines' power | every ring (the 51-stage one too), the block, the pipelines' power |
| Monte Carlo (test_montecarlo) | 50 samples (the first 50 seeds of `make montecarlo`'s 100) of the FO4 chain, the flip-flop's setup (>= 99 % capture: all 50) and the leakage spread of one cell per footprint | 100 samples; leakage spread of every cell |
| LVF (test_lvf, test_lvf_tables) | INV x1 on 16 points x 25 copies, judged by the variation gate at its three points (2 x 25 fresh copies each), pipe2 at 20 seeds, the sequential deck family | the same |
| shipped-table and extracted medians, a gate per cell and corner (test_shipped, test_extract, test_corners) | every cell with a shipped pair: INV x1, NAND2 x1 and the DFF at tt, INV x1 at ss and ff; inv_1, nand2_1, buf_1 extracted at tt, inv_1 extracted at ss and ff (a21oi_1 LVS) | the same pairs at every corner; inv_1, nand2_1, buf_1 extracted at every corner |
| refinement study (test_convergence) | the families marked for CI (`Family.ci`: two of each settings slot -- the arc tables and leakage operating points; the setup/hold edge and pulse-width decks; the block's operating points and the reference pulse and release decks) | every family |
| planted faults (test_faults) | all four, on the sample's library | the same |

## Layout

```
lucor/
  kit.py           the kit's header: Corner (units, trip points, grids, driver waveform, templates)
  cells/           netlists (*.spice), the cell table (pins, function, sizes, dont_use,
                   the drive rule) and the area rule (area.py: placement sites from the kit)
  decks/templates/ SPICE deck templates (*.sp); rendered by sim/runner.py
  sim/             runner (cache by deck hash, SimulationError), numerics (the settings and
                   their refinement study), pool (DeckPool, clean SIGINT/SIGTERM), progress
  characterise/    SimEnv (common.py: corner + models + numerics), combinational arcs,
                   sequential (CLK->Q, setup/hold searches), leakage, load grid, table fit,
                   flow.py (plans and runs a corner: CellData, FlipFlopResult)
  liberty/         model (groups, deterministic writer), build (header), cells (cell groups
                   from CellData), merge (checked against the corner), read (line-numbered)
  reference/       the independent SPICE family the checks use (own decks and measurement; pulse.py:
                   pulse, release and latch transients; op.py: a latch's operating points per state;
                   tie.py: a tie cell's operating point and restoring transient)
  designs/         generated test designs: pipelines, latch pipelines, leakage block, rings, real-logic netlists
  verilog/         Verilog cell models from the cell table (models, the Liberty-expression
                   translator), OpenSTA's SDF made into what Icarus annotates, VCD/waveform
                   events and their matching; templates/ (the playback testbench)
  sta/             OpenSTA Tcl templates (read_design.tcl preamble), vars.tcl, output parsers
  extract/         the kit's layouts extracted by Magic (Tcl template), LVS by Netgen, each
                   transistor's length of diffusion from the layout (lod.py), extracted netlists
                   rendered as cells (make extract)
  gates/           the cell-level gates, what a library may hold: the verdict (verdict.py), the
                   run and the checked write (run.py), off-grid, on-grid, constraints against
                   their direct transients, the kit's shipped tables, the tie cells, variation
  correlate/       every other comparison against SPICE: grid check, paths, real paths, pin
                   capacitance against a real driver, block leakage, rings, power, Monte Carlo,
                   corners, convergence, planted faults; reports and plots
  cli.py
tests/             cases/ (inputs we write), fixtures/ (taken from elsewhere: OpenSTA output),
                   golden/ (.ok files), unmet.toml (the one list of figures not yet met)
reports/           markdown + small PNG, regenerated by make
```

## Where the numbers come from

- **Kit header** (`lucor/kit.py`): units, trip points, slew derate, operating
  conditions, table templates and the driver waveform are parsed with
  liberty-parser from the header of `sky130_fd_sc_hd__tt_025C_1v80.lib` in `$PDK_ROOT`.
- **Input-transition grid**: the header's driver-waveform index holds 8 points;
  the 7 used are those on the geometric progression from its smallest point to
  `default_max_transition` (the header's 0.5 ns point is off it). 
  Result: 0.01, 0.0231, 0.0531, 0.122, 0.282, 0.651, 1.5 ns.
- **Input ramps**: the header's driver waveform is linear (`ramp`); the PULSE edge
  is the waveform's full-swing time for the tabulated transition, so the measured
  20–80 % slew equals the index.
- **Load grid rule** (per cell, `lucor/characterise/loadgrid.py`): C_max is the load
  at which the cell's worst output transition (any arc, either edge), driven with the
  header's smallest input transition, reaches `default_max_transition`; found by a
  secant search on ngspice measurements to 1 %. The 7 loads are geometric from
  C_max / (1.5 / 0.01) to C_max, i.e. the load axis spans the same ratio as the
  transition axis. A tie cell (no input, no arc) has its own rule (`lucor/characterise/tie.py`):
  C_max is the load from which, started at the opposite rail (`.ic`, released at t = 0), it
  restores its output with a 20-80 % time of `default_max_transition`, by the same secant
  (tt: TIEHI 180.4 fF, TIELO 320.5 fF; step/4 moves that time by 0.000 % at C_max).
- **Output limits**: every output's `max_transition` is the header's `default_max_transition`;
  its `max_capacitance` is the largest load at which every transition table of the output,
  read as STA interpolates it at every input transition up to `default_max_transition` (a
  slower input net already breaks its own driver's limit; at ss the grid runs to 5 ns and
  the 1.5 ns row is interpolated), stays within it (rounded down to the written digits). C_max is where the *smallest* input
  transition reaches the limit; the slowest reaches it earlier (INV x1's table gave 1.542 ns
  at C_max = 183.1 fF; its `max_capacitance` is 176.9 fF), so no table value inside
  `max_capacitance` exceeds `max_transition` (`tests/test_ladder.py`). A tie cell has no
  table: its C_max is written.
- **Models**: decks `.include` one per-corner file that Lucor writes from the
  combined library's own section (`.param` and `.include` lines, paths made
  absolute; no model text copied). Loads in ~0.2 s instead of ~4 s for `.lib`.
  The file is content-addressed (`<cache>/models/<section>.<hash>.inc`, written once;
  rewritten only when the cache was moved and it names another model file by path),
  so two kits or kit versions sharing one cache cannot swap models under a running deck.
- **Trimmed model includes** (`lucor/sim/trim.py`): the runner points each deck's model
  include line -- and nothing else of the deck -- at a copy of its section (a seed file's
  too) that holds only what the deck can use, in two stages. *Families*: its
  `models_fet.spice` line (2 MB: 22 `.subckt` blocks, one per device family, nothing
  outside them, checked on every read) points at a generated copy holding only the blocks
  the deck uses: the `sky130_fd_pr__*` names of its netlist and every file it includes,
  closed over what the model files' subckts instantiate in turn (Lucor's cells: nfet_01v8 +
  pfet_01v8; the kit's netlists: nfet_01v8 + pfet_01v8_hvt). *Bins and files*: of each kept
  family (48 binned `.model` cards each) only the cards some device of the deck can take,
  and of the section's twelve other kit files only those it needs. A device's l, w and nf
  come from walking the deck's hierarchy from its top level through its own and the model
  files' subckts, with their parameters (a call's value over a `.param` default, as ngspice
  does) and `.option scale`; a card is kept when both its [lmin, lmax] and [wmin, wmax]
  hold the device's size (w, and w / nf) within 2 nm of a bound, twice ngspice 45's own
  1 nm: ngspice takes a card by the closed rule and the first card that holds a size on an
  edge wins, so both neighbours of an edge stay, in the kit's order (that test's bin-edge
  deck, run with only the card of the half-open rule lmin <= l < lmax kept, moved v(b1) at
  ss from 1.79161 to 1.7916). A size that is not a number Lucor
  evaluates (an expression with a function, a parameter the control block alters, a family
  called without l or w) keeps every card of that family; a size no card holds is a named
  error before ngspice runs. A kit file is kept when it defines a name (`.param`, `.func`,
  `.model`, `.subckt`) that the deck or a kept file uses -- closed over the kept files'
  top-level statements and the bodies of their subckts that are called -- when it sets an
  option the kept lines do not set to that one value, or when it draws a random number at
  load (the parameter files, so a Monte Carlo sample's draws stay in order); a dropped
  file's line stays in the copy as a comment. A deck of Lucor's combinational cells keeps
  3 cards (with the flip-flop 5) and 4 kit files: parameters_fet_tt, parameters_res_nom,
  parameters_cap_nom and models_global (its `.option scale=1.0u` is the one the legacy
  discrete models, `corners/<corner>.spice`, set too). A name the deck's top level or a
  block it calls uses that no kept `.subckt`/`.model` defines is a named error before
  ngspice runs. *Cache key*: the copies (the section's, the fet file's) are
  content-addressed in `<cache>/models` like the model files themselves, each named by the
  hash of its text, which names every file it keeps; the key covers them by name and every
  kit file they include by content, so it still covers every byte ngspice reads.
  *No value moves* (`make trim-audit JOBS=4` on aeaf439, `reports/trim-audit.md`, vm: 8
  cores shared with other work): 93 decks of every family (arc points tt/ss/ff, hidden
  power, leakage op, tie restore, DFF CLK->Q, leakage and D charge, DFF setup/hold edges,
  the reference family, tt_mm FO4 and setup samples, ss_mm FO4 and setup, mc_copies at
  tt_mm and ff_mm, the latch's D->Q and the reset flip-flop's clear, the kit's netlists
  with pfet_01v8_hvt, path decks, rings, block leakage op, dynamic power, playback) ran
  trimmed and full in a fresh cache: all 2,199 returned values identical to the last
  printed digit.
  `tests/test_trim.py` repeats it in CI (slow) on a combinational arc, a flip-flop setup
  edge, a Monte Carlo sample (`_mm` section, `.option seed`) and a reference-family deck at
  tt and at ss, the flip-flop's leakage op and the kit's netlist at tt, and an op deck whose
  devices sit on bin edges, sized through subckt parameters and with nf, at tt and ss.
  *Speed* (`taskset -c 2-5 python3 scripts/trim_startup.py --runs 20` on 863b4fe, whose
  copies aeaf439 writes byte for byte; vm: 8 cores shared with other work, load average
  23-26; median user + sys CPU of the ngspice child per run, full / families only (the
  first stage, as before) / trimmed): inverter leakage op 0.219 / 0.151 / 0.018 s (tt), 0.300 / 0.220 / 0.017 s (ss), 0.234 / 0.191 /
  0.014 s (ff), 0.324 / 0.231 / 0.018 s (tt_mm seed file); flip-flop leakage op (22
  devices; every instance of a family subckt carried all 48 cards) 0.665 / 0.568 /
  0.252 s; the inverter on the kit's netlist (0.9 MB, read whole) 0.303 / 0.257 /
  0.067 s: 0.13-0.32 s less CPU per deck than the first stage (a run on 1027923, load 22:
  0.20-0.35 s). On a quiet host the first stage left 0.12-0.15 s per op deck (measured
  then, first stage against full: `make lib` cold wall 1481 -> 1459 s, `make montecarlo`
  921 -> 784 s). Trimming costs ~15 ms of Python per deck in the worker (six sample decks,
  loaded host), 1.4-2.3 s the first time a worker reads a section or the kit's netlist.
- **Numerical settings** (`lucor/sim/numerics.py`): two sets that share no value --
  characterisation (trapezoidal, reltol 1e-4, gmin 1e-16; setup/hold decks trap,
  reltol 1e-5, trtol 0.05, a 500 ps step cap for the quiet stretches) and checks
  (Gear, reltol 1e-5, abstol 1e-14, vntol 1e-8, gmin 1e-18:
  the reference family, paths, rings, block leakage, dynamic power). Each value
  was chosen by the refinement study (`make convergence`, `reports/convergence.md`):
  time step / 4 (setup/hold decks: cap and trtol / 4), gmin down to 1e-18 and 0, gmin stepping off, reltol / 10, abstol and vntol / 10 and
  the other integration method each move every sampled quantity by less than
  0.2 % (0.04 ps under 20 ps) for timing and 1 % for leakage, energy and power;
  `tests/test_convergence.py` reruns a fixed sample in CI. The flip-flops' newer deck kinds
  have families of their own (pulse-width, release, clear-arc with the clock low and high and
  the clear's power decks; the reference family's pulse, release and clear-arc decks; the reset
  pipeline's whole-design clear path): worst 0.02 / 0.02 / 0.10 / 0.12 / 0.22 / 0.36 of the budget,
  except the quiet clear release energy (-1.18 fJ, a small net) under Gear, 1.04 (a row of
  `tests/unmet.toml`); all but the two clear-arc families in the CI sample. ngspice's default gmin
  (1e-12 S) put ~1.8 pA across every reverse-biased junction: 15x an off INV x1's
  real leakage (3.46 pW then, 0.222 pW now) and 57x NAND2's `!A&!B`.
- **Time step** (characterisation, `lucor/characterise/combinational.py`): ~1/50 of the
  input ramp within ~1..10 ps (prime numbers of fs, off every PWL lattice), and across
  each output edge (+-3 times its 20-80 % time) points 1/30 of that time apart, forced by
  breakpoint sources; the edge is found by a first run at the ramp rule and only
  points whose ramp step is coarser are run again. (The ramp rule alone stepped
  9.4 ps across a 16 ps edge: MUX2 fall transitions up to 19 % high.) Of such a point only
  the edge that asks is run again (`tran_edge.sp`); where its ramp step resolves the other
  edge, that edge's values are the first run's, as for a point that asked for nothing.
  Measured at tt (`python3 -m lucor.cli lib --no-lvf --corner tt_025C_1v80 --jobs 1
  lucor_mux2_1 lucor_aoi21_1 lucor_nor2_1`, 7e738e1 against f836832 at once, a fresh cache
  each, an 8-core host shared with other work, load average 21-25): 57 of MUX2's 294
  edge-refined points, 118 of AOI21's 288 and 57 of NOR2's 124 rerun one edge; every written
  value within 0.073 % of the former (0.37 of the 0.2 % refinement budget; internal power
  within 0.18 %, pin capacitance 0.052 %, load grids unchanged); the same 137 decks, ngspice
  826.2 -> 769.1 s (MUX2 490.9 -> 483.1, AOI21 255.9 -> 218.6, NOR2 79.3 -> 67.4 s).
  A sequential cell's
  CLK->Q, GATE->Q and clear-arc points run again with their first edge alone (the second --
  the clock falling with Q held, the clear's release -- has no output edge; its fields stay
  the first run's): README "The reset flip-flop", "Cheaper decks". In their first run too,
  the second edge runs only at the load grid's centre load (every transition): of its fields
  only the centre point's pin charge is written (CLK's fall, RESET_B's rise capacitance), its
  energy feeds nothing (the quiet decks give the clock's and the clear's own power) and Q
  holding through it is checked there, at every transition (the quiet decks check the same
  edge at the same points; Q's load is behind the output inverter, outside the storage
  loop). Measured at tt (`scripts/second_edge_compare.py` on 53e033c against 7e738e1's
  `sequential.py`, both at once on one pool of one worker, fresh caches, the same host and
  load): every value those decks feed identical; the same 16 decks, ngspice 490.7 -> 343.1 s
  (dfxtp 108.6 -> 80.1, dfrtp 279.3 -> 193.8, the latch 102.8 -> 69.2 s).
- **Settle windows scaled to the load** (`combinational.py` `load_share`): each point of
  an arc, CLK->Q, GATE->Q or clear-arc table deck is a transient of its own whose step the
  ramp rule caps over its whole length, so the quiet stretch after the output has settled
  costs as much per ns as the edge (at 0.01 ns the cap is 1 ps: four max transitions, 6 ns
  at tt, are ~6000 steps). The window after the ramp, four `default_max_transition`s, is
  sized for a table's largest load; each point now waits that window x 2 x its load / the
  deck's largest load, within 1/4 .. 1 of it (the load-grid probes, whose loads are
  searched, keep the whole window). A point so shortened must end within 1 % of VDD of its
  rail, else a named error. Up to its stop time a transient does not depend on the stop
  time (the cap, not tstop/50, bounds every step), so every delay and transition is the
  same to the printed digit. The supply and input-charge integrals end earlier: after an
  edge a stack's internal node keeps settling through subthreshold conduction, a tail that
  grows without end as the window grows (AOI21 A2->Y, input rising at 0.01 ns, 7.3 fF:
  0.122 / 0.160 / 0.196 / 0.229 / 0.262 / 0.294 fJ at 0.75 / 1.5 / 3 / 6 / 12 / 24 ns,
  +0.033 fJ per doubling), so the energies move by that tail. Measured: every cell
  at tt, ss and ff (`python3 -m lucor.cli lib --no-lvf --jobs 3`, all 20 cells, c204df0
  against 2230027 at once on 3 cores each of the 8-core machine `chip`, fresh caches;
  `scripts/lib_diff.py`): every delay, transition and constraint table value, load index and
  leakage identical; pin capacitances within 0.314 / 0.317 / 0.200 % at tt / ss / ff (the
  latch's D fall); of the 143 power tables of a corner 6 / 10 / 2 move by more than 0.5 % of
  their largest value, the most 1.98 / 1.02 / 0.64 % (AOI21 A2 `fall_power`, a near-zero
  table: 0.229 -> 0.160 fJ at tt, 0.01 ns / 7.3 fF), the largest change 0.214 / 0.251 /
  0.181 fJ (NAND2 x4 B `rise_power`), the largest relative change of a value over 1 fJ
  21 % (NOR2 x4 B `fall_power` at ss, -1.03 -> -1.25 fJ: a small negative net of the same
  tail). ngspice at tt 1814.5 -> 1383.5 s (wall 698.9 -> 552.4 s), at ss 2015.7 -> 1557.2 s
  (774.8 -> 626.7 s); at ff the newer side shared its 3 cores with other runs (1958.4 ->
  1983.3 s), no comparison. The CI sample's tt characterisation alone
  (the same command, 13 cells, 3 workers each): 1266.2 -> 995.9 s ngspice, wall 489.8 ->
  401.5 s; the MUX2's 7x7 decks about half (one: 24.9 -> 14.2 s on one core).
- **Arcs**: for every input pin, every side-input state that sensitises it (from
  the function) is simulated; each edge (input rising, input falling) is a
  transient of its own from its DC operating point, so no edge carries the charge
  history of the other in a stack's internal node (that history moved AOI21 and
  NOR2 rising delays by up to 1.35 %). Pins with one such state get one timing group; pins
  with several (AOI21 B1, MUX2 A0/A1/S) get one `when`/`sdf_cond` group per state
  and no unconditional group — OpenSTA, with no conditions set, times the worst of
  them. `timing_sense` comes from the simulated output direction.
- **Load index per table** (`lucor/characterise/fit.py`, `choose_loads`): the transition index is
  the header's; the load index of each combinational arc's table (cell_rise, cell_fall,
  rise_transition, fall_transition) is chosen, and written as that table's own `index_2`. Every
  arc is run, besides its 7x7 deck on the cell's rule grid (Load grid rule, above), at a dense
  seeded training set: every grid transition at every *load candidate* (the rule grid and two
  geometric points inside each of its intervals: 19 loads from the smallest to C_max), the
  geometric centre of every cell of that 7 x 19 grid, and 6 seeded log-uniform points (seed
  `TRAIN_SEED`, not the off-grid gate's) -- 198 points an arc. A table whose SPICE values on the
  rule grid meet the off-grid bound at every training point keeps the rule grid. Any other table
  gets the 7 candidates (ends fixed: the smallest load and C_max, so `max_capacitance`'s rule is
  unchanged) that minimise its *best-table figure* -- the linear program's smallest worst
  |error| / bound of any 7x7 table on that index over the rule grid's and the training set's
  points (`tablebound.py`'s measure). The search: two starts, the rule grid and the exact
  optimum of the sampled table's figure over the candidates (a dynamic program: with SPICE's
  values at the grid points, the bilinear error inside a load interval depends on its two ends
  only); from each, coordinate descent -- each interior load moved to every candidate between
  its neighbours, a move taken where it lowers the LP figure (or leaves it within 1e-6 and
  lowers the sampled figure) -- at most 3 sweeps; the lower end wins (ties go to the rule grid).
  Where its figure still exceeds 1 (no table on it passes), it is the incumbent of an exact branch
  and bound over every index of the candidates, which finds an index that passes if one exists and
  otherwise proves the best figure: a prefix of chosen
  loads is bounded below by the LP figure of the prefix with every candidate after it (a table on
  fewer load lines is one on more, so no completion goes lower), at most 5000 linear programs a
  table; within them the chosen index is proven the lowest of all 6188. Where the descent reaches
  1 or less the search stops there (the table passes its training set; its figure is not proven
  the lowest). Measured against the
  exhaustive search (`scripts/loadindex_exhaustive.py`: every index, 6188 LPs a table; on 076756f,
  the 8-core machine `chip`): the same figure on ss NAND2 x1/x2/x4 A->Y cell_rise (1.0369,
  1.0360, 1.0368: the rule grid), ff INV x1 A->Y cell_fall (1.2473), ff NOR2 x1 A->Y when !B
  cell_fall (1.3164) and ff AOI21 B1->Y when A1&!A2 cell_fall (1.2170), each on the search's index
  or one tying it; the exact stage took 174..972 LPs (2..10 s) on them, where the coordinate
  descent alone had stopped at 1.25, 1.43 and 1.33 on the ff tables. No random draw is involved. The chosen index's values are SPICE's (the training set holds
  every candidate at every grid transition). The variation (`ocv_*`) and internal-power tables
  stay on the rule grid, where they are characterised, each with its own `index_2`.
  *Measured effect* (`python3 -m lucor.cli lib --corner X` on 56337cc, the 8-core development
  machine, each corner's 128 combinational tables; reports/corners.md lists every searched table): tt 9 searched (AOI21 B1,
  INV and NOR2 A cell_fall), each on a new index with a fitted table; their worst off-grid error
  2.2..3.6 % where the rule grid's SPICE table reads 4.3..7.7 % at the same points, so NOR2 x1/x4
  are written again (20 of 20 cells). ss 84 searched (the ss grid runs to 5 ns), 73 on a new
  index, 70 fitted; the three NAND2 A->Y cell_rise tables stay on the rule grid, proven the best
  index (1.04x the bound). ff 28 searched, all on a new index: NAND2 x1/x2/x4 and the enable NAND
  now pass (12 cells pass against 8); INV, NOR2 and AOI21 cell_fall still miss on their best
  index (1.01..1.32x; INV x1 1.14x even with all 19 candidates as its index: the transition
  axis's). The dense training set costs 198 points an arc against 42 before (tt nominal stage on
  5 workers: 542 s wall, 2282 s of ngspice, cold). With every deck cached a corner's nominal
  stage took 23 s (tt), 57 s (ss) and 72 s (ff) of wall on 2..4 workers, the fits and searches in
  the parent included (not timed apart).
- **Fitted tables** (same module): where SPICE's values on the table's index miss a training
  point by more than the off-grid bound, a linear program finds the 7x7 table on that index
  with the smallest worst error (then the smallest summed error); it is written if it is within
  the bound, and validated by the off-grid gate on points it never saw (the gate checks that
  none of its points is a training point: `offgrid.check_unseen`). Where no table can pass, the
  sampled table stays; the gate of the fit's own figure (each written table's worst over the grid
  and the training points, `Fit.t_written`) then leaves the cell out, naming the best table's
  figure on its chosen index. A table that passes its training points may still miss between
  them: the off-grid gate's point in every interval judges that (`tests/unmet.toml` lists such
  a miss where a table on the grid could pass, check "off-grid miss a table on its grid could pass").
- **Pin capacitance**: input charge of each edge ÷ VDD at the grid's centre point
  (rise/fall separately), averaged over the pin's arcs. Every input also carries
  `rise/fall_capacitance_range` (OpenSTA 3.1 reads them: min analysis takes the low end, max
  the high end). High end: the largest whole-edge charge / VDD over the pin's states, output
  held (each hidden-power state, measured in the same decks) or switching (each arc). Low end:
  the pin's smallest *delay load* over every state of its side inputs -- its input charge up to
  the time its ramp crosses the delay threshold, over the voltage it has moved by then
  (`combinational.PinCharge`, `tran_charge_point.sp`: one short deck per pin and state, both
  edges, at the centre transition and the cell's centre load; a flip-flop's or latch's D from
  `dff_charge_point.sp`'s threshold measures, clock or enable static). Measured at tt: NAND2 A
  rising 1.82 .. 2.14 fF, falling 1.28 .. 2.14 fF; NOR2 A rising 1.21 .. 2.14 fF; MUX2 S
  rising 2.01 .. 2.77 fF; INV x1 A 1.95 .. 2.14 fF; lucor_dfxtp_1 D 0.31 .. 3.07 fF.
  *Against a real driver* (`make pincap`, `reports/pincap.md`, `lucor/correlate/pincap.py`;
  `tests/test_library.py` runs 10 + 16 of its cases, 3.4 + 9.5 s of ngspice on a fresh cache;
  the library's 58 charge decks at tt take 17 s, CI's ss/ff samples 10 each): every input of
  INV, NAND2, NOR2, AOI21 and MUX2 (A0, S) x1 in every side-input state, both edges (58 cases);
  lucor_inv_1 (input ramp of the centre transition, check settings, own template) drives the
  receiver's pin, and lumped capacitors; the capacitor with the driver's same 50 % delay is the
  receiver's delay load. The charge up to the delay threshold is within -2.0 .. +5.0 % of it
  (median 1.1 %); the whole edge's charge / VDD is off by -17.4 .. +21.6 % (median 12.3 %): a
  switching receiver takes most of its Miller charge after its input has crossed the threshold
  (INV A rising 2.14 fF whole edge, 1.95 fF delay load), a held NAND2's A charges the stack's
  internal node late on its falling edge (1.55 vs 1.29 fF) and early on its rising one (1.50 vs
  1.81 fF). No single charge gives the driver's transition as well (between the slew thresholds
  -17.1 .. +8.9 %; every refinement of both families' settings moves every value by at most 0.13 %).
  *Why the low end is the delay load*: on a net of one receiver switching (on
  the path) and 0, 1, 3, 7 more of NAND2 A or NOR2 A held, the driver's delay into (n + 1) x the
  low end is never later than into the real net (worst -0.50 %); the smallest whole-edge charge,
  Lucor's earlier low end, was later by up to +6.86 % (NAND2 A falling, 7 held: 1.55 vs 1.29 fF
  each) -- min analysis optimistic, hold unsafe. OpenSTA 3.1's delay calculators ignore Liberty's
  CCS `receiver_capacitance` groups (measured: a pin-level `receiver_capacitance1/2_rise/fall` of
  20 fF leaves `report_dcalc` unchanged under `dmp_ceff_elmore`, `dmp_ceff_two_pole`, `arnoldi`,
  `lumped_cap` and `prima`, which falls back to the table without CCS driver waveforms; `ccs_ceff`
  crashes without them), so one value per pin, edge and analysis is all STA takes.
  *Why the plain value and the high end keep the whole edge* -- measured at tt with every pin
  capacitance and range from the delay load instead (branch capload, commit dfc6401; D 2.36 fF
  with the clock low): the real-logic setup and from-port paths come within 5.6 % (-5.57 ..
  +2.47 %; +3.7 .. +8.2 % worst per design now) and the receivers part of their stages to a median
  of +0.01 .. +1.21 % per cell kind (+1.0 .. +4.8 % now); the playback's transitions outside 10 %
  fall from 35 to 1 (lfsr8 n47 +10.35 %); the reset pipelines' last inverter into lucor_dfrtp_1's
  D passes (D 2.63 vs 3.71 fF). But the FO-2 pipelines' inner stage delays go to -14.5 .. -15.1 %
  (36 of 126 outside; rpipe 36 of 126, rstpipe 20 of 63), path arrivals to -7.7 %: the stage
  alone on a ramp at OpenSTA's slew matches STA within 0.4 %, in the path it is 16.5 .. 17.3 %
  slower (the real input waveform and the previous stage's transition, 22 % above STA's) -- an
  error of NLDM on the header's ramp that the whole edge's ~10 % excess on every switching
  receiver offsets in max analysis. The whole edge stays there until that waveform error has a
  measured remedy of its own.
- **Leakage**: one operating-point deck per cell loops over all input states (gmin
  1e-16: within 0.5 % of gmin 0);
  power = VDD × supply current (+ current into inputs held high). The same deck
  checks the `function` string against the DC truth table of the netlist. The operating
  point resolves 1e-15 W (`LEAK_FLOOR_W`, lucor/characterise/leakage.py: the tie cells,
  whose devices all sit at zero bias, draw -2.5e-17..+8.6e-17 W over 100 Monte Carlo
  samples -- floating-point rest of either sign -- while the smallest real state, NAND2
  `!A&!B`, draws 3.7e-14 W); a state below it is written at the floor, an upper bound,
  and has no Monte Carlo spread.

## Cells

`lucor/cells/table.py` is the one cell table (pins, directions, functions,
sizes); netlists are `lucor/cells/*.spice` on `sky130_fd_pr__nfet_01v8` /
`pfet_01v8`. INV x1/x2/x4, BUF x1/x2/x4, NAND2 x1/x2/x4, NOR2 x1/x2/x4, AOI21,
transmission-gate MUX2 (data inputs into inverters, so a driver sees gates,
never a transmission gate: the TG-input MUX2 passed its driver's waveform, which no NLDM table
on a ramp carries -- the mux2 stages' waveform part was -12.4 % median and the mux4 hold paths
-17.1 % in `make realpaths`; now -1.5 % and -7.6 %), the enable NAND of the ring oscillator (`dont_use`), the tie cells
TIEHI/TIELO, and `lucor_dfxtp_1`, a transmission-gate
master-slave positive-edge D flip-flop with clocked (interrupted) keepers and a
local clock inverter pair (`lucor/cells/dff.spice`), `lucor_dfrtp_1`, the same with an
active-low asynchronous reset (`lucor/cells/dfrtp.spice`, below), and `lucor_dlxtp_1`, a positive-level
D latch (`lucor/cells/dlxtp.spice`, below). BUF x1 is there because Yosys's ABC
mapper (`&nf`) aborts on a library without a buffer.

- **Drive rule**: drive k is the x1 cell with every device at multiplier m = k (INV, NAND2,
  NOR2). BUF xk: output stage INV x1's devices at m = k, input stage BUF x1's at the
  smallest m1 keeping the internal fanout (output-stage over input-stage gate width) within
  4 (`BUF_STAGE_FANOUT`): m1 = 1, 1, 2 for x1, x2, x4. Measured at tt (`tests/test_ladder.py`):
  at x1's C_max and the grid's centre transition each doubling of drive takes the delay to
  0.527..0.577 of the lower drive's (bound 0.6), and input capacitance is x1's times k (BUF:
  m1) to 0.01 % (bound 1 %).
- **Tie cells**: `lucor_tiehi_1` (HI, function "1") and `lucor_tielo_1` (LO, "0"): a
  diode-connected device holds the gate of the output device on, so the output is a drain,
  never a gate tied to a rail. No arcs; leakage from the operating-point deck (one state,
  below the operating point's resolution: written as the 1e-15 W floor, a bound);
  the function is checked by the same DC truth table. Yosys maps constants onto them with
  `hilomap -singleton -hicell lucor_tiehi_1 HI -locell lucor_tielo_1 LO` (`tests/cases/ties.v`).
- **Area rule** (`lucor/cells/area.py`): width in placement sites = max(NMOS fingers, PMOS
  fingers) + 1, a device's fingers = m x ceil(w / the widest finger of its type); area =
  sites x site width x site height. The site (`unithd`, 0.46 x 2.72 um: one gate column per
  site) is read from the kit's tech LEF and the widest fingers (NMOS 0.65, PMOS 1.0 um) from
  the kit's hd netlists. INV x1/x2/x4 2/3/5 sites (the kit's hd cells: 3/3/5), NAND2 and NOR2
  3/5/9 (kit 3/5/9), BUF 3/4/7 (kit 3/4/6), AOI21 4, MUX2 7, DFF 12, latch 8, tie cells 2.
- **cell_footprint**: the function family (`inv`, `buf`, `nand2`, `nor2`, `aoi21`, `mux2`,
  `ennand`, `tiehi`, `tielo`, `dfxtp`, `dfrtp`, `dlxtp`), the same at every drive, so a footprint-matched
  resizer can swap drives.
- **Provenance**: every written Liberty's second line names the Lucor commit (the last
  commit that changed `lucor/`, `-dirty` if `lucor/` has uncommitted changes), the kit's path,
  the model file and section, ngspice's version and the corner. No date: the same sources,
  kit and ngspice give the same bytes; the golden test ignores the commit.

## The flip-flop (`lucor/characterise/sequential.py`)

- **CLK->Q** (`rising_edge`, `non_unate`): 7x7 over the transition grid and a load
  grid from the same C_max rule (CLK->Q output transition); D is a DC source
  settled for ever, the stored state is set by `.ic` on the slave node.
- **Setup / hold** after the thesis (sec. 3.3.1, eq. 3.1–3.3): setup = the
  T_D-C minimising T_D-Q (golden-section, 1 ps); hold = minus the offset at
  which C->Q of data leaving after the edge reaches t_d,CQ (brentq, 0.1 ps);
  t_race = t_c,CQ − t_hold. One ngspice deck per evaluation; the 18 searches
  (2 data edges × 3 clock × 3 data transitions) run side by side in threads,
  each sending its decks to the executor (~27 decks per point).
- **Tables**: `setup_rising`/`hold_rising` on the header's `vio_3_3_1`; its 3
  points are taken from the transition grid (ends and geometric centre: 0.01,
  0.122, 1.5 ns). `hold_rising rise_constraint` is the hold measured capturing a
  0 (a rising D after the edge corrupts it), `fall_constraint` capturing a 1.
- **min_pulse_width** (`min_pulse_width`, `timing_type : min_pulse_width` on the clock pin,
  `rise_constraint` = high pulse, `fall_constraint` = low pulse, over the header's 1-D
  `constraint_3_0_1` at the constraint tables' 3 clock transitions): the narrowest pulse (width
  between the header's input trip points) after which Q holds the new value and C->Q from the
  pulse's capturing edge is at most 1 % (`PULSE_DEGRADE`, the hold check's) above its value after
  a wide pulse. High pulse: D settled, the clock rises and falls after W; low pulse: D changed
  while the clock was high, the clock falls and rises (the capturing edge) after W. Each deck
  ends with a recovery clock pulse, so a lost value has a real, long C->Q. Search: the tested
  bracket walk (`expand_bracket`, in ln W from half the wide pulse's C->Q, not below
  `PULSE_FLOOR_PS` = 0.5 ps: a pulse that stores there is written at it -- the latch, below), then brentq to 0.5 ps
  (`PULSE_XTOL_PS`); the written width is the passing end of brentq's last bracket moved one
  bracket wider (`sequential.guarded`: passing + (passing - failing), at most 1 ps more; a width at
  `PULSE_FLOOR_PS` has no bracket and is written at the floor), the larger of the two data values.
  The searches, their warm starts and the largest over the loads use the unguarded passing ends, so
  no search deck changed (tt, the three sequential cells: 3409 decks, every one served by the former
  code's cache). Why the guard: where C->Q is flat in the width, the reference family's 1 % point can
  lie past the last bracket -- dfxtp's clock-high width of falling data at 1.5 ns and 183 fF:
  ~404.11 ps, 0.64 ps above the passing end 403.47 (bracket 0.38 ps, resolution 0.49 ps; its wide
  pulse settled: 2 ns wider gives the same C->Q), +1.0026 % at the unguarded width + resolution (the
  same width +1.0005 % at ss, 5 ns, and +1.0033 % at ff). The check at written + resolution then
  allows a 1 % point up to 2 brackets + the repeatability term past the passing end (0.87 ps there).
  Every written width and recovery moved by its bracket: 0.20..0.44 ps at tt (0.20..0.49 at ss,
  0.23..0.44 at ff). **Over Q's load**
  (`pulse_over_loads`): a constraint table has no load axis, but the criterion is relative (1 % of
  the wide pulse's C->Q, which grows with the load) while a narrow pulse's slow-down does not scale
  with it, so the width depends on the load Q drives (at tt, 0.01 ns: the clock-high width of
  falling data 95 / 105 / 121 / 142 / 178 / 220 / 212 ps at 1.22 / 2.81 / 6.48 / 14.94 / 34.4 / 79.4
  / 183 fF, the clock-low one 81.5 .. 69.7 ps, falling). So each data value's width is the largest
  over the output's load grid by the recovery's rule (`max_over_loads`, README "The reset
  flip-flop") with the whole grid scanned (`scan`): a cold search at the smallest load, then every
  grid load upwards, each search warm-started (`near_bracket`: from the width the two nearest
  searched loads predict, points aimed just past the root that a Newton step with the nearest
  search's slope of C->Q predicts, until a pass and a fail lie within 0.45 ps -- brentq to
  `PULSE_XTOL_PS` then stops at once -- the first step at most 5 % in ln W, `PULSE_NEAR_STEP`;
  3..10 decks, 4.7 on average, against 4..9 and 5.3 before and 7..19 cold), and where the largest
  grid value lies inside the grid golden section in ln(load) between its neighbours to 0.2 (the
  peak missed by <= 0.71 ps at the largest curvature measured, 143 ps per ln(load)^2, clock high,
  falling data, 0.01 ns). A data value whose grid widths stay more than `peak_bound` (that
  curvature / 2 x half the widest ln(load) step squared: 12.4 ps on the x2.3 grid) + 1 ps below
  the other's is not refined between grid loads (`pulses_over_loads`): wherever it peaks, it
  cannot set the written width. The recovery's walk (up the grid while the value grows) is not
  enough here: at ss_100C_1v60,
  0.01 ns, dfxtp's clock-high width of falling data is 154.3 / 152.5 / 158.7 / 184.0 / 224.0 /
  292.2 / 312.9 ps over 0.29 .. 143 fF, so the walk stopped at the second load and wrote 154.3 ps,
  less than the centre load's 184.2. At ss (`make lib LVF=0 CORNER=ss_100C_1v60`; 0.01 / 0.224 / 5
  ns) dfxtp high 312.9 / 360.7 / 1488.0 ps (184.2 / 270.3 / 1472.0 at the centre load), low 128.8 /
  207.3 / 398.9; dfrtp high 334.2 / 380.2 / 1496.1 (189.7 / 271.7 / 1479.0), low 164.9 / 216.6 /
  416.3, RESET_B 163.0 / 365.3 / 1065.7 (130.7 / 354.1 / 1013.8); at ff (0.01 / 0.122 / 1.5 ns)
  dfxtp high 167.4 / 171.7 / 172.6 (102.4 / 109.0 / 162.3), low 55.9 / 107.8 / 404.5; dfrtp high
  176.2 / 179.9 / 175.3 (105.0 / 111.4 / 164.4), low 71.9 / 112.4 / 411.4, RESET_B 92.3 / 190.5 /
  590.0 (82.5 / 189.5 / 574.3). Those libraries are built, not checked against the direct transient
  over the grid (CI's ss/ff sample searches at one load). At tt (ps; clock 0.01 / 0.122 / 1.5
  ns): high 225.34 / 237.15 / 403.85 (from 109 / 109 / 183 fF), low 81.79 / 130.43 / 389.73 (1.22 /
  1.22 / 1.22 fF); at the former constraint load (14.94 fF) 142.0 / 154.1 / 400.1 and 79.2 / 130.0 / 389.0.
  Every width and the load it comes from: `reports/flipflop.md` ("min_pulse_width over Q's load":
  the width at every grid load). The pulse decks read Q a whole settle after the recovery edge
  (it was half of one, the setup/hold decks' rule at the centre load): at the largest load Q
  reached 0.9 VDD rising 2.55 / 2.64 / 2.60 ns after the recovery edge at tt / ss / ff (C->Q 1.15
  / 1.23 / 1.19 ns, then Q's slow rise into 183 / 143 / 203 fF) against the 1.525 ns the deck
  allowed at 0.01 ns, so every pulse too narrow to store left the rising-data decks at 183 fF with
  Q at 0.65 VDD (a named error; at ss the falling ones too, 0.1 VDD at 1.76 ns) -- the run length,
  not the recovery pulse (it stores: Q's last crossing 1.15 ns after it) nor the criterion; now
  3.03 ns (0.39 ns after the slowest). The transient before the recovery edge is the same deck:
  C->Q of 7 decks (3 pulses, 0.01 .. 1.5 ns) unchanged to the 6 printed digits. The walk to
  narrower pulses now reaches `PULSE_FLOOR_PS` (its limit was ln(width_max / W_start) both ways: a
  cold search at 183 fF stopped at 107 ps, still storing, a named error; no written width moved).
  Refinement (step/4, reltol/10, Gear) of 8 searches at the loads the widths come from and at 183
  fF (both flip-flops, the clear pulse, the latch; 0.01 .. 1.5 ns): <= 0.31 ps (step/4, clock high,
  falling data, 1.5 ns at 183 fF; 0.62 of `PULSE_XTOL_PS`), <= 0.21 ps at the others. The
  former centre-load searches: refinement moved every width by at most 0.17 ps (reltol/10, high
  pulse at 1.5 ns; 0.33 of the tolerance). Checked (`tests/test_pulse_width.py`) by OpenSTA's
  `report_check_types -min_pulse_width` (required high/low = the written values) and by a direct
  transient of the reference family (`lucor/reference/pulse.py`: own template, driver-waveform
  pulses, Gear and the check settings, a 1.999 ps step cap with its own study, Python
  measurement): at the written width + its resolution (the last bracket, <= 1 ps, + 0.02 ps
  delay repeatability / C->Q's slope there: `pulse_resolution_ps`, as the near-zero bounds) the
  value is stored with C->Q within 1 % of the wide pulse's at the load the width comes from (33 of
  33 values over the three sequential cells at tt: worst +0.9962 %, dfxtp's 1.5 ns clock-high width
  at 183 fF, +1.0026 % unguarded; median +0.02 %; on full characterisations at ss / ff worst
  +0.9982 / +0.9981 %), at the written width - (resolution + 1 ps) it is lost or C->Q misses the
  1 % (18 of 18; least +1.0109 % at tt, +1.0058 % ss, +1.0163 % ff); and over Q's load
  (`test_min_pulse_width_over_q_load`: every pulse of every sequential cell at 0.01 ns, where the
  width moves most with the load, at the grid's smallest, centre and largest-but-one load -- the
  largest's wide pulse does not settle within the reference deck's 1.5 ns): worst +0.934 %, median 0
  (33 values; ss +0.951 %, ff +0.875 %; bound 1 %). These checks are the library's gate
  (`lucor/gates/constraint.py`, gate "constraint vs direct transient"; the tests call it): a
  cell with a miss is left out of its corner's library and listed by a "left out:" row. With the
  centre-load widths this check left C->Q +6.50 % (dfxtp) / +6.62 % (dfrtp) slow at 79.4 fF (clock
  high) and +1.36 % / +1.41 % at 1.22 fF (clock low): those four rows are gone.
- **Leakage** per (D, CLK, Q) from one `op` deck looping over 8 states with
  `.nodeset` on the master/slave nodes; each state's Q is checked to hold.
- **Pin capacitance**: D from its input charge with the master transparent
  (3.07 fF at tt), and `rise/fall_capacitance_range` down to its delay load with the
  master opaque (CLK high, the hold window: its charge up to the delay threshold, 0.31 /
  0.32 fF rising / falling; the whole edge's 0.32 fF), so hold analysis takes the small
  load; CLK from the CLK->Q decks (both edges), no range. `dont_use` marks the ring's enable
  NAND, so ABC maps NAND2 onto `lucor_nand2_1`.

## The reset flip-flop (`lucor_dfrtp_1`, `lucor/cells/dfrtp.spice`)

A positive-edge D flip-flop with an active-low asynchronous reset `RESET_B`: the TG master-slave
of `lucor_dfxtp_1` with the master inverter replaced by NAND2(M, RESET_B) (reset forces MB = 1;
the clock-high master keeper then clears M), a p-device from VPWR to the slave node S gated
by RESET_B (S = 1, Q = 0, in either clock phase) and an n-device gated by RESET_B in series with
the slave keeper's pull-down, so the reset never fights the keeper (without it a 3 ns reset
pulse left Q at 1 at ff_n40C_1v95, measured; the keeper holds S = 1 after release).
Sizing rule: the NAND's series n-devices twice the inverter's n-width, every other device as in
dfxtp. Liberty: `ff` with `clear : "!RESET_B"`; CLK->Q `rising_edge` 7x7; the clear arc
(`timing_type : clear`, `positive_unate`, `cell_fall`/`fall_transition` 7x7 over RESET_B's
transition x the load grid, from decks of the CLK->Q kind with RESET_B pulsing and the clock low,
D 1, Q holding 1); setup/hold of D as for dfxtp (the same searches, the clear held inactive);
`min_pulse_width` on CLK (high and low) and on RESET_B (`fall_constraint`: the reset pulse,
after which Q must be cleared with RESET_B->Q within 1 % of a wide pulse's); leakage per
(D, CLK, RESET_B, Q) state (12: Q = 0 only under the reset); pin capacitance of RESET_B from the
clear-arc decks. Yosys's `dfflibmap` maps `$_DFF_PN0_` onto it (`tests/cases/dffr.v`), the
plain `$_DFF_P_` still onto dfxtp.

- **The clear arc with the clock high**: the same decks with the clock held high (the slave
  transparent, so the master's NAND clears S through the slave gate besides the reset p-device;
  `.ic` on M too). Measured at tt over the whole 7x7 grid against the clock-low arc: RESET_B->Q
  -16.8 .. -2.3 % (median -10.0 %), fall transition -16.8 .. +10.2 %; 55 of 98 values differ by
  more than the table tolerance (the off-grid bound, 5 % / 1 ps). At ss_100C_1v60 -15.1 .. -1.3 % and
  -17.1 .. +15.1 % (66 of 98 beyond), at ff_n40C_1v95 -18.4 .. -2.4 % and -16.8 .. +17.9 % (56 of 98)
  (each corner's own load grid; the ss/ff off-grid check of both groups is `make corners`'s). So the clear arc is written the
  Liberty way, as a multi-state combinational arc is: one `timing_type : clear` group per clock
  level, `when : "!CLK"` / `sdf_cond : "~CLK"` (the clock-low tables) and `when : "CLK"` /
  `sdf_cond : "CLK"` (`lucor/liberty/cells.py clear_states`: two groups only where the levels
  differ beyond the tolerance at some grid point). OpenSTA with no condition set times the worst of
  them (the clock-low, slower one for max paths; the faster for min). Each carries its own
  variation (LVF) at tt, from its own Monte Carlo decks ("Variation tables" below). Both are checked off-grid
  against the reference family (`clear_decks`, the clock at either level), 10 points each: clock low
  delay worst 0.79 % (median 0.22 %), transition 1.69 % (0.95 %); clock high 2.41 % (0.75 %) and 2.81 %
  (0.50 %) (bound 5 %); and on-grid (characterisation vs the reference at the CI sample's 6 grid
  points, `tests/test_reference.py`): both levels within 0.052 % (0.05 of the bound).
- **RESET_B internal power**: quiet clear decks (the clear pulses with Q already 0, the clock
  low) give the pin's own `internal_power` per transition -- `fall_power` the assert
  (12.1..18.6 fJ at tt), `rise_power` the release (-1.5..+3.7 fJ: a small net, VPWR takes charge
  back at fast transitions, measured) -- and Q's `internal_power` related to RESET_B has a
  `fall_power` table (7x7): the clear arc's supply energy less the quiet assert's (12.9..18.0 fJ;
  Q falls, so no C_load VDD^2 comes off). The clock pin's scheme (`sequential.clear_power`).
  Checked by the dynamic power check where it applies (`lucor/correlate/dynpower.py
  run_reset_power`, `tests/test_power.py`): the reset pipeline rstpipe4 with rst_n low one cycle
  in every 4 or 8 (each reset: every Q falls through the clear arc and rises through CLK->Q),
  report_power vs the transient at 2 ns: -1.02 % and +0.18 % (bound 10 %); with the library
  before these groups -6.48 % and -3.93 %. At ss_100C_1v60 -1.21 % and +0.25 %, at ff_n40C_1v95
  -1.93 % and -0.49 % (`make power CORNER=<corner> LVF=0`, `reports/power_<corner>.md`; the
  plain pipeline's dynamic power there worst 3.69 % and 3.86 %, median 2.63 % and 2.88 %).

- **Recovery / removal** (`recovery_rising` / `removal_rising`, `rise_constraint` of RESET_B
  against CLK on `vio_3_3_1`), thesis-style on one deck kind (`edge_deck` mode `release`: RESET_B
  low from the start, D 1, RESET_B released at T_R-C = t(CLK 50 %) - t(RESET_B 50 %)):
  *recovery* = the latest release before the edge at which the edge still stores D with C->Q at
  most 1 % above t_c,CQ (released long before) -- the root of C->Q(T_R-C) - 1.01 t_c,CQ, the
  hold check's criterion; negative when the release may come after the edge. *removal* = minus
  the earliest release after the edge at which the reset still wins: Q stays below 0.1 VDD
  (`LOGIC_TOL`) until the next edge -- the root of Q's peak - 0.1 VDD. Both: the tested bracket
  walk (`expand_bracket`) then brentq to 0.5 ps (`RELEASE_XTOL_PS`); the written removal is the
  passing end of brentq's last bracket (<= 1 ps from a failing offset); the written recovery is
  that passing end moved one bracket earlier (`sequential.guarded`, as the pulse widths').
  **Over Q's load** (`release_over_loads`): a constraint table has no load axis, but the recovery
  criterion is relative (1 % of t_c,CQ, which grows with the load) while the late release's
  slow-down is not proportional to C->Q, so the recovery depends on the load Q drives. Measured
  at tt, 9 points x the 7 grid loads (`reports/flipflop_dfrtp.md`, "Recovery over Q's load"):
  with a fast clear ramp it falls as the load grows (0.122/0.122 ns: -16.3 / -16.7 / -17.8 /
  -20.2 / -24.9 / -32.7 / -43.2 ps at 1.22 / 2.81 / 6.48 / 14.94 / 34.4 / 79.4 / 183 fF: a
  release at a given offset slows C->Q by nearly the same ps at every load, while 1 % of C->Q
  grows from 1.6 to 6.0 ps over 1.22..79.4 fF); with the 1.5 ns clear ramp, still rising at the
  edge, it peaks inside the grid (clock 0.01: 842 / 856 / 858 / 822 / 727 / 570 / 374 ps). So the
  written recovery is the largest over the output's load grid (the range its delay tables
  cover): walked up the grid from the smallest load while it grows (each search after the first
  warm-started by `near_bracket`, as the pulse widths': from the recovery the two nearest searched
  loads predict, the first step at most twice its distance from the nearest's, >= 2 ps), then, where the largest
  lies inside, golden section in ln(load) between its grid neighbours to 0.2 (the peak missed by
  <= 0.27 ps at the largest curvature measured, 55 ps per ln(load)^2). The removal (Q's peak)
  moves <= 0.4 ps over 1.22..79 fF at tt with no trend (5 loads; inside its 1 ps bracket), and
  <= 0.35 ps between the smallest and the centre load at ss and ff: searched once, at the
  smallest load. Refinement of the written values (step/4, reltol/10, Gear; 5 points at tt):
  recovery <= 1.19 ps where its resolution is 1.4 ps (0.01 / 1.5 ns), <= 0.25 ps elsewhere;
  removal <= 0.012 ps. At tt (ps, clock x reset transition 0.01/0.122/1.5 ns): recovery 0.30 /
  24.21 / 860.05, -38.06 / -15.86 / 769.66, -133.34 / -115.55 / 538.59 (passing ends -0.05 / 23.96
  / 859.73, -38.36 / -16.26 / 769.46, -133.66 / -115.80 / 538.19; the three 1.5 ns-clear values
  from 4.7, 5.7 and 8.9 fF, the others from 1.22 fF; at the former constraint load, 14.94 fF, the
  passing ends were up to 37.8 ps smaller: -4.6 / 18.7 / 822.0, -41.9 / -20.1 / 744.2, -136.8 / -118.1 / 529.0);
  removal 51.1 / 34.6 / 4.8, 86.9 / 70.1 / 39.9, 190.1 / 172.0 / 139.6. At ss and ff the slowest
  clear ramp's recovery rises most over the centre load's: ss (5 ns clear) 3245.2 -> 3246.3,
  2953.1 -> 2958.4, 1486.1 -> 1575.7 ps; ff (1.5 ns clear) 697.5 -> 784.3, 629.7 -> 697.7,
  624.8 -> 694.1 ps (peaks at 3.3..17 fF); every other value rises by at most 6.9 ps. 410 decks
  for the 9 points at tt (20-32 for the full search at 1.22 fF, 4-12 per warm-started load; was
  228); 378 with `near_bracket` (3-11 per warm-started load; "Cheaper decks" below). The other
  constraints, measured at 1.22 / 14.94 / 79.4 fF (both flip-flops, 3 transitions, both data
  edges): setup moves <= 0.35 ps and hold <= 0.82 ps above the written (centre-load) values
  (dfxtp rising data at 0.122 ns: hold 14.4 / 21.0 / 21.8 ps), within the hold's listed
  reproducibility. **min_pulse_width** had the same exposure (the written width was the centre
  load's) and is now written as the largest over Q's load grid by the same rule (`max_over_loads`,
  `pulse_over_loads`, README "The flip-flop"), for both flip-flops' clock pulses, the latch's GATE
  and RESET_B's pulse, which grows with the load as the clock-high width does (measured at tt:
  72.8 / 82.3 / 94.9 / 107.1 / 115.9 / 118.8 / 115.0 ps over 1.22 .. 183 fF at 0.01 ns, 195.5 ..
  217.5 ps at 0.122, 602.9 .. 695.0 ps at 1.5 ns). dfrtp at tt (ps; 0.01 / 0.122 / 1.5 ns): clock
  high 239.29 / 250.60 / 407.00 (from 109 / 118 / 183 fF; 146.2 / 157.9 / 401.7 at the centre
  load), low 105.89 / 136.14 / 398.65 (1.22 / 1.22 / 1.22 fF), RESET_B 119.10 / 217.64 / 695.33
  (79.4 / 28.3 / 38.9 fF; was 106.8 / 215.8 / 679.2). Over the whole grid (`reports/flipflop*.md`,
  "min_pulse_width over Q's load") the widths at 0.01 and 0.122 ns have a single peak (or fall, or are flat to
  within their 1 ps bracket); at 1.5 ns the clock-high width of falling data does not: it peaks
  near 6.5..8.9 fF (dfxtp 400.5, dfrtp 402.3 ps), falls to 373 ps at 79.4 fF and rises again at
  183 fF, to 403.47 (dfxtp) and 406.6 ps (dfrtp) passing ends -- written one bracket wider,
  403.85 and 407.00 ps (`sequential.guarded`) -- which the scan finds and a walk up the grid
  (stopping at 14.94 fF, 401.0 / 402.3 ps) did not. Shown against the direct transient at 183 fF
  (falling Q settles in the reference deck): dfxtp +0.9962 % at the written width + resolution,
  dfrtp within 1 % too. Before the guard the written width was the passing end, and the two
  families' slow-down, 0.010 % points apart there (0.09 ps of 920 ps, where C->Q falls only 0.15 ps
  per ps of width), put one of them over: dfrtp +1.0019 % first, then, with the cheaper searches
  ("Cheaper decks" below), dfxtp (403.71 -> 403.47 ps, +1.0026 % at 403.95 ps) -- each a row of the
  list then, neither now. The search at 79.4 fF there ended in a
  named error: brentq stopped on an exact zero of the criterion (C->Q equal to the 1 % target at
  the printed 0.01 ps, 370.35 ps) with the nearest passing width 1.14 ps away; `_root_end` now
  bisects that pair to the 1 ps bracket (no other value moved).
  RESET_B->Q 80 ps at
  0.01 ns / 1.22 fF. A slow reset ramp still rising at the edge slows C->Q by more than
  1 %, hence the large recovery at 1.5 ns.
- **Checks** (`tests/test_dfrtp.py`, `tests/test_pulse_width.py`, `tests/test_flipflop.py`,
  `tests/test_library.py`): Liberty groups as written from the searches; OpenSTA reads it
  silently; dfflibmap; setup minimal and hold criterion as for dfxtp; off-grid CLK->Q (worst
  1.3 %) and RESET_B->Q (worst 0.8 % delay, 1.7 % transition) against the reference family (`clear_decks`); recovery
  and removal against direct transients of the reference family (`lucor/reference/pulse.py`):
  released at recovery + its resolution the edge stores D with C->Q within 1 %, at recovery -
  (resolution + 1 ps) it does not; released removal + its resolution after the edge Q stays
  below 0.1 VDD, at removal - (resolution + 1 ps) it rises above (resolution: the last bracket
  + 0.02 ps / C->Q's slope; at clock 0.01 / reset 1.5 ns C->Q rises only 0.008 ps per ps near
  the 1 % point, so the recovery there is known to 1.4 ps), each at the load its value comes
  from, against the clear released long before (`correlate/flipflop.py settled_offset`: the
  release's whole ramp ends SETTLE_S = 1.5 ns before the clock's ramp starts, and at least 1 ns
  before the recovery). That reference instance was 1 ns before the recovery: at clock 1.5 ns, on
  the clock's ramp, its C->Q was 0.018 % below a settled release's -- the former tt row's
  +1.0076 % at clock 1.5 / reset 0.01 ns was that (+0.986 % with it settled and no guard) -- and
  at ss (5 ns ramps) 0.061 % below (clock 5 ns) and 0.30 % above (both 5 ns), two misses each
  side. Now at tt: C->Q at recovery + resolution +0.911..+0.997 % (median +0.944 %), at
  recovery - (resolution + 1 ps) +1.0056 % or more; removal: Q's peak <= 0.0172 VDD at removal +
  resolution, 1.0 VDD below. Full characterisations: ss worst +0.999 % (failing side >=
  +1.0014 %), ff +0.994 %, where at clock 0.01 / clear 1.5 ns the failing side does not fail
  (+0.9982 %, a left-out row: C->Q's slow-down is flat at the 1 % level over several ps there).
  CI's corner sample at ss: +0.963 %.

Cost (measured at tt, fresh cache, 2 workers on 2 cores): `lucor_dfrtp_1`'s characterisation
929 decks, 383 s of ngspice, 329 s wall (setup/hold 91 s, min_pulse_width 159 decks / 29 s,
recovery/removal 228 decks / 38 s -- over Q's load grid 410 decks, measured against the centre-load
searches on one fresh cache on this shared host (3 workers): 144.1 s against 77.1 s, x1.87 --, the
rest CLK->Q and clear-arc tables, leakage, power), and
since the clear arc with the clock high and RESET_B's power 3 decks more (68 s, recorded on a
shared host);
dfxtp's min_pulse_width 136 decks / 27 s (dfxtp in all: 673 decks, 275 s, 265 s wall). The
checks' decks (measured in `make test`'s summary): 43 s (pulse widths, both flip-flops), 26 s (releases
at tt), 7 s and 6 s (releases at ss and ff), 7 s (setup check of dfrtp). With the recovery over
Q's load (fresh caches, this shared host, 3 workers): the releases at ss and ff first find
dfrtp's load grid at the corner, +11.9 s and +14.4 s (the searches themselves 30 / 29 decks,
3.5 / 3.7 s, against 25 / 27 decks, 3.2 / 3.5 s at the fixed load); the tt check 12 decks (was 9:
the recovery's and the removal's instances at their own loads where they differ); the pulse
widths at the load grid's ends 16 decks (23 s recorded under load). The gate's constraint checks
(`constraint_items` in `lucor/gates/constraint.py`, over the three sequential cells): 90
decks at tt, 92 at ss, 90 at ff; ngspice analysis as recorded 107 / 188 / 103 s (the tests' decks
at tt: the library build and the tests share them through the cache).
**min_pulse_width over Q's load** (every pulse search of the three sequential cells at tt, one fresh
cache each, this shared host, 3 workers): 1795 decks, 310.2 s of ngspice, against 345 decks, 58.6 s
for the centre-load searches -- +1450 decks, **+252 s, almost three times the ~90 s aim**. Where it
goes (by the searches' loads, recorded times scaled to the fresh run): the cold search at the
smallest load 359 decks / ~69 s (the former cost), the second grid load 171 / ~33 s, the other five
grid loads 926 / ~149 s (the scan: a walk up the grid while the width grows took 317 decks / ~66 s
but missed ss's dip before the rise and tt's second rise at 1.5 ns, above), golden section 339 /
~59 s, of which 154 decks / ~26 s for data values that do not set the written width (a bound on how
far a smaller data value's peak could rise would save those, and most of their grid scan); by cell
dfxtp 640 decks / 109 s, dfrtp 855 / 175 s, the latch 300 / 26 s. A warm start's first step of 2 %
instead of 5 % saved nothing (4..10 decks either way). The checks: the direct transient at the load
each width comes from 70 s (33 decks, was 43 + 11 s at the centre load), the check over Q's load
28 s (33 decks at three loads, was 16 at two, 23 s), recorded under load: ~+21 s.

**Cheaper decks** (the same written values to their resolution; `python3 -m lucor.cli lib --no-lvf
--corner tt_025C_1v80 --jobs 6 lucor_dfxtp_1 lucor_dfrtp_1 lucor_dlxtp_1` on 5027475 and on the branch's
code, a fresh cache each, this shared 8-core host): (1) the CLK->Q, GATE->Q and clear-arc points that
the step rule runs again are run with their first edge alone (`dff_clkq_edge1.sp`,
`FIRST_EDGE_TAIL_STEPS`): every first-edge field identical to the printed digit at every refined
point, the second edge's fields the first run's (of them only the centre point's pin charge is
written: CLK's unchanged, RESET_B's 3.21368 -> 3.21373 fF); (2) the pulse widths' and recoveries'
warm-started searches bracket with `near_bracket` (above) and (3) a data value that cannot set the
written width is not refined between grid loads (`pulses_over_loads`). Every written min_pulse_width
within 0.24 ps of the former (1 ps resolution), every recovery within 0.05 ps, removal, setup and
hold unchanged (the same searches), every other value identical. Decks (ngspice analysis time
recorded, s): dfxtp 1176 -> 1079, dfrtp 1809 -> 1617, the latch 752 -> 710 (pulse searches 1795 ->
1496, recovery 410 -> 378); ngspice analysis time as recorded in those two runs, 3319 -> 1936 s
(dfxtp 849 -> 609, dfrtp 1860 -> 983, the latch 611 -> 343 s; wall 1071 -> 684 s), but the host's
load moved between them (the unchanged setup decks: dfrtp 178.0 -> 107.5 s for the same 330 decks).
Side by side (both codes at once, `--jobs 3` each, fresh caches, the machine `chip` under others' load; the
after-code reached the latch while the former was still in dfrtp, so the latch's times are not
compared): ngspice 3488 -> 3223 s (-7.6 %), CPU of every process 2311 -> 2121 s (-8.2 %), wall 2196
-> 2093 s; dfxtp 948 -> 884 s, dfrtp 1983 -> 1760 s; the edge-refined decks 507 -> 325 s (dfxtp 79
-> 49, dfrtp 229 -> 116, the latch's 199 -> 159), the pulse searches 805 -> 763 s (the flip-flops'
1495 -> 1238 decks, 764 -> 704 s: the probes left out are mostly far from the root, where a pulse
clearly stores or not and the transient is quicker -- 0.51 -> 0.57 s a deck), recovery 264 -> 245 s.
The 331 decks fewer also save their start-up (~0.12 s of CPU each, not in the analysis time). Each
code wrote the same Liberty in both of its runs.
Not changed: the setup search (its golden section's path sets t_d,CQ, the hold target: a setup moved
within its 1 ps moves t_d,CQ by as much -- C->Q falls 1 ps per ps at the minimum -- and the hold root
by that over C->Q's slope there -- 0.16 ps per ps in dfxtp's search at 0.122 / 0.122 ns, rising
data: up to ~6 ps against the hold's 0.1 ps tolerance), so warm starts across the slew grid would
move the written holds.

## The latch (`lucor_dlxtp_1`, `lucor/cells/dlxtp.spice`)

A positive-level D latch: transparent while `GATE` is high (Q follows D), holding the value D had
when `GATE` fell. The flip-flop's master latch with its local clock pair driven by `GATE` (the
transmission gate on while the enable is high), its interrupted keeper (a clocked tri-state inverter
S -> M, off while transparent, so no write contends) and dff.spice's output inverter from S, so Q's
load is not on the keeper loop. Storage nodes M = IQ and S = !IQ (decks set S as for the
flip-flops). Sizing rule (the cell table's docstring): every device as in dff.spice -- the loop
(enable pair, gate, inverter) 0.42/0.65 um, the keeper's four devices 0.42 um, the output inverter
INV x1's 0.65/1.0 um, all at l = 0.15 um; 8 placement sites. Liberty: `latch ("IQ","IQN") { enable :
"GATE"; data_in : "D"; }`, Q `function : "IQ"`.

- **Arcs**: D->Q (`combinational`, `positive_unate`, related_pin D), the transparent arc, measured
  with GATE high by the combinational arc decks (`common.combinational_arcs` gives a latch its arc in
  the enable's active state; the function is read with IQ = D there, `cells.table.output_value`),
  with the fit and training points of every combinational arc; GATE->Q (`rising_edge`,
  `non_unate`), the enable opening with D settled, by the flip-flops' CLK->Q decks with their
  output-edge step rule applied across the enable's ramp as well (`LATCH_RAMP_SPAN`: the latch opens
  inside a slow ramp; without it step/4 moved GATE->Q `cell_fall` by +0.53 % and Gear by -1.16 % at
  ff, 1.5 ns, and Gear by -0.25 % at tt; with it <= 0.14 % at tt and ff). Both 7x7 over the load grid
  from the C_max rule over both arcs (C_max 183.8 fF at tt). Both carry their variation (LVF) at tt,
  GATE->Q since this change ("Variation tables" below).
- **Setup / hold** (`setup_falling` / `hold_falling`, related_pin GATE, `vio_3_3_1` as the
  flip-flops'), against the closing edge: T_D-C = t(GATE 50 %, falling) - t(D 50 %), the flip-flops'
  edge decks with the enable high from the start, closing, and opening again for the recovery edge.
  The thesis's rule adapted to the closing edge: T_D-Q(T_D-C) of a latch is its transparent D->Q
  t_DQ for every early arrival and rises as the data nears the edge until it is not stored; the
  minimum latency is that plateau (the closing enable's feedthrough dips it near the edge by
  0.08..0.45 ps where measured, 0.01..0.122 ns -- too shallow, against the 0.02 ps repeatability of
  one delay, to place the thesis's minimum: the flip-flops' minimum walk, started as for them, ran
  off to the settled data at 0.01/0.01 ns falling and failed). **Setup** =
  the latest arrival that still gives that latency within the hold check's 1 %
  (`LATCH_SETUP_DEGRADE`): the root of T_D-Q(x) - 1.01 t_DQ. **Hold**: a latch's Q does not move at
  its closing edge, so the flip-flop's C->Q slow-down has no counterpart; data that leaves too early
  moves Q back towards the old value. Hold = minus the earliest departure after the edge at which Q
  moves less than 0.1 VDD (`LATCH_HOLD_Q_MAX` = the removal criterion's `LOGIC_TOL`), D written at
  the new value >= 3 ns before. Both: the tested walk (`sign_bracket`, steps of 0.25 t_DQ, setup
  from t_DQ before the edge, hold from the edge), brentq to 0.5 ps (`LATCH_XTOL_PS`); the written
  value is the passing end of brentq's last bracket (`_root_end`). At tt (ps; enable x data
  0.01/0.122/1.5 ns): setup -58.2 .. 350.1, hold -178.4 .. 215.0; at 0.122/0.122 setup 45.5 / 13.0,
  hold 25.5 / -23.4 (rise / fall data), 15..31 decks per point, 45 s of ngspice for all 18.
  Refinement (step/4, reltol/10, Gear on the edge decks' settings) moves t_setup <= 0.40 ps, t_hold
  <= 0.48 ps, t_DQ <= 0.019 ps over the 18 searches, inside the written values' 1 ps bracket.
  **The keeper's floating node**: while the latch is transparent the keeper stack's mid-node floats;
  its charge depends on when the latch was last written. From the operating point (no write) the
  local enable inverter switched 0.2 ps earlier and a value the written latch loses (D leaving 25 ps
  after the edge, 0.122 ns) was kept, a 1.8 ps shift of the hold; the characterisation's and the
  reference's hold decks both write D before the edge (>= 3 ns and 1.5 ns + a ramp; the two then
  agree on Q's excursion to 0.002 VDD at the hold).
- **min_pulse_width** (`timing_type : min_pulse_width`, `rise_constraint` only: the high pulse on
  GATE) by the flip-flops' pulse search ("clk high": D settled, GATE pulses, GATE->Q within 1 % of a
  wide pulse's), the largest over Q's load grid as the flip-flops' (`pulse_over_loads`): 68.9 /
  119.0 / 285.6 ps at 0.01 / 0.122 / 1.5 ns (from 2.8 / 1.2 / 1.2 fF; 65.3 / 115.1 / 278.8 at the
  centre load; `reports/latch.md`, "min_pulse_width over Q's load"). The search's walk stops at
  `PULSE_FLOOR_PS` (0.5 ps): at ff_n40C_1v95 and 1.5 ns the enable pulse stored the falling data
  with GATE->Q within 1 % down to 0.7 ps between the trip points (the local inverter switches well
  below 50 %, so the slow ramps alone hold the gate open) and the search raised; such a width is
  written at the floor, a bound (no narrower pulse is tried).
- **Leakage** per (D, GATE, Q) state, 6 states (Q = D while GATE is high), from the flip-flops' op deck
  with `.nodeset` on S and M (M = IQ): 0.409 .. 0.930 nW at tt. **Pin capacitance**: D 3.081 fF from
  the D->Q arc's decks (transparent) with `rise/fall_capacitance_range` down to 0.307 / 0.322 fF
  (GATE low, opaque: the gate's diffusion; its delay load, as the flip-flops'); GATE 1.384 fF. **Internal power** as the flip-flops': GATE with Q
  held, Q's switching related to GATE and (from the arc decks) to D, D's hidden power with GATE low.
- **Checks** (`tests/test_latch.py`, `tests/test_pulse_width.py`, `tests/test_library.py`, `make
  latch` -> `reports/latch.md`): the Liberty groups as characterised; OpenSTA reads the cell file and
  the merged library silently; Yosys 0.69 infers `$_DLATCH_P_` from `tests/cases/dlatch.v` and
  `dfflibmap` maps it onto `lucor_dlxtp_1` (`dff.v` still onto dfxtp). Off-grid at tt (10 points per
  arc and edge, the reference family's `clkq_decks` and `arc_decks` in the transparent state):
  D->Q worst 1.80 % / median 0.26 %, GATE->Q worst 1.61 % / median 0.22 %, none outside; on-grid worst
  0.08 % (bound 0.5 %). At ss (the latch characterised alone, its library read silently by OpenSTA
  and mapped by dfflibmap): D->Q worst 2.90 % / median 0.55 %, GATE->Q 2.05 % / 0.36 %, none
  outside, on-grid worst 0.13 %; ff: D->Q 1.83 % / 0.26 %, GATE->Q 2.51 % / 0.25 %, none outside,
  on-grid worst 0.08 %. min_pulse_width at ss 111.1 / 243.6 / 1192.5 ps (0.01 / 0.224 / 5 ns; over
  Q's load, `make lib LVF=0 CORNER=ss_100C_1v60`; 109.1 / 240.9 / 1191.4 at the centre load), at ff
  46.5 / 81.7 / 56.4 ps over Q's load (0.01 / 0.122 / 1.5 ns; at the centre load 42.5 / 77.7 / 45.7
  ps, the falling data's 1.5 ns pulse at the floor). Leakage per state against the reference family's own operating points
  (`lucor/reference/op.py`: one instance per state in one deck, CHECK settings, Python reduction):
  worst 0.001 % at tt, 0.000 % at ss, 0.004 % at ff (bound 5 %, the leakage checks'). Setup and hold
  against direct transients of the reference family (`lucor/reference/pulse.py` `latch_check_deck`:
  own template and waveforms, CHECK settings, Python measurement; a 0.49975 ps step cap,
  `LATCH_STEP_S`, by its own study: the family's 1.999 ps moved T_D-Q's slow-down by up to 0.18 %
  points and turned one verdict, this step against half of it moves it <= 0.010 % points; the
  settled instance's data arriving (setup) or leaving (hold) `flipflop.settled_offset` from the
  closing edge, the two ramps SETTLE_S apart -- it was SETTLE_S itself: with 5 ns ramps at ss
  T_D-Q there was 1.13 % (falling) / 1.01 % (rising) slow, so the failing side "passed"): at the
  written value + its resolution (the last bracket, + 0.02 ps over T_D-Q's slope for the setup) the
  criterion holds, at the written value - (resolution + 1 ps) it fails -- at all 18 points (`make
  latch`, `reports/latch.md`; CI checks the 6 with equal enable and data transitions); over `make
  latch`'s 18 at tt T_D-Q's slow-down at setup + resolution worst +0.9956 %, Q's excursion at hold
  + resolution worst 0.0994 VDD; failing side least +1.0116 % and 0.1049 VDD; CI's 6 at ss / ff on
  full characterisations: worst +0.998 / +0.984 %, 0.099 VDD. min_pulse_width against the
  flip-flops' direct pulse transient: GATE->Q within 1 % at the written width + resolution (worst
  +0.996 % over every sequential cell at tt; the widths written one bracket wider, as the
  flip-flops'), lost or slower below. At ss and ff (CI's corner sample: enable and data 0.224 /
  0.122 ns, both data edges) setup, hold and min_pulse_width are searched and shown against the
  direct transients the same way (at ss T_D-Q's slow-down <= 0.962 %, Q's excursion <= 0.045 VDD,
  GATE->Q <= 0.955 %), and the leakage per state against the operating points; the full ss/ff tables
  and their off-grid check come from `make corners`.
- **Verilog model** (`lucor/verilog/models.py`, from the `latch` entry): `always @(D or GATE) if
  (GATE) IQ <= D;` (Verilator `-Wall` clean; a blocking assignment is its LATCH warning and
  `always_latch` with `<=` its COMBDLY, measured), paths `(D +=> Q)` and `(posedge GATE => (Q +: D))`,
  `$setuphold(negedge GATE, D, ...)` and `$width(posedge GATE, ...)`; compiles in Icarus, checked on a
  transparent/opaque sequence against the `latch` entry, and annotated by OpenSTA's SDF of a one-latch
  design (`IOPATH D Q`, `IOPATH GATE Q` onto the edge path; OpenSTA writes SETUP/HOLD against `negedge
  GATE` and WIDTH `posedge GATE`, which Icarus does not annotate): Q's events at the IOPATH delays to
  1 fs (`tests/test_verilog.py`, no ngspice). On paths and in the playback: its own section below.

Cost (tt, fresh cache, `scripts/latch_ci_cost.py`, ngspice analysis time): characterisation 503 decks,
319 s (GATE->Q tables ~110 s, D->Q 7x7 61 s and its fit training 57 s, setup/hold 45 s, the rest
load grid, power, pulse widths); the checks CI runs on it 139 s (off-grid 36 s, on-grid 41 s,
setup/hold transients of 6 points 51 s -- all 18 would be ~200 s -- pulse transients 11 s, Monte Carlo
leakage 100 op decks ~0.2 s of analysis, ~30 s of start-up), and ~50 s for the ss/ff sample: ~510 s
added to `make test`'s ngspice time on a fresh cache (~4-5 min of wall on CI's 2 cores).

## Pipeline paths (`lucor/designs/design.py`, `lucor/correlate/paths.py`)

DFF -> N inverters (fan-out 2) -> DFF for N = 2..10 as Verilog + SPEF (copies
in `tests/cases/`). OpenSTA (`lucor/sta/templates/paths.tcl`) reads the merged
Liberty, Verilog and SPEF, propagates the clock, prints `report_checks -format
json` and `report_dcalc` per stage, writes the path with `write_path_spice
-simulator ngspice` and an SDF that is read back (`read_sdf.tcl`). Lucor appends
`lucor/decks/templates/path_tail.sp` (measurements, launch state, the capturing
DFF as load) and runs the deck through the cached runner. Each inverter stage is
also run alone with a linear ramp of OpenSTA's input transition, which splits
a stage's error into the table/receiver part and the waveform-shape part.
OpenSTA 3.1's `write_path_spice` takes the last token of every `X` line in a
cell's subckt as a cell name, which our kit-device lines (`... w=.. l=..`) break,
so it is given `.subckt`/`.ends` shells and the deck's include is pointed at
the full netlists.

## The reset flip-flop on paths (`lucor/correlate/resetpaths.py`)

`Pipeline(n, dff="lucor_dfrtp_1", reset=...)`: the pipeline with `lucor_dfrtp_1` launching and
capturing, RESET_B of both on one net `rst_n`: **rpipe<N>** with `rst_n` driven by a TIEHI (the
clear never asserts; as Yosys's `hilomap` ties it) and **rstpipe<N>** with `rst_n` from a port
(Verilog + SPEF in `tests/cases/`, generated; the pipelines' SPEF rule). `make resetpaths`
(`reports/resetpaths.md`, N = 2..10; with `CORNER=ss_100C_1v60` / `ff_n40C_1v95`,
`reports/resetpaths_<corner>.md`: below); `tests/test_dfrtp_paths.py` runs N = 2 and 3 (both edges at
D) and the release checks. Same bounds as the pipelines.

- **rpipe, CLK-launched paths**: the pipeline path correlation unchanged (`write_path_spice`: the
  TIEHI's constant puts the launching flip-flop's RESET_B at VDD in its deck), the capturing
  lucor_dfrtp_1 (its clear inactive) as the endpoint's load. N = 2..10, both edges: arrival
  worst 2.58 %, median 1.33 % (bound 10 %); stage delay worst 11.74 %, median 3.57 %: every
  last inverter rising into the capturing D is outside its 10 % waveform bound (+10.83..+11.74 %),
  a row of `tests/unmet.toml` with its split: the inverter alone at OpenSTA's slew and Ceff is
  within 0.04 % of the table (the reference family), with its real receivers on the ramp 17 %
  faster -- D's max-view capacitance 3.71 fF (charge with the master transparent; the NAND's
  doubled n-device gate sits behind the D transmission gate) loads a 47 ps edge like ~2 fF.
- **rstpipe, the clear path** rst_n -> RESET_B->Q (Q falls) -> N inverters -> D: OpenSTA times
  it only with `sta_preset_clear_arcs_enabled` (`rstpaths.tcl`). OpenSTA 3.1's `write_path_spice`
  cannot export it: it crashes (SIGSEGV, an empty deck) on a path through the clear arc, and in a
  CLK->Q path's deck it ties every clear pin to ground -- asserted, so the flip-flop never switches
  (measured; OpenSTA issue #480). The SPICE side is Lucor's deck of the whole design (every
  instance, the SPEF's RC, the check settings, the same `.meas` lines; `design_path.sp`), each
  inverter stage also alone on the header's ramp (its input pin cut from its net). OpenSTA by
  default merges the slew at Q over CLK->Q and the clear arc (the worse, CLK->Q's 38.5 ps for
  the clear's own 30.1 ps: the first inverter then +10.9 %); the stages are compared with the
  clear arc's own slew (the launching CLK->Q arc disabled) and the arrival both ways. N = 2..10:
  arrival worst 2.64 %, median 1.52 % (merged slew: 4.05 %, 1.15 %); stage delay worst 10.70 %
  (the last-inverter row), the clear arc itself within 1.14 %.
- **Recovery / removal slack** (`run_release_checks`): OpenSTA's recovery (max) and removal (min)
  check of rstpipe2's launching flip-flop (RESET_B against CLK; its D the port, held at 1), at
  the rst_n input delay that makes each slack zero, against one transient of ten copies of the
  whole design released there, -8..+8 ps from it, and 5 ns before the edge (the reference
  family's measurement), with the characterisation's criteria. The zero-slack delay is taken
  from the check's margin and arrivals: OpenSTA's json writes 4 significant digits, so a
  recovery slack near the 10 ns period comes rounded to 10 ps (10016.02 ps as 1.002e-08).
  At tt: removal: SPICE's limit 0.09 ps from OpenSTA's (bound: the characterised value's
  margin, 1.25 ps). Recovery: SPICE's limit 0.70 ps later than OpenSTA's (OpenSTA pessimistic;
  margin 1.54 ps), C->Q 0.94 % slow at OpenSTA's limit. With recovery characterised at the
  grid's centre load (14.94 fF) it was 3.28 ps earlier (C->Q 1.30 % slow: the row this replaced;
  Q drives ~3.1 fF here, 1 % of its 172.9 ps C->Q is less than 1 % of 245.5 ps); the recovery
  written as the largest over Q's load grid (the reset flip-flop above) comes from 1.22 fF at
  this transition.
- **At ss_100C_1v60 and ff_n40C_1v95** (`make resetpaths CORNER=<corner> LVF=0`,
  `reports/resetpaths_<corner>.md`; the same code, the corner its only parameter). Arrival
  worst / median (decks at the corner's temperature): rpipe ss 3.83 / 2.11 %, ff 2.85 / 0.66 %;
  rstpipe (clear path) ss 4.24 / 2.61 %,
  ff 3.15 / 0.58 % (merged slew at Q: 3.74 / 1.96 %, 4.25 / 1.14 %) (bound 10 %). Recovery at
  OpenSTA's zero slack: SPICE's limit +1.34 ps at ss (margin 1.41 ps), +0.57 ps at ff (1.43 ps),
  C->Q 0.94 / 0.95 % slow there; removal -0.09 / -0.08 ps (margins 1.33 / 1.35 ps). Stage delays
  outside their bound: ss 45 of 126 (rpipe, worst 11.4 %) and 24 of 63 (rstpipe, worst
  11.0 %), ff 18 of 126 (worst 11.1 %) and 9 of 63 (11.7 %, the last inverter into the capturing
  D) -- as the plain pipelines' at these corners (36 and 9 of 126 there): the NLDM model on the
  ramp and the real waveform err in opposite directions (the report's split lines), and the last
  inverter carries the tt row's D-capacitance reason; stage transitions ss 99 / 49, ff 99 / 53
  outside. (The first run of rpipe, with its decks at ngspice's 27 C, gave ss arrivals 6.95 % and
  ff 54 of 126 stage delays outside: the temperature, Corners below.) 4 rows of `tests/unmet.toml` (delays and
  transitions per corner). Not in CI: a sample needs `lucor_dfrtp_1` characterised at the
  corner (985 decks at ss, several hundred seconds of ngspice), far beyond the ~60 s a CI sample
  may cost; the full set stays in the make target.
- Cost added to `make test` (ngspice analysis as recorded on this shared host, tt): in the
  characterisation the clear arc with the clock high (49 points, 2 decks: 63.5 s) and the quiet
  clear power deck (4.8 s); rpipe2/3 (14 decks, 12.8 s) and rstpipe2/3 (7 decks, 10.3 s) paths;
  the two release decks (82.7 s); the reset pipeline's power (2 decks, 13.2 s); off-grid of the
  clock-high clear arc (10 decks, 25.7 s); on-grid of both clear arcs (6 decks, 30 s); the new
  convergence families of the CI sample (128 decks, 99.1 s): 342 s in all.

## The latch on paths (`lucor/designs/latchpipe.py`, `lucor/correlate/latchpaths.py`)

Latch pipelines `lpipe<N>_<N>` (N = 7..10; lpipe5_5 for the playback; Verilog + SPEF in `tests/cases/`, generated; the
pipelines' SPEF rule, `design.star_spef`): DFF -> N FO-2 inverters -> `lucor_dlxtp_1` -> N FO-2
inverters -> DFF, one clock, the latch's enable the clock through an INV x1 (`clkb`: transparent
while the clock is low -- the positive-level latch used as a negative one, as Yosys's dfflibmap maps
`$_DLATCH_N_`). The clock's high phase W (period 10 ns) sets when the latch opens against the data the
launching flip-flop sends at the rising edge, from OpenSTA's own arrivals at a probe run
(`latchpaths.tcl`): **launch** -- the latch opens `SETTLE` = 1 x its GATE->Q delay after the later D
edge has arrived, so it launches the path (clock falling -> clock inverter -> GATE->Q -> N inverters
-> D; OpenSTA: startpoint the latch, clock `clk'`); **borrow** -- it opens `LEAD` = 1 x GATE->Q before
the earlier D edge, so the data passes through the open latch (clock rising -> CLK->Q -> N inverters
-> D->Q -> N inverters -> D): OpenSTA's latch check borrows the time at D ("time borrowed from
endpoint", 141.7 / 158.0 / 169.6 ps here) and gives it to the path out of the latch ("time given to
startpoint"), whose arrival is then the whole path's from the rising edge (checked: continuous with
the path into D to 1e-6 ns, and launched at the opening edge). Each high phase passes OpenSTA's
`report_check_types -min_pulse_width` (the run fails otherwise: with the flip-flops' clock-high
min_pulse_width the largest over Q's load grid, 0.24 ns at these clock pins, lpipe5_5's borrow high
phase of 190.7 ps and lpipe6_6's 240.2 ps fall under it, so the designs start at N = 7; with the
width at the grid's centre load, 150 ps, N = 5 had passed and N = 3 not, 103 ps). SETTLE and LEAD by a measured study (lpipe10_10, 0.25..2.5 x GATE->Q,
`reports/latchpaths.md`): the latch's SPICE delay settles by 1 x (borrow: D->Q +17.1 / +3.2 ps at
0.25 x, +1.03 / +0.10 at 0.5 x, <= 0.02 ps from 1 x on; launch: GATE->Q <= 0.37 ps at 0.25 x, <= 0.02
ps from 1 x on).

- **SPICE side**: OpenSTA 3.1's `write_path_spice` cannot export either path (measured on
  lpipe5_5 over the tt library): on the borrow path it crashes (SIGSEGV, an empty deck); on the launch
  path its deck's clock starts low (the latch transparent at the operating point) and the latch's D is
  a constant at the new value, so Q holds the new value from the start (run in ngspice for 12 ns, both
  edges: Q within 1.6 mV of D's rail, the capturing D never moves). Lucor's
  whole-design deck (`design_path.sp`, as the reset pipelines' clear path: every instance, the SPEF's
  RC, the check settings, the same `.meas` lines): clock low at the operating point (the latch
  transparent, holding the old value through its D), rising then falling W later, the flip-flops'
  slave nodes set by `.ic`; each stage also alone (its input pin cut from its net, the header's ramp
  at OpenSTA's transition, clock held low; for the clock inverter and GATE the latch opaque, `.ic` on
  its S). Refinement study (`make convergence`, family "latch pipeline paths", lpipe5_5 then -- lpipe7_7
  since --, not in the CI sample; run on its own here): 1120 movements under the seven refinements, worst 0.78 of the
  budget (step/4, a slew at u_b1/A, 0.157 %), every arrival <= 0.10 (0.020 %), none over.
- **Measured at tt** (`make latchpaths`, `reports/latchpaths.md`; 4 designs x 2 kinds x 2 edges,
  274 decks, 1083 s of ngspice): whole-path arrival worst -4.94 %, median 4.03 % (launch) and
  -3.35 % / 2.99 % (borrow), bound 10 %, every one STA-early; stage delays: every inverter within its
  bound (5 %, 10 % with the waveform reason), the latch's D->Q -6.0 / -8.1 % (alone on the ramp +1.56 /
  +1.44 %: the waveform, +8.0 / +10.3 %, in the 10 % bound), GATE->Q with Q falling -4.66 %, with Q
  rising **-10.17 %** (outside its 5 % bound, a row of `tests/unmet.toml`). The split: with the
  latch's D pin held by an ideal source (as the arc was characterised) GATE->Q in situ is within
  +1.07 / +0.82 % of the table; with D driven by its real INV x1 it is +11.7 % (Q rising) / +5.1 %
  slower: the opening enable connects D's driver, through the input transmission gate, to the storage
  node holding the old value, and the driver must flip it -- a load on D's driver no NLDM arc or pin
  capacitance carries. The cause is the cell's unbuffered D (the kit's `sky130_fd_sc_hd__dlxtp_1`
  writes its storage node through a clocked inverter fed by an inverter of D, so its D drives only
  transistor gates); the latch's stage transitions within 2.1 %; inverter stage transitions as the pipelines'
  (192 of 236 outside 5 %, a row).
- **At ss_100C_1v60** (`reports/latchpaths_ss_100C_1v60.md`, the grid's centre 0.224 ns; SETTLE/LEAD's
  plateau holds from 1 x there too): arrival worst -6.30 % / median 5.34 % (launch), -5.54 % / 5.04 %
  (borrow), bound 10 %. Stage delays 98 of 236 outside their bound (a row with its split): the FO-2
  inverters -10.6..-11.0 % (alone on the ramp +5.4 %, the real waveform +18 %: the pipelines' at ss),
  the clock inverter +7.0 % (its table +3.8 % against it alone with OpenSTA's Ceff, the GATE pin as
  receiver +3.1 %), GATE->Q -10.23 / -5.06 % (D held: +0.80 / +0.69 %; the D driver +11.9 / +5.9 %),
  D->Q with Q rising -11.37 % (alone +1.20 %, the waveform +14.2 %).
- **At ff_n40C_1v95** (`reports/latchpaths_ff_n40C_1v95.md`; the plateau from 1 x too): arrival worst -3.35 % / median 2.52 %
  (launch), -1.64 % / 1.42 % (borrow). Stage delays 16 of 236 outside (a row): the last inverter rising
  into a flip-flop's or the latch's D +6.4..+8.6 % (its table exact against it alone with OpenSTA's Ceff,
  45.869 vs 45.875 ps; the real D pins load a 22 ps edge like -10.4 %), GATE->Q with Q rising -8.79 %
  (D held +0.89 %, the D driver +10.4 %); D->Q -4.4 / -4.2 % within.
- `tests/test_latch_paths.py` (CI): lpipe7_7, both kinds and both edges, the latch stage alone and
  with D held (10 decks; lpipe5_5's took 34.1 s of ngspice on a fresh cache), lpipe5_5's playback (one deck, 11.2 s),
  and the pure checks (generator, path plans, OpenSTA's latch reports in
  `tests/fixtures/opensta/latch_*`, the playback stimulus with a high phase): ~45 s added to `make test`.

## Paths through real logic (`lucor/designs/realdesign.py`, `lucor/correlate/realpaths.py`)

Designs of our own (`tests/cases/realpaths/`: 4-bit counter with enable and synchronous clear,
8-bit LFSR with load, 4-bit ALU registered in and out, 4:1 mux tree, a 1011 sequence detector)
are synthesised by Yosys (`synth`, `dfflibmap`, `abc`, `opt_clean`) onto the merged library,
rewritten with scalar names and given a star SPEF (the pipelines' rule). OpenSTA
(`realpaths_list.tcl`, `realpaths_export.tcl`; clock 10 ns, propagated, inputs at the grid's
centre transition) picks the worst path to each of the 10 worst setup and hold endpoints and the
5 worst setup and hold paths from a data input port through a cell; each is re-timed on its own,
`report_dcalc -max/-min` per stage, exported by `write_path_spice` and run with the check
settings. write_path_spice sensitises each stage with the first cube of the Boolean difference,
not the `when` OpenSTA timed (23 of 35 multi-`when` stages differ; at 5 MUX2 stages the exported
state makes the other output edge), so Lucor sets each stage's side inputs to OpenSTA's arc (the
group whose delay is the path's increment). The capturing flip-flop loads D with CLK low (setup)
or high (hold). Without a SPEF, write_path_spice's 1e-4 ohm nets make ngspice's operating point
fail (measured); the SPEF is used instead of a wire resistance. Per stage, STA - SPICE splits
into four measured parts: table (the cell alone at OpenSTA's slew, state and Ceff: worst 3.7 %),
receivers (real receivers and RC vs the lumped Ceff), slew merging (OpenSTA's propagated slew vs
the path arc's own) and waveform. `make realpaths` -> `reports/realpaths.md`; at tt every setup
and from-port path is within 8.2 %, no hold path is optimistic by more than 0.5 % (the input
capacitance ranges: min analysis takes each receiver pin's smallest delay load over its states, a
bound: Where the numbers come from, Pin capacitance), and 6 hold paths are 10.2 .. 11.1 %
pessimistic (alu4_hold_2 -11.07 %; lfsr8_port_hold_0..4 -10.23 .. -10.49 %; rows of
`tests/unmet.toml`). With the earlier low ends (the smallest whole-edge charge, not a bound:
+6.86 % late on a fanned-out net) alu4_hold_2 was -11.40 %, fsm_port_hold_3 -11.66 % (now -9.59 %)
and the lfsr8 port hold paths -6.4 %; with one capacitance per pin every hold path was within
10 % but two alu4 hold paths were +4.3 % optimistic. Their cause, measured: min analysis loads
every net with each receiver's low end while the path's own next receiver always switches -- at
lfsr8_port_hold_0 (a data port -> NAND2 A rising -> NAND2 A falling -> D) the first NAND2's only
receiver is the next path stage (1.86 fF switching against its 1.28 fF low end; receivers part
-5.3 of the path's -9.6 ps) -- and the real waveforms' slews exceed the ramps' (alu4_hold_2:
waveform parts -28.8 of -44.0 ps). With each range's low end taken over the switching states only
(a path's own receiver always switches) every hold path of the CI subset is within -6.74 ..
+0.52 % (measured on branch capload, not kept): on a net with held receivers off the path that
low end is up to +16.9 % late (`make pincap`'s net: NAND2 A falling, 7 held; NOR2 A rising +23.8 %),
optimistic;
OpenSTA applies one value per pin, edge and analysis to every path through the net, and ignores
CCS receiver models. With the earlier TG-input MUX2 the four mux4 hold paths were -17.1 %
(the mux2 stages' waveform part -12.4 % median); with its data inputs into inverters -7.6 %. `tests/test_realpaths.py` runs every
hold path and each design's worst setup and from-port setup path (50 decks, ~70 s of ngspice).

## Verilog cell models and their playback (`lucor/verilog/`, `lucor/correlate/playback.py`)

`make verilog` writes `build/<corner>/lucor_<corner>.v` (`python3 -m lucor.cli verilog`): one
module per cell of the table, generated, nothing written per cell. Combinational outputs are an
`assign` of the Liberty function (`lucor/verilog/expr.py`, a small parser checked on every cell's
function against the table's evaluator); the flip-flop is the `always` block of its `ff` entry
(`clocked_on`, `next_state`, and an asynchronous `clear` or `preset` when the entry has one), the
latch the level-sensitive one of its `latch` entry (`enable`, `data_in`; its own section).
The `specify` block has one path per Liberty timing group (the characterisation's arc list:
`+=>`/`-=>` by sense, `if (...)` for each `when` state of an input with several), the edge path
CLK->Q (and an asynchronous control's asserting edge to Q), and for the flip-flop `$setuphold`, `$width` on both clock phases, and, with a clear,
`$recrem` and `$width` of its active level (limits 0 until an SDF sets them). The models compile
in Icarus and lint clean in Verilator `-Wall`; each combinational model is checked on every input
state against its function, the flip-flop (and a synthetic one with `clear`) against its `ff`.
A clear's path is written once per clock level (`if (CLK)` / `if (~CLK)`, delays from parameters),
as the Liberty's two clear groups; OpenSTA writes them under `COND CLK` / `COND ~CLK` with no rise
delay, and as 0 unless `sta_preset_clear_arcs_enabled` is set (`playback_sdf.tcl` sets it;
measured). `tests/test_verilog.py::test_clear_delay_per_clock_level` shows each level's delay
reaching Icarus (0.055 ns with the clock high, 0.067 ns low). No played-back design has a reset
flip-flop yet.

Playback (`reports/verilog.md`): each pipeline (N = 2..10) and counter4, lfsr8 and alu4 are run
twice with one stimulus (`tests/cases/playback/*.stim`; data ports change one at a time while
the clock is low): in Icarus with the models and OpenSTA's SDF of the design and its SPEF
(max view, `-Tmax`), and as one ngspice transient of the whole netlist (cell netlists, the SPEF's
RC, the check settings; 3 ps step cap; refinement study: step/4 moves every crossing by 0.36 ps
(0.14 % of its time from launch) at most, reltol/10 0.28 ps, the other method 0.28 ps, gmin and
abstol/vntol nothing). Every transition of every net a cell drives is compared, from its launching event (clock
edge or input change), edge by edge. What Icarus 13 annotates, measured (`lucor/verilog/sdf.py`):
IOPATH yes; COND no (OpenSTA's expressions are a syntax error to it and a COND's IOPATH is never
applied), so each conditional delay is set by `defparam` on the model's conditional-path
parameter (Icarus honours the `if` at run time); INTERCONNECT only with `-ginterconnect` (and to
an output port only when the port is connected, as the testbench does); TIMINGCHECK not at all.
Bound: 10 % per transition (1 ps floor). Measured at tt: every pipeline transition within
(504 transitions, worst +7.09 %, median 0.83 %); in counter4, lfsr8 and alu4 35 of 580 transitions
are outside, every one late: OpenSTA's max view loads each net with its receivers'
capacitance-range high ends while most receivers hold their outputs (worst +16.7 %, lfsr8; with
the earlier TG-input MUX2 alu4 had 27 outside, worst +25.9 %, now 5, +16.6 %; the min view of
the same transitions -6.8..+6.5 % but counter4's n24 into a flip-flop's D -26.4 %: the min view's
low ends are each pin's smallest delay load), and 12 windows where one simulation makes a pulse the
other does not (a gate whose two inputs move in opposite directions within its delay). These are
rows of `tests/unmet.toml`. The views, measured: OpenSTA 3.1's `write_sdf` writes `(min::max)`
with no typical value, and Icarus 13 with `-Ttyp` annotates such a triple as 0 (a test SDF of
`(1.0::2.0)`: -Tmin 1.0 ns, -Ttyp 0, -Tmax 2.0 ns), so the max and min views are the two there
are. Part of the lateness is the pin capacitance itself: with every pin capacitance and range
from the input charge up to the delay threshold (the driver's delay load; branch capload, commit
dfc6401) 1 of the 580 transitions is outside (lfsr8 n47 rising 11.2 ns after en, +10.35 %; worst
counter4 +8.45 %, alu4 +9.25 %) and the pipelines' transitions run early along the chain (pipe10
-7.97 %), for the reason the library keeps the whole edge's charge (Where the numbers come from,
Pin capacitance). `tests/test_playback.py` runs pipe2, pipe6 and counter4 (3 decks, 40..60 s of ngspice by
the host's load, ~45 s wall on 3 workers); `make verilog` all twelve designs (580..700 s of
ngspice).

With the latch (`make verilog` adds them): **lpipe5_5** (the latch pipeline, `lucor/designs/latchpipe.py`)
and **lacc4** (`tests/cases/realpaths/lacc4.v`: a 4-bit register plus a 4-bit input into four latches
transparent while the clock is low -- Yosys's `$_DLATCH_N_`, mapped by dfflibmap onto `lucor_dlxtp_1`
with an INV x1 on each enable -- XORed with itself rotated back into the register; 63 cells). A latch
whose enable is the inverted clock opens at the falling edge, so their stimuli set the clock's high phase
(`high_ns 2` of a 6 ns period: the rising edge's data settles at the latches' D before they open) and make
the falling edge a launching event (`falling_launch 1`; a high phase past half the period is refused: the
data inputs change while the clock is low, 1.4 ns after the falling edge here); in lacc4 the inputs then
change while the latches are transparent (D->Q). Measured at tt: lpipe5_5 105 transitions, worst
-7.00 %, median 1.66 %, none outside (its latch output `m` launched by the falling edge); lacc4 543
transitions, median 2.74 %, 22 outside, every one late (+10.2..+19.6 %) and none a latch's output: the
max view's capacitance-range high ends as in the other real designs (the min view of the same
transitions -20.9..+8.2 %, SPICE between the views at 16), and 3 Icarus-only pulses (97.8..154.8 ps on
n57..n59, an XOR's two inputs moving within its delay) -- rows. `tests/test_latch_paths.py` plays
lpipe5_5 back in CI (one deck, 11.2 s of ngspice on a fresh cache). At ss_100C_1v60 (run once, not in
`make verilog`: `lucor.cli playback --corner ss_100C_1v60 --designs lpipe5_5 lacc4`): lpipe5_5 105
transitions, worst +6.97 %, none outside; lacc4 15 of 543 outside, one of them early (-42.6 %: n53, a
NOR2 of two latch outputs, falls 7.1 ps after an input change in Icarus and 12.3 ps in SPICE, while any
input reaches it only through the adder and D->Q: at ss the input cone outlasts the stimulus's 0.8 ns
slot, so the transition is the previous input change's; the stimulus is sized for tt). At ff_n40C_1v95:
lpipe5_5 worst -5.95 %, none outside; lacc4 25 of 541 outside, every one late (+10.0..+24.2 %), and 4
pulse windows (rows).

## Block leakage, rings, Monte Carlo, shipped tables

- **Block leakage** (`lucor/designs/block.py`, `lucor/correlate/blockleak.py`): a block of
  every cell (incl. a DFF -> 3 FO-2 inverters -> DFF pipeline), 52 static states; OpenSTA
  `report_power` under case analysis (inputs and each flip-flop's Q) vs one ngspice
  session of operating points, every net checked against its logic value. The NAND2/NOR2
  stack-effect order is written down in `STACK_ORDER` with its reasoning and checked
  against the Liberty; drives 2 and 4 (m = k copies) keep x1's order, every state k times
  x1's (to the written digits; tested within 1 %).
- **Rings** (`lucor/designs/ring.py`, `lucor/correlate/ring.py`): enable NAND + INV x1,
  5/11/21/51 stages and an 11-stage FO-2 variant. OpenSTA sees the loop cut at the net
  back into the NAND (a stand-in NAND carries that net's load); the entering transition
  is iterated to the returning one (0.1 %); period = rise lap + fall lap. ngspice runs the
  closed loop from its enable-low state; a ring whose swing stays under half VDD is
  reported as not oscillating, never given a period.
- **Monte Carlo** (`lucor/correlate/montecarlo.py`): sample i's decks include a model file
  with `.option seed=BASE+i` and the kit's `tt_mm` section; FO4 chain spread (4 sigma /
  mean), per-sample thesis setup and the 99 % capture margin, leakage spread per state
  (`make montecarlo`: every cell; CI: one cell per footprint, its smallest drive -- the x2/x4
  are the x1's devices at m = k, and 100 op decks per cell cost ~0.3 s of start-up each).
  Measured: every x2/x4 state's relative spread equals its x1's to the printed digit (INV `!A`
  385.4 % at x1, x2 and x4): an instance with m = k takes one mismatch draw, scaled by k. A laid-out
  x4 with four independently varying fingers would average towards half that spread, so the
  netlists as written overstate the larger drives' leakage spread.
- **Power** (`lucor/characterise/combinational.py`, `sequential.py`, `lucor/correlate/dynpower.py`):
  every arc deck integrates the supply current per edge; `internal_power` = supply energy
  of the edge, less C_load·VDD² on a rising output (STA's switching power); hidden power
  per (input, side state holding the output); the flip-flop's CLK pin carries the clock
  energy with Q held and Q the extra when it switches. Checked by `make power`:
  report_power of a DFF -> 4 FO-2 -> DFF block vs an ngspice transient over three clock
  periods and three data activities.
- **Corners** (`make corners`, `tests/test_corners.py`): the same flow with the corner as
  its only parameter; the transition-grid rule reads each header's driver-waveform index
  (tt/ff 0.01..1.5, ss 0.01..5 ns). Pass marks at ss and ff: the merged library reads
  clean in OpenSTA and maps in Yosys (`abc`, `dfflibmap`), off-grid as at tt, whole-path
  arrival 10 %; stage delays are reported there with their ramp/waveform split. Measured
  against the reference family with no wider bound (each table on its own load index, Load
  index per table above): at ss NAND2 A `cell_rise` (x1/x2/x4, 4..5 of 10 points, worst −9.75 %)
  and at ff thirteen `cell_fall` tables of INV, NOR2 and AOI21 (slow inputs, worst −78 % on a
  2 ps NOR2 delay) miss by more than 5 %, and for each no 7x7 table on the best load index of
  the 19 candidates can pass (proven by the search's exact stage: 1.04× at ss, 1.01..1.32× at
  ff); their cells are left out (rows of `tests/unmet.toml`). The bound is not widened.
  Pipelines (N = 2..10, both edges; `make corners`, reports/corners.md): arrival worst 4.08 %
  (median 2.52 %) at ss, 2.08 % (0.70 %) at ff; stage delays outside their bound 36 of 126 at
  ss (worst 11.0 %), 9 of 126 at ff (6.7 %); stage transitions 99 and 91 of 126 (rows).
  *Temperature*: the path, real-path, stage and pin-charge decks set no `.temp` until this
  was found (OpenSTA's exported deck sets none), so they ran at ngspice's 27 C at every corner;
  with the corner's own temperature the ss arrival worst went from 7.16 % to 4.08 %, its stage
  delays outside from 45 to 36, ff's from 54 to 9 (tt: 0.03 %). `tests/test_pure.py` holds
  every whole-deck template and appended tail to `.temp {{temp}}`.
  The reset flip-flop's paths, recovery/removal slack and RESET_B power run at ss and ff
  through their own targets with `CORNER=` (`reports/resetpaths_<corner>.md`,
  `reports/power_<corner>.md`; figures under "The reset flip-flop on paths").
- **Setup/hold decks' time step**: ngspice's truncation-error control with trtol 0.05
  (its default is 7) sets the step across every edge, and a 499.969 ps cap (a prime number
  of fs, off the 10 ps lattice the decks' PWL corners lie on -- a cap on it made ngspice
  abort with "timestep too small" at ss) only bounds the quiet stretches. Against the
  former 4.987 ps cap run at step/4 (the converged reference), over 18 searches at tt and
  10 at ss: t_c,CQ within 0.04 ps, t_d,DQ 0.26 ps, t_setup 0.64 ps (tolerance 1 ps), t_d,CQ
  0.69 ps (it follows t_setup); the former cap itself sat up to 0.60 ps (t_d,DQ), 3.3 ps
  (t_setup) and 8.2 ps (C->Q next to the capture cliff) from it. ngspice time of the
  searches x4.2 (tt) and x9.3 (ss) less (`EDGE_TMAX_S` in
  `lucor/characterise/sequential.py`, with every measured movement).
  The former 9.973 ps / Gear / reltol 1e-4 sat 0.68 % high.
- **Shipped tables** (`lucor/gates/shipped.py`): report only; the kit's tables are read
  in place and never copied; our cells and the kit's own netlists run at the shipped
  index points.

## LVF proof on paths and rings (`lucor/correlate/mcpaths.py`, `lucor/sta/pocv.py`, `lucor/correlate/lvfcheck.py`)

`make lvf-check LVF_LIB=<library with LVF>` (default the merged library; one without
`ocv_sigma_*`/`ocv_std_dev_*` delay tables is refused by name) writes `reports/lvf.md` (+ PNG:
histograms, a QQ plot). Two sides that share nothing but the netlists:

- **Monte Carlo truth** (`mcpaths.py`): ngspice with the kit's `tt_mm` section, one deck per
  sample: a per-sample model file with `.option seed=20270101+i` (the FO4 study's file maker),
  cached by seed, 200 samples. The decks are the checks' own, never the characterisation's:
  the pipeline path check's (OpenSTA's `write_path_spice` export + `path_tail.sp`, FO-2 pipelines
  N = 2..10, both edges at the capturing D; value: clock port 50 % -> u_c/D 50 %, OpenSTA's
  arrival), the real-path check's whole-path deck (the worst setup path of counter4, lfsr8,
  alu4, fsm) and the ring check's closed loop (5/11/21 stages; value: the period), all with the
  check settings. Their run length comes from the nominal SPICE run rounded to 2 digits, so a
  sample's deck does not change with the library checked. Measured: every device of a deck
  draws its own mismatch (`mc_copies.sp`: 16 INV x1 copies, 200 seeds: within-deck sigma
  3.962 ps, across-deck sigma of one copy 3.962 ps, mean correlation between copies -0.003),
  and a seed simulated again gives the same values to the last digit. The ring decks time 2
  periods after 2 (the ring check: 10 after 5): over nominal + 8 seeds per ring the period
  moved by at most 4e-6 of itself, for ~2.5x less ngspice time. Per path/ring: mean, sigma,
  mean + 3 sigma and skewness with 95 % intervals by percentile bootstrap (2000 resamples,
  fixed generator seed), sigma also by chi-square.
- **OpenSTA 3.1 statistical mode** (`pocv.py`, templates `pocv_paths.tcl`, `pocv_ring.tcl`,
  `pocv_realpaths.tcl`): `sta::set_pocv_mode normal|skew_normal` is set before anything is
  timed (switching it after a report crashed OpenSTA 3.1, measured), the arrival is read with
  `sta::set_pocv_quantile q` at q = 0..3 (`data_arrival_time` is the arrival at that quantile;
  `report_checks -format json` prints the mean). Measured on the synthetic library: in `normal`
  mode A(q) = mean + q sigma exactly; in `skew_normal` A(q) is a parabola in q (the
  Cornish-Fisher form mean + sigma (q + g/6 (q^2 - 1))), read back to mean, sigma and skewness.
  Rings: the ring check's loop cut and lap iteration; period = rise lap + fall lap, sigma the
  laps' in quadrature. Which groups it reads (measured on the synthetic library, each group
  zeroed in turn): `normal` takes `ocv_std_dev_*` where the arc has it (zeroing `ocv_sigma_*`
  beside it moved nothing) and `ocv_sigma_*` otherwise; `skew_normal` ignores `ocv_sigma_*`
  (sigma 0 without the `ocv_std_dev_*` groups). And with the pipelines' SPEF read, normal mode's arrival variance at a pin
  behind a net is twice the sum of the stage variances it prints (pipe2 rise: stage sigmas
  8.771, 1.835, 2.619 ps, arrival sigma 13.202 ps = sqrt(2 x 87.16)); without parasitics it
  is the sum (8.83 ps). With each net's SPEF capacitance as a lumped load instead (`set_load`,
  `pocv.spef_loads`) the variance is the sum too and the mean moves 0.14 % from the SPEF reading
  (pipe2: the star's 20 ohm branches are what it leaves out), so the pass marks take the paths
  with lumped nets, the SPEF reading beside them.
- **Pass marks**: mean within 2 % of the Monte Carlo mean; sigma within 10 % of the
  Monte Carlo sigma or inside its 95 % bootstrap interval, whichever is wider; the 3-sigma
  arrival and skewness reported beside them.
- **Result at tt** (`make lvf-check` on the merged library with its variation tables,
  reports/lvf.md; 25 paths/rings x 2 modes with nets lumped): sigma within 10 % (or the Monte
  Carlo's interval) at 48 of 50 -- every pipeline edge -3.2..+9.3 %, the real-logic paths
  -7.9..+6.8 %, ring5 -3.0 %, ring21 -9.8 %; ring11 -17.8 % (a row); median |sigma error| 2.3 %.
  Mean within 2 % at 43 of 50 (median 1.5 %): the misses are the paths' nominal NLDM error
  (lfsr8 +5.9 %, fsm +3.3 %, alu4 +2.2 %, pipe9/pipe10 -2.2 %; rows), not the variation. With the
  SPEF read OpenSTA's sigma is +29..+64 % (the doubled variance above). The STA side's tests
  run on `tests/cases/synthetic_lvf_tt.lib`, a SYNTHETIC test input
  (`scripts/make_synthetic_lvf.py`: the sample library's INV x1, enable NAND and flip-flop with
  invented sigma = 5 % of each delay, its own variation groups removed). Truth measured (reports/lvf.md, 200 samples, 95 % bootstrap
  intervals): pipeline arrival sigma 7.84 [7.13, 8.52] ps (pipe2 rise) .. 10.21 [9.29, 11.11] ps
  (pipe10 fall) -- the launching flip-flop's CLK->Q carries most of it --, the real-logic paths
  9.45..11.56 ps, ring periods 2.63 / 4.41 / 5.46 ps (5/11/21 stages); sample means 0.08..0.50 %
  above nominal; skewness -0.29..+0.38, its interval excluding 0 only for ring21 (+0.38 [0.15,
  0.60]). The whole truth: 5283 decks, 9074 s of ngspice.
- **Where a ring period's sigma comes from** (measured; `make lvf-check LVF_DESIGNS="ring5 ring11
  ring21" LVF_REPORT=reports/lvf-rings.md`, ~4200 s of ngspice: `--designs` picks pipeN, ringN and
  real designs, the full truth is ~9000 s). Every ring sample's deck also times each node's two
  crossings in its first timed period (`ring.stage_measures`; the period is the same value to the
  last digit: ring11 4.413 ps again), so each sample gives its 2 x stages stage delays, and their
  covariance splits the period's variance (`mcpaths.ring_breakdown`). ring5 / ring11 / ring21, ps:
  the stages' own variances summed (what OpenSTA's model does) 2.60 / 3.87 / 5.21; with the
  covariance of consecutive stages and of a stage's two delays 2.80 / 4.25 / 5.70 (consecutive
  stages correlate +0.16 median, a stage's two delays -0.01, OpenSTA's two laps -0.03..-0.14, so the
  laps' quadrature is right and `pocv.sta_ring` keeps it); every other pair -- stages with no device
  or edge in common, whose true covariance is 0 -- adds -0.93 / +1.39 / -2.68 ps^2, the sampling
  error of these 200 samples: it takes ring11's sigma from 4.25 to 4.41 (+3.8 %) and ring5's and
  ring21's down (-6.1 %, -4.2 %). Against the coupled truth OpenSTA (2.55 / 3.63 / 4.92) is -9.0 /
  -14.7 / -13.6 %: ring11's -17.8 % is -6.2 % (each stage's sigma in the ring above the tables:
  inverter falling 1.05-1.07 in the ring, 0.966 in the tables; rising 0.44-0.45 vs 0.419; the
  NAND 1.17 / 0.43 vs 1.197 / 0.48), -9.1 % (the consecutive stages' covariance) and -3.6 %
  (sampling). On an ideal ramp of the ring's own transitions into INV x1's input capacitance (a
  fresh reference Monte Carlo, 200 samples per edge) the inverter's fall sigma is 0.800 [0.729,
  0.888] ps and its rise 0.405 [0.368, 0.449] ps: the table's 0.966 / 0.419 lie within their own
  50-sample interval (x0.835..x1.245) of it, and the ring's stages spread more than the cell alone -- a stage's mismatch moves its output edge,
  and with it the next stage's delay, and a stage's input capacitance loads the stage before.
  OpenSTA 3.1 carries neither: its stages are independent and it does not propagate transition
  variation (measured: every `ocv_sigma_*_transition` and `ocv_std_dev_*_transition` table of the
  sample library zeroed -- 138 tables -- moves no ring's mean or sigma, in either mode). The
  cause is OpenSTA's model, not the tables, the pocv reading or the laps' combination; the row
  stays, with these figures (ring5 and ring21 pass the mark only by their samples' luck).
  CI (`tests/test_lvf.py`, slow; 64 decks, 26 s of ngspice on a fresh cache): pipe2 at 20 seeds
  and the independence deck (reproducible seed, new draws per seed, independent devices);
  `tests/test_lvf_pure.py`: golden parses of saved statistical-mode output, the readings, the
  intervals and the pass marks.

## Variation tables (LVF: `lucor/characterise/lvf.py`, `make lvf`, reports/lvf-tables.md)

`make lib` writes every timing arc (combinational arcs, CLK->Q, the latch's GATE->Q, the clear
arc with the clock low and with it high) with its variation: `ocv_sigma_cell_rise/fall` and `ocv_sigma_rise/fall_transition` (`sigma_type :
early_and_late`; OpenSTA `sta::set_pocv_mode normal`) and `ocv_std_dev_*`, `ocv_mean_shift_*`,
`ocv_skewness_*` (`skew_normal`), on the arc's own 7x7 template and index (`lucor lib --no-lvf`
leaves them out; the tests' session libraries are written without them). `make lib` writes
them for the cells its nominal gates let through, then judges every group against a fresh
Monte Carlo (the variation gate: a group outside the band, or not judged, is written without its
`ocv_*` groups; What a corner's library holds). `make lvf` runs `make lib` at tt, ss and ff and writes
reports/lvf-tables.md (every cell's tables at every corner, the interpolation study and the
check at tt). OpenSTA 3.1 reads the written libraries without a word in both modes and uses
them (its pocv arrival moves; `tests/test_lvf.py`), Yosys reads and maps them.

- **Samples**: the LVF deck family (`lvf_arc.sp`, `lvf_edge.sp`, `lvf_meas.sp`): 50 copies of
  the cell in one deck on one ideal input ramp, each its own output and load, a per-sample
  model file (`.option seed`, the kit's `*_mm` section). The kit draws the threshold mismatch
  per subcircuit instance at netlist expansion: measured (`tests/test_lvf.py`, INV x1, 4 decks x
  25 copies): one-way ANOVA between decks p = 0.25, neighbouring copies' correlation +0.08
  (n 96; 99 % band +-0.27), so a deck is 50 independent samples; a seed fixes every copy (10
  copies repeat the first 10 of 25 to 1e-6). Seeds: 20270101 + 100 x the cell's place in the
  cell table (+ k per deck), so no two cells share a draw sequence.
- **Drive multipliers**: a device at m = k is one instance and draws once, with the sigma of
  the subcircuit's own mult = 1. Measured: INV x4 (m = 4) at 4x load equals INV x1 copy for copy
  (0.000 %), sigma 4.217 ps both; the LVF decks write every m = k device out as k instances
  (`unroll_multipliers`: k fingers, k draws), and INV x4's sigma is then 1.907 ps, 0.45 of INV x1's
  (1/sqrt(4) expected; F band 0.40..0.65). The Monte Carlo leakage report above still uses the
  netlists as written.
- **Plan** (`LVF_PLAN`, `FF_PLAN`): the grid points at rows x columns (0, 2, 4, 6) x (0, 2, 4, 6)
  (16 of 49; both ends and the centre of each axis), 50 copies each (sigma's 95 % chi-square
  interval x0.835..x1.245). The other 33 points: each copy's deviation from the nominal copy
  (the same deck family with the nominal models: it reproduces the nominal tables within
  0.015 %, so the family's own offset never enters the mean shift), scaled by the nominal value
  (a delay's by |nominal| + input transition: delays cross zero at slow ramps and light loads,
  their spread does not), carried by a cubic spline in log(transition) and log(load) -- a copy's
  deviation is its devices' mismatch times smooth sensitivities, where a sigma (a root of a sum of
  squares, with dips where sensitivities cancel) is not smooth -- and added to SPICE's nominal
  grid value. Measured against every grid point's own Monte Carlo (the same copies, so only the
  interpolation differs): reports/lvf-tables.md.
- **Step rule**: the ramp rule across the input ramp (breakpoints), the edge rule (20-80 time / 30)
  across the window that holds every copy's output edge (from the nominal edge, never starting
  before the input ramp: below; a point with a copy outside it runs again with its copies' window), the coarser of the two elsewhere; the
  transient ends 2 delays + 6 20-80 times past the ramp (on a whole ps). Against the nominal
  decks' rule, the same 50 copies of INV x1 at all 49 points: delays within 0.012 %,
  transitions 0.19 ps, sigma 0.12 %; step/4 moves every copy's value by at most 0.04 of the
  numerical budget (0.2 %, 0.04 ps), Gear by 0.06 (NAND2 x1, 10 copies at the grid's corners).
- **Check** (`lucor/gates/variation.py`): sigma at held-out grid points against a fresh Monte
  Carlo of the reference family (`mc_arc_deck`: its own template, one copy per sample with its
  own sources, 0.499 ps step, Gear and the check tolerances, waveforms measured in Python; seeds
  20280101..), reported with the fresh Monte Carlo's 95 % interval and the F band of the ratio.
  At tt (5 arcs x 3 held-out points x 4 tables, 100 fresh samples each): 37 of 60 table sigmas
  inside the fresh Monte Carlo's own 95 % interval, 52 of 60 inside the F band of two samples
  (50 vs 100); every delay inside the F band (ratios 0.79..1.23); the 8 outside are transitions
  whose sigma is 0.05..0.6 ps (0.2..1 % of the value: slow input, light load, where the output
  follows the input ramp and the per-copy spline misses a kink), ratios 0.29..2.40, and INV x4's
  fall transition at the smallest point (0.71). The interpolation study (the same copies at all
  49 points): delays' sigma carried to the 33 skipped points within 2.8..4.5 % median, 18.4 %
  worst (INV x1, NOR2 x1); transitions 7..32 % median, up to 4.7x where their sigma is tiny
  (at most 2 % of the nominal value).
- **Decks ngspice aborts** (measured at ss_100C_1v60, where an earlier `make lvf` run stopped):
  every output window starts no earlier than the input ramp's start (`nominal_window`,
  `_copies_window`). Before, a window was the nominal edge's 50 % crossing less its half-width,
  wherever that fell; for a slow output edge after a fast input it fell in the quiet stretch before
  the ramp, and at AOI21 B1 (input transition 0.01 ns, 1.08 fF, input falling) its first corner
  fell 6.9 fs (when !A1&A2) and 0.2 fs (when A1&!A2) after t = 0. ngspice (XSPICE build: breakpoints
  are never merged, and the step after one is a tenth of the gap to the next, a hundredth at the
  first time point) then takes a first step of ~7e-17 s, over which the DC solution's residual
  charge is a current Newton cannot settle: "timestep too small; initial timepoint: trouble with
  node vin#branch", reproduced on that point alone; with the corner at 20 fs the same deck runs,
  and a corner 0.5 fs after the ramp's start mid-run is harmless (measured with the runner's
  `.spiceinit`; without it, i.e. other copies, also at 69 fs, 0.2, 0.69, 2 ps and left out). No copy's output moves before its input does, so the corners before the
  ramp resolved nothing. What the rule moves on decks that converged without it
  (`scripts/lvf_window_study.py`: every plan point whose window used to start before the ramp,
  10 copies, the window as it was and as it is, the same copies; budget 0.2 % / 0.04 ps):
  ss (AOI21, MUX2: 100 of 176 arc points, 99 converged old decks, 396 tables) worst 0.234 of the
  budget (MUX2 A0 cell_rise at 0.01 ns / 0.143 pF, 0.53 ps of ~1.13 ns), median 0.006, sigma moved
  at most 0.38 %; tt (INV x1, NOR2 x1, AOI21, MUX2: 164 of 224 arc points, all converged, 656 tables) worst 0.258 (MUX2 S->Y
  cell_fall at 0.01 ns / 0.185 pF, 0.36 ps), median 0.007, sigma at most 0.36 %. The retry that reran an aborted deck with such windows
  (`_run_retrying`) is gone: a deck ngspice aborts raises, naming the deck. LVF decks have a
  4 h timeout (`DECK_TIMEOUT_S`): on the 8-core machine `chip` under a load of ~40 the runner's 900 s
  default killed converging AOI21 decks at ss.
- **Not solved: MUX2 A0->Y when !A1&!S at ss** (seed 20271401, 50 copies; that run's
  other abort): with the windows from the ramp its deck still stops, at point p12 (input
  transition 5 ns, 0.136 fF, input rising) at t = 14.478 ns, mid-ramp, on a regular 2.035 ps
  window corner (no two breakpoints of that transient closer than 2.8 fs), time step 1.2e-23 s,
  "trouble with node vin#branch". That transient as a deck of its own aborts at the same time
  with the same step (measured): it is that point's, with these copies, not the ngspice session's, so
  no rerun of the point (or of the deck) can stand in for it. It is not one copy's: that
  transient with only its first k copies (the draws of a prefix repeat: 25 vs 37 copies equal
  to the last digit) runs at k = 12, 25, 37, 38, 39, 42 and aborts at k = 40, 41, 43, 50 --
  every abort at t = 14.4782 ns, which is one of the output window's corners (14478.1509 ps;
  the next 2.035 ps on, no other breakpoint within 3.5 ps). So it is the shared step sequence
  meeting that corner, with copies 39/40 among those whose edge is then in progress. Open: why
  ngspice cannot settle the step after that corner (it cut the step 8-fold down to 1.2e-23 s);
  a fix that moves or drops such corners is a change of the step rule and needs its own
  refinement study.
  `make lib CORNER=ss_100C_1v60` stops on this deck. Measured beside it: the deck with its other
  31 transients commented out gives its first transient's values to the last digit, and its
  point p11 (input falling) as a deck of its own gives its in-deck values to the last digit: the
  draw does not depend on the control section. A manual rerun of a deck must use the runner's
  `.spiceinit` (`set ngbehavior=hsa`): without it the same deck gives other values (delays up to
  29 % apart at its first point) -- the AOI21 measurements above were repeated with it (the 6.9 fs
  corner aborts; at 20 fs, and 0.5 fs past the ramp's start, the deck runs).
- **CI** (`tests/test_lvf_tables.py`): the draw and multiplier measurements above, the LVF family against
  the nominal tables (0.015 %), INV x1's tables on 16 points x 25 copies written with the session's
  library (OpenSTA silent in both modes, its pocv arrival later with the tables than without;
  Yosys maps with it), the step rule refined (step/4, Gear) and the centre point against a fresh
  reference Monte Carlo (F band); ~2 min of ngspice on a fresh cache. Without ngspice: the edge that
  aborted at ss gets its window from the input ramp, and every committed sample library with
  variation tables (samples/, one per corner) is read silently by OpenSTA in both pocv modes, its
  3-sigma arrival through two INV x1 later than the mean, and Yosys maps with it. No ss/ff Monte
  Carlo sample runs in CI: INV x1 on 16 points x 25 copies costs 88.6 s of ngspice at ss and
  54.6 s at ff on a fresh cache (measured; the nominal INV x1 beside it 54.0 / 43.7 s), over the
  60 s allowed; the full sets are `make lvf`'s.
- **Deck sizing** (`lvf.job_parts`, `run_lvf_decks`): a job (an arc's 16 points x 50 copies) as one
  deck was 1329-2578 s of ngspice on the machine `chip` (80 such decks at tt: the table in the set-up part). A
  job is now split: a point predicted over `LVF_DECK_SECONDS` (60 s) runs each edge as a deck of its
  own, the others are dealt out in turn into the fewest decks predicted within it -- the same netlist,
  seed and copies, so the same draws. *The values do not move* (`scripts/lvf_split_study.py`: each job
  as one deck and as its parts, refined reruns included, every echoed y0, y1, d and s compared):
  INV x1 A->Y (1 deck against 2), NAND2 x4 A->Y when B (against 17), MUX2 S->Y when A0&!A1
  (against 16) and lucor_dfxtp_1 CLK->Q when D (against 15): 22400 of 22400 values equal to the
  last digit ngspice printed (`LUCOR_CACHE=<fresh> taskset -c 2-7 python3
  scripts/lvf_split_study.py --jobs 6` on b8af644, the 8-core machine `chip`, a CI run pinned to the other
  two cores, load average 13-14). Its 60 decks gave 0.0402 s of ngspice per unit (median;
  0.0117..0.0711), the whole-job decks 577-738 s, the longest part 127.8 s (dfxtp CLK->Q part 15/15,
  predicted 70 s). *Cost model*: `deck_cost` = devices x copies x the step rule's time points / 1000
  (`time_points`: the transient at its quiet step, plus the input ramp's and the output window's
  breakpoints) x `LVF_SECONDS_PER_UNIT` = 0.03 s (the last full set of tables' recorded 14476 s over
  its units). Points differ: NAND2 x4 A->Y's 16 points as decks of their own (recorded under a load
  of ~20) took 118-431 s, x3.6 apart per point and x2.0 per unit of the time points. CPU seconds of
  single decks run alone by `ngspice -b` with Lucor's `.spiceinit` (the host at a load of 22-33, so
  ngspice's recorded analysis time, wall-clock, ran x5.1-5.4 the CPU): BUF x1 part 1/3 57.0 s for
  55.0 s predicted, NAND2 x2 A->Y part 1/5 83.1 / 59.5 s, MUX2 A1->Y at (1.5 ns, 1.23 fF), both
  edges, 137.5 / 59.4 s, lucor_dfrtp_1 CLK->Q, Q rising at (1.5 ns clock, 1.22 fF), 268.1 / 84.0 s:
  where the copies' edges spread over a wide window (a slow ramp into a light load) the model is low
  by up to x3.2. The flip-flops' are single (point, edge) decks already: a smaller one needs fewer
  copies per deck, i.e. another draw for every point of the arc (each copy is carried across the
  points), not done: under that load of 22-33 the longest were ~4.5 min of one core; on a quiet
  host (the cold `make lib` of 0c382ab in the set-up part) 107.9 s, none over two minutes. The
  costliest go out first; the refined reruns (a part's points whose copies left their window) run
  after the first runs, each no costlier than its part.
- **Cost** (tt, all decks as recorded; the machine `chip` shared with other work): the variation of every
  timing arc 11473 s of ngspice against the nominal characterisation's 3579 s (x3.21; the
  combinational cells alone x4.35); a copy costs in proportion to its devices (NAND2 x4, 16
  devices written out: ~13 min per arc, now in 17 decks: Deck sizing). A warm `make lib` simulates
  nothing (0c382ab, the cold run's cache: 4216 decks cached, 24.2 s with `make check-all` on the
  host's 8 cores beside it; every per-cell Liberty byte-identical to the cold run's).
  The two groups added since (the latch's GATE->Q, the clear with the clock high): 2159 s and 844 s
  more as recorded (on a host shared 4x over, where recorded analysis times run high).
- **The sequential cells' edge groups** (`lvf.flipflop_jobs`): CLK->Q of both flip-flops, the
  latch's GATE->Q (its enable opening on copies holding !D, `.ic` on S, as the nominal decks;
  the enable's ramp at the nominal decks' finer latch rule, `LATCH_RAMP_SPAN`, over the whole
  ramp, since mismatch moves where each copy opens: `lvf.ramp_window`), and the clear arc at
  each clock level in its own decks (the clock high: `.ic` on the master node M too), each
  with the plan, seeds and step rule of every arc. The nominal copy reproduces the nominal
  tables at the plan's corner points within 0.112 % (latch) and 0.013 % (clear, clock high) of the
  value (budget 0.2 %; `tests/test_lvf_tables.py`, 5 s of ngspice in CI). Check against
  the reference family's fresh Monte Carlo (`mc_seq_deck`: clkq_decks' and clear_decks'
  instances, one per sample, multipliers written out; seeds 20280101..4, 100 samples per Q edge
  at the held-out points (1, 1), (3, 3), (5, 5); reports/lvf-tables-seq.md): the latch's GATE->Q
  12 of 12 table sigmas inside the fresh Monte Carlo's 95 % interval (ratios 0.89..1.08, mean
  shifts alike). The clear arc is not: with the clock high 5 of its 6 sigmas lie below the F band
  (ratios 0.65..0.82), and the clock-low clear's tables (an earlier run's, checked here for
  the first time, `lucor.gates.variation.run_check(..., "clear", ...)`) alike (0.65, 0.78, 0.76, 0.65, 0.66,
  1.02); the tables' mean shift is +0.3..+2.9 ps where the fresh Monte Carlo's is 0 +- 0.3 ps
  (a row of tests/unmet.toml). Measured why: the plan's sampling. The table's 50 copies (one
  seed, the same copies at every point and both clock levels) simulated at the check points
  themselves spread 2.77 / 3.71 / 14.02 ps (clock low) and 1.88 / 3.25 / 12.65 ps (high); a second
  seed's 50 copies in the same LVF decks 3.43 / 4.66 / 17.22 and 2.40 / 4.12 / 15.16 ps (x1.20..1.28),
  inside the F band of the fresh reference Monte Carlo (0.85..0.91). Not a device drawing once per
  deck (nfet and pfet of w 0.42..1.0 each draw their own in one deck, 6 copies x 2 seeds), not the
  interpolation, not the nominal copy (0.013 %). 100 copies (x0.878..x1.161) would narrow it. Cost (as recorded, the host shared):
  GATE->Q 2159 s, clear with the clock high 844 s of ngspice; the two cells' variation x3.14 their
  nominal characterisation; the check's 36 reference decks (12 per group) ~50..110 s each.
  A 50-copy deck of a sequential cell outlived the runner's 900 s wall limit on the machine `chip`
  shared 4x over (the latch's, killed at 650 of 800 measurements): LVF decks have
  `DECK_TIMEOUT_S` = 4 h (lvf.py), not part of their cache key.
- **Run so far** (reports/lvf-tables.md; the two groups above: reports/lvf-tables-seq.md, `python3 -m
  lucor.cli lvf --corners tt_025C_1v80 --only-at tt_025C_1v80:lucor_dlxtp_1,lucor_dfrtp_1 --report
  reports/lvf-tables-seq.md`): tt, every timing arc (31 combinational, CLK->Q of both flip-flops, the
  latch's GATE->Q, the clear arc at both clock levels). The committed sample carries them: the
  latch's and the reset flip-flop's files of this run put into it by `scripts/replace_sample_cells.py`
  (the other cells cut out of the sample as they were, everything through the merge's checks).
  The committed sample's other groups were made with the windows as they were (the window rule
  moves such values by at most 0.258 of the budget, above). ss: `make lib
  CORNER=ss_100C_1v60` with the window rule (the machine `chip`, 5 workers beside four other workloads,
  load ~20-40 on 8 cores): by 05:33 UTC, 27 of its 74 first-run decks cached (AOI21 all 10,
  MUX2 11 of 12 -- all but the deck below --, NAND2 x4 and NOR2 x4 2 of 4 each, BUF x4 and the
  latch's D->Q 1 of 2; none of the other 12 cells yet), 45397 s of ngspice as ngspice records it --
  its "analysis time" is wall-clock, so it grows with the host's load (one deck here: 546 s of
  it for 206 s of CPU); the ratio to the nominal characterisation (7361 s at ss, recorded the
  same way at another load) is therefore not stated. The run stops on the MUX2 deck above, so
  no ss library with variation tables is written yet; the decks it completes stay cached. ff:
  not started (its nominal decks are cached). The ss/ff check against a fresh Monte Carlo at
  the centre point: `lucor lvf --corners ss_100C_1v60 ff_n40C_1v95 --check-corners
  ss_100C_1v60 ff_n40C_1v95 --study-corners --check-points 3,3` once the libraries exist
  (the report keeps tt's section).
- **Not built**: sigma of setup/hold (`ocv_sigma_rise/fall_constraint`): each sample needs its
  own search (~11 decks of the flip-flop per sample and point; the planned way, one deck of many
  independently mismatched copies per search step, each at its own offset, was not built for
  time). What OpenSTA 3.1 would do with them, measured (`tests/test_lvf_pure.py`, an invented
  0.05 ns sigma in the SYNTHETIC library's setup_rising group): under the Liberty names
  `ocv_sigma_rise/fall_constraint` it says nothing and uses nothing (the library setup time at
  quantile 3 stays -0.018437 ns, both modes); under the names its reader looks up,
  `ocv_sigma_rise/fall_constraiint` (sic; the binary's string `ocv_sigma_{}_constraiint`), it
  adds 3 sigma at `sta_pocv_quantile` 3 in normal mode (-0.168437 ns) and nothing in
  skew_normal.

## Extracted cells (`lucor/extract/`, `lucor/correlate/extracted.py`)

`make extract` extracts the kit's layouts of sky130_fd_sc_hd inv_1, inv_4, nand2_1, nor2_1,
a21oi_1, mux2_1, buf_1 and dfxtp_1 with Magic (the kit's magicrc and tech file; the `.mag`
read in place; the Tcl template `lucor/extract/templates/extract.tcl` plus a generated
`vars.tcl`) into `build/extract/<cell>/` (never committed): `lvs.spice` (devices only),
`c.spice` (devices with their junction areas, every capacitance to ground and between nets),
`rc_magic.spice` (extresist's resistances and capacitances as written) and the two Lucor
writes from them: `rc_twice.spice` (each net's capacitance made the C extraction's:
extresist counts a port net's coupling twice and grounds the others' -- magic issue #550,
measured on inv_1's Y: 0.3889 fF to substrate = 0.0961 fF + 0.2928 fF coupling, the coupling
kept as well), `rc_nolod.spice` (the same with `nrd=0 nrs=0` on every device: extresist
extracts the source/drain diffusion, which the kit's models otherwise add again -- 5.4 % / 6.5 %
of the on-current of nfet_01v8 w=0.65 / pfet_01v8_hvt w=1, measured) and `rc.spice`, the
extracted netlist: the same with each transistor's length of diffusion `sa`/`sb` measured on
the `.mag` (`lucor/extract/lod.py`; matched to Magic's devices through its `.ext`/`.res.ext`
by model, gate, source/drain nodes and junction areas; BSIM4's effective value where the
diffusion's length varies along the gate). The kit's models carry BSIM4's stress effect
(`saref`/`sbref` 1.1..3 um, `ku0`, `kvth0`), which neither Magic nor the kit's schematic
switches on (sa = sb = 0); a standard cell's diffusion ends 0.26 um beside a lone gate
(measured op at tt, sa = sb = 0.265 um: pfet_01v8_hvt w=1 +15.7 % drive, nfet_01v8 w=0.65
-5.9 %; `.option scale=1.0u` applies to sa/sb).
Magic's device names and units are the kit's (W/L in um, AD/AS in um^2, read under the
models' `.option scale=1.0u`), so nothing is mapped. Each extraction is checked by Netgen,
called directly with the kit's `libs.tech/netgen/sky130A_setup.tcl`, against the cell's
subcircuit in `libs.ref/sky130_fd_sc_hd/spice` (unique match, no property error), and the
device list (model, W, L) of every extracted netlist must equal the schematic's; a mismatch is
an `LvsError` naming the cell. ~0.5 s of Magic and ~0.5 s of Netgen a cell.

`make extracted` (`reports/extracted.md`) runs Lucor's engine on the kit's schematic netlist
and the extractions -- each rendered as a Lucor cell (`lucor/extract/netlist.py`: port order,
wells VNB/VPB on the rails; pins, functions and the flip-flop from the kit's Liberty cell
group, `lucor/extract/kitcells.py`; dfxtp_1's storage nets named from its schematic) -- at the
shipped tables' own index points at tt, ss and ff, and compares delay, transition, internal
power, pin capacitance, leakage and (dfxtp_1, tt) setup/hold by the shipped push-out
definition with the shipped tables, sources side by side, with each difference split into
measured parts (device/model, capacitance, resistance, state; the index points contribute
nothing). Bound: median |timing error| <= 10 % per cell for the extracted netlist at tt; a
cell outside is a row of `tests/unmet.toml`. Measured at tt (extracted RC; without LOD; the
kit's schematic netlist): a21oi_1 6.4 % (7.1; 6.5), buf_1 7.6 % (11.1; 12.1), dfxtp_1 6.2 % (8.7;
24.8), inv_1 6.8 % (8.8; 12.9), inv_4 5.3 % (6.0; 8.2), mux2_1 5.9 % (8.4; 18.5), nand2_1 8.1 %
(8.2; 7.9), nor2_1 6.6 % (7.2; 10.4): every cell within 10 %, none worse than without LOD.
Where buf_1's 11.1 % came from (measured, reports/extracted.md): the rising tables at the
load-dominated point (+16 %: the output pull-up, pfet_01v8_hvt w=0.79) and cell_fall at light
loads (+16 %: the first stage's pull-up charging the internal node a_27_47); the falling
transition, nfet-driven, was within 4 %. The pull-ups were slow because no netlist carried the
length of diffusion: LOD moves buf_1's cell_rise -3.3 %, rise_transition -8.7 %, cell_fall -3.5 %
(medians), inv_1's rising tables -15.9 %. The shipped tables confirm it across drive strengths:
inv_4 is four inv_1 transistor pairs, so the devices alone make inv_1 at a load C exactly as fast
as inv_4 at 4 C (the schematic: 1.000); the shipped tables make inv_1 0.778x on the rise and
0.979x on the fall, the extracted netlist 0.833x / 0.959x (without LOD 0.927x / 0.921x: inv_4's
wiring resistance only). LOD over cells: median -9.0 % on the rising tables, +2.4 % on the
falling ones. What is left at the load-dominated point -- rise +8.1 % (+4.8..+13.5 %), fall
+6.3 % (+4.1..+9.3 %), the same sign on every cell and edge -- is the kit's devices against the
shipped tables. Split over cells and tables (medians): layout capacitance +8.8 %, resistance
+1.0 %; left uncorrected, the models' diffusion resistance on top of extresist's adds +6.7 % and
extresist's capacitances as written +2.3 %.
The shipped internal power moves 1/2 C VDD^2 from the rising output's energy to the falling
one's (measured slopes +0.50 / -0.50 VDD^2); compared in that convention. Reported (no bound):
ss (extracted RC; before LOD, the previous report's netlist; schematic): a21oi_1 8.4 % (5.2;
19.0), buf_1 9.0 % (6.4; 21.2), dfxtp_1 10.8 % (9.2; 35.5), inv_1 6.2 % (18.8; 19.2), inv_4 9.0 %
(5.9; 18.1), mux2_1 9.2 % (7.9; 26.3), nand2_1 6.8 % (10.0; 18.3), nor2_1 7.0 % (6.0; 16.6). ff
(extracted RC; RC without LOD; schematic): a21oi_1 19.1 % (22.6; 11.6), buf_1 19.2 % (22.7;
10.9), dfxtp_1 19.2 % (19.6; 25.3), inv_1 16.1 % (22.9; 11.8), inv_4 13.2 % (13.6; 10.3),
mux2_1 17.5 % (18.7; 15.0), nand2_1 17.5 % (19.6; 13.5), nor2_1 16.4 % (21.1; 12.1). What they
are made of, measured (`corner_movement`: each table read at the fastest input and the heaviest
and lightest load both corners' grids hold, the corner's value over tt's, shipped against ours):
the decks take voltage and temperature from the corner's own header (ss 1.60 V / 100 C, ff
1.95 V / -40 C, the shipped library's operating conditions) and the models from the kit's
`ss`/`ff` sections, and the shipped tables move from tt further than the kit's devices do --
ss: rising x1.600 shipped against x1.374 ours, falling x1.911 against x1.550 (ours / shipped
0.859 and 0.808 at the heavy point), ff: rising x0.748 against x0.884 (1.184), falling x0.685
against x0.706 (1.029). The schematic moves exactly as the extracted netlist (0.867 / 0.806 at
ss, 1.185 / 1.029 at ff), so it is the device corner, not the layout: the shipped ss tables come
from slower devices than the kit's ss section (nfet most), the shipped ff tables from a faster
pfet than the kit's ff section. Each corner's error is, within 2 points, tt's times that move:
at the heavy point ss rising -7.1 % (tt +8.1 % x 0.859 gives -7.1 %), falling -15.5 % (+6.3 % x
0.808: -14.1 %), ff rising +26.3 % (+8.1 % x 1.184: +28.0 %), falling +9.1 % (+6.3 % x 1.029:
+9.4 %). inv_1's 18.8 % at ss was the missing LOD
(the two runs differ in sa/sb only; inv_1's two gates each sit alone on their diffusion, sa = sb
= 0.26 um, the strongest LOD of the set; its schematic at ss: cell_rise +14.9 %, the falling
tables -25.1 / -22.7 %); LOD moves other cells' ss medians up (dfxtp_1 9.2 -> 10.8 %, the one
over 10 %, no bound at ss): the falling tables' device corner (median over cells -25.5 % at ss)
is no longer partly cancelled by pull-ups made too slow. The schematic
is nearer the shipped ff tables than the extraction for the same reason: its missing layout
(+10..13 %) cancels part of the ff device corner (+19 % rising).
Leakage is not compared at ff (the kit's nand2_1 `!A&!B` reads
-3.96e-16 W at -40 C and Lucor's leakage reducer refuses it). dfxtp_1 setup/hold at tt by the
shipped push-out definition: median |ours - shipped| 5.6 ps extracted (14.0 ps without LOD),
42.2 ps schematic. `tests/test_extract.py` extracts and LVS-checks inv_1, nand2_1, a21oi_1 and
buf_1 (no ngspice; ~8-10 s of Magic and Netgen on the machine `chip`), checks the LOD on them (by hand from the layout)
and on made-up rects, and runs inv_1, nand2_1 and buf_1 against the shipped tables at tt
(extracted RC beside the schematic, and inv_1 without LOD: LOD must move its cell_rise by more
than -10 %; 25 decks, 121 s of ngspice analysis on a fresh cache, 83 s wall with 2 workers on this shared host; before: 16 decks, 92 s). `make extracted` exits non-zero while a cell misses the bound.

**Lucor's own cells, once they have layouts:** put `<cell>.mag` (drawn on the kit's sky130A
tech, pins labelled as the cell table's, wells VNB/VPB if labelled) in a folder and each
cell's schematic subcircuit, under the cell's name and with the layout's ports, in one SPICE
file; `python3 -m lucor.cli extract --layouts DIR --schematic FILE lucor_inv_1 ...` extracts
and LVS-checks them into `build/extract` (each transistor's sa/sb measured on the given `.mag`,
which must be flat), and `lucor.extract.flow.extracted_env(env, cells,
extractions)` is a SimEnv in which `characterise()` (and so the Liberty writer and every check)
runs them from the extracted netlists. The flip-flop's decks need its storage nets labelled
`S` and `M` (as in `lucor/cells/dff.spice`). `tests/test_extract.py::test_own_cell_input_path`
walks this path with the kit's inv_1 layout copied at run time as `lucor_inv_1.mag`.

## Planted faults (`tests/test_faults.py`, `lucor/correlate/faults.py`)

Each applied to a copy and caught as a value: NOR2 A->Y rise/fall tables swapped
(off-grid check), leakage unit x1000 (block leakage), `positive_unate` on the AOI21 (the
off-grid output-level check: the level OpenSTA propagates after a rising input vs the
netlist's), INV x1 NMOS length doubled in the characterisation netlist only (FO-2
pipeline stage delays). `make test` ends with a summary of every check and fault.

## Tolerances

Off-grid (`lucor/gates/offgrid.py`): |STA − SPICE| ≤ 5 % (1 ps floor where
SPICE < 20 ps), no wider bound; at every corner 10 seeded points per arc and edge
(`OFFGRID_SEED`), one seeded point inside every grid interval of every load index the arc's
tables use (`INTERVAL_SEED`; 15 % of the interval, and of any other table's load line inside
it, away from its edges), and the named fixed cases (`FIXED_CASES`).
Its SPICE side is the independent reference family (`lucor/reference/`: one load a
deck, an independent instance per input edge, each with its own PWL ramp from the header's
driver waveform, supply and load; a fixed 0.499 ps step; Gear and the check settings;
waveforms written by `wrdata` and measured in Python; a first pass whose settle grows with
the load, run again with the whole 4 ns where an output has not settled, the same numbers
to the last digit where it stands: `lucor/reference/STUDY.md`) -- it shares no deck builder,
template, step rule, measurement or setting with characterisation. Its seeded points are drawn
on the cell's rule grid, whatever load index a table was given, its interval points on each
index; none of them lies on a grid line of the arc's tables (`offgrid.check_off_lines`) or is a
point the fit trained on (`offgrid.check_unseen`), both checked at every run. A value outside is either fixed
by a load index and a fitted table or, where the best possible table on the best index found
cannot pass (the fit's linear program; `tablebound.py` over denser points), its cell is left out
of that corner's library and stands in `tests/unmet.toml` as a left-out row with that figure as
reason (What a corner's library holds). `python3 -m lucor.cli offgrid --seed N --corner X --libs
build/X/gates/candidate/lucor_X_candidate.lib` draws new points with seed N as a score: its own
report (`reports/offgrid-seedN.md`, naming its run) and work folder, the gate's points untouched.
The library it reads is the gates' candidate one (every characterised cell, nominal tables), since
the command's grid check compares a library with its own characterisation, which has no
variation tables: a merged library with `ocv_*` groups fails that check; `make offgrid` reads the
candidate too.

On-grid (`lucor/gates/ongrid.py`, `tests/test_reference.py`): characterisation vs
the reference family at the tables' own grid points, delay ≤ 0.5 %, transition ≤ 1 %
(0.1 ps under 20 ps: two families each converged to 0.04 ps), every arc at tt on a
fixed sample of 6 grid points (3 transitions x the lightest and heaviest load), a
smaller sample at ss and ff; the whole grid in `make ongrid`.

Figures not yet met: `tests/unmet.toml` is the one list (check, corner, item,
measured value, bound, measured reason). A test may leave a value outside its bound
only through a row, strictly (a listed figure that passes fails the run); `make test`
prints the list at its end, and no release is tagged while it holds a row. A cell-level
accuracy gate (off-grid, on-grid, constraints against their direct transients, variation
sigma against a fresh Monte Carlo, the kit's tables) has no exempting row: a miss leaves
its cell out of the corner's library and the row says so (check `left out: <gate>`, with
the cell); `make lib` fails unless its misses are exactly those rows at its corner.

Pipeline paths (`lucor/correlate/paths.py`): whole-path arrival ≤ 10 %; stage delay
≤ 5 %, widened to 10 % only at a stage whose in-path SPICE delay differs by more than
5 % from the same stage run alone with the header's linear ramp (the real waveform's
shape, which NLDM on this header cannot carry); measured 45 of 126 stages, worst
−8.7 %. Stage transitions are held to 5 %; their misses (every corner), and the
ss/ff stage delays', are rows of `tests/unmet.toml`.

Flip-flop: the hold check's C->Q within 1 % of t_d,CQ; setup minimal within the
search tolerance (1 ps) plus the curve's flatness. Block and ring leakage ≤ 5 %;
ring period ≤ 10 %; kit's shipped tables: median ≤ 25 % per cell; Monte Carlo FO4
mean delay within 3 % of nominal, ≥ 99 % of the samples capture with the margin (99 of `make montecarlo`'s 100; CI, 50 samples: all).

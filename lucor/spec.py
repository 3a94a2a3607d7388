"""What the checks run on: CI's fixed, named sample and `make check-all`'s whole set.

CI (`make test`, `.ci/run`) runs every check the specification asks of CI
-- fresh ngspice runs writing the models afresh, OpenSTA reading every
Liberty, SPEF and SDF written, Yosys mapping with every library written,
playback, off-grid, on-grid and constraints against transients, whole
paths, the ring, block leakage, dynamic power, Monte Carlo and LVF samples,
the shipped-table and extracted medians, the planted faults -- on the
sample `CI` names below.  `make check-all` runs the same tests on `ALL`:
every cell at every corner the checks cover, every pipeline length, every
chosen real path and every playback design.  The sample is chosen by name,
never by a commit's hash or count, and `make test` prints it first.

The scope a run takes comes from $LUCOR_SCOPE ("ci", the default, or
"all"); any other value is an error, never a fallback.
"""
from __future__ import annotations

import os
from dataclasses import dataclass, field

TT, SS, FF = "tt_025C_1v80", "ss_100C_1v60", "ff_n40C_1v95"
CORNERS = (TT, SS, FF)
OTHER_CORNERS = (SS, FF)
SCOPE_ENV = "LUCOR_SCOPE"


class ScopeError(ValueError):
    """$LUCOR_SCOPE names no scope."""


@dataclass(frozen=True)
class Scope:
    """One scope's choices.  Cell tuples name cells of the cell table
    (lucor/cells/table.py); None means every cell of it."""
    name: str
    # cells characterised at tt (the session's library: every tt check runs on it)
    tt_cells: tuple | None
    # the drive ladder checked (family -> drives; each in tt_cells)
    ladder: dict = field(hash=False)
    # cells characterised at ss and ff (their libraries, off-grid, on-grid,
    # paths): corner -> names (None: every cell)
    corner_cells: dict = field(default_factory=dict, hash=False)
    # pipeline lengths N (DFF -> N FO-2 INV -> DFF) at tt, and at ss/ff (corner -> lengths)
    tt_pipelines: tuple = ()
    corner_pipelines: dict = field(default_factory=dict, hash=False)
    # reset pipelines (rpipe<N>, rstpipe<N>) at tt
    reset_pipelines: tuple = ()
    # latch pipelines lpipe<N>_<N> at tt
    latch_pipelines: tuple = ()
    # real-logic paths at tt: None means every chosen path (lucor/correlate/realpaths.py)
    realpaths: frozenset | None = None
    # designs played back in Icarus against ngspice at tt
    playback: tuple = ()
    # on-grid check: (transition rows, load columns) of every arc at tt; None: the whole grid
    ongrid_tt: tuple | None = None
    # on-grid check at ss/ff
    ongrid_corners: tuple | None = None
    # the Monte Carlo leakage spread: "smallest drives" (one cell per footprint) or "every cell"
    montecarlo_leakage: str = "smallest drives"
    # the refinement study's deck families: those marked for CI, or every one
    # (lucor/correlate/convergence.py FAMILIES)
    convergence_every_family: bool = False
    # our cells compared with the kit's shipped tables (lucor/gates/shipped.py
    # PAIRS): names, or None for every pair
    shipped: tuple | None = None
    # the variation gate: (cell, group id) pairs judged (None: every group
    # of every written cell, as make lib) and the fresh decks per point
    # (lucor/gates/variation.py: CHECK_POINTS, CHECK_COPIES copies each)
    variation_groups: tuple | None = None
    variation_seeds: int = 4
    # the cells the off-grid gate judges at a point in every grid interval of
    # every table (lucor/gates/offgrid.py INTERVAL_SEED); None: every cell, as make lib
    offgrid_intervals: tuple | None = None
    # the ring oscillators timed (lucor/designs/ring.py RINGS, by name); None: every ring
    rings: tuple | None = None
    # Monte Carlo samples (seeds) of the FO4 chain, the flip-flop's setup and
    # the leakage spread (lucor/correlate/montecarlo.py; `make montecarlo`: 100)
    montecarlo_samples: int = 100
    # the other corners at which the reset flip-flop's recovery/removal and the
    # latch's setup, hold and pulse width are checked at the constraint grid's centre
    constraint_corners: tuple = (SS, FF)
    # the kit's cells whose extracted netlists are judged against the shipped
    # tables at ss and ff (tests/test_extract.py; None: every judged cell, as at tt)
    extracted_corner_cells: tuple | None = None

    def cells(self, corner: str) -> tuple | None:
        return self.tt_cells if corner == TT else self.corner_cells[corner]

    def path_corners(self) -> tuple:
        """The other corners whose pipelines this scope times."""
        return tuple(c for c in OTHER_CORNERS if self.corner_pipelines[c])


# Real-logic paths: every hold path of the full run (the dangerous
# direction: hold must never be optimistic), and the worst setup and
# from-port setup path of each design (design -> (hold paths, port hold paths)).
REAL_HOLD_COUNTS = {"counter4": (4, 5), "lfsr8": (8, 5), "alu4": (5, 0), "mux4": (4, 0), "fsm": (6, 5)}
CI_REALPATHS = frozenset({f"{d}_hold_{i}" for d, (n, _) in REAL_HOLD_COUNTS.items() for i in range(n)}
                         | {f"{d}_port_hold_{i}" for d, (_, n) in REAL_HOLD_COUNTS.items() for i in range(n)}
                         | {f"{d}_setup_0" for d in REAL_HOLD_COUNTS}
                         | {f"{d}_port_setup_0" for d, (_, n) in REAL_HOLD_COUNTS.items() if n})

# CI's sample.  tt: one cell of each kind at one drive -- INV, BUF, NAND2,
# NOR2, AOI21, MUX2, the tie cells (hilomap needs both), the ring's enable
# NAND, the flip-flop, the reset flip-flop, the latch -- plus the drive-ladder
# pair INV x1/x4.  Yosys's ABC picks the smallest drive of every family
# the library holds on the real designs (tests/test_ladder.py), so the
# real-logic netlists of the sample's library are those of the whole one.
# ss and ff: one design cell for which the list leaves each corner out whole
# (tests/unmet.toml "corner left out") -- the ring's enable NAND at ss, with
# INV x1 beside it; INV x1 at ff.  So both corners are left out whole in CI as
# in make lib (the rows also name the flip-flops, which CI does not
# characterise there), and no corner library is mapped or timed in CI.
# BUF x1, NAND2 x1 and NOR2 x1 at ss and ff are make check-all's: on 2 cores
# (.ci/run on d1b20e2, machine `chip`) the ss and ff corners were 1143 of
# 5223 s of wall time, their five and four cells' characterisation and gates.
# A corner's flip-flop and the pipelines it ends are make check-all's too: at
# ss it was ~2/3 of the corner's ngspice time in CI (1400 of 2167 s as
# recorded on 2 cores).  The sequential cells' constraints at ss (the latch's
# setup, hold and pulse width, the reset flip-flop's recovery and removal,
# each at the constraint grid's centre) stay in CI; whole paths run at tt.
# The extracted netlists against the shipped tables: inv_1, nand2_1 and
# buf_1 at tt, inv_1 alone at ss and ff (120 and 39 s of that run for the
# three; make check-all judges all three at every corner).
CI = Scope(
    name="ci",
    tt_cells=("lucor_inv_1", "lucor_inv_4", "lucor_buf_1", "lucor_nand2_1", "lucor_nor2_1",
              "lucor_aoi21_1", "lucor_mux2_1", "lucor_ennand_1", "lucor_tiehi_1", "lucor_tielo_1",
              "lucor_dfxtp_1", "lucor_dfrtp_1", "lucor_dlxtp_1"),
    ladder={"inv": (1, 4)},
    corner_cells={SS: ("lucor_inv_1", "lucor_ennand_1"), FF: ("lucor_inv_1",)},
    tt_pipelines=(2, 5, 10),
    corner_pipelines={SS: (), FF: ()},
    reset_pipelines=(2, 3),
    latch_pipelines=(7,),
    realpaths=CI_REALPATHS,
    playback=("pipe2", "pipe6", "counter4"),
    ongrid_tt=((0, 4, 6), (0, 6)),      # lucor/gates/ongrid.py SAMPLE_SLEWS x SAMPLE_LOADS
    ongrid_corners=((4, 6), (0, 3)),
    montecarlo_leakage="smallest drives",
    # every pair: a cell with a shipped pair is written only where the kit's
    # tables judged it (lucor/gates/run.py expectations), the flip-flop too
    shipped=None,
    # the variation gate in CI: INV x1's one group (tests/test_lvf_tables.py
    # characterises it on a smaller plan), at the gate's points with 2 decks
    # of 25 fresh copies per point (make lib: every group, 4 decks)
    variation_groups=(("lucor_inv_1", "lucor_inv_1 A->Y"),),
    variation_seeds=2,
    # the off-grid gate's interval sample on every cell CI characterises, at
    # every corner (make lib judges every cell)
    offgrid_intervals=None,
    # the 51-stage ring's closed-loop transient is the rings' longest deck
    # (51 of their 173 s of ngspice as recorded on 2 cores): make check-all's
    rings=("ring5", "ring11", "ring21", "ring11_fo2"),
    # Monte Carlo: 50 seeds (make check-all and make montecarlo: 100) -- its
    # 100 setup searches, FO4 chains and leakage decks were CI's second
    # costliest test (186.5 s of 1788 s on 360a638, 2 cores); the LVF sample
    # is likewise smaller than the library's (25 copies against 50)
    montecarlo_samples=50,
    # the corner constraint checks at ss, the slow corner (ff: make check-all;
    # 33 s of CI on 20a6e6e)
    constraint_corners=(SS,),
    extracted_corner_cells=("sky130_fd_sc_hd__inv_1",),
)

ALL = Scope(
    name="all",
    tt_cells=None,
    ladder={"inv": (1, 2, 4), "buf": (1, 2, 4), "nand2": (1, 2, 4), "nor2": (1, 2, 4)},
    corner_cells={SS: None, FF: None},
    tt_pipelines=tuple(range(2, 11)),
    corner_pipelines={SS: tuple(range(2, 11)), FF: tuple(range(2, 11))},
    reset_pipelines=tuple(range(2, 11)),
    latch_pipelines=tuple(range(7, 11)),
    realpaths=None,
    # lucor/correlate/playback.py: `make verilog`'s designs
    playback=tuple(f"pipe{n}" for n in range(2, 11)) + ("counter4", "lfsr8", "alu4", "lpipe5_5", "lacc4"),
    ongrid_tt=None,
    ongrid_corners=((4, 6), (0, 3)),
    montecarlo_leakage="every cell",
    convergence_every_family=True,
)

SCOPES = {s.name: s for s in (CI, ALL)}


def scope(environ=None) -> Scope:
    """The scope $LUCOR_SCOPE names (unset or empty: CI's sample)."""
    name = (os.environ if environ is None else environ).get(SCOPE_ENV, "") or CI.name
    try:
        return SCOPES[name]
    except KeyError:
        raise ScopeError(f"{SCOPE_ENV}={name!r} names no scope (one of {', '.join(SCOPES)})") from None


def _chosen(sc: Scope, wanted, every, what: str) -> tuple:
    """The names of `every` (in its order) that `wanted` names, all of them
    for None; a name `every` lacks is a ScopeError."""
    if wanted is None:
        return tuple(every)
    unknown = [n for n in wanted if n not in every]
    if unknown:
        raise ScopeError(f"scope {sc.name!r} names {what} lacks: {unknown}")
    return tuple(n for n in every if n in wanted)


def ring_names(sc: Scope | None = None) -> tuple:
    """The rings timed in scope `sc` (default: $LUCOR_SCOPE's), in RINGS' order."""
    from .designs.ring import RINGS
    sc = sc or scope()
    return _chosen(sc, sc.rings, [r.name for r in RINGS], "rings lucor/designs/ring.py")


def extracted_corner_names(judged, sc: Scope | None = None) -> tuple:
    """The kit's cells of `judged` (in its order) whose extracted netlists are
    judged at ss and ff in scope `sc` (default: $LUCOR_SCOPE's)."""
    sc = sc or scope()
    return _chosen(sc, sc.extracted_corner_cells, judged, "extracted cells the judged ones")


def cell_names(corner: str, sc: Scope | None = None) -> tuple:
    """The cells characterised at `corner` in scope `sc` (default: $LUCOR_SCOPE's)."""
    from .cells.table import CELLS
    sc = sc or scope()
    return _chosen(sc, sc.cells(corner), list(CELLS), "cells the cell table")   # the cell table's order


def describe(sc: Scope | None = None) -> list:
    """The lines `make test` prints first: what this run covers."""
    sc = sc or scope()
    from .cells.table import CELLS

    def cells(names):
        return f"every cell ({len(CELLS)})" if names is None else f"{len(names)}: " + " ".join(
            n.removeprefix("lucor_") for n in names)
    rp = "every chosen path" if sc.realpaths is None else f"{len(sc.realpaths)} paths (every hold, worst setups)"
    og = ("the whole grid" if sc.ongrid_tt is None
          else f"transition rows {sc.ongrid_tt[0]} x load columns {sc.ongrid_tt[1]}")
    return [
        f"scope {sc.name!r} ({SCOPE_ENV}; 'ci' is CI's fixed sample, 'all' is make check-all)",
        f"  tt cells {cells(sc.tt_cells)}",
        "  drive ladder " + ", ".join(f + " x" + "/x".join(map(str, d)) for f, d in sc.ladder.items()),
        *(f"  {c[:2]} cells {cells(sc.corner_cells[c])}" for c in OTHER_CORNERS),
        f"  pipelines N = {', '.join(map(str, sc.tt_pipelines))} (tt)"
        + "".join(f", {', '.join(map(str, sc.corner_pipelines[c])) or 'none'} ({c[:2]})" for c in OTHER_CORNERS)
        + "; reset pipelines N = "
        + f"{', '.join(map(str, sc.reset_pipelines))}; latch pipelines N = {', '.join(map(str, sc.latch_pipelines))}",
        f"  real-logic paths: {rp}; playback: {', '.join(sc.playback)}",
        f"  on-grid at tt: {og}; Monte Carlo leakage spread: {sc.montecarlo_leakage}; refinement study: "
        + ("every deck family" if sc.convergence_every_family else "CI's deck families"),
        "  vs the shipped tables: " + ("every pair" if sc.shipped is None
                                       else " ".join(n.removeprefix("lucor_") for n in sc.shipped)),
        "  off-grid interval sample: " + ("every cell" if sc.offgrid_intervals is None
                                          else " ".join(n.removeprefix("lucor_") for n in sc.offgrid_intervals)),
        "  variation gate: " + ("every group of every written cell" if sc.variation_groups is None
                                else " ".join(g for _, g in sc.variation_groups))
        + f", {sc.variation_seeds} decks of 25 fresh copies per point"
        + "; rings: " + ("every ring" if sc.rings is None else ", ".join(sc.rings)),
        f"  Monte Carlo: {sc.montecarlo_samples} samples; constraint checks at "
        + ", ".join(c[:2] for c in sc.constraint_corners) + " (beside tt)"
        + "; extracted vs shipped at ss and ff: " + ("every judged cell" if sc.extracted_corner_cells is None
                                                     else " ".join(sc.extracted_corner_cells)),
    ]

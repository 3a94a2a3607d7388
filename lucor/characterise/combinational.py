"""NLDM delay/transition tables and pin capacitance of combinational arcs.

Plan: one deck per arc (cell, input pin, sensitising side state) holding
every (input transition, load) point, each point a rising then a falling
input ramp.  Reduce: 50%-50% delays, 20-80% transitions (header's trip
points), the output direction (-> timing_sense), and the input charge of
each edge (-> pin capacitance), and the supply energy of each edge
(-> internal_power).  Hidden power: one deck per (input, side state that
holds the output) over the transition grid.
"""
from __future__ import annotations

import itertools
import math
import re
from dataclasses import dataclass, field

import numpy as np

from ..cells.table import evaluate, when_string
from ..sim.runner import Deck, echo_fields, render_template, run_decks
from .common import Arc, CharacterisationError, SimEnv, fmt, off_level, predicted_output

# the measurement order of each point: the template's own echo line (runner.echo_fields)
FIELDS = echo_fields("tran_point.sp")


def settle_time(env: SimEnv, tramp: float, share: float = 1.0) -> float:
    """Time allowed after a ramp for the output to settle (s): the ramp
    itself plus four maximum transitions of the header, times `share`
    (load_share: a point's load against its deck's largest; 1 for every
    deck whose loads are not a table's grid, e.g. the load-grid probes)."""
    return tramp + SETTLE_TRANSITIONS * env.corner.max_transition * env.t * share


# Settle windows scaled to the load.  Each point of an arc or CLK->Q deck is
# a transient of its own whose step is capped by the ramp rule (1 .. 10 ps)
# over its whole length, so the quiet stretch after the output has settled
# costs as much per ns as the edge: at 0.01 ns, four max transitions (6 ns
# at tt) are ~6000 steps, most of a fast point's ngspice time.  The window
# is sized for the largest load of a table (the output's transition reaches
# max_transition near C_max) and an output's RC tail shrinks with its load,
# so each point of a table deck waits SETTLE_TRANSITIONS max transitions x
# SETTLE_GAIN x its load / the deck's largest load (load_share), never less
# than SETTLE_FLOOR of them (the cell's intrinsic delay and transition at
# the smallest loads) nor more than all of them.  SETTLE_GAIN: a rising
# output's internal energy is its supply energy less C_load x VDD^2, a
# small difference of large numbers at the larger loads, so the charge
# still flowing at the window's end counts many times over (measured on
# lucor_mux2_1 A0->Y when !A1&!S at tt, 7x7: a gain of 1 left 2.5 % of the
# internal energy at 0.01 ns / 80 fF outside the window, 2 left 0.033 %).
# A point so shortened must end within SETTLED_TOL x VDD of its rail
# (check_windows, run by run_arc_decks and sequential.run_clkq_decks: a
# named error, never a value from an unsettled edge).  Up to its stop time a
# transient does not depend on the stop time (its largest step is the ramp
# rule's step, not tstop/50, at every grid transition:
# FIRST_EDGE_TAIL_STEPS in sequential.py), so every delay and transition is
# the same to the printed digit; the energy and input-charge integrals lose
# what flows in the cut stretch, a stack node's subthreshold tail that grows
# with the window without end.  Measured: README "Settle windows scaled to
# the load".
SETTLE_TRANSITIONS = 4
SETTLE_GAIN = 2.0
SETTLE_FLOOR = 1 / 4
SETTLED_TOL = 0.01


def load_share(load: float, c_ref: float | None) -> float:
    """A point's share of the full settle window (settle_time): SETTLE_GAIN x
    its load over its deck's largest `c_ref`, within SETTLE_FLOOR .. 1 (1
    with no `c_ref`)."""
    if c_ref is None:
        return 1.0
    if not (c_ref > 0 and load > 0):
        raise CharacterisationError(f"load share of load {load!r} against {c_ref!r}: both must be positive")
    return min(1.0, max(SETTLE_FLOOR, SETTLE_GAIN * load / c_ref))


def largest_load(points) -> float:
    """The largest load of a deck's (transition, load) points: the c_ref of
    its settle windows (load_share)."""
    return max(float(c) for _, c in points)


def check_windows(name: str, points, c_ref: float | None, ends) -> None:
    """check_settled at every point of a deck's `points` whose window
    load_share shortened: `ends(i)` gives point i's [(key, output at a
    window's end as a fraction of VDD, the rail it must be at)]."""
    for i, (slew, load) in enumerate(points):
        share = load_share(load, c_ref)
        if share < 1:
            for key, level, target in ends(i):
                check_settled(f"{name} point {i} (slew {slew}, load {load}) {key}", share, level, target)


def check_settled(label: str, share: float, level: float, target: int) -> None:
    """A point whose settle window was shortened (share < 1) must end with
    its output within SETTLED_TOL x VDD of `target`'s rail (`level`: the
    output at the end, as a fraction of VDD)."""
    if share < 1 and abs(level - target) > SETTLED_TOL:
        raise CharacterisationError(
            f"{label}: output at {level:.4f} of VDD at the end of its settle window ({share:.3g} of the "
            f"full window), not within {SETTLED_TOL} of {target}: not settled")


@dataclass(frozen=True)
class EdgePair:
    """Timeline (s) of one point: a ramp, time to settle, the opposite ramp.
    The arc decks run each edge as a transient of its own, from its DC
    operating point, over td .. t_after; hidden-power and flip-flop decks run
    both edges in one transient to tstop."""
    tramp: float          # full-swing time of the ramp (driver waveform)
    settle: float
    td: float             # start of the first ramp
    t_after: float        # first edge settled; second ramp starts here
    tstop: float
    tstep: float


# Time-step rule of the characterisation decks (both limits scaled by
# env.numerics.step_scale, 1/4 in the refinement study):
# * the input ramp: at most 1/50 of the ramp, within 1 ps .. 10 ps;
# * the output edge: across every output edge, time points at most
#   1/EDGE_POINTS of its 20-80 % time apart, over +-EDGE_SPAN 20-80 times
#   around its 50 % crossing, forced by breakpoints of VBRK.  The edge is
#   known after a first run at the ramp rule (crossing time, 20-80 time); a
#   point whose ramp step is coarser than its edge asks for is run again with
#   the breakpoints (run_arc_decks).
# Measured reason (the earlier TG-input MUX2, whose data input drove the
# transmission gate, A0->Y fall at 0.2823 ns, 0.8075 fF): the ramp rule
# alone steps 9.4 ps across a 16 ps edge and gives a fall transition of
# 17.84 ps; capped at 2 / 1 / 0.2 ps the same point gives 15.79 / 15.74 /
# 15.72 ps (delay 133.97 -> 134.11 ps).  Points and span, by the trap-vs-
# Gear movement of the sample's worst quantity (mux2 A0 rise transition /
# cell_fall, in units of the 0.2 % budget): 30 points over +-2 20-80 times
# 1.01, 40 over +-1.5 1.16, 30 over +-3 0.75 (step/4: 0.30); with the
# gate-input MUX2 (its data inputs into inverters) 30 over +-3: Gear 0.40,
# step/4 0.12.  Movements: reports/convergence.md.
# The limits are deliberately off round numbers (prime numbers of fs, and a
# ramp fraction that is not 1/integer): a quiet circuit steps at exactly the
# cap, and a cap whose lattice holds a PULSE corner made ngspice abort with
# "timestep too small" (measured: ss_100C_1v60, ENNAND EN->Y, input
# transition 3.3 ns, 10 ps cap, at the ramp's end, t = 11.055 ns; the same
# cause as EDGE_TMAX_S in sequential.py).
# Only an edge that asks is run again: a point whose ramp step resolves one
# of its two output edges but not the other reruns that edge alone
# (tran_edge.sp: the same load, breakpoints, source and stop time it has in
# tran_point.sp), and the other edge's fields stay the ramp-rule run's, as
# for a point that asked for nothing (both edges ran again before, the
# resolved one with breakpoints it did not ask for).  Measured at
# tt_025C_1v80 (`python3 -m lucor.cli lib --no-lvf --corner tt_025C_1v80
# --jobs 1 lucor_mux2_1 lucor_aoi21_1 lucor_nor2_1`, 7e738e1 and f836832 at
# once, a fresh cache each, an 8-core host shared with other work, load
# average 21-25): of the edge-refined points 57 of 294 (MUX2), 118 of 288
# (AOI21) and 57 of 124 (NOR2) rerun one edge; every written value (fitted
# tables included) within 0.073 % of the former (MUX2 S->Y cell_rise when
# A0&!A1, 0.338452 -> 0.338699 ns: 0.37 of the refinement budget, 0.2 %),
# internal power within 0.18 %, pin capacitances within 0.052 % (budget
# 1 %), the load grids unchanged; the same 137 decks, ngspice analysis time
# 826.2 -> 769.1 s (MUX2 490.9 -> 483.1, AOI21 255.9 -> 218.6, NOR2 79.3 ->
# 67.4 s; the edge-refined decks 292.4 -> 236.0 s).
STEP_RAMP_FRACTION = 1 / 50.13
STEP_MIN_S, STEP_MAX_S = 0.997e-12, 9.973e-12
EDGE_POINTS = 30
EDGE_SPAN = 3.0


def step_for(tramp: float, scale: float = 1.0) -> float:
    """Output step of a transient: ~1/50 of the ramp, within ~1 ps .. 10 ps,
    times `scale` (the refinement study's step/4)."""
    return min(max(tramp * STEP_RAMP_FRACTION, STEP_MIN_S), STEP_MAX_S) * scale


def edge_step(r2080: float, scale: float = 1.0) -> float:
    """Largest time between points across an output edge of 20-80 time r2080 (s)."""
    return abs(r2080) / EDGE_POINTS * scale


# ngspice silently ignores an `alter` of a PWL longer than ~1000 values
# (measured: 482 time/value pairs took effect, 502 left the source
# unchanged), so each output edge has BRK_SOURCES breakpoint sources of at
# most MAX_PWL_PAIRS corners each.
MAX_PWL_PAIRS = 480
BRK_SOURCES = 3
CLEAR_GAP_S = 2e-15      # window_breaks_line: a corner this close to another source's is dropped


def breaks_line(tstop: float, edges=(), scale: float = 1.0) -> str:
    """`alter` lines of the breakpoint sources (BRK_SOURCES per output
    edge, two edges): corners every edge_step across each (t50, r2080) of
    `edges`, none elsewhere.  Times in ps to 4 decimals (0.1 fs)."""
    if len(edges) > 2:
        raise ValueError("at most two output edges per point")
    windows = []
    for t50, r in edges:
        windows.append((t50 - EDGE_SPAN * abs(r), edge_count(scale), edge_step(r, scale)))
    return window_breaks_line(tstop, windows, 2)


def edge_count(scale: float = 1.0) -> int:
    """Steps of edge_step across an edge's window of 2 EDGE_SPAN 20-80 times:
    2 EDGE_SPAN EDGE_POINTS / scale whatever the edge, taken from the rule's
    constants.  (From 2 EDGE_SPAN r / edge_step(r) the whole number 180 came
    out as 180.00000000000003 for some r, so the last bit of r chose between
    180 and 181 steps.)"""
    return int(math.ceil(round(2 * EDGE_SPAN * EDGE_POINTS / scale, 9)))


def window_breaks_line(tstop: float, windows, n_windows: int, sources: int = BRK_SOURCES, clear_of=()) -> str:
    """`alter` lines of n_windows x `sources` breakpoint sources (named
    vbrk<k><m>): window k's corners at lo + j h, j = 0..n, for (lo, n, h) of
    `windows` (none for the windows not given or None), leaving out those
    within CLEAR_GAP_S of a time of `clear_of` (other sources' corners:
    two breakpoints 0.5 fs apart made ngspice abort with "timestep too
    small", measured on an LVF deck at a PULSE corner, h = 0.56 ps)."""
    lines = []
    for k in range(1, n_windows + 1):
        ts = []
        if k <= len(windows) and windows[k - 1] is not None:
            lo, n, h = windows[k - 1]       # (the same floats as lo + j * h written out)
            ts = [t for t in [lo + j * h for j in range(n + 1)]
                  if 0 < t < tstop and all(abs(t - c) > CLEAR_GAP_S for c in clear_of)]
        per = max(1, math.ceil(len(ts) / sources))
        for m in range(sources):
            chunk = ts[m * per:(m + 1) * per]
            if len(chunk) + 2 > MAX_PWL_PAIRS:
                raise ValueError(f"{len(ts)} breakpoints in one window: more than {sources} sources of "
                                 f"{MAX_PWL_PAIRS} corners, which ngspice would ignore")
            body = " ".join([f"{t * 1e12:.4f}p 0" for t in [0.0] + chunk + [tstop]])
            lines.append(f"alter @vbrk{k}{m}[pwl] = [ {body} ]")
    return "\n".join(lines)


def edge_pair(env: SimEnv, slew: float, share: float = 1.0) -> EdgePair:
    """The two-edge timeline for an input transition `slew` (Liberty units),
    its settle windows `share` of the full one (load_share)."""
    tramp = env.corner.driver.full_swing_time(slew) * env.t
    settle = settle_time(env, tramp, share)
    td = max(tramp, 0.1e-9)
    t_after = td + tramp + settle
    return EdgePair(tramp, settle, td, t_after, t_after + tramp + settle,
                    step_for(tramp, env.numerics.step_scale))


def arc_deck(env: SimEnv, arc: Arc, points: list, tag: str = "", edges=None, c_ref: float | None = None) -> Deck:
    """`points`: list of (input_transition, load) in Liberty units.
    `edges`: per point, its two output edges [(t50 s, 20-80 time s) or None,
    ...] (input rising, input falling) to resolve with breakpoints (None: the
    ramp rule alone, both edges).  A point with both edges given runs both
    (tran_point.sp, key p<i>); with one given and the other None, that edge
    alone (tran_edge.sp, key p<i>r for the input rising, p<i>f falling;
    EDGE_FIELDS, merged by merge_edges).  `c_ref`: the load each point's
    settle window is scaled against (load_share; None: the full window)."""
    corner, cell = env.corner, env.cell(arc.cell)
    vdd, trip = corner.voltage, corner.trip
    out0, out1 = predicted_output(cell, arc, 0), predicted_output(cell, arc, 1)
    if out0 == out1:
        raise CharacterisationError(f"{arc.label}: side state does not sensitise the pin")
    # first edge: input rises; output goes out0 -> out1
    rises1 = out1 > out0
    lo1, hi1 = (trip.slew_low_rise, trip.slew_high_rise) if rises1 else (trip.slew_low_fall, trip.slew_high_fall)
    lo2, hi2 = (trip.slew_low_fall, trip.slew_high_fall) if rises1 else (trip.slew_low_rise, trip.slew_high_rise)
    th_in = (trip.input_rise * vdd, trip.input_fall * vdd)
    th_out = ((trip.output_rise if rises1 else trip.output_fall) * vdd,
              (trip.output_fall if rises1 else trip.output_rise) * vdd)
    blocks, expect, labels = [], [], []
    for i, (slew, load) in enumerate(points):
        e = edge_pair(env, slew, load_share(load, c_ref))
        pe = list(edges[i]) if edges else [None, None]
        if len(pe) != 2:
            raise ValueError(f"{arc.label} point {i}: edges are (input rising, input falling), got {len(pe)}")
        common = dict(slew=fmt(slew), load=fmt(load), td=fmt(e.td), tramp=fmt(e.tramp), pw=fmt(e.settle),
                      per=fmt(2 * e.tstop), cload=fmt(load * env.c), tstep=fmt(e.tstep), tstop=fmt(e.t_after),
                      t_before=fmt(e.td * 0.5),
                      t_end=fmt(e.t_after - e.settle / 100))     # inside the run: "at=tstop" falls off its end
        what = f"input transition {slew}, load {load}"
        if (pe[0] is None) == (pe[1] is None):      # both edges (the first run, or both refined)
            blocks.append(render_template(
                "tran_point.sp", key=f"p{i}",
                breaks1=breaks_line(e.t_after, pe[:1] if pe[0] else (), env.numerics.step_scale),
                breaks2=breaks_line(e.t_after, pe[1:] if pe[1] else (), env.numerics.step_scale),
                v0=0, v1=fmt(vdd), th_in1=fmt(th_in[0]), th_in2=fmt(th_in[1]),
                th_out1=fmt(th_out[0]), th_out2=fmt(th_out[1]),
                sl_lo1=fmt(lo1 * vdd), sl_hi1=fmt(hi1 * vdd), sl_lo2=fmt(lo2 * vdd), sl_hi2=fmt(hi2 * vdd),
                **common))
            expect.append((f"p{i}", len(FIELDS)))
            labels.append((f"p{i}", what))
            continue
        k = 0 if pe[0] is not None else 1           # the one edge that asks for a finer step
        lo, hi = (lo1, hi1) if k == 0 else (lo2, hi2)
        key = f"p{i}{EDGE_SUFFIX[k]}"
        blocks.append(render_template(
            "tran_edge.sp", key=key, breaks=breaks_line(e.t_after, [pe[k]], env.numerics.step_scale),
            v0=fmt(vdd) if k else 0, v1=0 if k else fmt(vdd), th_in=fmt(th_in[k]), th_out=fmt(th_out[k]),
            sl_lo=fmt(lo * vdd), sl_hi=fmt(hi * vdd), **common))
        expect.append((key, len(EDGE_FIELDS)))
        labels.append((key, f"{what}, input {'falling' if k else 'rising'} alone"))
    ports = " ".join({arc.pin: "in", arc.output: "out", "VPWR": "vpwr", "VGND": "vgnd"}.get(p, f"s_{p}")
                     for p in cell.ports)
    side = "\n".join(f"V{p} s_{p} 0 {fmt(vdd * v)}" for p, v in arc.state) or "* (none)"
    text = render_template(
        "tran_arc.sp", title=f"{arc.label} {tag}", section=corner.model_section, models=env.models,
        options=env.numerics.options(),
        temp=fmt(corner.temperature), subckt=env.subckt(cell), vdd=fmt(vdd),
        side_sources=side, ports=f"{ports} {cell.name}", points="\n".join(blocks))
    return Deck(name=f"{arc.label} {tag}".strip(), text=text, expect=tuple(expect), labels=tuple(labels))


# An edge-refined point's one-edge run (tran_edge.sp): its key suffix and
# the tran_point.sp fields its values take, per edge (input rising, falling)
EDGE_FIELDS = echo_fields("tran_edge.sp")
EDGE_SUFFIX = ("r", "f")
EDGE_OF = (("y0", "y1", "d1", "s1", "q1", "e1"), ("y2", "y3", "d2", "s2", "q2", "e2"))


def merge_edges(values: dict) -> dict:
    """An arc run's {key: values} with each one-edge rerun (keys p<i>r,
    p<i>f; EDGE_FIELDS) in place of that edge's fields of point p<i>; the
    other edge's fields stay the ramp-rule run's."""
    out = {k: list(v) for k, v in values.items() if k[-1] not in EDGE_SUFFIX}
    for key, v in values.items():
        if key[-1] in EDGE_SUFFIX:
            row = out[key[:-1]]
            for name, x in zip(EDGE_OF[EDGE_SUFFIX.index(key[-1])], v):
                row[FIELDS.index(name)] = x
    return out


@dataclass
class ArcResult:
    arc: Arc
    sense: str                 # positive_unate | negative_unate
    points: list               # (slew, load)
    cell_rise: np.ndarray      # per point, Liberty time units
    cell_fall: np.ndarray
    rise_transition: np.ndarray
    fall_transition: np.ndarray
    rise_charge: np.ndarray    # input charge on the input's rising edge (C)
    fall_charge: np.ndarray
    rise_power: np.ndarray = None   # internal energy, output rising (Liberty energy units)
    fall_power: np.ndarray = None   # internal energy, output falling
    # tables replaced by a fitted one (lucor/characterise/fit.py): name ->
    # SPICE's values on the table's own grid; and every table's fit record
    sampled: dict = field(default_factory=dict)
    fits: list = field(default_factory=list)
    # each timing table's load index where the fit chose it (fit.choose_loads):
    # name -> loads; a table absent here is on the cell's rule grid (CellData.loads)
    loads: dict = field(default_factory=dict)
    # SPICE's values on the rule grid (the 7x7 deck) of every fitted-over
    # table, whatever its written index (the variation tables' nominal)
    rule: dict = field(default_factory=dict)
    # the fit's training points (fit.dense_training_points): never a validation point
    train_points: list = field(default_factory=list)


def table_loads(ar, table: str, rule_loads) -> tuple:
    """The load index of `ar`'s timing table `table`: its chosen one, else
    the cell's rule grid `rule_loads`."""
    chosen = getattr(ar, "loads", None)
    return tuple(chosen[table]) if isinstance(chosen, dict) and table in chosen else tuple(rule_loads)


def rule_values(ar, table: str) -> np.ndarray:
    """SPICE's values of `ar`'s timing table on the cell's rule grid."""
    rule = getattr(ar, "rule", None) or {}
    if table in rule:
        return np.asarray(rule[table], float)
    if table in (getattr(ar, "loads", None) or {}):
        raise CharacterisationError(f"{ar.arc.label} {table}: on a chosen load index without its rule-grid values")
    return np.asarray(getattr(ar, "sampled", {}).get(table, getattr(ar, table)), float)


def reduce_arc(env: SimEnv, arc: Arc, points: list, result) -> ArcResult:
    corner = env.corner
    vdd, t = corner.voltage, env.t
    cell = env.cell(arc.cell)
    out1 = predicted_output(cell, arc, 1)
    rows = {k: [] for k in FIELDS}
    senses = set()
    for i, pt in enumerate(points):
        vals = dict(zip(FIELDS, result[f"p{i}"]))
        y0, y1, y2, y3 = (vals[k] / vdd for k in ("y0", "y1", "y2", "y3"))
        if (off_level(y0, 1 - out1) or off_level(y1, out1) or off_level(y2, out1)
                or off_level(y3, 1 - out1)):
            raise CharacterisationError(
                f"{arc.label} point {i} (slew {pt[0]}, load {pt[1]}): output went {y0:.2f}->{y1:.2f} "
                f"(input rising) and {y2:.2f}->{y3:.2f} (falling) of VDD, function predicts "
                f"{1 - out1}->{out1} and back")
        senses.add("positive_unate" if y1 > y0 else "negative_unate")
        for k in FIELDS:
            rows[k].append(vals[k])
    if len(senses) != 1:
        raise CharacterisationError(f"{arc.label}: output direction differs between points")
    sense = senses.pop()
    d1, d2 = np.array(rows["d1"]) / t, np.array(rows["d2"]) / t
    s1, s2 = np.abs(rows["s1"]) / t / corner.trip.slew_derate, np.abs(rows["s2"]) / t / corner.trip.slew_derate
    # edge 1: input rises.  positive_unate -> output rises on edge 1
    # supply energy of each edge (J); the current into VVPWR's + node is negative
    e1, e2 = -vdd * np.array(rows["e1"]), -vdd * np.array(rows["e2"])
    if sense == "positive_unate":
        cr, cf, rt, ft, er, ef = d1, d2, s1, s2, e1, e2
    else:
        cr, cf, rt, ft, er, ef = d2, d1, s2, s1, e2, e1
    rp, fp = internal_energy(env, points, er, ef)
    return ArcResult(arc, sense, list(points), cr, cf, rt, ft,
                     -np.array(rows["q1"]), np.array(rows["q2"]), rp, fp)


def arc_edges(env: SimEnv, arc: Arc, points: list, result) -> dict:
    """From a run at the ramp rule: point index -> its output edges
    [(t50, 20-80 time) or None, (...) or None] (input rising, input falling)
    for every point whose ramp step is coarser than edge_step of one of its
    output edges; an edge the ramp step already resolves is None (it is not
    run again: its fields stay the ramp-rule run's)."""
    trip, scale = env.corner.trip, env.numerics.step_scale
    out = {}
    for i, (slew, _) in enumerate(points):
        e = edge_pair(env, slew)
        vals = dict(zip(FIELDS, result[f"p{i}"]))
        t1 = e.td + trip.input_rise * e.tramp + vals["d1"]
        t2 = e.td + (1 - trip.input_fall) * e.tramp + vals["d2"]
        edges = [(t, abs(r)) if e.tstep > edge_step(r, scale) else None
                 for t, r in ((t1, vals["s1"]), (t2, vals["s2"]))]
        if any(edges):
            out[i] = edges
    return out


def run_refined(jobs: list, build, edges_of, executor=None, cache=None, stats=None, times=None,
                run=run_decks) -> list:
    """The two-run step rule for any deck family.  jobs: [(what, points,
    tag)]; build(what, points, tag, edges) -> Deck; edges_of(what, points,
    result) -> {point index: [(t50, 20-80 time)]} for the points whose
    output edges ask for a finer step than the ramp rule gave.  Returns per
    job ({key: values} with the refined points' values in place, the first
    deck's name); `times` (a list), if given, receives per job the ngspice
    time of its decks (as recorded, cached or not); `run(decks, executor,
    cache)` runs them (default run_decks)."""
    decks = [build(w, pts, tag, None) for w, pts, tag in jobs]
    first = run(decks, executor, cache)
    if stats is not None:
        stats.add(first)
    merged = [dict(r.values) for r in first]
    spent = [r.sim_time for r in first]
    second, where = [], []
    for j, ((w, pts, tag), res) in enumerate(zip(jobs, first)):
        edges = edges_of(w, pts, res)
        if edges:
            idx = sorted(edges)
            second.append(build(w, [pts[i] for i in idx], f"{tag} edge-refined".strip(), [edges[i] for i in idx]))
            where.append((j, idx))
    if second:
        res2 = run(second, executor, cache)
        if stats is not None:
            stats.add(res2)
        for (j, idx), r in zip(where, res2):
            spent[j] += r.sim_time
            for key, vals in r.values.items():
                # a point's keys: p<k>, or p<k> and a suffix that starts with a non-digit (p<k>e1n0)
                m = re.fullmatch(r"p(\d+)(\D.*)?", key)
                merged[j][f"p{idx[int(m.group(1))]}{m.group(2) or ''}"] = vals
    if times is not None:
        times.extend(spent)
    return list(zip(merged, (d.name for d in decks)))


def run_arc_decks(env: SimEnv, jobs: list, executor=None, cache=None, stats=None, scaled: bool = True) -> list:
    """jobs: [(arc, points, tag)].  Runs each arc at the ramp rule, then the
    points whose output edges ask for a finer step again with breakpoints
    across those edges; returns per job {key: values} with the refined
    points' values in place.  `scaled`: each point's settle window scaled
    to its load against the job's largest (load_share), every shortened
    point checked settled (check_settled); False: the full window (the
    load-grid probes, whose loads are searched, not a table's)."""
    # the costliest decks go to the executor first (a pool's run ends with
    # its longest queue): devices x points, the order only
    devices = {a.cell: sum(line.startswith("X") for line in env.subckt(env.cell(a.cell)).splitlines())
               for a, _, _ in jobs}
    order = sorted(range(len(jobs)), key=lambda k: -devices[jobs[k][0].cell] * len(jobs[k][1]))
    # what each deck is: (arc, c_ref), c_ref the whole job's largest load (the
    # edge-refined rerun of a few of its points keeps their windows)
    c_refs = [largest_load(pts) if scaled else None for _, pts, _ in jobs]
    out = run_refined([((jobs[k][0], c_refs[k]), jobs[k][1], jobs[k][2]) for k in order],
                      lambda w, pts, tag, edges: arc_deck(env, w[0], pts, tag, edges, w[1]),
                      lambda w, pts, res: arc_edges(env, w[0], pts, res), executor, cache, stats)
    back = {k: i for i, k in enumerate(order)}
    merged = []
    for (arc, pts, _), c_ref, k in zip(jobs, c_refs, range(len(jobs))):
        values, name = out[back[k]]
        values = merge_edges(values)
        # the output after each edge: edge 1 (input rising) ends at out1, edge 2 at out0
        cell, vdd = env.cell(arc.cell), env.corner.voltage
        targets = (("y1", predicted_output(cell, arc, 1)), ("y3", predicted_output(cell, arc, 0)))
        check_windows(name, pts, c_ref, lambda i: [(key, values[f"p{i}"][FIELDS.index(key)] / vdd, t)
                                                    for key, t in targets])
        merged.append(values)
    return merged


def internal_energy(env: SimEnv, points, e_rise, e_fall) -> tuple:
    """Liberty internal energy per output edge from the supply energy of that
    edge: the rising output's supply energy carries C_load x VDD^2 for the
    load (half stored, half lost in the pull-up), which STA charges as
    switching power (1/2 C VDD^2 per transition, both edges); the falling
    edge draws nothing for the load.  Units: capacitance unit x 1 V^2."""
    vdd = env.corner.voltage
    loads = np.array([c for _, c in points]) * env.c
    unit = env.c * 1.0 ** 2
    return (np.asarray(e_rise) - loads * vdd ** 2) / unit, np.asarray(e_fall) / unit


# ---------------------------------------------------------------------------
# Hidden power: an input toggling while the side inputs hold the output

HIDDEN_FIELDS = echo_fields("tran_hidden_point.sp")


def hidden_states(cell) -> list:
    """(pin, side state) pairs under which toggling `pin` leaves every
    output unchanged."""
    from ..cells.table import sensitising_states
    out = []
    for pin in cell.inputs:
        if cell.pin(pin).clock:
            continue
        side = [p for p in cell.inputs if p != pin]
        sens = [tuple(sorted(s.items())) for o in cell.outputs for s in sensitising_states(cell, pin, o)]
        for bits in itertools.product((0, 1), repeat=len(side)):
            st = tuple(sorted(zip(side, bits)))
            if st not in sens:
                out.append((pin, tuple(zip(side, bits))))
    return out


def pin_deck_text(env: SimEnv, cell, pin: str, state: tuple, label: str, points: str) -> str:
    """tran_arc.sp with `pin` on the ramp source, the output on the load and
    the other inputs held at `state`, running the rendered `points`."""
    corner = env.corner
    vdd = corner.voltage
    out = cell.outputs[0]
    ports = " ".join({pin: "in", out: "out", "VPWR": "vpwr", "VGND": "vgnd"}.get(p, f"s_{p}") for p in cell.ports)
    side = "\n".join(f"V{p} s_{p} 0 {fmt(vdd * v)}" for p, v in state) or "* (none)"
    return render_template(
        "tran_arc.sp", title=label, section=corner.model_section, models=env.models,
        options=env.numerics.options(),
        temp=fmt(corner.temperature), subckt=env.subckt(cell), vdd=fmt(vdd),
        side_sources=side, ports=f"{ports} {cell.name}", points=points)


def hidden_deck(env: SimEnv, cell, pin: str, state: tuple, slews, load: float, tag: str = "") -> Deck:
    corner = env.corner
    vdd = corner.voltage
    blocks = []
    for i, slew in enumerate(slews):
        e = edge_pair(env, slew)
        blocks.append(render_template(
            "tran_hidden_point.sp", key=f"p{i}", slew=fmt(slew), vdd=fmt(vdd), td=fmt(e.td),
            breaks=breaks_line(e.tstop),
            tramp=fmt(e.tramp), pw=fmt(e.settle), per=fmt(2 * e.tstop), cload=fmt(load * env.c),
            tstep=fmt(e.tstep), tstop=fmt(e.tstop), t_before=fmt(e.td * 0.5), t_after=fmt(e.t_after)))
    label = f"{cell.name} {pin} hidden power when {when_string(dict(state))} {tag}".strip()
    text = pin_deck_text(env, cell, pin, state, label, "\n".join(blocks))
    return Deck(name=label, text=text, expect=tuple((f"p{i}", len(HIDDEN_FIELDS)) for i in range(len(slews))))


@dataclass
class HiddenResult:
    pin: str
    when: str
    slews: tuple
    rise_power: np.ndarray     # input rising, Liberty energy units
    fall_power: np.ndarray
    rise_charge: np.ndarray = None   # input charge per slew, input rising, output held (C)
    fall_charge: np.ndarray = None


def reduce_hidden(env: SimEnv, cell, pin: str, state: tuple, slews, result, name: str) -> HiddenResult:
    vdd = env.corner.voltage
    level = int(evaluate(cell.pin(cell.outputs[0]).function, {**dict(state), pin: 0}))
    e1, e2, c1, c2 = [], [], [], []
    for i, s in enumerate(slews):
        f = dict(zip(HIDDEN_FIELDS, result[f"p{i}"]))
        for y in (f["y0"], f["y1"]):
            if off_level(y / vdd, level):
                raise CharacterisationError(f"{name} point {i} (slew {s}): output moved to {y / vdd:.2f} of VDD")
        e1.append(-vdd * f["e1"])
        e2.append(-vdd * f["e2"])
        c1.append(-f["c1"])
        c2.append(f["c2"])
    unit = env.c
    return HiddenResult(pin, when_string(dict(state)), tuple(slews), np.array(e1) / unit, np.array(e2) / unit,
                        np.array(c1), np.array(c2))


# ---------------------------------------------------------------------------
# Pin charge: every input in every state of its side inputs (output switching
# or held), both edges, at one point

PIN_CHARGE_FIELDS = echo_fields("tran_charge_point.sp")


def charge_states(cell) -> list:
    """(pin, side state, switching) of every input and every state of the
    others: the pin's load on its driver in each situation a receiver can be
    in (its output switching with the pin, or held by the side inputs)."""
    out = []
    fn = cell.pin(cell.outputs[0]).function
    for pin in cell.inputs:
        side = [p for p in cell.inputs if p != pin]
        for bits in itertools.product((0, 1), repeat=len(side)):
            st = tuple(zip(side, bits))
            switching = evaluate(fn, {**dict(st), pin: 0}) != evaluate(fn, {**dict(st), pin: 1})
            out.append((pin, st, switching))
    return out


def charge_deck(env: SimEnv, cell, pin: str, state: tuple, slew: float, load: float) -> Deck:
    """One point of `pin` with the side inputs at `state`: the rising and
    the falling ramp of input transition `slew` into an output loaded by
    `load` (Liberty units)."""
    corner = env.corner
    vdd, trip = corner.voltage, corner.trip
    e = edge_pair(env, slew)
    block = render_template(
        "tran_charge_point.sp", key="p0", slew=fmt(slew), load=fmt(load), breaks=breaks_line(e.t_after),
        vdd=fmt(vdd), td=fmt(e.td), tramp=fmt(e.tramp), pw=fmt(e.settle), per=fmt(2 * e.tstop),
        cload=fmt(load * env.c), tstep=fmt(e.tstep), tstop=fmt(e.t_after), t_before=fmt(e.td * 0.5),
        t_end=fmt(e.t_after - e.settle / 100),
        # the linear ramp crosses the delay threshold at td + th x tramp (rising)
        # and td + (1 - th) x tramp (falling from VDD)
        t_th1=fmt(e.td + trip.input_rise * e.tramp), t_th2=fmt(e.td + (1 - trip.input_fall) * e.tramp),
        # and the slew thresholds (rising: low then high; falling from VDD: high then low)
        t_lo1=fmt(e.td + trip.slew_low_rise * e.tramp), t_hi1=fmt(e.td + trip.slew_high_rise * e.tramp),
        t_lo2=fmt(e.td + (1 - trip.slew_high_fall) * e.tramp), t_hi2=fmt(e.td + (1 - trip.slew_low_fall) * e.tramp))
    label = f"{cell.name} {pin} input charge when {when_string(dict(state)) or '-'}"
    text = pin_deck_text(env, cell, pin, state, label, block)
    return Deck(name=label, text=text, expect=(("p0", len(PIN_CHARGE_FIELDS)),))


@dataclass(frozen=True)
class PinCharge:
    """A pin's input charge in one state (C, positive: charge into the pin
    on its rising edge, out of it on its falling edge)."""
    pin: str
    when: str
    switching: bool            # the output switches with the pin (an arc); else held
    rise_th: float             # rising edge, up to the delay threshold
    fall_th: float
    rise_slew: float           # rising edge, between the slew thresholds
    fall_slew: float
    rise_all: float            # rising edge, the whole edge
    fall_all: float

    def capacitance(self, env: SimEnv) -> tuple:
        """(rise, fall) capacitance, Liberty units: the charge up to the
        delay threshold over the voltage the pin has moved by then (the
        lumped capacitor that gives its driver the same delay)."""
        trip, vdd = env.corner.trip, env.corner.voltage
        return (self.rise_th / (trip.input_rise * vdd) / env.c, self.fall_th / ((1 - trip.input_fall) * vdd) / env.c)

    def slew_window(self, env: SimEnv) -> tuple:
        """(rise, fall) capacitance, Liberty units: the charge between the
        ramp's slew-threshold crossings over the voltage between them (the
        lumped capacitor that gives the driver the same transition)."""
        trip, vdd = env.corner.trip, env.corner.voltage
        return (self.rise_slew / ((trip.slew_high_rise - trip.slew_low_rise) * vdd) / env.c,
                self.fall_slew / ((trip.slew_high_fall - trip.slew_low_fall) * vdd) / env.c)

    def whole_edge(self, env: SimEnv) -> tuple:
        """(rise, fall) capacitance from the whole edge's charge / VDD."""
        v = env.corner.voltage * env.c
        return self.rise_all / v, self.fall_all / v


def reduce_charge(env: SimEnv, cell, pin: str, state: tuple, switching: bool, result, name: str) -> PinCharge:
    vdd = env.corner.voltage
    f = dict(zip(PIN_CHARGE_FIELDS, result["p0"]))
    fn = cell.pin(cell.outputs[0]).function
    for (a, b), v in (((f["y0"], f["y1"]), 0), ((f["y2"], f["y3"]), 1)):
        start = int(evaluate(fn, {**dict(state), pin: v}))
        end = int(evaluate(fn, {**dict(state), pin: 1 - v}))
        if off_level(a / vdd, start) or off_level(b / vdd, end):
            raise CharacterisationError(f"{name}: output {a / vdd:.2f} -> {b / vdd:.2f} of VDD, "
                                        f"the function gives {start} -> {end}")
    # i(vin) is the source's current (into its + node): -charge into the pin
    return PinCharge(pin, when_string(dict(state)), switching, -f["h1"], f["h2"], -f["w1"], f["w2"], -f["q1"], f["q2"])

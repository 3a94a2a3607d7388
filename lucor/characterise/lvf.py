"""Liberty Variation Format (LVF) from Monte Carlo with the kit's mismatch models.

A deck holds `n` copies of the cell side by side on one ideal input ramp
(lucor/decks/templates/lvf_arc.sp), each copy its own output node and load.
The kit's `*_mm` sections draw the threshold mismatch (`AGAUSS` in each
device subcircuit's parameters) per subcircuit instance when ngspice
expands the netlist, so one deck gives `n` independent samples, and the
per-sample model file (`.option seed`, common.mismatch_env) fixes the draw:
the same seed gives the same numbers.  tests/test_lvf.py measures both
(the copies' delays are uncorrelated; a seed repeats to the last digit).
The draw does not depend on the control section: a full-plan deck with all
but its first transient commented out gives that transient's values to the
last digit (MUX2 A0 at ss, measured) -- when run with the runner's
.spiceinit (`set ngbehavior=hsa`); without it the same deck gives other
values.

A device written with a multiplier m = k (the drive ladder's xk cells) is
one instance to ngspice: one draw, scaled by 1/sqrt(l w mult) with the
subcircuit's own mult = 1, so its spread would be x1's (measured:
tests/test_lvf.py test_multiplier_is_one_draw_fingers_are_k).  The LVF decks therefore write
every m = k device out as k instances of m = 1 (`unroll_multipliers`),
each its own draw: k fingers, k draws, as on silicon.

Each point (input transition, load) runs as the nominal arc decks do: the
input rises in one transient from its DC operating point, then falls in
another.  Step rule: the nominal ramp rule (combinational.step_for) across
the input ramp and the nominal edge rule (combinational.edge_step) across a
window around the nominal output edge wide enough for every copy's, from
the input ramp's start on (nominal_window), the coarser of the two elsewhere; a point where a copy's
edge falls outside that window, or is faster than it allows, runs again
with its copies' own window (the two-run rule of combinational.run_refined).
The transient ends SETTLE_DELAYS delays and SETTLE_EDGES 20-80 times past
the ramp (edge_stop), not four maximum transitions as the nominal decks
(which integrate the edge's energy).  Against the nominal decks' rule on the
same 50 copies of INV x1 at all 49 points: delays within 0.012 %,
transitions within 0.19 ps, sigma within 0.12 %; step/4 and Gear:
tests/test_lvf.py.
"""
from __future__ import annotations

import math
import re
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from ..sim.runner import Deck, echo_fields, render_template
from .combinational import (EDGE_SPAN, MAX_PWL_PAIRS, edge_pair, edge_step, rule_values, run_refined,
                            window_breaks_line)
from .sequential import LATCH_RAMP_SPAN, MASTER_NODE, STATE_NODE
from .common import Arc, CharacterisationError, SimEnv, fmt, mismatch_env, off_level, predicted_output

MEAS_FIELDS = echo_fields("lvf_meas.sp")      # y0 y1 d s, per copy and edge

# Seeds: the LVF tables' samples use LVF_SEED + k (k = 0, 1, ...: one deck of
# `n` copies per seed); the check's fresh Monte Carlo (lucor/correlate/
# lucor/gates/variation.py) uses CHECK_SEED + k.  Apart from each other and from the
# Monte Carlo report's 20261216 + i (i < 100).
LVF_SEED = 20270101
CHECK_SEED = 20280101

_MULT = re.compile(r"\bm=(\d+)\b")


def unroll_multipliers(subckt: str) -> str:
    """Every device line `X<name> ... m=k` (k > 1) written out as k lines
    `X<name>_u<i> ... m=1`: k instances, k mismatch draws."""
    out = []
    for line in subckt.splitlines():
        m = _MULT.search(line)
        if line.startswith("X") and m and int(m.group(1)) > 1:
            name, rest = line.split(None, 1)
            body = _MULT.sub("m=1", rest)
            out += [f"{name}_u{i} {body}" for i in range(int(m.group(1)))]
        else:
            out.append(line)
    return "\n".join(out) + ("\n" if subckt.endswith("\n") else "")


@dataclass(frozen=True)
class Copies:
    """How a deck's copies are made: `n` of them; `unroll` writes multipliers
    out (False only for the multiplier study)."""
    n: int
    unroll: bool = True


def _instances(cell, arc: Arc, n: int, ic: float | None = None, vdd: float = 0.0,
               master_ic: float | None = None) -> str:
    lines = []
    for j in range(n):
        ports = " ".join({arc.pin: "in", arc.output: f"o{j}", "VPWR": "vpwr", "VGND": "vgnd"}.get(p, f"s_{p}")
                         for p in cell.ports)
        lines += [f"X{j} {ports} {cell.name}", f"C{j} o{j} 0 1f"]
        if ic is not None:
            lines.append(f".ic v(x{j}.{STATE_NODE.lower()})={fmt(vdd * ic)}")
        if master_ic is not None:
            lines.append(f".ic v(x{j}.{MASTER_NODE.lower()})={fmt(vdd * master_ic)}")
    return "\n".join(lines)


# Transient length of an LVF edge (the nominal decks run 4 maximum
# transitions past the ramp, for the internal-power integrals): the ramp's
# end plus SETTLE_DELAYS nominal delays and SETTLE_EDGES nominal 20-80 times
# of the point's output edge -- mismatch moves a copy's edge by a few % of
# its delay, and every copy's output must be back within LOGIC_TOL of a rail
# at the end (checked: reduce_lvf); its y1 is read SETTLE_READ 20-80 times
# before the end.  Measured against the nominal length (tests/test_lvf.py).
SETTLE_DELAYS = 2.0
SETTLE_EDGES = 6.0
SETTLE_READ = 0.5


def edge_stop(env: SimEnv, slew: float, delay_s: float, r2080_s: float) -> tuple:
    """(tstop, time y1 is read) of an LVF edge of input transition `slew`
    (Liberty units) whose nominal delay and 20-80 time are given (s)."""
    e = edge_pair(env, slew)
    tstop = e.td + e.tramp + SETTLE_DELAYS * abs(delay_s) + SETTLE_EDGES * abs(r2080_s)
    # on a whole ps: the breakpoint sources' last corner is written to 0.1 fs,
    # and a stop 0.1 fs from it made ngspice abort with "timestep too small"
    # at the stop itself (measured: INV x1, 0.0531 ns, 1.22 fF)
    tstop = math.ceil(round(tstop / 1e-12, 6)) * 1e-12
    return tstop, tstop - SETTLE_READ * abs(r2080_s)


def _edge_block(env: SimEnv, job: "LvfJob", i: int, edge: int, window) -> str:
    """Edge `edge` (1: input rises, 2: input falls) of point i."""
    corner, n = env.corner, job.copies.n
    vdd, trip = corner.voltage, corner.trip
    slew, load = job.points[i]
    e = edge_pair(env, slew)
    tstop, t_end = edge_stop(env, slew, *job.nominal[i][job.edges.index(edge)])
    before, after = job.out_levels(env, edge)
    rises = after > before
    lo, hi = (trip.slew_low_rise, trip.slew_high_rise) if rises else (trip.slew_low_fall, trip.slew_high_fall)
    v0, v1 = (0, vdd) if edge == 1 else (vdd, 0)
    meas = [render_template(
        "lvf_meas.sp", key=f"p{i}e{edge}n{j}", out=f"o{j}", t_before=fmt(e.td * 0.5), t_end=fmt(t_end),
        th_in=fmt((trip.input_rise if edge == 1 else trip.input_fall) * vdd),
        th_out=fmt((trip.output_rise if rises else trip.output_fall) * vdd),
        sl_lo=fmt(lo * vdd), sl_hi=fmt(hi * vdd)) for j in range(n)]
    # the step rule (module docstring): the ramp rule across the input ramp
    # (breakpoints from half a step past its start), the edge rule across
    # `window`, and elsewhere the coarser of the two
    ramp = ramp_window(env, job, e, edge)
    quiet = max(e.tstep, edge_step(job.nominal[i][job.edges.index(edge)][1], env.numerics.step_scale))
    return render_template(
        "lvf_edge.sp", point=f"p{i}", edge=edge, slew=fmt(slew), load=fmt(load),
        alters="\n".join(f"alter c{j} {fmt(load * env.c)}" for j in range(n)),
        breaks=window_breaks_line(tstop, [window, ramp], 2, BRK_SOURCES_LVF, (e.td, e.td + e.tramp, tstop)),
        v0=fmt(v0), v1=fmt(v1), td=fmt(e.td), tramp=fmt(e.tramp), pw=fmt(tstop), per=fmt(4 * tstop),
        tstep=fmt(quiet), tstop=fmt(tstop), measures="\n".join(meas))


def ramp_window(env: SimEnv, job: "LvfJob", e, edge: int) -> tuple:
    """(lo, n, h) of the breakpoints across the input ramp: the ramp rule
    (combinational.step_for) from half a step past its start; a latch's
    enable opening (GATE->Q), where the latch switches inside the ramp, at
    the nominal decks' finer rule for it (sequential.LATCH_RAMP_SPAN: the
    output-edge rule of a 20-80 time LATCH_RAMP_SPAN x the ramp) wherever
    that is finer -- over the whole ramp, since a copy's mismatch moves the
    point in the ramp where it opens."""
    h = e.tstep
    if env.cell(job.arc.cell).is_latch and edge == 1 and job.arc.pin == env.cell(job.arc.cell).clock_pin:
        h = min(h, edge_step(LATCH_RAMP_SPAN * e.tramp, env.numerics.step_scale))
    return (e.td + h / 2, int(e.tramp / h), h)


@dataclass(frozen=True)
class LvfJob:
    """One arc's Monte Carlo at `points` [(input transition, load)] with one
    seed's copies (seed None: the kit's nominal models).  nominal: per point,
    per edge of `edges`, the nominal (delay, 20-80 time) in s, which set the
    transient's length.  edges: 1 the input rises, 2 it falls (a
    combinational arc: both, each its own transient).  The arc's state holds
    every static input (a combinational arc's side inputs; a flip-flop's D
    and inactive clear).  levels: per edge, the output (before, after); None:
    from the cell's function.  ic: the stored state of a flip-flop copy,
    `.ic` on its state node (S, VDD x !Q), as "v(S) in units of VDD";
    master_ic: `.ic` on the master node M as well (the clear arc with the
    clock high, as the nominal decks: sequential.clkq_deck)."""
    arc: Arc
    points: tuple
    nominal: tuple
    copies: Copies
    seed: int | None
    edges: tuple = (1, 2)
    levels: tuple | None = None
    ic: float | None = None
    master_ic: float | None = None  # the clear with the clock high: the master node M holds this too (v/VDD)

    def out_levels(self, env: SimEnv, edge: int) -> tuple:
        if self.levels is not None:
            return self.levels[self.edges.index(edge)]
        cell = env.cell(self.arc.cell)
        return (predicted_output(cell, self.arc, 0 if edge == 1 else 1),
                predicted_output(cell, self.arc, 1 if edge == 1 else 0))


def lvf_arc_deck(env: SimEnv, job: LvfJob, tag: str = "", windows=None) -> Deck:
    """`job.copies.n` mismatched copies of the arc's cell at the job's
    points, sample file of `job.seed`.  windows: per point, per edge (1, 2),
    the breakpoint window (lo, n, h), or None (the ramp rule alone)."""
    corner, arc, copies = env.corner, job.arc, job.copies
    cell = env.cell(arc.cell)
    mm = mismatch_env(env, job.seed)
    subckt = mm.subckt(cell)
    if copies.unroll:
        subckt = unroll_multipliers(subckt)
    blocks = [_edge_block(mm, job, i, edge, windows[i][k] if windows else nominal_window(mm, job, i, edge))
              for i in range(len(job.points)) for k, edge in enumerate(job.edges)]
    n = copies.n
    side = "\n".join(f"V{p} s_{p} 0 {fmt(corner.voltage * v)}" for p, v in arc.state) or "* (no side inputs)"
    label = f"{arc.label} LVF seed {job.seed} x{n}{'' if copies.unroll else ' multipliers kept'} {tag}".strip()
    text = render_template(
        "lvf_arc.sp", title=label, n=n, section=corner.model_section, models=mm.models,
        options=env.numerics.options(), temp=fmt(corner.temperature), subckt=subckt, vdd=fmt(corner.voltage),
        side_sources=side, instances=_instances(cell, arc, n, job.ic, corner.voltage, job.master_ic), points="\n".join(blocks))
    keys = [f"p{i}e{e}n{j}" for i in range(len(job.points)) for e in job.edges for j in range(n)]
    return Deck(name=label, text=text, expect=tuple((k, len(MEAS_FIELDS)) for k in keys), timeout=DECK_TIMEOUT_S,
                cost=deck_cost(env, job) * LVF_SECONDS_PER_UNIT,
                labels=tuple((f"p{i}", f"input transition {s}, load {c}") for i, (s, c) in enumerate(job.points)))


# DECK_TIMEOUT_S (below) is every LVF deck's wall-clock limit (the runner's
# default, 900 s, is for decks of one copy).  A 50-copy deck of a sequential
# cell at 16 points is ~7-10 min of ngspice analysis on a quiet machine (dfxtp
# CLK->Q: 934 s for its two decks and their nominal copies); on the machine `chip`
# shared 4x over, the latch's GATE->Q and D->Q decks ran past 900 s of wall
# with 650 of their 800 and 1400 of their 1600 measurements done and were
# killed (measured 2026-12-17).  Not part of a deck's cache key.


# The output window of an edge's first run, from the nominal edge: its 50 %
# crossing +- (EDGE_SPAN 20-80 times + WINDOW_DELAYS |delay| + WINDOW_RAMP x
# the input ramp), room for every copy's edge (mismatch moves a copy's
# crossing by up to ~20 % of the delay where the input ramp is slow and the
# load small: INV x1 at 1.5 ns, 1.2 fF, sigma 27 ps of 134 ps), its points
# WINDOW_STEP x edge_step(nominal 20-80 time) apart (room for copies whose
# edge is up to 20 % faster: a transition's sigma is at most ~5 % of it); a
# point with a copy outside it, or faster, runs again with the window its
# copies ask for (_escaped).
WINDOW_DELAYS = 0.4
WINDOW_RAMP = 0.1
WINDOW_STEP = 0.8
# Every output window (the first run's and the copies' own) starts no
# earlier than the input ramp's start: no copy's output moves
# before its input does, so corners in the quiet stretch before the ramp
# resolve nothing, and one a few fs after t = 0 is fatal -- ngspice's first
# step is a hundredth of the gap to the next breakpoint, and at the first
# time point the DC solution's residual charge over that step is a current
# Newton cannot settle ("timestep too small; initial timepoint: trouble with
# node vin#branch").  Measured at ss_100C_1v60 (AOI21 B1 when !A1&A2, input
# transition 0.01 ns, 1.08 fF, input falling, the wide nominal window of
# the slow rising output starting 6.9 fs after 0): aborts at t = 6.9e-17 s;
# the same deck with that corner at 20 fs runs (a corner 0.5 fs past the
# ramp's start mid-run is harmless: measured too; with the runner's
# .spiceinit, as every measurement here).  What the rule moves on decks that converged
# without it: README, "Variation tables", Step rule.
# DECK_TIMEOUT_S: a deck of 16 points x 50 copies (NAND2 x4 at tt: ~13 min
# of ngspice alone on a core; ss's 5 ns ramps are longer) runs several
# times longer on a shared host: with 8 cores under a load of ~40 the
# runner's 900 s default killed converging AOI21 decks at ss (measured).
DECK_TIMEOUT_S = 4 * 3600.0
# breakpoint sources per window in an LVF deck (lvf_arc.sp), each of at most
# MAX_PWL_PAIRS corners; a nominal window that needs more is left out of the
# first run (its copies' own window, in the second, is usually far smaller)
BRK_SOURCES_LVF = 6


def _input_crossing(env: SimEnv, e, edge: int) -> float:
    trip = env.corner.trip
    return e.td + (trip.input_rise if edge == 1 else 1 - trip.input_fall) * e.tramp


def nominal_span(env: SimEnv, job: "LvfJob", i: int, edge: int) -> tuple:
    """(lo, hi, h): where the copies' output edges are expected (the
    nominal 50 % crossing +- the half-width above, wherever that falls),
    and the spacing of its breakpoints."""
    e = edge_pair(env, job.points[i][0])
    d, r = job.nominal[i][job.edges.index(edge)]
    t50 = _input_crossing(env, e, edge) + d
    half = EDGE_SPAN * abs(r) + WINDOW_DELAYS * abs(d) + WINDOW_RAMP * e.tramp
    return t50 - half, t50 + half, WINDOW_STEP * edge_step(r, env.numerics.step_scale)


def span_window(lo: float, hi: float, h: float) -> tuple | None:
    """(lo, n, h) of breakpoints h apart over lo..hi, None where more than
    an LVF deck's sources hold."""
    n = int(math.ceil((hi - lo) / h))
    return (lo, n, h) if n < BRK_SOURCES_LVF * (MAX_PWL_PAIRS - 2) else None


def nominal_window(env: SimEnv, job: "LvfJob", i: int, edge: int) -> tuple:
    """(lo, n, h): breakpoints edge_step(nominal 20-80 time) apart across
    where the copies' output edges are expected, from the input ramp's
    start on."""
    lo, hi, h = nominal_span(env, job, i, edge)
    return span_window(max(lo, edge_pair(env, job.points[i][0]).td), hi, h)


def _copies_window(env: SimEnv, job: "LvfJob", i: int, edge: int, result) -> tuple:
    """(lo, hi, h) the copies' measured edges ask for: from the earliest 50 %
    crossing less EDGE_SPAN 20-80 times to the latest's plus as much, points
    edge_step(fastest copy) apart."""
    e = edge_pair(env, job.points[i][0])
    vals = [dict(zip(MEAS_FIELDS, result[f"p{i}e{edge}n{j}"])) for j in range(job.copies.n)]
    t50 = [_input_crossing(env, e, edge) + v["d"] for v in vals]
    r = [abs(v["s"]) for v in vals]
    lo = min(t50) - EDGE_SPAN * max(r)
    return max(lo, e.td), max(t50) + EDGE_SPAN * max(r), edge_step(min(r), env.numerics.step_scale)


def _escaped(env: SimEnv, job: "LvfJob", result) -> dict:
    """Point index -> [(lo, n, h) per edge] for every point where a copy's
    edge (as _copies_window spans it) left its nominal window or asks for a
    finer step: those run again with their copies' windows (where the
    copies spread wider than the sources' corners at the edge rule, the
    corners spread evenly over it)."""
    out = {}
    for i in range(len(job.points)):
        ws, again = [], False
        for edge in job.edges:
            lo, hi, h = _copies_window(env, job, i, edge, result)
            nw = nominal_window(env, job, i, edge)
            again |= nw is None or lo < nw[0] or hi > nw[0] + nw[1] * nw[2] or h < nw[2]
            cap = BRK_SOURCES_LVF * (MAX_PWL_PAIRS - 2) - 1
            h = max(h, (hi - lo) / cap)     # a spread wider than the sources hold: evenly over it
            ws.append((lo, int(math.ceil((hi - lo) / h)), h))
        if again:
            out[i] = ws
    return out


# Deck sizing.  A job (an arc's 16 points x 50 copies) as one deck was
# 1329-2578 s of ngspice on the machine `chip` under load (make lib at tt, 8 workers):
# 80 such decks on 8 workers leave the run as long as its longest queue and
# print nothing for ~20 min.  run_lvf_decks therefore splits a job's points
# (and, for a point over the limit, its edges) across decks (job_parts):
# the same netlist, seed and copies, each deck a subset of the transients.
# The mismatch draw is made when the netlist is expanded and does not
# depend on the control section, and each transient sets every source and
# load it uses (lvf_edge.sp: alters, then tran, then `destroy all`), so a
# point's values do not depend on which other points share its deck.
# Measured (scripts/lvf_split_study.py): README "Variation tables", Deck
# sizing.
#
# Cost model: deck_cost (devices x copies x the transients' time points /
# 1000) times LVF_SECONDS_PER_UNIT, predicted ngspice seconds.  The time
# points are the step rule's own (time_points); measured against ngspice
# on one NAND2 x4 arc's 16 single-point decks, they bring the spread of
# seconds per unit from x3.6 (devices x copies x points x edges) to x2.0.
# LVF_SECONDS_PER_UNIT: the recorded ngspice time of the last full set of
# tables at tt (14476 s, README "Cost") over its jobs' units.  A deck is
# planned at no more than LVF_DECK_SECONDS of it (well under two minutes
# on one core: 8 workers then pack the stage to within about one deck).
LVF_SECONDS_PER_UNIT = 0.03
LVF_DECK_SECONDS = 60.0


def _devices(env: SimEnv, job: LvfJob) -> int:
    sub = env.subckt(env.cell(job.arc.cell))
    return sum(1 for line in (unroll_multipliers(sub) if job.copies.unroll else sub).splitlines()
               if line.startswith("X"))


def time_points(env: SimEnv, job: LvfJob, i: int, edge: int) -> float:
    """The time points the deck's step rule asks for on edge `edge` of point
    i (_edge_block): the transient at the quiet step, plus the ramp's and
    the output window's breakpoints.  A slow input ramp's transient is
    long and its window wide: NAND2 x4's points at 1.5 ns ask for ~2.5x
    the points at 0.01 ns, and took ~3x the time (measured: README,
    "Variation tables", Deck sizing)."""
    slew = job.points[i][0]
    e = edge_pair(env, slew)
    d, r = job.nominal[i][job.edges.index(edge)]
    tstop, _ = edge_stop(env, slew, d, r)
    quiet = max(e.tstep, edge_step(r, env.numerics.step_scale))
    window = nominal_window(env, job, i, edge)
    return tstop / quiet + ramp_window(env, job, e, edge)[1] + (window[1] if window else 0)


def deck_cost(env: SimEnv, job: LvfJob) -> float:
    """A job's ngspice cost in proportion: devices x copies x the time
    points of its transients / 1000 (a copy costs in proportion to its
    devices, multipliers written out; a transient in proportion to its time
    points); x LVF_SECONDS_PER_UNIT: predicted seconds of ngspice."""
    steps = sum(time_points(env, job, i, e) for i in range(len(job.points)) for e in job.edges)
    return _devices(env, job) * job.copies.n * steps / 1000


def job_parts(env: SimEnv, job: LvfJob, seconds: float | None = None) -> list:
    """[(point indices, edges)]: the decks `job` runs as, each predicted at
    no more than `seconds` (default LVF_DECK_SECONDS) of ngspice where one
    (point, edge) allows it.  A point over the limit runs each edge as a
    deck of its own; the others are dealt out in turn (part c: the c-th,
    (c + k)-th, ... of them: fast and slow input transitions alike) into the
    fewest parts that keep each within the limit -- one part if the whole
    job fits."""
    limit = (LVF_DECK_SECONDS if seconds is None else seconds) / LVF_SECONDS_PER_UNIT
    edges = tuple(job.edges)
    cost = [deck_cost(env, _subset(job, [p])) for p in job.points]
    if sum(cost) <= limit:
        return [(tuple(range(len(job.points))), edges)]
    big = [i for i, c in enumerate(cost) if c > limit]
    rest = [i for i, c in enumerate(cost) if c <= limit]
    k = next((k for k in range(1, len(rest) + 1) if all(sum(cost[i] for i in rest[c::k]) <= limit
                                                       for c in range(k))), 0)
    return [(tuple(rest[c::k]), edges) for c in range(k)] + [((i,), (e,)) for i in big for e in edges]


_POINT_KEY = re.compile(r"p(\d+)(\D.*)?")


@dataclass(frozen=True)
class LvfPart:
    """One deck of a job: jobs[job] at its point indices `points` and
    `edges`; tag names the part in the deck's title ("" for a whole job)."""
    job: int
    points: tuple
    edges: tuple
    tag: str


def run_lvf_decks(env: SimEnv, jobs: list, executor=None, cache=None, stats=None, times=None,
                  seconds: float | None = None) -> list:
    """jobs: [LvfJob].  Returns per job its result {key: values} (refined
    points in place, keys of the job's own point indices); `times` receives
    per job its decks' ngspice time.  Each job runs as the decks of
    job_parts(..., seconds) (seconds: math.inf keeps every job one deck)."""
    parts = []
    for k, job in enumerate(jobs):
        ps = job_parts(env, job, seconds)
        parts += [LvfPart(k, idx, edges, f"part {c + 1}/{len(ps)}" if len(ps) > 1 else "")
                  for c, (idx, edges) in enumerate(ps)]

    def part_job(part: LvfPart, pts) -> LvfJob:
        return _subset(jobs[part.job], pts, part.edges)

    def build(part, pts, tag, windows):
        return lvf_arc_deck(env, part_job(part, pts), tag, windows)

    def edges_of(part, pts, res):
        return _escaped(env, part_job(part, pts), res)

    # the costliest decks go to the executor first (the run's length is the
    # longest worker's queue; the cell table puts the flip-flops last); a
    # point's refined rerun is no costlier than its part
    runs = sorted(((part, [jobs[part.job].points[i] for i in part.points]) for part in parts),
                  key=lambda r: -deck_cost(env, part_job(*r)))
    mine = []
    out = run_refined([(part, pts, part.tag) for part, pts in runs], build, edges_of, executor, cache, stats, mine)
    results, spent = [{} for _ in jobs], [0.0] * len(jobs)
    for (part, _), (vals, _), t in zip(runs, out, mine):
        spent[part.job] += t
        for key, v in vals.items():     # the part's point p<i> is the job's p<part.points[i]>
            m = _POINT_KEY.fullmatch(key)
            results[part.job][f"p{part.points[int(m.group(1))]}{m.group(2) or ''}"] = v
    if times is not None:
        times.extend(spent)
    return results


def _subset(job: LvfJob, pts, edges=None) -> LvfJob:
    """The job at `pts`, a subset of its points (a part of the job, the
    refined run), and at `edges`, a subset of its edges (default: all)."""
    idx = [list(job.points).index(p) for p in pts]
    edges = tuple(edges or job.edges)
    k = [job.edges.index(e) for e in edges]
    return replace(job, points=tuple(pts), nominal=tuple(tuple(job.nominal[i][m] for m in k) for i in idx),
                   edges=edges, levels=None if job.levels is None else tuple(job.levels[m] for m in k))


QUANTITIES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def reduce_lvf(env: SimEnv, job: LvfJob, result, name: str = "") -> dict:
    """{quantity: array (points, copies)} of every quantity the job's edges
    make (Liberty time units); a copy whose output did not make the edge
    the arc predicts is an error naming the deck, point, copy and edge."""
    vdd, t, derate = env.corner.voltage, env.t, env.corner.trip.slew_derate
    n, out = job.copies.n, {}
    for e in job.edges:
        before, after = job.out_levels(env, e)
        edge = "rise" if after > before else "fall"
        d = np.zeros((len(job.points), n))
        s = np.zeros((len(job.points), n))
        for i, pt in enumerate(job.points):
            for j in range(n):
                v = dict(zip(MEAS_FIELDS, result[f"p{i}e{e}n{j}"]))
                if off_level(v["y0"] / vdd, before) or off_level(v["y1"] / vdd, after):
                    raise CharacterisationError(
                        f"{name or job.arc.label} seed {job.seed} point {i} (slew {pt[0]}, load {pt[1]}) copy {j} "
                        f"edge {e}: output went {v['y0'] / vdd:.2f}->{v['y1'] / vdd:.2f} of VDD, the arc predicts "
                        f"{before}->{after}")
                d[i, j] = v["d"] / t
                s[i, j] = abs(v["s"]) / t / derate
        out[f"cell_{edge}"], out[f"{edge}_transition"] = d, s
    return out


def nominal_edges(env: SimEnv, res, points, edge_tables) -> tuple:
    """Per point of `points` (grid points of the result `res`: an ArcResult,
    ClkQResult or ClearResult), per edge, the nominal (delay, 20-80 time) in
    s of that edge's tables `edge_tables` [(cell_x, x_transition)] --
    SPICE's values on the rule grid (combinational.rule_values: whatever
    load index or fitted table was written)."""
    t, derate = env.t, env.corner.trip.slew_derate
    out = []
    for p in points:
        i = [tuple(x) for x in res.points].index(tuple(p))
        out.append(tuple((float(rule_values(res, c)[i]) * t, float(rule_values(res, tr)[i]) * t * derate)
                         for c, tr in edge_tables))
    return tuple(out)


def arc_edge_tables(ar) -> tuple:
    """A combinational arc's tables per edge (input rising, falling)."""
    r, f = ("cell_rise", "rise_transition"), ("cell_fall", "fall_transition")
    return (r, f) if ar.sense == "positive_unate" else (f, r)


# --- tables: every grid point from the sampled ones ---------------------------

def interpolate_copies(slews, loads, rows, cols, rel: np.ndarray, order: int) -> np.ndarray:
    """Each copy's relative deviation from nominal, known at the sampled
    grid points (rows x cols of the grid, row-major, shape (len(rows) *
    len(cols), n)), carried to every grid point (shape (len(slews) *
    len(loads), n)) by a spline of `order` in log(input transition) and
    log(load) through the sampled points.  A copy's deviation is its
    devices' mismatch times smooth sensitivities, so it interpolates where
    a sigma (a root of a sum of squares, with dips where sensitivities
    cancel) does not."""
    from scipy.interpolate import RectBivariateSpline
    x, y = np.log(np.asarray(slews, float)), np.log(np.asarray(loads, float))
    xs, ys = x[list(rows)], y[list(cols)]
    kx, ky = min(order, len(rows) - 1), min(order, len(cols) - 1)
    out = np.empty((len(x) * len(y), rel.shape[1]))
    for j in range(rel.shape[1]):
        z = rel[:, j].reshape(len(rows), len(cols))
        out[:, j] = RectBivariateSpline(xs, ys, z, kx=kx, ky=ky, s=0)(x, y).ravel()
    return out


def skewness(v: np.ndarray, axis: int = -1) -> np.ndarray:
    """Sample skewness, bias-corrected (G1 = g1 sqrt(n (n-1)) / (n-2))."""
    v = np.asarray(v, float)
    n = v.shape[axis]
    c = v - v.mean(axis=axis, keepdims=True)
    m2, m3 = (c ** 2).mean(axis=axis), (c ** 3).mean(axis=axis)
    return m3 / m2 ** 1.5 * math.sqrt(n * (n - 1)) / (n - 2)


def sigma_interval(sigma, n: int, level: float = 0.95) -> tuple:
    """The chi-square confidence interval of a standard deviation estimated
    from n samples: (low, high) factors times `sigma`."""
    from scipy.stats import chi2
    a = (1 - level) / 2
    return (np.asarray(sigma) * math.sqrt((n - 1) / chi2.ppf(1 - a, n - 1)),
            np.asarray(sigma) * math.sqrt((n - 1) / chi2.ppf(a, n - 1)))


def skewness_se(n: int) -> float:
    """Standard error of the sample skewness of n normal samples."""
    return math.sqrt(6 * n * (n - 1) / ((n - 2) * (n + 1) * (n + 3)))


@dataclass(frozen=True)
class LvfTable:
    """The variation of one NLDM table (its quantity: cell_rise, ...) at
    every point of its grid (flattened row-major like ArcResult's tables),
    Liberty time units: sigma (the sample standard deviation), mean_shift
    (sample mean - nominal), skewness (bias-corrected sample skewness);
    `plan`: the plan whose points and samples gave it (the variation gate
    judges it at points outside the plan's rows and columns)."""
    quantity: str
    sigma: tuple
    mean_shift: tuple
    skewness: tuple
    plan: "LvfPlan | None" = None


# --- the plan: which grid points, how many samples ---------------------------

@dataclass(frozen=True)
class LvfPlan:
    """Grid indices sampled (input transition rows x load columns), copies
    per deck, decks (seeds) per arc, and the spline order that carries each
    copy to the other grid points.  Chosen by the measured study
    (reports/lvf-tables.md)."""
    rows: tuple
    cols: tuple
    copies: int
    seeds: int
    order: int = 3

    @property
    def samples(self) -> int:
        return self.copies * self.seeds


# The plan (reports/lvf-tables.md, "Choosing the plan"): every other grid
# point of each axis (the ends and the centre among them), one deck of 50
# copies (sigma's 95 % interval x0.835..x1.245), a cubic spline per copy.
# Measured cost: a copy costs in proportion to its devices, ~0.04 s of
# ngspice per point (both edges) for INV x1's two on the machine `chip` (37 s per
# device for the 16 points), so 16 points x 50 copies of every arc is about
# an hour of ngspice per corner; 100 copies (x0.878..x1.161) would be two.
LVF_PLAN = LvfPlan(rows=(0, 2, 4, 6), cols=(0, 2, 4, 6), copies=50, seeds=1, order=3)
# The flip-flops' CLK->Q and clear arcs: the same points and copies (a
# flip-flop copy has 24 / 29 devices: ~0.6 s per copy and point).
FF_PLAN = LvfPlan(rows=(0, 2, 4, 6), cols=(0, 2, 4, 6), copies=50, seeds=1, order=3)


def seed_base(cell_name: str, base: int = LVF_SEED) -> int:
    """The first seed of a cell's decks: base + 100 x its place in the cell
    table, so no two cells share a draw sequence (a path through several
    cells averages their tables' sampling errors instead of repeating one);
    every arc of one cell uses the same copies, as one cell on silicon."""
    from ..cells.table import CELLS
    return base + 100 * list(CELLS).index(cell_name)


def grid_subset(env: SimEnv, loads, plan: LvfPlan) -> tuple:
    g = env.corner.transition_grid
    return tuple((g[r], loads[c]) for r in plan.rows for c in plan.cols)


def arc_jobs(env: SimEnv, ar, loads, plan: LvfPlan, seed0: int) -> list:
    """The Monte Carlo decks of one arc (ArcResult `ar`): one per seed at
    the plan's grid points, and one nominal copy (the kit's nominal models,
    seed None) at the same points in the same deck family -- each copy's
    deviation is taken from it, so the deck family's own small difference
    from the nominal decks never enters the mean shift."""
    pts = grid_subset(env, loads, plan)
    nom = nominal_edges(env, ar, pts, arc_edge_tables(ar))
    return ([LvfJob(ar.arc, pts, nom, Copies(1), None)]
            + [LvfJob(ar.arc, pts, nom, Copies(plan.copies), seed0 + k) for k in range(plan.seeds)])


def flipflop_jobs(env: SimEnv, d, plan: LvfPlan, seed0: int) -> dict:
    """A flip-flop's (or latch's) Monte Carlo decks: {"clkq": [...],
    "clear": [...], "clear_high": [...]}.  CLK->Q (a latch's GATE->Q, the
    enable opening): per captured value (Q rising: D 1, Q 0 before; Q
    falling) the clock rises on copies holding the old value (.ic on S);
    the clear arc (reset flip-flops): the clear asserts with D 1, Q 1 before,
    the clock low ("clear") and high ("clear_high": the master holds 1 too,
    .ic on M), as the nominal decks (sequential.clkq_deck).  Each: the
    nominal copy, then one deck per seed."""
    from .sequential import clear_pin, inactive_level
    cell, ff = d.cell, d.flipflop
    pts = grid_subset(env, d.loads, plan)
    clear = clear_pin(cell)
    hold = ((clear, inactive_level(cell, clear)),) if clear else ()
    samples = [(1, None)] + [(plan.copies, seed0 + k) for k in range(plan.seeds)]
    out = {"clkq": []}
    for new, tables in ((1, ("cell_rise", "rise_transition")), (0, ("cell_fall", "fall_transition"))):
        arc = Arc(cell.name, cell.clock_pin, cell.outputs[0], ((cell.data_pin, new),) + hold)
        nom = nominal_edges(env, ff.clkq, pts, (tables,))
        out["clkq"] += [LvfJob(arc, pts, nom, Copies(c), sd, (1,), ((1 - new, new),), float(new))
                        for c, sd in samples]
    for key, res, clock in (("clear", ff.clear, 0), ("clear_high", ff.clear_high, 1)):
        if res is None:
            continue
        arc = Arc(cell.name, clear, cell.outputs[0], ((cell.data_pin, 1), (cell.clock_pin, clock)))
        nom = nominal_edges(env, res, pts, (("cell_fall", "fall_transition"),))
        out[key] = [LvfJob(arc, pts, nom, Copies(c), sd, (2,), ((1, 0),), 0.0, master_ic=1.0 if clock else None)
                    for c, sd in samples]
    return out


def deviation_scale(env: SimEnv, quantity: str, nominal, slews) -> np.ndarray:
    """What a copy's deviation is divided by before it is carried across the
    grid: a transition's nominal value; a delay's |nominal| plus the input
    transition (a delay can be near zero -- the output crossing before the
    input's, slow ramps and small loads -- while its spread, set there by the
    copies' switching thresholds along the ramp, is not: NOR2 x1 A->Y fall at
    1.5 ns / 1.2 fF, nominal -7.8 ps, sigma 36 ps)."""
    nominal = np.abs(np.asarray(nominal, float))
    return nominal + (np.asarray(slews, float) if quantity.startswith("cell_") else 0.0)


def arc_tables(env: SimEnv, res, loads, plan: LvfPlan, samples: list) -> dict:
    """{quantity: LvfTable} of a timing group (its nominal result `res`) from
    its jobs' samples (the nominal copy first, then one per seed): each
    copy's deviation from the nominal copy at the sampled points, scaled
    (deviation_scale), carried to every grid point (interpolate_copies) and
    added to SPICE's nominal grid value there."""
    g = env.corner.transition_grid
    slews_all = np.repeat(np.asarray(g, float), len(loads))
    sub = [r * len(loads) + c for r in plan.rows for c in plan.cols]
    nominal, mc = samples[0], samples[1:]
    out = {}
    for q in [q for q in QUANTITIES if q in nominal]:
        base = nominal[q][:, 0]
        v = np.concatenate([s[q] for s in mc], axis=1)
        grid = rule_values(res, q)
        scale = deviation_scale(env, q, grid, slews_all)
        x = (v - base[:, None]) / scale[sub][:, None]
        vals = grid[:, None] + interpolate_copies(g, loads, plan.rows, plan.cols, x, plan.order) * scale[:, None]
        out[q] = LvfTable(q, tuple(vals.std(axis=1, ddof=1)), tuple(vals.mean(axis=1) - grid),
                          tuple(skewness(vals, 1)), plan)
    return out


@dataclass
class LvfRecord:
    """What the report states of one timing group's variation."""
    cell: str
    group: str                 # the arc's label, "CLK->Q" or the clear arc
    points: int                # grid points simulated
    samples: int               # copies per point
    seeds: tuple
    sim_time: float            # ngspice s of its decks (as recorded, cached or not)
    tables: dict               # quantity -> LvfTable
    nominal: dict              # quantity -> SPICE's nominal grid values


def _plan_all(env: SimEnv, data: dict, plan: LvfPlan, ff_plan: LvfPlan) -> list:
    """[(CellData, group key, result, plan, [jobs] per part)]: a
    combinational arc has one part (both edges in its decks), CLK->Q two (Q
    rising, falling)."""
    out = []
    for d in data.values():
        seed0 = seed_base(d.cell.name)
        if d.flipflop is not None:          # flip-flops and the latch
            parts = flipflop_jobs(env, d, ff_plan, seed0)
            k = 1 + ff_plan.seeds
            out.append((d, "clkq", d.flipflop.clkq, ff_plan, [parts["clkq"][:k], parts["clkq"][k:]]))
            for key, res in (("clear", d.flipflop.clear), ("clear_high", d.flipflop.clear_high)):
                if key in parts:
                    out.append((d, key, res, ff_plan, [parts[key]]))
        # combinational arcs (a latch's transparent D->Q among them)
        out += [(d, ar.arc, ar, plan, [arc_jobs(env, ar, d.loads, plan, seed0)]) for ar in d.arcs]
    return out


def characterise_lvf(env: SimEnv, data: dict, executor=None, cache=None, stats=None,
                     plan: "LvfPlan" = None, ff_plan: "LvfPlan" = None) -> list:
    """Every timing group's variation tables into CellData.lvf of every cell
    of `data` (characterised at env's corner); returns [LvfRecord]."""
    groups = _plan_all(env, data, plan or LVF_PLAN, ff_plan or plan or FF_PLAN)
    jobs = [j for *_, parts in groups for part in parts for j in part]
    times = []
    results = run_lvf_decks(env, jobs, executor, cache, stats, times)
    it = iter(zip(jobs, results, times))
    records = []
    for d, key, res, plan, parts in groups:
        merged, t_sim = None, 0.0
        for part in parts:
            reduced = []
            for job in part:
                j, r, t = next(it)
                reduced.append(reduce_lvf(env, j, r, f"{d.cell.name} {key}"))
                t_sim += t
            merged = reduced if merged is None else [{**a, **b} for a, b in zip(merged, reduced)]
        tables = arc_tables(env, res, d.loads, plan, merged)
        d.lvf[key] = tables
        label = key.label if hasattr(key, "label") else f"{d.cell.name} {key}"
        records.append(LvfRecord(d.cell.name, label, len(plan.rows) * len(plan.cols), plan.samples,
                                 tuple(seed_base(d.cell.name) + k for k in range(plan.seeds)), t_sim, tables,
                                 {q: rule_values(res, q)
                                  for q in tables}))
    return records

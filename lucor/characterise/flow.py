"""Characterise cells at one corner (the Liberty they make: lucor/liberty/cells.py).

Plan every deck first (load-grid search per cell, then the 7x7 arc decks
and the operating-point deck of every cell), run them through one executor,
reduce afterwards.  A failure anywhere raises before any file is written.
"""
from __future__ import annotations

import concurrent.futures as cf
import threading
from dataclasses import dataclass, field

import numpy as np

from ..cells.table import Cell
from ..kit import Corner, read_corner
from ..liberty.build import CONSTRAINT_VARS, DELAY_VARS
from ..sim import progress
from ..sim.pool import urgent
from ..sim.runner import model_include, run_decks
from .fit import (TIMING_TABLES, Fit, bound, choose_loads, dense_training_points, fit_table, written_figure,
                  sampled_figure)
from .combinational import (charge_deck, charge_states, hidden_deck, hidden_states, reduce_arc, reduce_charge,
                            reduce_hidden, run_arc_decks)
from .common import SimEnv, combinational_arcs
from .leakage import reduce_states, states_deck
from .loadgrid import load_grid_rule, max_loads
from . import sequential as seq


@dataclass
class CellData:
    cell: Cell
    loads: tuple
    c_max: float
    arcs: list = field(default_factory=list)        # ArcResult
    leakage: list = field(default_factory=list)     # StateLeakage
    pin_cap: dict = field(default_factory=dict)     # pin -> (cap, rise_cap, fall_cap)
    flipflop: "FlipFlopResult" = None               # sequential cells only (flip-flops and the latch)
    hidden: list = field(default_factory=list)      # HiddenResult (input internal power)
    # input -> (rise, fall): its smallest delay load over its side-input (or
    # clock) states, the charge up to the delay threshold (combinational.
    # PinCharge.capacitance): the capacitance ranges' low end
    delay_load: dict = field(default_factory=dict)
    charges: list = field(default_factory=list)     # PinCharge: each combinational input in each state
    # variation (LVF, lucor/characterise/lvf.py): timing group -> {quantity:
    # lvf.LvfTable}; the group is a combinational arc (common.Arc), "clkq" or
    # "clear"; empty when the library is written without variation
    lvf: dict = field(default_factory=dict)


@dataclass(frozen=True)
class FlipFlopResult:
    """What a flip-flop's (or a latch's: its enable is the clock, the
    constraints are against its closing edge) characterisation adds to
    CellData (Liberty units).  A latch's D->Q arc is a combinational arc of
    CellData.arcs (common.combinational_arcs)."""
    clkq: object                  # sequential.ClkQResult: CLK->Q tables
    setup_hold: dict              # (captured, clock slew, data slew) -> sequential.SetupHold
    constraint_slews: tuple       # the constraint tables' clock/data transitions
    constraint_load: float        # Q load of the setup/hold searches
    output_power: dict            # Q -> (rise_power, fall_power) tables, related to the clock
    input_power: dict             # CLK -> (rise_power, fall_power) per transition
    # (pulse, transition) -> (sequential.PulseOverLoads per data value): min_pulse_width
    pulse_widths: dict = field(default_factory=dict)
    clear: object = None          # sequential.ClearResult: the clear pin -> Q arc (reset flip-flops), clock low
    # (clock slew, clear slew) -> sequential.ReleaseOverLoads: recovery/removal over Q's load grid
    releases: dict = field(default_factory=dict)
    clear_high: object = None     # sequential.ClearResult: the same arc with the clock high
    clear_power: object = None    # Q's internal energy of the clear's asserting edge (fall, per point)


@dataclass
class RunStats:
    decks: int = 0
    cached: int = 0
    sim_time: float = 0.0           # ngspice analysis time of the decks simulated in this run
    cached_time: float = 0.0        # recorded analysis time of the decks served from the cache
    points: int = 0
    searches: list = field(default_factory=list)    # SetupHold of every setup/hold search

    _lock: threading.Lock = field(default_factory=threading.Lock, repr=False, compare=False)

    def merge(self, other: "RunStats") -> None:
        """Add another run's counts (a flip-flop's, kept apart while its
        thread ran) to these."""
        with self._lock:
            self.decks += other.decks
            self.cached += other.cached
            self.sim_time += other.sim_time
            self.cached_time += other.cached_time
            self.points += other.points
            self.searches.extend(other.searches)

    def add(self, results, points_per_deck=None):
        with self._lock:            # the flip-flop's searches report from threads
            self.decks += len(results)
            self.cached += sum(r.cached for r in results)
            self.sim_time += sum(r.sim_time for r in results if not r.cached)
            self.cached_time += sum(r.sim_time for r in results if r.cached)


def make_env(corner: Corner | None = None, cache=None, overrides=None) -> SimEnv:
    corner = corner or read_corner()
    return SimEnv(corner, str(model_include(corner.model_section, cache)), dict(overrides or {}))


def grid_points(env: SimEnv, loads) -> list:
    return [(s, c) for s in env.corner.transition_grid for c in loads]


def constraint_slews(corner: Corner) -> tuple:
    """Clock and data transitions of the setup/hold tables: as many points
    as the header's constraint template (vio_3_3_1: 3) taken from its
    transition grid at evenly spaced indices -- both ends and the geometric
    centre (0.01, 0.122, 1.5 ns) -- so the tables span the same range as
    the delay tables and STA never extrapolates them."""
    tmpl = corner.template_for(CONSTRAINT_VARS, None)
    g = corner.transition_grid
    m = tmpl.sizes[0]
    return tuple(g[round(k * (len(g) - 1) / (m - 1))] for k in range(m))


def constraint_load(d: "CellData") -> float:
    """Q load of the setup/hold searches: the load grid's centre point
    (T_D-Q includes C->Q, so the minimum moves slightly with load)."""
    return d.loads[len(d.loads) // 2]


@dataclass(frozen=True)
class ArcJob:
    """One combinational arc at a set of (input transition, load) points."""
    cell: Cell
    arc: object                 # common.Arc
    points: list = field(hash=False)


@dataclass(frozen=True)
class OpJob:
    """A cell's operating-point deck over every input state (leakage)."""
    cell: Cell
    deck: object                # runner.Deck


@dataclass(frozen=True)
class HiddenJob:
    """Hidden power of `pin` toggling with the side inputs at `state`."""
    cell: Cell
    pin: str
    state: dict = field(hash=False)
    slews: tuple = ()
    deck: object = None         # runner.Deck


@dataclass(frozen=True)
class ChargeJob:
    """The input charge of `pin` with the side inputs at `state` (the
    output switching with it or held), at the grid's centre point."""
    cell: Cell
    pin: str
    state: tuple
    switching: bool
    deck: object = None         # runner.Deck


def _plan(env: SimEnv, cells, data: dict) -> tuple:
    """(arc jobs, fit-training jobs, op and hidden-power jobs) of `cells`."""
    corner = env.corner
    arcs, other = [], []
    for cell in cells:
        d = data[cell.name]
        arcs += [ArcJob(cell, arc, grid_points(env, d.loads)) for arc in combinational_arcs(cell)]
        if not cell.is_sequential:
            other.append(OpJob(cell, states_deck(env, cell)))
            load = d.loads[len(d.loads) // 2]
            other += [HiddenJob(cell, pin, state, corner.transition_grid,
                                hidden_deck(env, cell, pin, state, corner.transition_grid, load))
                      for pin, state in hidden_states(cell)]
            slew = corner.transition_grid[len(corner.transition_grid) // 2]
            other += [ChargeJob(cell, pin, state, sw, charge_deck(env, cell, pin, state, slew, load))
                      for pin, state, sw in charge_states(cell)]
    # each combinational arc's training points for the load index and table fit
    train = [ArcJob(j.cell, j.arc, dense_training_points(corner.transition_grid, data[j.cell.name].loads,
                                                          j.arc.label))
             for j in arcs]
    return arcs, train, other


def _reduce_other(env: SimEnv, data: dict, other: list, results: list, stats: "RunStats") -> None:
    for job, res in zip(other, results):
        d = data[job.cell.name]
        if isinstance(job, HiddenJob):
            d.hidden.append(reduce_hidden(env, job.cell, job.pin, job.state, job.slews, res, job.deck.name))
            stats.points += len(job.slews)
        elif isinstance(job, ChargeJob):
            d.charges.append(reduce_charge(env, job.cell, job.pin, job.state, job.switching, res, job.deck.name))
            stats.points += 1
        else:
            d.leakage = reduce_states(env, job.cell, res)
            stats.points += len(d.leakage)


def load_grids(env: SimEnv, cells, executor=None, cache=None, stats=None) -> dict:
    """cell name -> (its output's load grid, C_max) (lucor/characterise/loadgrid.py)."""
    corner = env.corner
    tmpl = corner.template_for(DELAY_VARS, (len(corner.transition_grid), len(corner.transition_grid)))
    c_maxes = max_loads(env, cells, executor, cache, stats)
    return {c.name: (load_grid_rule(c_maxes[c.name], corner.transition_grid, tmpl.sizes[1]), c_maxes[c.name])
            for c in cells}


def characterise(env: SimEnv, cells, executor=None, cache=None, stats=None):
    """Every cell of `cells`, combinational and sequential."""
    stats = stats if stats is not None else RunStats()
    progress.stage("characterise: load grids")
    grids = load_grids(env, cells, executor, cache, stats)
    data = {c.name: CellData(c, *grids[c.name]) for c in cells}
    arc_jobs, train, other = _plan(env, cells, data)
    # the arcs (ramp-rule run, then edge-refined points), the other decks and
    # every sequential cell's searches go to the executor side by side: the
    # searches (chains, each deck asking for the next) at the urgent level,
    # so the independent decks fill the workers they leave idle
    jobs = [(j.arc, j.points, "7x7") for j in arc_jobs] + [(j.arc, j.points, "fit training") for j in train]
    progress.stage("characterise: arcs, leakage, internal power, sequential cells")
    seq_cells = [d for d in data.values() if d.cell.is_sequential]
    arcs_ready = threading.Event()      # a latch's pin capacitance reads its D->Q arc
    with cf.ThreadPoolExecutor(max_workers=1 + len(seq_cells)) as th:
        ff_stats = [RunStats() for _ in seq_cells]     # each thread its own counts, merged in cell order
        f_ff = [th.submit(characterise_flipflop, env, d, urgent(executor), cache, st, arcs_ready)
                for d, st in zip(seq_cells, ff_stats)]
        try:
            f_arcs = th.submit(run_arc_decks, env, jobs, executor, cache, stats)
            results = run_decks([j.deck for j in other], executor, cache)
            arc_results = f_arcs.result()
            stats.add(results)
            for j, res in zip(arc_jobs, arc_results):
                data[j.cell.name].arcs.append(reduce_arc(env, j.arc, j.points, res))
                stats.points += len(j.points)
        finally:
            arcs_ready.set()
        for j, res in zip(train, arc_results[len(arc_jobs):]):
            d = data[j.cell.name]
            fit_arc(env, d, next(a for a in d.arcs if a.arc == j.arc), j.points, reduce_arc(env, j.arc, j.points, res))
            stats.points += len(j.points)
        _reduce_other(env, data, other, results, stats)
        for d in data.values():
            if not d.cell.is_sequential:
                d.pin_cap = pin_capacitance(env, d)
                d.delay_load = delay_loads(env, d)
        for f, st in zip(f_ff, ff_stats):
            f.result()
            stats.merge(st)
    return data


def fit_arc(env: SimEnv, d: "CellData", ar, train_pts, train):
    """Each timing table of ArcResult `ar` (SPICE on the rule grid d.loads)
    gets its load index (fit.choose_loads) and its values on it: SPICE's
    (the rule grid's and the training set's points hold every candidate at
    every grid transition), or the fitted table (fit.fit_table) where that
    meets the bound and SPICE's grid values do not.  ar.rule keeps the rule
    grid's values, ar.sampled SPICE's values where a fitted table replaced
    them, ar.loads each table's index, ar.train_points the training set."""
    grid = env.corner.transition_grid
    rule_pts = [(s, c) for s in grid for c in d.loads]
    pts = rule_pts + list(train_pts)
    ar.train_points = list(train_pts)
    for table in TIMING_TABLES:
        rule_v = np.asarray(getattr(ar, table), float)
        v = np.r_[rule_v, np.asarray(getattr(train, table), float)]
        b = bound(v)
        choice = choose_loads(grid, d.loads, pts, v, b, sampled_figure(grid, d.loads, pts, v, b))
        at = dict(zip(pts, v))
        grid_v = np.array([at[(s, c)] for s in grid for c in choice.loads])
        on_grid = {(s, c) for s in grid for c in choice.loads}
        rest = [(p, x) for p, x in zip(pts, v) if p not in on_grid]
        sampled_t, t_best, fitted, x, where = fit_table(grid, choice.loads, grid_v, [p for p, _ in rest],
                                                        [x for _, x in rest])
        fitted = fitted and (table.startswith("cell_") or bool((x > 0).all()))    # a transition stays positive
        written = np.asarray(x if fitted else grid_v, float)
        ar.fits.append(Fit(table, len(rest), sampled_t, t_best, fitted, where, choice.loads, choice.t_rule,
                           choice.searched, choice.t_chosen, choice.proven,
                           written_figure(grid, choice.loads, written, pts, v)))
        ar.rule[table] = rule_v
        if tuple(choice.loads) != tuple(d.loads):
            ar.loads[table] = tuple(choice.loads)
        if fitted:
            ar.sampled[table] = grid_v
        setattr(ar, table, written)


def characterise_flipflop(env: SimEnv, d: "CellData", executor=None, cache=None, stats=None,
                          arcs_ready: threading.Event | None = None):
    """CLK->Q tables, leakage, pin capacitance, the setup/hold and pulse-width
    searches of one flip-flop (and its clear's arc, recovery and removal) or
    latch (its D->Q arc in d.arcs: once `arcs_ready` is set, if given).
    The searches are sequential within themselves, so they run side by side
    in threads, each sending its decks to `executor`."""
    stats = stats if stats is not None else RunStats()
    cell = d.cell
    slews = constraint_slews(env.corner)
    load = constraint_load(d)
    jobs = [(new, c, s) for new in (1, 0) for c in slews for s in slews]
    pulses = [(p, s) for p in seq.cell_pulses(cell) for s in slews]
    releases = [(c, s) for c in slews for s in slews] if seq.clear_pin(cell) else []
    with cf.ThreadPoolExecutor(max_workers=len(jobs) + len(pulses) + len(releases) + 3) as th:
        f_clkq = th.submit(seq.clk_to_q, env, d.loads, executor, cache, cell, stats)
        f_clear = th.submit(seq.clear_to_q, env, d.loads, executor, cache, cell, stats) if releases else None
        f_high = (th.submit(seq.clear_to_q, env, d.loads, executor, cache, cell, stats, clock=1)
                  if releases else None)
        f_leak = th.submit(seq.leakage, env, executor, cache, cell, stats)
        f_sh = {j: th.submit(seq.setup_hold, env, j[0], j[1], j[2], load, executor, cache, cell)
                for j in jobs}
        f_pw = {j: th.submit(seq.pulses_over_loads, env, j[0], j[1], d.loads, executor, cache, cell)
                for j in pulses}
        f_rel = {j: th.submit(seq.release_over_loads, env, j[0], j[1], d.loads, executor, cache, cell)
                 for j in releases}
        clkq = f_clkq.result()
        d.leakage = f_leak.result()
        sh = {j: f.result() for j, f in f_sh.items()}
        pw_by = {j: f.result() for j, f in f_pw.items()}
        pw = [r for rs in pw_by.values() for r in rs]
        rel = {j: f.result() for j, f in f_rel.items()}
        clear = f_clear.result() if f_clear else None
        clear_high = f_high.result() if f_high else None
    if arcs_ready is not None:
        arcs_ready.wait()
    d.pin_cap = seq.pin_capacitance(env, clkq, executor, cache, cell, stats, clear, d.arcs, d.delay_load)
    (clk_r, clk_f), (q_r, q_f) = seq.clock_power(env, d.loads, clkq, executor, cache, cell, stats)
    inputs = {cell.clock_pin: (clk_r, clk_f)}
    clear_q = None
    if clear is not None:
        inputs[seq.clear_pin(cell)], clear_q = seq.clear_power(env, d.loads, clear, executor, cache, cell, stats)
    d.hidden = seq.d_power(env, executor, cache, cell, stats)
    d.flipflop = FlipFlopResult(clkq, sh, slews, load, {cell.outputs[0]: (q_r, q_f)}, inputs,
                                pw_by,
                                clear, rel, clear_high, clear_q)
    searches = list(sh.values())
    stats.points += 2 * len(clkq.points) + len(d.leakage) + len(sh) + len(pw) + len(rel)
    for r in pw + list(rel.values()):
        stats.decks += r.sims
        stats.cached += r.cached
        stats.sim_time += r.sim_time
        stats.cached_time += r.cached_time
    stats.decks += sum(r.setup_sims + r.hold_sims for r in searches)
    stats.cached += sum(r.cached for r in searches)
    stats.sim_time += sum(r.sim_time for r in searches)
    stats.cached_time += sum(r.cached_time for r in searches)
    stats.searches.extend(searches)
    return d


def pin_capacitance(env: SimEnv, d: CellData) -> dict:
    """Input charge of each edge / VDD at the grid's centre point, averaged
    over the pin's arcs (capacitance = mean of rise and fall)."""
    n = len(env.corner.transition_grid)
    centre = (n // 2) * len(d.loads) + len(d.loads) // 2
    caps = {}
    for pin in d.cell.inputs:
        ars = [a for a in d.arcs if a.arc.pin == pin]
        if not ars:
            continue
        rc = np.mean([a.rise_charge[centre] for a in ars]) / env.corner.voltage / env.c
        fc = np.mean([a.fall_charge[centre] for a in ars]) / env.corner.voltage / env.c
        caps[pin] = ((rc + fc) / 2, rc, fc)
        # per state, for the capacitance ranges (the cell cell_group writes
        # min..max over them): each arc's (output switching) and each
        # hidden-power state's (output held, side inputs as there)
        held = [h for h in d.hidden if h.pin == pin and h.rise_charge is not None]
        if held:
            v = env.corner.voltage * env.c
            for a in ars:
                r, f = a.rise_charge[centre] / v, a.fall_charge[centre] / v
                caps[f"{pin}@switching {a.arc.when}"] = ((r + f) / 2, r, f)
            for h in held:
                r, f = h.rise_charge[n // 2] / v, h.fall_charge[n // 2] / v
                caps[f"{pin}@held {h.when}"] = ((r + f) / 2, r, f)
    return caps


def delay_loads(env: SimEnv, d: CellData) -> dict:
    """pin -> (rise, fall), Liberty units: the smallest charge-to-threshold
    capacitance over the pin's side-input states (d.charges), the load no
    state of the receiver puts below on its driver's delay (min analysis)."""
    out = {}
    for pin in d.cell.inputs:
        caps = [c.capacitance(env) for c in d.charges if c.pin == pin]
        if caps:
            out[pin] = (min(r for r, _ in caps), min(f for _, f in caps))
    return out

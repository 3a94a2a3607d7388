"""Per-cell load grid, derived from a measurement and the header.

Rule (written down in README.md): the largest load C_max is the load at
which the cell's worst output transition, driven by the header's smallest
input transition, reaches the header's default_max_transition (for a
flip-flop: its CLK->Q output transition, both Q edges; for a tie cell: the
time it restores its output from the opposite rail, lucor/characterise/tie.py).  It is found
by a secant search on measured transitions (two probe loads, then secant
steps until within LOADGRID_RTOL).  The grid is geometric from
C_max / (max/min of the header's transition grid) to C_max in as many points
as the header's delay template has on its load axis, so the load axis spans
the same ratio as the transition axis.
"""
from __future__ import annotations

import concurrent.futures as cf

import numpy as np

from .combinational import reduce_arc, run_arc_decks
from .common import CharacterisationError, SimEnv, combinational_arcs
from ..sim.runner import run_decks
from .sequential import reduce_clkq, run_clkq_decks
from .tie import is_tie, reduce_restore, restore_deck

LOADGRID_RTOL = 0.01          # secant stops within 1% of default_max_transition
PROBE_LOADS_F = (2e-15, 50e-15)   # secant start points (farads); not grid values
MAX_STEPS = 8


def _worst_transitions(env, requests, executor, cache, stats=None):
    """requests: [(cell, [loads F])] -> per request, the worst output
    transition over every arc and both edges at each load.  All cells'
    probe decks go to the executor together."""
    tmin = env.corner.transition_grid[0]
    arc_jobs, ff_jobs = [], []
    tie_jobs = [(r_i, cell, lib, restore_deck(env, cell, lib, "load-grid probe"))
                for r_i, (cell, loads) in enumerate(requests) if is_tie(cell)
                for lib in [[c / env.c for c in loads]]]
    for r_i, (cell, loads) in enumerate(requests):
        pts = [(tmin, c / env.c) for c in loads]
        if cell.is_sequential:       # CLK->Q, Q rising and Q falling
            ff_jobs += [(r_i, cell, new, pts) for new in (1, 0)]
        for a in combinational_arcs(cell):
            arc_jobs.append((r_i, a, pts))
    with cf.ThreadPoolExecutor(max_workers=len(ff_jobs) + 1) as th:     # side by side
        # the probes' loads are searched, not a table's: the full settle window (scaled=False)
        f_ff = [th.submit(run_clkq_decks, env, [(new, pts, "load-grid probe")], executor, cache, cell, stats,
                          scaled=False)
                for _, cell, new, pts in ff_jobs]
        f_tie = th.submit(run_decks, [j[-1] for j in tie_jobs], executor, cache)
        arc_res = run_arc_decks(env, [(a, pts, "load-grid probe") for _, a, pts in arc_jobs],
                                executor, cache, stats, scaled=False)
        ff_res = [(f.result()[0][0], f.result()[1][0]) for f in f_ff]
        tie_res = f_tie.result()
    if stats is not None:
        stats.add(tie_res)
        stats.points += sum(len(j[-1]) for j in arc_jobs + ff_jobs) + sum(len(j[2]) for j in tie_jobs)
    worst = [np.zeros(len(loads)) for _, loads in requests]
    for (r_i, a, pts), r in zip(arc_jobs, arc_res):
        ar = reduce_arc(env, a, pts, r)
        worst[r_i] = np.maximum(worst[r_i], np.maximum(ar.rise_transition, ar.fall_transition))
    for (r_i, _, new, pts), (r, name) in zip(ff_jobs, ff_res):
        worst[r_i] = np.maximum(worst[r_i], reduce_clkq(env, new, pts, r, name)[1])
    for (r_i, cell, loads, deck), r in zip(tie_jobs, tie_res):
        worst[r_i] = np.maximum(worst[r_i], reduce_restore(env, cell, loads, r, deck.name))
    return worst


def max_loads(env: SimEnv, cells, executor=None, cache=None, stats=None) -> dict:
    """C_max (Liberty capacitance units) per cell name; the secant steps of
    all cells run in lock-step so their decks run in parallel."""
    target = env.corner.max_transition
    cs = {c.name: list(PROBE_LOADS_F) for c in cells}
    first = _worst_transitions(env, [(c, cs[c.name]) for c in cells], executor, cache, stats)
    ts = {c.name: list(w) for c, w in zip(cells, first)}
    done = {}
    for _ in range(MAX_STEPS):
        todo = [c for c in cells if c.name not in done]
        if not todo:
            break
        steps = []
        for cell in todo:
            c, t = cs[cell.name], ts[cell.name]
            c_new = c[-1] + (target - t[-1]) * (c[-1] - c[-2]) / (t[-1] - t[-2])
            if not np.isfinite(c_new) or c_new <= 0:
                raise CharacterisationError(f"{cell.name}: load-grid secant left the positive loads")
            steps.append((cell, [c_new]))
        for (cell, (c_new,)), w in zip(steps, _worst_transitions(env, steps, executor, cache, stats)):
            cs[cell.name].append(c_new)
            ts[cell.name].append(w[0])
            if abs(w[0] - target) / target <= LOADGRID_RTOL:
                done[cell.name] = c_new / env.c
    missing = [c.name for c in cells if c.name not in done]
    if missing:
        raise CharacterisationError(f"{', '.join(missing)}: load-grid search did not reach "
                                    f"{target} within {LOADGRID_RTOL:.0%} in {MAX_STEPS} steps")
    return done


def load_grid_rule(c_max: float, transition_grid, size: int, digits: int = 4) -> tuple:
    ratio = max(transition_grid) / min(transition_grid)
    grid = c_max / ratio * ratio ** (np.arange(size) / (size - 1))
    return tuple(float(f"{g:.{digits}g}") for g in grid)

"""Per-cell load grid, derived from a measurement and the header.

Rule (written down in README.md): the largest load C_max is the load at
which the cell's worst output transition, driven by the header's smallest
input transition, reaches the header's default_max_transition (for a
flip-flop: its CLK->Q output transition, both Q edges).  It is found
by a secant search on measured transitions (two probe loads, then secant
steps until within LOADGRID_RTOL).  The grid is geometric from
C_max / (max/min of the header's transition grid) to C_max in as many points
as the header's delay template has on its load axis, so the load axis spans
the same ratio as the transition axis.
"""
from __future__ import annotations

import numpy as np

from ..sim.runner import run_decks
from .combinational import arc_deck, reduce_arc
from .common import CharacterisationError, Setup, combinational_arcs
from .sequential import reduce_clkq, clkq_deck

LOADGRID_RTOL = 0.01          # secant stops within 1% of default_max_transition
PROBE_LOADS_F = (2e-15, 50e-15)   # secant start points (farads); not grid values
MAX_STEPS = 8


def _worst_transitions(setup, requests, executor, cache, stats=None):
    """requests: [(cell, [loads F])] -> per request, the worst output
    transition over every arc and both edges at each load.  All cells'
    probe decks go to the executor together."""
    tmin = setup.corner.transition_grid[0]
    plan, decks = [], []
    for r_i, (cell, loads) in enumerate(requests):
        pts = [(tmin, c / setup.c) for c in loads]
        if cell.is_sequential:       # CLK->Q, Q rising and Q falling
            for new in (1, 0):
                plan.append((r_i, new, pts))
                decks.append(clkq_deck(setup, new, pts, cell, tag="load-grid probe"))
        for a in combinational_arcs(cell):
            plan.append((r_i, a, pts))
            decks.append(arc_deck(setup, a, pts, tag="load-grid probe"))
    res = run_decks(decks, executor, cache)
    if stats is not None:
        stats.add(res)
        stats.points += sum(len(p[2]) for p in plan)
    worst = [np.zeros(len(loads)) for _, loads in requests]
    for (r_i, a, pts), r, deck in zip(plan, res, decks):
        if isinstance(a, int):
            trans = reduce_clkq(setup, a, pts, r, deck.name)[1]
        else:
            ar = reduce_arc(setup, a, pts, r)
            trans = np.maximum(ar.rise_transition, ar.fall_transition)
        worst[r_i] = np.maximum(worst[r_i], trans)
    return worst


def max_loads(setup: Setup, cells, executor=None, cache=None, stats=None) -> dict:
    """C_max (Liberty capacitance units) per cell name; the secant steps of
    all cells run in lock-step so their decks run in parallel."""
    target = setup.corner.max_transition
    cs = {c.name: list(PROBE_LOADS_F) for c in cells}
    first = _worst_transitions(setup, [(c, cs[c.name]) for c in cells], executor, cache, stats)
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
        for (cell, (c_new,)), w in zip(steps, _worst_transitions(setup, steps, executor, cache, stats)):
            cs[cell.name].append(c_new)
            ts[cell.name].append(w[0])
            if abs(w[0] - target) / target <= LOADGRID_RTOL:
                done[cell.name] = c_new / setup.c
    missing = [c.name for c in cells if c.name not in done]
    if missing:
        raise CharacterisationError(f"{', '.join(missing)}: load-grid search did not reach "
                                    f"{target} within {LOADGRID_RTOL:.0%} in {MAX_STEPS} steps")
    return done


def load_grid_rule(c_max: float, transition_grid, size: int, digits: int = 4) -> tuple:
    ratio = max(transition_grid) / min(transition_grid)
    grid = c_max / ratio * ratio ** (np.arange(size) / (size - 1))
    return tuple(float(f"{g:.{digits}g}") for g in grid)

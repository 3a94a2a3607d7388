"""Per-cell load grid, derived from a measurement and the header.

Rule (written down in README.md): the largest load C_max is the load at
which the cell's worst output transition, driven by the header's smallest
input transition, reaches the header's default_max_transition.  It is found
by a secant search on measured transitions (two probe loads, then secant
steps until within LOADGRID_RTOL).  The grid is geometric from
C_max / (max/min of the header's transition grid) to C_max in as many points
as the header's delay template has on its load axis, so the load axis spans
the same ratio as the transition axis.
"""
from __future__ import annotations

import numpy as np

from ..cells.table import Cell
from ..sim.runner import run_decks
from .combinational import arc_deck, reduce_arc
from .common import CharacterisationError, Setup, combinational_arcs

LOADGRID_RTOL = 0.01          # secant stops within 1% of default_max_transition
PROBE_LOADS_F = (2e-15, 50e-15)   # secant start points (farads); not grid values
MAX_STEPS = 8


def _worst_transition(setup, cell, loads, executor, cache):
    """Worst output transition over every arc and both edges, per load."""
    arcs = combinational_arcs(cell)
    tmin = setup.corner.transition_grid[0]
    pts = [(tmin, c / setup.c) for c in loads]
    decks = [arc_deck(setup, a, pts, tag="load-grid probe") for a in arcs]
    res = run_decks(decks, executor, cache)
    worst = np.zeros(len(loads))
    for a, r in zip(arcs, res):
        ar = reduce_arc(setup, a, pts, r)
        worst = np.maximum(worst, np.maximum(ar.rise_transition, ar.fall_transition))
    return worst


def max_load(setup: Setup, cell: Cell, executor=None, cache=None) -> float:
    """C_max in Liberty capacitance units."""
    target = setup.corner.max_transition
    c = list(PROBE_LOADS_F)
    t = list(_worst_transition(setup, cell, c, executor, cache))
    for _ in range(MAX_STEPS):
        c_new = c[-1] + (target - t[-1]) * (c[-1] - c[-2]) / (t[-1] - t[-2])
        if not np.isfinite(c_new) or c_new <= 0:
            raise CharacterisationError(f"{cell.name}: load-grid secant left the positive loads")
        t_new = _worst_transition(setup, cell, [c_new], executor, cache)[0]
        c.append(c_new)
        t.append(t_new)
        if abs(t_new - target) / target <= LOADGRID_RTOL:
            return c_new / setup.c
    raise CharacterisationError(f"{cell.name}: load-grid search did not reach "
                                f"{target} within {LOADGRID_RTOL:.0%} in {MAX_STEPS} steps")


def load_grid_rule(c_max: float, transition_grid, size: int, digits: int = 4) -> tuple:
    ratio = max(transition_grid) / min(transition_grid)
    grid = c_max / ratio * ratio ** (np.arange(size) / (size - 1))
    return tuple(float(f"{g:.{digits}g}") for g in grid)

"""Could *any* NLDM table on this grid pass?  For an arc whose off-grid
check fails, SPICE is run densely over the table's own grid (every grid
point, every grid cell's centre, and seeded log-uniform points) and a
linear program finds the table -- 49 free values, not necessarily SPICE's
at the grid points -- whose bilinear interpolation (OpenSTA's lookup) has
the smallest worst error against all those SPICE values, measured in units
of the off-grid bound (5 %, 1 ps floor under 20 ps).

t* <= 1: some table would pass, so ours (SPICE's values at the grid points)
could be improved.  t* > 1: no table of this template and index can pass;
the miss is the grid's, and only another grid (or another delay model) can
remove it.  Used by the corners report for the values outside tolerance.
Each table is measured on its own load index (lucor/characterise/fit.py
choose_loads), so t* > 1 there is the best index's figure."""
from __future__ import annotations

import zlib
from dataclasses import dataclass

import numpy as np

from ..characterise.combinational import reduce_arc, run_arc_decks, table_loads
from ..characterise.fit import bound, minimax_table, sampled_figure, weights_matrix

N_RANDOM = 60
SEED = 2026


@dataclass
class TableBound:
    arc: str
    table: str
    points: int
    t_best: float          # worst |error| / bound of the best possible table
    at_slew: float         # where that table's error is largest (in units of the bound)
    at_load: float
    at_spice: float        # SPICE there (Liberty time units)
    ours_t: float          # the same measure for SPICE's grid values (our table)


def dense_points(grid, loads, label: str, n_random: int = N_RANDOM, seed: int = SEED) -> list:
    """Grid points, grid-cell centres (geometric) and seeded log-uniform points."""
    g, c = np.asarray(grid, float), np.asarray(loads, float)
    pts = [(s, l) for s in g for l in c]
    pts += [(np.sqrt(g[i] * g[i + 1]), np.sqrt(c[j] * c[j + 1])) for i in range(len(g) - 1)
            for j in range(len(c) - 1)]
    rng = np.random.default_rng(seed + zlib.crc32(label.encode()))
    pts += [(float(np.exp(rng.uniform(np.log(g[0]), np.log(g[-1])))),
             float(np.exp(rng.uniform(np.log(c[0]), np.log(c[-1]))))) for _ in range(n_random)]
    return [(float(s), float(l)) for s, l in pts]


def table_bound(env, d, arc_label: str, tables, executor=None, cache=None) -> list:
    """TableBound for each of `tables` (Liberty names, e.g. "cell_fall") of
    the arc `arc_label` of CellData `d`, each on its own load index
    (ArcResult.loads; the cell's rule grid where it has none): the dense
    points over the rule grid (same load range) and every table's own grid
    points."""
    ar = next(a for a in d.arcs if a.arc.label == arc_label)
    arc = ar.arc
    grid = env.corner.transition_grid
    own = {t: table_loads(ar, t, d.loads) for t in tables}
    extra = [(float(s), float(c)) for loads in own.values() for s in grid for c in loads]
    pts = dense_points(grid, d.loads, arc_label)
    pts += sorted(set(extra) - set(pts))
    (res,) = run_arc_decks(env, [(arc, pts, "table-bound")], executor, cache)
    dense = reduce_arc(env, arc, pts, res)
    out = []
    for table in tables:
        loads = own[table]
        w = weights_matrix(grid, loads, pts)
        v = np.asarray(getattr(dense, table), float)
        b = bound(v)
        t_best, x = minimax_table(w, v, b)
        ours = sampled_figure(grid, loads, pts, v, b)       # SPICE's values at the table's own grid points
        k = int(np.argmax(np.abs(w @ x - v) / b))
        out.append(TableBound(arc_label, table, len(pts), t_best, pts[k][0], pts[k][1], float(v[k]), float(ours)))
    return out

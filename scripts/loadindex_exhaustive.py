"""The load-index search (lucor/characterise/fit.py choose_loads) against
every index: the LP figure of each of the 6188 choices of 5 interior loads
out of the 17 interior candidates, for one arc's table, on the same rule
grid and training set the characterisation used (its decks come from the
cache when warm).

Run: python3 scripts/loadindex_exhaustive.py CORNER CELL "ARC LABEL" TABLE
e.g. python3 scripts/loadindex_exhaustive.py ff_n40C_1v95 lucor_inv_1 "lucor_inv_1 A->Y" cell_fall
Prints the search's figure and index, and the exhaustive minimum and its index.
"""
from __future__ import annotations

import itertools
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from lucor.cells.table import get_cell  # noqa: E402
from lucor.characterise import fit as F  # noqa: E402
from lucor.characterise.combinational import reduce_arc, run_arc_decks  # noqa: E402
from lucor.characterise.flow import characterise, make_env  # noqa: E402
from lucor.kit import read_corner  # noqa: E402
from lucor.sim.pool import DeckPool  # noqa: E402


def main(corner: str, cell: str, label: str, table: str, jobs: int = 2) -> None:
    with DeckPool(jobs) as ex:
        env = make_env(read_corner(corner))
        d = characterise(env, [get_cell(cell)], ex)[cell]
        ar = next(a for a in d.arcs if a.arc.label == label)
        (res,) = run_arc_decks(env, [(ar.arc, ar.train_points, "fit training")], ex)
        train = reduce_arc(env, ar.arc, ar.train_points, res)
    grid = env.corner.transition_grid
    pts = [(s, c) for s in grid for c in d.loads] + list(ar.train_points)
    v = np.r_[ar.rule[table], np.asarray(getattr(train, table), float)]
    b = F.bound(v)
    cand = F.candidate_loads(d.loads)
    fit = next(f for f in ar.fits if f.table == table)
    print(f"search: {fit.t_chosen:.4f} on {' '.join(f'{x:g}' for x in fit.loads)} "
          f"(searched {fit.searched}, proven {fit.proven})")
    best = (np.inf, None)
    n = 0
    for mid in itertools.combinations(range(1, len(cand) - 1), len(d.loads) - 2):
        idx = (0, *mid, len(cand) - 1)
        t = F.lp_figure(grid, [cand[i] for i in idx], pts, v, b)
        n += 1
        if t < best[0]:
            best = (t, idx)
    print(f"exhaustive over {n} indices: {best[0]:.4f} on {' '.join(f'{cand[i]:g}' for i in best[1])}")


if __name__ == "__main__":
    main(*sys.argv[1:5])

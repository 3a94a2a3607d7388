"""What starting every LVF output window at the input ramp (lvf.nominal_window)
moves, on decks that converged without it.

For each arc of the named cells at a corner, at every plan point (LVF_PLAN)
whose nominal window used to start before the input ramp: one deck of
COPIES mismatched copies at that point with the window as it was (from the
nominal edge less its half-width, wherever that fell) and one with the
window as it is now, the same copies.  Reports every copy's delay and
transition movement against the LVF family's numerical budget (MOVE_TIMING
of the value, MOVE_TIMING_ABS_S under it: numerics.py), and which old decks
ngspice aborted (those are the failure the rule removes, not a movement).

  python3 scripts/lvf_window_study.py --corner ss_100C_1v60 --jobs 5 lucor_aoi21_1 lucor_mux2_1
"""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from lucor.cells.table import get_cell  # noqa: E402
from lucor.characterise import lvf  # noqa: E402
from lucor.characterise.combinational import edge_pair  # noqa: E402
from lucor.characterise.flow import characterise, make_env  # noqa: E402
from lucor.kit import read_corner  # noqa: E402
from lucor.sim.numerics import MOVE_TIMING, MOVE_TIMING_ABS_S  # noqa: E402
from lucor.sim.pool import DeckPool  # noqa: E402
from lucor.sim.runner import SimulationError, run_decks  # noqa: E402

COPIES = 10
SEED = lvf.CHECK_SEED + 980


def old_window(env, job, i, edge):
    """The window before the change (its span wherever it fell), and
    whether it started before the input ramp."""
    lo, hi, h = lvf.nominal_span(env, job, i, edge)
    return lvf.span_window(lo, hi, h), lo < edge_pair(env, job.points[i][0]).td


def main(argv=None):
    ap = argparse.ArgumentParser()
    ap.add_argument("--corner", default="tt_025C_1v80")
    ap.add_argument("--jobs", type=int, default=None)
    ap.add_argument("cells", nargs="+")
    args = ap.parse_args(argv)
    env = make_env(read_corner(args.corner))
    with DeckPool(args.jobs) as ex:
        data = characterise(env, [get_cell(n) for n in args.cells], ex)
        cases = []
        for name in args.cells:
            for ar in data[name].arcs:
                pts = lvf.grid_subset(env, data[name].loads, lvf.LVF_PLAN)
                nom = lvf.nominal_edges(env, ar, pts, lvf.arc_edge_tables(ar))
                for i, p in enumerate(pts):
                    job = lvf.LvfJob(ar.arc, (p,), (nom[i],), lvf.Copies(COPIES), SEED)
                    olds = [old_window(env, job, 0, e) for e in job.edges]
                    if not any(moved for _, moved in olds):
                        continue
                    new = [lvf.nominal_window(env, job, 0, e) for e in job.edges]
                    cases.append((ar.arc.label, p, job, [w for w, _ in olds], new))
        print(f"{args.corner}: {len(cases)} (arc, point) with a window that started before the ramp", flush=True)
        decks = [lvf.lvf_arc_deck(env, job, "window study old", [old]) for _, _, job, old, _ in cases]
        decks += [lvf.lvf_arc_deck(env, job, "window study", [new]) for _, _, job, _, new in cases]
        import concurrent.futures as cf

        def one(deck):
            try:
                return run_decks([deck], ex)[0]
            except SimulationError as e:
                return e
        with cf.ThreadPoolExecutor(len(decks) or 1) as th:
            res = list(th.map(one, decks))
    half = len(cases)
    worst, rows, aborted = 0.0, [], []
    for k, (label, p, job, _, _) in enumerate(cases):
        old, new = res[k], res[half + k]
        if isinstance(new, Exception):
            raise new
        if isinstance(old, Exception):
            aborted.append((label, p, str(old).splitlines()[0][:160]))
            continue
        a = lvf.reduce_lvf(env, job, old.values)
        b = lvf.reduce_lvf(env, job, new.values)
        for q in a:
            budget = np.maximum(MOVE_TIMING * np.abs(a[q]), MOVE_TIMING_ABS_S / env.t)
            m = np.abs(b[q] - a[q]) / budget
            s_old, s_new = a[q].std(ddof=1), b[q].std(ddof=1)
            rows.append((label, p, q, float(m.max()), float(np.abs(b[q] - a[q]).max() * env.t / 1e-12),
                         abs(s_new / s_old - 1)))
            worst = max(worst, float(m.max()))
    for r in sorted(rows, key=lambda r: -r[3])[:15]:
        print(f"{r[0]} at {r[1]} {r[2]}: worst copy {r[3]:.3f} of the budget ({r[4]:.4f} ps), sigma {100 * r[5]:.3f} %")
    print(f"{args.corner}: {len(rows)} tables over {len(cases) - len(aborted)} converged old decks x {COPIES} copies: "
          f"worst movement {worst:.3f} of the budget ({100 * MOVE_TIMING:.1f} %, {MOVE_TIMING_ABS_S / 1e-12:.2f} ps); "
          f"median {np.median([r[3] for r in rows]) if rows else float('nan'):.3f}; sigma moved at most "
          f"{100 * max([r[5] for r in rows], default=0):.3f} %")
    for a in aborted:
        print(f"old rule aborted: {a[0]} at {a[1]}: {a[2]}")
    print(f"ngspice: {sum(r.sim_time for r in res if not isinstance(r, Exception)):.0f} s")


if __name__ == "__main__":
    main()

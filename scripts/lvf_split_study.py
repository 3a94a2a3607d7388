"""Does splitting an LVF job's points across decks move any value?  And what
does an LVF deck cost per unit of deck_cost?

For a few arcs at tt (INV x1 A->Y, NAND2 x4 A->Y, MUX2 S->Y, lucor_dfxtp_1
CLK->Q with Q rising), the plan's job (16 points x 50 copies, the cell's
seed) runs twice through lvf.run_lvf_decks: as one deck (seconds=inf, the
deck the code ran before) and as the decks job_parts makes of it (the
default sizing), refined reruns included both ways.  Every echoed value
(y0, y1, d, s of every copy, point and edge) is compared: printed is how
many are equal to the last digit ngspice printed and the largest difference
of the rest.  Every deck's ngspice analysis time beside its deck_cost gives
the calibration (s per unit; a fit of time = a + b x cost over the decks).

    LUCOR_CACHE=/tmp/c python3 scripts/lvf_split_study.py [--jobs 8] [--arcs inv1 nand4 mux2 dff]
"""
from __future__ import annotations

import argparse
import concurrent.futures as cf
import math
import sys
import threading
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from lucor.cells.table import CELLS  # noqa: E402
from lucor.characterise import lvf  # noqa: E402
from lucor.characterise.flow import characterise, make_env  # noqa: E402
from lucor.kit import read_corner  # noqa: E402
from lucor.sim.pool import DeckPool  # noqa: E402

ARCS = {"inv1": ("lucor_inv_1", "A->Y"), "nand4": ("lucor_nand2_4", "A->Y when B"),
        "mux2": ("lucor_mux2_1", "S->Y when A0&!A1"), "dff": ("lucor_dfxtp_1", "clkq")}


class Recording:
    """An executor view that keeps every deck beside its Result."""

    def __init__(self, ex):
        self.ex, self.rows, self.lock = ex, [], threading.Lock()
        self._max_workers = ex._max_workers

    def submit(self, fn, deck, *args):
        fut = self.ex.submit(fn, deck, *args)

        def done(f):
            if not f.cancelled() and f.exception() is None:
                with self.lock:
                    self.rows.append((deck, f.result()))
        fut.add_done_callback(done)
        return fut


def main() -> int:
    ap = argparse.ArgumentParser()
    ap.add_argument("--jobs", type=int, default=None)
    ap.add_argument("--corner", default="tt_025C_1v80")
    ap.add_argument("--arcs", nargs="+", default=list(ARCS))
    ap.add_argument("--whole-only", action="store_true",
                    help="only run (and cache) each job as one deck; a later run compares")
    args = ap.parse_args()
    env = make_env(read_corner(args.corner))
    names = sorted({ARCS[a][0] for a in args.arcs}, key=list(CELLS).index)
    with DeckPool(args.jobs) as pool:
        data = characterise(env, [CELLS[n] for n in names], pool)
        jobs, labels = [], []
        for a in args.arcs:
            name, group = ARCS[a]
            d = data[name]
            seed = lvf.seed_base(name)
            if group == "clkq":
                job = lvf.flipflop_jobs(env, d, lvf.FF_PLAN, seed)["clkq"][1]     # Q rising, 50 copies
            else:
                ar = next(x for x in d.arcs if x.arc.label.endswith(group))
                job = lvf.arc_jobs(env, ar, d.loads, lvf.LVF_PLAN, seed)[1]
            jobs.append(job)
            labels.append(f"{name} {group}")
        rec = Recording(pool)
        if args.whole_only:
            lvf.run_lvf_decks(env, jobs, rec, seconds=math.inf)
            return 0
        with cf.ThreadPoolExecutor(2) as th:       # both ways side by side on the pool
            f_whole = th.submit(lvf.run_lvf_decks, env, jobs, rec, seconds=math.inf)
            f_split = th.submit(lvf.run_lvf_decks, env, jobs, rec)
            whole, split = f_whole.result(), f_split.result()
    total = equal = 0
    for label, job, w, s in zip(labels, jobs, whole, split):
        parts = lvf.job_parts(env, job)
        assert set(w) == set(s), label
        diffs = {f: 0.0 for f in lvf.MEAS_FIELDS}
        n = eq = 0
        for key in w:
            for f, a, b in zip(lvf.MEAS_FIELDS, w[key], s[key]):
                n += 1
                eq += a == b
                diffs[f] = max(diffs[f], abs(a - b))
        total, equal = total + n, equal + eq
        print(f"{label}: {len(job.points)} points x {job.copies.n} copies x {len(job.edges)} edges as 1 deck and as "
              f"{len(parts)} decks ({', '.join(str(len(p)) for p, _ in parts[:3])}{'...' if len(parts) > 3 else ''} "
              f"points): {eq} of {n} values equal; largest difference "
              + ", ".join(f"{f} {v:.3g}" for f, v in diffs.items()))
    print(f"all: {equal} of {total} values equal")
    # calibration: every deck simulated (not served from the cache), its cost and ngspice time
    rows = [(deck.cost / lvf.LVF_SECONDS_PER_UNIT, r.sim_time, deck.name) for deck, r in rec.rows
            if not r.cached and deck.cost > 0]
    if rows:
        c = np.array([x[0] for x in rows], float)
        t = np.array([x[1] for x in rows], float)
        b, a = np.polyfit(c, t, 1)
        per = t / c
        print(f"calibration over {len(rows)} decks: s per unit median {np.median(per):.4f} "
              f"({per.min():.4f}..{per.max():.4f}); fit time = {a:.2f} s + {b:.5f} s x cost")
        for cost, tt, name in sorted(rows, key=lambda x: -x[1]):
            print(f"  {tt:8.1f} s  cost {cost:7.0f}  {tt / cost:.4f} s/unit  {name}")
    return 0 if equal == total else 1


if __name__ == "__main__":
    sys.exit(main())
